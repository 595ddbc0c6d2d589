Design notes
============

Failures met while building the readout, each with its cause and the fix.
They are kept so that the next change does not repeat them.

Solar-cell model pulled the rail to −4 V
----------------------------------------

The first bench model of the cell wrote the diode as a B source with the
current ``{iph - vdd/rsh} * exp(...)``. ngspice's parameter substitution
replaced each name in the braces separately, so the product bound to
``vdd/rsh`` alone and the source drew a constant 2 µA, which cancelled the
photocurrent. We now use a real diode whose area is computed from vdd and
``temper`` so that the open-circuit voltage is vdd at every corner (0.4986 to
0.5009 V over 0 to 70 C in a hand run at 0.5 V, 200 nA load absent).

Array groups lost 13 % of their capacitance in the ring
-------------------------------------------------------

The first array put each group behind a transmission gate on the top plate,
as planned. With the loaded node in the middle of a 0.5 V rail, both gate
devices see only about 0.25 V of drive, and a DC sweep gave 0.5 MΩ per square
at tt and 34 MΩ per square at ss, 0.4 V, 0 C. The groups lagged the ramp, and
a two-ring run at code 10 showed the reference ring 13 % faster than with an
ideal capacitor of the same static value. The groups are now switched at the
bottom plate by an NMOS to ground, whose gate sees the whole rail: 7.7 kΩ at
tt and 38 kΩ at ss for a 1 µm by 0.5 µm device. Top plates stay on the node,
so no group is ever disconnected from it, and the dummy carries the same five
switches with their drains on the sensor node.

Schmitt thresholds followed the ramp rate
-----------------------------------------

The first current-starved Schmitt drove its internal nodes with a few
nanoamps. On a triangle its upper threshold was 0.397 V for 2 µs ramps and
0.311 V for 50 µs ramps at tt, so the window, and with it the period, depended
on the load. A six-transistor Schmitt with the limiters only at the rails was
better but still moved by about 12 % of its window between 20 and 200 µs
ramps. We now set the thresholds with two skewed inverters and latch between
them with a kit AND-OR cell; the window moves by about 10 % over the same
ramps and both rings see the same ramp near balance.

Newton stalls with a follower on the rail
-----------------------------------------

The six-transistor Schmitt has an NMOS with its drain on the rail and its
source on an internal node. With any source impedance on the rail (even 10 Ω)
ngspice stopped with "timestep too small" at the first Schmitt transition;
moving only that drain to an ideal source cleared it. The new Schmitt has no
such device.

Rings started from a DC operating point never oscillate
-------------------------------------------------------

A whole-circuit run that starts from ``.op`` finds the rings at their unstable
equilibrium, and ngspice's solution stays there. The conversion bench puts an
initial condition of 0 V on both loaded nodes, so each ring starts charging
at time zero.

Off switches leaked the floating bottom plates away
---------------------------------------------------

The first bottom-plate array used one 0.5 µm by 1 µm NMOS per unit. Its gate
leaks from the drain (2.5 nA per unit at ff, 70 C, 0.3 V in the kit's model),
and a switch whose bottom plate goes below ground conducts backwards. The
counted edge was at the upper Schmitt threshold, so a frozen ring left the
bottom plates at 0 V and the running ring then pulled them about one window
below ground. Each group now has one small switch (0.15 to 0.5 µm² of gate),
the dummy switches have every terminal on the sensor node, and the counter
clock comes from a kit inverter so that it rises at the lower threshold. A
frozen ring now parks near the bottom of its swing, and every floating bottom
plate stays at or above ground while the ring runs.

ngspice stalled in every whole-circuit run
------------------------------------------

With the trapezoidal or second-order gear method, every run of the two rings
on a rail with any source impedance, and every whole-circuit run, stopped
with "timestep too small". The node named changed from run to run (the
photodiode junction, the rail, a kit buffer's inner node), and the stall came
at a ring or latch transition or when the power-on reset released. Moving the
PMOS wells of the ring cells to an ideal source, removing the photodiode's
capacitance, replacing the diode by a linear source resistance, or changing
reltol, abstol, vntol, gmin, itl4 or the KLU solver did not help. Backward
Euler (``method=gear maxord=1``) was the only change that helped: a two-ring
run that stalled with every other setting we tried got through all five
loads of the ``ratio`` bench, and with the step capped at 50 ns the whole
circuit, with a kit buffer standing in for the power-on reset, ran for 107 µs
until we stopped it. It does not remove every stall (see below), and every
bench now uses it.

A whole conversion takes hours
------------------------------

With backward Euler and a 50 ns step, the whole circuit advanced about 10 µs
of simulated time per CPU-minute at tt. A conversion is about 3 ms, so one run
takes about five CPU-hours, against three minutes in the plan. About 900 PSP
devices are evaluated at each step, and the edge counter's kit cells are two
thirds of them. The whole-circuit benches therefore run as make targets and
not in the sign-off run; the next revision must cut the cost by two orders of
magnitude before those rows can be signed off.

Stalls left in the ratio bench
------------------------------

Even with backward Euler and the rail held by an ideal source, the ``ratio``
bench still stalls in some runs, each time at a different node: the inner
node of a kit tie cell driving ``run``, then ``run`` when it was tied to the
rail through a resistor, then an inner node of the Schmitt stage at the fast
corner, and in a trial with ``run`` on the rail itself, the output of the
ring's run inverter. The tie cells are gone from the benches, and ``run``
comes through a resistor from the rail. The step is capped at 1/100 of the
ring period. A tighter cap might clear the stalls, but a quarter of the step
quadruples the bench's time, which the sign-off run can't afford at 24 runs,
and we have not tried it.

ngspice aborted with the controller in d_cosim
----------------------------------------------

Under the sign-off header, the conversion bench's ngspice aborted with
"corrupted size vs. prev_size" as its transient began, and the controller's
design bench (``benches/controller_step.sp``) aborted the same way at its end.
Rerunning the same deck by hand, the abort came and went with the lines
``set norefvalue`` and ``set ng_nomodcheck`` of the start-up file, and not
always the same way twice, so we take it for a memory fault in ngspice's
co-simulation and have not found its cause. The hand runs of the whole circuit
that used the kit's own start-up file did not abort.

The supply sweep of the ratio bench computed nothing
----------------------------------------------------

In the first sign-off run, all 24 ``ratio`` runs gave no value: the five load
cases printed their periods, but every supply case failed with "level / 2
invalid". A vector that the control block first makes after a transient
belongs to that transient's plot, and the next ``tran`` hides it. The loop
variables of the supply sweep were made that way. They are now made before
the first run, in the constants plot, where every later run sees them.

Ratio at fast falls at the low supply
-------------------------------------

In a ``ratio`` run at fast without mismatch, the period ratio at Cs 3.5 pF and
code 10 was 0.914 at 0.4 V against 1.042 at 0.5 V (the 0.6 V case stalled).
At tt and slow the ratio moved by 0.41 % and 0.66 % over the supply. The likely
cause is the leakage of R11, which grows at 70 C and weighs most where the
ring current is lowest. It has not been checked yet, and the row stays
pending.
