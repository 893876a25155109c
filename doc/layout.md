# Nutrad -- drawn core

The buffer's input stage (`buf_in`) and output stage (`buf_out`) are drawn by two KLayout
scripts, `layout/buf_in.py` and `layout/buf_out.py`, from the kit's PCells. `make layout`
writes build/layout/CELL.gds and measures LU.b and the wide-metal spacings on it
(`layout/rules.py`). Every device size is read from spice/CELL.sp when the script runs, so a
resized device is redrawn at its new size; the placement and wiring are written by hand in the
scripts (`layout/common.py` holds the drawing code both share).

![buf_in](buf_in_layout.png)

![buf_out](buf_out_layout.png)

## Construction

Each cell is one row of transistors on a common baseline, in groups: the substrate (NMOS with
their ptap1 ties) and one n-well per bulk net, each PMOS in the well its bulk pin names (the
script refuses any other placement). Within a transistor, the sources are strapped in Metal1
below the active area, the drains above it, and the gate fingers are joined by a poly bar with
one contact beyond the last strip. Each terminal rises on Metal2 to its net's Metal3 track;
the tracks run over the row, each only as far as its connections, and every port is labelled
on its track (Metal3 pin). Nothing in the cells is wider than 0.3 um except the MIM plates.

- Well ties (ntap1, 1 x 1 um) sit among their group's devices at mid-height, at least 1.25 um
  inside the well: the tie's nBuLay then lies inside the buried layer that the DRC deck derives
  under a wide well (NBL.a, NBL.d). Every P+ area is within 20 um of its well's tie (LU.a).
- Substrate ties (ptap1) stand at both ends and in the middle of each NMOS group. The output
  sink is 60 um long, so a tie strip runs along it.
- Neighbouring wells on different nets are 1.8 um apart (NW.b1).

## buf_in

From left to right: the NMOS group (feed mirrors MN0 and MN1, the well copy's tail and
inputs, the sinks of the level shifter, the replica and S2, the gate-line follower's mirror,
the EN inverter's NMOS and the power-down switches, with substrate ties between them), the VDD
well (tail MT1, keep-alive MTK and the start-up boost, the feed's stack switch MFS, feed diode
MP0 and mirror MP1, the well copy's mirror and stack switch, the PB mirrors of the shifter, the
floor and the follower, the inverter's PMOS), the s1 well (pair 1 and the switch), pair 2 in
three wells, then the replica well (WR: MR, MB and MA), the floor's well (fl: MFL) and the
follower's input pair (ft: MGA and MGB).

- Pair 1 is common-centroid: each device is drawn as two halves of W/2 in the order
  dummy, M1P, M1N, M1N, M1P, dummy, with the switch MSW after it in the same well.
- Pair 2 is common-centroid with each device in wells of its own net: M2N's first half (with a
  dummy at the outer end) in an INN well, both halves of M2P in one INP well, M2N's second half
  (and dummy) in a second INN well. An odd finger count is kept in each half (5 fingers of 5 um
  for the 5 x 10 um device), so that the halves are equal. INP, the string's high-impedance
  side, gets the single, smaller well.
- Dummies have every terminal on their well's net; LVS drops them (shorted devices), and
  parallel halves are merged before sizes are compared.

## buf_out

The row holds the NMOS group (sink MSNK, NB pass switch MPASS, MGND, the inverter's NMOS) and
the VDD well (output device MO, MOFF, the inverter's PMOS). The cap_cmim stands above the sink:
its bottom plate (Metal5) reaches down to a via stack on the VOUT track, and its top plate
(TopMetal1, the PLUS pin) runs down over the plate's edge to a TopVia1 on a Metal5 island and a
via stack on the CC track. OFF is a port that no device inside uses; it is a labelled track of
its own.

## Wells and extraction

The n-well to substrate junction is in no MOS model, and the kit's Magic extraction does not
give it either: the extracted buf_in has 8.2 fF from INP to VSS, all of it wiring, for a
154 um2 well. signoff's lvs refuses the kit's cparasitic in a schematic as an ideal element, so
the estimated well loads left spice/buf_in.sp (the LVS source). The junction of the two
input wells now stands in the parent, spice/buffer.sp, which both the schematic and the
extracted cell run under: area times 70.1 aF/um2 plus edge times 471 aF/um (the kit's n-well
to substrate junction data in its ngspice diode library, isolation box), at zero bias.

| net | drawn n-well | junction, zero bias (buffer.sp) | Magic, wiring on the net |
|---|---|---|---|
| INP (M2P) | 153.7 um2, 65.9 um of edge | 42 fF | 55.8 fF, of which 8.2 fF to VSS |
| INN (M2N, two wells) | 213.8 um2, 98.6 um of edge | 62 fF | 41.6 fF, of which 3.7 fF to VSS |

The input capacitance at INP from the layout is thus about 98 fF plus pair 2's gate and
junction terms in the models and the well copy's input gate, under the plan's 0.3 pF. Not
carried anywhere: the junctions of the s1 well (305 um2, pair 1's common source), the replica's
well WR (170 um2, driven by the well copy), the floor's well fl (53 um2) and the follower's
well ft (72 um2). The wiring figures are the sums of the extracted capacitors on each net in
the netlist that signoff's pex wrote for the run of signoff/buf_in.toml behind the table
below.

## Results

From `.ci/run` on a clean clone of commit c57e8c8 on 2026-12-27 (`signoff run signoff/buf_in.toml`
and `signoff run signoff/buf_out.toml`, extracted, parasitics "c", three corners each).

| cell | area | DRC | LVS | row | typ | slow | fast |
|---|---|---|---|---|---|---|---|
| buf_in | 8763 um2 | 0 errors | match | inwell_vbs >= 0 mV | 131.6 | 90.8 | 188.7 |
| buf_out | 3339 um2 | 0 errors | match | outswing_cc 1.0 to 1.4 pF | 1.21 | 1.33 | 1.09 |

`make layout` reports no LU.b or wide-metal violation on either cell. Every row of
signoff/nutrad.toml simulates both cells extracted (the README's table, same run). Before the
input stage's repairs, three benches were run at typ with both cells extracted and again with
`--schematic` on the same sources: handover vbs_rev_min_mv 75.2 against 68.0 mV, step
settle_us 6.01 against 5.89 us, loop ugf_dev_pct 17.8 against 18.7 % and pm_deg 68.7 against
69.0 degrees.

## Open

- The rows are long and flat. A second row of devices would halve buf_in's width, but with
  tracks over each row and links between them it came out larger in a first estimate, so the
  single row stays. With the well copy, the replica chain and the gate-line follower, buf_in
  holds 79 parts and 31 tracks and takes 8763 um2, more than the plan's 0.008 mm2 for the whole
  buffer: the track channel over the row is now most of its height.
- In buf_out the sink sets the width (six 4 um fingers of L = 10 um in line) and the cmim
  covers only a third of it.
- Only the two input wells carry a junction estimate (see above).
