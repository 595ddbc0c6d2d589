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
       5.4 µs after the reference edge at ss, 0.4 V, 0 C (ripple, wrap logic,
       controller and buffers). A group switched off at a park and on in a ΔΣ
       frame rejoins 14 to 56 mV away from where it left, an error of 0.02 to
       0.08 unit.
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
     - A whole transistor-level conversion (about 900 PSP devices, 144 ring
       periods) advanced about 10 µs of simulated time per CPU-minute at tt,
       so one conversion needs about five CPU-hours. The rows need 57
       conversions. ngspice also stalled with "timestep too small" in every
       whole-circuit run whose step was allowed to grow past about 100 ns, with
       the trapezoidal or second-order gear method.
     - Backward Euler (gear, order 1) with the step capped at 50 ns runs the
       rings and the kit cells without stalls. The whole-circuit benches are
       kept out of the sign-off run and run as make targets; their rows stay
       pending until a conversion costs minutes, not hours.
     - run table below; ``benches/long.toml``

Run table
---------

CPU times were measured on this project's machine with one thread per
ngspice process.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Runs (corners × samples)
     - Conversions a run
     - CPU time a run
   * - ``ratio``
     - supply_ratio
     - 3 × 8
     - none
     - about 12 minutes at tt and at slow without mismatch; up to the 25-minute limit with it
   * - ``por``
     - por_release
     - 3 × 4
     - none
     - about 40 s at tt
   * - ``conversion``
     - conversion_typical, conversion_corners, power, low_supply
     - 3 × 3, plus 3 at 0.35 V
     - 1
     - about 5 h at tt, estimated from 107 µs of simulated time in 11 minutes
   * - ``startup``
     - startup, edge_counter
     - 3 × 3 at 0.4 V
     - 2
     - not run
   * - ``reading``
     - reading_error
     - 3 × 3
     - 3
     - not run
