#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS_MAGIC = b"\x00\x06\x00\x02"     # HEADER record, the first one of every GDSII stream

# KIT LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
TIE_REACH = 20.0        # um, LU.b
ARC_POINTS = 256        # per full circle, which keeps a 20 um arc within 3 nm of its radius
SHARP_CORNERS = 5       # sizing mode that cuts no corner off, because they are rounded afterwards
REACH_RESOLUTION = 2    # dbu
SEARCH_FACTOR = 2       # larger spacings are reported as over twice the rule

# rule, layer name, layer, line wider than, run longer than, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_MAGIC:
            raise LayoutError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = " ".join(str(error).split(", in file")[0].split()) or "read failed"
        raise LayoutError(f"{path}: unreadable, {reason}") from None
    top = layout.cell(top_name)
    if top is None:
        raise LayoutError(f"{path}: no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def grown(shapes, distance):
    # Size and round each convex piece by itself. Rounding a merged polygon goes wrong where an
    # edge next to a concave corner is shorter than the radius.
    result = db.Region()
    for polygon in shapes.each():
        for piece in polygon.decompose_convex():
            result.insert(db.Region(piece).sized(distance, SHARP_CORNERS).rounded_corners(0, distance, ARC_POINTS))
    return result


def worst_tie_distance(layout, top):
    """Farthest point of any N+ area outside NWell from a contacted substrate tie, in um, and where it is."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) in cell {top.name}")
    psd = region(layout, top, PSD)
    substrate_out = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    nplus = activ - psd - region(layout, top, NSD_BLOCK) - substrate_out
    ptap = (activ & psd) - substrate_out
    landed = region(layout, top, CONT) & region(layout, top, METAL1) & ptap
    ties = ptap.interacting(landed)
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, None

    # Grow the ties until they cover every N+ area
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    farthest = nplus
    while high - low > REACH_RESOLUTION:
        middle = (low + high) // 2
        uncovered = nplus - grown(ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, farthest = middle, uncovered
    return high * layout.dbu, next(farthest.each()).bbox().center()


def worst_wide_spacing(layout, top, layer, wider, run, space):
    """Smallest space beside a line wider than `wider` over a run longer than `run`, in um."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    lines = metal - region(layout, top, IND) if layer == TOPMETAL2 else metal
    half = round(wider / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(SEARCH_FACTOR * space / dbu),
        metrics=db.Region.Projection,
        min_projection=round(run / dbu) + 1,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance)
    if pairs.is_empty():
        return None, None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return closest.distance() * dbu, closest.bbox().center()


def report(layout, rule, layer, text, place, bound, limit, passed):
    line = f"{rule:<7} {layer:<10} {text:>13}  {bound} {limit:.2f} um  {'PASS' if passed else 'FAIL'}"
    if place is not None:
        line += f"  at ({place.x * layout.dbu:.3f}, {place.y * layout.dbu:.3f})"
    print(line)
    return passed


def check(layout, top):
    passed = True
    dbu = layout.dbu

    reach, place = worst_tie_distance(layout, top)
    if reach is None:
        text = "none"
    elif math.isinf(reach):
        text = "no tie"
    else:
        text = f"{reach:.3f} um"
    passed &= report(layout, "LU.b", "Activ", text, place, "max", TIE_REACH, reach is None or reach <= TIE_REACH)

    for rule, name, layer, wider, run, space in SPACING_RULES:
        figure, place = worst_wide_spacing(layout, top, layer, wider, run, space)
        if figure is None:
            text, met = f"over {SEARCH_FACTOR * space:.2f} um", True
        else:
            text, met = f"{figure:.3f} um", round(figure / dbu) >= round(space / dbu)
        passed &= report(layout, rule, name, text, place, "min", space, met)
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    parser.add_argument("--top", default="core")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load(arguments.gds, arguments.top)
        passed = check(layout, top)
    except LayoutError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
