"""Drawing code shared by the buffer's layout scripts: the kit's PCells, wires, vias, ports.

Coordinates are in um. Each transistor is the kit's PCell, with its sources strapped below the
active area, its drains above and its gates on a poly bar with one contact at the right end.
Every terminal then rises on Metal2 to its net's Metal3 track; the tracks run over the row.
"""

import os
import re
import sys
from pathlib import Path

import pya

KIT = Path(os.environ.get("KLAYOUT_PATH") or
           Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# GDS layers (the kit's layer map)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal3": (30, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

TRACK_WIDTH = 0.3   # under the wide-metal threshold of every layer
TRACK_PITCH = 0.7
WIRE = 0.21         # Metal2 risers, as wide as a via pad
BAR = 0.3           # source and drain straps, gate pad
RISER_MIN = 0.7     # 0.21 x 0.7 um passes Metal2's least area
PAD = 0.4           # Metal4 pad of a via stack: 0.16 um2 passes the least area
GAP = 0.4           # part to part inside a group
WELL_SPACE = 1.8    # n-wells on different nets (NW.b1)
WELL_TO_N = 1.0     # n-well to N+ active and substrate ties, with margin
TAP = 1.0           # tie size (NBL.a)
TAP_INSET = 1.25    # well edge to a well tie's active: its nBuLay stays 1 um inside
SI = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


# SUBCIRCUIT

def value_um(text):
    """A SPICE length such as '10u', '0.15u' or '2e-6', in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    number, suffix = match.groups()
    return float(number) * SI[suffix] if suffix else float(number) * 1e6


class Subcircuit:
    """Ports and instances of one .subckt in a hand-written SPICE file."""

    def __init__(self, path, cell):
        self.ports = None
        self.instances = {}
        inside = False
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split(";")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                if inside:
                    self.ports = [w for w in words[2:] if "=" not in w]
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Xx":
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                self.instances[words[0]] = (plain[:-1], plain[-1], params)
        if self.ports is None or not self.instances:
            raise ValueError(f"{path}: no .subckt {cell} with instances")

    def mos(self, name, share=1.0):
        """Part spec of a MOS instance, or of a share of its width (a common-centroid half).

        A share keeps the finger count when it is odd and halves it when it is even.
        """
        nodes, model, params = self.instances[name]
        if model not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            raise ValueError(f"{name}: not a low-voltage MOS ({model})")
        w, l, ng = value_um(params["w"]), value_um(params["l"]), int(params.get("ng", "1"))
        if share != 1.0:
            w, ng = w * share, (ng // 2 if ng % 2 == 0 else ng)
        kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
        return ("mos", name, kind, (w, l, ng), tuple(nodes[:3]), nodes[3])

    def dummy(self, name, net, share=1.0):
        """A dummy of one finger of a device (or of its share), every terminal on net."""
        _, _, kind, (w, l, ng), _, _ = self.mos(name, share)
        return ("mos", f"{name}_dummy", kind, (w / ng, l, 1), (net, net, net), net)

    def cmim(self, name):
        """(top plate, bottom plate, w, l) of a cap_cmim instance."""
        nodes, model, params = self.instances[name]
        if model != "cap_cmim":
            raise ValueError(f"{name}: not a cap_cmim ({model})")
        return nodes[0], nodes[1], value_um(params["w"]), value_um(params["l"])


def tap(kind):
    """A tie on the group's own net: ntap1 in a well, ptap1 (VSS) in the substrate."""
    return ("tap", kind)


def snap(value, grid=0.01):
    """A coordinate on the drawing grid (the deck's is 5 nm; origins use 10 nm)."""
    return round(round(value / grid) * grid, 4)


def pcell_text(value):
    return f"{round(value, 4):g}u"


def bounds(boxes):
    """Bounding box of a list of boxes, or None for an empty list."""
    if not boxes:
        return None
    box = boxes[0]
    for other in boxes[1:]:
        box = box + other
    return box


# CANVAS

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYER.items()}
        self.pins = {key: self.layout.layer(*spec) for key, spec in PIN.items()}
        self.tracks = {}
        self.risers = []
        self.reaches = []
        self.wells = []

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def pcell(self, name, x, y, **params):
        """Place one of the kit's PCells with its origin at (x, y); returns the instance."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                                  pya.DTrans(snap(x), snap(y))))

    def shapes(self, instance, layer):
        """Boxes of one layer in a placed PCell, in top-cell um, duplicates removed."""
        cell = self.layout.cell(instance.cell_index)
        trans = instance.dcplx_trans
        boxes = {(b.left, b.bottom, b.right, b.top)
                 for b in (trans * s.dbbox() for s in cell.shapes(self.index[layer]).each())}
        return sorted(pya.DBox(*b) for b in boxes)

    def via(self, x, y, bottom, top):
        """A via stack centred on (x, y) from metal `bottom` to metal `top` (names)."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            if low < level < high:
                self.box(METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            else:
                self.box(METALS[level], x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)

    def channel(self, y0, order):
        """Metal3 tracks from y0 upwards, one a net, in the given order."""
        for i, net in enumerate(order):
            self.tracks[net] = y0 + i * TRACK_PITCH

    def riser(self, net, x, y):
        """Metal1 point (x, y) to the net's Metal3 track: Via1, a Metal2 riser, Via2."""
        self.risers.append((net, x, y))

    def reach(self, net, x):
        """Extend the net's track to x; returns the track's y."""
        self.reaches.append((net, x))
        return self.tracks[net]

    def finish(self, ports):
        """Draw the risers and each track over its span, and label every port on its track.

        A port that nothing inside uses gets a short labelled track of its own.
        """
        spans = {}
        for net, x, y in self.risers:
            track = self.tracks[net]
            self.via(x, y, "Metal1", "Metal2")
            low, high = min(y, track), max(y, track)
            short = max(0.0, RISER_MIN - (high - low)) / 2   # Metal2 least area (M2.d)
            self.box("Metal2", x - WIRE / 2, low - short, x + WIRE / 2, high + short)
            self.via(x, track, "Metal2", "Metal3")
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        for net, x in self.reaches:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        start = min(left for left, _ in spans.values())
        for net in ports:
            if net not in spans:
                spans[net] = (start, start + 1.0)
        for net, (left, right) in spans.items():
            y = self.tracks[net]
            left -= 1.0 if net in ports else 0.3
            self.box("Metal3", left, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2)
            if net in ports:
                box = pya.DBox(left, y - TRACK_WIDTH / 2, left + 0.6, y + TRACK_WIDTH / 2)
                self.top.shapes(self.pins["Metal3"]).insert(box)
                self.top.shapes(self.pins["Metal3"]).insert(pya.DText(net, left + 0.3, y))

    def area(self):
        box = self.top.dbbox()
        return box.width() * box.height()

    def well_report(self):
        """Area (um2) and perimeter (um) of the n-wells on each net."""
        report = {}
        for net, box in self.wells:
            area, perimeter = report.get(net, (0.0, 0.0))
            report[net] = (area + box.width() * box.height(),
                           perimeter + 2 * (box.width() + box.height()))
        return report

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# TRANSISTORS AND TIES

class Mos:
    """A kit MOS with source strap below, drain strap above and a gate contact at the right.

    Strips alternate source and drain from the left, as the PCell draws them; the terminals
    rise to their tracks from the left source strip, the first drain strip and the gate pad.
    """

    def __init__(self, canvas, name, kind, size, x, y, nets):
        self.canvas = canvas
        self.name = name
        self.w, self.l, self.ng = size
        self.nets = dict(zip("dgs", nets))
        instance = canvas.pcell(kind, x, y, w=pcell_text(self.w), l=pcell_text(self.l),
                                ng=str(self.ng))
        strips = sorted({(round(b.center().x, 4), b.bottom, b.top)
                         for b in canvas.shapes(instance, "Metal1")})
        if len(strips) != self.ng + 1:
            raise RuntimeError(f"{name}: {len(strips)} contact strips, {self.ng + 1} expected")
        fingers = canvas.shapes(instance, "GatPoly")
        self.active = bounds(canvas.shapes(instance, "Activ"))
        self.well = bounds(canvas.shapes(instance, "NWell"))
        poly_bottom = min(b.bottom for b in fingers)
        poly_top = max(b.top for b in fingers)
        half = 0.08

        # gate bar and contact
        pad_x = strips[-1][0] + half + 0.22 + BAR / 2
        canvas.box("GatPoly", min(b.left for b in fingers), poly_top, pad_x + 0.22,
                   poly_top + 0.36)
        pad_y = poly_top + 0.18
        canvas.box("Cont", pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08)
        canvas.box("Metal1", pad_x - BAR / 2, pad_y - BAR / 2, pad_x + BAR / 2, pad_y + BAR / 2)

        # source strap
        source_top = min(s[1] for s in strips) - 0.22
        sources = strips[0::2]
        for xs, bottom, _ in sources:
            canvas.box("Metal1", xs - half, source_top - BAR, xs + half, bottom)
        canvas.box("Metal1", sources[0][0] - half, source_top - BAR,
                   max(sources[0][0] + BAR / 2, sources[-1][0] + half), source_top)

        # drain strap
        drain_bottom = max(max(s[2] for s in strips), pad_y + BAR / 2) + 0.22
        drains = strips[1::2]
        for xs, _, top in drains:
            canvas.box("Metal1", xs - half, top, xs + half, drain_bottom + BAR)
        canvas.box("Metal1", drains[0][0] - BAR / 2, drain_bottom, drains[-1][0] + half,
                   drain_bottom + BAR)

        self.pin = {"s": (sources[0][0], source_top - BAR / 2),
                    "d": (drains[0][0], drain_bottom + BAR / 2), "g": (pad_x, pad_y)}
        self.bottom = min(source_top - BAR, poly_bottom, self.active.bottom)
        self.top = drain_bottom + BAR
        self.left = self.active.left
        self.right = pad_x + 0.22

    def connect(self):
        for terminal, net in self.nets.items():
            self.canvas.riser(net, *self.pin[terminal])


class Tap:
    """A kit substrate tie (ptap1) or well tie (ntap1) on its net, width w along x."""

    def __init__(self, canvas, kind, x, y, net, w=TAP):
        self.canvas = canvas
        self.name = f"{kind}_{net}"
        instance = canvas.pcell(kind, x, y, w=pcell_text(w), l=pcell_text(TAP))
        self.active = canvas.shapes(instance, "Activ")[0]
        self.net = net
        self.left, self.right = self.active.left, self.active.right
        self.bottom, self.top = self.active.bottom, self.active.top
        self.well = bounds(canvas.shapes(instance, "NWell"))

    def connect(self):
        centre = self.active.center()
        self.canvas.riser(self.net, snap(centre.x), snap(centre.y))


# ROW PLACEMENT

def place_row(canvas, groups):
    """Place groups of parts left to right on one baseline; draw each group's n-well.

    groups: (well net, or None for the substrate, [part specs]); a part spec comes from
    Subcircuit.mos, Subcircuit.dummy or tap. A PMOS must sit in the well its bulk names,
    an NMOS in the substrate (VSS). Returns the parts, left to right.
    """
    parts = []
    x = 0.0
    last_well = None
    for index, (well, specs) in enumerate(groups):
        lead = 0.0
        if well:
            lead = 0.31 if specs[0][0] == "mos" else TAP_INSET   # well edge to first active
        if index:
            if well and last_well:
                x = last_well.right + WELL_SPACE + lead
            elif last_well:
                x = last_well.right + WELL_TO_N
            else:
                x += WELL_TO_N + lead
        members = []
        taps = []
        for spec in specs:
            if spec[0] == "mos":
                _, name, kind, size, nets, bulk = spec
                if bulk != (well if kind == "pmos" else "VSS") or (kind == "nmos" and well):
                    raise ValueError(f"{name}: bulk {bulk} placed in {well or 'substrate'}")
                part = Mos(canvas, name, kind, size, x, 0.0, nets)
                members.append(part)
                x = part.right + GAP
            else:
                if (spec[1] == "ntap1") != bool(well):
                    raise ValueError(f"{spec[1]} placed in {well or 'substrate'}")
                taps.append((spec[1], well or "VSS", x))
                x += TAP + GAP

        # Ties at mid-height, where a well tie's nBuLay lies inside the buried layer that
        # the DRC deck derives under a wide well (NBL.a, NBL.d).
        middle = sum(p.active.center().y for p in members) / len(members) if members else 0.0
        for kind, net, left in taps:
            members.append(Tap(canvas, kind, left, max(0.0, middle - TAP / 2), net))

        last_well = None
        if well:
            boxes = [part.well for part in members if isinstance(part, Mos)]
            boxes += [part.active.enlarged(TAP_INSET, TAP_INSET)
                      for part in members if isinstance(part, Tap)]
            box = bounds(boxes)
            canvas.box("NWell", box.left, box.bottom, box.right, box.top)
            canvas.wells.append((well, box))
            last_well = box
        else:
            x = max(part.right for part in members)
        parts += members
    for part in parts:
        part.connect()
    return parts
