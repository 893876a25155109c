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

**State: first cut of every analog block and the sequencer, not yet signed off.** The
buffer's input and output stages are drawn (DRC clean, LVS match) and every row now simulates
them extracted; the other blocks are schematics. The whole DAC with its sequencer converts
within 0.05 LSB at typical (func_typ met); the macro transients do not yet run through at every
corner; see the table and `signoff/pending`.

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
`rtl/nutrad_seq.sv`, `layout/` (KLayout scripts of the drawn cells and the rule measure),
`benches/` (plain ngspice decks), `post/` (measurement scripts), `signoff/` (configurations,
locked limits, pending list) and `doc/`: the datasheet (`datasheet.md`, with the pins, the
modes and the power-up rule), a design note for each block, the layout (`layout.md`), the
measurement definitions (`measurements.md`), the design review (`design_review.rst`) and the
failure notes (`failures.md`).

## Drawn core

`buf_in` and `buf_out` are drawn by `layout/buf_in.py` and `layout/buf_out.py` from the kit's
PCells, with every size read from their subcircuits (doc/layout.md). Each has a kind-analog
configuration (`signoff/buf_in.toml`, `signoff/buf_out.toml`) with a row of its own, and
`signoff/nutrad.toml` simulates both extracted (`parasitics = "c"`) in every row.

| cell | area | DRC | LVS | own row (typ / slow / fast) |
|---|---|---|---|---|
| buf_in | 2177 um2 (183 x 12 um) | 0 errors | match | inwell_vbs: 75.2 / 43.6 / 119.9 mV (>= 0) |
| buf_out | 3688 um2 (85 x 44 um) | 0 errors | match | outswing_cc: 1.51 / 1.66 / 1.36 pF (1.3 to 1.7) |

Input wells: INP's well is 154 um2 (42 fF of junction at zero bias), INN's two are 214 um2
(62 fF); Magic puts 30.7 fF of wiring on INP. The extraction gives no well junction, and
signoff's lvs takes no estimated load (the kit's cparasitic counts as an ideal element) in a
drawn cell's schematic, so the junction of the drawn input wells stands in the parent
`spice/buffer.sp`, under the schematic and the extracted cell alike. At typ, on the extracted
cells (schematic in brackets, same sources): handover vbs_rev_min_mv 75.2 mV (68.0), step
settle_us 6.01 us (5.89), loop ugf_dev_pct 17.8 % (18.7) and pm_deg 68.7 (69.0). The table
below was not rerun on the extracted cells.

## Results

Every figure is from the schematic (no block was drawn then), from `signoff run
signoff/nutrad.toml` in `.ci/run` on a clean clone on 2026-12-25 (spec/values.csv); none comes
from an extracted layout or the model. "-" means no figure (the run does not go through). The
run predates the changes that answer the review of the first cut (FR1 to FR5 in
`doc/design_review.rst`), so the next whole run replaces these figures.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| inl (LSB) | <= 1 | 0.063 | 0.064 | 0.319 | linearity | met |
| dnl (LSB, worst of 30 samples) | <= 1 | 0.062 | | | linearity | met |
| offset sigma (mV, 30 samples) | <= 6 | 2.76 | | | offset | met |
| ugf_flat (%) | <= 20 | 14.1 | 25.2 | 22.6 | loop | slow and fast missed, pending |
| pm (deg) | >= 55 | 68.6 | 71.1 | 66.2 | loop | met |
| settle (us) | <= 15 | 8.56 | 8.88 | 3.38 | step | met (6 us stretch missed at typ and slow) |
| wake (us) | <= 30 | 21.5 | - | - | wake | typ met; pending at slow and fast |
| iq (uA, worst of codes 8, 128, 255) | <= 9 | 6.80 | | | iq | met |
| ipd (nA) | <= 100 | | | - | ipd | pending (27.5 nA in a DC operating point) |
| func_typ (LSB) | <= 1 | 0.052 | | | func | met |
| func (LSB) | <= 1 | 0.052 | - | 0.29 | func | pending at slow |
| model_inl, seq_*, flow_* | | | | | | not built, pending |
| handover_vbs (mV, project) | >= 0 | 55.4 | 32.8 | 82.6 | handover | met |
| wake_ready_err (LSB, project) | <= 0.5 | 0.13 | - | - | wake | typ met; pending |
| lincheck_top (LSB, project) | <= 0.05 | 0.0001 | | 0.0002 | lincheck | met (slow pending) |

Wake overshoot (stretch, project): 6.7 LSB at code 8, typ (printed, gates nothing). Loop gain
at 10 Hz: 39.7 dB at code 8, 75.8 dB at code 255 (typ): the output sink leaves saturation at
31 mV. The buffer's and bias's operating points at typical are in doc/buffer_op.md (`make opt`).

CPU time per run (one ngspice thread): gmb, handover a few s; step 30-45 s; loop ~75 s;
linearity ~1 min (each of 30 samples too); offset ~15 s a sample; lincheck ~5 min; iq, ipd,
func ~6 min; wake ~15 min a corner. `.ci/run` in a clean clone with an empty HOME took 24 min
on 8 cores.

## Set-up

    make          # builds the sequencer netlist and the drawn cells, runs the main job
    make test     # the test command: pytest, signoff run on every configuration, the pending list

The main job runs the step bench at typical and prints VOUT at codes 64 and 192. `make test`
runs the tests of the measurement scripts, then `signoff run` whole on every configuration in
`signoff/`, then prints `signoff/pending`. It fails if pytest or any sign-off run fails, and
`.ci/run` calls it after installing what it needs. `signoff` is a required tool (the project's
sign-off). The last line of each `signoff run` decides: **only SIGNOFF PASS is signed off**, and
SIGNOFF OPEN means that every failure is on `signoff/pending`.

Other targets: `make opt` (operating points of the buffer and bias into `doc/buffer_op.md`),
`make rdac` and `make rdac-check` (the string netlist against its generator), `make clock` and
`make clock-check` (the benches' digital sources against theirs), `make layout` (the drawn
cells and the rule measure) and `make crossings` (the blocks' shortest benches at the
specification's crossings, outside CI, into `doc/crossings.md`).
