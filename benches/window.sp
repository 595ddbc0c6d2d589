* Schmitt window of each ring and its share of the period ratio, at 0.4, 0.5 and 0.6 V

.include ../spice/cco.spice

.param supply=0.5
.param cs=3.5p
.param period_v40=37.4u period_v50=21.2u period_v60=14.7u
.csparam estimate_v40={period_v40}
.csparam estimate_v50={period_v50}
.csparam estimate_v60={period_v60}

* Both rings carry the sensor's load, lead and dummy switches. The command bench keeps the
* mismatch of the Schmitt stages alone, so the two periods differ only through them.
vrail rail 0 {supply}
rrun rail run 1k
.ic v(load_s)=0 v(load_r)=0

xsensor rail 0 load_s run clk_s cco
rlead_s load_s top_s 1k
csensor top_s 0 {cs}
xdummy_s load_s rail 0 cap_dummy

xreference rail 0 load_r run clk_r cco
rlead_r load_r top_r 1k
creference top_r 0 {cs}
xdummy_r load_r rail 0 cap_dummy

* the ratio bench's integration settings and step cap
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4

.control
save v(load_s) v(load_r) v(xsensor.nb) v(xreference.nb)
let supplies = vector(3)
compose supplies values 0.4 0.5 0.6
let estimates = vector(3)
compose estimates values $&estimate_v40 $&estimate_v50 $&estimate_v60
let shares = vector(3)
let level = 0
let half = 0
let estimate = 0
let tmax = 0
let tlimit = 0
let falls = 0
let attempts = 0
let tag = 0
let s_start = 0
let s_stop = 0
let r_start = 0
let r_stop = 0
let s_upper = 0
let s_lower = 0
let r_upper = 0
let r_lower = 0
let figure = 0

let index = 0
while index < 3
  let level = supplies[index]
  let half = level / 2
  alterparam supply = $&level

  * The second and third falls of the Schmitt output bound the measured period, because the
  * first cycle starts from 0 V. A run found too short is repeated twice as long.
  let estimate = estimates[index]
  let tmax = estimate / 400
  if tmax > 100n
    let tmax = 100n
  end
  let tlimit = 2.6 * estimate
  let falls = 0
  let attempts = 0
  while falls < 3 & attempts < 4
    reset
    tran $&tmax $&tlimit 0 $&tmax
    rusage traniter accept rejected time
    let attempts = attempts + 1
    let low_s = v(xsensor.nb) lt $&half
    let low_r = v(xreference.nb) lt $&half
    let points = length(low_s)
    let down_s = low_s[1,points-1] - low_s[0,points-2]
    let down_r = low_r[1,points-1] - low_r[0,points-2]
    * a count rebuilt from a mean can fall just short of a whole number, so it is rounded
    let falls = floor(mean(down_s gt 0) * (points - 1) + 0.5)
    if floor(mean(down_r gt 0) * (points - 1) + 0.5) < falls
      let falls = floor(mean(down_r gt 0) * (points - 1) + 0.5)
    end
    let tlimit = 2 * tlimit
  end
  let tag = floor(100 * level + 0.5)
  if falls < 3
    echo window_failed at $&level V: $&falls falls of the Schmitt output
    break
  end

  * thresholds as the ring meets them: the loaded node when the Schmitt output crosses half the rail
  meas tran s_start when v(xsensor.nb)=$&half fall=2
  meas tran s_stop when v(xsensor.nb)=$&half fall=3
  meas tran r_start when v(xreference.nb)=$&half fall=2
  meas tran r_stop when v(xreference.nb)=$&half fall=3
  meas tran s_upper find v(load_s) when v(xsensor.nb)=$&half fall=2
  meas tran s_lower find v(load_s) when v(xsensor.nb)=$&half rise=1 td=$&s_start
  meas tran r_upper find v(load_r) when v(xreference.nb)=$&half fall=2
  meas tran r_lower find v(load_r) when v(xreference.nb)=$&half rise=1 td=$&r_start

  let figure = 1000 * s_upper
  echo sensor_upper_mv_v$&tag = $&figure
  let figure = 1000 * s_lower
  echo sensor_lower_mv_v$&tag = $&figure
  let figure = 1000 * r_upper
  echo reference_upper_mv_v$&tag = $&figure
  let figure = 1000 * r_lower
  echo reference_lower_mv_v$&tag = $&figure
  let figure = 1000 * ((s_upper - s_lower) - (r_upper - r_lower))
  echo window_difference_mv_v$&tag = $&figure
  let figure = 1e6 * (r_stop - r_start)
  echo reference_period_us_v$&tag = $&figure
  let shares[index] = 100 * ((s_stop - s_start) / (r_stop - r_start) - 1)
  let figure = shares[index]
  echo share_pct_v$&tag = $&figure
  let index = index + 1
end

let figure = vecmax(shares) - vecmin(shares)
echo share_change_pct = $&figure
.endc

.end
