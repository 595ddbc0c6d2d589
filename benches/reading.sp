* Ring periods at the array codes beside balance, for a gain trim at 3.5 pF and readings at 2.0 and 5.0 pF

.include ../spice/cco.spice

* benches/reading.tcl puts the corner's header, the cells and corner_temp ahead of this
.param supply=0.5
.param cs=3.5p
.param code=10
.csparam vdd_corner={vdd}
.csparam temp_corner={corner_temp}

* Both rings on one rail held at the case's supply, as in the ratio bench, and started from
* 0 V with the array at 11111, as the readout runs before its first park.
vrail rail 0 {supply}
.ic v(load_s)=0 v(load_r)=0

* sensor ring with its lead resistance and the dummy switches
xsensor rail 0 load_s run_s clk_s cco
rlead load_s cs_top 1k
csensor cs_top 0 {cs}
xdummy load_s rail 0 cap_dummy

* reference ring with the array
xreference rail 0 load_r run_r clk_r cco
xarray load_r b4 b3 b2 b1 b0 rail 0 cap_array

* Park and restart
* Each ring stops at its first counted edge after power-on, and the code moves from 11111
* to the case's code when both have stopped, as done clocks it into the controller. The
* off groups' bottom plates thus start where a park leaves them. The restart is the edge
* counter's with one delay cell in place of five, which keeps its order of events.
vpower power_in 0 pwl(0 0 0.2u 0 0.21u {supply})
xpower power_n power_in rail 0 sg13g2_buf_1
xstop_s stop_s stop_s_n clk_s started_n clear_n rail 0 sg13g2_dfrbp_1
xstop_r stop_r stop_r_n clk_r started_n clear_n rail 0 sg13g2_dfrbp_1
xpark park stop_s stop_r rail 0 sg13g2_and2_1
xdone done park rail 0 sg13g2_buf_1
xstarted started started_n power_n rail 0 sg13g2_nor2b_1
xstarted_n started_n done started rail 0 sg13g2_nor2_1
xdelay delayed park rail 0 sg13g2_dlygate4sd3_1
xclear clear_n delayed power_n rail 0 sg13g2_nor2b_1
xrun_s run_s stop_s delayed rail 0 sg13g2_nor2_1
xrun_r run_r stop_r delayed rail 0 sg13g2_nor2_1

* code bits, held at 1 until the park
vcode4 c4 0 {supply * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 c3 0 {supply * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 c2 0 {supply * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 c1 0 {supply * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 c0 0 {supply * (code - 2 * floor(code / 2))}
xbit4 b4 c4 started_n rail 0 sg13g2_or2_1
xbit3 b3 c3 started_n rail 0 sg13g2_or2_1
xbit2 b2 c2 started_n rail 0 sg13g2_or2_1
xbit1 b1 c1 started_n rail 0 sg13g2_or2_1
xbit0 b0 c0 started_n rail 0 sg13g2_or2_1

* The ratio bench's integration setting. With the default chgtol the tt run stopped on
* "timestep too small" at a latch flip.
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4

.control
set num_threads=1
save v(clk_s) v(clk_r) v(run_r)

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
let code_next = 0
let word = 0
let slot = 0
let step = 0
let pairs = 0
let searching = 0
let scan = 0
let below = 0
let above = 0
let balance = 0
let trim_balance = 0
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
let release = 0
let s_before = 0
let r_before = 0
let s_first = 0
let r_first = 0
let s_second = 0
let r_second = 0
let s_start = 0
let s_stop = 0
let r_start = 0
let r_stop = 0
let s_period = 0
let r_period = 0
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

  * first code from the nominal unit of 0.2 pF for the trim, and from the trim's units
  * for the readings
  let code_low = floor(loads[index] / 0.2 - 7 + 1e-6)
  if index > 0
    let code_low = floor((7 + trim_balance) * loads[index] / loads[0] - 7 + 1e-6)
  end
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

  * Code search. After each run the highest code whose reference is not slower than the
  * sensor and the lowest code whose reference is slower bound the balance, and the
  * search ends when they are adjacent. Otherwise it moves to the pair at the balance
  * that the last pair points to, at least one code that way and inside the bounds,
  * for six moves at most.
  let pairs = 0
  let searching = 1
  while searching = 1 & failed = 0
    let step = 0
    while step < 2 & failed = 0 & searching = 1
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
        while rises < 1.5 & attempts < 3
          reset
          option temp = $&warmth
          tran $&tmax $&tlimit 0 $&tmax
          rusage time totiter accept rejected
          let attempts = attempts + 1
          if time[length(time) - 1] < 0.99 * tlimit
            * a run that stopped short would stop at the same point again
            let attempts = 3
          end

          * The release is the last time that the reference stood still. Rises are
          * counted from it, and none if the rings never parked.
          let points = length(time)
          let parked = v(run_r) lt half
          let release = vecmax(time * parked)
          let high_s = v(clk_s) gt $&half
          let high_r = v(clk_r) gt $&half
          let up_s = (high_s[1,points-1] - high_s[0,points-2]) gt 0
          let up_r = (high_r[1,points-1] - high_r[0,points-2]) gt 0
          let later = time[1,points-1] gt release
          * a count made from a mean can fall just short of a whole number
          let s_before = floor(mean(up_s * (1 - later)) * (points - 1) + 0.5)
          let r_before = floor(mean(up_r * (1 - later)) * (points - 1) + 0.5)
          let rises = mean(up_s * later) * (points - 1)
          if mean(up_r * later) * (points - 1) < rises
            let rises = mean(up_r * later) * (points - 1)
          end
          if vecmax(parked) < 0.5 | release > 0.99 * time[points - 1]
            let rises = 0
          end
          let tlimit = 1.6 * tlimit
        end
        if rises < 1.5
          echo reading_failed case $&index code $&word
          let failed = 1
        else
          * period over the first whole cycle after the release
          let s_first = s_before + 1
          let s_second = s_before + 2
          let r_first = r_before + 1
          let r_second = r_before + 2
          meas tran s_start when v(clk_s)=$&half rise=$&s_first
          meas tran s_stop when v(clk_s)=$&half rise=$&s_second
          meas tran r_start when v(clk_r)=$&half rise=$&r_first
          meas tran r_stop when v(clk_r)=$&half rise=$&r_second
          let s_period = s_stop - s_start
          let r_period = r_stop - r_start
          let sensor[slot] = s_period
          let reference[slot] = r_period
          let last_word = word
          let last_load = loads[index]
          let last_level = level
          let last_warmth = warmth
          echo period $&index $&word $&s_period $&r_period
          echo release $&index $&word $&release
        end
      end

      * codes measured so far that bound the balance from below and above
      let below = -1
      let above = 32
      let scan = 0
      while scan < 32
        let slot = index * 32 + scan
        if sensor[slot] > 0
          if reference[slot] <= sensor[slot] & scan > below
            let below = scan
          end
          if reference[slot] > sensor[slot] & scan < above
            let above = scan
          end
        end
        let scan = scan + 1
      end
      if below > above & failed = 0
        echo reading_failed case $&index reference periods out of order at codes $&above and $&below
        let failed = 1
      end
      if above = below + 1 & below >= 0 & above <= 31 & failed = 0
        let slot = index * 32 + below
        let low_ratio = reference[slot] / sensor[slot]
        let high_ratio = reference[slot + 1] / sensor[slot + 1]
        let balance = below + (1 - low_ratio) / (high_ratio - low_ratio)
        echo balance $&index $&below $&balance
        let searching = 0
        if index = 0
          let trim_balance = balance
        end
      end

      * The first code of a pair points to the balance on its own, taking the
      * reference's node as 9.5 units beside the code, so a pair that cannot bracket
      * the sensor is left before its second run.
      if step = 0 & searching = 1 & failed = 0
        let slot = index * 32 + code_low
        let low_ratio = reference[slot] / sensor[slot]
        let code_next = floor((code_low + 9.5) / low_ratio - 9.5)
        if low_ratio > 1 & code_next > code_low - 1
          let code_next = code_low - 1
        end
        if low_ratio <= 1 & code_next < code_low
          let code_next = code_low
        end
        if code_next > above - 1
          let code_next = above - 1
        end
        if code_next < below
          let code_next = below
        end
        if code_next > 30
          let code_next = 30
        end
        if code_next < 0
          let code_next = 0
        end
        if code_next ne code_low & pairs < 6
          let code_low = code_next
          let pairs = pairs + 1
          let step = -1
        end
      end
      let step = step + 1
    end

    * next pair from the last one
    if failed = 0 & searching = 1
      let slot = index * 32 + code_low
      let low_ratio = reference[slot] / sensor[slot]
      let high_ratio = reference[slot + 1] / sensor[slot + 1]
      let pairs = pairs + 1
      if high_ratio <= low_ratio
        echo reading_failed case $&index reference not slower at code $&code_low plus one
        let failed = 1
      else
        let balance = code_low + (1 - low_ratio) / (high_ratio - low_ratio)
        echo balance $&index $&code_low $&balance
        let code_next = floor(balance)
        if low_ratio > 1 & code_next > code_low - 1
          let code_next = code_low - 1
        end
        if high_ratio <= 1 & code_next < code_low + 1
          let code_next = code_low + 1
        end
        if code_next > above - 1
          let code_next = above - 1
        end
        if code_next < below
          let code_next = below
        end
        if code_next > 30
          let code_next = 30
        end
        if code_next < 0
          let code_next = 0
        end
        if code_next = code_low | pairs > 6
          echo reading_failed case $&index no pair brackets the sensor from code $&code_low
          let failed = 1
        end
        let code_low = code_next
      end
    end
  end
  let index = index + 1
end
.endc

.end
