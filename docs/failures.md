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
- **Macro transient stops at clock edges.** Symptom: wake, iq, ipd, func and seqcheck stop with
  "timestep too small" near clock edges (the solution turns NaN), with gear or trap; with
  trtol = 1 the macro runs, but ~25 s of CPU per simulated us. Cause: not found yet. Open
  (signoff/pending).
- **Linearity sweep too slow.** Symptom: one DC sweep of the analog top needs gmin stepping at
  almost every code, ~12 s a code (string with plain resistors: the same), while the string alone
  (~0.8 s a code) and the buffer alone (~0.15 s a code) are quick. Cause: not found yet; the
  tree and the buffer's high-gain loop together defeat Newton's steps. KLU, itl2 = 500 and
  2000, gmin = 1e-10, rshunt did not help enough. Open (signoff/pending).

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
