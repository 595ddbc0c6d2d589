* Ring periods at the array codes beside balance, for a gain trim at 3.5 pF and readings at 2.0 and 5.0 pF

.include ../spice/cco.spice

* benches/reading.tcl puts the corner's header, the cells and corner_temp ahead of this
.param supply=0.5
.param cs=3.5p
.param code=10
.csparam vdd_corner={vdd}
.csparam temp_corner={corner_temp}

* Both rings on one rail held at the case's supply, as in the ratio bench. The loaded nodes
* start at 0 V, and an off group's bottom plate starts where a park at the top of the swing
* leaves it, about 0.38 of the rail below the rail.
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

* The ratio bench's integration setting. With the default chgtol the tt run stopped on
* "timestep too small" at a latch flip.
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4

.control
set num_threads=1
save v(clk_s) v(clk_r)

* Vectors that outlive a run are made here, in the constants plot.
let corner = vdd_corner
let heat = temp_corner
let loads = vector(3)
compose loads values 3.5 2.0 5.0
let levels = loads * 0 + corner
let levels[0] = 0.5
let warmths = loads * 0 + heat
let warmths[0] = 27
let sensor = vector(96) * 0
let reference = vector(96) * 0
let index = 0
let farad = 0
let level = 0
let warmth = 0
let half = 0
let code_low = 0
let word = 0
let slot = 0
let step = 0
let pass = 0
let balance = 0
let low_ratio = 0
let high_ratio = 0
let failed = 0
* about the period at 3.5 pF, 0.5 V and 27 C on ss; tt and ff run faster
let estimate = 25u
let reach = 2.6 * estimate
let tlimit = 0
let tmax = 0
let rises = 0
let attempts = 0
let s_start = 0
let s_stop = 0
let r_start = 0
let r_stop = 0
let s_period = 0
let r_period = 0
let s_reach = 0
let r_reach = 0
let last_word = 0
let last_load = 0
let last_level = 0
let last_warmth = 0
let margin = 0
let s_scale = 0
let r_scale = 0
let value = 0

* cases: the trim at 3.5 pF, 0.5 V and 27 C, then 2.0 and 5.0 pF at the corner
while index < 3 & failed = 0
  let farad = loads[index] * 1e-12
  let level = levels[index]
  let warmth = warmths[index]
  let half = level / 2
  echo case $&index cs $&farad supply $&level temp $&warmth

  * first code from the nominal unit of 0.2 pF
  let code_low = floor(loads[index] / 0.2 - 7 + 1e-6)
  if code_low < 0
    let code_low = 0
  end
  if code_low > 30
    let code_low = 30
  end

  * A new case scales the last run by load and code, counting 0.5 pF (2.5 units) of node
  * capacitance beside the load, and doubles the period for every 0.1 V of supply below
  * the last case's. A higher supply gets no credit, because at fast the heat of 70 C
  * nearly cancels it. A case at another supply or temperature runs 1.6 times as long
  * to allow for the temperature.
  if index > 0
    let value = exp(6.93 * (last_level - level))
    if value < 1
      let value = 1
    end
    let margin = 1.1
    if abs(level - last_level) > 1m | abs(warmth - last_warmth) > 0.1
      let margin = 1.6
    end
    let s_scale = (loads[index] + 0.5) / (last_load + 0.5) * value
    let r_scale = (9.5 + code_low) / (9.5 + last_word) * value
    let reach = margin * max(s_stop * s_scale, r_stop * r_scale)
    let estimate = max(s_period * s_scale, r_period * r_scale)
  end

  let pass = 0
  while pass < 2 & failed = 0
    let step = 0
    while step < 2 & failed = 0
      let word = code_low + step
      let slot = index * 32 + word
      if sensor[slot] = 0
        if last_load = loads[index]
          let value = (9.5 + word) / (9.5 + last_word)
          let reach = 1.05 * max(s_stop, r_stop * value)
          let estimate = max(s_period, r_period * value)
        end
        * step cap of 1/400 of the period and at most 100 ns, as in the ratio bench
        let tmax = estimate / 400
        if tmax > 100n
          let tmax = 100n
        end
        let tlimit = reach
        alterparam cs = $&farad
        alterparam code = $&word
        alterparam supply = $&level
        let rises = 0
        let attempts = 0
        * A reset brings back the header's temperature, so the case's own is set after
        * every reset. The PSP devices take it up: a ring's period matches a separate
        * process at that temperature to every printed digit.
        while rises < 2.5 & attempts < 3
          reset
          option temp = $&warmth
          tran $&tmax $&tlimit 0 $&tmax
          rusage time totiter accept rejected
          let attempts = attempts + 1
          if time[length(time) - 1] < 0.99 * tlimit
            * a run that stopped short would stop at the same point again
            let attempts = 3
          end
          let high_s = v(clk_s) gt $&half
          let high_r = v(clk_r) gt $&half
          let points = length(high_s)
          let up_s = high_s[1,points-1] - high_s[0,points-2]
          let up_r = high_r[1,points-1] - high_r[0,points-2]
          * a count made from a mean can fall just short of a whole number
          let rises = mean(up_s gt 0) * (points - 1)
          if mean(up_r gt 0) * (points - 1) < rises
            let rises = mean(up_r gt 0) * (points - 1)
          end
          let tlimit = 1.6 * tlimit
        end
        if rises < 2.5
          echo reading_failed case $&index code $&word
          let failed = 1
        else
          * period over the second whole cycle; the first from the 0 V start runs short
          meas tran s_start when v(clk_s)=$&half rise=2
          meas tran s_stop when v(clk_s)=$&half rise=3
          meas tran r_start when v(clk_r)=$&half rise=2
          meas tran r_stop when v(clk_r)=$&half rise=3
          let s_period = s_stop - s_start
          let r_period = r_stop - r_start
          let sensor[slot] = s_period
          let reference[slot] = r_period
          let last_word = word
          let last_load = loads[index]
          let last_level = level
          let last_warmth = warmth
          echo period $&index $&word $&s_period $&r_period
        end
      end
      let step = step + 1
    end

    * balance from the reference against the sensor of the same run, corrected once
    if failed = 0
      let slot = index * 32 + code_low
      let low_ratio = reference[slot] / sensor[slot]
      let high_ratio = reference[slot + 1] / sensor[slot + 1]
      let balance = code_low + (1 - low_ratio) / (high_ratio - low_ratio)
      echo balance $&index $&code_low $&balance
      if (balance >= code_low & balance <= code_low + 1) | pass = 1
        let pass = 2
      else
        let code_low = floor(balance)
        if code_low < 0
          let code_low = 0
        end
        if code_low > 30
          let code_low = 30
        end
        let pass = 1
      end
    end
  end
  let index = index + 1
end
.endc

.end
