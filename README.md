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
circuit has completed conversions at tt and fast in hand runs outside CI, but
a transistor-level conversion costs two to three CPU-hours in ngspice: about
40 node transitions a ring period, each taking about a dozen time points
(`doc/design_review.rst`, R14 and R20; `doc/design_notes.rst`). Every row that
is not met is listed in `signoff/pending` with its reason.

| Row of the specification | Limit | Where it stands | Figure | Run that made it |
|---|---|---|---|---|
| por_release | 0.20 to 0.37 V | met | 0.289 to 0.294 V tt, 0.306 to 0.309 V slow, 0.248 to 0.253 V fast (4 mismatch samples each) | `signoff run signoff/capread.toml --only spec` on this revision, the same as in every sign-off run before it, schematic |
| supply_ratio | at most 2 % | met | with mismatch (8 samples a corner) 0.10 to 0.96 % at tt, 0.07 to 1.18 % at slow and 0.10 to 1.41 % at fast | `signoff run signoff/capread.toml --only spec` on this revision, schematic |
| conversion_typical | at most 5 % | pending (not in CI) | 0.66 % (reading 3.523 pF at Cs 3.5 pF; N = 10, n = 2, s = 1) | one hand run of the conversion bench at tt (`signoff sim benches/long.toml conversion`, as `make conversion` runs it), schematic with the drawn latch before its capacitors and a 100 ns step cap, 180.9 CPU-minutes on a shared machine; the first hand run, with the kit latch, gave the same codes and 3.82 %: the probe's Cd depends on the history of its ramp (design notes), so this figure is uncertain by about 3 % |
| conversion_corners | at most 10 % | pending | fast: N = 12, n = 2, s = 0, which reads 3.875 pF (10.7 % high) with the nominal Cd and Cu; the bench's 33 % is wrong, because its probe counts the off groups' plate-charging current as capacitance; slow: no conversion has finished | hand runs of the conversion deck at fast and slow, schematic |
| power | at most 300 nW | pending (not in CI) | 64.0 nW at tt | the tt hand run above |
| low_supply (stretch) | at most 5 % at 0.35 V | pending | none | not run |
| startup | at most 1 conversion | pending | none | not run |
| edge_counter | no edge error | pending | the counter alone counted four ΔΣ frames with the right sign at every wrap at ss, 0.4 V, 0 C | `benches/sign_timing.sp`, hand run, schematic |
| reading_error | at most 5 % | pending | none | not run |
| sndr, model_ratio | 40 dB, 0.5 % | pending | none | the model is not built |
| logic_bench, logic_reset, flow_slack, flow_violations | as locked | pending | none | the controller's own bench, reset test and flow are not built |

Every figure above comes from the schematic (xschem netlists with estimated
wire loads); nothing is drawn or extracted yet. The rings run at about 48 kHz
at 3.5 pF, tt, 0.5 V (a period of 20.8 µs) and at about 15 kHz at slow, 0.4 V
(67.6 µs), in `ratio` runs without mismatch on the revision before the latch
capacitors.

## Sign-off

The project needs the `signoff` command (installed on the build machines, see
`signoff help`). It judges the rows of the specification from the benches
here. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list.

## Getting started

On a fresh machine with the PDK under `$PDK_ROOT`:

    make conversion    # netlists, controller, then one whole conversion at typical; prints the reading
    make test          # the measurement scripts' own tests

`make conversion` runs for two to three CPU-hours. Its settings finished
conversions at tt and fast in hand runs; at slow every conversion so far
stopped on a Schmitt latch flip (see R20). `make ratio` and `make por`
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
