"""Layout of buf_in: one row of devices under Metal3 tracks, one a net.

Usage: buf_in.py [SCHEMATIC] [GDS]   (defaults spice/buf_in.sp, build/layout/buf_in.gds)

Sizes come from the subcircuit at run time; the placement is by hand. The subcircuit holds
no estimated well loads: signoff's lvs refuses the kit's cparasitic as an ideal element, and
Magic's extraction gives no n-well junction capacitance, so the pair-2 wells' junction
estimate stands in the parent (spice/buffer.sp), where the schematic and the extracted cell
both see it.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import Canvas, Subcircuit, place_row, tap  # noqa: E402

CELL = "buf_in"
schematic = sys.argv[1] if len(sys.argv) > 1 else f"spice/{CELL}.sp"
target = sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{CELL}.gds"
circuit = Subcircuit(schematic, CELL)
mos, dummy = circuit.mos, circuit.dummy
canvas = Canvas(CELL)

# GROUPS, LEFT TO RIGHT
# Each group is one n-well (its net) or the substrate (None). A well's tie sits among its
# devices to keep every P+ area within 20 um of it (LU.a).
groups = [
    (None, [tap("ptap1"), mos("XMN0"), tap("ptap1"), mos("XMN1"), mos("XMCS"), tap("ptap1"),
            mos("XMSS"), tap("ptap1"), mos("XMCF"), mos("XMCG"), mos("XMCD"), tap("ptap1"), mos("XMBS"), tap("ptap1"),
            mos("XMRS"), mos("XMGC"), mos("XMGD"), tap("ptap1"), mos("XMIEN"), mos("XMK1"),
            mos("XMK2"), mos("XMK3"), mos("XMK4"), mos("XMK5"), mos("XMK6"), mos("XMK7"),
            mos("XMK8"), mos("XMK9"), mos("XMK10"), mos("XMK11"), mos("XMK12"), mos("XMK13"),
            tap("ptap1")]),
    ("VDD", [mos("XMT1"), tap("ntap1"), mos("XMTK"), tap("ntap1"), mos("XMTB"), mos("XMSB"),
             mos("XMFS"), mos("XMP0"), tap("ntap1"), mos("XMP1"), mos("XMCL"), mos("XMCM"),
             tap("ntap1"), mos("XMAS"), mos("XMFP"), mos("XMGT"), mos("XMCW"), mos("XMIEP"),
             tap("ntap1")]),

    # pair 1 ABBA between dummies, then the switch
    ("s1", [dummy("XM1P", "s1", 0.5), mos("XM1P", 0.5), mos("XM1N", 0.5), tap("ntap1"),
            mos("XM1N", 0.5), mos("XM1P", 0.5), dummy("XM1P", "s1", 0.5), mos("XMSW")]),

    # Pair 2 ABBA. M2P's halves share one well (INP, the string's side, gets the smaller
    # well); M2N's halves sit in a well each on INN, which VOUT drives.
    ("INN", [dummy("XM2N", "INN", 0.5), mos("XM2N", 0.5), tap("ntap1")]),
    ("INP", [mos("XM2P", 0.5), tap("ntap1"), mos("XM2P", 0.5)]),
    ("INN", [tap("ntap1"), mos("XM2N", 0.5), dummy("XM2N", "INN", 0.5)]),

    # replica and level shifter beside pair 2, the copy's floor, then the gate-line
    # follower's input pair
    ("WR", [mos("XMR"), tap("ntap1"), mos("XMB"), mos("XMA"), tap("ntap1")]),
    ("fl", [mos("XMFL"), tap("ntap1")]),
    ("ft", [mos("XMGA"), tap("ntap1"), mos("XMGB")]),
]

parts = place_row(canvas, groups)
canvas.channel(0.0, ["VSS", "VDD", "EN", "enb", "OFF", "OFFB", "PB", "NB", "VSW", "bs", "s1",
                     "swd", "vf", "p2d", "F1", "F2", "INP", "INN", "s2", "G2", "ct", "cm", "cs",
                     "WR", "x", "sr", "fl", "g2r", "ft", "fm"])
canvas.finish(circuit.ports)
canvas.write(target)

print(f"{CELL}: {len(parts)} parts, {canvas.area():.0f} um2 -> {target}")
for net, (area, perimeter) in sorted(canvas.well_report().items()):
    print(f"  n-well {net}: {area:.1f} um2, {perimeter:.1f} um of edge")
