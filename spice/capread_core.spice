* Capacitive sensor readout core on the storage rail
.subckt capread_core vdd vss cs code4 code3 code2 code1 code0 hold watch_s watch_r
+ sensor_stopped reference_stopped done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n

* power-on reset
xpor vdd vss vdd_ok por

* sensor ring, loaded by Cs and the dummy switches
xsensor vdd vss cs run_s clk_s cco
xdummy cs vdd vss cap_dummy

* reference ring, loaded by Cd and the array
xreference vdd vss cref run_r clk_r cco
xarray cref b4 b3 b2 b1 b0 vdd vss cap_array
xdrivers code4 code3 code2 code1 code0 b4 b3 b2 b1 b0 vdd vss code_drivers

* counters, park and restart
xcounter clk_s clk_r hold vdd_ok watch_s watch_r sensor_stopped reference_stopped
+ run_s run_r done ahead first_s first_s_n first_r s4 wrap parity clear_n vdd vss edge_counter

.ends capread_core
