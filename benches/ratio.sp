* Ring period ratio against the supply, and each ring's swing and period against its load

.include ../spice/cco.spice

.param vdd=0.5
.param supply=0.5
.param cs=3.5p
.param code=10
.csparam vdd_corner={vdd}

* Both rings on one rail held at the supply under test. The loaded nodes start at 0 V,
* so each ring charges first and its clock rises at its first upper-threshold crossing.
* An off group's bottom plate starts where a park leaves it: it left the node at the top of
* the swing, about 0.62 of the rail, with the plate on the rail.
vrail rail 0 {supply}
.ic v(load_s)=0 v(load_r)=0
.ic v(xarray.g0)={0.38 * supply} v(xarray.g1)={0.38 * supply} v(xarray.g2)={0.38 * supply}
.ic v(xarray.g3)={0.38 * supply} v(xarray.g4)={0.38 * supply}
rrun rail run 1k

* sensor ring with its lead resistance and the dummy switches
xsensor rail 0 load_s run clk_s cco
rlead load_s cs_top 1k
csensor cs_top 0 {cs}
xdummy load_s rail 0 cap_dummy

* reference ring with the array; code bits through kit buffers
xreference rail 0 load_r run clk_r cco
xarray load_r b4 b3 b2 b1 b0 rail 0 cap_array
vcode4 c4 0 {supply * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 c3 0 {supply * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 c2 0 {supply * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 c1 0 {supply * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 c0 0 {supply * (code - 2 * floor(code / 2))}
xbuf4 b4 c4 rail 0 sg13g2_buf_1
xbuf3 b3 c3 rail 0 sg13g2_buf_1
xbuf2 b2 c2 rail 0 sg13g2_buf_1
xbuf1 b1 c1 rail 0 sg13g2_buf_1
xbuf0 b0 c0 rail 0 sg13g2_buf_1

* each clock loaded by a counter flip-flop
xflop_s q_s qn_s clk_s qn_s run rail 0 sg13g2_dfrbp_1
xflop_r q_r qn_r clk_r qn_r run rail 0 sg13g2_dfrbp_1

* second-order integration; the step control is described below
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4

.control
save v(load_s) v(load_r) v(clk_s) v(clk_r)
let corner = vdd_corner

* Gear order 2 at reltol 1e-4 puts the periods within 0.1 % and their ratio within 0.07 % of a
* tight run (reltol 1e-5, 5 or 10 ns cap) at every corner, at a third of the cost of backward
* Euler at reltol 3e-5 (see the design notes).
* The step is capped at 1/400 of the ring period and at 100 ns. A longer step lets a Schmitt
* flip and the ring's reversal land in one Newton solve, which can diverge; the kit's PSP
* devices then return NaN and ngspice never recovers (see the design notes). At slow the
* 7.6 pF case stopped so in two of eight samples with the cap at 300 ns. ngspice's stop and
* resume restart the step control and led to the same failure, so every case is one plain
* run.
* Each case runs until both clocks have risen three times and takes the period from the
* second rise to the third, because the first period from the 0 V start runs about 2 %
* short. A run found too short is repeated twice as long, five times at most; the first
* case starts from 12 us and sets the estimate for the rest.
* Vectors that outlive a run are made here, in the constants plot.
let half = corner / 2
let base = 0
let estimate = 0
let tlimit = 0
let tmax = 0
let steps = 400
let farad = 0
let word = 0
let level = 0
let rises = 0
let attempts = 0
let index = 0
let s_start = 0
let s_stop = 0
let r_start = 0
let r_stop = 0
let s_period = 0
let r_period = 0
let s_us = 0
let r_us = 0
let s_low = 0
let s_high = 0
let r_low = 0
let r_high = 0
let tag = 0
let ratio_corner = 0

* cases: five loads at the corner's supply, then 3.5 pF and code 10 at the other two supplies
let loads = vector(7)
let codes = vector(7)
let levels = vector(7)
compose loads values 1.4 2.0 3.5 5.0 7.6 3.5 3.5
compose codes values 0 3 10 18 31 10 10
let supplies = vector(3)
let ratios = vector(3)
compose supplies values 0.4 0.5 0.6
let levels = loads * 0 + corner
let others = vector(2)
let index = 0
let tag = 0
while index < 3
  if abs(supplies[index] - corner) > 0.01
    let others[tag] = supplies[index]
    let tag = tag + 1
  end
  let index = index + 1
end
let levels[5] = others[0]
let levels[6] = others[1]

let index = 0
while index < 7
  let farad = loads[index] * 1e-12
  let word = codes[index]
  let level = levels[index]
  let half = level / 2
  alterparam cs = $&farad
  alterparam code = $&word
  alterparam supply = $&level
  if index = 0
    let estimate = 12u / 3.3
    let tmax = 25n
  else
    * the period doubles for every 0.1 V below the corner's supply and halves above it
    let estimate = base * loads[index] / 1.4 * exp(6.93 * (corner - level))
    let tmax = estimate / steps
    if tmax > 100n
      let tmax = 100n
    end
  end
  let tlimit = 3.3 * estimate
  let rises = 0
  let attempts = 0
  while rises < 3 & attempts < 6
    reset
    tran $&tmax $&tlimit 0 $&tmax
    let attempts = attempts + 1
    if time[length(time) - 1] < 0.99 * tlimit
      * the run stopped early, and a longer one would stop at the same point
      let attempts = 6
    end
    let high_s = v(clk_s) gt $&half
    let high_r = v(clk_r) gt $&half
    let points = length(high_s)
    let up_s = high_s[1,points-1] - high_s[0,points-2]
    let up_r = high_r[1,points-1] - high_r[0,points-2]
    let rises = mean(up_s gt 0) * (points - 1)
    if mean(up_r gt 0) * (points - 1) < rises
      let rises = mean(up_r gt 0) * (points - 1)
    end
    let tlimit = 2 * tlimit
  end
  meas tran s_start when v(clk_s)=$&half rise=2
  meas tran s_stop when v(clk_s)=$&half rise=3
  meas tran r_start when v(clk_r)=$&half rise=2
  meas tran r_stop when v(clk_r)=$&half rise=3
  let s_period = s_stop - s_start
  let r_period = r_stop - r_start
  if index = 0
    let base = max(s_period, r_period)
  end
  if index < 5
    meas tran s_low min v(load_s) from=$&s_start to=$&s_stop
    meas tran s_high max v(load_s) from=$&s_start to=$&s_stop
    meas tran r_low min v(load_r) from=$&r_start to=$&r_stop
    meas tran r_high max v(load_r) from=$&r_start to=$&r_stop
    let tag = loads[index] * 10
    let s_us = s_period * 1e6
    let r_us = r_period * 1e6
    echo sensor_period_us_c$&tag = $&s_us
    echo sensor_vmin_c$&tag = $&s_low
    echo sensor_vmax_c$&tag = $&s_high
    echo reference_period_us_code$&word = $&r_us
    echo reference_vmin_code$&word = $&r_low
    echo reference_vmax_code$&word = $&r_high
  end
  if index = 2
    let ratio_corner = s_period / r_period
  end
  if index > 4
    let tag = 0
    while tag < 3
      if abs(supplies[tag] - level) < 0.01
        let ratios[tag] = s_period / r_period
      end
      let tag = tag + 1
    end
  end
  let index = index + 1
end

* ratio at 3.5 pF and code 10 on the three rails
let index = 0
while index < 3
  if abs(supplies[index] - corner) < 0.01
    let ratios[index] = ratio_corner
  end
  let index = index + 1
end
let ratio_v40 = ratios[0]
let ratio_v50 = ratios[1]
let ratio_v60 = ratios[2]
let change_pct = 100 * (vecmax(ratios) - vecmin(ratios)) / vecmin(ratios)
print ratio_v40 ratio_v50 ratio_v60 change_pct
rusage totiter accept rejected
rusage totaltime
.endc

.end
