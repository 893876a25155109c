"""A small PNG of each drawn cell, beside its GDS's name in doc/ (doc/CELL_layout.png).

Usage: png.py GDS [GDS ...]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 1400   # pixels


def draw(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "true")):
        view.set_config(key, value)
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: png.py GDS [GDS ...]")
    for name in sys.argv[1:]:
        gds = Path(name)
        if not gds.is_file():
            sys.exit(f"png: no {gds}")
        target = Path("doc") / f"{gds.stem}_layout.png"
        draw(gds, target)
        print(f"{gds} -> {target}")
