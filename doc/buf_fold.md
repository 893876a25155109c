# Buffer summing stage

The summing stage (`spice/buf_fold.sp`) is an NMOS folded cascode with a PMOS current-mirror
load and a single-ended output O1. The drains of both input pairs feed the folding nodes F1 and
F2, which are the drains of the NMOS sinks and the sources of the NMOS cascodes.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| F1 | in | output-side folding node, also the CC node of the compensation |
| F2 | in | diode-side folding node |
| O1 | out | drive of the output stage |
| NB | bias | NMOS mirror gate |
| VCN | bias | NMOS cascode gate |
| EN | in | high = on, closes the sinks' stack switches |

## Sinks and cascodes

The two sinks together carry more than pair 1's tail plus the whole pair-2 feed. With less,
the buffer has a second stable state: F1 and F2 near VDD, pair 1 without drain voltage, the
switch holding the tail and the surplus of the feed leaving through pair 2's forward-biased
source-well junctions, with VOUT near VDD. The step bench at slow found it from its operating
point with sinks of 0.8 uA each, and its step_start row keeps the case. They are large and in moderate inversion because their
mismatch refers to the input as offset in pair 2's range.

The cascode gate line VCN is a low-voltage cascode bias (Prodanov and Green, "Design Techniques
and Paradigms Toward Design of Low-Voltage CMOS Analog Circuits", Section II). It is the Vgs of a
diode at the cascodes' own length and density plus a resistor drop, so the sinks keep a fixed
drain voltage whatever their threshold. The cascodes are long, so that little DIBL keeps F1 and
F2 equal although O1 and the mirror's diode node differ.

F1 is on the output side and carries the compensation. The Miller capacitor of the output stage
enters at this low-impedance node (indirect compensation), so the loop's unity-gain frequency
stays gm/Cc even where the output device leaves saturation near a rail.

## Mirror load

The PMOS mirror is not cascoded. O1 sits one output-device Vsg below VDD, only about 0.21 V at
the fast corner, which leaves no room for a cascode; a cascoded load went into triode there.
The mirror's error from the difference between O1 and its diode node refers to the input as
offset, so the loads are matched and part of the offset budget.

## Power-down

In power-down the output stage holds O1 at VDD, and the cascode and sink under it then leak.
An NMOS switch on EN in series with each sink cuts that path. It is wide enough that its drop in
operation is a fraction of a millivolt.
