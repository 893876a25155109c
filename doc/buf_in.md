# Buffer input stage

The input stage (`spice/buf_in.sp`) is the replica-biased bulk-driven rail-to-rail stage of
Haga, Morling and Kale ("A New Bulk-Driven Input Stage Design for Sub 1-Volt CMOS Op-Amps",
ISCAS 2006, Section II), built from two sg13_lv PMOS pairs. Near ground a gate-driven pair
works with each well tied to its source. Above mid-range a current switch hands that pair's
tail to a second pair driven at its wells. A replica holds the second pair's well-to-source
voltage at a fixed reverse value, so its sources follow the input and no well is forward
biased wherever the pair carries the signal. The drains of both pairs sum on the folding nodes F1 and F2 of the summing stage.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| INP | in | non-inverting input (the tap), also pair 2's first well |
| INN | in | inverting input (VOUT in unity gain), also pair 2's second well |
| F1, F2 | out | drain currents into the folding nodes |
| PB | bias | PMOS mirror gate from the bias block |
| VSW | bias | switch level, referred to VDD |
| EN | in | high = on |

## Pair 1 and the current switch

Pair 1 runs in weak inversion from a tail mirrored off PB. A PMOS switch on pair 1's common
source, with its gate at VSW, takes the tail as the input rises. It is sized to take half the
tail with the input at VSW, so the hand-over is centred there. Because VSW follows VDD, the
hand-over tracks the supply and pair 1 keeps its headroom at 1.08 V.

The tail must stay saturated with the whole tail in the switch, so that pair 2's feed is set by
a mirror ratio and not by the tail's headroom. At the first cut it sat in triode with only
about 0.13 V across it, and pair 2's gain moved with it. We now run the tail at a low current
density (weak inversion), so its saturation voltage is a few U_T at every corner.

## Pair 2 feed

The current that the switch takes goes into an NMOS diode, and NMOS mirrors copy it into a PMOS
diode (the feed node p2d), the replica's sink and the level shifter's sink. A PMOS mirror from
p2d feeds pair 2's common source. Its ratio is set so that pair 1's gm matches pair 2's gmb at
the mean gmb/gm of the kit's PMOS (the gmb bench measures it), with the replica's share counted
apart.

The mirrors are short and narrow on purpose. At the first cut the feed diode carried a large
gate area on a node fed by nanoamps, settled in tens of microseconds and left a slow tail on
steps and wakes. The feed must now follow the switch within a few hundred nanoseconds even at a
few percent of its current.

A keep-alive current of about 1 % of the tail flows from a PB mirror into the switch's diode.
Pair 2, its replica and the feed therefore never idle, and no node of the pair-2 branch is held
by leakage alone while pair 1 carries the signal.

## Pair 2 and the replica

Each pair-2 device sits in its own n-well, which is the input. The gates share one line (G2),
which may go down to VSS. The wells' capacitance to the substrate is carried as an estimated
`cparasitic` on each input until the layout is extracted.

The replica is a scaled copy of a pair-2 device at the same current density, on the pair-2
common source, with its gate and drain on G2. A level shifter of two PMOS devices at different
current densities holds the replica's well n U_T ln(ratio) above that source. The replica
therefore sets G2 so that a device with that reverse well bias carries its share, and since the
pair-2 devices sit on the same G2 and source, their sources settle that far below their wells.

## Power-down

A local EN inverter drives a minimum NMOS on pair 2's sources, G2, the replica's well and the
level shifter's node. These go to VSS, with the inputs near VSS too, so no junction of pair 2
is forward biased. A PMOS holds p2d at VDD, because otherwise pair 2's mirror copies the NMOS
mirror's leakage into pair 2, and a PMOS switch on enb stacks the feed's mirror: with S2 held at
VSS, the short MP1 alone would leak tens of nA at fast. Pair 1's sources and the folding nodes
are left to leakage. Pulling them down put the supply across pair 1's tail and the fold's
cascodes and more than doubled the power-down current at fast.

## Verification

The handover bench sweeps the input over 0.05 V to VDD - 0.05 V and prints pair 2's least
reverse well-to-source voltage where pair 2 carries current (project row, at least 0 mV) and
pair 1's least tail voltage. It also prints the least well-to-source voltage over the whole
range (vbs_all_min_mv), the junction current of a lone pair-2 device at that bias (ijunc_pa)
and the voltage in power-down (vbs_pd_mv). Below the hand-over the keep-alive share cannot
follow the input down, because G2 has no room under S2, so the wells are forward biased there
by up to about 0.17 V (3.4 pA at typ). The step_ho and wake benches find the code where the
hand-over starts at each corner and step and wake there. The
loop bench holds the unity-gain frequency flat across the hand-over. A planted fault swaps the
level shifter's two devices, so that the wells come out forward biased, and the handover row
must fail.
