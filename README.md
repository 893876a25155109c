# Nutrad

Nutrad is a hard 8-bit voltage-output DAC macro for IHP SG13G2 (1.08-1.32 V, -20 to 85 C). It
sets the reference of each LDO and buck in a PMIC from a bench-supplied 1.0 V reference:
VOUT = code x VREF / 256 through a 256-unit rhigh string, a binary transmission-gate tap tree and
a rail-to-rail unity-gain buffer into 5 pF || 1 MOhm, with power-down and a counted wake-up.
The buffer's input stage is a replica-biased bulk-driven pair (Haga, Morling and Kale, "A New
Bulk-Driven Input Stage Design for Sub 1-Volt CMOS Op-Amps", ISCAS 2006, Section II): a
gate-driven PMOS pair carries the low inputs, a current switch hands its tail to a PMOS pair
driven at its wells, and a replica holds that pair's wells a fixed reverse bias above its
sources. Targets: 1 LSB INL from 31 mV to 996 mV, under 9 uA, wake-up within 30 us.

**State: the whole specification is built; not yet signed off.** The whole DAC with its
sequencer wakes and converts within 0.23 LSB at every corner, the real-number model matches the
transistors within the model row, the sequencer passes its own benches and goes through the
stock flow with no violation, and four planted faults are caught. Every row, the project's
rows included, is met at every corner. One extraction gap stands in for a tool's limit, and
the CI run took longer than its 30 minute aim; both are in `signoff/pending`.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 VREF ─[cut]─┐                        VDD
             ▼                         │
   ┌───────────────────┐ vtap ┌──────────────────────────────┐
   │ rdac              │─────▶│ buffer (unity gain)          │──┬──▶ VOUT
   │ 256 × rhigh string│      │  buf_in  : pair 1 gate-driven │  │
   │ 8-level TG tree   │      │            pair 2 bulk-driven │  │
   │ code drivers      │      │            replica, switch    │  │
   └────────▲──────────┘      │  buf_fold: folded cascode     │  │
         D[7:0]               │  buf_out : CS + Miller cmim   │◀─┘ feedback = VOUT
                              └───────────────▲──────────────┘
 IBIAS ──▶ bias: mirrors, PD switches, soft VOUT clamp ─┘ bias lines, OFF
              ▲ en          ▲ clamp
 PD, CLK ──▶ seq (SystemVerilog on DVDD) ──────────────────────────▶ READY
```

Files: `spice/` (one block a file: `rdac.sp` typed out by `gen_rdac.py`, `buf_in.sp`,
`buf_fold.sp`, `buf_out.sp`, `bias.sp`; parents `buffer.sp`, `nutrad_analog.sp`, `nutrad.sp`),
`rtl/nutrad_seq.sv`, `model/` (the real-number model `nutrad_model.sv` and its code testbench),
`layout/` (KLayout scripts of the drawn cells and the rule measure), `flow/` (the sequencer's
stock-flow script, configuration and constraints), `benches/` (plain ngspice decks, the
command benches and the sequencer's Icarus testbenches), `post/` (measurement scripts and the
plot script), `signoff/` (configurations, locked limits, pending list), `tests/` (tests of the
measurement scripts, the model's Icarus test and the planted faults) and `doc/`: the datasheet
(`datasheet.md`), a design note for each block, the model (`model.md`), the sequencer and its
flow (`seq.md`), the layout (`layout.md`), the plots (`plots.md`), the measurement definitions
(`measurements.md`), the design review (`design_review.rst`) and the failure notes
(`failures.md`).

## Drawn core

`buf_in` and `buf_out` are drawn by `layout/buf_in.py` and `layout/buf_out.py` from the kit's
PCells, with every size read from their subcircuits (doc/layout.md). Each has a kind-analog
configuration (`signoff/buf_in.toml`, `signoff/buf_out.toml`) with a row of its own, and
`signoff/nutrad.toml` simulates both extracted (`parasitics = "c"`) in every row; rdac, bias,
buf_fold and the sequencer are schematics. The extraction gives no n-well junction, so the
junction of the drawn input wells (42 and 62 fF) stands in the parent `spice/buffer.sp`.

| cell | area | DRC | LVS | input n-wells |
|---|---|---|---|---|
| buf_in | 8763 um2 | 0 errors | match | INP 154 um2: 55.8 fF of extracted wiring (8.2 fF of it to VSS) plus 42 fF of junction (estimate); INN 214 um2: 41.6 fF (3.7 fF to VSS) plus 62 fF |
| buf_out | 3339 um2 | 0 errors | match | |

Areas from the CI run below; the well figures from the drawn wells of the same layout scripts
(`make layout` prints them) and one extraction by signoff (doc/layout.md).

## Results

Every figure is from `.ci/run` on a clean clone of commit c57e8c8 on 2026-12-27 (`signoff run`
whole, its spec/values.csv, with the locked limits compared), with buf_in and buf_out extracted
and the other blocks as schematics (signoff labels such rows "on the schematic"); the model's
row compares the model with those transistors. DNL and offset are over 30 fixed-seed mismatch
samples at typ. The full table, with every project row, is in doc/datasheet.md.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| inl (LSB) | <= 1 | 0.016 | 0.005 | 0.050 | linearity | met |
| dnl (LSB, worst of 30 samples) | <= 1 | 0.076 | | | linearity | met |
| offset sigma (mV, 30 samples) | <= 6 | 3.92 | | | offset | met |
| ugf_flat (%) | <= 20 | 9.7 | 18.5 | 11.7 | loop | met (10 % stretch met at typ) |
| pm (deg) | >= 55 | 80.4 | 81.9 | 77.9 | loop | met |
| settle (us) | <= 15 | 4.07 | 4.08 | 3.25 | step | met (6 us stretch met too) |
| wake (us) | <= 30 | 27.5 | 27.5 | 27.5 | wake | met |
| iq (uA, worst of codes 8, 128, 255) | <= 9 | 7.52 | | | iq | met |
| ipd (nA) | <= 100 | | | 31.5 | ipd | met |
| func_typ (LSB) | <= 1 | 0.164 | | | func | met |
| func (LSB) | <= 1 | 0.164 | 0.227 | 0.164 | func | met |
| model_inl (LSB) | <= 0.3 | 0.024 | | | model | met |
| seq_bench (failed checks) | 0 | 0 of 2081 | | | seq | met |
| seq_reset (unknown bits) | 0 | 0 | | | seq | met |
| flow_setup, flow_hold (ns) | >= 0 | 98.6, 0.199 | | | flow | met |
| flow_drc (violations) | 0 | 0 | | | flow | met |
| handover_vbs (mV, project) | >= 0 | 131.6 | 90.8 | 188.7 | handover | met |
| wake_ready_err (LSB, project) | <= 0.5 | 0.0001 | 0.0001 | 0.0001 | wake | met |
| wake_ho (us, project) | <= 30 | 27.5 | 27.5 | 27.5 | wake | met |
| step_ho_settle (us, project) | <= 15 | 3.30 | 2.26 | 3.89 | step_ho | met |
| step_start (mV, project) | 490 to 510 | 499.7 | 499.7 | 499.4 | step | met |
| lincheck_top (LSB, project) | <= 0.05 | 0.002 | 0.004 | 0.013 | lincheck | met |
| seq_ready (us, project, gate netlist) | 27 to 28 | 27.50 | 27.50 | 27.50 | seqcheck | met (seq_enable, seq_clamp, seq_off met too) |
| inl_fast_res_wcs (LSB, project, crossing) | <= 1 | | | 0.067 | linearity | met (ff, 1.32 V, 85 C, resistors wcs) |

The flow's slack is the worst over its own slow and fast Liberty corners with a 5 % derate.
Four planted faults are caught in that run: swap_level_shifter (handover_vbs, -90.4 mV),
tree_levels_reversed (step_start, 3.6 mV), one_flop_synchroniser (seq_bench, 39 failed checks)
and, in signoff/buf_out.toml, sink_tie_strip (the LU.b measure of `make layout`).

Wake overshoot (stretch, project): 0.0004, 0.165 and 0.0002 LSB (typ, slow, fast), met at
every corner. The worst is at slow at the code where the hand-over starts (131); codes 8 and 255
overshoot by under 0.001 LSB at every corner. Below the hand-over pair 2's wells are forward
biased by up to 165, 220 and 106 mV (typ, slow, fast), a junction current of 3.1 pA, 0.03 pA
and 220 pA for a lone pair-2 device at that bias (handover bench). The buffer's and bias's
operating points at typical are in doc/buffer_op.md (`make opt`). The blocks' shortest benches
and the linearity bench, run at each of the specification's crossings (`make crossings`, buf_in
and buf_out extracted), meet every row there; INL is at most 0.088 LSB, at fast transistors
and 1.08 V (doc/crossings.md).

`.ci/run` took 44.7 min on 8 cores (2683 s, nothing else running), against an aim of 30 min
(`ci_time` in `signoff/pending`); `signoff run signoff/nutrad.toml` took 44.3 min of it, its
faults 72 s. The CI run of commit f6a5466 took 29.6 min; each bench's summed run time is
larger here (step_ho's only just, 116 against 115 s), and the sequencer's flow bench, with no
ngspice in it, took 226 s against 148 s. Time per run of each bench
in that run, as wall time from its deck to its last output while the benches shared the eight
cores (a wake run is three ngspice side by side, one a code; a model run up to seven):

| bench | runs | each | sum |
|---|---|---|---|
| func | 3 | 1441 to 1532 s | 4504 s |
| wake | 3 | 1336 to 1559 s | 4406 s |
| linearity | 33 | 82 to 185 s | 3594 s |
| iq | 1 | 1482 s | 1482 s |
| ipd | 1 | 1387 s | 1387 s |
| seqcheck | 3 | 375 to 414 s | 1177 s |
| lincheck | 3 | 291 to 393 s | 1067 s |
| model | 1 | 749 s | 749 s |
| loop | 3 | 67 to 558 s | 700 s |
| offset | 30 | 7 to 17 s | 314 s |
| flow | 1 | 226 s | 226 s |
| seq | 1 | 158 s | 158 s |
| step | 3 | 30 to 50 s | 127 s |
| step_ho | 3 | 35 to 42 s | 116 s |
| handover | 3 | 8 to 14 s | 29 s |

The model bench's four transistor decks took 2301 s of ngspice analysis time in that run.

## Set-up

    make          # builds the sequencer netlist and the drawn cells, runs the main job
    make test     # the test command: pytest, signoff run on every configuration, the pending list

The tools come with the machine: ngspice, yosys (with read_slang), Icarus Verilog, OpenROAD
with its flow scripts under `$FLOW_HOME` (platform ihp-sg13g2), KLayout, and the IHP SG13G2
kit under `$PDK_ROOT`; `.ci/run` checks for each and installs the Python packages of
`requirements.txt`.

The main job runs the step bench at typical and prints VOUT at codes 64 and 192. `make test`
runs pytest (the measurement scripts and the model) and `signoff run` whole on every
configuration in `signoff/` side by side, prints their logs (kept in `build/test/`), then prints
`signoff/pending`. It fails if pytest or any sign-off run fails, and
`.ci/run` calls it after installing what it needs. `signoff` is a required tool (the project's
sign-off). The last line of each `signoff run` decides: **only SIGNOFF PASS is signed off**, and
SIGNOFF OPEN means that every failure is on `signoff/pending`.

Other targets: `make plots` (the datasheet's curves into `doc/*.png`, doc/plots.md), `make
flow` and `make flow-png` (the sequencer through the stock flow into `build/flow`, and its
picture), `make opt` (operating points of the buffer and bias into `doc/buffer_op.md`),
`make rdac` and `make rdac-check` (the string netlist against its generator), `make clock` and
`make clock-check` (the benches' digital sources against theirs), `make layout` (the drawn
cells and the rule measure) and `make crossings` (the blocks' shortest benches at the
specification's crossings, outside CI, into `doc/crossings.md`).
