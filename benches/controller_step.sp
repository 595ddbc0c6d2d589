* Controller through one conversion as XSPICE gates, driven through kit buffers

.include readout_logic.spice
.include bridge_delay.spice

.param vdd=0.5
.param frame=5u

vdd vdd 0 {vdd}

* Stimuli
* Cs sits at 12.6 units: SAR decisions 1 0 0 1 1 give N = 12, then the
* delta-sigma signs 0 0 1 0 give n = 2 and s = 1. A frame is 5 us, done
* is high for its first microsecond and ahead moves in its middle.
vok ok_in 0 pwl(0 0 2.5u 0 2.51u {vdd})
vdone done_in 0 pulse(0 {vdd} {5u - 10n} 10n 10n 1u {frame} 11)
vahead ahead_in 0 pwl(0 0
+ 7.5u 0 7.51u {vdd}
+ 12.5u {vdd} 12.51u 0
+ 22.5u 0 22.51u {vdd}
+ 32.5u {vdd} 32.51u 0
+ 42.5u 0 42.51u {vdd}
+ 47.5u {vdd} 47.51u 0)
xdone_buffer done done_in vdd 0 sg13g2_buf_1
xahead_buffer ahead ahead_in vdd 0 sg13g2_buf_1
xok_buffer vdd_ok ok_in vdd 0 sg13g2_buf_1

* The sequencer's counter inputs rest low, and the counters' clear follows vdd_ok.
xlogic done ahead vdd_ok 0 0 0 0 0 0 vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ watch_s watch_r sensor_stopped reference_stopped vdd 0 readout_logic

* Buffer delay at the corner, with two kit inputs on the timed buffer
vstep step 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)
xstep_first step_first step vdd 0 sg13g2_buf_1
xstep_timed step_timed step_first vdd 0 sg13g2_buf_1
xstep_load1 step_load1 step_timed vdd 0 sg13g2_buf_1
xstep_load2 step_load2 step_timed vdd 0 sg13g2_buf_1

* Loads as in the core
xload_code4 array4 code4 vdd 0 sg13g2_buf_1
xload_code3 array3 code3 vdd 0 sg13g2_buf_1
xload_code2 array2 code2 vdd 0 sg13g2_buf_1
xload_code1 array1 code1 vdd 0 sg13g2_buf_1
xload_code0 array0 code0 vdd 0 sg13g2_buf_1
xload_hold1 hold_load1 hold vdd 0 sg13g2_buf_1
xload_hold2 hold_load2 hold vdd 0 sg13g2_buf_1

* The bridges overrun ngspice's heap under maxord=1 (doc/design_notes.rst).
.option method=gear maxord=2

.control
save done ahead vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ step_first step_timed
tran 5n 60u

let half = vdd_ok[length(vdd_ok) - 1] / 2
let code = 16 * (code4 gt half) + 8 * (code3 gt half) + 4 * (code2 gt half) + 2 * (code1 gt half) + (code0 gt half)
let n_sar = 16 * (n_sar4 gt half) + 8 * (n_sar3 gt half) + 4 * (n_sar2 gt half) + 2 * (n_sar1 gt half) + (n_sar0 gt half)
let n_ds = 4 * (n_ds2 gt half) + 2 * (n_ds1 gt half) + (n_ds0 gt half)
let s_ds_bit = s_ds gt half
let hold_bit = hold gt half
let sigma_bit = sigma gt half
let valid_bit = valid gt half

* Code, hold and sigma against the sequence, half a microsecond before each frame ends
let expected_code = vector(11)
let expected_hold = vector(11)
let expected_sigma = vector(11)
compose expected_code values 31 16 8 12 14 13 12 13 13 12 16
compose expected_hold values 0 0 0 0 0 0 1 1 1 0 0
compose expected_sigma values 0 0 0 0 0 0 1 1 1 1 0
let errors = 0
let k = 0
while k < 11
  let sample_time = (k + 1) * 5u - 0.5u
  meas tran code_now find code at=$&sample_time > /dev/null
  meas tran hold_now find hold_bit at=$&sample_time > /dev/null
  meas tran sigma_now find sigma_bit at=$&sample_time > /dev/null
  let errors = errors + (code_now ne expected_code[k]) + (hold_now ne expected_hold[k]) + (sigma_now ne expected_sigma[k])
  let k = k + 1
end
echo "sequence_errors = $&errors"

* Fields after the tenth done, and valid for one frame
meas tran n_sar_out find n_sar at=54.5u > /dev/null
meas tran n_ds_out find n_ds at=54.5u > /dev/null
meas tran s_ds_out find s_ds_bit at=54.5u > /dev/null
meas tran valid_early find valid_bit at=49.5u > /dev/null
meas tran valid_out find valid_bit at=54.5u > /dev/null
meas tran valid_after find valid_bit at=59.5u > /dev/null
echo "n_sar = $&n_sar_out"
echo "n_ds = $&n_ds_out"
echo "s_ds = $&s_ds_out"
echo "valid_before = $&valid_early"
echo "valid_published = $&valid_out"
echo "valid_next = $&valid_after"

* Delays from done at half the rail
meas tran buffer_rise trig step_first val=$&half rise=1 targ step_timed val=$&half rise=1 > /dev/null
meas tran buffer_fall trig step_first val=$&half fall=1 targ step_timed val=$&half fall=1 > /dev/null
let buffer_mean = (buffer_rise + buffer_fall) / 2
echo "buffer_delay = $&buffer_mean"
meas tran code_delay trig done val=$&half rise=2 targ code3 val=$&half rise=1
meas tran hold_delay trig done val=$&half rise=6 targ hold val=$&half rise=1
meas tran sigma_delay trig done val=$&half rise=10 targ sigma val=$&half fall=1
let edge_low = half / 5
let edge_high = half * 1.8
meas tran code_edge trig code3 val=$&edge_low rise=1 targ code3 val=$&edge_high rise=1
.endc

.end
