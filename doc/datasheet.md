# Nutrad datasheet

Nutrad is a hard 8-bit voltage-output DAC macro for IHP SG13G2. It sets VOUT to code x VREF / 256
from a 1.0 V reference through a 256-unit rhigh string, a transmission-gate tap tree and a
rail-to-rail unity-gain buffer, runs from 1.08 V to 1.32 V over -20 C to 85 C, and has a
power-down pin and a counted wake-up. The buffer's input stage is a replica-biased bulk-driven
pair, which keeps the loop's unity-gain frequency within 20 % from 0.05 V to VDD - 0.05 V with
no rail-to-rail complementary pair. It is meant to set the references of the LDOs and bucks of a
PMIC from a bench-supplied 1.0 V.

Every figure below names its run and says whether it comes from transistors (buf_in and buf_out
from their extracted layouts with capacitance, the string, tree, fold and bias as schematics,
the sequencer as its gate netlist) or from the real-number model. "The CI run" is `.ci/run` on a
clean clone of commit c57e8c8 on 2026-12-27 (`signoff run` on every configuration). Corners:
typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and capacitors wcs) and fast (ff,
1.32 V, 85 C, bcs), each with VREF = 1.0 V, IBIAS = 200 nA and a 1 MHz clock. The load is 5 pF
and 1 MOhm throughout, and nothing is trimmed.

## Pins

| pin | kind | level | function |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | analog supply (string drivers, buffer, bias) |
| DVDD | supply | equal to VDD | wake-up sequencer, kept apart so that the analog current can be measured alone |
| VSS | ground | 0 V | ground and substrate |
| VREF | analog input | 1.0 V | top of the string, cut off in power-down |
| IBIAS | analog input | 200 nA into the pin | bias current, sunk by an NMOS diode; in power-down the pin is held at VSS and sinks the whole bench current, which ipd leaves out, so the source is switched off with PD |
| D[7:0] | digital input | DVDD levels | code (D0 is the LSB), static CMOS, not latched |
| PD | digital input | DVDD levels | power-down (high = off) and the sequencer's only reset (see Power-up) |
| CLK | digital input | DVDD levels, 1 MHz | sequencer clock |
| VOUT | analog output | 0 V to VDD | buffered output into 5 pF and 1 MOhm, softly grounded in power-down |
| READY | digital output | DVDD levels | high once the wake-up is done |

## Modes

The sequencer takes the macro from power-down to a valid output in four states. EN enables the
bias network and the string, and CLAMP holds VOUT softly at ground with the output stage off.

| mode | entered by | EN | CLAMP | READY | string | VOUT |
|---|---|---|---|---|---|---|
| OFF | PD high, asynchronously, from any mode | 0 | 1 | 0 | cut from VREF | softly grounded |
| BIAS | PD low, at the second rising CLK edge | 1 | 1 | 0 | on | held at ground, output stage off |
| SETTLE | 8 CLK cycles in BIAS | 1 | 0 | 0 | on | rises to the code's value |
| ON | 18 CLK cycles in SETTLE | 1 | 0 | 1 | on | valid |

At 1 MHz READY rises 27 us to 28 us after PD falls. Once READY is high, a later code change
settles with READY held high, because the sequencer does not watch D[7:0].

## Power-up

There is no power-on reset. PD must be held high while VDD, DVDD, VREF and IBIAS rise, and may
fall only once all of them are valid. A supply rise with PD low leaves the sequencer, and so EN,
CLAMP and READY, in an undefined state.

## Sequencer timing

The sequencer counts CLK edges and does not watch VOUT. The times below run from PD's edge, in
us unless marked, at 1 MHz, measured on the sequencer's gate netlist in ngspice (seqcheck bench,
the CI run).

| interval | limit | typ | slow | fast |
|---|---|---|---|---|
| PD falls to EN rises (two-flop synchroniser) | 1 to 2 us | 1.501 | 1.502 | 1.501 |
| PD falls to CLAMP falls (synchroniser plus N_BIAS = 8 periods) | 9 to 10 us | 9.501 | 9.502 | 9.501 |
| PD falls to READY rises (plus N_SETTLE = 18 periods) | 27 to 28 us | 27.50 | 27.50 | 27.50 |
| PD rises to OFF, with no clock edge | at most 10 ns | 1.49 ns | 2.70 ns | 0.97 ns |

PD may be asserted at any time, for any length. A pulse shorter than a clock period still sends
the macro to OFF and starts a full wake-up (seq bench). The block goes through the stock
OpenROAD flow on its own with no routing violation, and its worst slack with a 5 % derate is
98.6 ns (setup) and 0.199 ns (hold) over the flow's slow and fast Liberty corners
(doc/seq.md).

## Electrical characteristics

All rows come from the CI run. "Transistors" means buf_in and buf_out from their extracted
layouts and the other blocks as schematics, with the sequencer as its gate netlist where the
bench holds it. DNL and offset are over 30 fixed-seed mismatch samples at typ. A row marked
stretch gates nothing; a project row is the project's own.

| row | quantity | limit | typ | slow | fast | source, bench |
|---|---|---|---|---|---|---|
| inl | INL, endpoint fit over codes 8 to 255 | <= 1 LSB | 0.016 | 0.005 | 0.050 | transistors, linearity |
| dnl | DNL, worst code of the worst sample | <= 1 LSB | 0.076 | | | transistors, linearity |
| offset | output offset at code 192, sigma | <= 6 mV | 3.92 | | | transistors, offset |
| ugf_flat | UGF, largest deviation from its value at 0.5 V over 0.05 V to VDD - 0.05 V | <= 20 % | 9.7 | 18.5 | 11.7 | transistors, loop |
| ugf_flat_stretch | the same within 10 % at typ (stretch) | <= 10 % | 9.7 | | | transistors, loop |
| pm | phase margin, least over the same range | >= 55 deg | 80.4 | 81.9 | 77.9 | transistors, loop |
| settle | code step 64 to 192, settled to 0.5 LSB | <= 15 us | 4.07 | 4.08 | 3.25 | transistors, step |
| settle_stretch | the same within 6 us (stretch) | <= 6 us | 4.07 | 4.08 | 3.25 | transistors, step |
| wake | PD falls to VOUT within 0.5 LSB with READY high | <= 30 us | 27.5 | 27.5 | 27.5 | transistors, wake |
| iq | current from VDD and VREF, worst of codes 8, 128, 255 | <= 9 uA | 7.52 | | | transistors, iq |
| ipd | analog power-down current from VDD and VREF, without the bench current | <= 100 nA | | | 31.5 | transistors, ipd |
| func_typ, func | whole DAC wakes and converts codes 8, 64, 128, 192, 255, worst error from the endpoint line | <= 1 LSB | 0.164 | 0.227 | 0.164 | transistors, func |
| model_inl | model INL against transistor INL, worst code 8 to 255 | <= 0.3 LSB | 0.024 | | | model and transistors, model |
| seq_bench | failed checks of the sequencer's self-checking bench | 0 | 0 | | | RTL and model in Icarus, seq |
| seq_reset | sequencer output bits unknown after PD | 0 | 0 | | | RTL and gate netlist in Icarus, seq |
| flow_setup | worst setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 98.6 | | | routed block, flow |
| flow_hold | worst hold slack, the same | >= 0 ns | 0.199 | | | routed block, flow |
| flow_drc | detailed-routing violations | 0 | 0 | | | routed block, flow |
| seq_enable (project) | PD falls to EN rises | 1 to 2 us | 1.501 | 1.502 | 1.501 | gate netlist, seqcheck |
| seq_clamp (project) | PD falls to CLAMP falls | 9 to 10 us | 9.501 | 9.502 | 9.501 | gate netlist, seqcheck |
| seq_ready (project) | PD falls to READY rises | 27 to 28 us | 27.50 | 27.50 | 27.50 | gate netlist, seqcheck |
| seq_off (project) | PD rises to OFF, no clock edge | <= 10 ns | 1.49 | 2.70 | 0.97 | gate netlist, seqcheck |
| lincheck_top (project) | linearity bench's composition against the connected top, codes 8, 64, 128, 192, 255 | <= 0.05 LSB | 0.002 | 0.004 | 0.013 | transistors, lincheck |
| step_ho_settle (project) | code step from 64 to the start of the buffer's hand-over, settled to 0.5 LSB | <= 15 us | 3.30 | 2.26 | 3.89 | transistors, step_ho |
| handover_vbs (project) | pair 2's least reverse well-source bias where it carries over about 5 % of the tail | >= 0 mV | 131.6 | 90.8 | 188.7 | transistors, handover |
| step_start (project) | the 64 to 192 step's height | 490 to 510 mV | 499.7 | 499.7 | 499.4 | transistors, step |
| wake_ready_err (project) | VOUT's error from final when READY rises, codes 255, 8 and the hand-over code | <= 0.5 LSB | 0.0001 | 0.0001 | 0.0001 | transistors, wake |
| wake_ho (project) | wake-up at the hand-over code (178, 131 and 231), judged against the value that its 100 us record settles to | <= 30 us | 27.5 | 27.5 | 27.5 | transistors, wake |
| wake_overshoot (project, stretch) | VOUT's overshoot during wake-up, codes 255, 8 and the hand-over code | <= 0.5 LSB | 0.0004 | 0.165 | 0.0002 | transistors, wake |
| inwell_vbs (buf_in) | pair 2's least reverse well-source bias, extracted buf_in in the buffer | >= 0 mV | 131.6 | 90.8 | 188.7 | transistors, inwell (signoff/buf_in.toml) |
| outswing_cc (buf_out) | Miller capacitance with its wiring, extracted | 1.0 to 1.4 pF | 1.21 | 1.33 | 1.09 | extracted buf_out, outswing (signoff/buf_out.toml) |
| inl_fast_res_wcs (crossing) | INL as the inl row, at ff, 1.32 V, 85 C with the resistors at wcs | <= 1 LSB | | | 0.067 | transistors, linearity (signoff/crossing.toml) |

No figure misses its limit; a missed one would be in bold. The wake overshoot's worst, 0.165 LSB
at slow, is at the hand-over code; codes 8 and 255 overshoot by under 0.001 LSB at every corner.
The extraction gives no n-well junction, so the input wells' junction is an estimate carried in
the schematic (a 'tool:' row in `signoff/pending`).

## Curves

Drawn by `make plots` (doc/plots.md), from transistor runs with buf_in and buf_out extracted,
sources at commit c57e8c8 (the circuits of the CI run).

![INL and DNL against code](inl_dnl.png)

![UGF and phase margin across the input range](loop_ugf_pm.png)

![Code step from 64 to 192](step.png)

![Wake-up at codes 255 and 8](wake.png)

![Supply current through the modes](wake_current.png)

![Output noise density at code 128](noise.png)

Current per mode at typ, from the wake record at code 255 (VDD and VREF together): OFF 1.86 nA
(before EN's edge; doc/plots.md), BIAS 3.10 uA, SETTLE 7.58 uA, ON 7.52 uA; at code 8 the buffer
draws less, 5.25 uA in ON.

## Noise

The output noise at code 128, typ, is an estimate from ngspice's small-signal `.noise` at the
operating point (noise bench, `make plots`). ngspice has no periodic noise analysis, so nothing
of the clock or of large-signal behaviour is in it.

| figure | value |
|---|---|
| output density at 1 kHz | 1299 nV/rtHz |
| output density at 100 kHz | 391 nV/rtHz |
| output, integrated 10 Hz to 1 MHz | 331 uV rms (0.085 LSB) |

## Model

`model/nutrad_model.sv` is a real-number SystemVerilog model for chip simulation (doc/model.md).
Its tables and constants come from block runs of the transistors at the corner of the run that
makes its parameter file, and it runs the sequencer's own RTL. At typ, in the CI run's model
bench, it matches the transistors' INL within 0.024 LSB (code 149) at every code from 8 to 255.

| model figure (typ, the CI run) | value |
|---|---|
| INL, DNL | 0.016, 0.017 LSB (transistors 0.017, 0.021 LSB) |
| 64 to 192 step, settled to 0.5 LSB | 3.49 us (transistors 4.07 us in the step bench) |
| wake-up at code 255 | 27.5 us (READY sets it) |
| current in ON, in OFF | 7.52 uA, 1.97 nA |

## Drawn core

buf_in and buf_out are drawn from the kit's PCells by KLayout scripts (doc/layout.md), with zero
DRC errors and an LVS match in the CI run. buf_in takes 8763 um2 and buf_out 3339 um2. The
extraction gives no n-well junction, so the input wells' junction (42 and 62 fF) is carried in
`spice/buffer.sp` as an estimate.

![buf_in](buf_in_layout.png)

![buf_out](buf_out_layout.png)

The sequencer, routed and filled by the stock flow (97.5 um x 97.5 um with the stock power
ring):

![Routed sequencer](seq_layout.png)
