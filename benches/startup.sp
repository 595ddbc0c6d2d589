* Capacitive readout: the first conversion after a 100 us ramp of the storage rail

.include ../spice/capread_core.spice
.include ../spice/cco.spice
.include ../spice/edge_counter.spice
.include ../spice/code_drivers.spice
.include readout_logic.spice
.include bridge_delay.spice

.param vdd=0.4
.param cs_value=3.5p

* The cell's open-circuit voltage ramps behind its series resistance and the storage capacitor.
vcell junction 0 pwl(0 0 100u {vdd})
rseries junction rail 2k
cstore rail 0 250p
vmeter rail core 0

xcore core 0 cs code4 code3 code2 code1 code0 hold watch_s watch_r sensor_stopped reference_stopped
+ done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n capread_core

* sensor and its lead
rlead cs sensor 1k
csensor sensor 0 {cs_value}

xlogic done ahead vdd_ok first_s first_s_n first_r s4 wrap parity clear_n code4 code3 code2 code1 code0
+ hold sigma n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid
+ watch_s watch_r sensor_stopped reference_stopped core 0 readout_logic

* valid, delayed by a few microseconds, ends the run after the fields have settled
rvalid valid valid_late 1meg
cvalid valid_late 0 10p

* integration as in the conversion bench
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-15 vntol=1e-4 klu
.csparam vdd_corner={vdd}
.csparam step_cap={step_cap}

.control
set wr_singlescale
set wr_vecnames
save v(core) i(vmeter) done valid valid_late n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds
+ code4 code3 code2 code1 code0 xcore.clk_s xcore.clk_r xcore.run_s xcore.run_r
+ xcore.xsensor.nc xcore.xreference.nc vdd_ok

let level = 0.3 * vdd_corner
let cap = step_cap
stop when v(valid_late) > $&level
tran $&cap 200m 0 $&cap

let vdd = v(core)
let supply = i(vmeter)
let clk_s = v(xcore.clk_s)
let clk_r = v(xcore.clk_r)
let run_s = v(xcore.run_s)
let run_r = v(xcore.run_r)
let ring_s = v(xcore.xsensor.nc)
let ring_r = v(xcore.xreference.nc)
wrdata startup.dat vdd supply clk_s clk_r run_s run_r ring_s ring_r code4 code3 code2 code1 code0
+ vdd_ok done valid n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds
rusage all
.endc

.end
