import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import LAYERS, ROOT, Drawing, db, snap  # noqa: E402

drawing = Drawing("karlin", ROOT / "build/layout/karlin.gds", ROOT / "doc/karlin_layout.png")
box, wire, via, label = drawing.box, drawing.wire, drawing.via, drawing.label
LEF = ROOT / "build/layout/karlin.lef"

# FLOORPLAN
# The core fills the left, its filter resistors along the bottom edge. The steering pair stands right of
# it, mirrored so that its outputs face the core, with its lower edge level with the core's. The buffer
# sits above the steering pair, its input spines facing the core. A 7.5 um channel between the core
# and the right column carries RANGE and SLEEP up to the top edge, CORP and CORN down to the bottom one,
# and the mode lines across from the core to the other two blocks.
# Coordinates are the macro's, and the helpers core, buf and steer take a point in a block's own frame.
CORE = (121.8, 93.0)
CHANNEL = 280.45  # the core's right edge
STEER_X = 288.0  # left edge of the mirrored steering pair and of the buffer
STEER = (STEER_X + 148.99, 8.4)
BUF = (STEER_X + 7.19, 80.14)
TOP = 146.72
RIGHT = STEER_X + 149.59


# Pins of the blocks' mode ports, at each block's edge facing the channel, in the block's own frame.
CORE_PINS = {"SLEEP": 30.1, "VCTL": -19.0, "HOLD": -11.0, "HOLDB": -13.0, "OFF": -15.0, "OFFB": -17.0}
STEER_PINS = {"OFF": 54.0, "OFFB": 56.0, "HOLD": 58.0, "HOLDB": 60.0}
BUF_PINS = {"OFFB": 32.98, "OFF": 34.98}
MODE_TRACKS = {"HOLD": 283.4, "HOLDB": 284.2, "OFF": 285.0, "OFFB": 285.8}


def core(x, y):
    return x + CORE[0], y + CORE[1]


def buf(x, y):
    return x + BUF[0], y + BUF[1]


def steer(x, y):
    return STEER[0] - x, STEER[1] + y


# BLOCKS
# Each block's own labels are dropped, so that the flattened macro carries only the top cell's names.
def load(name):
    library = gdstk.read_gds(str(ROOT / f"build/layout/{name}.gds"))
    known = {cell.name: cell for cell in drawing.library.cells}
    top = None
    for cell in library.cells:
        if cell.name == name:
            cell.remove(*cell.labels)
            top = cell
        if cell.name in known:
            assert len(cell.polygons) == len(known[cell.name].polygons), f"{cell.name} differs between blocks"
            continue
        drawing.library.add(cell)
    return top


def stack(net, x, y, lower):
    """Vias from a metal up to TopMetal2, with the larger TopMetal1 pad that TopVia2 needs."""
    if lower != "tm1":
        via(net, x, y, lower, "tm1")
    box("tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95, net)
    box("tv2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box("tm2", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)


PINS = []  # (net, layer, box, direction, use)


def pin(net, layer, x0, y0, x1, y1, direction="INPUT", use="SIGNAL"):
    box(layer, x0, y0, x1, y1, net)
    label(net, (x0 + x1) / 2, (y0 + y1) / 2, layer)
    PINS.append((net, layer, (snap(x0), snap(y0), snap(x1), snap(y1)), direction, use))


def main():
    drawing.place(load("core"), CORE)
    drawing.place(load("buf"), BUF)
    drawing.place(load("steer"), STEER, rotation=math.pi, x_reflection=True)

    # DATA INPUTS
    # From the filter resistors' heads left in Metal2 and down in Metal3. INN's head is 2 um lower, so it
    # runs 2 um further left, which makes both 9.53 um long. They cross each other once.
    for net, y, x in (("INP", -86.35, 234.8), ("INN", -88.35, 232.8)):
        hx, hy = core(115.88, y)
        via(net, hx, hy, "m1", "m2")
        wire("m2", net, (hx, hy), (x, hy))
        via(net, x, hy, "m2", "m3")
        wire("m3", net, (x, hy), (x, 0.5))
        pin(net, "m3", x - 0.15, 0.0, x + 0.15, 1.0)

    # CORRECTION OUTPUTS
    # The same pattern at the steering pair's outputs, OUTP 1.6 um above OUTN.
    for net, y, step in (("CORP", 3.2, 1.2), ("CORN", 1.6, 2.8)):
        ex, ey = steer(148.84, y)
        x = STEER_X - step
        wire("m2", net, (ex, ey), (x, ey))
        via(net, x, ey, "m2", "m3")
        wire("m3", net, (x, ey), (x, 0.5))
        pin(net, "m3", x - 0.15, 0.0, x + 0.15, 1.0, direction="OUTPUT")

    # VINT
    # Off the core's VINT track in Metal4, under the Metal5 bottom plate of the INN filter capacitor, up
    # the channel and onto the buffer's INP riser. It stays below the RANGE wire.
    start = core(113.2, -12.0)
    jog = 282.5
    end = buf(4.54, 13.66)
    via("VINT", *start, "m3", "m4")
    wire("m4", "VINT", start, (jog, start[1]), (jog, end[1]), end)
    via("VINT", *end, "m3", "m4")

    # VCTL
    # From the steering pair's CTL line straight up over its transistors to the buffer's OUT spine, and
    # across the buffer to its INM riser.
    # The via stands on one of the gate vias of the CTL line, as a pad beside it would leave a notch.
    ctl = steer(97.62, -1.16)
    out = buf(43.7, 24.0)
    inm = buf(13.96, 24.0)
    gap = 75.6  # between the steering pair and the buffer
    via("VCTL", *ctl, "m2", "m4")
    wire("m4", "VCTL", ctl, (ctl[0], gap), (out[0], gap), out, inm)
    via("VCTL", *inm, "m3", "m4")

    # The core parks the OTA's output on VCTL, so the gap line also runs left across the channel and
    # drops to the core's VCTL pin.
    park = core(0, CORE_PINS["VCTL"])
    turn = CHANNEL + 0.8
    wire("m4", "VCTL", (ctl[0], gap), (turn, gap), (turn, park[1]))
    via("VCTL", turn, park[1], "m2", "m4")
    wire("m2", "VCTL", (CHANNEL, park[1]), (turn, park[1]))

    # BIAS CURRENTS
    # IBUF and ISTEER leave the core's sinks in Metal3 below the vcp line and rise to TopMetal2.
    # ISTEER drops to TopMetal1 in the channel to pass under the VSS strap of the right column.
    ibuf, isteer = core(60.45, -69.0), core(72.53, -69.0)
    for net, (x, y) in (("IBUF", ibuf), ("ISTEER", isteer)):
        via(net, x, y + 1.9, "m2", "m3")
        wire("m3", net, (x, y + 1.9), (x, y))
        stack(net, x, y, "m3")
    bias_in = buf(4.74, 44.0)
    stack("IBUF", *bias_in, "m3")
    wire("tm2", "IBUF", ibuf, (ibuf[0], core(0, -50.0)[1]), (core(95.0, 0)[0], core(0, -50.0)[1]),
         (core(95.0, 0)[0], bias_in[1]), bias_in, width=2.0)
    drop = (282.4, core(0, -45.75)[1])
    wire("tm2", "ISTEER", isteer, (core(100.0, 0)[0], isteer[1]), (core(100.0, 0)[0], drop[1]), drop, width=2.0)
    stack("ISTEER", *drop, "tm1")
    steer_bias = steer(92.0, 36.65)
    via("ISTEER", *steer_bias, "m1", "tm1")
    wire("tm1", "ISTEER", drop, (steer_bias[0], drop[1]), steer_bias, width=1.64)

    # IREF, RANGE AND SLEEP
    # IREF rises from the core's reference lane to Metal5 and runs straight up to the top edge. RANGE
    # goes on up the channel in Metal3, and SLEEP beside it.
    # IREF passes the core's Metal5 oout line (y = -20 in the core) on TopMetal1.
    iref = core(30.0, -66.24)
    under, over = core(30.0, -23.0), core(30.0, -17.0)
    via("IREF", *iref, "m3", "m5")
    wire("m5", "IREF", iref, under)
    via("IREF", *under, "m5", "tm1")
    wire("tm1", "IREF", under, over, width=1.64)
    via("IREF", *over, "m5", "tm1")
    wire("m5", "IREF", over, (iref[0], TOP - 0.5))
    pin("IREF", "m5", iref[0] - 0.5, TOP - 1.0, iref[0] + 0.5, TOP)
    range_x = 281.0
    range_y = core(0, 4.16)[1]
    wire("m3", "RANGE", (CHANNEL - 0.3, range_y), (range_x, range_y), (range_x, TOP - 0.5))
    pin("RANGE", "m3", range_x - 0.15, TOP - 1.0, range_x + 0.15, TOP)
    sleep_x = 281.8
    sleep_y = core(0, CORE_PINS["SLEEP"])[1]
    wire("m2", "SLEEP", (CHANNEL, sleep_y), (sleep_x, sleep_y))
    via("SLEEP", sleep_x, sleep_y, "m2", "m3")
    wire("m3", "SLEEP", (sleep_x, sleep_y), (sleep_x, TOP - 0.5))
    pin("SLEEP", "m3", sleep_x - 0.15, TOP - 1.0, sleep_x + 0.15, TOP)

    # MODE LINES
    # From the core's edge in Metal2 to a Metal3 track each in the channel, and in Metal2 again into the
    # steering pair and, for OFF and OFFB, up into the buffer.
    for net, x in MODE_TRACKS.items():
        start = (CHANNEL, core(0, CORE_PINS[net])[1])
        ends = [(STEER_X, steer(0, STEER_PINS[net])[1])]
        if net in BUF_PINS:
            ends.append((STEER_X, buf(0, BUF_PINS[net])[1]))
        wire("m2", net, start, (x, start[1]))
        ys = [start[1]] + [y for _, y in ends]
        wire("m3", net, (x, min(ys)), (x, max(ys)))
        for y in ys:
            via(net, x, y, "m2", "m3")
        for end in ends:
            wire("m2", net, (x, end[1]), end)

    # VDD
    # A TopMetal2 strap along the top edge over the core's and the buffer's top rungs, and a branch
    # down past the buffer's right side to the steering pair's n-well rail.
    for n in range(12):
        stack("VDD", *core(7.5 + 9.0 * n, 52.62), "m1")
    for n in range(5):
        stack("VDD", *buf(3.0 + 9.0 * n, 55.54), "m1")
    rail = steer(0, 42.91)[1]
    for x in (68.0, 74.0, 80.0, 104.0, 114.0, 119.0):
        stack("VDD", *steer(x, 42.91), "m1")
    branch = STEER_X + 88.0
    box("tm2", 0.0, 134.5, branch + 4.9, TOP, "VDD")
    box("tm2", branch, rail - 1.3, branch + 4.9, TOP, "VDD")
    box("tm2", steer(121.0, 0)[0] - 1.0, rail - 1.3, branch + 4.9, rail + 1.3, "VDD")
    label("VDD", 20.0, TOP - 6.0, "tm2")
    PINS.append(("VDD", "tm2", (0.0, 134.5, 120.0, TOP), "INOUT", "POWER"))

    # VSS
    # A TopMetal2 strap down the steering pair's inner edge to the bottom edge, with branches to the
    # buffer's bottom rung and to the core's substrate ring above its filter capacitors.
    strap = (STEER_X, STEER_X + 4.9)
    for y in (14.0, 20.0, 26.0, 32.0):
        stack("VSS", *steer(147.84, y), "m2")
    for n in range(5):
        stack("VSS", *buf(3.0 + 9.0 * n, 0.3), "m1")
    ring_y = core(0, -5.59)[1]
    for n in range(13):
        x, y = core(138.0 + 1.5 * n, -5.59)
        box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("tm1", *core(137.0, -6.54), *core(157.0, -4.64), "VSS")
    for n in range(8):
        x, y = core(138.5 + 2.5 * n, -5.59)
        box("tv2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box("tm2", core(137.0, 0)[0], ring_y - 1.4, strap[1], ring_y + 1.4, "VSS")
    box("tm2", strap[0], buf(0, 0.3)[1] - 1.0, buf(40.0, 0)[0], buf(0, 0.3)[1] + 1.0, "VSS")
    box("tm2", strap[0], 0.0, strap[1], ring_y + 1.4, "VSS")
    label("VSS", (strap[0] + strap[1]) / 2, 2.0, "tm2")
    PINS.append(("VSS", "tm2", (strap[0], 0.0, strap[1], 10.0), "INOUT", "GROUND"))

    drawing.save(width=1000, height=360)
    write_lef()


# ABSTRACT
LEF_LAYERS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
              "tm1": "TopMetal1", "tm2": "TopMetal2"}


def write_lef():
    """The macro's outline, its pins and, on every metal, obstructions over all but the pins' own shapes."""
    layout = db.Layout()
    layout.read(str(drawing.gds))
    top = layout.cell("karlin")
    scale = 1000

    def rect(one):
        return db.Box(*(round(value * scale) for value in one))

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO karlin",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN karlin 0 0 ;",
             f"  SIZE {RIGHT:.3f} BY {TOP:.3f} ;", "  SYMMETRY X Y ;"]
    for net, layer, (x0, y0, x1, y1), direction, use in PINS:
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index))
        if metal.is_empty():
            continue
        pins = db.Region([rect(one) for _, own, one, _, _ in PINS if own == layer])
        keep = db.Region(metal.bbox()) - pins
        lines.append(f"    LAYER {name} ;")
        for piece in keep.decompose_trapezoids_to_region().each():
            b = piece.bbox()
            lines.append(f"      RECT {b.left / scale:.3f} {b.bottom / scale:.3f} "
                         f"{b.right / scale:.3f} {b.top / scale:.3f} ;")
    lines += ["  END", "END karlin", "", "END LIBRARY", ""]
    LEF.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
