* Controller in Icarus through d_cosim, timed by kit cells on the rail

.subckt controller_cosim done ahead vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid vdd vss

* Kit cells carry the delay and the edges, so they follow the corner within the run.
* Icarus cannot be restarted after a reset, and an output that Verilog delays past
* its input event makes the Icarus shim report a time reversal, so the bridges and
* the Verilog add almost nothing.

* Inputs
xdone_delay done done_late vdd vss bridge_delay
xahead_delay ahead ahead_late vdd vss bridge_delay
xok_delay vdd_ok vdd_ok_late vdd vss bridge_delay
ainputs [%vd(done_late vss) %vd(ahead_late vss) %vd(vdd_ok_late vss)] [done_d ahead_d vdd_ok_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The 100 ps delay covers the first time step, so the power-up reset passes without a warning.
acontroller [done_d ahead_d vdd_ok_d]
+ [code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d] controller_model
.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller.vvp"] delay=100p

* Outputs
aoutputs [code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d]
+ [%vd(code4_early vss) %vd(code3_early vss) %vd(code2_early vss) %vd(code1_early vss) %vd(code0_early vss)
+ %vd(hold_early vss) %vd(sigma_early vss)
+ %vd(n_sar4 vss) %vd(n_sar3 vss) %vd(n_sar2 vss) %vd(n_sar1 vss) %vd(n_sar0 vss)
+ %vd(n_ds2 vss) %vd(n_ds1 vss) %vd(n_ds0 vss) %vd(s_ds vss) %vd(valid vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output buffers give the core the kit's edge and the rail's level
xcode4 code4 code4_early vdd vss sg13g2_buf_1
xcode3 code3 code3_early vdd vss sg13g2_buf_1
xcode2 code2 code2_early vdd vss sg13g2_buf_1
xcode1 code1 code1_early vdd vss sg13g2_buf_1
xcode0 code0 code0_early vdd vss sg13g2_buf_1
xhold hold hold_early vdd vss sg13g2_buf_1
xsigma sigma sigma_early vdd vss sg13g2_buf_1

.ends controller_cosim
