# Nutrad -- design failures met

Each: symptom, cause, fix. Runs on the schematic, `signoff sim` at one corner.

## Buffer
- **Folding nodes at 0.9 V at slow.** Symptom: handover at slow, F1/F2 near VDD, output offset
  hundreds of mV. Cause: VCN came from a starved NMOS diode of L = 20 um while the cascodes had
  L = 2 um; across corners their thresholds differ, and at ss, -20 C VCN fell below the
  cascodes' Vgs. Fix: VCN = Vgs of a diode with the cascodes' own L and density plus an rhigh
  drop (0.1 uA x 1.4 MOhm).
- **PMOS cascode load in triode at fast.** Symptom: 13 mV spread of the offset over the range at
  fast. Cause: O1 sits at VDD - Vsg(output device), only ~0.21 V below VDD at ff, 85 C, no room
  for a cascode and its load. Fix: plain PMOS mirror with L = 8 um loads (no VCP line).
- **Offset rising near 0.05 V at fast.** Cause: pair 1's drains (F ~0.17 V) left too little
  V_SD below S1 = VIN + Vsg1 ~0.23 V. Fix: pair 1 narrowed to W/L = 10/2 (denser, higher Vsg)
  and F lowered to ~0.14 V.
- **UGF up 21 % at 0.05 V.** Symptom: loop, typ and slow. Cause: the CC node (F1, source of the
  output-side cascode) is not low enough in impedance: the Cc current and O1's swing, large
  where the output sink leaves saturation, move it. Fix: cascodes widened to 16/6 um (closer to
  weak inversion, more gm): +8 % left. Still open at fast in pair 2's range (+23 %).
- **Pair 2 weaker than pair 1 at slow (UGF -17 %).** Fix: pair 2's share raised from 13 to 14
  units (0.625 uA a device).

## Benches
- **Timestep too small at the VREF pin.** Symptom: every transient with the string stopped at
  the first edge, "trouble with node vref". Cause, in part: the 10 ohm source with no
  capacitance made a stiff node. Fix: 100 pF at the pin on the bench side (a reference's
  decoupling). The string alone then runs with gear.
- **Macro transient stops at clock and code edges.** Symptom: wake, iq, ipd, func and seqcheck
  stopped with "timestep too small" near clock edges (the solution turns NaN), with gear or
  trap, and func again at its first code change. Cause, in part: a square root of a negative
  number inside the kit's compiled PSP model during a Newton iteration at an edge taken in a
  long step (found with a floating-point trap on one flip-flop). Fix: every bench-side digital
  edge is written as ten 1 ns PWL segments (breakpoints), typed out by benches/gen_edges.py; the
  clock runs the 30 periods the wake-up needs and then stops, which also cuts the edges' time
  points (a 45 us wake went from ~6 to ~5 min; the whole macro costs ~14 ms of CPU per Newton
  iteration). seqcheck keeps trtol = 1 as well.
- **Linearity sweep too slow, then not converging.** Symptom: one DC sweep of the analog top
  needed gmin stepping at almost every code, ~12 s a code (the same with plain resistors in the
  string), while the string alone and the buffer alone sweep quickly; with both halves in one
  deck and either one powered down, the sweep did not converge at slow. KLU, itl2 = 500 and
  2000, gmin = 1e-10, rshunt and a smooth code decoder did not help. Cause: not found; the tree
  on the buffer's input (a gate and a pair-2 well) defeats Newton's steps. Fix in the bench:
  the linearity bench is a command bench with two decks, the string and tree alone (KLU), then
  the buffer alone, read off one another by post/linearity.py --composed; the buffer's input
  draws no DC current, and benches/lincheck.sp holds the composition to the connected top at
  five codes (project row lincheck_top: 0.00014 LSB at typ).

## Sequencer
- **Gate netlist alone stops at clock edges.** Symptom: benches/seqcheck.sp stopped with
  "timestep too small" at random clock edges (NaN solution). With trtol = 1 it completed in
  the runs made while writing it; in a later run with gear it stopped again at 20.5 us. Open.
- **Cells miswired by pin order.** Liberty's pin order is not the kit's SPICE order; the flow
  (mk/seq.tcl) now takes pin order from the kit's Verilog headers and checks each `.subckt` line.
- **CLAMP through an inverter.** dfflibmap chose the Q-only flop and inverted D and Q; the Q-only
  flop is now excluded, so CLAMP comes from Q_N (checked by the script).
- **NaN at clock edges (cause in part).** In a one-flop run a floating-point trap caught a square
  root of a negative number inside the kit's compiled PSP model during a Newton iteration at an
  edge. benches/seqcheck.sp writes the clock as a PWL with 1 ns vertices (breakpoints) and sets
  trtol = 1; with both it completed at typ, slow and fast in plain ngspice runs built like
  signoff's (about 3 min a corner). Not yet tried on the macro benches; seqcheck is not yet listed
  in signoff/nutrad.toml.

## Power-down
- **ipd 140.5 nA at fast (limit 100 nA).** The devices' own currents in a DC operating point
  in power-down at fast (ngspice `show`): the pair-2 feed MP1 carried 73 nA, 14 x the leakage
  of MN1 that its diode MP0 passed, since p2d floated. Fix: MPPD holds p2d at VDD when EN is low
  (117 nA left in that operating point). The rest is mostly NMOS leakage of the long (L = 6-10
  um) devices with VDD across them: the fold stack MC1/MS1 under O1 held at VDD by MOFF (31
  nA), MNB1 under PB held at VDD (12.5 nA), the EN inverter (12 nA), the clamp carrying the
  output device's leakage (15 nA), and gate leakage of the power-down switches whose gates sit
  at VDD. In this kit the lv NMOS leaks more as L grows. Fix: minimum-size NMOS (0.15/0.13 um)
  for the logic and the power-down switches, PMOS W = 0.3 um, and an NMOS switch on EN in
  series with each fold sink (MW1, MW2) and with the bias mirrors MNB1, MNB2 (stacks): 27.5 nA
  from VDD in the same operating point.
- **Macro operating point fails at slow.** Symptom: wake and func at slow, and lincheck at slow,
  stop before the transient: gmin stepping, source stepping and the transient operating point
  all fail (the analog top with everything powered down, at -20 C, has nodes held only by
  leakage). Open. Next: start the macro benches from zero with the supplies ramped over 1 us and
  PD high (the power-up rule), with `uic`, and write PD's edges in 1 ns segments as well (the
  ipd record stops at PD's rising edge at fast).

## Crossings
The shortest benches at the crossings (`make crossings`, doc/crossings.md), on the schematic.
- **rdac bench hangs at ss, 1.08 V, -20 C with wcs resistors.** Symptom: the operating point
  at code 128 fails (gmin and source stepping), and the transient operating point had not
  finished when signoff stopped it at 30 min. With bcs resistors at the same transistor corner
  it ran through. Cause, in part: at mid-scale the tree's gates are barely on at ss and -20 C,
  and its inner nodes have no other DC path. Fix, not yet in the deck: the same deck with
  `.option rshunt=1e12` (1 pS on every node, as in the ipd bench) ran through in plain ngspice,
  with rpath_mid_kohm = 1215 and tree_settle_us = 1.53.
- **ipd about 2x the limit at ff, 85 C.** Symptom: 206 nA at 1.08 V with bcs resistors and
  219 nA at 1.32 V with wcs resistors, against 39.7 nA at ss, 1.32 V, 85 C and 27.5 nA in the
  earlier DC operating point at fast. Cause not found yet; the sequencer's own DVDD current
  (254 and 329 nA) is not in the figure. Open.
- **ipd transient stops at fast, -20 C and at typical with bcs passives.** 'Timestep too small'
  at node vref (17.5 us) and at node ibias (15.5 us), during the wake-up before the window.
  Open.
