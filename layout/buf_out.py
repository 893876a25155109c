"""Layout of buf_out: the output device, the sink and the OFF logic in one row under Metal3
tracks, with the Miller cap_cmim above them.

Usage: buf_out.py [SCHEMATIC] [GDS]   (defaults spice/buf_out.sp, build/layout/buf_out.gds)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import TAP, Canvas, Subcircuit, Tap, pcell_text, place_row, tap  # noqa: E402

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
# Above the row. The bottom plate (Metal5) reaches down to the VOUT track; the top plate
# (TopMetal1) runs down over the plate's edge to a TopVia1 on a Metal5 island over the CC track.
top_net, bottom_net, w, l = circuit.cmim("XCC1")
x0 = min(part.left for part in parts) + 1.0
y0 = max(max(part.top for part in parts), max(canvas.tracks.values())) + 2.5
canvas.pcell("cmim", x0, y0, w=pcell_text(w), l=pcell_text(l))

x = x0 + 5.0
y = canvas.reach(bottom_net, x)
canvas.via(x, y, "Metal3", "Metal5")
canvas.box("Metal5", x - 0.3, y - 0.3, x + 0.3, y0)

x = x0 + 15.0
y = canvas.reach(top_net, x)
canvas.via(x, y, "Metal3", "Metal5")
canvas.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
canvas.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
canvas.box("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y0 + 2.0)

canvas.finish(circuit.ports)
canvas.write(target)
print(f"{CELL}: {len(parts) + 1} parts and a {w:g} x {l:g} um cap_cmim, "
      f"{canvas.area():.0f} um2 -> {target}")
