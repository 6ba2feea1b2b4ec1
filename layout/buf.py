import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import GAP, ROOT, Drawing, Mos, snap, span  # noqa: E402

# DEVICES
# Sizes and nets as in cells/buf.spice, w and l in um.
#         name: (kind, w, l, ng, drain, gate, source, bulk)
DEVICES = {
    "xmp_ref": ("pmos", 4, 4, 1, "IBIAS", "IBIAS", "VDD", "VDD"),
    "xmp_nref": ("pmos", 4, 4, 1, "nbias", "IBIAS", "VDD", "VDD"),
    "xmn_nref": ("nmos", 8, 2, 1, "nbias", "nbias", "VSS", "VSS"),
    "xmn_pcas_sink": ("nmos", 4, 2, 1, "pcascode", "nbias", "VSS", "VSS"),
    "xmp_pcas": ("pmos", 1, 4, 1, "pcascode", "pcascode", "VDD", "VDD"),
    "xmp_ncas_source": ("pmos", 2, 4, 1, "ncascode", "IBIAS", "VDD", "VDD"),
    "xmn_ncas": ("nmos", 0.8, 10, 1, "ncascode", "ncascode", "VSS", "VSS"),
    "xmn_pclass_sink": ("nmos", 8, 2, 1, "pclass", "nbias", "VSS", "VSS"),
    "xmp_pclass_out": ("pmos", 4, 0.5, 1, "pclass_mid", "pclass_mid", "VDD", "VDD"),
    "xmp_pclass_ab": ("pmos", 4, 1, 1, "pclass", "pclass", "pclass_mid", "VDD"),
    "xmp_nclass_source": ("pmos", 4, 4, 1, "nclass", "IBIAS", "VDD", "VDD"),
    "xmn_nclass_out": ("nmos", 1, 0.5, 1, "nclass_mid", "nclass_mid", "VSS", "VSS"),
    "xmn_nclass_ab": ("nmos", 1, 1, 1, "nclass", "nclass", "nclass_mid", "VSS"),
    "xmp_tail": ("pmos", 6, 4, 1, "ptail", "IBIAS", "VDD", "VDD"),
    "xmp_inp": ("pmos", 20, 1, 2, "fold_nr", "INP", "ptail", "ptail"),
    "xmp_inm": ("pmos", 20, 1, 2, "fold_nl", "INM", "ptail", "ptail"),
    "xmn_tail": ("nmos", 12, 2, 2, "ntail", "nbias", "VSS", "VSS"),
    "xmn_inp": ("nmos", 10, 1, 2, "fold_pr", "INP", "ntail", "VSS"),
    "xmn_inm": ("nmos", 10, 1, 2, "fold_pl", "INM", "ntail", "VSS"),
    "xmp_top_l": ("pmos", 16, 1, 2, "fold_pl", "mirror", "VDD", "VDD"),
    "xmp_top_r": ("pmos", 16, 1, 2, "fold_pr", "mirror", "VDD", "VDD"),
    "xmp_cas_l": ("pmos", 8, 1, 1, "mirror", "pcascode", "fold_pl", "VDD"),
    "xmp_cas_r": ("pmos", 8, 1, 1, "gate_p", "pcascode", "fold_pr", "VDD"),
    "xmn_cas_l": ("nmos", 4, 1, 1, "float", "ncascode", "fold_nl", "VSS"),
    "xmn_cas_r": ("nmos", 4, 1, 1, "gate_n", "ncascode", "fold_nr", "VSS"),
    "xmn_sink_l": ("nmos", 16, 2, 2, "fold_nl", "nbias", "VSS", "VSS"),
    "xmn_sink_r": ("nmos", 16, 2, 2, "fold_nr", "nbias", "VSS", "VSS"),
    "xmp_float": ("pmos", 4, 1, 1, "float", "pclass", "mirror", "VDD"),
    "xmn_float": ("nmos", 1, 1, 1, "mirror", "nclass", "float", "VSS"),
    "xmp_class": ("pmos", 4, 1, 1, "gate_n", "pclass", "gate_p", "VDD"),
    "xmn_class": ("nmos", 1, 1, 1, "gate_p", "nclass", "gate_n", "VSS"),
    "xmp_out": ("pmos", 24, 0.5, 6, "OUT", "gate_p", "VDD", "VDD"),
    "xmn_out": ("nmos", 6, 0.5, 6, "OUT", "gate_n", "VSS", "VSS"),
    "xmp_off_ref": ("pmos", 1, 0.5, 1, "IBIAS", "OFFB", "VDD", "VDD"),
    "xmp_off_pcas": ("pmos", 1, 0.5, 1, "pcascode", "OFFB", "VDD", "VDD"),
    "xmp_off_pclass": ("pmos", 1, 0.5, 1, "pclass", "OFFB", "VDD", "VDD"),
    "xmp_off_mirror": ("pmos", 1, 0.5, 1, "mirror", "OFFB", "VDD", "VDD"),
    "xmn_off_nref": ("nmos", 1, 0.5, 1, "nbias", "OFF", "VSS", "VSS"),
    "xmn_off_nclass": ("nmos", 1, 0.5, 1, "nclass", "OFF", "VSS", "VSS"),
    "xmp_off_gate": ("pmos", 1, 0.5, 1, "gate_p", "OFFB", "VDD", "VDD"),
    "xmn_off_gate": ("nmos", 1, 0.5, 1, "gate_n", "OFF", "VSS", "VSS"),
    "xmn_off_out": ("nmos", 1, 0.5, 1, "OUT", "OFF", "VSS", "VSS"),
}

# As in cells/buf.spice; a MIM's top plate comes first.
#          name: (w, l, top plate, bottom plate)
CAPACITORS = {
    "xc_miller": (30.5, 30.5, "OUT", "gate_n"),
    "xc_supply": (25.8, 25.8, "gate_p", "VDD"),
}

# ROWS
# From the top: P1 under the VDD tie rung with its gates facing down, P2 with its gates facing up,
# N1 (the two input pairs among the NMOS) with its gates facing down, and N2 over the VSS rung with
# its gates facing up. The channels between them carry Metal2 tracks: upper between P1 and P2,
# middle between P2 and N1, lower between N1 and N2. Nets that need two channels rise on Metal3
# spines left of the rows, or right of them for the output stage's nets beside the capacitors.
# Each class-AB replica stands next to its output device, with fingers of the same width.
ROWS = {
    "P1": ["xmp_tail", "xmp_nref", "xmp_ref", "xmp_nclass_source", "xmp_ncas_source", "xmp_pcas"],
    "P2": ["xmp_top_l", "xmp_top_r", "xmp_cas_l", "xmp_cas_r", "xmp_float", "xmp_pclass_ab", "xmp_class",
           "xmp_pclass_out", "xmp_out"],
    "N1": ["pmos_pair", "nmos_pair", "xmn_cas_l", "xmn_cas_r", "xmn_float", "xmn_nclass_ab", "xmn_class",
           "xmn_nclass_out", "xmn_out"],
    "N2": ["xmn_pcas_sink", "xmn_pclass_sink", "xmn_nref", "xmn_tail", "xmn_sink_l", "xmn_sink_r", "xmn_ncas"],
}
FLIPPED = {"P1": True, "P2": False, "N1": True, "N2": False}
FACING = {"P1": (None, "upper"), "P2": ("upper", "middle"), "N1": ("middle", "lower"), "N2": ("lower", None)}

# Where each device's drain, source and gate go: a channel, several channels (the strip then
# carries the net across its row), "rail" for sources on the row's tie rung, None for a diode's drain.
ROUTES = {
    "xmp_tail": ("upper", "rail", "upper"),
    "xmp_nref": ("upper", "rail", "upper"),
    "xmp_ref": (None, "rail", "upper"),
    "xmp_nclass_source": ("upper", "rail", "upper"),
    "xmp_ncas_source": ("upper", "rail", "upper"),
    "xmp_pcas": (None, "rail", "upper"),
    "xmp_top_l": ("upper", "rail", "upper"),
    "xmp_top_r": ("upper", "rail", "upper"),
    "xmp_cas_l": ("upper", "upper", "upper"),
    "xmp_cas_r": ("upper", "upper", "upper"),
    "xmp_float": ("middle", "upper", "upper"),
    "xmp_pclass_ab": (None, "upper", "upper"),
    "xmp_class": ("middle", "upper", "upper"),
    "xmp_pclass_out": (None, "rail", "upper"),
    "xmp_out": ("middle", "rail", "upper"),
    "xmn_cas_l": ("middle", "lower", "lower"),
    "xmn_cas_r": (("middle", "lower"), "lower", "lower"),
    "xmn_float": ("middle", "middle", "lower"),
    "xmn_nclass_ab": (None, "lower", "lower"),
    "xmn_class": ("middle", "middle", "lower"),
    "xmn_nclass_out": (None, "rail", "lower"),
    "xmn_out": ("middle", "rail", "lower"),
    "xmn_pcas_sink": ("lower", "rail", "lower"),
    "xmn_pclass_sink": ("lower", "rail", "lower"),
    "xmn_nref": (None, "rail", "lower"),
    "xmn_tail": ("lower", "rail", "lower"),
    "xmn_sink_l": ("lower", "rail", "lower"),
    "xmn_sink_r": ("lower", "rail", "lower"),
    "xmn_ncas": (None, "rail", "lower"),
}

LEFT_SPINES = ["nbias", "ncascode", "nclass", "pcascode", "pclass", "ptail", "mirror", "fold_pl", "fold_pr"]
RIGHT_SPINES = ["OUT", "gate_n", "gate_p"]

PITCH = 0.7  # Metal2 tracks and spines
REACH = 0.6  # risers closer than this from the two sides of a channel must not overlap
CLEAR = 0.7  # from a row's outermost via to the first track
PAIR_WELL_GAP = 1.6  # PMOS pair well to the next NMOS active: NW.d1 plus pSD margins


# POWER-DOWN SWITCHES
# The PMOS stand in one line right of P2, each reaching the track of its net in the channel named.
# xmn_out's OUT risers fill the middle channel above N1's right end, so only mirror, the first, drops
# into it, and gate_p's switch, the last, runs across to its spine instead. Of the NMOS, OUT and
# nclass stand right of N1, nbias and gate_n under the long xmn_ncas of N2.
PMOS_SWITCHES = [("xmp_off_mirror", "middle"), ("xmp_off_ref", "upper"), ("xmp_off_pcas", "upper"),
                 ("xmp_off_pclass", "upper"), ("xmp_off_gate", None)]
SWITCH_PITCH = 2.0


def switch(drawing, name, x, y, flip=False):
    """A power-down switch with its source on the right strip, its drain on the left."""
    device = DEVICES[name]
    return Mos(drawing, device, x, y, device[4], device[6], flip=flip)


class Channels:
    """Metal2 tracks between two rows, fed by Metal3 risers from the rows' strips and straps."""

    def __init__(self):
        self.pins = defaultdict(list)
        self.spines = {}

    def pin(self, channel, net, x, y, above):
        self.pins[channel].append((net, x, y, above))

    def plan(self, channel):
        """Track index of each net from the top, by the left-edge rule under the risers' order."""
        pins = self.pins[channel]
        spans = {}
        for net, x, _, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if net in self.spines:
                spans[net] = (min(low, self.spines[net]), max(high, self.spines[net]))
        above = defaultdict(set)
        for upper in pins:
            for lower in pins:
                if upper[3] and not lower[3] and upper[0] != lower[0] and abs(upper[1] - lower[1]) < REACH:
                    above[lower[0]].add(upper[0])
        order, row = {}, 0
        while len(order) < len(spans):
            ready = sorted((net for net in spans if net not in order and above[net] <= set(order)),
                           key=lambda net: spans[net][0])
            if not ready:
                raise SystemExit(f"{channel}: risers of {sorted(set(spans) - set(order))} block each other")
            end = None
            for net in ready:
                if end is None or spans[net][0] > end + 1.0:
                    order[net], end = row, spans[net][1]
            row += 1
        return order, row, spans

    def count(self, channel):
        return self.plan(channel)[1] if self.pins[channel] else 1


def pair_width(kind):
    if kind == "pmos_pair":
        return 0.6 + GAP + span(DEVICES["xmp_inp"], 4)
    return span(DEVICES["xmn_inp"], 4)


def item_width(item):
    return pair_width(item) if item.endswith("_pair") else span(DEVICES[item])


def row_positions(x0, row):
    """Left end of each device or pair of a row, and the row's right end."""
    positions, x = {}, x0
    for item in row:
        positions[item] = x
        x += item_width(item) + (PAIR_WELL_GAP + 0.62 if item == "pmos_pair" else GAP)
    return positions, x - GAP


class Block:
    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = Channels()

    # DEVICE PINS
    def riser_y(self, device, up):
        """Height of a strip's via: near the face its riser leaves by."""
        reach = min(0.4, device.h / 2)
        return device.top - reach if up else device.y + reach

    def strip_pins(self, device, strips, net, route, row):
        if route == "rail":
            return
        channels = route if isinstance(route, tuple) else (route,)
        above_face, below_face = FACING[row]
        for channel in channels:
            up = channel == above_face
            assert up or channel == below_face, f"{net}: {row} does not face {channel}"
            for n in strips:
                y = self.riser_y(device, up)
                self.drawing.via(net, device.strips[n], y, "m1", "m3")
                self.channels.pin(channel, net, device.strips[n], y, not up)

    def gate_pin(self, device, x, channel, row):
        up = channel == FACING[row][0]
        self.drawing.via(device.gate, x, device.strap, "m1", "m3")
        self.channels.pin(channel, device.gate, x, device.strap, not up)

    def mos(self, name, x, row, edge, rail):
        """One device of a row; edge is the height of the row's gate-side face."""
        _, w, _, ng, drain, _, source, _ = DEVICES[name]
        flip, h = FLIPPED[row], w / ng
        device = Mos(self.drawing, DEVICES[name], x, edge if flip else edge - h, source, drain, flip=flip)
        drain_route, source_route, gate_route = ROUTES[name]
        evens, odds = range(0, ng + 1, 2), range(1, ng + 1, 2)
        if source_route == "rail":
            device.drop(evens, rail + 0.3, source)
        else:
            self.strip_pins(device, evens, source, source_route, row)
        if drain_route is None:
            device.tie((1,))
        else:
            self.strip_pins(device, odds, drain, drain_route, row)
        device.name, device.route = name, gate_route
        return device

    # INPUT PAIRS
    def pair(self, kind, x, bottom):
        """Both devices of a pair in one active area, A B B A, sharing the source.

        The A gates are joined on the lower face, the B gates on the upper one."""
        drawing = self.drawing
        first, second = ("xmp_inp", "xmp_inm") if kind == "pmos_pair" else ("xmn_inp", "xmn_inm")
        pattern = "ABBA"
        device_kind, w, length, ng = DEVICES[first][:4]
        h = w / ng
        if kind == "pmos_pair":
            tie_x, x = x, x + 0.6 + GAP
        pitch = length + 0.38
        fingers = len(pattern)
        drawing.place(drawing.pcell(device_kind + "HV", w=h * fingers, l=length, ng=fingers), (x, bottom))
        top, right = bottom + h, x + span(DEVICES[first], fingers)
        strips = [x + 0.15 + n * pitch for n in range(fingers + 1)]
        owner = {"A": DEVICES[first], "B": DEVICES[second]}
        nets = [owner[pattern[min(n, fingers - 1)]][4] if n % 2 == 0 else owner["A"][6] for n in range(fingers + 1)]
        for sx, net in zip(strips, nets):
            drawing.drawn["m1"][net].append((sx - 0.08, bottom, sx + 0.08, top))

        # PMOS drains down to the sinks and the tail up; the NMOS pair the other way round
        for sx, net in zip(strips, nets):
            up = (net == owner["A"][6]) == (kind == "pmos_pair")
            y = top - 0.4 if up else bottom + 0.4
            drawing.via(net, sx, y, "m1", "m3")
            self.channels.pin("middle" if up else "lower", net, sx, y, not up)

        # gates: pads on each A finger below, one bar over the B fingers above
        gates = [x + 0.34 + n * pitch for n in range(fingers)]
        a_gates = [gx for gx, role in zip(gates, pattern) if role == "A"]
        b_gates = [gx for gx, role in zip(gates, pattern) if role == "B"]
        low, high = bottom - 0.36, top + 0.36
        for gx in a_gates:
            drawing.box("poly", gx, bottom - 0.58, gx + length, bottom - 0.18)
            drawing.contacts(gx, low - 0.14, gx + length, low + 0.14)
        drawing.box("m1", a_gates[0], low - 0.14, a_gates[-1] + length, low + 0.14, owner["A"][5])
        drawing.box("poly", b_gates[0], top + 0.18, b_gates[-1] + length, top + 0.58)
        drawing.contacts(b_gates[0], high - 0.14, b_gates[-1] + length, high + 0.14)
        drawing.box("m1", b_gates[0], high - 0.14, b_gates[-1] + length, high + 0.14, owner["B"][5])
        a_x = a_gates[0] + length / 2
        b_x = b_gates[0] + length / 2
        drawing.via(owner["A"][5], a_x, low, "m1", "m3")
        self.channels.pin("lower", owner["A"][5], a_x, low, True)
        drawing.via(owner["B"][5], b_x, high, "m1", "m3")
        self.channels.pin("middle", owner["B"][5], b_x, high, False)

        if kind == "pmos_pair":
            source = owner["A"][6]
            drawing.tap("n", source, tie_x, bottom, tie_x + 0.6, top)
            drawing.via(source, tie_x + 0.3, top - 0.4, "m1", "m3")
            self.channels.pin("middle", source, tie_x + 0.3, top - 0.4, False)
            drawing.box("nwell", tie_x - 0.7, bottom - 0.8, right + 0.62, top + 0.8)

    # ROWS
    def row(self, row, x0, edge, rail):
        """Draw one row; the devices of a family that share a gate net share one strap and one via."""
        devices = []
        for item, x in row_positions(x0, ROWS[row])[0].items():
            if item.endswith("_pair"):
                self.pair(item, x, edge)
            else:
                devices.append(self.mos(item, x, row, edge, rail))
        families = []
        for device in devices:
            if families and families[-1][-1].gate == device.gate and families[-1][-1].right + GAP + 0.01 >= device.x:
                families[-1].append(device)
            else:
                families.append([device])
        for family in families:
            first, last = family[0], family[-1]
            self.drawing.box("m1", first.x + 0.34, first.strap - 0.14, last.right - 0.34, first.strap + 0.14, first.gate)
            gx = first.x + 0.34 + DEVICES[first.name][2] / 2
            self.gate_pin(first, gx, first.route, row)


def build(drawing, counts):
    """Draw the block with the given number of tracks in each channel; return the numbers it needs."""
    block = Block(drawing)
    channels = block.channels
    width = max(row_positions(0, row)[1] for row in ROWS.values())
    x0 = 0.0
    start = x0 + 2.4
    x1 = start + width + 1.8

    # SPINES
    for n, net in enumerate(LEFT_SPINES):
        channels.spines[net] = x0 - 1.4 - n * PITCH
    for n, net in enumerate(RIGHT_SPINES):
        channels.spines[net] = x1 + 1.4 + n * PITCH

    # HEIGHTS
    def tallest(row):
        return max((DEVICES[item][1] / DEVICES[item][3] for item in ROWS[row] if item in DEVICES), default=0)

    pair_h = DEVICES["xmp_inp"][1] / DEVICES["xmp_inp"][3]
    n2_top = 0.6 + 1.2 + tallest("N2")
    lower = (n2_top + 0.36 + CLEAR, counts["lower"])
    n1_bottom = lower[0] + (lower[1] - 1) * PITCH + CLEAR + 0.36
    n1_top = n1_bottom + max(tallest("N1"), pair_h)
    p_rung = n1_top + 0.8 + 0.8
    middle = (n1_top + 0.36 + CLEAR, counts["middle"])
    n_rung = p_rung + 0.6 + 0.8 + 0.7  # NW.f1: 0.62 from the well to the substrate rung
    p2_bottom = max(middle[0] + (middle[1] - 1) * PITCH + CLEAR, n_rung + 0.6 + 1.2)
    p2_top = p2_bottom + tallest("P2")
    upper = (p2_top + 0.36 + CLEAR, counts["upper"])
    p1_bottom = upper[0] + (upper[1] - 1) * PITCH + CLEAR + 0.36
    top_rung = p1_bottom + tallest("P1") + 1.2
    bounds = {name: (low, low + (count - 1) * PITCH) for name, (low, count) in
              (("lower", lower), ("middle", middle), ("upper", upper))}

    # ROWS AND TIES
    block.row("N2", start, n2_top, 0.0)
    block.row("N1", start, n1_bottom, p_rung)
    block.row("P2", start, p2_top, n_rung)
    block.row("P1", start, p1_bottom, top_rung)
    drawing.ladder("p", "VSS", x0, x1, [0.0, p_rung])
    drawing.ladder("n", "VDD", x0, x1, [n_rung, top_rung])
    drawing.box("nwell", x0 - 0.7, n_rung - 0.7, x1 + 0.7, top_rung + 1.3)

    # TRACKS
    tracks, spans_of = defaultdict(dict), {}
    for name, (low, high) in bounds.items():
        order, used, spans = channels.plan(name)
        spans_of[name] = spans
        assert used <= counts[name], f"{name}: {used} tracks needed"
        for net, index in order.items():
            y = high - index * PITCH
            tracks[net][name] = y
            lo, hi = spans[net]
            drawing.wire("m2", net, (lo, y), (hi, y))
        for net, x, y, _ in channels.pins[name]:
            drawing.wire("m3", net, (x, y), (x, tracks[net][name]))
            drawing.via(net, x, tracks[net][name], "m2", "m3")
    for net, x in channels.spines.items():
        ys = list(tracks[net].values())
        assert len(ys) > 0, f"{net}: spine without tracks"
        for y in ys:
            drawing.via(net, x, y, "m2", "m3")
        drawing.wire("m3", net, (x, min(ys)), (x, max(ys)))

    drawing.box("tgo", x0 - 0.8, -0.8, x1 + 0.8, top_rung + 1.4)

    # CAPACITORS
    # Stacked right of the output spines: the supply capacitor level with the PMOS rows, the Miller
    # capacitor below it. Top plates are reached in TopMetal1, bottom plates by Metal5 tabs.
    cap_x = channels.spines[RIGHT_SPINES[-1]] + 2.6
    supply_w, miller_w = CAPACITORS["xc_supply"][0], CAPACITORS["xc_miller"][0]
    supply_y = top_rung + 0.6 - 0.6 - supply_w
    miller_y = supply_y - 2.1 - miller_w
    for name, y in (("xc_supply", supply_y), ("xc_miller", miller_y)):
        w, length, plate, bottom = CAPACITORS[name]
        drawing.place(drawing.pcell("cmim", w=w, l=length), (cap_x, y))
        drawing.drawn["m5"][bottom].append((cap_x - 0.6, y - 0.6, cap_x + w + 0.6, y + length + 0.6))
        drawing.drawn["tm1"][plate].append((cap_x + 0.5, y + 0.5, cap_x + w - 0.5, y + length - 0.5))

    def top_plate(net, y):
        x = channels.spines[net]
        drawing.via(net, x, y, "m3", "tm1")
        drawing.box("tm1", x - 0.82, y - 0.82, cap_x + 1.0, y + 0.82, net)
        return y

    def bottom_plate(net, x, y, lower):
        drawing.via(net, x, y, lower, "m5")
        drawing.box("m5", x - 0.31, y - 0.5, cap_x, y + 0.5, net)
        return y

    reach = {"OUT": top_plate("OUT", miller_y + miller_w * 0.65),
             "gate_n": bottom_plate("gate_n", channels.spines["gate_n"], miller_y + miller_w * 0.35, "m3"),
             "gate_p": top_plate("gate_p", supply_y + supply_w / 2)}
    bottom_plate("VDD", x1 - 0.3, top_rung + 0.3, "m1")
    for net, y in reach.items():
        ys = list(tracks[net].values()) + [y]
        drawing.wire("m3", net, (channels.spines[net], min(ys)), (channels.spines[net], max(ys)))

    # POWER-DOWN SWITCHES
    edge = channels.spines[LEFT_SPINES[-1]] - 0.19
    x = row_positions(start, ROWS["P2"])[1] + GAP
    for name, channel in PMOS_SWITCHES:
        _, _, _, _, drain, _, source, _ = DEVICES[name]
        device = Mos(drawing, DEVICES[name], x, p2_bottom, source, drain)
        device.drop((0,), n_rung + 0.3, source)
        dx, dy = device.strips[1], device.y + 0.4
        drawing.via(drain, dx, dy, "m1", "m2" if channel is None else "m3")
        if channel is None:
            drawing.wire("m2", drain, (dx, dy), (channels.spines[drain], dy))
            drawing.via(drain, channels.spines[drain], dy, "m2", "m3")
        else:
            track = tracks[drain][channel]
            drawing.wire("m3", drain, (dx, dy), (dx, track))
            drawing.via(drain, dx, track, "m2", "m3")
            high = spans_of[channel][drain][1]
            if dx > high:
                drawing.wire("m2", drain, (high, track), (dx, track))
        gate_x = device.x + 0.34 + DEVICES[name][2] / 2
        drawing.via("OFFB", gate_x, device.strap, "m1", "m2")
        x += SWITCH_PITCH
    offb_y = device.strap
    drawing.box("m2", edge, offb_y - 0.15, gate_x, offb_y + 0.15, "OFFB")

    # OFF enters above OFFB, drops between the input pairs and runs along N1 to a Metal3 line right
    # of the NMOS switches
    n1 = row_positions(start, ROWS["N1"])[0]
    n2 = row_positions(start, ROWS["N2"])[0]
    off_pin = offb_y + 2.0
    off_y = n1_bottom + 2.2
    off_x = x1 - 1.1
    drop_x = snap((n1["pmos_pair"] + pair_width("pmos_pair") + n1["nmos_pair"]) / 2)
    drawing.box("m2", edge, off_pin - 0.15, drop_x, off_pin + 0.15, "OFF")
    drawing.via("OFF", drop_x, off_pin, "m2", "m3")
    drawing.wire("m3", "OFF", (drop_x, off_pin), (drop_x, off_y))
    drawing.via("OFF", drop_x, off_y, "m2", "m3")
    drawing.wire("m2", "OFF", (drop_x, off_y), (off_x, off_y))

    # Right of N1, gates down, sources on the VSS ladder's rail
    column = x1 - 3.1
    straps = []
    for name, y in (("xmn_off_out", n1_bottom + 3.4), ("xmn_off_nclass", n1_bottom + 6.4)):
        device = switch(drawing, name, column, y, flip=True)
        drawing.box("m1", device.strips[1] - 0.08, y + 0.36, x1 - 0.3, y + 0.64, "VSS")
        drawing.via(device.nets[0], device.strips[0], y + 0.5, "m1", "m2")
        straps.append((device.x + 0.34, device.strap))
    out_y = n1_bottom + 3.9
    drawing.wire("m2", "OUT", (column + 0.15, out_y), (channels.spines["OUT"], out_y))
    drawing.via("OUT", channels.spines["OUT"], out_y, "m2", "m3")

    # nclass is taken from the drain of the xmn_nclass_ab diode
    nclass_x = n1["xmn_nclass_ab"] + 0.15 + DEVICES["xmn_nclass_ab"][2] + 0.38
    nclass_y, diode_y = n1_bottom + 6.9, n1_bottom + 0.6
    drawing.wire("m2", "nclass", (column + 0.15, nclass_y), (nclass_x, nclass_y))
    drawing.via("nclass", nclass_x, nclass_y, "m2", "m3")
    drawing.wire("m3", "nclass", (nclass_x, nclass_y), (nclass_x, diode_y))
    drawing.via("nclass", nclass_x, diode_y, "m1", "m3")

    # Under xmn_ncas, gates up on one strap, sources on the VSS rung
    low = n2_top - 3.8
    first = switch(drawing, "xmn_off_nref", n2["xmn_ncas"] + 1.18, low)
    last = switch(drawing, "xmn_off_gate", column - 0.4, low)
    for device in (first, last):
        device.drop((1,), 0.3, "VSS")
        drawing.via(device.nets[0], device.strips[0], low + 0.5, "m1", "m2")
    straps.append((first.x + 0.34, first.strap))
    gate_n = channels.spines["gate_n"]
    drawing.wire("m2", "gate_n", (last.strips[0], low + 0.5), (gate_n, low + 0.5), (gate_n, reach["gate_n"]))
    drawing.via("gate_n", gate_n, reach["gate_n"], "m2", "m3")
    nbias_x = n2["xmn_sink_r"] + item_width("xmn_sink_r") - 0.64
    drawing.wire("m2", "nbias", (first.strips[0], low + 0.5), (first.strips[0], n2_top + 0.36),
                 (nbias_x, n2_top + 0.36))
    drawing.via("nbias", nbias_x, n2_top + 0.36, "m1", "m2")

    for strap_x, y in straps:
        drawing.box("m1", strap_x, y - 0.14, off_x + 0.15, y + 0.14, "OFF")
        drawing.via("OFF", off_x, y, "m1", "m3")
    ys = [y for _, y in straps] + [off_y]
    drawing.wire("m3", "OFF", (off_x, min(ys)), (off_x, max(ys)))
    drawing.via("OFF", off_x, off_y, "m2", "m3")

    # PORTS
    drawing.label("VDD", x0 + 0.3, top_rung + 0.3, "m1")
    drawing.label("VSS", x0 + 0.3, 0.3, "m1")
    drawing.label("OUT", channels.spines["OUT"], reach["OUT"], "m3")
    for net, channel in (("INP", "lower"), ("INM", "middle"), ("IBIAS", "upper")):
        low, _ = spans_of[channel][net]
        drawing.label(net, low, tracks[net][channel], "m2")
    drawing.label("OFFB", edge + 0.3, offb_y, "m2")
    drawing.label("OFF", edge + 0.3, off_pin, "m2")

    return {name: channels.count(name) for name in bounds}


def main():
    # The first pass only counts the tracks; it is drawn with room to spare and never saved.
    gds, png = ROOT / "build/layout/buf.gds", ROOT / "doc/buf_layout.png"
    counts = build(Drawing("buf", gds, png), {"upper": 20, "middle": 20, "lower": 20})
    drawing = Drawing("buf", gds, png)
    build(drawing, counts)
    drawing.save(width=900, height=640)


if __name__ == "__main__":
    main()
