# Capacitive sensor readout on IHP SG13G2

This IP reads a capacitive sensor for a solar-powered sensor node. It runs
straight from the photodiode storage rail (0.4 to 0.6 V, 0 to 70 C) with no
regulator. Two matched current-starved ring oscillators share that rail: the
sensor ring is loaded by Cs, the reference ring by a fixed Cd of 7 units and a
5-bit array of 0.2 pF cap_cmim units. A SAR search over five frames and four
first-order ΔΣ frames find the reference load that matches Cs, so the supply
divides out of the reading. The reading is, in array units,

    Cd/Cu + N + (n + s - 1/2) / 4

where N is the SAR result, n counts the ΔΣ frames that used N+1 and s is 1
when the sensor was behind at the last reference wrap. The technique follows
"Wide Input Range Supply Voltage Tolerant Capacitive Sensor Readout Using
On-Chip Solar Cell" (sections 2.2 and 3).

```
 storage rail (photocurrent, diode, Rsh, Rs, 250 pF) --+---------------------------+
   +-----+ vdd_ok                                       |                           |
   | por +------------------------------------------+   |                           |
   +-----+                                          v   v                           v
 cs --+-- cco (sensor) -- clk_s --+             edge_counter             readout_logic
      +-- cap_dummy               +-- counters, park and --- done, ahead, --> controller and
 cap_array -- cco (reference) -- clk_r --+      restart (kit cells)  counter bits  sequencer
      ^                                          ^  run_s, run_r        (SystemVerilog)
      |                                          +--- stops, watch, hold ------+
      +--------------------- code[4:0] through kit buffers --------------------+
```

The edge counter is kit cells on the rail: both ripple counters, the wrap
parity, the `ahead` flip-flop, the done pulse, the restart delay and the gates
that freeze the rings. The controller and the frame sequencer are
SystemVerilog. The sequencer decides from the counter's bits which ring stops,
and the whole-circuit benches run both as XSPICE gates that Yosys makes from
the same source. Those gates have no setup time, so the decisions bench
(`benches/decisions.sp`) runs the same logic mapped into kit cells against the
edge counter's own done and `ahead` cells and counts the decisions that differ
from the RTL. Done reaches the controller five delay cells after `ahead` at a
delta-sigma wrap and three delay cells after a park, about twice the logic's
own path from `ahead` at every corner.

## Status

Every block exists on transistors. The decisions, ratio, reading and
power-on reset benches run in the sign-off run, where the main figure, the
ratio's change over the supply, is met at every corner with mismatch on the
schematic. Whole conversions finish at every corner in hand runs, but one
takes about 557,000 Newton iterations, 64 to 79 CPU-minutes at tt, three
quarters of it in the PSP evaluation of 728 devices, and the nine runs of the
conversion rows need two rounds of CI's eight cores, which would take longer
than CI's two hours. The conversion and startup rows therefore run as make targets
outside the sign-off run, with their figures in `signoff/pending`.

| Row of the specification | Limit | Where it stands | Figure | Run that made it |
|---|---|---|---|---|
| por_release | 0.20 to 0.37 V | met | 0.248 to 0.309 V over 12 mismatch samples (4 a corner) | `.ci/run` on a clean clone, schematic |
| supply_ratio | at most 2 % | met | 0.075 to 1.41 % over 24 mismatch samples (8 a corner), the worst at fast | the same run, schematic |
| reading_error | at most 5 % | met | 2.05 to 3.48 % over 9 mismatch samples (3 a corner), the worst at slow; each adds 1/8 unit of quantisation to the trim and the reading | the same run, schematic, with the reading bench's rings started from a park |
| decisions, decisions_low (the project's) | no wrong decision | met | 0 at tt, slow, fast and at tt and ff, 0.4 V; done 4.70 ns (fast) to 3.776 µs (slow) after `ahead` at a delta-sigma wrap | the same run, schematic, no mismatch |
| conversion_typical | at most 5 % | pending (not in CI) | 0.65 % (reading 3.5227 pF at Cs 3.5 pF; N = 10, n = 2, s = 1), 63.6 CPU-minutes | hand run of the conversion command at tt on the circuit of revision c2251f5, schematic |
| conversion_corners | at most 10 % | pending (not in CI) | slow 1.20 % (reading 3.5422 pF; N = 9, n = 1, s = 0), fast 0.32 % (3.4890 pF; N = 12, n = 2, s = 0) | hand runs of the conversion command at slow and fast on the same circuit, schematic |
| power | at most 300 nW | pending (not in CI), met in a hand run | 69.5 nW at tt: 64.07 nW for the readout and 5.39 nW for the logic in kit cells | the tt conversion above and its transistor run of the logic's kit cells at tt |
| low_supply (stretch) | at most 5 % at 0.35 V | met in hand runs | 0.66 to 2.06 % over 3 mismatch samples, N = 10, n = 3 | `make low_supply` on revision f5b1db5, schematic |
| startup | 1 conversion | pending (not in CI), met in hand runs | valid in one conversion in all nine runs (3 samples at each corner), the first reading within −0.109 to +0.109 unit of the rings' continuous reading | `make startup_rows` on the circuit of revision c2251f5, schematic |
| edge_counter | no edge error | pending (not in CI), met in hand runs | 0 in all nine runs, 9 frames judged in each | the same runs |
| sndr, model_ratio | 40 dB, 0.5 % | pending | none | the model is not built |
| logic_bench, logic_reset, flow_slack, flow_violations | as locked | pending | none | the controller's own bench, reset test and flow are not built |

Every figure above comes from the schematic (xschem netlists with estimated
wire loads); nothing is drawn or extracted yet. The rings run at about 48 kHz
at 3.5 pF, tt, 0.5 V (a period of 20.8 µs) and at about 15 kHz at slow, 0.4 V
(67.6 µs).

## Sign-off

The project needs the `signoff` command (installed on the build machines, see
`signoff help`). It judges the rows of the specification from the benches
here. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list.

## Getting started

On a fresh machine with the PDK under `$PDK_ROOT`:

    make conversion    # netlists, logic, then one whole conversion at typical; prints the reading
    make test          # the measurement scripts' own tests

`make conversion` runs for about an hour and a half of CPU time. It first
measures the reference load as built (`benches/load_probe.sp`), then runs the
conversion and the logic in kit cells for its share of the power, and prints
the reading, its error, the continuous reading that the rings' periods give,
the power and the CPU time. `make startup_rows`, `make low_supply` and `make
fine_sweep` run the whole-circuit rows that CI cannot hold, `make window` the
Schmitt window mismatch and `make crossings` the block benches at the
crossings of the specification's ranges. `make ratio`, `make reading` and `make
por` run the block benches of the sign-off run at the typical corner in a few
minutes. The logic is built by Yosys into XSPICE gates for the benches, and
`make test` also checks that converter.
`.ci/run` does what CI does: it builds everything from source, runs the tests
and then `signoff run` on each configuration in `signoff/`. On a clean clone of
revision 86150e8 with nothing else on the machine it took 62 minutes on eight
cores, the last 40 of them the decisions run at slow.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, each with the reason for every device size beside the device |
| `spice/` | the levels above the leaves: `cco`, `edge_counter`, `code_drivers`, `capread_core` |
| `rtl/` | SAR and ΔΣ controller, frame sequencer and the logic's top level |
| `benches/` | ngspice benches, the command benches that run them, the solar-cell model and the logic's wrapper of kit-cell delays and bridges |
| `scripts/` | Tcl measurement scripts that turn waveforms into figures, and the converter from Yosys's netlist to XSPICE gates |
| `tests/` | tests of those scripts; `tests/cases/` holds their inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
