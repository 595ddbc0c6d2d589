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
 cs --+-- cco (sensor) -- clk_s --+             edge_counter and           controller
      +-- cap_dummy               +-- counters -- sequencer (kit cells) -- done, ahead --> (SystemVerilog)
 cap_array -- cco (reference) -- clk_r --+       run_s, run_r ^                  | code, hold, sigma
      ^                                                       +------------------+
      +--------------------- code[4:0] through kit buffers ---+
```

## Status

The blocks exist on transistors, and the ratio and power-on reset benches run
in the sign-off run, where the main figure, the ratio's change over the
supply, is met at every corner with mismatch on the schematic. The whole
circuit has completed one conversion at tt, in a hand run outside CI, but a
transistor-level conversion costs hours of CPU in ngspice, because every edge
takes many time points at the integration settings that do not stop on NaN
(`doc/design_review.rst`, R14 and R20; `doc/design_notes.rst`). Every row that
is not met is listed in `signoff/pending` with its reason.

| Row of the specification | Limit | Where it stands | Figure | Run that made it |
|---|---|---|---|---|
| por_release | 0.20 to 0.37 V | met | 0.289 to 0.294 V tt, 0.306 to 0.309 V slow, 0.248 to 0.253 V fast (4 mismatch samples each) | `signoff run signoff/capread.toml --only spec` on this revision, the same as in every sign-off run before it, schematic |
| supply_ratio | at most 2 % | met | with mismatch (8 samples a corner) 0.25 to 1.11 % at tt, 0.06 to 0.79 % at slow and 0.31 to 1.47 % at fast; without mismatch 0.41 %, 0.52 % and 0.41 % | `signoff run signoff/capread.toml --only spec` on this revision, schematic; `signoff sim signoff/capread.toml ratio --samples 0` at each corner, schematic |
| conversion_typical | at most 5 % | pending (not in CI) | 3.82 % (reading 3.634 pF at Cs 3.5 pF; N = 10, n = 2, s = 1) | one hand run of `benches/conversion.sp` at tt, schematic with the raised Schmitt thresholds and the kit latch, 738,509 iterations, about 1.7 CPU-hours |
| conversion_corners | at most 10 % | pending | none | not run |
| power | at most 300 nW | pending | none | not run |
| low_supply (stretch) | at most 5 % at 0.35 V | pending | none | not run |
| startup | at most 1 conversion | pending | none | not run |
| edge_counter | no edge error | pending | the counter alone counted four ΔΣ frames with the right sign at every wrap at ss, 0.4 V, 0 C | `benches/sign_timing.sp`, hand run, schematic |
| reading_error | at most 5 % | pending | none | not run |
| sndr, model_ratio | 40 dB, 0.5 % | pending | none | the model is not built |
| logic_bench, logic_reset, flow_slack, flow_violations | as locked | pending | none | the controller's own bench, reset test and flow are not built |

Every figure above comes from the schematic (xschem netlists with estimated
wire loads); nothing is drawn or extracted yet. The rings run at about 48 kHz
at 3.5 pF, tt, 0.5 V (a period of 20.7 µs) and at about 15 kHz at slow, 0.4 V
(67.4 µs), in the `ratio` runs above.

## Sign-off

The project needs the `signoff` command (installed on the build machines, see
`signoff help`). It judges the rows of the specification from the benches
here. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list.

## Getting started

On a fresh machine with the PDK under `$PDK_ROOT`:

    make conversion    # netlists, controller, then one whole conversion at typical; prints the reading
    make test          # the measurement scripts' own tests

`make conversion` runs for about two CPU-hours. Earlier settings were
always stopped by ngspice first (see R14 and R20); the bench's present
setting finished one conversion in a hand run. `make ratio` and `make por`
run the block benches of the sign-off run at the typical corner in a few
minutes. The controller is built by Yosys into XSPICE gates for the benches,
and `make test` also checks that converter.
`.ci/run` does what CI does: it builds everything from source, runs the tests
and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, each with the reason for every device size beside the device |
| `spice/` | the levels above the leaves: `cco`, `edge_counter`, `code_drivers`, `capread_core` |
| `rtl/controller.sv` | SAR and ΔΣ controller |
| `benches/` | ngspice benches, the solar-cell model and the controller's wrapper of kit-cell delays and bridges |
| `scripts/` | Tcl measurement scripts that turn waveforms into figures, and the converter from Yosys's netlist to XSPICE gates |
| `tests/` | tests of those scripts; `tests/cases/` holds their inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
