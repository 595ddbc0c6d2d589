* Capacitive readout: two conversions after a 100 us ramp of the storage rail

.include ../spice/capread_core.spice
.include ../spice/cco.spice
.include ../spice/edge_counter.spice
.include ../spice/code_drivers.spice
.include controller_cosim.spice
.include bridge_delay.spice

.param vdd=0.4
.param cs_value=3.5p

* The cell's open-circuit voltage ramps behind its series resistance and the storage capacitor.
vcell junction 0 pwl(0 0 100u {vdd})
rseries junction rail 2k
cstore rail 0 250p
vmeter rail core 0

xcore core 0 cs code4 code3 code2 code1 code0 hold sigma done ahead vdd_ok capread_core

* sensor and its lead
rlead cs sensor 1k
csensor sensor 0 {cs_value}

xcontroller done ahead vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid core 0 controller_cosim

.control
set wr_singlescale
set wr_vecnames
save v(core) done valid n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds
+ xcore.run_r xcore.xsensor.nc xcore.xreference.nc

* Two conversions, then a little more; bounded by conversions. The step is capped at 50 ns,
* because longer steps stall the PSP devices at the ring transitions.
stop when v(valid) > 0.15
tran 50n 400m
delete all
stop when v(valid) < 0.1
resume
delete all
stop when v(valid) > 0.15
resume
delete all
let settled = time[length(time) - 1] + 20u
stop when time > settled
resume

let vdd = v(core)
let ring_s = v(xcore.xsensor.nc)
let ring_r = v(xcore.xreference.nc)
let run_r = v(xcore.run_r)
wrdata startup.dat vdd done valid run_r ring_s ring_r n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds

let conversions_expected = 2
print conversions_expected
rusage totaltime
.endc

.end
