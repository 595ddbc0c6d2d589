* Capacitive readout: one whole conversion from the solar cell at Cs 3.5 pF

.include ../spice/capread_core.spice
.include ../spice/cco.spice
.include ../spice/edge_counter.spice
.include ../spice/code_drivers.spice
.include solar_cell.spice
.include controller_cosim.spice
.include bridge_delay.spice
.include load_probe.spice

.param vdd=0.5
.param cs_value=3.5p

* rail from the cell, through the supply meter
* The storage capacitor starts charged, as after a dark spell with the readout idle, and both
* loaded nodes start at 0 V so that the rings leave their equilibrium. The supply ramp is the
* startup bench's.
xcell rail 0 solar_cell voc={vdd} rise=1n
vmeter rail core 0
.ic v(rail)={vdd} v(xcell.junction)={vdd} v(cs)=0 v(xcore.cref)=0

xcore core 0 cs code4 code3 code2 code1 code0 hold sigma done ahead vdd_ok capread_core

* sensor and its lead
rlead cs sensor 1k
csensor sensor 0 {cs_value}

xcontroller done ahead vdd_ok code4 code3 code2 code1 code0 hold sigma
+ n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds valid core 0 controller_cosim

xprobe load_probe

* valid, delayed by a few microseconds, ends the run after the fields have settled
rvalid valid valid_late 1meg
cvalid valid_late 0 10p

* Gear order 2 at reltol 1e-4, as in the ratio bench, finished whole conversions at tt and
* fast with a 100 ns cap. The step is capped at 50 ns here. Before the Schmitt latch had its
* capacitors, the run at slow stopped at 145 us with a 100 ns cap, where a long step met a
* latch's flip and Newton ran away, and at 1.50 ms with 50 ns. At tt the 50 ns cap costs
* about 6 % more iterations (doc/design_notes.rst). The cap is 1/400 of the ring period at tt
* and 1/1300 at slow, so slow takes more capped points.
.option method=gear maxord=2 reltol=1e-4 chgtol=1e-16 vntol=1e-4
.csparam vdd_corner={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(core) i(vmeter) done valid valid_late n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds
+ i(v.xprobe.vempty) i(v.xprobe.vfull) i(v.xprobe.vdummy) xprobe.empty

* One plain run, bounded by the conversion: ngspice's resume restarts the step control and
* brought on the NaN stops of the design notes.
let level = 0.3 * vdd_corner
stop when v(valid_late) > $&level
tran 50n 200m 0 50n

let vdd = v(core)
let supply = i(vmeter)
wrdata conversion.dat vdd supply done valid n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds

* reference load as built
meas tran probe_empty_a avg i(v.xprobe.vempty) from=2u to=8u
meas tran probe_full_a avg i(v.xprobe.vfull) from=2u to=8u
meas tran probe_dummy_a avg i(v.xprobe.vdummy) from=2u to=8u
* ngspice's meas has no deriv, so the ramp's slope comes from two samples
meas tran probe_early_v find v(xprobe.empty) at=2u
meas tran probe_late_v find v(xprobe.empty) at=8u
let probe_slope_v_per_s = (probe_late_v - probe_early_v) / 6e-6
print probe_slope_v_per_s
let sensor_pf = @csensor[capacitance] * 1e12
print sensor_pf
rusage all
.endc

.end
