Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was
worked by hand from the PDK's process data, its mismatch coefficients
(delvto 3.9 mV·µm for NMOS, 2.2 mV·µm for PMOS) and the standard-cell netlists,
and the plan was changed as stated. No requirement was eased. The last column
names the bench or test that exercises the case; where that row is not yet
met, the row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A three-stage ring with one 3.5 pF node and two small nodes turns the
       loaded node round just past the second stage's trip point. It swings
       only 10 to 60 mV, so a Schmitt trigger with 40 mV of hysteresis outside
       the loop never toggles, and the period follows the square root of C.
     - The Schmitt inverter is the ring's second stage, so the loaded node
       ramps across the whole window and T ≈ C·Vh·(1/Ip + 1/In). The window is
       at least a third of the rail at 0.4 V. The counters are clocked from
       the rail-to-rail node through a kit inverter.
     - ``ratio`` prints each ring's loaded-node minimum, maximum and period at
       1.4 to 7.6 pF at every corner; ``edge_counter`` row
   * - R2
     - high
     - With 10 µm² starving devices the PMOS moves from weak to moderate
       inversion between 0.4 and 0.6 V at the slow corner, so the period ratio
       moves 1.3 to 1.8 % per mV of ring-to-ring threshold offset. Short
       switching devices in series add about 7 % (1σ).
     - Every series device of stage A is long. Starving devices have at least
       80 µm² (NMOS) and 120 µm² (PMOS) and are placed common-centroid. The
       NMOS side sets the period. Switching devices hold under 10 % of the
       current control at ss, 0.4 V, 0 C. Schmitt window mismatch stays under
       0.5 % at 3σ.
     - ``supply_ratio`` row at every corner with 8 samples; ``reading_error``
       at slow
   * - R3
     - high
     - Four ΔΣ frames resolve a quarter unit. At Cs 2.0 pF (exactly code 3)
       the codes run N, N+1, N, N and the reading is 2.4 % high, and the trim
       adds up to 1.4 % of gain error.
     - The sign at the last reference wrap is a half step, f = (n + s − 1/2)/4,
       which bounds the error to 1/8 unit.
     - ``reading_error`` row at 2.0 and 5.0 pF; ``tests/readout.test`` checks
       the formula in both directions of s
   * - R4
     - medium
     - A group that left the node at 0 V while parked rejoins while the ring
       runs. At 2.0 pF and slow, group 4 joins at 0 V and steps the node by
       73 mV (0.16 unit of error), and about 0.4 unit at the 15 to 16 carry.
     - No pull-down. Each ring freezes at its own 16th counted edge, so every
       group leaves and rejoins near the Schmitt threshold. While ``vdd_ok``
       is low the rings run free with code 11111, so every group starts
       charged like its node.
     - ``conversion`` at 3.5 pF; the 3.0 and 4.6 pF carry cases are listed in
       ``signoff/pending`` until their make target exists
   * - R5
     - high
     - ``hold`` still high at the end of the fourth ΔΣ frame starts the next
       conversion unparked. At 5.0 pF a residual half cycle of phase makes the
       first SAR frame reject bit 4 and the reading comes out 8 % low.
     - ``hold`` and ``sigma`` are separate. The controller lowers ``hold`` at
       the third ΔΣ ``done``, so the sequencer parks after the fourth, and the
       counters are cleared at every park.
     - ``startup`` runs two back-to-back conversions; the controller bench
       with back-to-back conversions at 4.5, 4.7 and 5.0 pF is pending
   * - R6
     - low
     - At N = 31 the ΔΣ asks for code 32, which wraps or saturates.
     - The SAR result is clamped to 30.
     - ``tests/readout.test`` refuses N above 30; the controller bench at 7.6
       and 7.7 pF is pending
   * - R7
     - medium
     - In the long ΔΣ stream at slow with wcs MIM, 3.5 pF sits at x = 0.91 and
       the 100 fF signal drives x above 1 for 37 % of each period, so the phase
       reaches 9 to 10 cycles and leaves the window of a 4-bit sign.
     - In the long stream the controller moves N by one unit after 16 equal
       decisions. The sign comes from the 5-bit sensor counter (±16 cycles).
     - ``sndr`` row with the model's phase-error goal (pending)
   * - R8
     - high
     - One transistor-level conversion of about 600 PSP devices may take 6 to
       12 CPU-minutes, and the rows need about 65 conversions.
     - The run table below. ``edge_counter`` shares the ``startup`` runs,
       conversion rows use 3 samples, ``reading`` runs its trim and two
       readings in one ngspice process, and planted faults aim at short rows.
     - CPU time printed by ``conversion`` and ``startup``; run table below
   * - R9
     - medium
     - At the fast corner (bcs, Cu 0.18 pF) 3.5 pF balances at 12.44 units,
       which the nominal 0.2 pF reads as 3.89 pF (+11 %). Scoring against the
       corner's own Cd and Cu hides this.
     - The conversion rows read Cs as the reference load as built (Cd and Cu
       measured in the same run). The absolute MIM density is a gain, which
       ``reading_error`` removes with the trim at 27 C and 0.5 V on the same
       corner's models.
     - ``conversion`` prints the measured unit; ``reading_error`` at slow and
       fast
   * - R10
     - medium
     - A counter bench whose rings never toggle reports no missed edges.
     - ``edge_errors`` adds any shortfall against the expected edge count.
     - ``tests/readout.test`` (a silent ring fails by its whole count);
       ``edge_counter`` row

Review of the changed plan
--------------------------

The first circuits changed the plan: the array groups are switched at their
bottom plates, the Schmitt stage sets its thresholds with two skewed inverters
and a kit latch, and the sequencer was written out in kit cells. The change
was reviewed from the specification, the plan and a description of the change
alone, without the circuits. The review ran DC sweeps of the array switches
and a stand-in pair of relaxation rings in ngspice, and worked the sequencer
cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - high
     - An off switch of eight units leaks from drain to gate (2.5 nA per unit
       at ff, 70 C, 0.3 V, gate tunnelling in the kit's model), and conducts
       backwards when its floating bottom plate goes below ground (0.7 µA at
       −0.1 V for 16 units). At ff, 70 C the off groups act half connected and
       the dummy drains the sensor node, so the period ratio fell from 1.03 to
       0.5 in the stand-in rings, and the ratio change reached 2.1 % at tt.
     - One small switch per group (W 0.3 to 1 µm, L 0.5 µm, 0.15 to 0.5 µm² of
       gate), so the gate leak drops about twentyfold. The dummy switches have
       every terminal on the sensor node, so they add junction capacitance and
       no current. The counted edge moved to the lower Schmitt threshold, so a
       ring freezes near the bottom of its swing and every floating bottom
       plate stays at or above ground while the ring runs.
     - ``ratio`` at ff (pending); crossing run at ff, 0.4 V, 70 C (pending)
   * - R12
     - low
     - A SAR code change happens with the rings frozen, a ΔΣ code change about
       9.3 µs after the reference edge at ss, 0.4 V, 0 C (ripple, wrap logic,
       the five delay cells before done, controller and buffers). A group
       switched off at a park and on in a ΔΣ frame rejoins away from where it
       left, 14 to 56 mV and an error of 0.02 to 0.08 unit when the change
       came 5.4 µs after the edge.
     - None yet. The error is inside the 1/8-unit step for the first cut, and
       matching the two delays is left to the next revision.
     - fine Cs sweep across the 15/16 carry as a make target (pending)
   * - R13
     - low
     - If the frame parity were cleared by the park itself, it could clear
       before the fourth ΔΣ sign is sampled at the slow corner, inverting s.
     - Already safe: the parity is cleared by the restart clear after the
       delay chain, and the reference stop, the parity and ``ahead`` are all
       clocked by the same wrap edge.
     - ``startup`` at ss (pending)
   * - R14
     - high
     - A whole transistor-level conversion (813 PSP devices, 144 reference
       periods) costs about 7,600 Newton iterations a ring period at 11 ms
       each, about three CPU-hours at tt. The rows need 57 conversions. At
       reltol 1e-4 ngspice also stopped on NaN about once in every hundred or
       two hundred ring edges (R20), and a conversion has about 600.
     - None yet. Backward Euler at reltol 3e-5 with a step cap keeps the
       period within 0.5 % of a tight run and makes the NaN stops rare, not
       absent, but an edge then takes about 130 points whatever its speed,
       and a period holds about 16 separate edges in the two rings and the
       counter. Ten CPU-minutes would need about ten points an edge, which
       only a second-order method at loose tolerance gives, and those
       settings run away at latch edges (R20). One conversion at gear order
       2 finished in a hand run (reading 3.82 % above Cs, design notes), at
       about 1.7 CPU-hours, and later hand runs on the drawn latch finished
       at tt (0.66 %, 64.0 nW) and fast (the same setting; its probe figures
       are not usable there). Counting where that setting's points go (design
       notes) found about 12 points a node transition, close to what
       second-order truncation control needs, and about 40 transitions a
       ring period in the two rings and the counter, half of the points in
       the counter's flip-flops; looser settings saved a quarter of the
       iterations at most or stopped. The whole-circuit benches are kept out
       of the sign-off run and their rows stay pending until a conversion
       costs minutes.
     - run table below; ``benches/long.toml``

Second review of the plan
-------------------------

The plan and the first cut's edge counter and controller were reviewed a
second time, by reading alone, and four cases were raised. Each was checked
against the circuits. S1 to S3 were simulated on the schematic with
``benches/sign_timing.sp``, which runs the edge counter alone through a start
park and four ΔΣ frames. Pulse sources through kit inverters stand in for the
rings, kit buffers carry ``vdd_ok``, ``hold`` and ``sigma``, and ``done`` and
``ahead`` each pass a ``bridge_delay`` as they do into the controller. The
figures come from one hand run of that bench at ss, 0.4 V, 0 C (mos_ss,
cap_wcs, res_wcs) on the circuit with done five delay cells behind ``ahead``,
with 80 µs stand-in periods, which took 27 CPU-minutes. The ``ahead``
flip-flop near its setup point was simulated in a separate hand run of that
flip-flop alone with its loads, at the same corner, whose deck is not kept.
S4 was only read. The code-change window below uses the rings' periods at ss,
0.4 V, 0 C, 72.6 µs for the sensor at 3.5 pF and 75.3 µs for the reference at
code 10, from a ``ratio`` run at that corner without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - S1
     - high
     - At Cs 2.07 pF (N = 3, residue 0.35 unit) the sensor is at count 47,
       0.08 cycle behind, at the third reference wrap. If lowering ``hold`` at
       the third ΔΣ ``done`` let it freeze at edge 48 (16 in its 5-bit counter,
       the SAR stop state), the reference would run the fourth frame alone and
       the reading would be 3.625 instead of 3.375.
     - Already handled. The SAR stop needs ``sigma`` low, and ``sigma`` stays
       high through all four ΔΣ frames, so ``hold`` never reaches the
       sensor's stop. The sensor parks at its first edge after the reference
       stops at the fourth wrap (``sigma_stop``), and ``ahead`` latches the
       last sign at that wrap.
     - ``sign_timing`` at ss. ``hold`` fell 10.0 µs after the third counted
       reference edge and the sensor's edge 48 came 2.0 µs later. ``run_s``
       stayed at 0.400 V through the fourth frame, and the sensor parked
       30.1 µs after the fourth wrap, at its next edge.
   * - S2
     - medium
     - At Cs 2.1 pF (N = 3, residue 1/2) the sensor edge that carries its MSB
       can coincide with the reference wrap that raises ``done``. If ``ahead``
       changed while ``done`` clocked the controller, codes 00011 and 00100,
       which differ in three flops, could be taken as 00111.
     - Partly handled, still open. The sign is taken into one flip-flop at the
       wrap, so no counter bit reaches the controller, and ``done`` follows
       it by five delay cells, so at ss ``ahead`` arrives at the controller's
       inputs 3.56 µs (falling) and 3.69 µs (rising) before ``done``. The
       flip-flop resolves slowly at 0.4 V. It goes either way for a sign
       0.80 µs before its clock, and its clock to output grows from 0.82 µs
       to 1.19 µs for a sign 150 ns earlier than that, 1.79 µs for 100 ns and
       5.6 µs for 30 ns. By those points a sign within about 40 ns of its
       setup point (0.05 % of a period) still reaches the controller after
       ``done``. ``done`` comes 8.11 µs after the counted reference edge,
       against a window of 1.5 µs (2 % of 75 µs), because the reference
       counter ripples for 3.3 µs and the five cells add 2.7 µs. Listed in
       ``signoff/pending`` as ``sign_to_done``.
     - ``sign_timing`` at ss (``input_margin``, ``edge_to_done``,
       ``window_margin``); the flip-flop hand run
   * - S3
     - high
     - The sensor counter's MSB alone has the wrong sign at every second
       reference wrap. A sensor just ahead reads 16 (MSB 1) at the first wrap
       but 32, which is 0, at the second.
     - Already handled. A parity flip-flop toggles at each reference wrap and
       is cleared with the counters at every park. The sign is the MSB XOR
       the parity, latched into ``ahead`` at the wrap. The model must use the
       same definition when it is built.
     - ``sign_timing`` at ss. The sensor led by 0.35 and 0.1 period at the
       first two wraps and lagged by 0.15 and 0.4 at the last two. The MSB
       read 1, 0, 0, 1 and ``ahead`` read 1, 1, 0, 0, so the MSB alone was
       wrong at the second and fourth wraps and ``ahead`` was right at all
       four.
   * - S4
     - medium
     - The SNDR figure is taken in a continuous ΔΣ stream, but the controller
       always parks after the fourth ΔΣ frame and starts a new conversion, so
       it can never enter that stream.
     - Not built yet. A ``stream`` input is to keep ``hold`` and ``sigma``
       high after the SAR search, with the N step of R7. Listed in
       ``signoff/pending`` as ``stream_mode``.
     - read only; ``sndr`` row (pending)

Review of the rail-switched array
---------------------------------

The array's groups were moved to the rail and the counted edge to the upper
threshold (doc/design_notes.rst). The change was reviewed from the
specification, the plan and a page that describes the change, without the
circuits. The reviewer worked cases by hand from the PDK's extraction rules and
ran short stand-ins built from the kit's devices, with assumed ring currents
and an ideal turn-around that exists only in those stand-ins. R19 to R21
were found in our own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - R15
     - high
     - Each 0.2 pF unit has about 2.6 fF from its bottom plate to the
       substrate (the metal under the MIM, from the PDK's extraction rules),
       which the kit's ``cap_cmim`` model leaves out. An off group adds it to
       the reference node and an on group does not, so the nodes differ by
       about 97 fF, against 20 fF in the budget. After the trim the reading is
       2.1 % low at 2.0 pF and the budget reaches 5.9 %.
     - Open. The layout is to put matching plates on the sensor node or draw
       Cd about half a unit smaller, checked at codes 0 and 31 on the
       extracted nodes. Listed in ``signoff/pending`` as
       ``bottom_plate_parasitic``.
     - extracted ``reading`` and ``supply_ratio`` (layout not drawn yet)
   * - R16
     - medium
     - The two-PMOS switch of group 16 is 97 kΩ at ss, 0.4 V, 0 C and
       7.7 kΩ at 0.6 V. At each turn-around the node steps by the current
       times that resistance, so in the stand-in ring (period about 165 µs)
       the reference ran 0.71 % short at 0.4 V and 0.29 % short at 0.6 V, a
       supply change of 0.42 % from the switches alone.
     - Accepted. ``ratio`` at slow without mismatch gave a change of 0.39 %
       (0.080 % at tt, 0.13 % at fast), close to this estimate, and 0.52 %
       after the Schmitt changes of R21. The samples over 2 % came from the
       Schmitt stage (R21), not the switches: making the whole array nominal
       in fast sample 7 changed nothing. Wider switches leak more at fast, so
       any change trades the two corners.
     - ``supply_ratio`` at slow with 8 samples
   * - R17
     - low
     - A ring now freezes at the top of its swing, where an off group's plate
       sits closest to the rail and its switch leaks most (0.74 nA for group
       16 at ff, 70 C). The parked reference node drifts down 51 mV in 1 ms
       at code 01010 and 132 mV in 10 ms at code 00000, which biases the first
       SAR decision by about 0.18 unit near 4.6 pF; about 0.05 unit survives
       the ΔΣ frames.
     - Measured on the schematic, the parked node is drained by stage A's
       off run NMOS (3.2 to 4.8 nA at ff, 70 C), not the off switches (pA),
       and the off plates follow it; after a 1 ms park with the code held the
       first period is 1.3 to 2.7 % short, about 0.03 to 0.06 unit. Parking
       at 11111 was measured and rejected: the groups then leave the dropped
       node at the clear and the next periods run up to 21 % short. Listed in
       ``signoff/pending`` as ``park_leakage``.
     - hand decks of a 1 ms park at ff, 70 C, 0.4 and 0.6 V (design notes);
       ``reading`` at fast
   * - R18
     - low
     - The on groups' plates sit on the rail, so the sag of the storage
       capacitor at each sensor cycle (about 2.4 mV at tt) reaches the
       reference node at 0.57 of its size and the sensor node not at all. It
       moves a crossing by up to 0.65 % of a period with the rings' relative
       phase, about ±0.06 unit of dead zone.
     - Open. The fine Cs sweep across one unit at tt, 0.4 V, as a make
       target, is to show it. Listed with the whole-circuit rows.
     - fine Cs sweep (not built yet)
   * - R19
     - high
     - Whole-circuit runs aborted with "corrupted size vs. prev_size" and one
       hung. Under ``maxord=1`` ngspice leaves one state vector short after
       the XSPICE bridges add their state, and writes past it (valgrind); the
       Icarus shim hung, and the Verilator shim reads freed memory.
     - Partly fixed. The controller runs as XSPICE gates that Yosys makes from
       the same SystemVerilog, checked equal to the RTL, so no shim or thread
       is left. The bridges still overrun the heap under backward Euler.
     - ``benches/controller_step.sp``; valgrind on the controller's deck
   * - R21
     - high
     - At ff, 70 C and 0.4 V the Schmitt stage's lower threshold is about
       20 mV, below kT/q, where the discharge through the triode stack is
       nearly exponential. A 1 mV offset of that threshold moves the period by
       about 2 % at 0.4 V and 0.85 % at 0.6 V, so ordinary mismatch of the
       low-threshold inverter (0.8 sigma in fast sample 7) changed the ratio
       by 3.33 % over the supply. Slow sample 5 (2.09 %) came from the kit's
       AND-OR latch: at ss, 0.4 V, 0 C the skewed inverters' outputs leave
       the rail slowly, and the latch's minimum devices (about 13 mV of
       sigma) move its decision by a few percent of the period.
     - Fixed on the schematic. The lower threshold now sits at 79 to 98 mV
       at 0.4 V over the corners, with the window still above a third of
       0.4 V, and the latch is drawn from 1 by 1 µm NMOS and 2 by 1 µm PMOS
       devices. The 24 mismatch samples then changed by 0.06 to 1.47 %.
     - ``supply_ratio`` at every corner with 8 samples; hand runs of fast
       sample 7 and slow samples 3 and 5 with chosen devices made nominal
   * - R20
     - high
     - A Newton step can turn every node into NaN when a fast edge lands in a
       long step, and ngspice never recovers. At reltol 1e-4 it voided most
       ``ratio`` runs, and it stops any whole conversion. Traced with an OSDI
       shim: ngspice's OSDI load retries a rejected or failed step from the
       rejected solution or the last iterate, the kit's PSP code has no
       voltage limiting, and ngspice 45 allows at least 100 iterations a time
       point, so at a latch edge the loop runs away to about 10⁷ V and NaN.
       Two kit flip-flops and a buffer alone stopped in 8 of 17 settings.
     - Eased in the circuit, and avoided by the step cap: about 20 fF of
       cap_cmim on the Schmitt latch's AND-OR node and on its output keeps
       Newton's update small across a flip (design notes); with 20 fF of
       kit ``cparasitic`` in their place the first 600 µs of the slow
       conversion ran through at the 100 ns cap
       that had stopped at 145 µs, in 34,347 iterations against 46,678 at
       the 50 ns cap without them. No whole conversion at slow has finished
       yet. With the Schmitt latch of R21 the ``ratio`` deck
       runs at gear order 2, reltol 1e-4, with the step capped at 1/400 of
       the period and at 100 ns; at a 300 ns cap two slow samples stopped in
       the 7.6 pF case. The whole-circuit decks cap the step at 50 ns,
       because at 100 ns the slow conversion stopped at a Schmitt flip at
       145 µs. The ``por`` bench stays at backward Euler, reltol 3e-5, because
       one fast sample stopped on its ramp at gear order 2. ``stop`` and
       ``resume`` are not used, because they bring it on.
     - ``ratio`` and ``por`` runs in CI; design notes

Review of the revised budgets
-----------------------------

After the whole conversion was measured at about three CPU-hours, the plan
moved the frame sequencer out of the transistor netlist, took
``reading_error`` from ring periods, gave ``startup`` one conversion and
re-budgeted CI. That plan was reviewed from the specification, the plan, the
limits and the landed circuits, by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - V1
     - high
     - The counter alone on transistors still leaves about 560 PSP devices
       (0.69 of the cost of an iteration), and removing the sequencer's
       ring-clocked flip-flops saves at most a fifth of the points, so a
       conversion would still cost about 97 CPU-minutes with the machine
       shared and 21 conversions would take over four hours of CI.
     - Confirmed and still open. The sequencer moved into the logic (658
       devices, 0.76 of the cost of an iteration) and the step settings were
       chosen against a tight run, which together halve the cost of a slice
       at tt. Removing the ring-clocked flip-flops saved no points. At about
       an hour a conversion with eight runs on the machine, the nine runs of
       the conversion rows need two rounds of eight and do not fit in CI's
       120 minutes, so the conversion rows stay out of the sign-off run.
     - run table; the conversion bench prints its iterations, points and
       CPU time
   * - V2
     - high
     - Built from the SystemVerilog, the sequencer's delays collapse: the
       done pulse at a wrap vanishes, the park clears the counters for
       picoseconds and ``done`` overtakes ``ahead``. The flow can also
       remove delay cells as buffers.
     - Fixed in the circuit. The restart delay, the done pulse at a wrap and
       the delays that put ``done`` behind ``ahead`` stay kit cells on the
       rail in ``edge_counter``, and the logic decides only which ring stops
       and holds its stops in flags until the clear. ``done`` reaches the
       controller five dlygate4sd1 cells after ``ahead`` at a wrap and three
       delay cells after a park, about twice the controller's own path from
       ``ahead`` in kit cells. The flow is not built yet.
     - ``decisions`` and ``decisions_low`` (the logic in kit cells at tt,
       slow, fast and at 0.4 V); whole conversions at tt, slow and fast
       (hand runs, design notes)
   * - V3
     - high
     - A reading computed from periods with the controller's arithmetic is
       quantised like a conversion's, so within 1/8 unit of a conversion
       means equal, and an error that only a conversion makes passes.
     - Fixed in the benches. Each conversion derives the continuous reading
       of its own rings' periods and prints the difference from its reading
       (``difference_units``); ``reading`` adds the worst quantisation that
       a conversion can add.
     - ``tests/continuous.test`` and ``tests/figures.test``; conversion runs
   * - V4
     - medium
     - No run gave the startup row a reference at 0.4 V, and the old load
       probe's Cd was 3 % off at tt and unusable at fast.
     - Fixed in the benches. The startup run takes the continuous reading of
       its own rings as its reference, and the load probe runs apart from the
       conversion with its off plates started where a park leaves them
       (0.02 % over ramp rate, plate start and sweep count).
     - ``tests/figures.test``; ``benches/load_probe.sp`` at tt, slow and
       fast (design notes)

Review of the sequencer in the logic
------------------------------------

Moving the frame sequencer into the logic (design notes) was reviewed from the
specification, the plan and a page that describes the change, without the
circuits. The reviewer ran ngspice decks of the kit cells at ss, tt and ff
with the kit's mismatch models and an Icarus stand-in of the sequence; no
transistor-level conversion. W1 and W2 were fixed in the circuit. The fixed
paths were run again as a deck of their kit cells with 20 mismatch seeds at
ss, 0.4 V, 0 C and at 70 C, and the fixed circuit as whole conversions at tt,
slow and fast without mismatch (design notes).

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - W1
     - high
     - The done pulse at a delta-sigma wrap was the wrap AND its copy
       through two delay cells, 0.33 µs wide at ss, 0.4 V, 0 C and 65 ns at
       ss, 0.4 V, 70 C. With mismatch it never reached half the rail at the
       controller in 6 of 20 seeds at ss, 0.4 V, 0 C, 11 of 30 at 70 C and 3
       of 15 at tt, 0.4 V; with no done at the first wrap, hold never falls
       and the conversion hangs. The circuit predates the move.
     - Fixed in the circuit. The pulse is a flip-flop clocked by the wrap
       with hold as its data, which clears itself through five delay cells
       and a kit NOR, so it swings the whole rail for about 3.9 µs at ss,
       0.4 V, 0 C (hand run of the decisions deck).
     - the kit-cell deck with 40 mismatch seeds on the two-cell pulse (it
       reached the controller in every one); the ``decisions`` rows and
       whole conversions at every corner on the five-cell pulse
   * - W2
     - high
     - When the reference's wrap ends a SAR frame, the logic's stop was
       instantaneous, so done reached the controller only 0.22 µs after
       ``ahead`` at ss, 0.4 V, 0 C, and before it in 7 of 20 mismatch seeds.
       The controller then takes the last frame's sign (a stand-in read
       N = 16 for 20.4 units).
     - Fixed in the circuit. The SAR reference stop is clocked by the parity
       flip-flop, which the wrap clocks as it clocks ``ahead``, so done
       cannot overtake ``ahead``. A park raises done three delay cells late,
       so that done also follows ``ahead`` by more than the controller's path
       from it in kit cells.
     - ``decisions`` and ``decisions_low``, whose SAR frames 1, 3 and 5 park
       at the wrap; whole conversions at every corner
   * - W3
     - medium
     - The sequencer ran with 1 ps bridges and XSPICE delays, where kit cells
       at ss, 0.4 V, 0 C would take about a microsecond for each of its
       stops.
     - Partly fixed. Both stops now pass two kit buffers, as the controller's
       inputs do. The watch gates' inputs do not, because they only open
       before the edge that they wait for.
     - whole conversions
   * - W4
     - low
     - At the end of a conversion the sensor freezes about 1.4 µs after its
       counted edge and the reference 3.3 to 3.6 µs after its own, so the
       first SAR frame of every later conversion needs the sensor to lead by
       about 3.5 µs to count as ahead. No reading changed in the stand-in,
       because the delta-sigma frames recover it.
     - Open. A start park at the beginning of every conversion would make
       the stops equal.
     - back-to-back conversions (not run); listed as ``back_to_back`` in
       ``signoff/pending``
   * - W5
     - low
     - At ss, 0.4 V, 0 C a delta-sigma code change reaches the array about
       9.3 µs after the counted edge (done at 8.11 µs in ``sign_timing`` and
       about 1.2 µs for the controller and the code buffers), later than 2 %
       of the period at 2 pF, and the groups rejoin away from where they left
       at a park. The estimate by hand, about 0.01 unit when the change came
       at 6.4 µs, scales to about 0.015 unit.
     - Open, as R12 and S2 (``sign_to_done``).
     - conversion runs' ``difference_units``
   * - W6
     - low
     - If the parity flip-flop were cleared only by ``vdd_ok``, the second
       SAR frame would take a wrong sign.
     - Already handled. The parity flip-flop is cleared by the counters'
       clear at every restart.
     - ``tests`` do not cover it; whole conversions

Findings of the startup, window, crossing and decisions runs
------------------------------------------------------------

These came from runs, not from a reviewer: the startup bench at every corner
and sample, the window bench, the crossing runs and the decisions bench
(design notes).

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - X1
     - high
     - On the 100 µs ramp at slow the done pulse flip-flop came out part set
       and its reset barely acted at about 0.3 V, so done rose 11 µs after
       vdd_ok. The controller took it as the start park's done and the first
       conversion read N = 16 for about 9 units (samples 1 and 2 of 3).
     - Fixed in the circuit. The pulse passes a kit AND-OR with hold, which
       stays low until the first delta-sigma frame. A 450 µs stretch of slow
       sample 1 then gave one done, after both rings froze.
     - ``make startup_rows``; slow samples 1 and 2 on the fixed circuit, both
       valid in one conversion with no edge error
   * - X2
     - medium
     - The Schmitt stages alone move the period ratio by 3.1 to 3.5 % at
       3 sigma against the plan's 0.5 % (R2). The trim removes it at one
       supply and temperature; its change over 0.4 to 0.6 V (worst 0.95 % of
       90 samples) stays in supply_ratio.
     - Open, listed as ``mismatch_window``. Meeting 0.5 % would take about 52
       times each Schmitt device's area and about 5 pF more on each node.
     - ``make window``; ``supply_ratio`` with 8 samples a corner
   * - X3
     - medium
     - The reading bench starts the off plates 0.38 of the rail above the
       node, which matches a park only for a swing up to 0.62 of the rail. At
       ff, 70 C the plates start high, leak and drift, and the reading misses
       (5.88 % at ff, 0.6 V, 70 C with wcs passives; 5.44 and 5.52 % at fast).
     - Open, listed as ``crossing_reading`` and under ``reading_error``.
     - ``make crossings``; ``reading`` at fast
   * - X4
     - low
     - The CPU times of the command benches were ngspice's analysis time, a
       wall-clock time, 18 to 128 % above the CPU time on a loaded machine.
     - Fixed. The benches time ngspice with bash's ``time`` and print both.
     - ``tests`` (figures, readout)
   * - X5
     - high
     - In kit cells the path from ``ahead`` (five gates and setup) outlasted
       done's three gates at delta-sigma wraps, so n read 0 or 1 for 2.
     - Fixed. Done comes five delay cells behind ``ahead``, three after parks.
     - ``decisions`` rows

Run table
---------

CPU times were measured on this project's machine with one thread per
ngspice process, while other runs shared the machine; each figure says how
many. The conversion, startup, reading and window figures before this
revision are ngspice's analysis time, which is wall-clock time and exceeds
the CPU time on a loaded machine (design notes); the benches now print the
CPU time from bash's ``time``. ``signoff run`` runs eight processes at a time
on the eight cores, so a bench with more runs than that needs more than one
round. On revision 86150e8 ``.ci/run`` on a clean clone beside a copy of
shared, with an empty HOME and nothing else on the machine, took 62.2
minutes and 311 CPU-minutes (user and system time) for its 50 runs: 196
tests passed, lock PASS, SIGNOFF OPEN with supply_ratio, reading_error,
por_release, decisions and decisions_low met, exit 0. The decisions runs
started about 21 minutes in, after the ratio, reading and reset runs, and
the slow one (40.2 CPU-minutes) ended the run. Earlier clean-clone runs,
before the decisions bench, took 17.7 to 50.3 minutes, depending on what
shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Runs (corners × samples)
     - PSP devices
     - CPU time a run
   * - ``decisions``
     - decisions, decisions_low (the project's)
     - 3, plus 2 at 0.4 V
     - 2,416 (1,984 in the logic's kit cells)
     - in the clean-clone run above, by bash's ``time``: at reltol 1e-3,
       20.1 CPU-minutes at tt, 40.2 at slow, 19.3 at tt, 0.4 V and 17.5 at
       ff, 0.4 V; fast stopped at reltol 1e-3 after 1.7 and its rerun at
       reltol 1e-4 took 34.2. At reltol 1e-4 throughout, 33 to 41 at tt,
       fast and 0.4 V and 113 to 118 at slow (hand runs)
   * - ``ratio``
     - supply_ratio
     - 3 × 8
     - about 190
     - at gear order 2, reltol 1e-4, with the 100 ns cap: 3.4 minutes at
       tt, 3.8 at slow and 4.2 at fast without mismatch, with five other
       runs on the machine
   * - ``reading``
     - reading_error
     - 3 × 3
     - about 190
     - with the rings started from a park, 12.2 to 15.7 CPU-minutes (user
       time) for three samples side by side at each corner and 5.8 at fast
       without mismatch, with about fifteen processes on the machine
   * - ``por``
     - por_release
     - 3 × 4
     - 12
     - about 40 s at tt
   * - ``conversion`` (make target)
     - conversion_typical, conversion_corners, power, low_supply
     - 3 × 3, plus 3 at 0.35 V
     - 728 (558 of them the edge counter and 39 the logic's kit-cell
       delays), 55 in the probe's own run and 1,984 in the logic's power run
     - on revision c2251f5, by bash's ``time`` with eight to twenty
       processes on the machine: 63.6 CPU-minutes at tt (557,441
       iterations, 135,059 accepted and 43,720 rejected points), 52.6 at
       slow (470,112 iterations) and 62.7 at fast (576,260 iterations), plus
       23.5, 16.5 and 22.4 CPU-minutes for the logic's runs. On c607c15, with
       704 devices, the tt conversion took 75.0 CPU-minutes (553,794
       iterations) with three to eleven processes on the machine
   * - ``startup`` (make target)
     - startup, edge_counter
     - 3 × 3 at 0.4 V, apart from the corners' own runs because of ``at``
     - 728
     - 52.1 to 59.4 CPU-minutes each by bash's ``time`` on revision c2251f5
       with eight to twenty runs on the machine, 450,216 to 491,340
       iterations; none stopped
   * - ``conversion`` at 0.35 V (``make low_supply``)
     - low_supply
     - 3 at tt
     - 702
     - about 127 minutes of analysis time each on revision f5b1db5 with
       twelve to seventeen runs on the machine, 444,650 to 448,900 iterations
   * - ``logic_power`` (run by the conversion command)
     - power (the logic's share)
     - one after each conversion
     - 1,984 in 157 kit cells
     - 33 minutes at tt (76,836 iterations on an earlier version of the
       logic) with about sixteen other runs on the machine
   * - ``window`` (make target)
     - none (``mismatch_window``)
     - 3 × 30
     - 80 (two rings of 40)
     - 24 to 31 s a sample, 22,100 to 22,900 iterations
   * - ``sign_timing`` (hand run)
     - none (S2)
     - 1 at ss, 0.4 V, 0 C
     - about 500
     - 27 CPU-minutes (user time) on this revision with 80 µs stand-in
       periods, with about ten runs on the machine

A 200 µs slice at tt (the start park and half of the first SAR frame) took
45,274 iterations and 565 s on the landed revision, 47,687 iterations and
451 s once the sequencer ran in the logic, and 33,708 iterations and 306 s
with the settings chosen (design notes), each with seven to eight runs on the
machine. At slow the first 200 µs took 16,827 iterations and 207 s on the
landed revision and 16,944 and 145 s with the sequencer in the logic.

Nine conversions of about 80 minutes need two rounds of eight, so the
conversion rows alone would take about 160 minutes of CI, against CI's 120.
The conversion and startup benches therefore run as make targets
(``benches/long.toml``) and their rows stay in ``signoff/pending`` with the
hand-run figures.
