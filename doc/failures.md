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
- **UGF bump through the hand-over once pair 1's tail saturated.** Symptom: with the tail MT1
  at W/L 4 (saturated) and the fast pair-2 feed, the loop at typ rose from 370 kHz at 0.5 V to
  438-468 kHz at 0.76 V (+18 to +26 %), and to 426 kHz at 0.05 V. A pair 2 four times wider
  (weak inversion) changed nothing. Cause: in the hand-over both pairs' drains carry a
  common-mode part of the signal, which the fold's PMOS mirror (20/8 um x 2, its pole at ol
  near 1 MHz) passed on at the UGF. Fix: mirror 10/4 um x 2 (40 um2 a device): the bump fell
  to +11 % and the low end to +7 % at typ (scratch loop runs); the pair-2 share was then set
  again from the loop bench.

- **Pair-2 feed gain moved with process.** Symptom: after the feed mirrors were shortened to
  L = 2 um, the loop's pair-2 plateau read -25 % at slow and +25 % at fast against 0.5 V. Cause:
  a one-point probe of the device currents at fast showed MN1 carrying 0.84 x MN0 instead of
  0.5 (DIBL, its drain at ~1 V against the diode's 0.18 V, weak inversion at 85 C), and MN2 0.78
  x; at slow both were 0.51. Fix: the NMOS mirrors back at L = 10 um (the PMOS side stays short,
  where p2d's gate area counts), the pair-2 share set again from the loop at three corners:
  ugf_flat 16.0 %, 7.0 % and 19.8 % (slow, typ, fast; schematic).
- **Power-down current 219 nA at fast after the new pull-downs.** Symptom: ipd at fast read
  218.8 nA once buf_in's idle nodes were pulled to VSS in power-down. Cause: a node held at VSS
  puts the whole supply across the short, wide PMOS above it (the pair-2 feed MP1, pair 1's
  tail, the cascode-line mirror), and the fold's cascodes leaked into the pulled folding nodes.
  Fix: no pull-down on S1, F1 and F2; PMOS stack switches on enb above the pair-2 feed (MFS) and
  the cascode-line mirror (MPBS): 58.7 nA at fast (schematic).
- **Composition check fed the loaded tap.** Symptom: lincheck read exactly 0 LSB. Cause: its
  lone buffer took a copy of the connected top's own tap, which already carried the buffer's
  loading, so the two sides could not differ. Fix: the lone buffer takes the tap of a second
  string and tree with nothing on it, as the linearity bench composes them.
- **Slow tail after the start of the hand-over.** Symptom: wake at code 178, typ: VOUT 0.35 LSB
  low at READY and still 0.19 LSB low at 30 us (time constant about 7 us); lincheck at slow,
  code 128: the connected top 1.0 mV low 30 us after the step and still creeping, the lone
  buffer settled (0.260 LSB, project row lincheck_top). Cause: while the loop slews, S2, G2
  and the replica's well are pushed up with the wells (a step of 0.25 to 0.5 V at slow lifts G2
  from 0.03 to 0.25 V) and then come back through the replica's and level shifter's sinks
  alone, a few nA at the start of the hand-over (time constant about 15 us at slow). The
  falling G2 draws a displacement current out of the INP well through pair 2's gate-to-well
  capacitance, and the tap tree, about 1.2 MOhm at slow (the rdac bench's rpath_mid_kohm),
  turns it into a low tap: the lone buffer fed through 1.2 MOhm instead of its ideal copy read
  the same as the connected top (0.01 LSB apart; a scratch copy of lincheck at slow). A
  scratch bench of the buffer alone at slow (input 0.25 to 0.5 V through 1.2 MOhm, the tap's
  drop 25 us after the step: 0.50 mV) measured each attempt:
  1. The keep-alive four times larger (7.5 nA): 0.30 mV; in the wake at typ the tail stayed
     (0.32 LSB at READY).
  2. The keep-alive 12 and 16 times larger (23 and 30 nA): 0.078 and 0.037 mV, the tail gone;
     but pair 2 then carries 12 to 16 % of the tail at the bottom of the range with its wells
     forward-biased, and the handover row read -238 and -243 mV at slow (schematic). Rejected.
  3. The replica and level-shifter branch four times stronger (MN2, MR, MN3, MB, MA and MP2 x 4,
     MP1 to 27.8 um): 0.015 mV, the tail gone, drawn and passing DRC and LVS; but that branch
     then takes a fixed 0.6 uA from S2, where the feed MP1 runs out of headroom at the top of
     the range, and ugf_flat read 32.1, 43.7 and 23.7 % (typ, slow, fast, extracted); MP1 at
     34 and 40 um still left 30 to 36 % at slow (schematic). Rejected.
  The tail was then found to set the wake at slow too (next entries but one), and the input
  stage was changed at its cause.

- **Slew too low for the 6 us stretch (review case FR6).** Symptom: the 64 to 192 step took
  6.10 and 6.27 us at typ and slow (CI run of commit b46a0d5), 0.5 V of it at 0.14 V/us.
  Cause: pair 1's 0.2 uA tail into the 1.5 pF Miller capacitor. Fix: the Miller capacitor at
  1.2 pF (cap_cmim 28.3 um square), with no added current: the step at 5.41, 5.70 and 2.67 us
  (typ, slow, fast), ugf_flat 6.9, 18.6 and 11.7 %, phase margin 75.3 to 76.4 deg (signoff sim,
  buf_in and buf_out extracted).

- **Buffer latched with VOUT at VDD.** Symptom: the step bench at slow, with buf_in and buf_out
  extracted, sat at VOUT = 1.061 V at code 64 for the 5 us before the step (step_mv -312 mV),
  and came down only when the code went to 192; the same deck on the schematics found the right
  state. Cause: its operating point was a second, stable state. F1 and F2 sat near VDD (1.01 V),
  so pair 1 had no drain voltage, the switch took the whole tail, and the pair-2 feed (about
  1.6 uA from MP1) plus the tail exceeded the two fold sinks (2 x 0.8 uA); the surplus left
  through pair 2's forward-biased source-well junctions, pulling the tap to 0.284 V. Fix: fold
  sinks at 1.2 uA each, above the tail plus the whole feed; project row step_start (the step's
  size, 490 to 510 mV) keeps the case.
- **Wake at the hand-over code 40 us at slow, read as 27.5 us.** Symptom: the wake bench's
  50 us record gave 27.5 us and 0.006 LSB at READY at slow (CI run of commit f6a5466); the same
  deck run to 100 us at code 130 gave 40.16 us and 0.38 LSB at READY, with a 3.2 LSB
  overshoot (signoff sim, buf_in and buf_out extracted). Cause: the slow return of G2, S2 and
  WR after the clamp's release (entry above), and a bench that took the mean of the record's
  last 1 us as final once its last 5 us stayed within 0.1 LSB, which a drift of about
  0.017 LSB/us passed. Fix in the bench: a slope test over the last 10 % of a record (at most
  0.005 LSB/us), a 100 us record at the hand-over code and project row wake_ho; the circuit's
  fix is in the next entry.
- **Slow tail after the start of the hand-over, continued.** The reading behind the three
  attempts above, checked on a wake-like deck (buffer and bias, input 0.508 V through 1.2 MOhm,
  EN at 1 us, clamp released at 7 us, slow, schematic): G2 decayed with a time constant of
  14.5 us between 30 and 50 us, against C_G2 / gmb(replica) = 0.45 pF / 32 nS = 14 us (gate
  capacitance of the pair at that bias, 0.19 pF of it to the wells per device, and the
  replica's gmb at 4.6 nA). Since pair 2 carries the feed at a fixed Vsg, S2 follows G2 and a
  G2 error is seen only through the body effect, so every lever that stays on the switch's
  current is slow at the keep-alive. Two more attempts, on scratch decks of the buffer alone
  (steps 0.25 to 0.5 V and 0.25 to 0.75 V through 1.2 MOhm, and that wake deck at each corner's
  hand-over code):
  4. G2 driven by a follower with its own 0.12 uA tail from the replica's diode, the replica
     still on S2: G2's own time constant fell to 0.3 us, but the loop from G2 through S2 and the
     replica back to the follower's input has a gain of 1/(1 + eta), about 0.85, so the
     follower's lag came back about seven times; the replica node still relaxed in 3.7 us at
     the floor at typ. And when the switch took the tail, pair 2's density rose and G2 had to
     drop by n U_T ln of the ratio, which pulled the tap through the gate-to-well
     capacitance (wake overshoot 0.6 to 0.9 LSB at slow).
  5. The same with the level shifter and replica on constant currents: the shift then moved
     with the switch's current, G2 jumped 0.2 V when the switch took the tail at fast, and the
     wake at the hand-over code overshot by 3.5 and 7.6 LSB (typ, fast).
  Fix: G2 is set from the input. A follower copies INP onto the replica's well at a constant
  current, the level shifter and a replica at pair 2's full-scale density hang from it, and a
  follower with its own tail drives G2 (the input stage's design note). No node of that chain
  depends on the switch's current, G2 no longer moves when the switch takes the tail, and
  pair 2's gate-to-well capacitance on the tap is bootstrapped. With the summing stage
  unchanged, a whole `signoff run` of signoff/nutrad.toml (buf_in and buf_out extracted) gave
  wake_ho 27.50 us at every corner, with the hand-over code inside 0.5 LSB 11.1, 11.8 and
  11.8 us after PD (slow, typ, fast) and no drift at 100 us, and lincheck_top 0.0044 LSB at
  slow; every other row held.
- **p2d above VDD at the wake.** Symptom: in the same deck at slow p2d sat at 1.16 V until the
  switch took the tail, MP1 fed nothing and S2 jumped 75 mV above the wells at 18 us. Cause: in
  power-down MPPD held p2d at VDD, EN's edge kicked it higher, and only MN1's keep-alive share
  (about 1 nA) pulled it down to its level 0.3 V lower. Fix: p2d held at VSS in power-down
  with its source cut by MFS, so it rises through its own diode when EN rises; S2 held while
  the clamp holds VOUT; a start-up current of five times the keep-alive into swd while clamped.
  Without that current the wake at the hand-over code overshot by 1.3 LSB at slow.
- **Replica chain ran away at start-up.** Symptom: wake-like deck at code 8, slow: between EN
  and the clamp's release sr rose to 0.9 V and G2 to 0.48 V, and G2's fall at the release
  pulled the tap 50 mV below ground. Cause: the well copy's floor input sat on sr, which is
  derived from WR through MB and MA, a loop of gain near one; and MA's well on sr coupled its
  gate to sr while PB came up, so MA stayed off and MAS charged sr freely. Fix: the floor from
  its own diode (fl), and MA's well on WR: G2 then stays below 0.14 V in the clamp phase.
  In the wake bench at slow the hand-over code then still crept up over its last 3 LSB and
  settled 15.4 us after PD's fall: x, left high when PB came up late in the clamp phase, was
  pulled down by MBS's 5 nA through MA's 32 um2 of gate, and G2 followed it for 6 us (a
  wake-like deck of the macro with those nodes saved). Fix: MA at 8/1 um and MBS doubled
  (MB and the copy's tail doubled with it): 11.0 us.
- **Offset sigma above 4.2 mV.** Symptom: offset bench at typ, 30 samples, buf_in and buf_out
  extracted: sigma 4.95 mV against 3.70 mV before. Checked: VOUT's shift at code 192 for a 5 mV
  gate offset on each device (scratch DC deck, typ) is the same as in the earlier design for
  the devices both share (M2P 13.8 against 13.5 mV, M1P 2.6 against 2.56 mV, MP1 0.18 against
  0.20 mV) and below 5 uV for every new device. Cause: the spread of a 30-sample sigma, since
  the draws land on different devices once devices are added; four other seeds gave 3.60 to
  4.50 mV here and 2.79 to 4.56 mV for the earlier design. With 100 samples (signoff sim
  --samples 100) the sigma is 4.20 mV against 4.17 mV for the earlier design. A feed mirror at
  L = 1 um, tried to halve p2d's gate, changed neither the sigma nor the wake.
- **Keep-alive spread over corners.** The 0.15/4 um keep-alive mirror gave 0.6 % of PB at slow
  and 2.2 % at fast (a one-device DC run against PB's diode); 0.5/32 um gives 0.52 to 0.66 %.
  At fast the feed's floor is set by MN1's own current all the same: MN0's diode sits at 8 mV,
  where (1 - exp(-V_DS/U_T)) cuts its current to a quarter, so MN1 carries three times MN0's
  current and MP1 feeds 70 nA with the switch off.
- **Pair 2 in triode below the hand-over at fast.** Symptom: linearity at fast 0.74 LSB against
  0.52 LSB before (schematic, signoff sim; 0.790 LSB with buf_in and buf_out extracted in the
  whole run of the new input stage), the buffer's error at 31 mV 2.4 mV higher. Cause:
  G2 now goes down to about 20 mV, so S2 sits only 3 to 6 mV above the folding nodes at fast,
  and the 2.6 mV between F1 and F2 splits pair 2's 70 nA floor 30 to 43 nA. Tried: a cascode
  on MN1 from VCN (floor 57 nA, ugf_flat 24.5 % at typ); MN0 and MN1 at a quarter of their
  width (floor 14 nA, but pair 2 went deeper into triode and the split stayed 14 nA; ugf_flat
  18 % at typ); a 20 nA sink on S2 (pair 2 off at the floor at typ, S2 then drifted for 10 us
  after a step). The sink on S2 stays at about half the floor, which keeps the idle wells
  within their old bound at slow. Open at the input stage: the split comes from the folding
  nodes, whose level the summing stage sets.
- **INL 1.47 LSB at fast transistors, 1.32 V, 85 C with the resistors at wcs.** Symptom: the
  linearity bench at that crossing (signoff/crossing.toml, buf_in and buf_out extracted) read
  1.471 LSB at code 64, and 0.53 LSB at the fast corner itself; make crossings had run the
  linearity bench only at fast and fast_low. Cause: VCN was the Vgs of an NMOS diode plus
  0.1 uA across 1.4 MOhm of rhigh, so the folding nodes' level followed the resistor corner
  while pair 1's room below them followed the transistors; with rhigh at wcs F1 rose to about
  0.22 V and left pair 1 about 33 mV at code 8. Fix: the boosted summing stage of the next
  entry, whose folding nodes sit at an NMOS Vgs of their own; the cascode line and its rhigh
  are gone. F1 at 31 mV and fast is then 151 mV with the resistors at bcs or wcs (an operating
  point at each), and INL at the crossing 0.067 LSB.
- **Loop gain 23 dB at 31 mV at fast (review cases TR1 and PR2).** Symptom: at fast, code 8
  read 39.3 mV (+2.1 LSB) and INL 0.53 LSB; loop bench a0 at 31.25 mV 33.3, 37.0 and 23.4 dB
  (typ, slow, fast). Cause: the output stage gains about 1.3 there (its sink in triode), and
  the summing stage's output resistance at O1 was about 3.7 MOhm at fast: the plain PMOS mirror
  load had 0.2 V across it. An AC probe of O1 at fast (scratch, loop broken for AC) then showed
  a second limit. Below the hand-over pair 2 idles in triode (12 mV, 44 nA and 2.9 uS a
  device), so it joins F1 and F2 through S2; with pair 2 shrunk to a token size in a scratch
  copy, the resistance at O1 rose from 20.7 to 53 MOhm and a0 from 33 to 42 dB. Attempts, each
  a scratch loop run at three corners on the schematics:
  1. Cascoded PMOS mirror with a resistor in the diode branch for its bias (self-biased): the
     drop grew with the branch current and rhigh's slow corner (0.33 V at slow), which put the
     diode-side NMOS cascode and the output-side PMOS cascode into triode (30 mV of offset in
     pair 1's range). Replaced by a separate bias diode.
  2. Cascoded mirror and a denser output device (4/1 um): 31 to 33 dB at fast. The cascoded
     load fits only if the output device's Vsg is about 0.24 V at fast, and the folding node
     (0.4 MOhm with pair 2's idle devices) caps the NMOS cascodes' output resistance near
     27 MOhm.
  3. NMOS cascodes at L = 12 um (with the cascode line's diode): their gm/gds rose from 70 to 79
     at fast, under 1 dB.
  4. Sinks at 16/10 um (0.9 uA): a0 +0.6 dB at fast, but with the boosters below the branch
     current at the top of the range fell to 0.35 uA and F1 rang (next entry).
  Fix: a single-transistor booster on each NMOS cascode, which holds F at its own Vgs; the
  cascoded mirror with its gate bias from a diode and an rhigh drop (0.12 V for the load at
  every corner); output device 6/0.5 um; sinks 18/10 um. The cascode line VCN was removed from
  the bias block. a0 at 31.25 mV: 60.6, 65.2 and 42.9 dB; at VDD - 0.05 V 74.1, 72.6 and
  69.7 dB; INL 0.016, 0.005 and 0.047 LSB (loop and linearity benches, `signoff sim`, buf_in
  and buf_out extracted).
  Open: the 45 dB aim at fast and 31 mV. Attempt 5: a PMOS booster on each mirror cascode gave
  64 dB there (scratch), but its gate nodes, pulled by 30 to 60 nA from VDD in power-down to
  about 0.3 V, would take several microseconds at the wake (an estimate from 0.35 pF of cascode
  gate); not adopted.
- **Boosted folding node rang near 4 MHz.** Symptom: scratch loop runs showed |T| peaking to
  0 dB near 4 MHz (typ, 31 mV; fast, 1.22 V), three unity crossings. Cause: above a booster's
  crossover its folding node looks inductive, and F1 carries the 1.2 pF Miller capacitor.
  Fix: 0.3 pF from each cascode gate to VSS. 0.6 pF also worked, but at the wake at slow the
  boosters, charged by 80 nA, were still rising when the clamp released, and code 8 overshot by
  12.9 LSB in the scratch wake deck (3.0 LSB at 0.3 pF, 3.6 LSB for the first cut).
- **Loop gain back to 1 dB under unity near 6 MHz (fast, top of the range).** Symptom: the loop
  bench at fast, buf_in and buf_out extracted, with 8/4 um cascodes and 0.3 pF at their gates:
  |T| -1.0 dB at 6.3 MHz at 1.07 V (the unboosted first cut: -9 dB at 1.22 V in a scratch
  run). Cause: at the top of the range the branch current falls to about 0.35 uA at fast, and
  the inner loop of the output device, the Miller capacitor, F1 and the cascode peaks; the
  cascode's gate followed F1 there through its own gate capacitance (about as large as the
  0.3 pF), so F1's impedance rose. Attempts (scratch loop runs, 20 points a decade, peak at
  fast): sinks at 20 to 24/10 um, -1.8 to -4.7 dB, but 38 to 41 dB at 31 mV; 30 kOhm in series
  with the Miller capacitor, +10.9 dB; boosters at 3.8/20 um (for their mismatch, see below),
  +3.2 dB, their gate on F1; cascodes 2/1 um with 0.45 pF, -5.1 dB (loop bench, extracted),
  but the wake at slow then overshot by 12.5 LSB (entry below). Fix: cascodes 2/1 um, whose gate
  capacitance is small against the 0.3 pF, so their gates hold at 6 MHz: -3.1 dB at fast, -9.4
  and -13.9 dB at typ and slow (loop bench, extracted).
- **Full-scale fall ended in a tail at code 8 (review case TR6).** Symptom: 255 to 8 settled in
  7.4, 8.1 and 7.7 us (fast, typ, slow) and then drifted -0.19 to -0.26 LSB between 15 and
  25 us (scratch deck of the analog top, the step bench's sources, first cut). Cause: after the
  fall pair 2's gate line G2 recovers over some 20 us (from -73 to +21 mV at typ; buf_in's
  node, which the hand-over entries above also name). Pair 2 idles in triode at code 8 and
  joins the folding nodes, and with 23 to 37 dB of loop gain the loop passed the slow change
  on to VOUT. The same G2 recovery is there after the fix. Fix: the loop gain above: the fall
  settles in 3.9, 4.6 and 5.1 us (fast, typ, slow) and drifts under 0.02 LSB between 15 and
  25 us (same deck, final circuit).
- **Wake record stopped at READY's rise (typ, code 8).** Symptom: the wake bench at typ stopped
  at 29.505 us, READY's rise, with "timestep too small, trouble with node ibias"; codes 178
  and 255 and the slow corner ran through. Cause: the rppd that tied the then unused VCN port
  to VSS, with both of its ends at 0 V. Copies of the composed deck ran through with that
  resistor and the cascode-bias rhigh made ideal, and with the former bias block in place of the
  new one. Fix: a minimum NMOS tie at first; the port is now gone from the bias block, the
  buffer and every deck.
- **Wake overshoot at code 8 above 0.5 LSB at slow.** Symptom: the wake bench at slow (buf_in and
  buf_out extracted) overshot by 0.62 LSB at code 8 as VOUT first reached the code (9.85 us into
  the record) and was 0.86 LSB low at 10.5 us (first cut: 1.28 LSB). With 0.45 pF at the
  cascode gates (the entry above) it overshot by 12.5 LSB. Cause, from a scratch deck's
  waveforms: at the wake the boosters charge their cascode gates from VSS with 80 nA at slow,
  and the clamp released before they had settled. Attempts, in a scratch deck of buffer and bias (3.0 LSB there at the time):
  1. 1 pF from the cascode gate line pc to VDD, which dipped by 70 mV at the release: pc and
     the booster loads took most of the bias phase to come down, 18.8 LSB.
  2. The boosters' gates held at VDD in power-down (with MA's source stacked on EN), so that
     they settle from above: 3.9 LSB.
  Fix: cascodes of 2/1 um, whose gates add little to the 0.3 pF: 0.002 LSB at code 8 at slow
  (wake bench, extracted). With the input stage whose G2 follows the input, code 8 overshoots
  by 1.56 LSB at slow again (signoff run of signoff/nutrad.toml), against 1.28 LSB for the
  first cut; the row is a stretch and stays open.
- **INL over mismatch at fast above 0.7 LSB in some samples.** Symptom: linearity bench at fast
  over the 30 fixed-seed mismatch samples (buf_in and buf_out extracted): INL up to 1.07 LSB,
  mean 0.49 LSB, 5 samples over 0.7 LSB; the first cut gave up to 1.10 LSB, mean 0.64 LSB and
  9 samples over 0.7 LSB with the same seeds. Cause, in part: the two boosters' mismatch (1.3 mV
  sigma between F1 and F2 at 19 um2 each) reaches the loop through pair 2's idle devices, whose
  conduction changes with the input. With the boosters at 3.8/20 um (four times the area; 8/4 um
  cascodes at the time) the worst sample fell to 0.74 LSB, but their gate capacitance on F1
  brought back the peak near 6 MHz (entry above). Open: the worst samples at fast; the string alone (tap INL) reaches
  0.39 LSB in the same samples.
- **Wake overshoot of 21 LSB at code 8 at slow with 1 pF on IBIAS.** Symptom: in `.ci/run` on
  a clean clone of commit 1c90646 every row passed, but the wake at slow overshot by 21.0 LSB at
  code 8 (1.56 LSB in the run without the pin capacitance) and by 0.75 LSB at the hand-over
  code. Cause, from a wake deck at slow with the bias nodes saved: the bench current charges
  the NMOS line's gates, the PMOS line follows, and only then do the boosters charge their
  0.3 pF gates at 0.1 uA; with the pin's 1 pF the line came up about 1 us later, and at the
  clamp's release (6 cycles after EN) the boosters' gates were 0.37 V short of their 0.66 V,
  so F1 and O1 were off their levels as the loop took over. Fix: N_BIAS 8 and N_SETTLE 18, so
  the clamp releases 2 us later and READY stays at 27.5 us; the same deck then shows no
  overshoot at code 8. The model's dynamics deck releases its clamp 8 us after EN to match.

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
- **Wake stopped at the clamp's release.** Symptom: with the 1.2 pF Miller capacitor, the wake
  at typ, code 255, stopped at 9.505 us with 'timestep too small, trouble with node ibias': the
  clock edge at which CLAMP falls. A rerun stopped at the same point; 10 pF on the IBIAS pin
  did not help. Steps of at most 50 ns ran through, and so did gear of order 1, at 2.2 times
  the time. Fix: the macro transients (wake, iq, ipd, func) take steps of at most 50 ns, at
  about the same cost, since the clock edges set the steps while the clock runs.
- **Operating points by stepping, and an unsettled transient operating point.** Symptom: the
  offset, step and loop benches spent most of their time in gmin stepping that failed in both
  its forms before source stepping converged (offset 38 s a sample at typ; 114 times in one
  loop run). At slow, source stepping too failed at 56 to 59 of the loop's 102 levels, and
  ngspice's transient operating point (10 us by default) left pair 2's nA nodes unsettled: the
  UGF at a level moved by up to 3 % (14.5 kHz, at 0.49 to 0.57 V) with the path taken, and
  ugf_flat read 18.76 or 18.56 %. Fix: gmin stepping is skipped in offset, step, step_code and
  loop (`option gminsteps=0`; offset sigma 3.70 mV again, 6 s a sample), and the transient
  operating point runs 500 us in 1 us steps in the loop and handover benches; two paths then
  agree within 0.25 kHz at every level (signoff sim loop at slow, each way).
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

- **CI over 30 min with the model, sequencer and flow benches.** Symptom: `.ci/run` on a clean
  clone of commit 7500108 passed in 34.5 min. Cause: signoff starts benches in the order of the
  rows, so the model bench (after the locked function rows) started at 20.6 min of the
  nutrad run and ran alone at its end for 4 min (parameter decks, then two transistor decks of
  7 min), and pytest with the small configurations ran 2 min before it. Fix: `make test` runs
  pytest and every configuration side by side, the model bench runs its transistor decks beside
  its parameter decks in three parts with shorter holds, and the dynamics deck takes steps of
  100 ns instead of 20 ns. The CI runs of commits e98445f and f6a5466 then took 30.4 and
  29.6 min. The benches now fill the eight cores to the end, so what is left is CPU time, and
  the margin under 30 min is within the spread between runs.

- **CI at 44.7 min with the repaired buffer.** Symptom: `.ci/run` on a clean clone of commit
  c57e8c8 passed every row in 44.7 min. Cause: the four macro transients (func, wake, iq, ipd)
  took 1387 to 1559 s a run beside the other benches, against 893 to 1074 s in the run of commit
  f6a5466, with the larger input stage, the boosted summing stage and the wake bench's 100 us
  record at the hand-over code; the sequencer's flow bench, with no ngspice in it, also took
  226 s against 148 s, so part of the difference is the machine or its load, not the circuits.
  Fix: none yet; `ci_time` stands in signoff/pending.

- **Model bench past 30 minutes.** Symptom: in a whole run with the boosted summing stage the
  model bench had not finished after signoff's 30 minutes: its deck of codes 173 to 255 was
  still running, while the two other decks took 419 and 594 s. Run alone at typ with its
  progress read, that deck had covered 156 of its 228 us after 14 minutes, its time spread
  over the codes after the first hold. Cause: not found beyond the upper codes' longer Newton
  work with the boosters; no ringing shows in the wake or step records there. Fix: the upper
  codes in two decks (173 to 213 and 214 to 255).
- **Wake record stopped at READY's rise once VCN was gone (typ).** Symptom: in `.ci/run` on a
  clean clone of commit 5f40edf the wake bench at typ, code 178, stopped at 29.505 us, READY's
  rise, with 'timestep too small, trouble with node ibias'; the whole run before the VCN port
  was removed had run through. Each of these ran through in copies of that deck cut at 32 us:
  the VCN tie put back, the 0.3 kOhm rppd between IBIAS and NB replaced by a short, and 1 pF
  from the IBIAS pin to ground. With the pin and the line made one node the record stopped at
  the same moment at code 255 instead. Cause: not found; nothing analog moves at READY's rise,
  and the failing node has the same name in every case, as in the earlier failures at the
  clamp's release and at READY's rise. Fix in the benches: the bench source's pin
  capacitance, 1 pF on IBIAS, in the four macro decks (wake, func, iq, ipd); with it codes 8,
  178 and 255 ran through at typ. A user's deck can meet the same stop.

- **OFF current per mode below zero.** Symptom: `make plots` at commit c57e8c8 printed -0.5 nA
  for VDD and VREF in OFF at typ, where the wake record reads 1.86 nA in OFF away from the PD
  and clock edges. Cause: post/plots.py ends the OFF window 26 clock periods before READY's
  rise; READY crosses about 6 ns after its clock edge, so the window takes in the first
  nanoseconds of EN's rise, where the supply current swings between -88 and +250 uA. Fix: none
  yet; doc/plots.md and the datasheet give the mean before EN's edge, read off the record.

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
  signoff's (about 3 min a corner). seqcheck now has project rows (seq_enable, seq_clamp,
  seq_ready, seq_off) in signoff/nutrad.toml.

- **String parameters in Icarus.** Symptom: iverilog 13 stopped with "Unable to bind variable"
  where the testbench passed its own string parameter on to the model's PARAMS. Cause: Icarus
  takes a string parameter override only as a literal. Fix: benches/seq_check.sv takes the file
  name as a macro (NUTRAD_PARAMS), which benches/seq.py defines.
- **RTL reset only at an edge.** Symptom: with PD high from time 0, the RTL's outputs stayed X
  until the first clock edge, and the self-checking bench counted a glitch there. Cause: the
  flops' asynchronous reset is an edge in the RTL's event list, and a signal that starts high
  has none. Fix: the testbenches raise PD from X at 1 ns, as the supplies come up with PD held.

## Model
- **The connected top's DC sweep does not converge.** Symptom: whole-code `.dc` steps of the
  connected analog top failed at almost every code, quarter-code steps with the bits ramped
  failed at the 63 to 64 carry, and fresh operating points failed at most codes other than 8.
  Cause: the same as the linearity sweep's (Benches), not found. Fix: the model bench steps the
  connected top through its codes in a transient from power-down and reads the end of each
  code's hold.
- **First codes off after the wake-up.** Symptom: with the first code held 20 us after the
  enable, the first codes of a deck that started inside the buffer's hand-over range read up
  to 0.19 LSB off the model (code 173). Cause: the slow tail after the wake-up (Buffer). Fix:
  a longer first hold.

## Stock flow
- **Core too narrow for the stock grid.** Symptom: the power grid stage stopped with PDN-0185
  (insufficient width, 48.96 um) at a core utilisation of 40 %. Cause: the platform's
  TopMetal1 straps need a core over about 54 um wide. Fix: 25 %.
- **Pins under the ring.** Symptom: with the placer's own pin positions, a Metal3 spacing
  violation between CLK and VDD took detailed routing 19 passes and 3 min to clear. Cause: pins
  on the side edges lay under the ring's via stacks. Fix: inputs on the bottom edge and
  outputs on the top edge, on Metal2 (flow/pins.tcl); routing then takes 4 passes.
- **Filler cells after routing.** The platform places filler cells after detailed routing, not
  before, and nothing checks the routing again. fill_1 and fill_2 left it clean here.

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
  stopped before the transient: gmin stepping, source stepping and the transient operating
  point all failed. Cause, found in steps: `option klu` (func at slow ran through without it,
  0.053 LSB; wake code 8 too), then in power-down the node between the two series PMOS of each
  complement code NOR, held by nothing but leakage when its D input is high (codes 255 and 176
  failed, code 8 with one such node ran; an operating-point deck at code 255 converged once a
  pull-down was added there). The same deck built by signoff still failed at 255 and 176, so
  the remaining nodes held by leakage (the tap tree's inner nodes in power-down) still leave
  Newton on a knife's edge. Tried: starting from zero with the supplies ramped over 1 us and
  `uic` (the power-up rule): the transient stopped at 0.36 to 0.45 us with "trouble with node
  vref", also with VREF held at 0 until VDD was up and with 1 fF on every node. Fix: a pull-down
  NMOS on enb in each complement NOR's stack (spice/gen_rdac.py), power-down pull-downs on
  every idle node of buf_in, and `.option rshunt=1e12` in the four macro decks (1 pS to ground
  on every node, the size of ngspice's own gmin). The wake bench then ran at slow: 21.5 us,
  ready error 0.004 LSB, overshoot 1.46 LSB at code 8. After later circuit changes the lincheck
  operating point at slow failed again at 1 pS; op-only copies converged at 10 pS and 100 pS,
  and not with more iterations and gmin and source steps. The macro decks and lincheck now
  carry 10 pS and 1 fF on every node (iq at typ had also stopped once at 23.5 us, "trouble with
  node ibias").

## Crossings
The shortest benches at the crossings (`make crossings`, doc/crossings.md), on the schematic.
- **First run, before the input stage's repairs.** ugf_flat missed at six of eight crossings
  (up to 30.6 %), ipd read 206 and 219 nA at ff and 85 C, and the rdac bench did not finish at
  ss, 1.08 V, -20 C (its operating point at code 128 failed). Fix: the repairs noted under
  Buffer and Power-down, and 1 pS on every node of the rdac deck. On the repaired circuit every
  crossing meets ugf_flat (6.7 to 18.3 %) and ipd (2.9 to 61.1 nA), and the rdac bench runs at
  slow and cold.
- **ipd transient stops at ss, 1.32 V, 85 C.** Symptom: 'timestep too small' at node vref at
  27.5 us, during the wake-up before the window, so no figure. Five ipd runs of the same pass
  ran past signoff's 30 min limit while CI shared the machine; run again alone, they met. Fix:
  with the macro transients in steps of at most 50 ns (Benches, the clamp's release), the
  crossing ran through: 8.7 nA (make crossings at commit 21d3a9d).

## Layout
- **LVS refused the schematic.** Symptom: signoff's lvs on buf_in: "the schematic holds ideal
  elements, which can't be drawn" (the well loads XCWP, XCWN, XCWR). Cause: the kit's
  cparasitic is an ideal capacitor. Fix: the loads left spice/buf_in.sp; the input wells'
  junction went to the parent spice/buffer.sp (next entry).
- **No well capacitance in the extraction.** Symptom: the extracted buf_in had 0.7 fF from INP
  to VSS for a 154 um2 well, against ~42 fF of junction. Cause: the kit's Magic technology
  extracts no n-well to substrate capacitance (its extraction section leaves well capacitance
  to be done). Fix: the junction of the drawn input wells stands in spice/buffer.sp, which the
  schematic and the extracted cell both run under; a 'tool:' row in signoff/pending.
- **nBuLay rules at every well tie.** Symptom: DRC NBL.a (width), NBL.c and NBL.d (space to
  other nets) at the ntap1 ties. Cause: ntap1 draws its own nBuLay, 0.24 um around the tie;
  next to a well edge it stuck out of the buried layer that the deck derives under a wide well
  (1 um inside its edge), leaving slivers, and came within 2.2 um of the next well. Fix: ties
  at mid-height and at least 1.25 um inside their well.
- **Metal2 least area.** Symptom: M2.d at terminals whose track passes at their own height.
  Cause: a riser of no length leaves only its 0.21 x 0.29 um via pad. Fix: every riser is at
  least 0.7 um long.
- **Metal2 space at the tracks.** Symptom: M2.b between a drain riser and the gate riser beside
  it, at the tracks. Cause: square via pads (0.29 um) on 0.45 um centres. Fix: via pads as
  wide as the riser (0.21 um) and the gate contact 0.22 um clear of the last strip.
- **Off-grid ties.** Symptom: off-grid errors on every layer of four ties. Cause: a tie at
  the computed mid-height of its group lay off the 5 nm grid. Fix: every PCell origin is
  snapped to 10 nm.
- **Wells too close where a group starts with its tie.** Symptom: NW.b1 (1.8 um between wells
  on different nets). Cause: the spacing assumed a transistor's 0.31 um of well ahead of the
  first active area, and a tie has 1.25 um. Fix: the lead follows the first part.
- **Circuit fault no longer planted.** Symptom: tests/faults/swap_level_shifter.patch did not
  apply (its context still held an earlier replica size), and once buf_in was drawn the rows
  simulate the extracted layout, which a schematic patch does not reach. Fix: the patch
  regenerated against spice/buf_in.sp, and its [[fault]] rebuilds the layout (`make -B
  layout`), which reads the patched sizes; the handover row then reads -80.5 mV at typ.
