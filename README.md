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

**State: every analog block and the sequencer built, the buffer core drawn; not yet signed
off.** The whole DAC with its sequencer wakes and converts within 0.6 LSB at every corner, and
every locked row that is built is met at typ, slow and fast. The real-number model, the
sequencer's own benches and flow, and two planted faults are not built yet, and one project
row is missed at slow; see the table and `signoff/pending`.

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
`signoff/nutrad.toml` simulates both extracted (`parasitics = "c"`) in every row; rdac, bias,
buf_fold and the sequencer are schematics. The extraction gives no n-well junction, so the
junction of the drawn input wells (42 and 62 fF) stands in the parent `spice/buffer.sp`.

| cell | area | DRC | LVS | input n-wells |
|---|---|---|---|---|
| buf_in | 2799 um2 | 0 errors | match | INP 154 um2: 30.7 fF of extracted wiring plus 42 fF of junction (estimate); INN 214 um2: 39.2 fF plus 62 fF |
| buf_out | 3688 um2 | 0 errors | match | |

Areas from the CI run below; the well figures from the drawn wells of the same layout scripts
(`make layout` prints them) and one extraction by signoff (doc/layout.md).

## Results

Every figure is from `.ci/run` on a clean clone on 2026-12-25 (`signoff run` whole, its
spec/values.csv), with buf_in and buf_out extracted and the other blocks as schematics. None
comes from the model, which is not built. DNL and offset are over 30 fixed-seed mismatch
samples at typ.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| inl (LSB) | <= 1 | 0.147 | 0.123 | 0.532 | linearity | met |
| dnl (LSB, worst of 30 samples) | <= 1 | 0.054 | | | linearity | met |
| offset sigma (mV, 30 samples) | <= 6 | 3.70 | | | offset | met |
| ugf_flat (%) | <= 20 | 6.6 | 18.3 | 11.1 | loop | met (10 % stretch met at typ) |
| pm (deg) | >= 55 | 77.4 | 78.3 | 78.6 | loop | met |
| settle (us) | <= 15 | 6.10 | 6.27 | 3.33 | step | met (6 us stretch missed at typ and slow) |
| wake (us) | <= 30 | 27.5 | 27.5 | 27.5 | wake | met |
| iq (uA, worst of codes 8, 128, 255) | <= 9 | 7.90 | | | iq | met |
| ipd (nA) | <= 100 | | | 61.1 | ipd | met |
| func_typ (LSB) | <= 1 | 0.142 | | | func | met |
| func (LSB) | <= 1 | 0.142 | 0.273 | 0.567 | func | met |
| model_inl, seq_*, flow_* | | | | | | not built, pending |
| handover_vbs (mV, project) | >= 0 | 79.6 | 47.6 | 122.7 | handover | met |
| wake_ready_err (LSB, project) | <= 0.5 | 0.177 | 0.084 | 0.019 | wake | met |
| step_ho_settle (us, project) | <= 15 | 3.62 | 3.69 | 3.94 | step_ho | met |
| step_start (mV, project) | 490 to 510 | 498.6 | 498.7 | 498.3 | step | met |
| lincheck_top (LSB, project) | <= 0.05 | 0.026 | 0.263 | 0.021 | lincheck | missed at slow, pending |
| seq_ready (us, project, gate netlist) | 27 to 28 | 27.50 | 27.50 | 27.50 | seqcheck | met (seq_enable, seq_clamp, seq_off met too) |

Wake overshoot (stretch, project): 1.29, 3.43 and 0.30 LSB (typ, slow, fast), at the code where
the hand-over starts. Below the hand-over pair 2's wells are forward biased by up to 152, 196 and
109 mV (typ, slow, fast), a junction current of 2.4 pA, 0.02 pA and 235 pA for a lone pair-2
device at that bias (handover bench). The buffer's and bias's operating points at typical are
in doc/buffer_op.md (`make opt`).

CPU time per run (one ngspice thread, wall time of an earlier whole run on a loaded machine): gmb and handover
a few s; step about 1.5 min; loop about 5 min; linearity about 1.5 min a corner or sample;
offset about 15 s a sample; lincheck and seqcheck about 4 min; iq, ipd, func and each wake code
about 15 min. `.ci/run` took 37 min on 8 cores, with other simulations running at low priority
beside it, against the 30 min that CI aims at; the four macro transients set the length.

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
