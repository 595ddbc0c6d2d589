* Edge counters of kit cells on the storage rail, with the park, restart and done timing
.subckt edge_counter clk_s clk_r hold vdd_ok watch_s watch_r sensor_stopped reference_stopped
+ run_s run_r done ahead first_s first_s_n first_r s4 r3_n parity reset_n vdd vss

* sensor counter, 5-bit ripple
xs0 s0 s0_n clk_s s0_n reset_n vdd vss sg13g2_dfrbp_1
xs1 s1 s1_n s0_n s1_n reset_n vdd vss sg13g2_dfrbp_1
xs2 s2 s2_n s1_n s2_n reset_n vdd vss sg13g2_dfrbp_1
xs3 s3 s3_n s2_n s3_n reset_n vdd vss sg13g2_dfrbp_1
xs4 s4 s4_n s3_n s4_n reset_n vdd vss sg13g2_dfrbp_1

* reference counter, 4-bit ripple; r3_n rises at the wrap, on the 16th edge
xr0 r0 r0_n clk_r r0_n reset_n vdd vss sg13g2_dfrbp_1
xr1 r1 r1_n r0_n r1_n reset_n vdd vss sg13g2_dfrbp_1
xr2 r2 r2_n r1_n r2_n reset_n vdd vss sg13g2_dfrbp_1
xr3 r3 r3_n r2_n r3_n reset_n vdd vss sg13g2_dfrbp_1

* first bits to the sequencer while it awaits an edge
xwatch_high first_s s0 watch_s vdd vss sg13g2_and2_1
xwatch_low first_s_n s0_n watch_s vdd vss sg13g2_and2_1
xwatch_reference first_r r0 watch_r vdd vss sg13g2_and2_1

* sign, done, park and restart
xframe r3_n s4 hold vdd_ok sensor_stopped reference_stopped done ahead parity reset_n run_s run_r
+ vdd vss frame_control
.ends edge_counter

* Phase sign at the wrap, done, park, restart delay and the gates that freeze the rings
.subckt frame_control r3_n s4 hold vdd_ok sensor_stopped reference_stopped done ahead parity reset_n
+ run_s run_r vdd vss

* phase sign at every wrap; parity counts the wraps since the last park
xparity parity parity_n r3_n parity_n reset_n vdd vss sg13g2_dfrbp_1
xsign sign s4 parity vdd vss sg13g2_xor2_1
xahead ahead ahead_n r3_n sign vdd_ok vdd vss sg13g2_dfrbp_1

* done pulse at a wrap that does not park
* The pulse is a flip-flop that clears itself through five delay cells, and done is taken at
* the end of the chain, five delay cells behind ahead. The controller's own path from ahead is
* five gates and a setup. dlygate4sd1 stays near 2.7 NAND delays at every corner, where
* dlygate4sd3 falls from 2.8 at tt to 1.6 at ss, 0.4 V, 0 C.
xtick tick tick_n r3_n hold tick_clear_n vdd vss sg13g2_dfrbp_1
xtick_delay1 tick_d1 tick vdd vss sg13g2_dlygate4sd1_1
xtick_delay2 tick_d2 tick_d1 vdd vss sg13g2_dlygate4sd1_1
xtick_delay3 tick_d3 tick_d2 vdd vss sg13g2_dlygate4sd1_1
xtick_delay4 tick_d4 tick_d3 vdd vss sg13g2_dlygate4sd1_1
xtick_delay5 tick_late tick_d4 vdd vss sg13g2_dlygate4sd1_1
xtick_clear tick_clear_n tick_late reset_n vdd vss sg13g2_nor2b_1

* park, done, and the restart after the delay
* Five delay cells give about 1.7 us at ss, 0.4 V, 0 C, against about 1.5 us for the controller,
* the code buffers and the array switches to settle there; at tt the chain is about 25 ns.
xpark park reference_stopped sensor_stopped vdd vss sg13g2_and2_1
* The done pulse passes only while hold is high. On the supply ramp the pulse flip-flop
* can come out set at a rail where its reset barely acts, and at ss, 0.4 V, 0 C it then
* raised done after vdd_ok, so the controller counted a frame that never ran.
* A park raises done three delay cells late, because a park at the reference's wrap follows
* ahead by only one flip-flop and a few gates of the sequencer.
xframe_end frame_end tick_late hold park_d3 vdd vss sg13g2_a21o_1
xdone1 done1 frame_end vdd vss sg13g2_buf_1
xdone done done1 vdd vss sg13g2_buf_1
xpark_delay1 park_d1 park vdd vss sg13g2_dlygate4sd3_1
xpark_delay2 park_d2 park_d1 vdd vss sg13g2_dlygate4sd3_1
xpark_delay3 park_d3 park_d2 vdd vss sg13g2_dlygate4sd3_1
xpark_delay4 park_d4 park_d3 vdd vss sg13g2_dlygate4sd3_1
xpark_delay5 park_delayed park_d4 vdd vss sg13g2_dlygate4sd3_1
xreset reset_n park_delayed vdd_ok vdd vss sg13g2_nor2b_1

* rings run unless stopped or held in the clear
xrun_s run_s sensor_stopped park_delayed vdd vss sg13g2_nor2_1
xrun_r run_r reference_stopped park_delayed vdd vss sg13g2_nor2_1
.ends frame_control
