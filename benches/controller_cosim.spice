* Controller as XSPICE gates, timed by kit cells on the rail

* Gates and flip-flops from rtl/controller.sv, written by make controller. They stand in
* for d_cosim, whose Icarus shim hung a whole-circuit run and whose Verilator shim reads
* freed memory. The bridges still grow ngspice's state vectors after set-up, which writes
* past a heap block under maxord=1 (doc/design_notes.rst).
.include ../build/controller_gates.spice

.subckt controller_cosim done ahead vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid vdd vss

* Kit cells carry the delay and the edges, so they follow the corner within the run.
* The gates and the bridges add almost no delay.

* Inputs
xdone_delay done done_late vdd vss bridge_delay
xahead_delay ahead ahead_late vdd vss bridge_delay
xok_delay vdd_ok vdd_ok_late vdd vss bridge_delay
ainputs [%vd(done_late vss) %vd(ahead_late vss) %vd(vdd_ok_late vss)] [done_d ahead_d vdd_ok_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic
xgates done_d ahead_d vdd_ok_d code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d controller_gates

* Outputs
aoutputs [code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d]
+ [%vd(code4_early vss) %vd(code3_early vss) %vd(code2_early vss) %vd(code1_early vss) %vd(code0_early vss)
+ %vd(hold_early vss) %vd(sigma_early vss)
+ %vd(n_sar4 vss) %vd(n_sar3 vss) %vd(n_sar2 vss) %vd(n_sar1 vss) %vd(n_sar0 vss)
+ %vd(n_ds2 vss) %vd(n_ds1 vss) %vd(n_ds0 vss) %vd(s_ds vss) %vd(valid vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Output buffers give the core the kit's edge and the rail's level
xcode4 code4 code4_early vdd vss sg13g2_buf_1
xcode3 code3 code3_early vdd vss sg13g2_buf_1
xcode2 code2 code2_early vdd vss sg13g2_buf_1
xcode1 code1 code1_early vdd vss sg13g2_buf_1
xcode0 code0 code0_early vdd vss sg13g2_buf_1
xhold hold hold_early vdd vss sg13g2_buf_1
xsigma sigma sigma_early vdd vss sg13g2_buf_1

.ends controller_cosim
