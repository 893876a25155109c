# Nutrad -- design failures met

Each: symptom, cause, fix.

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
