* Reference load as built: array copies and the dummy switches swept over the ring's swing

.param vdd=0.5

* loaded-node swing of the ratio bench at tt and code 10, as fractions of the rail
.param low_fraction=0.28
.param high_fraction=0.73
.param low={low_fraction * vdd}
.param high={high_fraction * vdd}

* sweep timing
* The empty array and the dummy turn round at once. Their off plates leak most at the top of
* the swing, and less as they drain, so a hold there would give the fall and the rise unequal
* shares of that leakage. The turn is not zero, because ngspice stopped on a zero-width pulse
* with "timestep too small". The full array holds at each turn until its switches have
* settled, which takes a few microseconds at slow.
.param ramp=5u
.param sweeps=2
.param turn=0.1u
.param settle=10u
.param period={2 * (ramp + turn)}
.param full_period={2 * (ramp + settle)}

* A group leaves the node with its plate on the rail while the ring is parked at the top of
* its swing, and the first sweep starts from there.
.param plate_offset=0
.param plate={vdd + plate_offset}

* rail and the code bits at its levels
vrail rail 0 {vdd}

* every group off
vempty empty 0 pulse({high} {low} {turn / 2} {ramp} {ramp} {turn} {period})
xempty empty 0 0 0 0 0 rail 0 cap_array
.ic v(xempty.g0)={plate} v(xempty.g1)={plate} v(xempty.g2)={plate}
.ic v(xempty.g3)={plate} v(xempty.g4)={plate}

* every group on
vfull full 0 pulse({high} {low} {settle / 2} {ramp} {ramp} {settle} {full_period})
xfull full rail rail rail rail rail rail 0 cap_array

* dummy switches
vdummy dummy 0 pulse({high} {low} {turn / 2} {ramp} {ramp} {turn} {period})
xdummy dummy rail 0 cap_dummy

* charge meters, 1 V for each pC into a node
* They start from zero, since at the operating point the leakage current would charge each
* one through rshunt to about 1e13 V.
fempty empty_charge 0 vempty 1e12
cempty empty_charge 0 1
ffull full_charge 0 vfull 1e12
cfull full_charge 0 1
fdummy dummy_charge 0 vdummy 1e12
cdummy dummy_charge 0 1
.ic v(empty_charge)=0 v(full_charge)=0 v(dummy_charge)=0

.csparam swing={high - low}
.csparam sweep_ramp={ramp}
.csparam sweep_count={sweeps}
.csparam sweep_period={period}
.csparam full_sweep_period={full_period}

.control
set num_threads=1
save v(empty_charge) v(full_charge) v(dummy_charge)
let tmax = sweep_ramp / 100
let stop = (sweep_count + 0.5) * full_sweep_period
tran $&tmax $&stop 0 $&tmax

* window edges, at the middle of each turn
let fall_start = (sweep_count - 1) * sweep_period
let rise_start = fall_start + sweep_period / 2
let rise_stop = fall_start + sweep_period
let full_fall_start = (sweep_count - 1) * full_sweep_period
let full_rise_start = full_fall_start + full_sweep_period / 2
let full_rise_stop = full_fall_start + full_sweep_period

meas tran empty_top find v(empty_charge) at=$&fall_start
meas tran empty_bottom find v(empty_charge) at=$&rise_start
meas tran empty_end find v(empty_charge) at=$&rise_stop
meas tran dummy_top find v(dummy_charge) at=$&fall_start
meas tran dummy_bottom find v(dummy_charge) at=$&rise_start
meas tran dummy_end find v(dummy_charge) at=$&rise_stop
meas tran full_top find v(full_charge) at=$&full_fall_start
meas tran full_bottom find v(full_charge) at=$&full_rise_start
meas tran full_end find v(full_charge) at=$&full_rise_stop

* A fall and the rise after it take equal shares of a steady leakage current, so the rise
* less the fall is twice the charge on capacitance.
let empty_pf = ((empty_end - empty_bottom) - (empty_bottom - empty_top)) / (2 * swing)
let full_pf = ((full_end - full_bottom) - (full_bottom - full_top)) / (2 * swing)
let dummy_ff = 1000 * ((dummy_end - dummy_bottom) - (dummy_bottom - dummy_top)) / (2 * swing)
let empty_leak_pa = (empty_end - empty_top) / sweep_period
let fixed_pf = empty_pf - dummy_ff / 1000
let unit_ff = 1000 * (full_pf - empty_pf) / 31
print fixed_pf unit_ff dummy_ff empty_pf full_pf empty_leak_pa
rusage all
.endc

.end
