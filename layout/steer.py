import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import GAP, ROOT, Drawing, Mos as KitMos, span as device_span  # noqa: E402

drawing = Drawing("steer", ROOT / "build/layout/steer.gds", ROOT / "doc/steer_layout.png")
box, wire, via, label, tap, pcell, drawn = (drawing.box, drawing.wire, drawing.via, drawing.label, drawing.tap,
                                            drawing.pcell, drawing.drawn)

# DEVICES
# Sizes and nets as in cells/steer.spice, w and l in um.
#         name: (kind, w, l, ng, drain, gate, source, bulk)
DEVICES = {
    "xmp_in": ("pmos", 5, 10, 1, "IBIAS", "IBIAS", "VDD", "VDD"),
    "xmp_rep": ("pmos", 5, 10, 1, "vrefs", "IBIAS", "VDD", "VDD"),
    "xmp_tail": ("pmos", 5, 10, 1, "ntref", "IBIAS", "VDD", "VDD"),
    "xmn_tcas": ("nmos", 8, 0.5, 1, "ntref", "vrefs", "ntbot", "VSS"),
    "xmn_tref": ("nmos", 20, 2, 2, "ntbot", "ntref", "VSS", "VSS"),
    "xmn_tail": ("nmos", 480, 2, 48, "tail", "ntref", "VSS", "VSS"),
    "xmn_ref": ("nmos", 96, 0.5, 12, "OUTP", "refgate", "srcp", "VSS"),
    "xmn_ctl": ("nmos", 96, 0.5, 12, "OUTN", "CTL", "srcn", "VSS"),
    "xmn_rep": ("nmos", 8, 0.5, 1, "vrefs", "vrefs", "rep0", "VSS"),
    "xmn_hold": ("nmos", 1, 1, 1, "refgate8", "HOLDB", "refgate", "VSS"),
    "xmn_hold_d": ("nmos", 0.5, 1, 1, "refgate", "HOLD", "refgate", "VSS"),
    "xmp_off_ref": ("pmos", 1, 0.5, 1, "IBIAS", "OFFB", "VDD", "VDD"),
    "xmn_off_tail": ("nmos", 1, 0.5, 1, "ntref", "OFF", "VSS", "VSS"),
}

#          name: (w, l, first node, second node)
RESISTORS = {
    "xrs_ref_1": (1, 5.515, "srcp", "srcp_mid"),
    "xrs_ref_2": (1, 5.515, "srcp_mid", "tail"),
    "xrs_ctl_1": (1, 5.515, "srcn", "srcn_mid"),
    "xrs_ctl_2": (1, 5.515, "srcn_mid", "tail"),
    **{f"xrr_{n}": (1, 11.3, f"rep{n - 1}", "reptail" if n == 12 else f"rep{n}") for n in range(1, 13)},
    **{f"xrf_{n}": (1, 125, "reptail" if n == 1 else f"floor{n - 1}", "VSS" if n == 4 else f"floor{n}")
       for n in range(1, 5)},
    **{f"xrv_{n}": (0.5, 121.5, "vrefs" if n == 1 else f"refgate{n - 1}", f"refgate{n}")
       for n in range(1, 9)},
}
CAP = 51.6  # xcv, refgate over VSS

UNIT = 10.0  # finger of the tail mirror


def span(name, fingers=None):
    return device_span(DEVICES[name], fingers)


def Mos(name, *args, **kwargs):
    return KitMos(drawing, DEVICES[name], *args, **kwargs)


def stub(net, x, y0, y1):
    """A Metal1 strip from a gate strap to a lane."""
    box("m1", x - 0.14, min(y0, y1) - 0.145, x + 0.14, max(y0, y1) + 0.145, net)


def lanes(devices, parity, y, net, reach=None):
    """Vias on the strips of one parity of several devices, joined by one Metal2 lane."""
    xs = [sx for device in devices for n, sx in enumerate(device.strips) if n % 2 == parity]
    for x in xs:
        via(net, x, y, "m1", "m2")
    ends = xs + ([reach] if reach is not None else [])
    wire("m2", net, (min(ends), y), (max(ends), y))


def column_tie(x, y0, y1):
    """A substrate tie column between two rails, with Metal1 reaching into both."""
    tap("p", "VSS", x, y0, x + 0.6, y1)
    box("m1", x + 0.16, y0 - 0.44, x + 0.44, y1 + 0.44, "VSS")


# STEERING PAIR
# The 12 units of each half alternate, A B A B on the left and B A B A on the right, so that both halves
# share a centroid, with a dummy at both ends. Gates face down: refgate at strap height, CTL a step lower
# through Metal1 stubs. Lanes over the units carry the drains and sources to the right.

PAIR_ORDER = "AB" * 6 + "BA" * 6
PAIR_LANES = {"OUTN": 0.2, "OUTP": 0.4, "srcn": 0.6, "srcp": 0.8}


def pair_width():
    return (len(PAIR_ORDER) + 2) * span("xmn_ref", 1) + (len(PAIR_ORDER) + 1) * GAP


def pair(x0, y0, rail):
    h = DEVICES["xmn_ref"][1] / DEVICES["xmn_ref"][3]
    step = span("xmn_ref", 1) + GAP
    roles = ["dummy"] + [{"A": "xmn_ref", "B": "xmn_ctl"}[kind] for kind in PAIR_ORDER] + ["dummy"]
    units = []
    for n, role in enumerate(roles):
        x = x0 + n * step
        if role == "dummy":
            unit = Mos("xmn_ref", x, y0, "VSS", "VSS", flip=True, width=h, fingers=1, gate="VSS")
            unit.tie((0, 1))
            unit.drop((0 if n == 0 else 1,), rail, "VSS")
        else:
            drain, _, source = DEVICES[role][4:7]
            unit = Mos(role, x, y0, source, drain, flip=True, width=h, fingers=1)
        units.append(unit)
    active = units[1:-1]

    levels = {net: y0 + share * h for net, share in PAIR_LANES.items()}
    for unit in active:
        unit.pin(0, unit.nets[0], levels[unit.nets[0]])
        unit.pin(1, unit.nets[1], levels[unit.nets[1]])
    ends = {net: [unit.strips[unit.nets.index(net)] for unit in active if net in unit.nets] for net in levels}

    strap = active[0].strap
    gates = {"refgate": (strap, []), "CTL": (strap - 0.8, [])}
    for unit in active:
        middle = unit.x + unit.aw / 2
        y, xs = gates[unit.gate]
        if unit.gate == "CTL":
            stub("CTL", middle, strap, y)
        via(unit.gate, middle, y, "m1", "m2")
        xs.append(middle)
    return {"levels": levels, "ends": ends, "gates": gates}


# TAIL ARRAY
# Two rows of 10 um fingers with their gates facing a channel between them. Each row holds a dummy, six
# tail units as one 12-finger device, a centre group and six more units and a dummy. The centre groups
# cross: the tail reference unit's halves sit on opposite diagonals, the tail cascode beside the upper
# one and the replica's pair unit beside the lower one. The channel carries ntref and vrefs in Metal2.

def centre_width():
    return span("xmn_tref", 1) + GAP + span("xmn_tcas")


def row_width():
    return 2 * span("xmn_tail", 1) + 2 * span("xmn_tail", 12) + centre_width() + 4 * GAP


def tail_row(x0, y, upper, rail):
    """One row; y is the bottom of the upper row or the top of the lower one."""
    dummy, group = span("xmn_tail", 1), span("xmn_tail", 12)
    xs = [x0, x0 + dummy + GAP]
    centre = xs[1] + group + GAP
    xs += [centre + centre_width() + GAP]
    xs += [xs[2] + group + GAP]

    def place(name, x, even, odd, **kwargs):
        h = kwargs.get("width", DEVICES[name][1]) / kwargs.get("fingers", DEVICES[name][3])
        return Mos(name, x, y if upper else y - h, even, odd, flip=upper, **kwargs)

    found = {}
    for x, outer in ((xs[0], 0), (xs[3], 1)):
        unit = place("xmn_tail", x, "VSS", "VSS", width=UNIT, fingers=1, gate="VSS")
        unit.tie((0, 1))
        unit.drop((outer,), rail, "VSS")
    found["groups"] = [place("xmn_tail", x, "VSS", "tail", width=12 * UNIT, fingers=12) for x in xs[1:3]]
    for group in found["groups"]:
        group.drop(range(0, 13, 2), rail, "VSS")
    half = dict(width=UNIT, fingers=1)
    if upper:
        found["tref"] = place("xmn_tref", centre, "VSS", "ntbot", **half)
        found["tcas"] = place("xmn_tcas", centre + span("xmn_tref", 1) + GAP, "ntbot", "ntref")
        found["tref"].drop((0,), rail, "VSS")
    else:
        found["rep"] = place("xmn_rep", centre, "rep0", "vrefs")
        found["rep"].tie((1,))
        found["tref"] = place("xmn_tref", centre + span("xmn_rep") + GAP, "ntbot", "VSS", **half)
        found["tref"].drop((1,), rail, "VSS")
    found["centre"] = centre
    return found


def tail_array(x0, lower_top, tracks):
    """The two rows, the channel between them and the ties around them; returns the nets' anchors."""
    # The straps of both rows and the two lanes between them stand 0.9 um apart.
    channel = {"L2": lower_top + 1.26, "L1": lower_top + 2.16}
    upper_bottom = lower_top + 3.46
    height = DEVICES["xmn_tail"][1] / DEVICES["xmn_tail"][3]
    bottom_rail, top_rail = lower_top - height - 1.2, upper_bottom + height + 0.6
    lower = tail_row(x0, lower_top, False, bottom_rail + 0.3)
    upper = tail_row(x0, upper_bottom, True, top_rail + 0.3)
    strap_low, strap_high = lower["groups"][0].strap, upper["groups"][0].strap

    # gates: ntref on L1, vrefs on L2
    for low, high in zip(lower["groups"], upper["groups"]):
        for n in range(4):
            x = low.x + 2.0 + 8.0 * n
            stub("ntref", x, strap_low, strap_high)
            via("ntref", x, channel["L1"], "m1", "m2")
    tref_high, tref_low = upper["tref"], lower["tref"]
    for device, strap in ((tref_high, strap_high), (tref_low, strap_low)):
        x = device.x + device.aw / 2
        stub("ntref", x, strap, channel["L1"])
        via("ntref", x, channel["L1"], "m1", "m2")
    vrefs_gates = []
    for device, strap in ((upper["tcas"], strap_high), (lower["rep"], strap_low)):
        x = device.x + device.aw / 2
        stub("vrefs", x, strap, channel["L2"])
        via("vrefs", x, channel["L2"], "m1", "m2")
        vrefs_gates.append(x)
    wire("m2", "ntref", (x0, channel["L1"]), (x0 + row_width(), channel["L1"]))

    # tail cascode: its source meets the upper reference half in Metal1, its drain drops to L1 in Metal3
    tcas = upper["tcas"]
    box("m1", tref_high.strips[1] - 0.08, upper_bottom + 3.86, tcas.strips[0] + 0.08, upper_bottom + 4.14, "ntbot")
    via("ntref", tcas.strips[1], upper_bottom + 2.0, "m1", "m3")
    wire("m3", "ntref", (tcas.strips[1], upper_bottom + 2.0), (tcas.strips[1], channel["L1"]))
    via("ntref", tcas.strips[1], channel["L1"], "m2", "m3")

    # ntbot from the upper reference half down to the lower one
    riser, low_y = tref_high.strips[1], lower_top - 3.0
    via("ntbot", riser, upper_bottom + 7.5, "m1", "m3")
    wire("m3", "ntbot", (riser, upper_bottom + 7.5), (riser, low_y))
    via("ntbot", riser, low_y, "m2", "m3")
    # as tall as the via pads, which stand only 0.12 um apart
    wire("m2", "ntbot", (riser, low_y), (tref_low.strips[0], low_y), width=0.38)
    via("ntbot", tref_low.strips[0], low_y, "m1", "m2")

    # tail lanes to their track, the replica's source to its own
    tail_levels = [lower_top - 5.0, upper_bottom + 5.0]
    for row, y in zip((lower, upper), tail_levels):
        lanes(row["groups"], 1, y, "tail", tracks["tail"])
        via("tail", tracks["tail"], y, "m2", "m3")
    rep0 = lower_top - 7.0
    lower["rep"].pin(0, "rep0", rep0)
    wire("m2", "rep0", (lower["rep"].strips[0], rep0), (tracks["rep0"], rep0))
    via("rep0", tracks["rep0"], rep0, "m2", "m3")

    # substrate ties: rails above and below, columns at both sides
    right = x0 + row_width() + 0.6
    tap("p", "VSS", x0 - 1.2, top_rail, right + 0.6, top_rail + 0.6)
    for x in (x0 - 1.2, right):
        column_tie(x, bottom_rail + 0.6, top_rail)
    return {"channel": channel, "vrefs_gates": vrefs_gates, "tail": tail_levels, "rep0": rep0,
            "bottom_rail": bottom_rail, "top_rail": top_rail, "centre": lower["centre"] + centre_width() / 2}


# PMOS REFERENCE
# One row in one n-well, xmp_in in the middle, dummies at both ends, gates facing down on one strap.

def pmos_row(centre, y0, rail):
    name = "xmp_in"
    unit = span(name)
    x_in = centre - unit / 2
    xs = [x_in - 2 * (unit + GAP), x_in - unit - GAP, x_in, x_in + unit + GAP, x_in + 2 * (unit + GAP)]
    found = {}
    for x, role in zip(xs, ("dummy", "xmp_rep", "xmp_in", "xmp_tail", "dummy")):
        if role == "dummy":
            device = Mos(name, x, y0, "VDD", "VDD", flip=True, gate="VDD")
            device.tie((0, 1))
            device.drop((0 if x < centre else 1,), rail, "VDD")
        else:
            device = Mos(role, x, y0, "VDD", DEVICES[role][4], flip=True)
            device.drop((0,), rail, "VDD")
            found[role] = device
    found["xmp_in"].tie((1,))
    box("m1", found["xmp_rep"].x + 0.34, found["xmp_in"].strap - 0.14, found["xmp_tail"].right - 0.34,
        found["xmp_in"].strap + 0.14, "IBIAS")
    found["left"], found["right"] = xs[0], xs[-1] + unit
    return found


# RESISTORS
# Every rppd runs along x, placed by its top edge. Rungs in a stack are joined end to end in Metal1.

def rung(name, x0, top, reverse=False):
    """One rppd; returns its heads, keyed left and right, as (x, y, net). reverse puts its first node right."""
    w, length, first, second = RESISTORS[name]
    drawing.place(pcell("rppd", w=w, l=length, b=0), (x0, top), rotation=-1.5707963267948966)
    y = top - w / 2
    left, right = (second, first) if reverse else (first, second)
    heads = {"left": (x0 - 0.215, y, left), "right": (x0 + length + 0.215, y, right)}
    for x, _, net in heads.values():
        drawn["m1"][net].append((x - 0.195, y - w / 2 + 0.02, x + 0.195, y + w / 2 - 0.02))
    return heads


def join(one, other):
    """Metal1 between two heads on the same side of neighbouring rungs."""
    (x, ya, net), (_, yb, _) = one, other
    box("m1", x - 0.195, min(ya, yb), x + 0.195, max(ya, yb), net)


def serpentine(names, x0, tops, first_right):
    """Rungs in series, each one's end joined to the next one's start on alternating sides."""
    placed = []
    for n, (name, top) in enumerate(zip(names, tops)):
        reverse = (n % 2 == 0) == first_right
        placed.append(rung(name, x0, top, reverse))
        if n:
            side = "right" if reverse else "left"
            join(placed[-2][side], placed[-1][side])
    return placed


def drop_to(net, head, x, y):
    """From a resistor head across in Metal2 to a Metal3 track at x, which it meets at height y."""
    hx, hy, _ = head
    via(net, hx, hy, "m1", "m2")
    wire("m2", net, (hx, hy), (x, hy))
    via(net, x, hy, "m2", "m3")
    wire("m3", net, (x, hy), (x, y))


# TOP LEVEL

PITCH = 2.0  # rungs of 1 um
FILTER_PITCH = 1.5  # rungs of 0.5 um


def main():
    # FLOORPLAN
    # The pair sits at the bottom under the tail array and the PMOS row. The R_S halves and the replica's
    # units stand in one stack right of them, with the floor above the stack and the VREFS filter along
    # the top edge. The filter's capacitor fills the left side, with the hold switch on its top edge.
    cap_top = 44.0
    x0 = CAP + 6.1
    pair_y = 0.0
    shared_rail = pair_y + DEVICES["xmn_ref"][1] / DEVICES["xmn_ref"][3] + 0.6
    lower_top = shared_rail + 1.2 + UNIT
    right_ring = x0 + row_width() + 1.2
    tracks = {net: right_ring + 1.0 + 0.8 * n for n, net in enumerate(("tail", "srcn", "srcp", "rep0"))}
    stack_x = tracks["rep0"] + 1.6
    stack_right = stack_x + RESISTORS["xrr_1"][1]
    edge = stack_right + 3.2

    # ARRAYS
    tap("p", "VSS", x0 - 1.2, shared_rail, edge - 0.6, shared_rail + 0.6)
    steering = pair(x0 + (row_width() - pair_width()) / 2, pair_y, shared_rail + 0.3)
    tail = tail_array(x0, lower_top, tracks)
    pmos_y = tail["top_rail"] + 3.15
    n_rail = pmos_y + 5.6
    pmos = pmos_row(tail["centre"], pmos_y, n_rail + 0.3)
    off_ref = Mos("xmp_off_ref", pmos["right"] + GAP, pmos_y, "VDD", "IBIAS", flip=True)
    off_ref.drop((0,), n_rail + 0.3, "VDD")
    tap("n", "VDD", pmos["left"], n_rail, off_ref.right, n_rail + 0.6)
    well_top = n_rail + 1.3
    box("nwell", pmos["left"] - 0.7, pmos_y - 1.6, off_ref.right + 0.7, well_top)
    box("tgo", x0 - 2.0, pair_y - 2.0, right_ring + 0.4, well_top + 0.3)

    # RESISTORS
    # From the bottom: the R_S halves A B B A with the tail ends on the left, the replica's twelve units,
    # the floor, and the filter at the top.
    tops = [shared_rail + 3.2 + PITCH * n for n in range(16)]
    halves = [rung(name, stack_x, top, reverse=name.endswith("_2"))
              for name, top in zip(("xrs_ref_2", "xrs_ctl_2", "xrs_ctl_1", "xrs_ref_1"), tops)]
    replica = serpentine([f"xrr_{n}" for n in range(1, 13)], stack_x, tops[4:], first_right=True)
    floor_bottom = max(tops[-1] + PITCH, well_top + 2.0)
    floor_tops = [floor_bottom + 1.0 + PITCH * n for n in range(4)]
    floor_x = stack_right - RESISTORS["xrf_1"][1]
    floor = serpentine([f"xrf_{n}" for n in range(1, 5)], floor_x, floor_tops, first_right=True)
    join(replica[-1]["right"], floor[0]["right"])
    filter_tops = [floor_tops[-1] + 2.5 + FILTER_PITCH * n for n in range(8)]
    filters = serpentine([f"xrv_{n}" for n in range(1, 9)], floor_x, filter_tops, first_right=False)

    # R_S HALVES
    join(halves[0]["left"], halves[1]["left"])
    join(halves[1]["right"], halves[2]["right"])
    for head in (halves[0]["right"], halves[3]["right"]):
        via("srcp_mid", head[0], head[1], "m1", "m2")
    wire("m2", "srcp_mid", halves[0]["right"][:2], halves[3]["right"][:2])
    drop_to("tail", halves[0]["left"], tracks["tail"], tail["tail"][1])
    drop_to("srcn", halves[2]["left"], tracks["srcn"], steering["levels"]["srcn"])
    drop_to("srcp", halves[3]["left"], tracks["srcp"], steering["levels"]["srcp"])
    drop_to("rep0", replica[0]["right"], tracks["rep0"], tail["rep0"])
    for net in ("srcn", "srcp"):
        y = steering["levels"][net]
        wire("m2", net, (min(steering["ends"][net]), y), (tracks[net], y))
        via(net, tracks[net], y, "m2", "m3")

    # OUTPUTS AND CONTROL TO THE RIGHT EDGE
    for net in ("OUTP", "OUTN"):
        y = steering["levels"][net]
        wire("m2", net, (min(steering["ends"][net]), y), (edge, y))
        label(net, edge - 0.3, y, "m2")
    ctl_y, ctl_xs = steering["gates"]["CTL"]
    wire("m2", "CTL", (min(ctl_xs), ctl_y), (edge, ctl_y))
    label("CTL", edge - 0.3, ctl_y, "m2")

    # FLOOR TO THE SUBSTRATE RAIL
    hx, hy, _ = floor[-1]["right"]
    via("VSS", hx, hy, "m1", "m2")
    wire("m2", "VSS", (hx, hy), (edge - 1.0, hy), (edge - 1.0, shared_rail + 0.3))
    via("VSS", edge - 1.0, shared_rail + 0.3, "m1", "m2")

    # VREFS: replica drain, tail cascode and replica gates, and the filter's start
    vrefs_x = pmos["xmp_rep"].strips[1]
    drain_y = pmos_y + 2.5
    lane_y = floor_tops[-1] + 1.0
    via("vrefs", vrefs_x, drain_y, "m1", "m3")
    wire("m3", "vrefs", (vrefs_x, tail["channel"]["L2"]), (vrefs_x, lane_y))
    via("vrefs", vrefs_x, tail["channel"]["L2"], "m2", "m3")
    wire("m2", "vrefs", (vrefs_x, tail["channel"]["L2"]), (max(tail["vrefs_gates"]), tail["channel"]["L2"]))
    via("vrefs", vrefs_x, lane_y, "m2", "m3")
    fx, fy, _ = filters[0]["left"]
    wire("m2", "vrefs", (vrefs_x, lane_y), (fx, lane_y), (fx, fy))
    via("vrefs", fx, fy, "m1", "m2")

    # NTREF: the tail reference's PMOS drain
    ntref_x = pmos["xmp_tail"].strips[1]
    via("ntref", ntref_x, drain_y, "m1", "m3")
    wire("m3", "ntref", (ntref_x, drain_y), (ntref_x, tail["channel"]["L1"]))
    via("ntref", ntref_x, tail["channel"]["L1"], "m2", "m3")

    # REFERENCE GATE: capacitor top plate and the pair's refgate lane
    cap_y = cap_top - CAP
    drawing.place(pcell("cmim", w=CAP, l=CAP), (0.0, cap_y))
    drawn["m5"]["VSS"].append((-0.6, cap_y - 0.6, CAP + 0.6, cap_top + 0.6))
    drawn["tm1"]["refgate"].append((0.5, cap_y + 0.5, CAP - 0.5, cap_top - 0.5))
    strap_y, gate_xs = steering["gates"]["refgate"]
    plate_x = CAP + 2.9
    via("refgate", plate_x, strap_y, "m2", "tm1")
    box("tm1", CAP - 1.0, strap_y - 0.82, plate_x, strap_y + 0.82, "refgate")
    wire("m2", "refgate", (plate_x, strap_y), (max(gate_xs), strap_y))

    # CAPACITOR BOTTOM PLATE TO THE SUBSTRATE TIES
    strap = (tail["bottom_rail"] + tail["top_rail"]) / 2
    box("m5", CAP, strap - 2.0, x0 - 0.9, strap + 2.0, "VSS")
    via("VSS", x0 - 0.9, strap, "m1", "m5")

    # REFERENCE HOLD
    # The switch and its dummy stand on the capacitor's top edge, the dummy between the switch and the
    # plate's riser, so that refgate is a few microns of Metal1 and one via stack. The filter end comes
    # down to them in Metal3 and the hold lines arrive over the filter in Metal2.
    hold_y = cap_top + 2.5
    switch = Mos("xmn_hold", 10.0, hold_y, "refgate8", "refgate")
    dummy = Mos("xmn_hold_d", switch.right + GAP, hold_y, "refgate", "refgate")
    plate_y = hold_y - 0.75
    for sx in (switch.strips[1], *dummy.strips):
        box("m1", sx - 0.08, plate_y, sx + 0.08, hold_y, "refgate")
    box("m1", switch.strips[1] - 0.08, plate_y - 0.14, dummy.strips[1] + 0.08, plate_y + 0.14, "refgate")
    riser_x = dummy.x + 0.34
    via("refgate", riser_x, plate_y, "m1", "tm1")
    box("tm1", riser_x - 0.82, cap_top - 2.0, riser_x + 0.82, plate_y, "refgate")

    gx, gy, _ = filters[-1]["left"]
    via("refgate8", gx, gy, "m1", "m3")
    via("refgate8", switch.strips[0], hold_y + 0.5, "m1", "m3")
    wire("m3", "refgate8", (gx, gy), (switch.strips[0], gy), (switch.strips[0], hold_y + 0.5))

    # hold substrate tie, onto the capacitor's bottom plate
    tie_x = switch.x - 1.8
    tap("p", "VSS", tie_x, hold_y - 0.5, tie_x + 0.6, hold_y + 1.5)
    box("m1", tie_x + 0.16, plate_y - 0.25, tie_x + 0.44, hold_y - 0.4, "VSS")
    via("VSS", tie_x + 0.3, plate_y - 0.25, "m1", "m5")
    box("m5", tie_x - 0.01, cap_top, tie_x + 0.61, plate_y - 0.25, "VSS")
    box("tgo", tie_x - 0.7, plate_y - 0.9, dummy.right + 1.5, hold_y + 3.0)

    # POWER-DOWN
    # The IBIAS pull-up closes the PMOS row in its well, the tail gate pull-down stands right of the well
    # above the tail array's top tie.
    off_tail = Mos("xmn_off_tail", off_ref.right + 3.1, pmos_y + 1.79, "VSS", "ntref")
    off_tail.drop((0,), tail["top_rail"] + 0.3, "VSS")
    ibias_x = pmos["xmp_tail"].strips[1] - 1.0
    via("IBIAS", off_ref.strips[1], pmos_y + 0.5, "m1", "m2")
    wire("m2", "IBIAS", (off_ref.strips[1], pmos_y + 0.5), (ibias_x, pmos_y + 0.5), (ibias_x, off_ref.strap))
    via("IBIAS", ibias_x, off_ref.strap, "m1", "m2")
    via("ntref", off_tail.strips[1], drain_y, "m1", "m2")
    wire("m2", "ntref", (ntref_x, drain_y), (off_tail.strips[1], drain_y))

    # SLEEP CONTROLS TO THE RIGHT EDGE
    # The floor's VSS return holds the edge in Metal2 up to y = 52.6, so every control enters above it.
    # OFF and OFFB come down to their gates in Metal3 over that return.
    controls = {"OFF": 54.0, "OFFB": 56.0, "HOLD": 58.0, "HOLDB": 60.0}
    for net, device, x in (("OFF", off_tail, edge - 2.84), ("OFFB", off_ref, edge - 2.04)):
        gate_x = device.x + device.aw / 2
        via(net, gate_x, device.strap, "m1", "m2")
        wire("m2", net, (gate_x, device.strap), (x, device.strap))
        via(net, x, device.strap, "m2", "m3")
        wire("m3", net, (x, device.strap), (x, controls[net]))
        via(net, x, controls[net], "m2", "m3")
        wire("m2", net, (x, controls[net]), (edge, controls[net]))
    for net, device in (("HOLD", dummy), ("HOLDB", switch)):
        gate_x = device.x + device.aw / 2
        via(net, gate_x, device.strap, "m1", "m2")
        wire("m2", net, (gate_x, device.strap), (gate_x, controls[net]), (edge, controls[net]))
    for net, y in controls.items():
        label(net, edge - 0.3, y, "m2")

    # PORTS
    label("VSS", x0, shared_rail + 0.3, "m1")
    label("VDD", pmos["left"] + 1.0, n_rail + 0.3, "m1")
    label("IBIAS", pmos["xmp_in"].x + 2.0, pmos["xmp_in"].strap, "m1")

    drawing.save()


if __name__ == "__main__":
    main()
