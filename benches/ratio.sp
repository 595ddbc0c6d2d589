* Ring period ratio against the supply, and each ring's swing and period against its load

.include ../spice/cco.spice

.param vdd=0.5
.param supply=0.5
.param cs=3.5p
.param code=10
.csparam vdd_corner={vdd}

* Both rings on one rail held at the supply under test. The solar cell's source impedance
* belongs to the whole-circuit benches: with it, ngspice stalled at the fast corner.
vrail rail 0 {supply}
.ic v(load_s)=0 v(load_r)=0

* Both rings run from time zero; the loaded nodes start at 0 V so they start charging.
* run is tied to the rail: a kit tie cell's inner node stalled ngspice here.
rrun rail run 1k

* sensor ring with its lead resistance and the dummy switches
xsensor rail 0 load_s run clk_s cco
rlead load_s cs_top 1k
csensor cs_top 0 {cs}
xdummy load_s 0 cap_dummy

* reference ring with the array; code bits through kit buffers
xreference rail 0 load_r run clk_r cco
xarray load_r b4 b3 b2 b1 b0 0 cap_array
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

.control
save v(load_s) v(load_r) v(clk_s) v(clk_r) v(rail)
let corner = vdd_corner
alterparam supply = $&corner

* Periods are taken over three clock periods after the first. The step is capped at a
* small share of the 1.4 pF period, because longer steps stall the PSP devices at the Schmitt flips.
* Vectors that outlive a run are made here, in the constants plot; a vector first made after a
* run belongs to that run's plot and is gone after the next one.
let level = corner
let scale = 1
let half = corner / 2
let tstop = 0
let tmax = 0
let farad = 0
let word = 0
let tag = 0
let s_us = 0
let r_us = 0
let s_period = 0
let r_period = 0
let loads = vector(5)
let codes = vector(5)
compose loads values 1.4 2.0 3.5 5.0 7.6
compose codes values 0 3 11 18 31
let supplies = vector(3)
let ratios = vector(3)
compose supplies values 0.4 0.5 0.6
let base = 0
let index = 0
while index < 5
  let farad = loads[index] * 1e-12
  let word = codes[index]
  alterparam cs = $&farad
  alterparam code = $&word
  reset
  if index = 0
    tran 100n 200u
  else
    let tstop = 8 * base * loads[index] / 1.4
    let tmax = base / 100
    tran $&tmax $&tstop
  end
  let half = corner / 2
  let s_start = 0
  let s_stop = 0
  let r_start = 0
  let r_stop = 0
  meas tran s_start when v(clk_s)=$&half rise=2
  meas tran s_stop when v(clk_s)=$&half rise=5
  meas tran r_start when v(clk_r)=$&half rise=2
  meas tran r_stop when v(clk_r)=$&half rise=5
  let s_period = (s_stop - s_start) / 3
  let r_period = (r_stop - r_start) / 3
  if index = 0
    let base = max(s_period, r_period)
  end
  let s_low = 0
  let s_high = 0
  let r_low = 0
  let r_high = 0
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
  let index = index + 1
end

* ratio at 3.5 pF and code 10 on a 0.4, 0.5 and 0.6 V rail; a run below the corner's supply is
* made longer by the factor of two per 0.1 V that the tt runs showed
alterparam cs = 3.5p
alterparam code = 10
let index = 0
while index < 3
  let level = supplies[index]
  alterparam supply = $&level
  reset
  let scale = 1
  if level < corner
    let scale = exp(6.93 * (corner - level))
  end
  let tstop = 28 * base * scale
  let tmax = base * scale / 100
  tran $&tmax $&tstop
  let half = level / 2
  let s_start = 0
  let s_stop = 0
  let r_start = 0
  let r_stop = 0
  meas tran s_start when v(clk_s)=$&half rise=3
  meas tran s_stop when v(clk_s)=$&half rise=8
  meas tran r_start when v(clk_r)=$&half rise=3
  meas tran r_stop when v(clk_r)=$&half rise=8
  let ratios[index] = (s_stop - s_start) / (r_stop - r_start)
  let index = index + 1
end
let ratio_v40 = ratios[0]
let ratio_v50 = ratios[1]
let ratio_v60 = ratios[2]
let change_pct = 100 * (vecmax(ratios) - vecmin(ratios)) / vecmin(ratios)
print ratio_v40 ratio_v50 ratio_v60 change_pct
rusage totaltime
.endc

.end
