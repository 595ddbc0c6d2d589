* Controller decisions in kit cells, clocked by the edge counter's own done and fed by its ahead

.include ../spice/edge_counter.spice
.include ../spice/code_drivers.spice
.include ../build/logic_cells.spice

.param vdd=0.5
.csparam vdd_corner={vdd}

* Events come at least half a period apart, and a frame starts two periods after its last
* event, longer than a park takes to clear and release at ss, 0.4 V, 0 C, so
* that only the timing of done against ahead is judged.
.param p=8u
.param width={0.4 * p}
.param edge=20n
.csparam period={p}
.csparam step_cap={step_cap}

vdd vdd 0 {vdd}
vok ok_in 0 pwl(0 0 {0.5 * p} 0 {0.5 * p + 100n} {vdd})
xok vdd_ok ok_in vdd 0 sg13g2_buf_1

* Counter stand-ins
* The last stages of the two ripple counters and their first bits, clocked by the edges of
* the stages before them: s3_n rises at every 16th sensor edge, r2_n at every 8th reference
* edge. The real parity, sign, ahead, done and park cells follow in frame_control.
* Start park: each ring's first edge, at 1 and 1.5 periods.
* SAR frames at 3, 8, 13, 18 and 23 periods: r2_n at one period, then in frames 1, 3 and 5
* the sensor's 16th edge at two and the wrap at three, so done follows the wrap through the
* sequencer's reference stop; in frames 2 and 4 the wrap at two and the sensor's 16th at three.
* That gives signs 1 0 1 0 1 and N = 10.
* Delta-sigma frames from 28 periods: a reference wrap every four periods from 31, and the
* sensor's 16th edges at 32, 34, 40 and 42, which gives signs 0 1 0 at the three dones and 1
* at the last wrap. The sensor's next edge at 44 parks it.
vr2_f1 r2_1 0 pulse(0 {vdd} {4 * p} {edge} {edge} {width} {2 * p} 2)
vr2_f2 r2_2 r2_1 pulse(0 {vdd} {9 * p} {edge} {edge} {width} {p} 2)
vr2_f3 r2_3 r2_2 pulse(0 {vdd} {14 * p} {edge} {edge} {width} {2 * p} 2)
vr2_f4 r2_4 r2_3 pulse(0 {vdd} {19 * p} {edge} {edge} {width} {p} 2)
vr2_f5 r2_5 r2_4 pulse(0 {vdd} {24 * p} {edge} {edge} {width} {2 * p} 2)
vr2_ds r2_source r2_5 pulse(0 {vdd} {29 * p} {edge} {edge} {width} {2 * p} 8)

vs3_sar s3_1 0 pulse(0 {vdd} {5 * p} {edge} {edge} {width} {10 * p} 3)
vs3_f2 s3_2 s3_1 pulse(0 {vdd} {11 * p} {edge} {edge} {width} {10 * p} 2)
vs3_ds1 s3_3 s3_2 pulse(0 {vdd} {32 * p} {edge} {edge} {width} {2 * p} 2)
vs3_ds2 s3_source s3_3 pulse(0 {vdd} {40 * p} {edge} {edge} {width} {2 * p} 2)

vs0 s0_source 0 pulse(0 {vdd} {p} {edge} {edge} {width} {43 * p} 2)
vr0 r0_source 0 pulse(0 {vdd} {1.5 * p} {edge} {edge} {width} {p} 1)

xclock_r2 r2_n r2_source vdd 0 sg13g2_buf_1
xclock_s3 s3_n s3_source vdd 0 sg13g2_buf_1
xclock_s0 clk_s s0_source vdd 0 sg13g2_buf_1
xclock_r0 clk_r r0_source vdd 0 sg13g2_buf_1

xs0 s0 s0_n clk_s s0_n clear_n vdd 0 sg13g2_dfrbp_1
xs4 s4 s4_n s3_n s4_n clear_n vdd 0 sg13g2_dfrbp_1
xr0 r0 r0_n clk_r r0_n clear_n vdd 0 sg13g2_dfrbp_1
xr3 r3 wrap r2_n wrap clear_n vdd 0 sg13g2_dfrbp_1
xwatch_high first_s s0 watch_s vdd 0 sg13g2_and2_1
xwatch_low first_s_n s0_n watch_s vdd 0 sg13g2_and2_1
xwatch_reference first_r r0 watch_r vdd 0 sg13g2_and2_1

* Edge counter's timing cells and the logic, wired as in capread_core
xframe wrap s4 hold vdd_ok sensor_stopped reference_stopped done ahead parity clear_n run_s run_r
+ vdd 0 frame_control

xlogic done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n code4 code3 code2 code1 code0
+ hold sigma n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ watch_s watch_r sensor_stopped reference_stopped vdd 0 logic_cells

xdrivers code4 code3 code2 code1 code0 b4 b3 b2 b1 b0 vdd 0 code_drivers

* the rings' run inputs
xrun_s run_s_n run_s vdd 0 sg13g2_inv_1
xrun_r run_r_n run_r vdd 0 sg13g2_inv_1

* The kit-cell logic stops with "timestep too small" at chgtol 1e-15 and above. reltol 1e-3
* gave the same decisions as reltol 1e-4 at tt, slow and at 0.4 V, with done within 0.3 %
* at tt and slow and 0.7 % at 0.4 V, at about half the CPU time. At fast it stops at the
* reference's first edge, and the command runs it again at reltol 1e-4.
.option method=gear maxord=2 reltol=1e-3 chgtol=1e-16 vntol=1e-4 klu

.control
set num_threads=1
save done ahead wrap hold sigma valid code4 code3 code2 code1 code0
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds

let cap = step_cap
let tstop = 47 * period
tran 10n $&tstop 0 $&cap

* Decisions
* The code is read just before each frame's first event, after the start park, each SAR
* frame and each delta-sigma done, and the fields after the last done. The controller gives
* codes 16 8 12 10 11 10 11 10 11 and 16 for this sequence, with N = 10, n = 2, s = 0 and
* valid.
let half = vdd_corner / 2
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half)
+ + 2 * (v(code1) gt half) + (v(code0) gt half)
let n_sar = 16 * (v(n_sar4) gt half) + 8 * (v(n_sar3) gt half) + 4 * (v(n_sar2) gt half)
+ + 2 * (v(n_sar1) gt half) + (v(n_sar0) gt half)
let n_ds = 4 * (v(n_ds2) gt half) + 2 * (v(n_ds1) gt half) + (v(n_ds0) gt half)
let published = 64 * n_sar + 4 * n_ds + 2 * (v(s_ds) gt half) + (v(valid) gt half)
compose sample_periods values 3.5 8.5 13.5 18.5 23.5 30.5 34.5 38.5 42.5 46.5
compose expected_code values 16 8 12 10 11 10 11 10 11 16
let expected_published = 64 * 10 + 4 * 2 + 2 * 0 + 1
let wrong_decisions = 0
let index = 0
while index < length(sample_periods)
  let at = sample_periods[index] * period
  let before = time le at
  let last = floor(mean(before) * length(before) + 0.5) - 1
  if code[last] ne expected_code[index]
    let seen = code[last]
    let periods = sample_periods[index]
    echo wrong code $&seen at $&periods periods
    let wrong_decisions = wrong_decisions + 1
  end
  let index = index + 1
end
let final = length(time) - 1
if published[final] ne expected_published
  let seen_n_sar = n_sar[final]
  let seen_n_ds = n_ds[final]
  let seen_s = v(s_ds)[final]
  let seen_valid = v(valid)[final]
  echo wrong result: N $&seen_n_sar, n $&seen_n_ds, s $&seen_s V, valid $&seen_valid V
  let wrong_decisions = wrong_decisions + 1
end
echo "wrong_decisions = $&wrong_decisions"

* Done after ahead at the logic's pins
* Ahead moves at each wrap that ends a frame: five SAR wraps, then the delta-sigma wraps.
* Done's first rise ends the start park. Frames 1, 3 and 5 park at their wrap.
let sar_least = 1
let ds_least = 1
let wrap_number = 1
while wrap_number le 8
  let rise = wrap_number + 1
  meas tran ahead_at when v(ahead)=$&half cross=$&wrap_number
  meas tran done_at when v(done)=$&half rise=$&rise
  let after = done_at - ahead_at
  if wrap_number gt 5
    let ds_least = (after lt ds_least) * after + (after ge ds_least) * ds_least
  end
  if (wrap_number eq 1) | (wrap_number eq 3) | (wrap_number eq 5)
    let sar_least = (after lt sar_least) * after + (after ge sar_least) * sar_least
  end
  let wrap_number = wrap_number + 1
end
let sar_done_after_ahead_ns = sar_least * 1e9
let ds_done_after_ahead_ns = ds_least * 1e9
print sar_done_after_ahead_ns ds_done_after_ahead_ns
rusage all
.endc

.end
