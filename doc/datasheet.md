# Nutrad datasheet

Nutrad is a hard 8-bit voltage-output DAC macro for IHP SG13G2. It sets VOUT to code x VREF / 256
from a 1.0 V reference through a resistor string and a rail-to-rail unity-gain buffer, runs from
1.08 V to 1.32 V over -20 C to 85 C, and has a power-down pin and a counted wake-up. This first
edition gives the pins, the modes and the power-up rule. Its electrical tables follow once the
corners are signed off.

## Pins

| pin | kind | level | function |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | analog supply (string drivers, buffer, bias) |
| DVDD | supply | equal to VDD | wake-up sequencer, kept apart so that the analog current can be measured alone |
| VSS | ground | 0 V | ground and substrate |
| VREF | analog input | 1.0 V | top of the string, cut off in power-down |
| IBIAS | analog input | 200 nA into the pin | bias current, sunk by an NMOS diode |
| D[7:0] | digital input | DVDD levels | code (D0 is the LSB), static CMOS, not latched |
| PD | digital input | DVDD levels | power-down (high = off) and the sequencer's only reset. PD must be held high while VDD, DVDD, VREF and IBIAS rise, and may fall only once all of them are valid. |
| CLK | digital input | DVDD levels, 1 MHz | sequencer clock |
| VOUT | analog output | 0 V to VDD | buffered output into 5 pF and 1 MOhm, softly grounded in power-down |
| READY | digital output | DVDD levels | high once the wake-up is done |

There is no power-on reset. A supply rise with PD low leaves the sequencer, and so EN, CLAMP and
READY, in an undefined state.

## Modes

The sequencer takes the macro from power-down to a valid output in four states. EN enables the
bias network and the string, and CLAMP holds VOUT softly at ground with the output stage off.

| mode | entered by | EN | CLAMP | READY | string | VOUT |
|---|---|---|---|---|---|---|
| OFF | PD high, asynchronously, from any mode | 0 | 1 | 0 | cut from VREF | softly grounded |
| BIAS | PD low, at the second rising CLK edge | 1 | 1 | 0 | on | held at ground, output stage off |
| SETTLE | 6 CLK cycles in BIAS | 1 | 0 | 0 | on | rises to the code's value |
| ON | 20 CLK cycles in SETTLE | 1 | 0 | 1 | on | valid |

At 1 MHz READY rises 27 us to 28 us after PD falls. Once READY is high, a later code change
settles with READY held high, because the sequencer does not watch D[7:0].
