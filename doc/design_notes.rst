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

One Newton step turns every node into NaN
----------------------------------------

Most of the "timestep too small" stops of the first cut have one cause. With
``set ngdebug`` ngspice reports every node as NaN right after a Newton
iteration, and from then on each retry with a shorter step fails the same way
until the step falls below its minimum. The node that the message names
(``run``, ``run_n``, the photodiode) is only the first NaN node in ngspice's
node list. The kit's PSP devices run through OSDI, and ngspice's OSDI load
takes its starting point for a retried step from the last Newton iterate,
where its built-in devices predict from their own history. Once an iterate
holds a NaN, nothing brings the run back. The PSP code has no voltage limiting,
so an iterate that jumps far from the last solution is enough to start it. We
did not find the operation that makes the first NaN: an LD_PRELOAD wrapper
around ``log``, ``exp``, ``pow`` and ``sqrt`` saw none, and floating-point
traps set from gdb were found cleared again at the next device evaluation.

The jump comes where a fast regenerative event falls inside a step that the
slow ramp allowed. It is chaotic: one ratio case at Cs 3.5 pF stopped at
1.45 µs, and the same case, with only the preceding runs of the bench left out, ran
through. At reltol 1e-4 most ratio runs stopped in one of their seven cases
(runs at tt with step caps of 1/50, 1/100 and 1/200 of the period each stopped
once, and in different cases, and a run at fast stopped three times). At
reltol 3e-5 with a cap of 1/400 of the period, one run at each corner without
mismatch and the 24 runs with mismatch of a sign-off run had no stop.
ngspice's ``stop when`` and ``resume`` restart the step control and brought it
on at once, so the benches use none.

Settings tried on one ring alone at tt, 0.5 V, Cs 3.5 pF through its lead with
the dummy switches, one counter flip-flop on the clock, period over clock rises
3 to 7, 200 µs (runs in our scratch folder, schematic):

.. list-table::
   :header-rows: 1

   * - Method and tolerances
     - Step cap
     - Period
     - Accepted and rejected points, iterations
   * - gear order 1, reltol 1e-5 (reference)
     - 5 ns
     - 20.876 µs
     - 47,017 and 7,212, 128,185
   * - gear order 1, reltol 1e-4
     - 50 ns
     - 20.812 µs (−0.30 %)
     - 6,614 and 2,134, 27,121
   * - gear order 1, reltol 1e-4
     - 200 ns
     - 20.838 µs (−0.18 %)
     - 4,129 and 2,461, 23,030
   * - gear order 1, reltol 1e-4
     - 400 ns
     - 20.891 µs (+0.07 %)
     - 3,767 and 2,502, 22,588
   * - gear order 1, reltol 1e-4
     - none
     - NaN stop at 20.5 µs
     -
   * - gear order 1, reltol 1e-4, chgtol 1e-17
     - none
     - 21.069 µs (+0.92 %)
     - 38,940 and 35,777, 189,574
   * - gear order 1, reltol 2e-4 or 3e-4, or abstol 1e-10
     - 400 ns
     - NaN stop
     -
   * - gear order 2, reltol 1e-3
     - 20 ns
     - 20.714 µs (−0.78 %)
     - 10,051 and 55, 23,491
   * - trapezoidal, reltol 1e-4
     - 50 ns
     - 20.265 µs (−2.9 %)
     - 4,302 and 145, 19,386
   * - gear order 2 or trapezoidal, reltol 1e-5 to 1e-3, with or without
       ``newtrunc``
     - 400 ns to 10 µs
     - NaN stop, or periods 17 to 36 % short where a run got through
     -

Backward Euler with reltol 1e-4 and a cap of about 1/50 to 1/400 of the
period keeps the period of one ring at tt within 0.3 % of the reference. The
cap costs little, because the ring's edges, not its ramps, take most of the
points: in one period at the 400 ns cap, 250 of 396 accepted points have steps
under 10 ns. The second-order methods take far fewer points through an edge
but let the Schmitt stage's latch set and clear inside one step, which shortens
the period, and they stop on NaN more often.

The benches now use backward Euler at reltol 3e-5 with the step capped at 1/400
of the ring period, because reltol 1e-4 was not close enough at slow. Two
rings with the rail-switched array at Cs 3.5 pF and code 10, second and third
periods after the 0 V start, against the reference setting (reltol 1e-5, 5 ns
cap):

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - Sensor period
     - Reference period
     - Ratio against the reference setting
     - Iterations
   * - tt, reltol 1e-5, 5 ns (reference)
     - 20.910 µs
     - 20.148 µs
     - 1.037820
     -
   * - tt, reltol 1e-4, 210 ns (1/100)
     - −0.13 %
     - −0.20 %
     - +0.074 %
     -
   * - tt, reltol 3e-5, 52 ns (1/400)
     - −0.05 %
     - −0.06 %
     - +0.004 %
     -
   * - slow, reltol 1e-5, 5 ns (reference)
     - 73.000 µs
     - 75.836 µs
     - 0.962597
     - 147,203 for 320 µs
   * - slow, reltol 1e-4, 750 ns (1/100)
     - −0.59 %
     - −0.76 %
     - +0.17 %
     - 16,415
   * - slow, reltol 1e-4, 190 ns (1/400)
     - −0.61 %
     - −0.60 %
     - −0.02 %
     - 16,900
   * - slow, reltol 5e-5, 190 ns
     - −0.49 %
     - −0.49 %
     - +0.01 %
     - 22,472
   * - slow, reltol 3e-5, 190 ns
     - −0.41 %
     - −0.43 %
     - +0.01 %
     - 29,020

These were hand runs of the ``ratio`` deck's netlist with one case each.

The controller's bridges corrupt the heap under backward Euler
--------------------------------------------------------------

The whole-circuit runs aborted with "corrupted size vs. prev_size", and one
hung with both threads of the Icarus shim waiting on each other (seen with
gdb). valgrind on a deck of the controller alone (input bridges, the
controller, output bridges and one kit buffer, 3 µs) shows a memmove inside
ngspice writing just past a block whose size grows with the circuit. The cause
is in ngspice: at set-up it makes four state vectors, and the XSPICE bridges
ask for more state later through ``cm_analog_alloc``, which enlarges only the
vectors up to ``maxord`` + 1. Under ``maxord=1`` the fourth one stays short,
and the first time point copies the whole state into it. One adc_bridge or one
dac_bridge alone shows it, and with ``maxord=2`` the same decks are clean.
Besides this, the Verilator shim of d_cosim frees its simulation context at the
end of its set-up when the Verilog uses delays, and later reads it.

The controller now runs in the benches as XSPICE gates and flip-flops that
Yosys makes from the same SystemVerilog at build time (158 gates and 34
flip-flops). A miter of the RTL and the gates in Yosys found no difference over
40 cycles from reset with free inputs, a deliberately broken netlist failed it,
and 3000 random samples in Icarus and ngspice agreed. That removes the threads
and the shim, but the bridges remain, so the heap is still overrun under
backward Euler. The whole-circuit benches need either ``maxord=2``, which lets
the Schmitt latch set and clear inside a step, or an ngspice with the state
vectors sized after the bridges.

A whole conversion takes hours
------------------------------

Every Newton iteration evaluates every PSP device, at about 10 µs each
(``perf`` shows the time in the model's own evaluation and in ``pow``), and
ngspice's OSDI interface has no bypass for devices whose terminals did not
move. The whole readout has 813 devices, and the edge counter and sequencer
are 638 of them. At tt with reltol 1e-4, a 50 ns cap and the controller in
d_cosim, the first 100 µs (about five ring periods) took 39,856 iterations and
500 s, about 11 ms an iteration and 8,000 iterations a period. A conversion is
144 reference periods, so it costs about 2.8 CPU-hours, against a budget of 10
CPU-minutes. No setting that we found brings the edges below a few hundred
points each with backward Euler, and the second-order methods stop on NaN. In
the ratio runs at reltol 1e-4 the NaN stops came about once in every hundred
or two hundred ring edges, and a conversion has about 600, so no whole
conversion finished at that tolerance. Whether one finishes at reltol 3e-5 is
not known yet.

With the controller as gates, the bridges' 1 ns edges and ``xtrtol`` at 7, the
first 60 µs at reltol 3e-5 took 21,803 iterations (3,545 accepted and 2,196
rejected points) and 232 s. The same 60 µs with the controller's outputs held
by sources took 24,661 iterations, so the controller's events add nothing that
shows at this scale. At slow, 0.4 V, 0 C the first 225 µs (about three ring
periods) took 17,874 iterations and 209 s, so a conversion there costs about
2.8 CPU-hours, and at tt about 3.3. With gear order 2 or the trapezoidal
method at the same tolerance the whole circuit at tt took about a third of the
iterations (8,335 and 8,465 in about 50 µs, where the bridges' heap overrun
does not arise), but both stopped on NaN at about 50 µs. In the first cut the controller in d_cosim had tripled the
work of its first 8 µs, and ngspice had cut ``trtol`` to 1 there for every
XSPICE device, which ``xtrtol`` now undoes.

The first whole conversion
--------------------------

One conversion at tt, Cs 3.5 pF, from the solar-cell model, finished in a hand
run of the conversion deck at gear order 2, reltol 1e-4, chgtol 1e-16, vntol
1e-4 and a 100 ns cap. Its schematic already had the raised Schmitt
thresholds of the last section but still the kit's AND-OR latch. ``valid`` rose at 2.741 ms with
N = 10, n = 2 and s = 1, that is 10.625 units above Cd. The load probes gave
Cd = 1.570 pF and Cu = 194.3 fF, so the reading was 3.634 pF, 3.82 % above
Cs. The ``ratio`` run at tt agrees: its period ratio of 1.035 at code 10 puts
Cs at 18.71 units, against 18.70 from the conversion, so the offset is the
rings' and not the logic's. The run took 738,509 iterations (163,468 accepted
and 74,307 rejected points) and 10,966 s of analysis, about 15 ms an
iteration on a machine shared with up to 14 other runs, where 8.5 ms is
usual. The probes' slope measurement used ``meas ... deriv``, which this
ngspice does not support; the slope is now taken from two samples of the
ramp, and the reading above used the ramp's known 0.05 V/µs.

Newton runs away at latch edges and retries from where it failed
----------------------------------------------------------------

To see why the second-order methods stop, we wrapped the kit's PSP library
in a small OSDI shim, a scratch tool outside the project, that logged every
evaluation's terminal voltages and the whole solution vector at chosen time
points. Three things came out of it.

ngspice's OSDI load reads each Newton iteration's voltages from the previous
iterate. After a step is rejected for truncation error, or after Newton gives
up, the retry at the shorter step therefore starts from the rejected solution
or from the last failed iterate, where the built-in devices of ngspice start
from a prediction out of their own history. At a latch edge the rejected
solution is the latch already flipped, and Newton has to pull it back.

The kit's PSP code has no voltage limiting, so such a loop can run away. At
one reference Schmitt flip at tt, with gear order 2 and reltol 1e-3, a 134 ns
step crossed the latch. The latch's inner nodes went to −1.3 V and +1.0 V
within a few iterations, the rail reached −1.4·10⁷ V after about a hundred,
and PSP returned NaN there. The iteration limit cannot be cut short, because
ngspice 45 takes at least 100 iterations at a time point whatever ``itl4``
says (``itl4=500`` gave 1001 and ``itl4=5`` still 101).

The rings are not needed to show it. In hand runs, two kit flip-flops clocked
through a kit buffer from a 200 ns edge stopped with "timestep too small" in 8 of 17
settings of method, reltol, chgtol, trtol and step cap over ten clock
periods, and the settings that passed took 40 to 100 iterations at the point
where a flop changes state. In the whole circuit at gear order 2, reltol
1e-4, chgtol 1e-16, vntol 1e-4 and a 100 ns cap, the first 100 µs ran
through with 2 to 5 iterations at every point (26,512 iterations), but 3,877
of the 5,964 accepted steps were under 1 ns. The same settings with a 200 ns
cap, with reltol 3e-4, with chgtol 1e-15, or with the trapezoidal method
stopped between 21 and 45 µs.

The points follow the truncation-error control more than the circuit. With
backward Euler an edge of swing ΔV needs about sqrt(ΔV / 2ε) points whatever
its speed, about 130 at reltol 3e-5 on a 0.5 V edge, and with order 2 about
(ΔV / ε)^(1/3), about 30. A ring period holds about 16 separate edges in the
two rings and the counter, so the setting that does not stop costs about
2,000 points and 7,000 iterations a period, as measured. A conversion within
10 CPU-minutes would need about ten points an edge, which only a second-order
method at loose tolerance gives, and that is the setting that runs away.

The supply sweep of the ratio bench computed nothing
----------------------------------------------------

In the first sign-off run, all 24 ``ratio`` runs gave no value: the five load
cases printed their periods, but every supply case failed with "level / 2
invalid". A vector that the control block first makes after a transient
belongs to that transient's plot, and the next ``tran`` hides it. The loop
variables of the supply sweep were made that way. They are now made before
the first run, in the constants plot, where every later run sees them.

Off array groups leaked at the fast corner
------------------------------------------

At ff, 70 C the period ratio at Cs 3.5 pF and code 10 moved from 0.913 at
0.4 V to 1.106 at 0.6 V. The rings themselves are proportional: with plain
capacitors in place of Cs and the array the ratio was 1.1226 to 1.1228 over
the supply. The fault is the off groups. A floating bottom plate follows the
node, the off NMOS switch leaks it toward ground all cycle (3.9 nA for the
1 µm switch at 0.3 V), and the switch conducts backwards when the plate dips
below ground (63 nA at −0.1 V). At fast the NMOS stack is in triode, the
discharge is exponential and the ring spends most of its period near the bottom
of the swing, where the loaded node carries only about 4.5 nA at 0.4 V, less
than the 7.6 nA that the off groups leak at code 10. No size of the NMOS switch
fixes it, because its on-resistance at slow times its leakage at fast is at
least 146 kΩ·nA at any length.

The groups are now switched at the rail. Each group's bottom plate goes to the
rail through two PMOS in series when the group is on, and when it is off the
middle node is held at ground by a small NMOS, so the PMOS next to the plate
sees a reverse gate drive and cannot conduct backwards. The counted edge moved
back to the upper threshold (the counter clock comes through a kit buffer), so
a group always leaves and rejoins the node with its plate at the rail, and an
off plate floats between the rail less the swing and the rail, where its switch
leaks only near the top of the swing. The dummy switches became PMOS with every
terminal on the sensor node. In hand runs without mismatch the ratio change
fell from 21.1 % to 0.25 % at fast, from 0.36 % to 0.13 % at tt and from
0.89 % to 0.57 % at slow.

The first hand runs were flattered by the bench: ngspice's operating point
starts a floating plate near the rail, which is not where a park leaves it.
The ratio bench now starts every bottom plate where a park at the top of the
swing leaves it.

The first sign timing run at the slow corner did not finish
-----------------------------------------------------------

The first run of ``benches/sign_timing.sp`` at ss, 0.4 V, 0 C used 20 µs
source periods and a step cap of a hundredth of a period, and had not finished
after 20 CPU-minutes, so it was stopped. A 60 µs slice showed the cost. Each
clock edge takes 50 to 200 time points at that corner, a third of them
rejected, at about 8 ms a Newton iteration for the counter's PSP devices, and
the operating point took 35 s of gmin and source stepping with the default
solver. Because the edges and not the idle time set the cost, the periods were
doubled to 40 µs, which also leaves room for the 3.3 µs ripple of the
reference counter, and the cap was set to a fiftieth of a period. The run then
took 20 CPU-minutes for 65 reference periods. With ``.option klu`` in the
corner header of the hand run, the operating point converged at once.

In the same slice the sensor's first edge after ``vdd_ok`` rose, 0.56 µs after
the counters left reset, was not counted, and the sensor parked at its next
edge. A kit flip-flop at that corner needs about 0.8 µs between its data and
its clock, and the release of its reset appears to need about as long. The
rings do not mind, because after a park each ring's next counted edge is most
of a period away, but the bench places its first edges well clear of the
release.

The ratio moved with mismatch through the lower threshold at fast
-----------------------------------------------------------------

In the sign-off run of the rail-switched array, three of eight fast samples
changed their ratio by 2.24 to 3.33 % over the supply, always highest at
0.4 V, and one slow sample by 2.09 %. Hand runs of fast sample 7 at 3.5 pF and
code 10, with the sample's own draws and chosen devices set back to their
nominal parameters with ``alter`` after each reset, found the cause. With the
low-threshold inverter of the Schmitt stage (XMPL 0.3u/20u, XMNL 2u/1u) made
nominal in both rings the change fell from 3.33 % to 0.02 %. Making the whole
array nominal changed nothing, stage A made it slightly worse (3.49 %), and the
whole reference ring made nominal left 1.38 %, because the sensor ring
contributes too.

At fast and 0.4 V the lower threshold sits at only about 20 mV, below kT/q at
70 C. The NMOS stack is in triode there, so the end of the discharge is nearly
exponential and its time goes with ln(V_H/V_L). A 1 mV offset of V_L then
moves the period by about 2 % at 0.4 V and 0.85 % at 0.6 V, where V_L is
65 mV. The draws in sample 7 are ordinary (the reference's XMNL +2.25 mV,
0.8 sigma), and the window's width hardly moved (218.5 against 219.1 mV), so a
budget on the window's width misses it. The lower threshold has to rise to
several kT/q at fast and 0.4 V (a longer XMNL or a stronger XMPL), or the
inverter's devices grow. Slow sample 5 was not explained at that point:
making either skewed inverter or stage A nominal left 2.03 to 2.46 %.

We raised the lower threshold first. XMNL went to 0.6u/4u and XMPL to
0.6u/10u, so that the low-threshold inverter is only 2.5 times stronger on
its NMOS side, and XMPH went to 16u/0.5u and XMNH to 0.3u/30u to keep the
window above a third of 0.4 V. In hand runs of the stage alone on a 100 µs
triangle, with its next stage as load, the thresholds at 0.4 V became 79 to 229 mV at slow, 98
to 231 mV at tt and 92 to 277 mV at fast (they were 32 to 199, 48 to 194 and
21 to 223 mV). A ``signoff run --only spec`` of that schematic then kept the
ratio with mismatch within
1.72 % at fast and 1.06 % at tt, but slow sample 5 still changed by 2.16 %.

The kit's AND-OR latch caused that one. In hand runs of slow sample 5 with
its own draws, setting the devices of the latch and of the kit buffers to
nominal (``mm_ok=0``) in both rings brought the change to 0.32 %, and stage
C's devices to 0.51 %, while a
faster or a larger stage C made it worse (2.66 and 3.44 %). At ss, 0.4 V and
0 C a skewed inverter's output leaves the rail slowly, because at its own
threshold both of its devices are deep in weak inversion, so the latch
decides when that slow edge crosses the latch's input threshold. The
AND-OR cell's devices are 0.64 by 0.13 µm, about 13 mV of sigma, and that
offset on a slow edge moved the ratio of sample 5 by about 4 % at 0.4 V and
less at 0.6 V. The latch is now drawn in the Schmitt schematic from 1 by
1 µm NMOS and 2 by 1 µm PMOS devices. With it, slow sample 5 changed by
0.43 % and slow sample 3 by 0.57 % (1.51 % before). The sign-off run of
this revision then gave 0.25 to 1.11 % at tt, 0.06 to 0.79 % at slow and
0.31 to 1.47 % at fast over its 24 samples, and 0.41, 0.52 and 0.41 %
without mismatch. With this latch the whole circuit's operating point no
longer converges by gmin or source stepping, and ngspice falls back to its
transient operating point; the hand-run conversion went on from there.


Second-order integration for the ring benches
---------------------------------------------

With the Schmitt latch drawn from its own devices (R21), gear order 2 at
reltol 1e-4 no longer stops in the ``ratio`` deck, and it is closer to a
tight run than backward Euler at reltol 3e-5 was. Hand runs of the ``ratio``
deck without mismatch, each with its step cap at 1/400 of the period,
against a tight run at gear order 2, reltol 1e-5, vntol 1e-6 and a 5 ns cap
(10 ns at slow); periods at 3.5 pF and code 10, the ratio at the corner's own
supply, the change over 0.4 to 0.6 V and the CPU time of the run on a
machine shared with six to eight other runs:

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - Sensor period
     - Reference period
     - Ratio
     - Change over the supply
     - CPU time
   * - tt, tight
     - 20.7932 µs
     - 20.1003 µs
     - 1.034471
     - 0.382 %
     - 1001 s
   * - tt, backward Euler, reltol 3e-5
     - −0.24 %
     - −0.29 %
     - +0.052 %
     - 0.411 %
     - 706 s
   * - tt, gear 2, reltol 1e-4
     - −0.07 %
     - −0.06 %
     - −0.005 %
     - 0.401 %
     - 262 s
   * - tt, gear 2, reltol 3e-4
     - −0.16 %
     - −0.15 %
     - −0.003 %
     - 0.393 %
     - 216 s
   * - slow, tight
     - 67.6393 µs
     - 69.9883 µs
     - 0.966438
     - 0.435 %
     - 1153 s
   * - slow, backward Euler, reltol 3e-5
     - −0.37 %
     - −0.39 %
     - +0.022 %
     - 0.523 %
     - 631 s
   * - slow, gear 2, reltol 1e-4
     - −0.06 %
     - −0.09 %
     - +0.035 %
     - 0.370 %
     - 290 s
   * - fast, tight
     - 17.7175 µs
     - 15.4911 µs
     - 1.143723
     - 0.440 %
     - 1294 s
   * - fast, backward Euler, reltol 3e-5
     - −0.07 %
     - −0.03 %
     - −0.040 %
     - 0.412 %
     - 983 s
   * - fast, gear 2, reltol 1e-4
     - −0.02 %
     - −0.02 %
     - +0.004 %
     - 0.441 %
     - 324 s

At gear order 2 and reltol 1e-4 the ratio at each of the three supplies
stays within 0.071 % of the tight run's at slow, 0.014 % at tt and 0.006 %
at fast, where backward Euler was 0.110 % off at slow and 0.6 V and 0.068 %
at fast and 0.4 V. A cap of 1/200 of
the period gave the same periods within 0.01 % in the same time at tt.

A sign-off run with this setting for every bench then lost three of its 36
runs to "timestep too small": two slow ``ratio`` samples in the 7.6 pF case,
whose cap of 1/400 of a 120 µs period is 300 ns (ngspice named the node
``run``), and one fast ``por`` sample on its 100 µs ramp (named ``rail``).
The same two slow decks with the cap held to at most 100 ns ran through
(320 s each). The ``ratio`` deck now sets gear order 2 itself with that cap,
which binds only at slow and at 0.4 V, and the ``por`` bench stays at
backward Euler, reltol 3e-5 (``benches/cells.toml``). With that cap the slow
run without mismatch changed by 0.403 % over the supply, its ratios within
0.05 % of the tight run's, in 227 s; tt and fast gave 0.400 and 0.436 % in
206 and 253 s (``signoff sim``, with five other runs on the machine). The
sign-off run of this revision kept all 36 runs: 0.22 to 1.09 % at tt, 0.07 to
0.76 % at slow and 0.32 to 1.48 % at fast.

Where a conversion's points go
------------------------------

Before cutting the cost of a conversion further we counted where its time
points go. A hand run of the conversion deck at tt over its first 120 µs
(gear order 2, reltol 1e-4, a 100 ns cap) saved every node and took 24,266
iterations for 5,586 accepted and 2,387 rejected points; 3,212 accepted steps
were under 1 ns and 982 at the cap. Each accepted step was put down to the
node that moved most in it:

- the edge counter and sequencer: 2,835 (the flip-flops' inner nodes 2,412,
  1,910 of them under 1 ns), mostly the two flip-flops on each ring clock
  (the first counter bit and the stop or start flip-flop), whose clock
  inverters switch at every ring edge;
- the sensor ring with its load and clock: 1,427; the reference ring and its
  clock: 927;
- the controller's buffers 132, the load probes 85, the array 61, the rest
  fewer than 100.

About 12 points go to each node transition, which is close to what
second-order truncation control needs for a 0.5 V swing at reltol 1e-4, and a
ring period holds about 40 transitions in the two rings and the counter. The
cost is therefore in the number of transitions, not in a slow setting. Leaving
the noise and operating-point outputs out of every PSP evaluation (a scratch
shim that cleared those two request flags) changed nothing: the same 1,895
iterations took 21.7 to 23.4 s over the first 20 µs. Over the first 200 µs at
tt, reltol 3e-4 took 31,387 iterations and ``xtrtol`` at 20 took 32,006,
against 42,100; reltol 1e-3 stopped at 39.5 µs and reltol 3e-4 with
``xtrtol`` at 20 stopped too. A tenfold cut would need about one point a
transition, which no setting of ngspice's truncation control gives.

The conversion at slow stopped at a Schmitt flip
------------------------------------------------

At slow, with the 100 ns cap that finished the conversion at tt, the
conversion deck stopped at 145.4 µs with "timestep too small", naming the
photodiode. Saving every node showed the sensor's Schmitt latch flipping
there: the latch's inner node fell over about 1 µs in 100 ns steps, the
output started to rise, the step fell to 20 ns, grew to 40 ns, and the next
step never converged. The OSDI shim found the first wild iterate earlier, at
109.2 µs in the reference ring's latch, which recovered: its output at
2.18 V and the AND-OR node at −1.21 V in one Newton iterate, a latch's
overshoot that the PSP code does not limit. With a 50 ns cap, or with
``xtrtol`` at 3, the first 600 µs at slow ran through (46,678 and 46,153
iterations). At tt over the first 200 µs the 50 ns cap took 44,746
iterations and ``xtrtol`` at 3 took 52,078, against 42,100 with the 100 ns
cap, so the conversion deck now caps its step at 50 ns. That is not enough:
the whole conversion at slow with the 50 ns cap stopped with the same
message, naming the photodiode, at 1.50 ms, about a seventh of the way. The
shim traced it to the reference ring's Schmitt latch again: in the first wild
iterate its output stood at 4.86 V and the AND-OR node at −1.16 V, with stage
C's output at −2.2 V. A conversion at tt with the 50 ns cap and reltol 3e-4
stopped at 354 µs. Over the first 600 µs at slow with the 100 ns cap,
``abstol`` at 1e-13 ran through (44,669 iterations) and ``abstol`` at 1e-14
stopped at 370 µs. No conversion has finished at slow: each setting that
passes one Schmitt flip meets a later one that it does not. A fix is more
likely in the latch, where Newton overshoots, than in the solver's settings;
none has been tried on the latch yet.

A conversion at the tight setting, to check N, n and s of the cheaper one,
was started at tt (gear order 2, reltol 1e-5, vntol 1e-5, a 5 ns cap). It
reached 578 µs of the 2.74 ms in 87 CPU-minutes and about 430,000 iterations
and was stopped there; a whole one would take about seven CPU-hours.

Capacitors on the Schmitt latch
-------------------------------

Every traced stop was a Schmitt latch whose Newton iterate overshot to
several volts when a long step met its flip. In the latch's linearised
equations at such a step the charging term C/h of its AND-OR node and of its
output is far below the devices' transconductance, so the loop's gain in one
Newton update is well above one. Hand runs of the conversion deck at slow
with the 100 ns cap, which had stopped at 145 µs, with kit ``cparasitic``
loads added inside the latch, over the first 600 µs:

.. list-table::
   :header-rows: 1

   * - Added to the latch
     - Result
     - Iterations
   * - nothing, 50 ns cap instead
     - ran through (stopped later, at 1.50 ms)
     - 46,678
   * - 20 fF on the AND-OR node and the output
     - ran through
     - 34,347
   * - 100 fF on the same two nodes
     - ran through
     - 33,121
   * - 100 fF on those and on both stack nodes
     - ran through
     - 42,237

The latch now has two cap_cmim capacitors of about 20 fF (3.65 by 3.65 µm),
one on the AND-OR node and one on the output. They slow the flip, which
both rings share. Over the first 200 µs at tt the conversion deck then took
42,423 iterations against 42,100 without them. At slow the conversion deck
with the capacitors ran its first 2 ms at the 100 ns cap without a stop, past
the 1.50 ms where the 50 ns cap had stopped without them, in 114,213
iterations, and at the bench's 50 ns cap in 147,122 (1,442 and 1,823
CPU-seconds on a shared machine; a whole conversion there lasts about 10 ms).
No whole conversion with the capacitors has run yet. The sign-off run with them
kept all 36 runs and changed the ratio over the supply by 0.10 to 0.96 % at
tt, 0.07 to 1.18 % at slow and 0.10 to 1.41 % at fast.

Conversions at tt and fast on the drawn latch
---------------------------------------------

Two hand runs of the conversion deck (``signoff sim benches/long.toml
conversion``, no mismatch, schematic with the drawn latch but before its
capacitors, gear order 2, reltol 1e-4, a 100 ns cap) finished while four to
twelve other runs shared the machine:

- tt, 0.5 V, 27 C: N = 10, n = 2, s = 1, as in the first conversion.
  The probes gave Cd = 1.4011 pF and Cu = 199.72 fF, so the reading was
  3.5232 pF, 0.66 % above Cs. Average power from the first ``done`` to
  ``valid`` was 64.0 nW, the conversion 3,101 µs, and the bench printed
  180.9 CPU-minutes of analysis.
- fast (ff, 0.6 V, 70 C): N = 12, n = 2, s = 0, 12.375 units above Cd,
  389.7 nW, 2,713 µs, 166.7 CPU-minutes. The probes gave Cd = 3.2174 pF and
  Cu = 116.89 fF, so the bench printed a reading of 4.664 pF and an error
  of 33 %. Those probe figures are wrong, not the rings: the empty array's
  current holds more than C dV/dt (2.7 times its current at tt, see below),
  and the bench divides the whole current by the ramp's slope. With the nominal Cd of 7 units and Cu of 0.2 pF the
  same codes read 3.875 pF, 10.7 % high, which the ``ratio`` runs at fast
  already show (the sensor ring 14 % slower than the reference at code 10).

The first conversion's probes had given Cd = 1.570 pF with the same Cu; that
run's operating point came from gmin stepping and this one's from a
transient operating point, which leaves the off groups' floating plates
elsewhere at the start. A probe alone, ramped up over 10 µs, held for 2 µs
and ramped down again (hand runs, schematic), shows why: the empty array
still drew 64 nA at tt and 88 nA at fast while held at the rail, because the
off groups' floating plates go on charging through their switches, while
the full array drew 19 and 23 pA. Its capacitance on the way up was 1.608 pF
at tt and 3.420 pF at fast, and half the difference of the up and down
currents gave 1.518 and 2.354 pF; the full array gave 7.622 and 6.868 pF
either way. So Cd as the probe measures it depends on the ramp's history,
which moves the tt reading by about 3 % between the two runs, and at fast
neither method gives a usable Cd. The probe has to be reworked (the off
groups' plates set to where a ring leaves them, and the charging current
kept out of the measurement) before a conversion figure can stand.

The load probe sweeps the ring's swing
--------------------------------------

The ramp probe of the last section gave a Cd that depended on where the
operating point had left the off groups' plates. Its 0 V to rail ramp pushed
each floating plate past the rail, the plates went on charging through their
switches, and the probe divided that current by the slope along with the
capacitive one. It read 1.401 or 1.570 pF at tt and 3.217 pF at fast.

The probe is now a deck of its own, ``benches/load_probe.sp``, a short
analysis in its own ngspice process at the corner's models and rail, in place
of the ramped subcircuit ``benches/load_probe.spice``. It holds an array with
every group off, one with every group on and the dummy switches, each driven
by a voltage source, with the code bits at the rail's levels. The sources
sweep the node between 0.28 and 0.73 of the rail, the loaded node's minimum
and maximum in the ``ratio`` run at tt and code 10 (0.138 and 0.367 V). A
parked ring stops at the top of its swing, and a group leaves the node there
with its plate on the rail, so the sweep starts at the top with every off
plate on the rail. After one fall and rise the deck takes the charge into each
node over the next fall and the rise after it, each window running from the
middle of one turn to the middle of the next, and the rise less the fall is
twice the charge on capacitance. A steady leakage current adds the same charge
to both windows and drops out. The charge comes from a meter on each source's
current (a current-controlled source into 1 F), which integrates with the
simulator's own method.

Two details matter. The off plates leak most at the top of the swing, about
0.2 nA for the whole empty array at fast, and the leakage falls as they drain,
so a hold at the top gives the two windows unequal shares of it. When every
copy held at each turn, the fast Cd moved by 0.08 % between holds of 10 and
20 µs, so the empty array and the dummy now turn round in 0.1 µs. The full
array's switches need a few microseconds to settle at slow (Cu was 0.012 % low
with 5 µs holds), so that copy holds 10 µs at each turn.

One ``signoff sim`` run at each corner with ``--samples 0`` (a scratch
configuration that lists only this bench, schematic, 5 µs ramps), with the
CPU time of the analysis as ``rusage`` prints it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cd
     - Cu
     - Dummy
     - Empty array's net leakage
     - CPU time
   * - tt
     - 1.40054 pF
     - 199.731 fF
     - 29.40 fF
     - 16 pA
     - 4.2 s
   * - slow
     - 1.53901 pF
     - 219.524 fF
     - 31.71 fF
     - 9 pA
     - 6.4 s
   * - fast
     - 1.26219 pF
     - 179.941 fF
     - 27.14 fF
     - 200 pA
     - 6.0 s

Each run took 9,000 to 10,300 iterations over the 55 PSP devices of the three
copies. Cd sits within 0.7 fF of seven of the corner's units (200.04, 219.86
and 180.22 fF from the kit's area and edge densities). Cu sits about 0.3 fF
below one unit, because the off groups add about 9.6 fF at tt to the empty
array through their plates' switches, which the full array's plates on the
rail do not.

Hand runs of the same deck at each corner (schematic), with one setting
changed at a time, moved the figures as follows:

- ramps of 2.5, 10 and 20 µs: Cd by at most 0.0012 % at tt, 0.0004 % at slow
  and 0.013 % at fast (the 20 µs ramp), Cu by at most 0.004 %;
- measuring the first or the sixth sweep in place of the second: by at most
  0.0004 %;
- off plates started 50 or 25 mV below the rail or 20 or 50 mV above it: Cd by
  at most 0.012 % at tt, 0.009 % at slow and 0.021 % at fast, Cu by at most
  0.005 %;
- each corner's own swing at code 10 from its ``ratio`` run (``signoff sim``
  without mismatch on this revision, 0.19 to 0.64 of the rail at slow and 0.27
  to 0.84 at fast): Cd by +0.008 % and −0.018 %;
- full-array holds of 20 µs, and a tight run (gear order 2, reltol 1e-6, a
  step cap of 1/400 of the ramp): by at most 0.010 %, the tight run at fast.

The cancellation fails only once the plates sit well above the rail. Started
90 mV above it at fast, Cd was 0.07 % low, and 130 mV above it, 0.53 % low,
with 6 nA of leakage through the off switches.

With these figures the codes of the hand-run conversions of the earlier
section read 3.5227 pF at tt (N = 10, n = 2, s = 1, 0.65 % above Cs) and
3.4890 pF at fast (N = 12, n = 2, s = 0, 0.32 % below Cs). That is arithmetic
on the codes of those runs, whose schematic was before the latch capacitors.
No conversion has been run with this probe yet, and the probe has not been
run with mismatch.

Reading error from ring periods
-------------------------------

A trim and two readings as whole conversions would cost three conversions a
run, so the reading bench measures ring periods instead.
``benches/reading.tcl`` writes one deck from ``benches/reading.sp`` with the
corner's header and cells and runs it in one ngspice process, so the trim and
both readings share one mismatch draw. The rings are fed as in the ratio
bench. The trim runs Cs 3.5 pF at 0.5 V and 27 C on the corner's models, and
the readings run 2.0 and 5.0 pF at the corner's own supply and temperature.
Each case starts at the code N that the nominal 0.2 pF unit gives and measures
the second period of both rings at N and at N+1. With q the reference period
over the sensor period of the same run, the balance is
x = N + (1 − q_N)/(q_N+1 − q_N). This is N + (T_s − T_N)/(T_N+1 − T_N) when
the two sensor periods agree, and they agreed within 0.06 %. When x falls
outside the pair, the case moves once to the pair that x points to. The
reading is 7 + x units, and the trim sets the gain to 3.5 pF over the trim's
units. ``scripts/reading.tcl`` then moves the trim and each reading by 1/8
unit either way, the most that a conversion's quantisation adds, and reports
the worst error.

The temperature is set with ``option temp`` after every ``reset``, because a
reset brings back the header's ``.temp``. The PSP devices do take it up. In
hand runs of the sensor ring alone, its period at tt and 0.5 V went from
21.17 µs at 27 C to 26.25 µs at 70 C, and at ss from 27.66 µs at 0 C to
27.77 µs at 27 C. Each matched, to every printed digit, a separate ngspice
process started at that temperature. A mismatch sample kept its period
through ``alterparam`` and ``reset`` (27.615 µs with seed 1 and 27.741 µs with
seed 2, at ss and 0 C).

The integration setting is the ratio bench's. A hand run of the first version
of the bench, which differed only in its run lengths, at tt with reltol 1e-5,
vntol 1e-6 and a 5 ns cap put every balance within 0.013 units of the
bench's and gave 2.41 % where the bench gave 2.33 %, in 7.5 CPU-minutes. The
default chgtol cut the CPU time at slow by a third with the periods within
0.05 %, but the same setting stopped at tt with "timestep too small" at node
``run``, so we kept chgtol at 1e-16.

The figures below come from the schematic, in ``signoff sim`` runs of the
bench as ``benches/long.toml`` lists it, on the revision that set its run
lengths. ``signoff sim`` takes no fewer than two mismatch samples, so slow ran
two. The CPU time is the sum of the analyses that the bench prints, on a
machine shared with five to eight other runs, where an identical tt run took
2.1 and 2.6 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Trim
     - 2.0 pF reads
     - 5.0 pF reads
     - Error without quantisation
     - ``reading.error_pct``
     - Transients, iterations, CPU time
   * - tt
     - 17.794 units
     - 1.9915 pF
     - 4.9935 pF
     - 0.42 %
     - 2.34 %
     - 6, 59,906, 2.6 minutes
   * - slow
     - 16.214 units
     - 1.9851 pF
     - 5.0028 pF
     - 0.74 %
     - 2.84 %
     - 10, 103,033, 3.5 minutes
   * - fast
     - 19.721 units
     - 2.0695 pF
     - 4.9994 pF
     - 3.48 %
     - 5.25 %
     - 11, 129,527, 4.3 minutes
   * - slow, sample 1
     - 16.183 units
     - 1.9727 pF
     - 4.9661 pF
     - 1.36 %
     - 3.46 %
     - 10, 104,626, 4.2 minutes
   * - slow, sample 2
     - 16.291 units
     - 1.9970 pF
     - 5.0044 pF
     - 0.15 %
     - 2.24 %
     - 10, 102,255, 4.2 minutes

At fast the 2.0 pF reading misses the specification's 5 %. That figure
depends on how long the off groups have been off. Their bottom plates start
where a park leaves them and then charge through their switches, as in the
load probe, and at 70 C this moves the reference period for many cycles. In
hand runs of the bench's deck at fast with a control block that ran 30
cycles, the sensor period at 2.0 pF held at 11.481 µs while the reference
period at code 4 grew from 10.963 µs in the bench's cycle to 11.300 µs in the
30th, and was still growing by about 0.02 % a cycle. With the 30th cycle's
periods at codes 4, 5, 21 and 22 the balance is 4.23 instead of 4.66 at
2.0 pF and 20.95 instead of 21.17 at 5.0 pF, which reads 1.994 and 4.961 pF,
0.77 % without quantisation and 2.04 % with it. At 27 C and at 0 C the
period ratios moved by no more than 0.08 % over ten cycles, with no steady
drift (fast at codes 12 and 13, tt at 2.0 pF and codes 3 and 4, slow at
2.0 pF and codes 2 and 3). In a conversion a group has been off for anything
from part of a frame to most of the conversion, so its reading lies between
the two states. The bench measures
the state just after a park, which at fast without mismatch is the worse of
the two. Which state the row should be held to is still open.

The frame sequencer moved into the logic
----------------------------------------

Each PSP device costs about 10 µs on every Newton iteration, and the
sequencer's kit cells (its stop and start flip-flops, the start latch and
about twenty gates) were about 200 of the whole circuit's 850 devices. The
stops are now decided by ``rtl/sequencer.sv``, which Yosys builds with the
controller into the logic's XSPICE gates, and the edge counter keeps in kit
cells what the timing needs: the two ripple counters, the parity and
``ahead`` flip-flops, the done pulse at a wrap, the park gate, the restart
delay, the counters' clear and the gates that freeze the rings. The whole
circuit now holds 658 PSP devices (502 in the edge counter, 70 in the two
rings, 30 in the array and the dummy, 20 in the code drivers, 12 in the
power-on reset and 24 in the kit buffers that time the controller's inputs).

The sequencer reads the stops from the counter's bits. A ring stops at its
first edge after ``vdd_ok`` rises (its first bit rises), at its 16th edge in a
SAR frame (``s4`` or the reference wrap), and after the last delta-sigma wrap
the sensor stops once its first bit has moved. Both rings' SAR stops are four
flip-flops deep, so they freeze the same ripple delay after their counted
edges. A sensor stop is held in a flag until the restart clears the counters,
because ``sigma`` and ``hold`` change at the done of a park, before the clear.

The first version fed ``s0`` and ``r0`` straight into the logic's bridges, and
a 200 µs slice at tt then took more iterations than the landed circuit
(51,499 against 45,274), although each iteration was cheaper. Every ring edge
became an event 1 ps later, and ngspice cuts its time step to reach each
event and then grows it again at most twofold a step. The first bits now pass
kit AND gates that the logic opens only while it awaits an edge (the start
park, and after the last wrap for the sensor, where the gate of each level of
``s0`` opens and the sensor stops once both have risen). The same slice then
took 47,687 iterations, at 9.4 ms each against 12.5 ms for the landed
circuit, with seven to eight runs on the machine. At slow, 0.4 V, 0 C the
first 200 µs took 16,944 iterations and 145 s against 16,827 and 207 s.

Integration settings of the whole circuit
-----------------------------------------

With the new sequencer, 200 µs slices of the conversion deck at tt, Cs 3.5 pF
(``signoff sim`` without mismatch, schematic, gear order 2, vntol 1e-4 unless
noted, seven to eight runs on the machine) were compared with a tight run
(gear order 2, reltol 1e-5, vntol 1e-6, chgtol 1e-16, 5 ns cap). Periods are
means over each ring's whole cycles after the first one after its release,
in the first SAR frame (code 10000).

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Accepted and rejected points
     - CPU time
     - Sensor period
     - Reference period
   * - tight
     - 157,647
     - 55,926 and 6,837
     - 1,409 s
     - 21.2795 µs
     - 25.8294 µs
   * - reltol 1e-4, chgtol 1e-16, 50 ns (as landed)
     - 47,687
     - 12,002 and 4,228
     - 451 s
     - −0.020 %
     - −0.071 %
   * - chgtol 1e-15, 50 ns
     - 33,433
     - 8,324 and 2,527
     - 305 s
     - −0.025 %
     - −0.079 %
   * - chgtol 1e-15, 100 ns
     - 30,891
     - 6,703 and 2,685
     - 272 s
     - −0.014 %
     - −0.072 %
   * - chgtol 1e-15, 100 ns, KLU
     - 33,708
     - 7,214 and 2,960
     - 306 s
     - −0.069 %
     - −0.064 %
   * - chgtol 1e-15, 200 ns, KLU
     - 32,631
     - 6,500 and 3,038
     - 297 s
     - −0.082 %
     - −0.065 %
   * - chgtol 1e-15, 100 ns, KLU, vntol 1e-3
     - 33,523
     - 7,226 and 2,964
     - 296 s
     - −0.082 %
     - −0.052 %
   * - chgtol 4e-15, 100 ns, KLU
     - 24,573
     - 5,170 and 1,775
     - 222 s
     - −0.21 %
     - −0.19 %
   * - reltol 2e-4, chgtol 1e-15, 100 ns, KLU
     - 26,946
     - 5,909 and 2,125
     - 239 s
     - −0.13 %
     - −0.13 %
   * - chgtol 1e-14, 100 ns, with or without KLU; xtrtol 20 or abstol 1e-11
       with chgtol 1e-15, 100 ns and KLU
     - NaN stop between 0.9 and 1.9 µs
     -
     -
     -
     -

The tight run was made on the revision before the first bits were gated, which
changes nothing in the rings. The loosest setting that keeps both periods
within 0.1 % of the tight run is reltol 1e-4 with chgtol 1e-15. KLU costs a
few percent of iterations but makes the operating point converge, where the
default solver fell back to a transient operating point with its latches
undefined; vntol 1e-3 saves nothing. Every looser setting either moves the
periods by more than 0.1 % (chgtol 4e-15, reltol 2e-4) or stops on NaN at the
first Schmitt flips. The benches use reltol 1e-4, chgtol 1e-15, vntol 1e-4
and KLU, with the step capped at 1/400 of the ring period, which the
conversion command estimates from the corner (52 ns at tt, 169 ns at slow,
44 ns at fast). A cap of 325 ns at slow with reltol 2e-4 stopped on NaN at
93 µs.

Counting the points of a 50 µs stretch at tt (reltol 2e-4, 100 ns cap),
saved whole, by the node that moved most in each step, put 38 % of them in the two Schmitt stages (their
skewed inverters' outputs and the latch), about a quarter in the counters'
flip-flops (nearly all in steps under 1 ns), 13 % in the ramps of the loaded
nodes and the rest in stage C and the clock buffers. Each ring period costs
about 250 points in each ring, and about 17 points go to each node
transition, close to what second-order truncation control needs at that
tolerance.

The first runs of the conversion command at slow and fast ran at 0.5 V. The
command writes the corner's header first and the bench deck after it, and
the deck's own ``.param vdd=0.5`` overrode the header's supply; the slow run
stopped on NaN at 953 µs with the 169 ns cap, whose period there was 27.6 µs.
The command now leaves the deck's supply parameter out, as signoff does for a
plain deck.

The done pulse at a wrap, and done behind ahead
-----------------------------------------------

The review of the moved sequencer (W1 and W2 of the review table) found two
timing faults in the edge counter's kit cells, shown with the kit's mismatch
models at ss, 0.4 V. The done pulse at a delta-sigma wrap was the wrap AND
its copy through two delay cells. At 0.4 V the AND's own delay ate most of
that window, and in about a third of the mismatch seeds the pulse never
reached half the rail, so the controller missed the done and the conversion
hung. The pulse is now a flip-flop clocked by the wrap with ``hold`` as its
data, which clears itself through two delay cells and a kit NOR. Once the
logic decided the reference's SAR stop without delay, the done of that park
could also reach the controller before ``ahead``. That stop is now clocked by
the parity flip-flop, which the wrap clocks exactly as it clocks ``ahead``,
and both stops pass two kit buffers before the park gate.

A deck of those kit cells alone (the wrap flip-flop, ``ahead``, parity and the
pulse, each path loaded as in the circuit, with the two buffers that time the
controller's inputs), run with the kit's mismatch models in our scratch folder
with 20 seeds each at ss, 0.4 V, 0 C and at ss, 0.4 V, 70 C, gave:

.. list-table::
   :header-rows: 1

   * - At ss, 0.4 V
     - 0 C
     - 70 C
   * - done after ``ahead`` at the controller, SAR park at the wrap
     - 1.12 to 2.50 µs
     - 0.18 to 0.32 µs
   * - done after ``ahead`` at the controller, delta-sigma wrap
     - 0.30 to 1.34 µs
     - 0.06 to 0.17 µs
   * - width of the done pulse at a wrap, at the controller
     - 1.17 to 2.55 µs
     - 0.20 to 0.35 µs

Done came after ``ahead`` and the pulse swung the whole rail in all 40 seeds.
Those figures are margins at the controller's pins. They did not hold the
decisions once the logic ran in kit cells, because the controller's own path
from ``ahead`` to its flip-flops is longer than the few gates that done
followed by (next section). The pulse's clear chain and the tap that times a
park's done were changed there.

Delta-sigma decisions lost in the kit-cell logic
------------------------------------------------

The whole-circuit benches run the controller as XSPICE gates with 1 ps
delays and flip-flops without setup, behind the same two kit buffers on
``done`` and on ``ahead``, so they keep the margin at the pins and nothing
else. ``benches/decisions.sp`` runs the logic as Yosys maps it into kit cells
(157 cells), clocked by the edge counter's own ``frame_control`` and fed by
its ``ahead`` flip-flop, with the counters' last stages and first bits as kit
flip-flops clocked from sources. The sequence is a start park, five SAR
frames with signs 1 0 1 0 1 and four delta-sigma wraps with signs 0 1 0 1, for
which the controller's RTL gives codes 16 8 12 10 11 10 11 10 11 and 16 and
publishes N = 10, n = 2, s = 0 (run in Icarus). In frames 1, 3 and 5 the
sensor stops first, so done follows the reference's wrap through the
sequencer's reference stop.

On the previous circuit the count of the frames on N + 1 came out wrong at
every condition: n = 0 at tt, fast, slow and tt at 0.4 V, and n = 1 at ff,
0.4 V, 70 C. At slow the code after the second delta-sigma done was also 11
for 10. At a delta-sigma wrap the same ``r3_n`` edge clocked ``ahead`` and the
pulse flip-flop, and done followed through the AND-OR and two buffers. The
controller's path from ``ahead`` to its code and count flip-flops is five
cells deep on the mapped netlist. At tt, 0.5 V its inputs settled 7 to 13 ns
after ``ahead`` at the SAR parks at the wrap, in a hand run with those nets
saved, against done's 11 ns at a delta-sigma wrap, and the flip-flops' setup
comes on top.

Done at a wrap is now taken at the end of the pulse's clear chain, which is
five dlygate4sd1 cells in place of two dlygate4sd3, and a park raises done at
the third cell of the restart chain instead of at once. We chose
dlygate4sd1 because its delay tracks the logic's gates: in a hand run of
cell chains it took 2.6, 2.7 and 2.8 NAND delays at tt, 0.5 V, at ss, 0.4 V,
0 C and at ff, 0.6 V, 70 C, where dlygate4sd3 took 2.8, 1.6 and 4.7. The edge
counter grows by 24 devices.

``signoff sim signoff/capread.toml decisions`` at each condition, schematic,
no mismatch, with about ten runs on the machine:

.. list-table::
   :header-rows: 1

   * - Condition
     - Previous circuit: done after ``ahead`` (delta-sigma, SAR park at the wrap), result
     - This circuit: the same
     - CPU-minutes (previous, this)
   * - tt, 0.5 V, 27 C
     - 11.1 and 22.6 ns, n = 0
     - 33.2 and 36.9 ns, right
     - 39.6, 40.8
   * - fast (ff, 0.6 V, 70 C)
     - 1.9 and 3.3 ns, n = 0
     - 4.7 and 6.9 ns, right
     - 35.9, 37.2
   * - slow (ss, 0.4 V, 0 C)
     - 1.05 and 2.37 µs, n = 0 and code 11 for 10 after the second
       delta-sigma done
     - 3.77 and 3.28 µs, right
     - 113.4, 117.6
   * - tt, 0.4 V, 27 C
     - 63 and 143 ns, n = 0
     - 212 and 212 ns, right
     - 40.4, 41.4
   * - ff, 0.4 V, 70 C
     - 9.6 and 19.9 ns, n = 1
     - 28.5 and 34.0 ns, right
     - 32.6, 34.8

Hand runs of the same deck on this circuit with the controller's flip-flop
inputs saved show the margin. Their nets carry the names that the mapping
gives them, so that deck is not kept. The last input to change moved at
these times after ``ahead``, with done's arrival beside it:

.. list-table::
   :header-rows: 1

   * - Condition
     - Delta-sigma wrap
     - SAR park at the wrap
   * - slow (ss, 0.4 V, 0 C)
     - 1.89 µs, done at 3.77 µs
     - 1.34 µs, done at 3.28 µs
   * - fast (ff, 0.6 V, 70 C)
     - 2.1 ns, done at 4.7 ns
     - 1.7 ns, done at 6.9 ns
   * - tt, 0.4 V, 27 C
     - 116 ns, done at 212 ns
     - 82 ns, done at 212 ns

Done comes about twice the logic's settling time after ``ahead`` at each of
them, and the flip-flops' setup is taken out of what is left.

The bench needs chgtol 1e-16, as the logic's power deck does. At 1e-15 and
above it stopped with "timestep too small" within the first few events, and
with the step capped at 2 µs it stopped at 40 to 168 µs at four of the five
conditions, each time right after a source edge. With a 100 ns cap all ten
runs above went through.

The runs in the table used reltol 1e-4. At slow they took about 300,000
iterations for 18,500 accepted points, so the bench now runs at reltol 1e-3.
On this circuit that gave the same decisions at tt, slow, tt, 0.4 V and ff,
0.4 V, with done's lag at the delta-sigma wrap within 0.3 % at tt and slow
(33.3 ns and 3.776 µs) and within 0.7 % at 0.4 V (213.1 and 28.7 ns), in
19.4, 43.2, 21.2 and 19.3 CPU-minutes. On the previous circuit it failed at
tt and at ff, 0.4 V exactly as in the table, in 17.3 and 15.5 CPU-minutes. An
abstol of 1e-11 saved another third at slow but moved done's lag at a SAR
park by 2.4 %, and a vntol of 1e-3 saved nothing.

At fast, reltol 1e-3 failed the sign-off run of revision a6513cb: the run
stopped with "timestep too small" at 12.0 µs, the reference's first edge,
and the rerun with the cap halved to 50 ns stopped at 4.0 µs, where the
reset is released. The same edges went through at reltol 1e-4 in the runs of
the table, so the command now runs a stopped run once more at reltol 1e-4
with the same 100 ns cap instead of halving the cap. At fast that rerun gave
no wrong decision, done 4.70 ns after ``ahead`` at the delta-sigma wrap and
6.89 ns at the park, in 31.7 CPU-minutes after the 1.3 of the stopped run
(92,314 iterations, 22,802 accepted and 8,761 rejected points), by hand with
the header and netlist of the sign-off run.

The whole-circuit benches were run again on this circuit, schematic and
without mismatch, with eight to twenty processes on the machine. The
conversions read exactly as before the change: N = 10, n = 2, s = 1 and
+0.65 % at tt, N = 9, n = 1, s = 0 and +1.20 % at slow, and N = 12, n = 2,
s = 0 and −0.32 % at fast. Their differences from the rings' continuous
reading were −0.033, −0.062 and −0.049 unit, where they were −0.034, −0.061
and −0.051, so the later delta-sigma code change at slow does not show at
that resolution. The power at tt came out 69.5 nW with the logic's share.
The startup bench at 0.4 V with three mismatch samples at each corner (``make
startup_rows``) gave a valid first reading in all nine runs, within −0.109 to
+0.109 unit of the rings' continuous reading, and every frame counted its 16
edges of each judged ring. Each run took 52 to 60 CPU-minutes. The
low_supply runs at 0.35 V were not repeated on this circuit.

Whole conversions after the W1 and W2 fixes
-------------------------------------------

Whole conversions of the conversion command (``signoff sim benches/long.toml
conversion``, as ``make conversion`` runs it, without mismatch, schematic),
each with the load probe's own run ahead of it and two to six other runs on
the machine; for about 50 minutes of the tt and slow runs a sign-off run
shared it too, with up to twenty processes on the eight cores:

.. list-table::
   :header-rows: 1

   * - Corner
     - N, n, s
     - Reading and error against the load as built
     - Continuous reading, difference
     - Power, conversion time
     - Iterations, accepted and rejected points, CPU time
   * - tt, before the fixes of W1 and W2
     - 10, 2, 1
     - 3.5227 pF, +0.65 %
     - 10.658 units, −0.033 unit
     - 63.8 nW, 3,141 µs
     - 550,970, 133,960 and 43,013, 80.8 minutes
   * - tt
     - 10, 2, 1
     - 3.5227 pF, +0.65 %
     - 10.659 units, −0.034 unit
     - 64.2 nW, 3,129 µs
     - 550,550, 133,770 and 43,020, 99.6 minutes
   * - slow
     - 9, 1, 0
     - 3.5422 pF, +1.20 %
     - 9.186 units, −0.061 unit
     - 9.3 nW, 10,559 µs
     - 467,480, 116,790 and 35,022, 86.5 minutes
   * - fast
     - 12, 2, 0
     - 3.4890 pF, −0.32 %
     - 12.426 units, −0.051 unit
     - 374 nW at 0.6 V and 70 C, 2,712 µs
     - 574,370, 145,280 and 46,233, 76.7 minutes

Power is the rail's average from the first done to ``valid`` and leaves out
the logic, which runs as XSPICE gates. The slow conversion is the first that
has finished at that corner. Its sequence ran as intended: a done at the end
of every frame, a delta-sigma done pulse 1.8 µs wide at each of the first
three wraps, and ``valid`` 10.58 ms after the start. A hand run at tt on the
revision before the gated first bits, with reltol 2e-4, gave the same N, n
and s in 414,501 iterations and 62 CPU-minutes.

Where a conversion's CPU time goes, by device
---------------------------------------------

The fourth recorded attempt on the conversion's cost looked at the cost of an
iteration rather than the number of points. The conversion deck at tt, as the
command writes it, over its first 20 µs under ``perf`` (one process, idle
machine): the kit's ``psp103.osdi`` evaluation took 52 % of the samples, the
mathematical library's ``pow``, ``log`` and ``exp`` under it another 15 %, and
the model's Jacobian and right-hand-side loads 7 %; KLU's factor and solve
took under 5 %. The cost of an iteration is therefore the number of PSP
devices, at about 11 µs each. ngspice evaluates every OSDI device at every
iteration; it has no bypass for a device whose terminals did not move.

The deck holds 702 PSP devices (listing of the expanded circuit): 663 in the
core and 39 in the kit-cell delays beside the logic's bridges. Of the core's,
529 are the edge counter: the two ripple counters 303 (nine
``sg13g2_dfrbp_1`` of 34 devices), the parity, ``ahead`` and done-pulse
flip-flops 101, seven delay cells 56 and the gates 69. The rings hold 70, the
array 25, the code drivers 20 and the power-on reset 12. The specification
puts the edge counter on transistors as kit cells, and the smallest kit
flip-flop with a reset (``sg13g2_dfrbpq_1``, 32 devices) needs an inverter
for its toggle, so no choice of kit cell shrinks the counter by more than a
few percent. The counter's upper bits are idle for most iterations, but they
cost as much as the first bit.

``.option newtrunc`` changed nothing: the first 100 µs at tt took 18,062
iterations, 4,395 accepted and 1,395 rejected points and gave the same two
periods (21.288 µs and 25.816 µs) with and without it. With ``chgtol`` at
1e-14 as well it took fewer points (2,565 accepted) but stopped with
"timestep too small" at 85.4 µs, naming the photodiode, as the default
``chgtol`` did before. 18,062 iterations for 100 µs are about 3,800 a sensor
period, which over the 150 periods of a conversion at tt is the 550,000 of
the hand runs.

So the 40 CPU-minute budget is missed after four recorded attempts: the
solver and its settings (backward Euler, then gear order 2, KLU, the stop and
resume removed), the Schmitt latch's capacitors that let gear order 2 run
through, the sequencer moved into the logic with the settings chosen against
a tight run, and this profile. The nine conversion runs of the conversion rows
(and three more at 0.35 V for ``low_supply``) would take two or three rounds
of CI's eight cores at 80 to 100 CPU-minutes each, so the conversion rows stand
in ``signoff/pending`` with their hand-run figures, and the conversion bench
runs as a make target. The next lever is outside this design: a simulator that
skips latent devices, or a model evaluation several times cheaper.

ngspice's analysis time is wall-clock time
------------------------------------------

The "Total analysis time" that ``rusage`` prints is taken from the wall
clock. On a small RC deck on the loaded machine it read 308 s where
``time`` gave 112 s of user and 21 s of system time, and in the crossing runs
it read 18 to 128 % above the CPU time. Idle, the two agree: the first
100 µs of the conversion deck with four runs on the machine took 153 s of
analysis time and 155 s of user time. Every conversion, startup and reading
figure that these notes and the run table give as CPU time before this
revision is that analysis time, so on a shared machine it overstates the CPU
time, by up to about half for the hand runs made with twelve to twenty
processes on the eight cores.

The command benches now run ngspice under bash's ``time`` and print the
user and system time as ``cpu_minutes`` (``elapsed_minutes`` keeps the
analysis time). A conversion's true cost still misses the 40-minute budget:
550,550 iterations at the 7.6 to 8.6 ms an iteration measured by ``time``
on an idle machine and with four runs are 70 to 79 CPU-minutes at tt.

The logic's power deck after the parity input
---------------------------------------------

The kit-cell power deck was written on a work branch before the SAR reference
stop moved onto the parity flip-flop (W2), so its logic instance lacked the
parity input and no stimulus drove it; against the current RTL the reference
would never stop in a SAR frame and the deck's settling checks would fail.
The deck now drives parity through a kit buffer, rising with each SAR wrap
and cleared at the park, and toggling at each delta-sigma wrap. Its run at tt
gave 0 sequence errors.

The first conversion after the ramp
-----------------------------------

``make startup_rows`` ran the startup bench at every corner with three
mismatch samples, at 0.4 V after a 100 µs ramp (revision f5b1db5,
schematic). At tt and fast all six first conversions were valid, within
−0.093 to +0.094 unit of the continuous reading of their own rings. At slow
sample 3 was valid (−0.109 unit), but samples 1 and 2 read N = 16 where their
rings gave about 9 units.

Saving the counter's inner nodes over the first 200 µs of slow sample 1 showed
the cause. On the ramp the done pulse flip-flop comes out part set, and at
about 0.3 V, ss, 0 C its reset barely acts, so ``frame_end`` sat at about
0.8 of the rail until the flip-flop's own clearing path pulled it down after
the reset let go. The done buffers turned that into a full pulse at 88 µs,
11 µs after vdd_ok, and the controller took it as the start park's done. It
set code 10000 there, took the real start park's done at 118 µs as the end
of the first SAR frame, and every later decision was one frame late.

The pulse is only meant for delta-sigma wraps, where hold is high, so the OR
of the park and the pulse is now a kit ``sg13g2_a21o_1`` that passes the
pulse only while hold is high. The controller holds hold low until its first
delta-sigma frame. The same 450 µs stretch of slow sample 1 with this change
gave one done, at 293.7 µs, when both rings had frozen, and the reference's
first counted edge after the reset at 91 µs did not count, because the
counter's clear had not reached the rail yet; the ring froze at its next one.
Whole startup runs of slow samples 1 and 2 on this revision (c607c15) were
then valid in one conversion, +0.109 and −0.084 unit from their rings'
continuous reading, with every frame's edges right, in 61.5 and 62.9
CPU-minutes (455,176 and 469,956 iterations) by bash's ``time``.

Sample 2 had first stopped with "timestep too small" at 430 µs, at a Schmitt
flip with the 169 ns cap. The command now runs such a run once more with half
the cap, and that run finished (N = 16, the same fault). Every frame of the
nine runs, counted from the waveforms, held 16 edges of each judged ring.
The bench's own count printed 29 errors for tt sample 1 because it took a
done on the ramp, before vdd_ok, as the start park; the figures now start at
vdd_ok, which the startup table carries.

``make low_supply`` ran three mismatch samples at tt and 0.35 V on the same
revision: N = 10, n = 3, the reading 0.66 to 2.06 % above Cs (limit 5 %,
stretch row), about 127 minutes of analysis time each.

The logic's share of the power
------------------------------

The conversion bench runs the controller and the frame sequencer as XSPICE
gates, which draw no current, so its 64.0 nW at tt leaves the logic out. We
take the logic's share from the same RTL mapped to the kit's standard cells
and simulated as transistors from the kit's cell netlists. The kit's Liberty
stops at 1.08 V, so its power tables are of no use at 0.5 V.

``make logic_cells`` synthesises ``rtl/readout_logic.sv`` with Yosys, with
the typical Liberty (1.20 V, 25 C) for the mapping only, and
``scripts/logic_cells.tcl`` writes ``build/logic_cells.spice`` with each
instance's pins in the order of the kit's own subcircuit. The logic maps to
165 cells: 39 ``sg13g2_dfrbpq_1`` flip-flops (the five code bits that reset
to 1 are stored inverted), 125 gates and one tie cell, with 2,002 MOS
devices, 1,248 of them in the flip-flops.

``benches/logic_power.sp`` puts these cells alone behind a supply meter and
drives their inputs through kit buffers with the sequence of one conversion
as the edge counter produces it: vdd_ok rising, the start park, five SAR
frames and four delta-sigma frames with the codes of the tt hand run
(N = 10, n = 2, s = 1), and the last park. Frames are compressed to 30 µs,
and the inputs then stay still. Each output drives the cell that it drives in
the core. Just before each done and at the end, the deck compares the code,
the flags and the result with the RTL's sequence and prints the mismatches as
``logic_errors``. Its two figures are:

- ``logic_energy_pj``, the energy drawn from 5 to 360 µs less the idle
  leakage over the same 355 µs. It includes the charge of the logic's input
  pins, which the drivers draw through their own meter, and with it a little
  of the drivers' own switching.
- ``logic_leakage_nw``, the average power from 380 to 480 µs.

The conversion bench can then add the leakage over its conversion and the
energy once. It does not do so yet, so the power row still stands at the
64.0 nW of the readout alone. One run at each corner (``signoff sim`` of a scratch
configuration that lists the deck, no mismatch, schematic from the kit's
cell netlists, on a shared machine) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``logic_energy_pj`` (input pins)
     - ``logic_leakage_nw``
     - ``logic_errors``
     - Iterations, analysis CPU time
   * - tt, 0.5 V, 27 C
     - 2.538 (0.467)
     - 4.693
     - 0
     - 76,836, 35.0 min
   * - slow, ss, 0.4 V, 0 C
     - 1.624 (0.288)
     - 0.0514
     - 0
     - 50,260, 23.7 min
   * - fast, ff, 0.6 V, 70 C
     - −2.92 (0.766)
     - 317.0
     - 0
     - 70,178, 30.0 min

A conversion at tt lasts about 3.1 ms, so the logic adds 4.69 nW of leakage
and 0.82 nW of switching, 5.5 nW in all. That is 8.6 % on top of the 64.0 nW
measured without it, which puts the readout near 69.5 nW against the
specification's 300 nW. The idle state leaks a little more than the states
that a conversion holds, so the leakage term errs high: on an earlier
version of this deck with 12 µs frames, the quiet current between events at
tt ranged from 8.6 to 9.3 nA against 9.34 nA idle. At fast the leakage is
68 times the tt figure, and over the 355 µs window that difference of state
outweighs the switching energy, which is why the energy there came out
negative. The sum of the two terms is still right to a few percent, but the
fast energy on its own means nothing.

The cells are very slow at the slow corner. A flip-flop's clock to output
took about 0.7 µs there, the gates from the seen flags to the stop net about 1 µs,
and a ``sg13g2_buf_1`` about 1.5 µs to bring done to the clock threshold of
its 34 flip-flops. An earlier version of the deck with 12 µs frames and done
ticks of 1 and then 2 µs lost delta-sigma decisions there (``logic_errors``
of 6 and 3), so events are now 2.5 µs apart or more. This deck sets ahead at
least 3.9 µs before done, so it does not check how done follows ahead in the
circuit. The decisions bench does (section on the delta-sigma decisions lost
in the kit-cell logic).

The integration settings came from those earlier runs. Gear order 2 at
reltol 1e-4 with chgtol 1e-15, vntol 1e-4 and a 100 ns cap gave 2.582 pJ
at tt against 2.590 pJ from backward Euler at reltol 3e-5 with a 1 µs cap,
which took 86,066 iterations. With the default chgtol, a 1 µs cap stopped at
slow and a 100 ns cap at tt, both with "timestep too small", and chgtol
1e-15 stopped at fast. chgtol 1e-16 ran through at every corner. The deck also
raises the sign-off options' 1e12 Ω node shunt to 1e18 Ω, because the shunts
added 0.64 nA to the meter at the tt operating point.

Schmitt window mismatch between the rings
-----------------------------------------

Most of a ring's period is the time its loaded node takes to cross the
Schmitt window, so any difference between the two Schmitt stages' windows
shows up as a difference between the two periods. The plan allowed this 0.5 %
of the period at 3 sigma (R2). ``make window`` measures it with the kit's
mismatch models, 30 samples at each corner with fixed seeds, and then prints
each figure's mean, sigma, 3 sigma, least and greatest value with the samples
that gave them.

``benches/window.toml`` runs ``benches/window.tcl`` once for each corner and
sample. Both rings are built as the sensor ring (``cco`` with 3.5 pF behind
the 1 kΩ lead and the dummy switches), so mismatch is the only thing that can
tell them apart. The script adds ``mm_ok=0`` to every MOS instance outside the
``schmitt`` subcircuit, both in the cells that signoff supplies and in the
kit's standard cells, so only the two Schmitt stages keep their draws. The
latch's cap_cmim units keep theirs as well, but in a hand run at tt with every
MOS device nominal they left a share of only 0.006 %. ``benches/window.sp``
runs both rings at 0.4, 0.5 and 0.6 V in one ngspice process, so the three
supplies share one draw. We read each
threshold as the loaded node's voltage when the Schmitt output crosses half
the rail, on its second fall (upper) and on the rise after that (lower). These
are the switching points the ring actually uses, latch delay included, at the
ring's own slope. The period runs from the second fall to the third, and the
share is the sensor ring's period over the reference ring's, less one.
Without mismatch the two rings agree to the last printed digit and the share
is exactly 0. The bench prints these figures for each supply (suffix
``_v40``, ``_v50``, ``_v60``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sensor_upper_mv``, ``sensor_lower_mv``, ``reference_upper_mv``, ``reference_lower_mv``
     - each ring's thresholds
   * - ``window_difference_mv``
     - the sensor ring's window less the reference ring's
   * - ``reference_period_us``
     - the reference ring's period
   * - ``share_pct``
     - 100 (T_sensor / T_reference − 1)

``share_change_pct`` is the largest share less the smallest over the three
supplies, much as the ratio bench states its change.

The run of ``make window`` on this revision (schematic, seeds 1 to 30 at each
corner) gave at each corner's own supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - Thresholds, sensor ring mean (mV)
     - Window difference sigma, range (mV)
     - Share mean, sigma, 3 sigma (%)
     - Least and greatest share (sample)
   * - tt, 0.5 V, 27 C
     - 364.7 and 139.8
     - 2.24, −3.58 to 4.28
     - 0.025, 1.17, 3.51
     - −1.95 (11), 2.48 (12)
   * - slow, ss, 0.4 V, 0 C
     - 257.4 and 75.6
     - 1.74, −2.76 to 5.30
     - 0.165, 1.03, 3.10
     - −1.57 (18), 2.96 (28)
   * - fast, ff, 0.6 V, 70 C
     - 496.0 and 161.6
     - 2.59, −4.18 to 6.03
     - −0.045, 1.08, 3.24
     - −1.87 (11), 2.69 (12)

Each threshold has a sigma of 0.7 to 1.8 mV. At the other supplies the
share's sigma was 1.35, 1.17 and 1.05 % at tt (0.4, 0.5 and 0.6 V), 1.03,
0.99 and 0.91 % at slow and 1.51, 1.25 and 1.08 % at fast. The budget is
therefore missed by six to seven times, 3.1 to 3.5 % at 3 sigma against
0.5 %. The window difference accounts for 96 to 98 % of the share's variance
at every corner and supply. Each millivolt of it moves the share by 0.40 to
0.67 %, which is 1.1 to 1.4 times what a constant slope across the window
would give. So the ramp does cross the window in most of the period, and it
slows near the lower threshold, where the discharge stack leaves saturation.

Hand runs of the bench deck at tt without mismatch, each with one device of
the sensor ring's Schmitt stage shifted by 1 mV (``alter`` of ``delvto``
after every reset), show which devices set this. We multiply by the kit's
threshold mismatch, 3.9 mV·µm over √(WL) for NMOS and 2.2 mV·µm for PMOS:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Threshold sigma (mV)
     - Share per mV at 0.4, 0.5, 0.6 V (%)
     - Share sigma at 0.5 V, one ring (%)
   * - MNL
     - 0.6/4
     - 2.52
     - −0.32, −0.29, −0.26
     - 0.72
   * - MNH
     - 0.3/30
     - 1.30
     - 0.32, 0.24, 0.16
     - 0.31
   * - MPL
     - 0.6/10
     - 0.90
     - 0.42, 0.30, 0.20
     - 0.27
   * - MPH
     - 16/0.5
     - 0.78
     - −0.22, −0.17, −0.13
     - 0.13
   * - MLP1
     - 2/1
     - 1.56
     - 0.070, 0.060, 0.039
     - 0.094
   * - MLN1
     - 1/1
     - 3.9
     - −0.019, −0.020, −0.019
     - 0.076
   * - the other six latch devices
     - 1/1 and 2/1
     - 1.56 and 3.9
     - 0.027 or less
     - 0.065 together

Summed in quadrature these give 0.85 % for one ring and 1.21 % between two
rings, against the 1.17 % measured at tt. MNL alone accounts for 72 % of the
variance. The twelve runs took 213 CPU-seconds of analysis in all.

Meeting 0.5 % at 3 sigma needs 0.118 % a ring, 7.2 times less, and that
means 52 times the area for every device of the stage at its present W/L
(MNL, for example, would go from 0.6/4 to 4.3/29 µm). If the area is spread
where it buys the most, each device's area in proportion to its share per mV
times its kit coefficient, the minimum is still about 840 µm² in all: MNL
about 275, MNH 230, MPL 165, MPH 95 and the latch 80 µm². The input devices
would then hold about 760 µm² of gate, 30 times today's 25 µm². On a ramp from
0.05 to 0.45 V at tt the Schmitt input now takes 0.17 pF (hand run), so each
loaded node would gain about 5 pF, more than the sensor itself, and the rings
would run at less than half their speed. We have not made this change.

The share at a given supply and temperature acts as a gain, and the
one-point trim removes it because each die is trimmed with its own rings.
What the trim cannot remove is how the share moves with supply and
temperature. Over 0.4 to 0.6 V the share changed by 0.33 % on average at tt
(sigma 0.23 %, greatest 0.89 % in sample 28), 0.34 % at slow (0.24 %,
greatest 0.94 % in sample 28) and 0.38 % at fast (0.24 %, greatest 0.95 % in
sample 12). All of this goes straight into ``supply_ratio``, and it is of the
same size as the spread of that row in the sign-off run with every device
mismatched (0.075 to 1.41 %). The sensitivities above give 0.35 % a ring
for the change, mostly from MNH and MPL, the long weak devices whose share per
mV falls most with the supply. The change with temperature has not been
measured.

A tight run of tt sample 1 (reltol 1e-5, vntol 1e-6, step cap near 1/2000 of
the period) gave shares of 1.358, 1.286 and 1.324 % at the three supplies,
against 1.395, 1.354 and 1.349 % with the bench's settings (those of the ratio
bench). The figures are therefore good to about 0.07 % of share and 0.03 % of
its change. Each sample drives two rings of 40 PSP devices through three
runs, which took 22,100 to 22,900 iterations on average and 31.4 CPU-seconds
of analysis at tt, 24.2 at slow and 23.7 at fast. None needed a longer rerun.
The whole target took 2,378 CPU-seconds of analysis, and 21.5 minutes on two
cores of a shared machine.


Block benches at the crossings of the ranges
--------------------------------------------

The sign-off corners pair each MOS corner with one end of the supply and
temperature ranges, and with the resistor and capacitor corners that move the
same way. The crossings pair them the other way. ``benches/crossings.toml``
adds them as eight corners beside the locked ones, and ``make crossings`` runs
the three block benches there with ``signoff sim``, once a corner without
mismatch, two runs at a time. A ``signoff run`` would hold the locked rows at
tt, slow and fast only, so the figures below are compared with the
specification's limits by hand. The readout has no HBT, and its corner
follows the MOS corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_high``
     - ss
     - 0.6 V
     - 0 C
     - wcs
   * - ``ff_hot_low``
     - ff
     - 0.4 V
     - 70 C
     - bcs
   * - ``ss_hot_low``
     - ss
     - 0.4 V
     - 70 C
     - wcs
   * - ``ss_hot_high``
     - ss
     - 0.6 V
     - 70 C
     - wcs
   * - ``ff_cold_low``
     - ff
     - 0.4 V
     - 0 C
     - bcs
   * - ``ff_cold_high``
     - ff
     - 0.6 V
     - 0 C
     - bcs
   * - ``ss_passives_bcs``
     - ss
     - 0.4 V
     - 0 C
     - bcs
   * - ``ff_passives_wcs``
     - ff
     - 0.6 V
     - 70 C
     - wcs

The ratio bench sets the rail to 0.4, 0.5 and 0.6 V itself at the corner's
process and temperature, so for that bench only process and temperature
cross. It ran at ss and 70 C (``ss_hot_low``), at ff and 0 C
(``ff_cold_high``) and at the two passive crossings. At ss and 0 C, or ff and
70 C, it would repeat the sign-off slow and fast runs.

Results
~~~~~~~

The figures come from ``make crossings`` on this revision, schematic, on a
machine with a load average of 12 to 18 on 8 cores. The CPU time is the
user and system time of each ``signoff sim`` process from ``time``. The
reading bench's own ``cpu_minutes`` is not used, because it adds ngspice's
``Total analysis time``, which is elapsed time (on a small RC deck, 5.42 s of
analysis time against 3.14 s of user and system time). It ran 18 to 128 %
above the CPU time in these runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ratio.change_pct`` (at most 2 %)
     - ``por.release_v`` (0.20 to 0.37 V)
     - ``reading.error_pct`` (at most 5 %)
     - CPU time of ratio, por and reading
   * - ``ss_cold_high``
     - slow's run
     - 0.318 V, pass
     - 3.05 %, pass
     - none, 48 s, 279 s
   * - ``ff_hot_low``
     - fast's run
     - 0.247 V, pass
     - 4.99 %, pass
     - none, 51 s, 240 s
   * - ``ss_hot_low``
     - 0.293 %, pass
     - 0.280 V, pass
     - 2.64 %, pass
     - 265 s, 42 s, 185 s
   * - ``ss_hot_high``
     - ``ss_hot_low``'s run
     - 0.275 V, pass
     - 2.62 %, pass
     - none, 46 s, 231 s
   * - ``ff_cold_low``
     - ``ff_cold_high``'s run
     - 0.279 V, pass
     - 1.81 %, pass
     - none, 46 s, 290 s
   * - ``ff_cold_high``
     - 0.499 %, pass
     - 0.281 V, pass
     - 2.15 %, pass
     - 350 s, 46 s, 340 s
   * - ``ss_passives_bcs``
     - 1.316 %, pass
     - 0.303 V, pass
     - 1.92 %, pass
     - 333 s, 42 s, 261 s
   * - ``ff_passives_wcs``
     - 0.136 %, pass
     - 0.249 V, pass
     - 5.88 %, miss
     - 355 s, 45 s, 280 s

The twenty runs took 63 CPU-minutes in all. Every run finished and every
figure came out. For comparison, ``signoff sim`` of the power-on reset bench
at the sign-off corners on the same revision released at 0.291 V at tt,
0.306 V at slow and 0.249 V at fast (136 s for the three). The release sits
highest at ss and 0 C, and the faster ramp to 0.6 V raises it by 12 mV over
slow's, to 0.318 V, with 127 mV of hysteresis against 97 mV at slow.

The period ratios at 3.5 pF and code 10 on the three rails were:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.5 V
     - 0.6 V
   * - ``ss_hot_low``
     - 0.96153
     - 0.96435
     - 0.96366
   * - ``ff_cold_high``
     - 1.11757
     - 1.11251
     - 1.11203
   * - ``ss_passives_bcs``
     - 1.11464
     - 1.10426
     - 1.10016
   * - ``ff_passives_wcs``
     - 0.97424
     - 0.97293
     - 0.97292

The ratio at ss with bcs passives moves most. Its capacitors are at their
smallest, so at code 10 the reference ring runs about a tenth faster than the
sensor ring, and the rings run at the slowest MOS corner. This
crossing has 0.68 % left to the limit without mismatch. In the sign-off run
the worst of 24 mismatch samples lay about 1 % above the figure without
mismatch, so this crossing is the one to run with the row's eight samples.

The readings behind the error figures were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - 2.0 pF reads
     - 5.0 pF reads
     - Error without quantisation
   * - ``ss_cold_high``
     - 16.214 units
     - 1.9810 pF
     - 5.0000 pF
     - 0.95 %
   * - ``ff_hot_low``
     - 19.721 units
     - 2.0643 pF
     - 5.0180 pF
     - 3.21 %
   * - ``ss_hot_low``
     - 16.214 units
     - 1.9892 pF
     - 4.9876 pF
     - 0.54 %
   * - ``ss_hot_high``
     - 16.214 units
     - 1.9896 pF
     - 4.9829 pF
     - 0.52 %
   * - ``ff_cold_low``
     - 19.721 units
     - 2.0011 pF
     - 5.0048 pF
     - 0.10 %
   * - ``ff_cold_high``
     - 19.721 units
     - 1.9916 pF
     - 4.9756 pF
     - 0.49 %
   * - ``ss_passives_bcs``
     - 19.751 units
     - 1.9962 pF
     - 5.0003 pF
     - 0.19 %
   * - ``ff_passives_wcs``
     - 16.191 units
     - 2.0742 pF
     - 5.0252 pF
     - 3.71 %

The reading at ff and 70 C with wcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The miss is the 2.0 pF reading, 3.7 % high. Its balance is 2.595,
against 2.217 at ss, 0.6 V, 70 C with the same passives and nearly the same
trim (16.214 units). Only the MOS corner differs between the two. At 70 C on
ff the same reading is 3.2 % high at 0.4 V with bcs passives, which passes
by 0.01 %, while at 0 C on ff it is within 0.5 %. The sign-off fast corner
reads 3.48 % high there without mismatch, as described under "Reading error
from ring periods".

Hand runs of the bench's deck at this corner, Cs 2.0 pF and codes 2 and 3,
show the cause. The bench starts every off group's bottom plate 0.38 of the
rail above the loaded node's 0 V start. That is where a park leaves a plate
only if the node's swing tops out at 0.62 of the rail. In this corner's ratio
run the reference node tops out at 0.517 V at code 3 and 0.498 V at code 10
(0.86 and 0.83 of the rail), and in the other three ratio runs above at 0.65
to 0.83 of the rail. Each off plate therefore starts 0.13 to 0.15 V higher
than a park would leave it, and it peaks at 0.736 V on the 0.6 V rail. Above
the rail the plate's PMOS switch, whose gate is at the rail, conducts toward
its grounded middle node, and its junction to the well is forward biased.
The plate loses charge at the top of each swing and drifts down over tens of
cycles. In 30 cycles the plate's peak
fell to 0.678 V and the reference period at code 2 grew from 10.960 µs, the
cycle that the bench measures, to 11.337 µs, while the sensor held at
11.525 µs. We take the short early periods to come from the plate current,
which adds to the pull-down of the reference node, whose NMOS side sets the
period.

The same two runs with every off plate started where a park at the top of
the swing leaves it (0.08 V at the node's 0 V start) kept the plate's peak at
the rail (0.602 V) and the reference periods steady from the second cycle,
11.404 µs at code 2 and 12.339 µs at code 3, within 0.02 % over 15 cycles.
The 2.0 pF case then balances at 2.128 instead of 2.595, which reads
1.973 pF with the bench's trim, 1.3 % low without quantisation. The trim and
the 5.0 pF case were not rerun that way, so there is no error figure for the
corner yet. Each hand run took 6 to 14 minutes of ngspice's analysis time,
which is elapsed time, and its CPU time was not recorded.

So the miss comes from the bench's starting state rather than from the
circuit. The
drift described under "Reading error from ring periods" starts from the same
state. The fix to try is in the bench: start each off plate at the rail less
the reference node's top of swing at the case's own corner and supply, taken
from a first run of the case or from a short run that parks the ring at its
counted edge. The ratio bench starts its plates the same way. Once that is in,
the reading at fast and at this crossing has to be run again, and the plates'
leakage at the top of the swing in a real park (``park_leakage``) still
stands.

What was not run
~~~~~~~~~~~~~~~~

The crossings ran without mismatch and on the schematic only. The whole
circuit (conversion, startup and the edge counter) did not run at any
crossing. The ratio bench's five load cases ran at each corner's own supply
only.


The parked node and the reading bench's start
---------------------------------------------

A ring freezes just after its counted edge, at the top of its swing, with
stage A about to discharge the loaded node. The review (R17) put the drift of
a parked reference node down to the off groups' switches and proposed to park
and idle at code 11111, so that no bottom plate floats while a ring is
frozen. We measured it before building it, and it does not hold. The node
drifts because of the ring itself, and parking at 11111 makes the next frame
worse. The reading bench's miss at fast came from its own start
state, and the bench now starts its rings from a park.

Where the parked node's charge goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a frozen ring both of stage A's run devices are off, so the loaded node
floats on its capacitance. An operating point at ff, 70 C with the node held
by a source (hand run in our scratch folder, schematic, a few seconds of
CPU) gave these currents out of it:

.. list-table::
   :header-rows: 1

   * - Rail, node
     - Stage A frozen, input high
     - Schmitt stage's input
     - Array at 11111
   * - 0.4 V, 0.1 to 0.35 V
     - 3.2 to 4.0 nA
     - under 0.15 nA
     - 4 to 14 pA
   * - 0.6 V, 0.1 to 0.5 V
     - 3.3 to 4.8 nA
     - up to 0.5 nA near the top
     - 4 to 19 pA

The leak is the subthreshold current of stage A's run NMOS (2 by 1 µm, gate
at 0 V). With its source on ground it sinks 8.1 nA behind the input device,
and the starving stack below it takes off about half. The off groups'
switches add little, because a floating plate moves with the node and its own
switch leaks less as soon as the plate falls below the rail.

We parked one reference ring with its array for 1 ms at ff, 70 C in a hand
deck (``park2.sp`` in our scratch folder). The ring is stopped at its counted
edge by a kit flip-flop and restarted through the edge counter's delay chain,
so it parks exactly as the circuit does. Before the long park it runs one
frame of 16 cycles (8 at 0.6 V) at code 01010 after a short park from 11111.
In the present logic the code stays on the array while the ring is parked.
In the proposed one the array goes to 11111 when the ring stops and back to
the code at the clear, five delay cells before the release.

.. list-table::
   :header-rows: 1

   * - Run
     - Node at the stop
     - Node after 1 ms
     - Group 16's plate at the stop and after 1 ms
     - Periods after the release
   * - 0.4 V, code held
     - 0.313 V
     - 0.012 V
     - 0.400 and 0.095 V
     - 31.28 µs, then 31.68 to 31.70 µs (31.60 to 31.66 µs before)
   * - 0.4 V, 11111 while parked
     - 0.313 V
     - 0.019 V
     - on the rail
     - 24.98, 28.26, 29.60, 30.26 µs and 31.55 µs by the 21st
   * - 0.6 V, code held
     - 0.500 V
     - 0.022 V
     - 0.600 and 0.142 V
     - 15.46 µs, then 15.886 to 15.888 µs (15.879 to 15.882 µs before)
   * - 0.6 V, 11111 while parked
     - 0.500 V
     - 0.077 V
     - on the rail
     - 12.89, 14.42, 15.03, 15.31 µs and 15.76 µs by the 12th

The node fell about 120 mV in the first 100 µs at 0.4 V and 150 mV at 0.6 V,
and ended within 25 mV of ground, with either code on the array. The review's
51 mV in 1 ms is far below what the schematic does now, and the drift is the
ring's, not the array's. With the code held, group 16's plate fell with the
node and kept its charge to within 5 mV at 0.4 V and 19 mV at 0.6 V. The only
trace of the park was a first period 0.40 µs (0.4 V) or 0.43 µs (0.6 V)
short, because the node had already discharged part of the way. That is 1.3
and 2.7 % of one period, or 0.08 and 0.17 % of a 16-cycle frame, and it is
the bias that a long park gives the next SAR decision. Near code 25, where
one unit moves the reference period by about 3 %, that is 0.03 and 0.06 unit,
and the delta-sigma frames see it only after the last SAR park, where the
code is within a unit of balance and the rings stop close together. The
sensor ring has the same stage A and drifts the same way while it waits.

With 11111 while parked, the groups that the code turns off left the node at
the clear, 290 mV (0.4 V) or 420 mV (0.6 V) below where they had joined it.
Their plates then peaked 160 or 210 mV above the rail, conducted back through
their switches and took more than 20 cycles to settle, and the first period
came out 21 or 19 % short.

In the present logic a SAR frame's group leaves the node only when its bit
is dropped. That happens when the sensor was ahead, so the reference is the
last ring to stop and the code follows its stop within a few gate delays. A
long park of the reference, with the sensor behind, only adds the next trial
bit, and a group that joins the node after a drift does no harm. Only the
start park and the park at the end of a conversion can turn groups off after
the reference has waited, for at most one sensor period. Parking at 11111
would make every off group leave at the clear of every park, after whatever
drift that park had, so the logic is left as it was. A change in stage A
would only slow the drift. In the same operating point, with the input device
in front and its source on ground, the run NMOS at 2 µm long leaked 6.3 nA
and two 1 µm devices in series 3.5 nA, against 8.1 nA as drawn.

The reading bench starts from a park
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reading bench used to start its rings from 0 V with the off groups'
plates set by ``.ic`` to 0.38 of the rail, and measured the second period.
At fast and 0.6 V the loaded node tops out at about 0.84 of the rail, so
those plates peaked about 130 mV above the rail, where their switches conduct
backwards, and the reference period then grew for tens of cycles. That start
state was the bench's own. The 3 % drift at code 4 (10.96 µs in the bench's
cycle, 11.30 µs in the 30th) was the plates settling from it, not a drift that
a park leaves.

``benches/reading.sp`` now runs each case as the readout starts a
conversion. Both rings start from 0 V with the array at 11111, each stops at
its first counted edge through a kit flip-flop, the code moves to the case's
code when both have stopped (as done clocks it into the controller), and the
edge counter's clear and release restart them, with one delay cell where the
counter has five. The period is taken over the first whole cycle after the
release. Because the reference at 11111 is slower than the sensor at every
case, it is the last to stop, and its groups leave the node at its stop, as
when a SAR bit is dropped.

A hand run of that start at fast, 0.6 V, 2.0 pF and code 4 (``rpark.sp``,
schematic) followed both rings for 39 cycles after the release. The sensor
period held at 11.481 µs and the reference's grew from 11.327 µs to
11.339 µs, so the ratio moved by 0.09 %, about 0.014 unit. Stopping the rings
at their second counted edge rather than their first changed the first
cycle's ratio by 4·10⁻⁶. The off plates peak 50 mV above the rail after such
a park, because the ring stops a few gate delays after its edge, and they
settle by 0.4 to 0.9 mV a cycle.

The bench also searches further for the pair of codes that brackets the
sensor. The trim starts from the nominal unit, the readings from the trim's
own units, and the first code of a pair points to the balance on its own, so
most cases take two runs. After each run, the highest measured code whose
reference is not slower than the sensor and the lowest whose reference is
slower bound the balance, and the search ends when they are adjacent.
Otherwise it moves to the balance that the last pair points to, at least one
code that way and inside the bounds, for at most six moves within codes 0 to
31, and then prints ``reading_failed``. ``scripts/reading.tcl`` still takes the
balance only from a pair that brackets the sensor. The control block, driven
in a scratch copy by pulse sources of known periods, found every balance with
the unit at 0.8, 1.03 and 1.3 times nominal in two or three runs a case, and
printed ``reading_failed`` where the balance lay above code 31 or below 0.

Runs
~~~~

``signoff sim signoff/capread.toml reading`` on this revision (schematic),
against the previous bench on the same tree and the same fixed seeds. The
figure is ``reading.error_pct``, with the error without quantisation in
parentheses:

.. list-table::
   :header-rows: 1

   * - Corner
     - Previous bench
     - Bench started from a park
   * - fast, no mismatch
     - 5.25 % (3.48 %)
     - 2.25 % (0.69 %)
   * - fast, samples 1 to 3
     - 5.44 and 5.52 % and no value (sign-off run)
     - 2.10, 2.10, 2.05 % (0.49, 0.70, 0.32 %)
   * - tt, samples 1 to 3
     - 2.27, 1.98, 2.37 % (0.35, 0.35, 0.43 %)
     - 2.40, 2.14, 2.47 % (0.48, 0.38, 0.53 %)
   * - slow, samples 1 to 3
     - 3.46, 2.24, 2.73 % (1.36, 0.15, 0.60 %)
     - 3.48, 2.23, 2.80 % (1.38, 0.13, 0.66 %)

At fast the readings at 2.0 pF now come out 1.990 to 1.994 pF, where they
were about 2.07 pF. At tt the new start moved each case by about 0.01 unit
and the worst figure by 0.10 %, and at slow by at most 0.07 %. At 27 C and at
0 C the off plates hardly leak, so there the two starts differ only by where
the plates sit at the top of the swing (about 55 mV above the rail from the
old ``.ic`` at tt, and after a park by the node's fall from its top to the
stop), and the park is the state that the circuit is in. Every fast sample found its bracket. The fast, tt and slow
samples took 7, 6 and 6 or 7 transients each, where the previous bench took 9
to 11 at fast.

CPU time, as the ngspice processes' user time that ``time`` reports, with up
to 15 processes on the machine's eight cores:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - fast, no mismatch, previous bench (11 transients)
     - 4.8 minutes
   * - fast, no mismatch, from a park, first code search (9 transients,
       about 15,000 iterations each)
     - 5.8 minutes
   * - fast, three samples, from a park
     - 12.4 and 15.7 minutes
   * - tt, three samples, previous bench and from a park
     - 8.2, and 12.2 and 14.5 minutes
   * - slow, three samples, previous bench and from a park
     - 9.3, and 10.6 and 13.6 minutes

Each corner of the new bench ran twice, before and after the code search
took its present form (bounds kept from every measured code). Both runs chose
the same codes and gave every figure above to the printed digit, and their
CPU times differ by up to 30 % with the machine's load.

The bench's own ``cpu_minutes`` sums ngspice's "Total analysis time", which
followed the elapsed time on the loaded machine (14.7 minutes against 5.8 in
the second fast run), so it overstates the CPU time when the machine is
busy.

Hand runs in our scratch folder, one ngspice process each (schematic, gear
order 2, reltol 1e-4):

.. list-table::
   :header-rows: 1

   * - Deck
     - Iterations
     - CPU time
   * - reference ring free-running at ff, 70 C, codes 31, 10 and 0 at 0.4 and
       0.6 V (63.3, 29.9 and 14.0 µs at 0.4 V, 31.3, 14.7 and 6.8 µs at 0.6 V)
     - not printed
     - 90 s
   * - 1 ms park at 0.4 V, code switched by timed sources, code held and 11111
     - 143,566 and 145,848
     - 172 and 168 s
   * - 1 ms park at 0.4 V, kit-cell stop and restart, code held and 11111
     - 147,726 and 149,221
     - 346 and 339 s
   * - 1 ms park at 0.6 V, the same
     - 101,696 and 103,310
     - 291 and 274 s
   * - reading start at fast, 2.0 pF, code 4, second edge and 39 cycles, first
       edge and 11 cycles
     - 162,183 and 72,401
     - 466 and 253 s

What failed on the way:

- The first park deck switched the code with timed sources, and its 11111
  variant reached the array 34 µs after the stop, after part of the drift.
  The deck that the table above comes from stops and restarts the ring
  through kit cells and switches the code with them.
- The first 0.6 V park run armed the stop for 0.9 of a period, and the ring's
  edge fell outside it, so the long park never came. The arm now lasts 1.15
  periods.
- In the first reading-start deck the sensor's stop flip-flop took its data
  from the rail, so the sensor stopped again at its next edge and the rings
  never ran together after the park. The data input now follows the
  ``started`` latch, as the start park does in the logic.
- The first version of the new bench had the counter's five delay cells and a
  flip-flop for ``started``, and started every case from the nominal unit. At
  fast it took 90 to 160 s a transient on the loaded machine and was stopped
  by ``signoff`` at the bench's 20 minutes after 10 transients. One delay
  cell, a NOR latch, first codes from the trim's units and the one-code jump
  brought a fast sample to 7 transients and about 4 CPU-minutes, 6 minutes
  elapsed with three samples side by side.
