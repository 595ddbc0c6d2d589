* Edge counter through four delta-sigma frames: phase sign and done timing at the controller's inputs

.include ../spice/edge_counter.spice
.include ../build/sequencer_gates.spice
.include bridge_delay.spice

.param vdd=0.4
.param period=80u
.param ratio=1.015625
.param lead=0.6
* Reference ring period at ss, 0.4 V, 0 C and code 10 for the 2 % code-change window, from a
* ratio run at that corner without mismatch
.param ring_period=75u
.csparam source_period={period}
.csparam window={0.02 * ring_period}

vdd vdd 0 {vdd}

* Stand-in rings
* Each source plays the ring's last stage and drives a kit inverter in place of the ring's clock
* cell, so the counted edge rises as the source falls. The sensor starts 0.6 reference periods ahead and runs 1/64
* slow, so it leads by 0.35 and 0.1 periods at the first two wraps and lags by 0.15 and 0.4 at
* the last two. At the third wrap it sits at count 47 with edge 48 due 12 us later. The sources
* do not stop with run_s and run_r, whose edges are read instead.
vring_r ring_r 0 pulse({vdd} 0 {0.75 * period} 200n 200n {period / 2} {period})
vring_s ring_s 0 pulse({vdd} 0 {(0.75 - lead) * period} 200n 200n {ratio * period / 2} {ratio * period})
xclock_r clk_r ring_r vdd 0 sg13g2_inv_1
xclock_s clk_s ring_s vdd 0 sg13g2_inv_1

* Controller outputs through kit buffers
* hold and sigma rise after the start park, as after the fifth SAR done. hold falls 10 us after
* the third counted wrap edge, after done reaches the controller at the slow corner and ahead
* of the sensor's edge 48, as the controller lowers it at the third done.
vok ok_in 0 pwl(0 0 0.5u 0 0.6u {vdd})
vhold hold_in 0 pwl(0 0 {0.82 * period} 0 {0.82 * period + 0.1u} {vdd}
+ {48.75 * period + 10u} {vdd} {48.75 * period + 10.1u} 0)
vsigma sigma_in 0 pwl(0 0 {0.82 * period} 0 {0.82 * period + 0.1u} {vdd})
xok vdd_ok ok_in vdd 0 sg13g2_buf_1
xhold hold hold_in vdd 0 sg13g2_buf_1
xsigma sigma sigma_in vdd 0 sg13g2_buf_1

xcounter clk_s clk_r hold vdd_ok watch_s watch_r sensor_stopped reference_stopped
+ run_s run_r done ahead first_s first_s_n first_r s4 wrap parity clear_n vdd 0 edge_counter

* Frame sequencer as XSPICE gates
ainputs [%vd(first_s 0) %vd(first_s_n 0) %vd(first_r 0) %vd(s4 0) %vd(wrap 0) %vd(parity 0)
+ %vd(clear_n 0) %vd(vdd_ok 0) %vd(hold 0) %vd(sigma 0)]
+ [first_s_d first_s_n_d first_r_d s4_d wrap_d parity_d clear_n_d vdd_ok_d hold_d sigma_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
xsequencer first_s_d first_s_n_d first_r_d s4_d wrap_d parity_d clear_n_d vdd_ok_d hold_d sigma_d
+ watch_s_d watch_r_d sensor_stopped_d reference_stopped_d sequencer_gates
aoutputs [watch_s_d watch_r_d sensor_stopped_d reference_stopped_d]
+ [%vd(watch_s 0) %vd(watch_r 0) %vd(sensor_stopped 0) %vd(reference_stopped 0)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Controller input bridges and the rings' run inputs as loads
xdone_delay done done_late vdd 0 bridge_delay
xahead_delay ahead ahead_late vdd 0 bridge_delay
xrun_s run_s_n run_s vdd 0 sg13g2_inv_1
xrun_r run_r_n run_r vdd 0 sg13g2_inv_1

* The sequencer's bridges overrun ngspice's heap under maxord=1 (doc/design_notes.rst).
.option method=gear maxord=2

.control
save vdd clk_s clk_r done done_late ahead ahead_late run_s run_r hold
+ wrap s4 xcounter.xframe.sign parity

* The step cap keeps the kit cells' edges resolved at the slow corner.
let cap = source_period / 50
let tstop = 65.5 * source_period
tran 10n $&tstop 0 $&cap

let full = v(vdd)[0]
let half = full / 2
let low = full / 10
let high = full * 0.9

* Wraps and their counted reference edges
meas tran wrap1 when v(wrap)=$&half rise=1 > /dev/null
meas tran wrap2 when v(wrap)=$&half rise=2 > /dev/null
meas tran wrap3 when v(wrap)=$&half rise=3 > /dev/null
meas tran wrap4 when v(wrap)=$&half rise=4 > /dev/null
let look = source_period / 4
let from1 = wrap1 - look
let from3 = wrap3 - look
meas tran edge1 when v(clk_r)=$&half rise=1 td=$&from1 > /dev/null
meas tran edge3 when v(clk_r)=$&half rise=1 td=$&from3 > /dev/null

* Sign at each wrap, and the raw sensor MSB it is made from
let settle = source_period / 4
let expected = vector(4)
compose expected values 1 1 0 0
compose wraps values $&wrap1 $&wrap2 $&wrap3 $&wrap4
let sign_errors = 0
let k = 0
while k < 4
  let after = wraps[k] + settle
  let before = wraps[k] - 1n
  meas tran sign_now find v(ahead) at=$&after > /dev/null
  meas tran msb_now find v(s4) at=$&before > /dev/null
  let sign_bit = sign_now gt half
  let msb_bit = msb_now gt half
  let n = k + 1
  echo "ahead_wrap$&n = $&sign_bit"
  echo "msb_wrap$&n = $&msb_bit"
  let sign_errors = sign_errors + (sign_bit ne expected[k])
  let k = k + 1
end
echo "sign_errors = $&sign_errors"

* Sensor through the fourth frame: hold falls before its edge 48, and it parks only after the fourth wrap
meas tran hold_low when v(hold)=$&half fall=1 td=$&wrap3 > /dev/null
meas tran edge48 when v(clk_s)=$&half rise=1 td=$&edge3 > /dev/null
meas tran run_s_frame4 min v(run_s) from=$&wrap3 to=$&wrap4
meas tran sensor_park when v(run_s)=$&half fall=1 td=$&wrap4 > /dev/null
meas tran reference_park when v(run_r)=$&half fall=1 td=$&wrap3 > /dev/null
let hold_low_after_edge3 = hold_low - edge3
let sensor_edge48_after_edge3 = edge48 - edge3
let sensor_park_after_wrap4 = sensor_park - wrap4
let reference_park_after_wrap4 = reference_park - wrap4
print hold_low_after_edge3 sensor_edge48_after_edge3 sensor_park_after_wrap4 reference_park_after_wrap4

* Sign to done at the controller's inputs, rising ahead at the first wrap and falling at the third.
* The sign settles once in the first frame, when the sensor counter reaches 16.
let early1 = wrap1 - source_period / 2
meas tran sign_set1 when v(xcounter.xframe.sign)=$&half rise=1 td=$&early1 > /dev/null
meas tran ahead_mid1 when v(ahead)=$&half rise=1 td=$&wrap1 > /dev/null
meas tran ahead_settled1 when v(ahead)=$&high rise=1 td=$&wrap1 > /dev/null
meas tran ahead_late1 when v(ahead_late)=$&half rise=1 td=$&wrap1 > /dev/null
meas tran done1 when v(done_late)=$&half rise=1 td=$&wrap1 > /dev/null
meas tran ahead_mid3 when v(ahead)=$&half fall=1 td=$&wrap3 > /dev/null
meas tran ahead_settled3 when v(ahead)=$&low fall=1 td=$&wrap3 > /dev/null
meas tran ahead_late3 when v(ahead_late)=$&half fall=1 td=$&wrap3 > /dev/null
meas tran done3 when v(done_late)=$&half rise=1 td=$&wrap3 > /dev/null

let sign_setup_wrap1 = wrap1 - sign_set1
let wrap_to_ahead_rise = ahead_mid1 - wrap1
let wrap_to_ahead_fall = ahead_mid3 - wrap3
let settled_to_done_rise = done1 - ahead_settled1
let settled_to_done_fall = done3 - ahead_settled3
let input_margin_rise = done1 - ahead_late1
let input_margin_fall = done3 - ahead_late3
print sign_setup_wrap1 wrap_to_ahead_rise wrap_to_ahead_fall
print settled_to_done_rise settled_to_done_fall input_margin_rise input_margin_fall

* Counted reference edge to done at the controller, against 2 % of the ring period
let edge_to_done_rise = done1 - edge1
let edge_to_done_fall = done3 - edge3
let code_window = window
let slower = edge_to_done_rise gt edge_to_done_fall
let worst = slower * edge_to_done_rise + (1 - slower) * edge_to_done_fall
let window_margin = code_window - worst
print edge_to_done_rise edge_to_done_fall code_window window_margin
rusage totaltime
.endc

.end
