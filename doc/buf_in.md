# Buffer input stage

The input stage (`spice/buf_in.sp`) is the replica-biased bulk-driven rail-to-rail stage of
Haga, Morling and Kale ("A New Bulk-Driven Input Stage Design for Sub 1-Volt CMOS Op-Amps",
ISCAS 2006, Section II), built from two sg13_lv PMOS pairs. Near ground a gate-driven pair
works with each well tied to its source. Above mid-range a current switch hands that pair's
tail to a second pair driven at its wells. A replica sets the second pair's gate line so that
its wells stay reverse biased with respect to its sources wherever the pair carries the signal.
The drains of both pairs sum on the folding nodes F1 and F2 of the summing stage.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| INP | in | non-inverting input (the tap), also pair 2's first well |
| INN | in | inverting input (VOUT in unity gain), also pair 2's second well |
| F1, F2 | out | drain currents into the folding nodes |
| PB | bias | PMOS mirror gate from the bias block |
| NB | bias | NMOS mirror gate from the bias block |
| VSW | bias | switch level, referred to VDD |
| EN | in | high = on |
| OFF, OFFB | in | high (OFFB low) while the clamp holds VOUT, and in power-down |

## Pair 1 and the current switch

Pair 1 runs in weak inversion from a tail mirrored off PB. A PMOS switch on pair 1's common
source, with its gate at VSW, takes the tail as the input rises. It is sized to take half the
tail with the input at VSW, so the hand-over is centred there. Because VSW follows VDD, the
hand-over tracks the supply and pair 1 keeps its headroom at 1.08 V.

The tail must stay saturated with the whole tail in the switch, so that pair 2's feed is set by
a mirror ratio and not by the tail's headroom. We run the tail at a low current density (weak
inversion), so its saturation voltage is a few U_T at every corner.

## Pair 2 feed

The current that the switch takes goes into an NMOS diode (swd), and an NMOS mirror copies half
of it into a PMOS diode (p2d). A PMOS mirror from p2d feeds pair 2's common source S2. Its ratio
is set so that pair 1's gm matches pair 2's gmb (the gmb bench measures gmb/gm), and it was
trimmed on the loop bench at three corners.

A keep-alive of about 0.5 % of PB's current flows into swd, so the feed never stops and no
node of it is held by leakage. The keep-alive device is long (0.5/32 um) because a narrow
short one ran from 0.6 % at slow to 2.2 % at fast. A small NB sink on S2 takes about half of
the feed's floor, so the idle pair, whose wells are forward biased below the hand-over,
carries less.

## Pair 2 and its gate line

Each pair-2 device sits in its own n-well, which is the input. The gates share one line (G2),
about 200 um2 of gate, most of it coupled to the wells.

G2 is set from the input and not from S2:

- An NMOS follower (MCF, MCD, with a PMOS mirror) copies INP onto WR at a constant current. Its
  only load on the tap is a gate.
- A level shifter of two PMOS devices at different densities (MB, MA) puts the replica's
  source sr one V_REV (0.1 V at typical) below WR. MA's well is WR, not its own source, so
  that its gate does not follow sr when the bias lines come up.
- The replica MR, with its well on WR and its source on sr, carries a constant current at pair
  2's density at full feed. Its gate g2r is therefore where a pair-2 device with that reverse
  well bias would need its gate.
- A follower with its own 130 nA tail (MGA to MGD) drives G2 from g2r. Its 7:4 mirror sets G2
  a few tens of mV below g2r, which adds to V_REV.

At full feed pair 2 runs at the replica's density and its well-to-source voltage is about
V_REV plus the follower's offset: 90, 130 and 190 mV (slow, typical, fast). Below full feed
pair 2 needs less Vsg at the same G2, so its sources sit lower and its wells are further
reverse biased. Near ground the shifter runs out of room (x reaches VSS), and a second input of
the well copy (MCG) holds WR at a floor fl, a PMOS diode like MA with its gate at VSS, so that
the replica's own well is never forward biased and G2 goes down to about 20 mV. Below the
hand-over G2 is then at that floor, and the idle pair's wells are forward biased by up to
0.22 V at slow (handover bench, vbs_all_min_mv), a junction current of 0.03 pA for one pair-2
device.

Every node of this chain runs at a constant current, so G2 follows the input within about
0.3 us at any switch current. Because G2 tracks INP, pair 2's gate-to-well capacitance on the
tap is bootstrapped. When the switch takes the tail, pair 2's density changes and S2 moves,
but G2 does not. A G2 derived from S2 through a replica on the switch's own current would be
corrected only through the body effect, with a time constant of tens of microseconds at the
start of the hand-over, and its fall would draw the tap low through the gate-to-well
capacitance (design failures, Buffer).

## Power-down and wake-up

A local EN inverter drives minimum NMOS switches that hold every node of the pair-2 branch at
a rail in power-down, with the inputs near VSS too, so no junction of pair 2 is forward biased.
The feed's PMOS mirror is stacked on a switch (MFS) and its diode is held at VSS, so that when
EN rises p2d charges through its own diode instead of being discharged by the keep-alive. The
well copy's PMOS mirror is stacked on a switch (MCW) too, with its nodes held at VSS. Either
switch then has the supply across it, and both are long enough to leak about 1 nA at fast; the
copy's NMOS inputs, left with the supply across them, leaked 15 nA each.

While the clamp holds VOUT at VSS (OFF high), S2 stays held, since pair 2 would otherwise run
with its INN well forward biased, and a start-up current of about five times the keep-alive
(MTB, on OFFB) brings swd and p2d close to their level at the hand-over code. The well copy,
the replica and the G2 follower run from EN on, so G2 is at its final value when the clamp
releases. Pair 1's sources and the folding nodes are left to leakage in power-down. Pulling
them down put the supply across pair 1's tail and the fold's cascodes and more than doubled the
power-down current at fast.

## Verification

The handover bench sweeps the input over 0.05 V to VDD - 0.05 V and prints pair 2's least
reverse well-to-source voltage where pair 2 carries current (project row, at least 0 mV) and
pair 1's least tail voltage. It also prints the least well-to-source voltage over the whole
range (vbs_all_min_mv), the junction current of a lone pair-2 device at that bias (ijunc_pa)
and the voltage in power-down (vbs_pd_mv). The step_ho and wake benches find the code where the
hand-over starts at each corner and step and wake there. The wake record at that code runs
100 us, so that the value it settles to, and not a slow tail, is the one that the wake time is
judged against (project row wake_ho). The lincheck bench compares the connected top with the
lone buffer 27 us after each code step. The loop bench holds the
unity-gain frequency flat across the hand-over. A planted fault swaps the level shifter's two
devices, so that the replica's source sits above its well and pair 2's wells come out forward
biased, and the handover row must fail.
