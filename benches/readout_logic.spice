* Controller and frame sequencer as XSPICE gates, timed by kit cells on the rail

* Gates and flip-flops from rtl/readout_logic.sv, written by make controller. They stand in
* for d_cosim, whose Icarus shim hung a whole-circuit run and whose Verilator shim reads
* freed memory. The bridges grow ngspice's state vectors after set-up, which writes past a
* heap block under maxord=1 (doc/design_notes.rst), so every bench with them runs at
* maxord=2.
.include ../build/logic_gates.spice

.subckt readout_logic done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n
+ code4 code3 code2 code1 code0 hold sigma n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0
+ s_ds valid watch_s watch_r sensor_stopped reference_stopped vdd vss

* The controller's inputs pass kit cells, which carry its clock buffer and clock-to-output
* delay at the corner, so ahead keeps its timing against done. The sequencer reads the
* counter's bits directly. Its stops pass the same two kit cells on their way to the
* counter's park gates, for the depth of its own logic.
xdone_delay done done_late vdd vss bridge_delay
xahead_delay ahead ahead_late vdd vss bridge_delay
xok_delay vdd_ok vdd_ok_late vdd vss bridge_delay
ainputs [%vd(done_late vss) %vd(ahead_late vss) %vd(vdd_ok_late vss)
+ %vd(first_s vss) %vd(first_s_n vss) %vd(first_r vss) %vd(s4 vss) %vd(wrap vss) %vd(parity vss)
+ %vd(clear_n vss)]
+ [done_d ahead_d vdd_ok_d first_s_d first_s_n_d first_r_d s4_d wrap_d parity_d clear_n_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

xgates done_d ahead_d vdd_ok_d first_s_d first_s_n_d first_r_d s4_d wrap_d parity_d clear_n_d
+ code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d
+ watch_s_d watch_r_d sensor_stopped_d reference_stopped_d logic_gates

* Outputs into kit cells on the rail: the code drivers, the done pulse, the watch and park gates
aoutputs [code4_d code3_d code2_d code1_d code0_d hold_d sigma_d
+ n_sar4_d n_sar3_d n_sar2_d n_sar1_d n_sar0_d n_ds2_d n_ds1_d n_ds0_d s_ds_d valid_d
+ watch_s_d watch_r_d sensor_stopped_d reference_stopped_d]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(hold vss) %vd(sigma vss)
+ %vd(n_sar4 vss) %vd(n_sar3 vss) %vd(n_sar2 vss) %vd(n_sar1 vss) %vd(n_sar0 vss)
+ %vd(n_ds2 vss) %vd(n_ds1 vss) %vd(n_ds0 vss) %vd(s_ds vss) %vd(valid vss)
+ %vd(watch_s vss) %vd(watch_r vss) %vd(sensor_stopped_early vss) %vd(reference_stopped_early vss)]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

xsensor_delay sensor_stopped_early sensor_stopped vdd vss bridge_delay
xreference_delay reference_stopped_early reference_stopped vdd vss bridge_delay

.ends readout_logic
