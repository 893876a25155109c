# Resistor DAC

The rdac block turns the code into a tap voltage. A PMOS cut switch connects VREF to the top of a
string of 256 rhigh units whose bottom is at VSS, so tap k sits k units above VSS and
VTAP = code x VREF / 256 ideally. A binary tree of 510 transmission gates in 8 levels selects
the tap. Level 0, next to the string, is decoded by D0, and level 7, at the output, by D7.

The netlist is regular, so `spice/gen_rdac.py` types it out and the reason for each size is
written beside the device in both. `make rdac` writes `spice/rdac.sp`, and `make rdac-check`
fails when the committed netlist differs from a fresh generation.

## Ports

| port | direction | function |
|---|---|---|
| VREF | in | reference, 1.0 V |
| VSS | supply | ground and substrate |
| VDD | supply | supply of the cut switch's inverter and the code drivers |
| EN | in | high = on |
| D0 to D7 | in | code at VDD levels, D0 the LSB |
| VTAP | out | selected tap, into the buffer's input |

## String

The string takes about 1 uA from the 1.0 V reference. We made the unit wider than the plan's
1 um because the unit's spread in the kit's mismatch model falls as the square root of its area.
The rhigh_mm bench measures the spread of the unit and of two alternatives.

## Tap tree

Every gate of the tree is alike. The NMOS bulks are at VSS and the PMOS wells on the string top,
not on VDD. In power-down the string top is at VSS, so the PMOS junctions sit at zero bias
instead of leaking from VDD. In operation the well is at or above every tree node, with less
body effect and less junction leakage into the string than at VDD.

The gate length is a trade between two errors. The conducting gates (255 of them) inject gate
tunnelling current into the string where their channels sit, which bends the taps at the fast
corner and grows with the gate area. A shorter gate raises the path resistance back into VTAP,
which sets the tree's settling at the slow corner, because the kit's lv NMOS threshold rises as
its length shrinks. For the same reason a longer NMOS leaks more.

## Code drivers

Each bit has two NOR2 gates on VDD, one for the complement line and one for the true line, both
gated by EN. In power-down every gate line is then low and every tree NMOS is off. Plain
inverters would hold half the tree's NMOS gates high in power-down, each drawing gate tunnelling
current.

In power-down with a data bit high, both series PMOS of that bit's complement NOR are off and
the node between them is held by leakage alone. The macro's operating point at slow failed from
this, so a small NMOS on the inverted EN holds each such node at VSS. It is off in operation.

## Power-down

EN low opens the cut switch, so the string carries no current, and drives every tree line low.
VTAP is then left at high impedance and drifts to VSS. The cut switch's length is set by its
leakage at fast, hot and low supply, where its gate-source voltage in power-down is only
VREF - VDD.
