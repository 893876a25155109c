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
sequencer wakes and converts within 0.6 LSB at every corner, the real-number model matches the
transistors within the model row, the sequencer passes its own benches and goes through the
stock flow with no violation, and four planted faults are caught. One project row is missed at
slow and one extraction gap stands in for a tool's limit; see the table and `signoff/pending`.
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
| buf_in | 2799 um2 | 0 errors | match | INP 154 um2: 30.7 fF of extracted wiring plus 42 fF of junction (estimate); INN 214 um2: 39.2 fF plus 62 fF |
| buf_out | 3410 um2 | 0 errors | match | |

Areas from the CI run below; the well figures from the drawn wells of the same layout scripts
(`make layout` prints them) and one extraction by signoff (doc/layout.md).

## Results

Every figure is from `.ci/run` on a clean clone of commit f6a5466 on 2026-12-25 (`signoff run`
whole, its spec/values.csv, with the locked limits compared), with buf_in and buf_out extracted
and the other blocks as schematics (signoff labels such rows "on the schematic"); the model's
row compares the model with those transistors. DNL and offset are over 30 fixed-seed mismatch
samples at typ. The CI run of commit e98445f gave the same figures, and so did that of commit
bdce3b1 (same circuits) in every row that both runs have. The full table, with every project
row, is in doc/datasheet.md.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| inl (LSB) | <= 1 | 0.147 | 0.123 | 0.532 | linearity | met |
| dnl (LSB, worst of 30 samples) | <= 1 | 0.054 | | | linearity | met |
| offset sigma (mV, 30 samples) | <= 6 | 3.70 | | | offset | met |
| ugf_flat (%) | <= 20 | 6.9 | 18.6 | 11.7 | loop | met (10 % stretch met at typ) |
| pm (deg) | >= 55 | 75.3 | 76.4 | 76.2 | loop | met |
| settle (us) | <= 15 | 5.41 | 5.70 | 2.67 | step | met (6 us stretch met too) |
| wake (us) | <= 30 | 27.5 | 27.5 | 27.5 | wake | met |
| iq (uA, worst of codes 8, 128, 255) | <= 9 | 7.90 | | | iq | met |
| ipd (nA) | <= 100 | | | 61.1 | ipd | met |
| func_typ (LSB) | <= 1 | 0.142 | | | func | met |
| func (LSB) | <= 1 | 0.142 | 0.273 | 0.568 | func | met |
| model_inl (LSB) | <= 0.3 | 0.040 | | | model | met |
| seq_bench (failed checks) | 0 | 0 of 2079 | | | seq | met |
| seq_reset (unknown bits) | 0 | 0 | | | seq | met |
| flow_setup, flow_hold (ns) | >= 0 | 98.6, 0.196 | | | flow | met |
| flow_drc (violations) | 0 | 0 | | | flow | met |
| handover_vbs (mV, project) | >= 0 | 79.6 | 47.6 | 122.7 | handover | met |
| wake_ready_err (LSB, project) | <= 0.5 | 0.164 | 0.006 | 0.019 | wake | met |
| step_ho_settle (us, project) | <= 15 | 2.89 | 3.16 | 3.22 | step_ho | met |
| step_start (mV, project) | 490 to 510 | 498.6 | 498.7 | 498.3 | step | met |
| lincheck_top (LSB, project) | <= 0.05 | 0.026 | 0.260 | 0.021 | lincheck | missed at slow, pending |
| seq_ready (us, project, gate netlist) | 27 to 28 | 27.50 | 27.50 | 27.50 | seqcheck | met (seq_enable, seq_clamp, seq_off met too) |

The flow's slack is the worst over its own slow and fast Liberty corners with a 5 % derate.
Four planted faults are caught in that run: swap_level_shifter (handover_vbs, -71.8 mV),
tree_levels_reversed (step_start, 3.0 mV), one_flop_synchroniser (seq_bench, 39 failed checks)
and, in signoff/buf_out.toml, sink_tie_strip (the LU.b measure of `make layout`).

Wake overshoot (stretch, project): 1.34, 3.59 and 0.45 LSB (typ, slow, fast). At typ and slow
the worst is at the code where the hand-over starts (178 and 130), from the slow tail that also
sets lincheck_top at slow (doc/failures.md, with three attempts at it); code 8 overshoots by
0.99, 1.28 and 0.45 LSB, and code 255 by under 0.001 LSB. Below the hand-over pair 2's wells
are forward biased by up to 152, 196 and 109 mV (typ, slow, fast), a junction current of 2.4 pA,
0.02 pA and 235 pA for a lone pair-2 device at that bias (handover bench). The buffer's and
bias's operating points at typical are in doc/buffer_op.md (`make opt`). The blocks' shortest
benches and the linearity bench, run at each of the specification's crossings (`make
crossings`, buf_in and buf_out extracted), meet every row there; INL is at most 0.088 LSB, at fast
transistors and 1.08 V, and 0.067 LSB with the resistors at wcs against fast transistors
(doc/crossings.md).

`.ci/run` took 29.6 min on 8 cores (1776 s, nothing else running), against an aim of 30 min;
the run of commit e98445f, with the same benches, took 30.4 min, so the margin is within the
spread between runs. `signoff run
signoff/nutrad.toml` took 29.5 min of it, its faults 58 s. Time per run of each bench in that
run, as wall time from its deck to its last output while the benches shared the eight cores (a
wake run is three ngspice side by side, one a code; a model run up to six):

| bench | runs | each | sum |
|---|---|---|---|
| func | 3 | 1012 to 1066 s | 3109 s |
| wake | 3 | 893 to 994 s | 2862 s |
| linearity | 33 | 53 to 125 s | 2353 s |
| iq | 1 | 1074 s | 1074 s |
| ipd | 1 | 1036 s | 1036 s |
| seqcheck | 3 | 294 to 314 s | 912 s |
| lincheck | 3 | 247 to 286 s | 806 s |
| model | 1 | 487 s | 487 s |
| loop | 3 | 17 to 208 s | 243 s |
| offset | 30 | 5 to 7 s | 182 s |
| flow | 1 | 148 s | 148 s |
| step_ho | 3 | 34 to 44 s | 115 s |
| seq | 1 | 101 s | 101 s |
| step | 3 | 24 to 36 s | 84 s |
| handover | 3 | 3 to 10 s | 20 s |

Alone, one ngspice thread takes about 2.4 min for the first 10 us of a macro transient (the
wake at typ, clock running) and 46 s for the string-and-tree sweep at typ (5305 Newton
iterations for 248 codes, 92 % of it in loading the devices). The model bench's transistor
decks took 894 to 918 s of CPU alone at typ and 1406 s in the CI run.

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
