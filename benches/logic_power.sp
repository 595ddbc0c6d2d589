* Readout logic in kit cells: energy of one conversion sequence and idle leakage on the rail

.include ../build/logic_cells.spice

.param vdd=0.5
.csparam vdd_corner={vdd}

* The logic alone sits behind the supply meter. The input drivers have their own meter,
* because the charge of the logic's input pins is drawn through them. The loads are the
* core's cells that the outputs drive, and their own current is in the conversion bench.
vsupply supply 0 {vdd}
vmeter supply rail 0
vdrive drive_supply 0 {vdd}
vdrive_meter drive_supply drive 0
vload load 0 {vdd}

xlogic done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n code4 code3 code2 code1 code0
+ hold sigma n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ watch_s watch_r sensor_stopped reference_stopped rail 0 logic_cells

* Input sequence
* One conversion as the edge counter produces it, in 30 us frames. In a SAR frame starting
* at F (clear_n rising) wrap falls at F+5, the two stops come at F+10 and F+15 in the order
* that ahead gives, done rises at F+20, and clear_n is low from F+25 to F+30. Delta-sigma
* frames wrap at F+30 and tick done from 4 to 9 us later. The start park begins at 12.5 us,
* the SAR frames at 42.5, 72.5, 102.5, 132.5 and 162.5 us, the delta-sigma frames at 192.5,
* 222.5, 252.5 and 282.5 us, and the last park ends at 332.5 us. Ahead runs 1 0 1 0 1 in the
* SAR frames and 0 1 0 0 in the delta-sigma frames, which gives N = 10, n = 2 and s = 1.
* Ahead follows the wrap, and the counter bits the clear or a sensor edge, by 0.1 us. Every
* other event is at least 2.5 us from the last, because at slow a flip-flop's clock to
* output takes about 0.7 us, and done takes about 1.5 us to reach the clock threshold of
* its 34 flip-flops from a buf_1.
vvdd_ok vdd_ok_source 0 pwl(0 0 10u 0 10.02u {vdd})

vclear_n clear_n_source 0 pwl(0 0 12.5u 0 12.52u {vdd}
+ 37.5u {vdd} 37.52u 0 42.5u 0 42.52u {vdd}
+ 67.5u {vdd} 67.52u 0 72.5u 0 72.52u {vdd}
+ 97.5u {vdd} 97.52u 0 102.5u 0 102.52u {vdd}
+ 127.5u {vdd} 127.52u 0 132.5u 0 132.52u {vdd}
+ 157.5u {vdd} 157.52u 0 162.5u 0 162.52u {vdd}
+ 187.5u {vdd} 187.52u 0 192.5u 0 192.52u {vdd}
+ 327.5u {vdd} 327.52u 0 332.5u 0 332.52u {vdd})

vdone done_source 0 pwl(0 0 32.5u 0 32.52u {vdd} 38u {vdd} 38.02u 0
+ 62.5u 0 62.52u {vdd} 68u {vdd} 68.02u 0
+ 92.5u 0 92.52u {vdd} 98u {vdd} 98.02u 0
+ 122.5u 0 122.52u {vdd} 128u {vdd} 128.02u 0
+ 152.5u 0 152.52u {vdd} 158u {vdd} 158.02u 0
+ 182.5u 0 182.52u {vdd} 188u {vdd} 188.02u 0
+ 226.5u 0 226.52u {vdd} 231.5u {vdd} 231.52u 0
+ 256.5u 0 256.52u {vdd} 261.5u {vdd} 261.52u 0
+ 286.5u 0 286.52u {vdd} 291.5u {vdd} 291.52u 0
+ 322.5u 0 322.52u {vdd} 328u {vdd} 328.02u 0)

vahead ahead_source 0 pwl(0 0 57.6u 0 57.62u {vdd} 82.6u {vdd} 82.62u 0
+ 117.6u 0 117.62u {vdd} 142.6u {vdd} 142.62u 0 177.6u 0 177.62u {vdd}
+ 222.6u {vdd} 222.62u 0 252.6u 0 252.62u {vdd} 282.6u {vdd} 282.62u 0)

vwrap wrap_source 0 pwl(0 {vdd} 47.5u {vdd} 47.52u 0 57.5u 0 57.52u {vdd}
+ 77.5u {vdd} 77.52u 0 82.5u 0 82.52u {vdd}
+ 107.5u {vdd} 107.52u 0 117.5u 0 117.52u {vdd}
+ 137.5u {vdd} 137.52u 0 142.5u 0 142.52u {vdd}
+ 167.5u {vdd} 167.52u 0 177.5u 0 177.52u {vdd}
+ 207.5u {vdd} 207.52u 0 222.5u 0 222.52u {vdd}
+ 237.5u {vdd} 237.52u 0 252.5u 0 252.52u {vdd}
+ 267.5u {vdd} 267.52u 0 282.5u 0 282.52u {vdd}
+ 297.5u {vdd} 297.52u 0 312.5u 0 312.52u {vdd})

* Parity rises at each wrap after a park, with ahead, and the park's reset clears it; the
* delta-sigma frames run without a park, so there it toggles at each wrap.
vparity parity_source 0 pwl(0 0 57.6u 0 57.62u {vdd} 67.6u {vdd} 67.62u 0
+ 82.6u 0 82.62u {vdd} 97.6u {vdd} 97.62u 0
+ 117.6u 0 117.62u {vdd} 127.6u {vdd} 127.62u 0
+ 142.6u 0 142.62u {vdd} 157.6u {vdd} 157.62u 0
+ 177.6u 0 177.62u {vdd} 187.6u {vdd} 187.62u 0
+ 222.6u 0 222.62u {vdd} 252.6u {vdd} 252.62u 0
+ 282.6u 0 282.62u {vdd} 312.6u {vdd} 312.62u 0)

vs4 s4_source 0 pwl(0 0 52.5u 0 52.52u {vdd} 67.6u {vdd} 67.62u 0
+ 87.5u 0 87.52u {vdd} 97.6u {vdd} 97.62u 0
+ 112.5u 0 112.52u {vdd} 127.6u {vdd} 127.62u 0
+ 147.5u 0 147.52u {vdd} 157.6u {vdd} 157.62u 0
+ 172.5u 0 172.52u {vdd} 187.6u {vdd} 187.62u 0
+ 235u 0 235.02u {vdd} 245u {vdd} 245.02u 0
+ 295u 0 295.02u {vdd} 317.6u {vdd} 317.62u 0)

* The sensor's first bit through its watch gates: at the start park, and at the last wrap,
* where the sensor count is odd and its next edge parks it.
vfirst_s first_s_source 0 pwl(0 0 22.5u 0 22.52u {vdd} 37.6u {vdd} 37.62u 0
+ 315u 0 315.02u {vdd} 317.5u {vdd} 317.52u 0)
vfirst_s_n first_s_n_source 0 pwl(0 {vdd} 22.5u {vdd} 22.52u 0
+ 317.5u 0 317.52u {vdd} 323.5u {vdd} 323.52u 0)
vfirst_r first_r_source 0 pwl(0 0 27.5u 0 27.52u {vdd} 37.6u {vdd} 37.62u 0)

* Input drivers
xdrive_done done done_source drive 0 sg13g2_buf_1
xdrive_ahead ahead ahead_source drive 0 sg13g2_buf_1
xdrive_vdd_ok vdd_ok vdd_ok_source drive 0 sg13g2_buf_1
xdrive_first_s first_s first_s_source drive 0 sg13g2_buf_1
xdrive_first_s_n first_s_n first_s_n_source drive 0 sg13g2_buf_1
xdrive_first_r first_r first_r_source drive 0 sg13g2_buf_1
xdrive_s4 s4 s4_source drive 0 sg13g2_buf_1
xdrive_wrap wrap wrap_source drive 0 sg13g2_buf_1
xdrive_parity parity parity_source drive 0 sg13g2_buf_1
xdrive_clear_n clear_n clear_n_source drive 0 sg13g2_buf_1

* Output loads: code drivers, done tick, watch gates, park and run gates
xload_code4 b4 code4 load 0 sg13g2_buf_2
xload_code3 b3 code3 load 0 sg13g2_buf_1
xload_code2 b2 code2 load 0 sg13g2_buf_1
xload_code1 b1 code1 load 0 sg13g2_buf_1
xload_code0 b0 code0 load 0 sg13g2_buf_1
xload_tick tick load load hold load 0 sg13g2_and3_1
xload_watch_high watch_high load watch_s load 0 sg13g2_and2_1
xload_watch_low watch_low load watch_s load 0 sg13g2_and2_1
xload_watch_reference watch_reference load watch_r load 0 sg13g2_and2_1
xload_park park reference_stopped sensor_stopped load 0 sg13g2_and2_1
xload_run_s run_s sensor_stopped load load 0 sg13g2_nor2_1
xload_run_r run_r reference_stopped load load 0 sg13g2_nor2_1

* The sign-off options shunt every node with 1e12 ohm, which added 0.64 nA to the meter's
* current at the operating point at tt. A far larger shunt keeps it out of the figures.
* Gear order 2 at reltol 1e-4 with a 100 ns step cap and chgtol 1e-15 gave the energy at tt
* within 0.3 % of backward Euler at reltol 3e-5 (the sign-off options) on an earlier, shorter
* sequence, but stopped at fast with "timestep too small", as the default chgtol did at tt
* and slow. A chgtol of 1e-16 ran at every corner.
.option rshunt=1e18 method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4

.control
set num_threads=1
save v(rail) i(vmeter) v(drive) i(vdrive_meter) code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ watch_s watch_r sensor_stopped reference_stopped

tran 20n 480u 0 100n

* Energy and leakage
* The sequence runs from 5 us, before vdd_ok rises, to 360 us, 27.5 us after the last edge.
* Leakage is taken from 380 to 480 us with every input still, because the stacks inside the
* cells take tens of microseconds to settle.
let logic_power = v(rail) * i(vmeter)
let drive_power = v(drive) * i(vdrive_meter)
meas tran sequence_energy integ logic_power from=5u to=360u
meas tran idle_energy integ logic_power from=380u to=480u
meas tran drive_sequence_energy integ drive_power from=5u to=360u
meas tran drive_idle_energy integ drive_power from=380u to=480u
let leakage = idle_energy / 100u
let drive_leakage = drive_idle_energy / 100u
let input_energy_pj = (drive_sequence_energy - drive_leakage * 355u) * 1e12
let logic_energy_pj = (sequence_energy - leakage * 355u) * 1e12 + input_energy_pj
let logic_leakage_nw = leakage * 1e9

* Settling
* Outputs just before each done, and at the end, against the controller's and the
* sequencer's own sequence. flags packs hold, sigma, valid, watch_s, watch_r,
* sensor_stopped and reference_stopped from the MSB down, result packs N, n and s.
let half = vdd_corner / 2
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half)
+ + 2 * (v(code1) gt half) + (v(code0) gt half)
let flags = 64 * (v(hold) gt half) + 32 * (v(sigma) gt half) + 16 * (v(valid) gt half)
+ + 8 * (v(watch_s) gt half) + 4 * (v(watch_r) gt half) + 2 * (v(sensor_stopped) gt half)
+ + (v(reference_stopped) gt half)
let result = 256 * (v(n_sar4) gt half) + 128 * (v(n_sar3) gt half) + 64 * (v(n_sar2) gt half)
+ + 32 * (v(n_sar1) gt half) + 16 * (v(n_sar0) gt half) + 8 * (v(n_ds2) gt half)
+ + 4 * (v(n_ds1) gt half) + 2 * (v(n_ds0) gt half) + (v(s_ds) gt half)
compose sample_times values 9u 32u 62u 92u 122u 152u 182u 226u 256u 286u 322u 360u
compose expected_code values 31 31 16 8 12 10 11 10 11 10 11 16
compose expected_flags values 12 15 3 3 3 3 3 96 96 96 43 16
compose expected_result values 0 0 0 0 0 0 0 0 0 0 0 165
let logic_errors = 0
let index = 0
while index < length(sample_times)
  let before = time le sample_times[index]
  let last = floor(mean(before) * length(before) + 0.5) - 1
  let wrong = (code[last] ne expected_code[index]) + (flags[last] ne expected_flags[index])
  + + (result[last] ne expected_result[index])
  if wrong
    let sample_us = sample_times[index] * 1e6
    let code_seen = code[last]
    let flags_seen = flags[last]
    let result_seen = result[last]
    echo settling error at $&sample_us us: code $&code_seen, flags $&flags_seen, result $&result_seen
  end
  let logic_errors = logic_errors + wrong
  let index = index + 1
end

print logic_energy_pj
print logic_leakage_nw
print input_energy_pj
print logic_errors
rusage all
.endc

.end
