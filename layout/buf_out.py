"""Layout of buf_out: the output device, the sink and the OFF logic in one row under Metal3
tracks, with the Miller cap_cmim to their right.

Usage: buf_out.py [SCHEMATIC] [GDS]   (defaults spice/buf_out.sp, build/layout/buf_out.gds)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import TAP, Canvas, Subcircuit, Tap, place_row, tap  # noqa: E402

CELL = "buf_out"
schematic = sys.argv[1] if len(sys.argv) > 1 else f"spice/{CELL}.sp"
target = sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{CELL}.gds"
circuit = Subcircuit(schematic, CELL)
mos = circuit.mos
canvas = Canvas(CELL)

groups = [
    (None, [tap("ptap1"), mos("XMSNK"), tap("ptap1"), mos("XMPASS"), mos("XMGND"),
            mos("XMIEN"), tap("ptap1")]),
    ("VDD", [mos("XMO"), tap("ntap1"), mos("XMOFF"), mos("XMIEP")]),
]
parts = place_row(canvas, groups)

# SINK TIE STRIP
# The sink is longer than 40 um: a strip of substrate tie along it keeps its middle within
# 20 um of a tie (LU.b).
sink = next(part for part in parts if part.name == "XMSNK")
strip = Tap(canvas, "ptap1", sink.active.left, sink.bottom - 0.4 - TAP, "VSS",
            w=sink.active.width())
strip.connect()

canvas.channel(0.0, ["VSS", "VDD", "EN", "enb", "NB", "nbo", "O1", "OFFB", "OFF", "VOUT", "CC"])

# MILLER CAPACITOR
# Bottom plate (Metal5) on VOUT through a stack beside it; the top plate (TopMetal1) runs
# out over the plate's edge to a TopVia1 on a Metal5 island, and down to the CC track.
top_net, bottom_net, w, l = circuit.cmim("XCC1")
x0 = max(part.right for part in parts) + 9.0
y0 = min(part.bottom for part in parts)
canvas.pcell("cmim", x0, y0, w=f"{w:g}u", l=f"{l:g}u")

x_bottom = x0 - 2.5
y = canvas.reach(bottom_net, x_bottom)
canvas.via(x_bottom, y, "Metal3", "Metal5")
canvas.box("Metal5", x_bottom - 0.3, y - 0.3, x0, y + 0.3)

x_top = x0 - 7.0
y = canvas.reach(top_net, x_top)
canvas.via(x_top, y, "Metal3", "Metal5")
canvas.box("Metal5", x_top - 0.5, y - 0.5, x_top + 0.5, y + 0.5)
canvas.box("TopVia1", x_top - 0.21, y - 0.21, x_top + 0.21, y + 0.21)
canvas.box("TopMetal1", x_top - 1.0, y - 1.0, x0 + 2.0, y + 1.0)

canvas.finish(circuit.ports)
canvas.write(target)
print(f"{CELL}: {len(parts) + 1} parts and a {w:g} x {l:g} um cap_cmim, "
      f"{canvas.area():.0f} um2 -> {target}")
