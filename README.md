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
off.** The linearity sweep and the macro transients (wake, iq, ipd, func) do not run through
yet; see the table and `signoff/pending`.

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

Every figure is from the schematic (no block is drawn yet), printed by `signoff sim
signoff/nutrad.toml BENCH --corner C` on 2026-12-25; none comes from an extracted layout or
the model. "-" means not run.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| inl (LSB) | <= 1 | - | - | - | linearity | pending: the DC sweep does not fit the budget |
| dnl (LSB, 30 samples) | <= 1 | - | | | linearity | pending |
| offset sigma (mV, 30 samples) | <= 6 | 2.42 | | | offset | met (nominal run 0.43 mV) |
| ugf_flat (%) | <= 20 | 14.1 | 15.0 | 22.9 | loop | fast missed, pending |
| pm (deg) | >= 55 | 68.6 | 71.1 | 66.9 | loop | met |
| settle (us) | <= 15 | 8.55 | 8.86 | 3.49 | step | met |
| wake (us) | <= 30 | - | - | - | wake | pending: macro transient stops |
| iq (uA) | <= 9 | - | | | iq | pending |
| ipd (nA) | <= 100 | | | - | ipd | pending |
| func_typ, func (LSB) | <= 1 | - | - | - | func | pending |
| handover_vbs (mV, project) | >= 0 | 55.4 | 32.8 | 81.3 | handover | met |
| model_inl, seq_*, flow_* | | | | | | not built, pending |

Loop gain at 10 Hz (loop bench): 39.7 dB at code 8 and 75.8 dB at code 255 (typ), short of the
72 dB planned at code 8: the output sink leaves saturation at 31 mV.

CPU time per bench and corner (one ngspice thread): gmb < 1 s, handover ~2 s, loop ~75 s,
step 27-42 s, offset ~15 s a sample. `.ci/run` in a clean clone with an empty HOME: 3 min 39 s on 8 cores, ending SIGNOFF OPEN.

## Set-up

    make          # builds the sequencer netlist, runs the main job: the DAC at typical
    make test     # the tests of the measurement scripts

The main job runs the function bench at typical and prints VOUT against code; it does not run
through yet (pending). `signoff` is a required tool (the project's sign-off); the README's test
command is `./test.sh` (pytest, then `signoff run` whole on every configuration in signoff/,
then the pending list), which `.ci/run` calls after installing what it needs. The last line of
`signoff run` decides: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means every failure is
on `signoff/pending`.
