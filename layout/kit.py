import os
import shutil
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python"),
                str(KIT / "python/sg13g2_pycell_lib")]
import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

# The kit's PCell library writes and deletes fixed file names in the temporary folder while it
# loads, so two layouts built at once (the planted faults) race. It loads in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="karlin_kit_")
import sg13g2_pycell_lib  # noqa: E402,F401
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
          "tv2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 2.0}
WIRE = 0.3  # below the 0.39 um width where the wider spacing of M2.e and alike starts
GAP = 0.7  # between active areas in a row; 0.6 leaves pSD 0.24 um apart (pSD.b)


def snap(value):
    return round(value * 200) / 200


def span(device, fingers=None):
    """Width of a transistor's active area; device is (kind, w, l, ng, ...)."""
    _, _, length, ng = device[:4]
    ng = fingers or ng
    return 0.68 + ng * length + (ng - 1) * 0.38


class Drawing:
    """One block's top cell, with every net-carrying shape kept per layer for the spacing check."""

    def __init__(self, name, gds, png):
        self.gds, self.png = Path(gds), Path(png)
        self.library = gdstk.Library("karlin", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.drawn = defaultdict(lambda: defaultdict(list))
        self.pcells = {}
        self.scratch = tempfile.TemporaryDirectory(prefix="karlin_pcells_")

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        if net:
            self.drawn[layer][net].append((x0, y0, x1, y1))

    def wire(self, layer, net, *points, width=WIRE):
        """A Manhattan path whose ends reach half a width past its end points."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, net)

    def via(self, net, x, y, lower, upper):
        """Cuts and landing pads from one metal up to another, centred on (x, y)."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            half = {"m1": 0.145, "m5": 0.31, "tm1": 0.82}.get(metal, 0.19)
            self.box(metal, x - half, y - half, x + half, y + half, net)
        for metal in levels[:-1]:
            half = 0.21 if metal == "m5" else 0.095
            self.box(CUTS[metal], x - half, y - half, x + half, y + half)

    def label(self, net, x, y, layer):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=25))

    def contacts(self, x0, y0, x1, y1):
        """A row or column of contacts along the middle of a box at least 0.3 um across."""
        along_x = x1 - x0 >= y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        count = max(1, int((length - 0.02) / 0.36))
        start = (length - (count * 0.36 - 0.2)) / 2
        for n in range(count):
            offset = start + n * 0.36
            if along_x:
                cy = (y0 + y1) / 2
                self.box("cont", x0 + offset, cy - 0.08, x0 + offset + 0.16, cy + 0.08)
            else:
                cx = (x0 + x1) / 2
                self.box("cont", cx - 0.08, y0 + offset, cx + 0.08, y0 + offset + 0.16)

    def tap(self, kind, net, x0, y0, x1, y1):
        """A substrate (p) or n-well (n) tie: active area, contacts and Metal1."""
        self.box("activ", x0, y0, x1, y1)
        if kind == "p":
            self.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0, y0, x1, y1)
        if x1 - x0 >= y1 - y0:
            cy = (y0 + y1) / 2
            self.box("m1", x0 + 0.02, cy - 0.14, x1 - 0.02, cy + 0.14, net)
        else:
            cx = (x0 + x1) / 2
            self.box("m1", cx - 0.14, y0 + 0.02, cx + 0.14, y1 - 0.02, net)

    def ladder(self, kind, net, x0, x1, ys, columns=()):
        """Ties in rungs at heights ys, between rails at x0 and x1 and at the x positions in columns.

        Each rail piece stops at the rungs, so that no two rows of contacts cross; Metal1 joins them all."""
        for y in ys:
            self.tap(kind, net, x0, y, x1, y + 0.6)
        for below, above in zip(ys, ys[1:]):
            for x in [x0, x1 - 0.6, *columns]:
                self.tap(kind, net, x, below + 0.6, x + 0.6, above)
                self.box("m1", x + 0.16, below + 0.16, x + 0.44, above + 0.44, net)

    # KIT PCELLS
    # Each PCell is drawn by KLayout, flattened, stripped of its texts and read back as a gdstk cell.
    def pcell(self, kind, **values):
        name = kind + "_" + "_".join(f"{key}{value:g}" for key, value in values.items()).replace(".", "p")
        if name not in self.pcells:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(name)
            given = {key: str(value) if key in ("ng", "b") else f"{value:g}u" for key, value in values.items()}
            device = layout.create_cell(kind, "SG13_dev", given)
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
            cell.flatten(True)
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
            path = Path(self.scratch.name) / f"{name}.gds"
            layout.write(str(path))
            self.pcells[name] = next(one for one in gdstk.read_gds(str(path)).cells if one.name == name)
            self.library.add(self.pcells[name])
        return self.pcells[name]

    def place(self, cell, origin, **transform):
        self.top.add(gdstk.Reference(cell, origin, **transform))

    # CHECKS AND OUTPUT
    def spacing_faults(self):
        """Shapes of different nets on one metal that touch or come closer than the metal's spacing."""
        faults = []
        for layer, nets in self.drawn.items():
            regions = {net: db.Region([db.Box(*(round(value * 1000) for value in one)) for one in boxes]).merged()
                       for net, boxes in nets.items()}
            names = sorted(regions)
            for n, first in enumerate(names):
                grown = regions[first].sized(round(SPACE[layer] * 1000) - 1)
                for second in names[n + 1:]:
                    common = grown & regions[second]
                    if not common.is_empty():
                        centre = common.bbox().center()
                        faults.append(f"{layer}: {first} and {second} at "
                                      f"({centre.x / 1000:.2f}, {centre.y / 1000:.2f})")
        return faults

    def save(self, width=1000, height=520):
        """Write the GDS and its picture, unless two nets touch or come too close."""
        if faults := self.spacing_faults():
            raise SystemExit("shorts or narrow gaps between nets:\n" + "\n".join(faults))
        self.gds.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(self.gds))
        view = lay.LayoutView()
        view.load_layout(str(self.gds), True)
        view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        self.png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(self.png), width, height)


class Mos:
    """A transistor PCell with a poly bar and a Metal1 strap on its gates, above it or, flipped, below it.

    device is (kind, w, l, ng, drain, gate, source, bulk). (x, y) is the lower left corner of the active
    area. even and odd name the nets of the source/drain strips, counted from the left.
    """

    def __init__(self, drawing, device, x, y, even, odd, flip=False, width=None, fingers=None, gate=None):
        kind, w, length, ng, _, own_gate, _, _ = device
        self.drawing = drawing
        self.ng = fingers or ng
        self.w = width or w
        self.x, self.y, self.h = snap(x), snap(y), self.w / self.ng
        self.aw = span(device, self.ng)
        self.right, self.top = self.x + self.aw, self.y + self.h
        cell = drawing.pcell(kind + "HV", w=self.w, l=length, ng=self.ng)
        drawing.place(cell, (self.x, self.top) if flip else (self.x, self.y), x_reflection=flip)
        self.strips = [self.x + 0.15 + n * (length + 0.38) for n in range(self.ng + 1)]
        self.nets = [even if n % 2 == 0 else odd for n in range(self.ng + 1)]
        for sx, net in zip(self.strips, self.nets):
            drawing.drawn["m1"][net].append((sx - 0.08, self.y, sx + 0.08, self.top))
        sign, self.edge = (-1, self.y) if flip else (1, self.top)
        self.gate, self.strap = gate or own_gate, self.edge + sign * 0.36
        drawing.box("poly", self.x + 0.34, self.edge + sign * 0.18, self.right - 0.34, self.edge + sign * 0.58)
        drawing.contacts(self.x + 0.34, self.strap - 0.14, self.right - 0.34, self.strap + 0.14)
        drawing.box("m1", self.x + 0.34, self.strap - 0.14, self.right - 0.34, self.strap + 0.14, self.gate)

    def pin(self, strip, net, y):
        """A via from one strip to Metal2 at height y."""
        self.drawing.via(net, self.strips[strip], y, "m1", "m2")

    def drop(self, strips, y, net):
        """Extend strips in Metal1 to height y, away from the gate."""
        for n in strips:
            sx = self.strips[n]
            self.drawing.box("m1", sx - 0.08, y, sx + 0.08, self.y if y < self.y else self.top, net)

    def lane(self, parity, y, net, reach=None):
        """Vias on every strip of one parity at height y, joined by Metal2 and carried on to x = reach."""
        xs = [sx for n, sx in enumerate(self.strips) if n % 2 == parity]
        for sx in xs:
            self.drawing.via(net, sx, y, "m1", "m2")
        ends = xs + ([reach] if reach is not None else [])
        self.drawing.wire("m2", net, (min(ends), y), (max(ends), y))

    def tie(self, parities):
        """Join the strips of the given parities to the gate strap, widened to the device's full width."""
        self.drawing.box("m1", self.x + 0.07, self.strap - 0.14, self.right - 0.07, self.strap + 0.14, self.gate)
        for n, sx in enumerate(self.strips):
            if n % 2 in parities:
                self.drawing.box("m1", sx - 0.08, self.edge, sx + 0.08, self.strap, self.gate)
