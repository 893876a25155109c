# Bias network

The bias block (`spice/bias.sp`) sinks the bench current (200 nA into IBIAS) in an NMOS diode and
mirrors it to every line of the buffer. Every line is a mirror of the bench current, so the
block is not self-biased and needs no start-up circuit. It also holds the power-down switches,
the logic that makes OFF, and the soft output clamp.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| IBIAS | in | bench current, into the NMOS diode |
| EN | in | high = on (from the sequencer) |
| CLAMP | in | holds VOUT at ground and the output stage off (from the sequencer) |
| VOUT | in/out | buffer output, pulled to VSS by the clamp |
| OFF, OFFB | out | output stage off, and its complement |
| NB | out | NMOS mirror gate (the diode node itself) |
| PB | out | PMOS mirror gate, pair 1's tail |
| VSW | out | current switch level |

## Lines

- NB is the diode node on IBIAS. The NMOS mirrors of the summing stage, the output sink and the
  PMOS line share its length, so their ratios hold across corners.
- PB comes from a PMOS diode at the same density as pair 1's tail, which copies it.
- VSW is VDD less the Vsg of a dense PMOS diode with the switch's length. The switch then leaves
  pair 1's tail a source-drain voltage of n U_T times the log of the density ratio once it has
  taken the tail, and that holds the tail saturated at every temperature. Because VSW follows
  VDD, pair 1's tail keeps its headroom at the low supply.
- The summing stage takes no cascode line: its boosters hold the folding nodes at an NMOS Vgs
  of their own, which follows the transistors and not the resistors' corner.

## Logic and clamp

The block's logic runs on VDD: enb is not EN, and OFF is not EN or CLAMP, with OFFB its
complement. OFF darkens the output stage. CLAMP pulls VOUT to VSS through a long NMOS of about
100 kOhm, a soft ground, so that a fault on VOUT draws microamperes, not milliamperes.

## Power-down

With EN low, NB goes to VSS and PB and VSW to VDD, so no current flows in the block's own
branches; a bench current left on flows from IBIAS to VSS. An NMOS switch on EN in series with
each NMOS mirror that faces VDD in power-down cuts its leakage. The logic and the power-down
switches use minimum NMOS because the kit's lv NMOS leaks more as its length grows.
