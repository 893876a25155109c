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

**State: first cut of every analog block and the sequencer, on schematics, not yet signed
off.** The whole DAC with its sequencer converts within 0.05 LSB at typical (func_typ met); the
macro transients do not yet run through at every corner; see the table and `signoff/pending`.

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
`rtl/nutrad_seq.sv`, `benches/` (plain ngspice decks), `post/` (measurement scripts),
`signoff/` (configuration, locked limits, pending list), `docs/`.

## Pins

| pin | kind | function |
|---|---|---|
| VDD | supply, 1.08-1.32 V | analog supply |
| DVDD | supply, = VDD | wake-up sequencer |
| VSS | ground | ground and substrate |
| VREF | analog in, 1.0 V | top of the string; cut off in power-down |
| IBIAS | analog in, 200 nA into the pin | bench bias current |
| D[7:0] | digital in | code |
| PD | digital in | power-down (high = off) and the sequencer's only reset |
| CLK | digital in, 1 MHz | sequencer clock |
| VOUT | analog out | buffered output, softly grounded in power-down |
| READY | digital out | high once the wake-up is done |

**Power-up rule:** PD must be held high while VDD, DVDD, VREF and IBIAS rise, and may fall
only once all are valid. PD is the sequencer's only reset; there is no power-on reset, so a
supply rise with PD low leaves EN, CLAMP and READY undefined (a power-on reset is on the
pending list).

## Results

Every figure is from the schematic (no block is drawn yet), from `signoff run
signoff/nutrad.toml` in `.ci/run` on a clean clone on 2026-12-25 (spec/values.csv); none comes
from an extracted layout or the model. "-" means no figure (the run does not go through).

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
31 mV. The buffer's and bias's operating points at typical are in docs/buffer_op.md (`make opt`).

CPU time per run (one ngspice thread): gmb, handover a few s; step 30-45 s; loop ~75 s;
linearity ~1 min (each of 30 samples too); offset ~15 s a sample; lincheck ~5 min; iq, ipd,
func ~6 min; wake ~15 min a corner. `.ci/run` in a clean clone with an empty HOME took 24 min
on 8 cores.

## Set-up

    make          # builds the sequencer netlist, runs the main job: the DAC at typical
    make test     # the tests of the measurement scripts
    make crossings  # the blocks' shortest benches at the crossings -> doc/crossings.md (outside CI)

The main job runs the step bench at typical and prints VOUT at codes 64 and 192. `signoff` is a required tool (the project's sign-off); the README's test
command is `./test.sh` (pytest, then `signoff run` whole on every configuration in signoff/,
then the pending list), which `.ci/run` calls after installing what it needs. The last line of
`signoff run` decides: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means every failure is
on `signoff/pending`.
