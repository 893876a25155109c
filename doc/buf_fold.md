# Buffer summing stage

The summing stage (`spice/buf_fold.sp`) is an NMOS folded cascode with gain-boosted cascodes and
a cascoded PMOS current-mirror load, with a single-ended output O1. The drains of both input
pairs feed the folding nodes F1 and F2, which are the drains of the NMOS sinks and the sources of
the NMOS cascodes.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| F1 | in | output-side folding node, also the CC node of the compensation |
| F2 | in | diode-side folding node |
| O1 | out | drive of the output stage |
| NB | bias | NMOS mirror gate |
| EN | in | high = on, closes the power-down stacks |

## Why the cascodes are boosted

At 31 mV the output sink is in triode, and no output stage gains more than about 1.3 there
(its sink's conductance at V_DS near U_T against the output device's gm). The loop gain at the
low end must then come from the summing stage, which needs an output resistance at O1 of tens
of megaohms at fast.

A plain cascode cannot give it at the low end. Below the hand-over pair 2 idles in triode
(about 12 mV across each device at fast and code 8), so the two pair-2 devices join F1 and F2
through S2 with about 3 uS each. Together with the sinks this leaves the folding node about
0.4 MOhm, and the cascode's output resistance about 27 MOhm at fast, whatever the load. A
single-transistor booster on each cascode (MA, with its load MB) multiplies that by about 40.

## Sinks and boosters

The two sinks together carry more than pair 1's tail plus the whole pair-2 feed. With less,
the buffer has a second stable state: F1 and F2 near VDD, pair 1 without drain voltage, the
switch holding the tail and the surplus of the feed leaving through pair 2's forward-biased
source-well junctions, with VOUT near VDD. The step bench's step_start row keeps the case. The
sinks are long and wide because their mismatch refers to the input as offset.

Each booster holds its folding node at the Vgs of MA at 0.1 uA. MA has the sinks' length and
about their density, so F tracks the sinks' own Vgs across corners and the sinks keep about
5 U_T of drain voltage: F is 0.15, 0.21 and 0.27 V at fast, typ and slow. At fast that leaves
pair 1's drains about 0.09 V at 31 mV. No resistor enters F: at fast it is 151 mV with the
resistors at bcs or at wcs. Since F is held by the booster and not by a gate line, the summing
stage needs no cascode bias from the bias block.

The boosters are compensated by 0.3 pF at each cascode gate, which puts their unity-gain
frequency under the pole of F1 (1.2 pF of Miller capacitor hangs on F1). Without it the folding
node looked inductive above the booster's crossover and F1 rang near 4 MHz. The cascodes
themselves are small (2/1 um), for two reasons. At the top of the range their branch current
falls to about 0.35 uA at fast, and the inner loop of the output device, the Miller capacitor
and F1 then peaks near 6 MHz; with 8/4 um cascodes their gates followed F1 there through their
own gate capacitance, and the loop gain came back to within 1 dB of unity. And at the wake the
boosters charge the cascode gates with 0.1 uA: more capacitance there (0.45 pF) left them
unsettled at the clamp's release at slow, and code 8 overshot by 12.5 LSB.

F1 is on the output side and carries the compensation. The Miller capacitor of the output stage
enters at this low-impedance node (indirect compensation), so the loop's unity-gain frequency
stays gm/Cc even where the output device leaves saturation near a rail.

## Mirror load

The PMOS mirror is cascoded. O1 sits one output-device Vsg below VDD, 0.24 V at fast and 31 mV,
and the load and its cascode share that. Both are wide and in weak inversion, and the cascode
gate is set so that each gets about 0.12 V: pc sits below the diode MPD by 0.1 uA through
0.56 MOhm of rhigh. MPD's share of the load's drain voltage (n U_T times the log of its density
over the cascodes') grows with temperature, and the resistor's drop falls with it, so the load
keeps 0.12 to 0.13 V at the three corners. Where the two do not move together, fast
transistors at 85 C with the resistors at wcs, the load takes 0.14 V and leaves the cascode
0.10 V at 31 mV (an operating point at that crossing).

The mirror's error from the difference between O1 and its diode node is divided by the
cascode's gain. The loads' mismatch still refers to the input as offset, so they are matched
and large (40 um2 each). Their gate area also sets the mirror pole at ol, which must stay above
about four times the unity-gain frequency, or the common mode that both pairs carry in the
hand-over leaks into the loop gain. It is near 12 MHz at typ and 0.5 V (scratch AC run).

## Results

From one `signoff run` of signoff/nutrad.toml on these circuits, with buf_in and buf_out
extracted (loop, linearity, offset and wake benches):

| corner | loop gain at code 8 (31.25 mV) | at code 255 | least over 0.05 V to VDD - 0.05 V | ugf_flat | least pm | INL |
|---|---|---|---|---|---|---|
| typ | 58.2 dB | 92.8 dB | 64.9 dB | 9.7 % | 80.4 deg | 0.016 LSB |
| slow | 64.2 dB | 84.6 dB | 71.2 dB | 18.5 % | 81.9 deg | 0.005 LSB |
| fast | 41.6 dB | 91.0 dB | 50.2 dB | 11.7 % | 77.9 deg | 0.050 LSB |

The offset's sigma at code 192 over the 30 fixed-seed samples at typ is 3.92 mV. At fast
transistors, 1.32 V and 85 C with the resistors at wcs, INL is 0.067 LSB (signoff/crossing.toml).
The wake overshoots at code 8 by under 0.001 LSB at typ and fast and by 1.56 LSB at slow.

## Power-down

In power-down the output stage holds O1 at VDD. An NMOS switch on EN in series with each sink
cuts the path from O1 through the cascode and sink, and another stacks the bias mirror MNPC.
A PMOS on EN pulls pd, and through the resistor pc, to VDD, which turns off the cascodes and
the booster loads.
