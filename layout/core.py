import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import GAP, ROOT, WIRE, Drawing, Mos as KitMos, span as device_span  # noqa: E402

drawing = Drawing("core", ROOT / "build/layout/core.gds", ROOT / "doc/core_layout.png")
box, wire, via, label = drawing.box, drawing.wire, drawing.via, drawing.label
contacts, tap, ladder, pcell = drawing.contacts, drawing.tap, drawing.ladder, drawing.pcell
drawn = drawing.drawn

# DEVICES
# Sizes and nets as in cells/core.spice, ota.spice, pres.spice, bias.spice and powerdown.spice, w and l in um.
#         name: (kind, w, l, ng, drain, gate, source, bulk)
DEVICES = {
    "xm1a": ("pmos", 20, 2, 2, "da", "inpf", "sa", "sb"),
    "xm1b": ("pmos", 20, 2, 2, "db", "innf", "sb", "sa"),
    "xmsa1": ("pmos", 24, 6.5, 3, "sa1", "PB", "VDD", "VDD"),
    "xmsa2": ("pmos", 24, 6.5, 3, "sa", "PB", "sa1", "VDD"),
    "xmsb1": ("pmos", 24, 6.5, 3, "sb1", "PB", "VDD", "VDD"),
    "xmsb2": ("pmos", 24, 6.5, 3, "sb", "PB", "sb1", "VDD"),
    "xmcb1": ("pmos", 12, 6.5, 3, "cb1", "PB", "VDD", "VDD"),
    "xmcb2": ("pmos", 12, 6.5, 3, "vcn", "PB", "cb1", "VDD"),
    "xmcn1": ("nmos", 1, 9, 1, "vcn", "vcn", "cn1", "VSS"),
    "xmcn2": ("nmos", 1, 9, 1, "cn1", "vcn", "cn2", "VSS"),
    "xmcn3": ("nmos", 1, 9, 1, "cn2", "vcn", "VSS", "VSS"),
    "xmck1": ("nmos", 1, 9, 1, "vcp", "vcn", "ck1", "VSS"),
    "xmck2": ("nmos", 1, 9, 1, "ck1", "vcn", "ck2", "VSS"),
    "xmck3": ("nmos", 1, 9, 1, "ck2", "vcn", "VSS", "VSS"),
    "xmcp": ("pmos", 2, 9, 1, "vcp", "vcp", "VDD", "VDD"),
    "xmad_c": ("nmos", 10, 1, 2, "da", "vcn", "nad", "VSS"),
    "xmad_1": ("nmos", 11, 9, 2, "nad", "da", "ad1", "VSS"),
    "xmad_2": ("nmos", 11, 9, 2, "ad1", "da", "ad2", "VSS"),
    "xmad_3": ("nmos", 11, 9, 2, "ad2", "da", "ad3", "VSS"),
    "xmad_4": ("nmos", 11, 9, 2, "ad3", "da", "adf", "VSS"),
    "xmad_s": ("nmos", 11, 1, 2, "adf", "VDD", "VSS", "VSS"),
    "xmao_c": ("nmos", 5, 1, 1, "oout", "vcn", "nao", "VSS"),
    "xmao_1": ("nmos", 5.5, 9, 1, "nao", "da", "ao1", "VSS"),
    "xmao_2": ("nmos", 5.5, 9, 1, "ao1", "da", "ao2", "VSS"),
    "xmao_3": ("nmos", 5.5, 9, 1, "ao2", "da", "ao3", "VSS"),
    "xmao_4": ("nmos", 5.5, 9, 1, "ao3", "da", "aof", "VSS"),
    "xmao_s": ("nmos", 5.5, 1, 1, "aof", "VDD", "VSS", "VSS"),
    "xmax_c": ("nmos", 5, 1, 1, "oout", "vcn", "nax", "VSS"),
    "xmax_1": ("nmos", 5.5, 9, 1, "nax", "da", "ax1", "VSS"),
    "xmax_2": ("nmos", 5.5, 9, 1, "ax1", "da", "ax2", "VSS"),
    "xmax_3": ("nmos", 5.5, 9, 1, "ax2", "da", "ax3", "VSS"),
    "xmax_4": ("nmos", 5.5, 9, 1, "ax3", "da", "axf", "VSS"),
    "xmax_s": ("nmos", 5.5, 1, 1, "axf", "full", "VSS", "VSS"),
    "xmbd_c": ("nmos", 10, 1, 2, "db", "vcn", "nbd", "VSS"),
    "xmbd_1": ("nmos", 11, 9, 2, "nbd", "db", "bd1", "VSS"),
    "xmbd_2": ("nmos", 11, 9, 2, "bd1", "db", "bd2", "VSS"),
    "xmbd_3": ("nmos", 11, 9, 2, "bd2", "db", "bd3", "VSS"),
    "xmbd_4": ("nmos", 11, 9, 2, "bd3", "db", "bdf", "VSS"),
    "xmbd_s": ("nmos", 11, 1, 2, "bdf", "VDD", "VSS", "VSS"),
    "xmbo_c": ("nmos", 5, 1, 1, "pd", "vcn", "nbo", "VSS"),
    "xmbo_1": ("nmos", 5.5, 9, 1, "nbo", "db", "bo1", "VSS"),
    "xmbo_2": ("nmos", 5.5, 9, 1, "bo1", "db", "bo2", "VSS"),
    "xmbo_3": ("nmos", 5.5, 9, 1, "bo2", "db", "bo3", "VSS"),
    "xmbo_4": ("nmos", 5.5, 9, 1, "bo3", "db", "bof", "VSS"),
    "xmbo_s": ("nmos", 5.5, 1, 1, "bof", "VDD", "VSS", "VSS"),
    "xmbx_c": ("nmos", 5, 1, 1, "pd", "vcn", "nbx", "VSS"),
    "xmbx_1": ("nmos", 5.5, 9, 1, "nbx", "db", "bx1", "VSS"),
    "xmbx_2": ("nmos", 5.5, 9, 1, "bx1", "db", "bx2", "VSS"),
    "xmbx_3": ("nmos", 5.5, 9, 1, "bx2", "db", "bx3", "VSS"),
    "xmbx_4": ("nmos", 5.5, 9, 1, "bx3", "db", "bxf", "VSS"),
    "xmbx_s": ("nmos", 5.5, 1, 1, "bxf", "full", "VSS", "VSS"),
    "xmpd_1": ("pmos", 24, 6.5, 3, "pd1", "pd", "VDD", "VDD"),
    "xmpd_2": ("pmos", 24, 6.5, 3, "ppd", "pd", "pd1", "VDD"),
    "xmpd_c": ("pmos", 20, 1, 2, "pd", "vcp", "ppd", "VDD"),
    "xmpo_1": ("pmos", 24, 6.5, 3, "po1", "pd", "VDD", "VDD"),
    "xmpo_2": ("pmos", 24, 6.5, 3, "ppo", "pd", "po1", "VDD"),
    "xmpo_c": ("pmos", 20, 1, 2, "oout", "vcp", "ppo", "VDD"),
    "xma": ("pmos", 20, 1, 2, "sa", "VG", "ja", "ja"),
    "xmb": ("pmos", 5, 9, 1, "ja", "VG", "mid", "ja"),
    "xmd": ("pmos", 5, 9, 1, "mid", "VG", "jb", "jb"),
    "xmc": ("pmos", 20, 1, 2, "jb", "VG", "sb", "jb"),
    "xmbias": ("pmos", 5, 9, 1, "VG", "VG", "mid", "mid"),
    "xms1": ("pmos", 48, 6.5, 6, "ms", "PB", "VDD", "VDD"),
    "xms2": ("pmos", 48, 6.5, 6, "mid", "PB", "ms", "VDD"),
    "xmk1": ("nmos", 12.5, 10, 2, "VG", "NB", "mk", "VSS"),
    "xmk2": ("nmos", 12.5, 10, 2, "mk", "NB", "VSS", "VSS"),
    "xmn_ref_1": ("nmos", 5, 10, 1, "IREF", "IREF", "nr1", "VSS"),
    "xmn_ref_2": ("nmos", 5, 10, 1, "nr1", "IREF", "VSS", "VSS"),
    "xmn_pb_1": ("nmos", 7.5, 10, 1, "PB", "IREF", "np1", "VSS"),
    "xmn_pb_2": ("nmos", 7.5, 10, 1, "np1", "IREF", "VSS", "VSS"),
    "xmp_pb_1": ("pmos", 24, 6.5, 3, "pp1", "PB", "VDD", "VDD"),
    "xmp_pb_2": ("pmos", 24, 6.5, 3, "PB", "PB", "pp1", "VDD"),
    "xmp_nb_1": ("pmos", 19.2, 6.5, 3, "pn1", "PB", "VDD", "VDD"),
    "xmp_nb_2": ("pmos", 19.2, 6.5, 3, "NB", "PB", "pn1", "VDD"),
    "xmn_nb_1": ("nmos", 5, 10, 1, "NB", "NB", "nn1", "VSS"),
    "xmn_nb_2": ("nmos", 5, 10, 1, "nn1", "NB", "VSS", "VSS"),
    "xmn_buf_1": ("nmos", 5, 10, 1, "IBUF", "IREF", "nb1", "VSS"),
    "xmn_buf_2": ("nmos", 5, 10, 1, "nb1", "IREF", "VSS", "VSS"),
    "xmn_str_1": ("nmos", 5, 10, 1, "ISTEER", "IREF", "ns1", "VSS"),
    "xmn_str_2": ("nmos", 5, 10, 1, "ns1", "IREF", "VSS", "VSS"),
    "xmrl1": ("nmos", 0.3, 10, 1, "RANGE", "VDD", "rl1", "VSS"),
    "xmrl2": ("nmos", 0.3, 10, 1, "rl1", "VDD", "rl2", "VSS"),
    "xmrl3": ("nmos", 0.3, 10, 1, "rl2", "VDD", "rl3", "VSS"),
    "xmrl4": ("nmos", 0.3, 10, 1, "rl3", "VDD", "rl4", "VSS"),
    "xmrl5": ("nmos", 0.3, 10, 1, "rl4", "VDD", "rl5", "VSS"),
    "xmrl6": ("nmos", 0.3, 10, 1, "rl5", "VDD", "VSS", "VSS"),
    "xmra_p": ("pmos", 2, 2, 1, "rangeb", "RANGE", "VDD", "VDD"),
    "xmra_n": ("nmos", 1, 2, 1, "rangeb", "RANGE", "VSS", "VSS"),
    "xmrb_p": ("pmos", 2, 0.5, 1, "ranged", "rangeb", "VDD", "VDD"),
    "xmrb_n": ("nmos", 1, 0.5, 1, "ranged", "rangeb", "VSS", "VSS"),
    "xmri_p": ("pmos", 2, 0.5, 1, "full", "ranged", "VDD", "VDD"),
    "xmri_n": ("nmos", 1, 0.5, 1, "full", "ranged", "VSS", "VSS"),
    "xmrh_p": ("pmos", 2, 0.5, 1, "half", "full", "VDD", "VDD"),
    "xmrh_n": ("nmos", 1, 0.5, 1, "half", "full", "VSS", "VSS"),
    "xmn_off_vcn": ("nmos", 1, 0.5, 1, "vcn", "OFF", "VSS", "VSS"),
    "xmp_off_vcp": ("pmos", 1, 0.5, 1, "vcp", "OFFB", "VDD", "VDD"),
    "xmp_off_pd": ("pmos", 1, 0.5, 1, "pd", "OFFB", "VDD", "VDD"),
    "xmn_off_ref": ("nmos", 2, 0.5, 1, "IREF", "OFF", "VSS", "VSS"),
    "xmp_off_pb": ("pmos", 2, 0.5, 1, "PB", "OFFB", "VDD", "VDD"),
    "xmn_off_nb": ("nmos", 1, 0.5, 1, "NB", "OFF", "VSS", "VSS"),
    "xmhold": ("nmos", 1, 1, 1, "oout", "HOLDB", "VINT", "VSS"),
    "xmhold_d": ("nmos", 0.5, 1, 1, "VINT", "HOLD", "VINT", "VSS"),
    "xmpark": ("nmos", 1, 1, 1, "oout", "HOLD", "VCTL", "VSS"),
    "xmpl1": ("nmos", 0.3, 10, 1, "SLEEP", "VDD", "pl1", "VSS"),
    "xmpl2": ("nmos", 0.3, 10, 1, "pl1", "VDD", "pl2", "VSS"),
    "xmpl3": ("nmos", 0.3, 10, 1, "pl2", "VDD", "pl3", "VSS"),
    "xmpl4": ("nmos", 0.3, 10, 1, "pl3", "VDD", "pl4", "VSS"),
    "xmpl5": ("nmos", 0.3, 10, 1, "pl4", "VDD", "pl5", "VSS"),
    "xmpl6": ("nmos", 0.3, 10, 1, "pl5", "VDD", "VSS", "VSS"),
    "xmsp1": ("pmos", 10, 2, 1, "sp1", "SLEEP", "VDD", "VDD"),
    "xmsp2": ("pmos", 10, 2, 1, "run", "SLEEP", "sp1", "VDD"),
    "xmsp3": ("pmos", 0.3, 1, 1, "sp1", "run", "VSS", "VDD"),
    "xmsn1": ("nmos", 1, 2, 1, "sn1", "SLEEP", "VSS", "VSS"),
    "xmsn2": ("nmos", 1, 2, 1, "run", "SLEEP", "sn1", "VSS"),
    "xmsn3": ("nmos", 0.3, 1, 1, "sn1", "run", "VDD", "VSS"),
    "xmhu": ("pmos", 4, 0.5, 1, "hdel", "run", "VDD", "VDD"),
    **{f"xmhd{n}": ("nmos", 0.3, 10, 1, "hdel" if n == 1 else f"hd{n - 1}", "run", "VSS" if n == 12 else f"hd{n}", "VSS")
       for n in range(1, 13)},
    "xmtp1": ("pmos", 10, 2, 1, "tp1", "hdel", "VDD", "VDD"),
    "xmtp2": ("pmos", 10, 2, 1, "hdb", "hdel", "tp1", "VDD"),
    "xmtp3": ("pmos", 0.3, 1, 1, "tp1", "hdb", "VSS", "VDD"),
    "xmtn1": ("nmos", 1, 2, 1, "tn1", "hdel", "VSS", "VSS"),
    "xmtn2": ("nmos", 1, 2, 1, "hdb", "hdel", "tn1", "VSS"),
    "xmtn3": ("nmos", 0.3, 1, 1, "tn1", "hdb", "VDD", "VSS"),
    "xmhp": ("pmos", 2, 0.5, 1, "HOLD", "hdb", "VDD", "VDD"),
    "xmhn": ("nmos", 1, 0.5, 1, "HOLD", "hdb", "VSS", "VSS"),
    "xmhbp": ("pmos", 2, 0.5, 1, "HOLDB", "HOLD", "VDD", "VDD"),
    "xmhbn": ("nmos", 1, 0.5, 1, "HOLDB", "HOLD", "VSS", "VSS"),
    "xmou1": ("pmos", 0.3, 10, 1, "od1", "run", "VDD", "VDD"),
    "xmou2": ("pmos", 0.3, 10, 1, "odel", "run", "od1", "VDD"),
    "xmod": ("nmos", 2, 0.5, 1, "odel", "run", "VSS", "VSS"),
    "xmobp": ("pmos", 2, 0.5, 1, "OFFB", "odel", "VDD", "VDD"),
    "xmobn": ("nmos", 1, 0.5, 1, "OFFB", "odel", "VSS", "VSS"),
    "xmop": ("pmos", 2, 0.5, 1, "OFF", "OFFB", "VDD", "VDD"),
    "xmon": ("nmos", 1, 0.5, 1, "OFF", "OFFB", "VSS", "VSS"),
}

# As in cells/core.spice; a MIM's top plate comes first.
#          name: (kind, w, l, first node, second node)
PASSIVES = {
    "xrfp": ("rppd", 0.5, 181, "INP", "fp"),
    "xrfp2": ("rppd", 0.5, 181, "fp", "inpf"),
    "xrfn": ("rppd", 0.5, 181, "INN", "fn"),
    "xrfn2": ("rppd", 0.5, 181, "fn", "innf"),
    "xcfp": ("cmim", 36.5, 36.5, "inpf", "VSS"),
    "xcfn": ("cmim", 36.5, 36.5, "innf", "VSS"),
    "xcint1": ("cmim", 57.7, 57.7, "VINT", "VSS"),
    "xcint2": ("cmim", 57.7, 57.7, "VINT", "VSS"),
    "xcint3": ("cmim", 57.7, 57.7, "VINT", "VSS"),
    "xcint4": ("cmim", 57.7, 57.7, "VINT", "VSS"),
    "xckick": ("cmim", 6, 6, "pd", "half"),
    "xchd": ("cmim", 36.5, 36.5, "hdel", "VSS"),
    "xcod": ("cmim", 11.5, 11.5, "odel", "VSS"),
}

def span(name, fingers=None):
    """Width of a transistor's active area."""
    return device_span(DEVICES[name], fingers)


def finger(name):
    return DEVICES[name][1] / DEVICES[name][3]


def row_width(*names):
    return sum(span(name) for name in names) + GAP * (len(names) - 1)


def Mos(name, *args, **kwargs):
    return KitMos(drawing, DEVICES[name], *args, **kwargs)


def chain(upper, lower):
    """Join the even strips of one device to the odd strips of the next one down with a Metal2 tee."""
    node = upper.nets[0]
    assert min(upper.h, lower.h) >= 3.0, f"{node}: fingers too short for two lanes"
    upper.lane(0, upper.y + 1.0, node, lower.strips[1])
    lower.lane(1, lower.top - 1.0, node)
    wire("m2", node, (lower.strips[1], upper.y + 1.0), (lower.strips[1], lower.top - 1.0))


def gate_lane(net, y, xs, track):
    """Metal2 at strap height from a Metal3 track through vias on the straps at xs."""
    for x in xs:
        via(net, x, y, "m1", "m2")
    ends = list(xs) + [track]
    wire("m2", net, (min(ends), y), (max(ends), y))
    via(net, track, y, "m2", "m3")


# PMOS BLOCK
# Every device with its bulk on VDD, in one n-well. Rows of stacks, each stack two devices side by side
# with the first one's even strips on VDD; n-well ties between the rows carry VDD. Metal2 lanes over
# the devices lead to Metal3 tracks left of the block (PB, vcn), between its columns (sa, pd, sb) and
# right of it (VINT, NB, mid, vcp, VG). The bottom row holds the source stacks of SA and SB in common
# centroid, across both columns.

SOURCE_ROW = ("xmsa1", "xmsb1", "xmsb2", "xmsa2")
PMOS_LEFT = [("xmpd_1", "xmpd_2", "xmpd_c"), ("xmp_pb_1", "xmp_pb_2"), ("xmcb1", "xmcb2")]
PMOS_RIGHT = [("xmpo_1", "xmpo_2", "xmpo_c"), ("xmp_nb_1", "xmp_nb_2"), ("xmcp",)]


def pmos_tracks(x0, right_min):
    xl = x0 + 4.8
    sa = xl + max(row_width(*row) for row in PMOS_LEFT) + 0.66
    xr = sa + 2.8
    vint = max(right_min, xr + max(row_width(*row) for row in PMOS_RIGHT) + 0.66,
               xl + row_width("xms1", "xms2") + 0.66, xl + row_width(*SOURCE_ROW) + 0.66)
    track = {"PB": x0 + 1.2, "vcn": x0 + 2.0, "sa": sa, "pd": sa + 0.8, "sb": sa + 1.6, "oout": vint - 0.8}
    track |= {net: vint + 0.8 * n for n, net in enumerate(("VINT", "NB", "mid", "vcp", "VG"))}
    return xl, xr, track


def source_row(x, top, rung, track):
    """The source stacks in common centroid, A B B A, all four in one orientation.

    Side by side, a gradient between the two stacks would go straight to offset. Each stack's inner node
    runs on a lane of its own, sa1 across the two B devices."""
    h = finger("xmsa1")
    devices = {}
    for name in SOURCE_ROW:
        drain, _, source = DEVICES[name][4:7]
        devices[name] = Mos(name, x, top - h, source, drain)
        x = devices[name].right + GAP
    sa1, sb1, sb2, sa2 = devices.values()
    y = sa1.y
    lanes = {"sa1": y + 0.25 * h, "sb1": y + 0.45 * h, "sa": y + 0.65 * h, "sb": y + 0.85 * h}
    for first in (sa1, sb1):
        first.drop(range(0, first.ng + 1, 2), rung + 0.3, "VDD")
    for first, second in ((sa1, sa2), (sb1, sb2)):
        inner = first.nets[1]
        first.lane(1, lanes[inner], inner, second.strips[0])
        second.lane(0, lanes[inner], inner)
        out = second.nets[1]
        second.lane(1, lanes[out], out, track[out])
    box("m1", sa1.x + 0.34, sa1.strap - 0.14, sa2.right - 0.34, sa1.strap + 0.14, "PB")
    return sa1, lanes


def pmos_block(x0, y0, right_min):
    xl, xr, track = pmos_tracks(x0, right_min)
    rungs = [y0]

    def stack(first, second, x, top, out, reach):
        inner, h = DEVICES[first][4], finger(first)
        one = Mos(first, x, top - h, "VDD", inner)
        two = Mos(second, x + one.aw + GAP, top - h, inner, out)
        one.drop(range(0, one.ng + 1, 2), rungs[-1] + 0.3, "VDD")
        one.lane(1, one.y + 0.25 * h, inner, two.strips[0])
        two.lane(0, one.y + 0.25 * h, inner)
        two.lane(1, one.y + 0.65 * h, out, reach)
        box("m1", one.x + 0.34, one.strap - 0.14, two.right - 0.34, one.strap + 0.14, one.gate)
        return one, two

    # row A: the source stacks
    top = rungs[-1] + 1.8 + finger("xmsa1")
    first, lanes = source_row(xl, top, rungs[-1], track)
    gate_lane("PB", first.strap, (first.x + 2.0,), track["PB"])
    highest = {"sa": lanes["sa"], "sb": lanes["sb"]}
    rungs.append(top + 1.1)

    # row B: the PMOS mirror, bottoms aligned; its cascodes are flipped so that their gates face down
    bottom = rungs[-1] + 1.8
    pd = stack("xmpd_1", "xmpd_2", xl, bottom + finger("xmpd_1"), "ppd", None)
    po = stack("xmpo_1", "xmpo_2", xr, bottom + finger("xmpo_1"), "ppo", None)
    pdc = Mos("xmpd_c", pd[1].right + GAP, bottom, "ppd", "pd", flip=True)
    poc = Mos("xmpo_c", po[1].right + GAP, bottom, "ppo", "oout", flip=True)
    assert poc.top > po[0].strap + 0.6, "the PMOS cascodes must reach past the mirror's gate strap"
    for cascode, two in ((pdc, pd[1]), (poc, po[1])):
        cascode.lane(0, two.y + 0.65 * two.h, cascode.nets[0], cascode.x - 1.0)
    highest |= {"oout": poc.top - 1.0, "pd": pd[0].strap}
    poc.lane(1, highest["oout"], "oout", track["oout"])
    via("oout", track["oout"], highest["oout"], "m2", "m3")
    gate_lane("pd", pd[0].strap, (pd[0].x + 2.0, pdc.strips[1], po[0].x + 2.0), track["pd"])
    gate_lane("vcp", pdc.strap, (pdc.x + 1.5, poc.x + 1.5), track["vcp"])
    rungs.append(max(pd[0].strap + 0.22, poc.top + 0.4) + 0.52)

    # row C: the sources of the PB and NB diodes
    top = rungs[-1] + 1.8 + max(finger("xmp_pb_1"), finger("xmp_nb_1"))
    pb = stack("xmp_pb_1", "xmp_pb_2", xl, top, "PB", track["PB"])
    nb = stack("xmp_nb_1", "xmp_nb_2", xr, top, "NB", track["NB"])
    gate_lane("PB", pb[0].strap, (pb[0].x + 2.0, nb[0].x + 2.0), track["PB"])
    highest["NB"] = nb[1].y + 0.65 * nb[1].h
    via("PB", track["PB"], pb[1].y + 0.65 * pb[1].h, "m2", "m3")
    rungs.append(top + 1.1)

    # row D: the cascode bias branch and the PMOS cascode diode
    top = rungs[-1] + 1.8 + max(finger("xmcb1"), finger("xmcp"))
    cb = stack("xmcb1", "xmcb2", xl, top, "vcn", track["vcn"])
    gate_lane("PB", cb[0].strap, (cb[0].x + 2.0,), track["PB"])
    highest["vcn"] = cb[1].y + 0.65 * cb[1].h
    cp = Mos("xmcp", xr, top - finger("xmcp"), "VDD", "vcp")
    cp.drop(range(0, cp.ng + 1, 2), rungs[-1] + 0.3, "VDD")
    cp.tie((1,))
    gate_lane("vcp", cp.strap, (cp.x + 2.0,), track["vcp"])
    highest["vcp"] = cp.strap
    rungs.append(top + 1.1)

    # row E: the pseudo-resistor's source, as wide as both columns
    top = rungs[-1] + 1.8 + finger("xms1")
    ms = stack("xms1", "xms2", xl, top, "mid", track["mid"])
    gate_lane("PB", ms[0].strap, (ms[0].x + 2.0,), track["PB"])
    highest |= {"mid": ms[1].y + 0.65 * ms[1].h, "PB": ms[0].strap}
    rungs.append(top + 1.1)

    right = track["VG"] + 1.2
    ladder("n", "VDD", x0, right, rungs)
    box("nwell", x0 - 0.7, y0 - 0.7, right + 0.7, rungs[-1] + 1.3)
    for net in ("sa", "sb", "NB", "mid", "vcn"):
        via(net, track[net], highest[net], "m2", "m3")
    for net, y in highest.items():
        wire("m3", net, (track[net], y), (track[net], y0))
    return track, rungs


# INPUT PAIR
# A B B A in common centroid, each half a one-finger device, with a dummy at both ends. The A halves and
# the dummies sit in two n-wells tied to sb, the B halves in one tied to sa. Gates face down.
# Lanes over the devices, from the top: sa, sb, da, db (fractions of the finger).

PAIR_LANES = {"sa": 0.85, "sb": 0.65, "da": 0.4, "db": 0.2}


def pair_offsets():
    """x of the six halves from the left end; wells of different nets stay 1.8 um apart (NW.b1)."""
    unit, offsets = span("xm1a", 1), [0.0]
    for step in (GAP, 3.2, GAP, 3.2, GAP):
        offsets.append(offsets[-1] + unit + step)
    return offsets


def input_pair(x0, y0):
    assert DEVICES["xm1a"][3] == DEVICES["xm1b"][3] == 2, "each input device is drawn as two one-finger halves"
    h = finger("xm1a")
    roles = ["dummy", "xm1a", "xm1b", "xm1b", "xm1a", "dummy"]
    units = []
    for dx, role in zip(pair_offsets(), roles):
        if role == "dummy":
            unit = Mos("xm1a", x0 + dx, y0, "sb", "sb", flip=True, width=h, fingers=1, gate="sb")
            unit.tie((0, 1))
        else:
            drain, _, source = DEVICES[role][4:7]
            unit = Mos(role, x0 + dx, y0, source, drain, flip=True, width=h, fingers=1)
        units.append(unit)
    tap_y = y0 + h + 0.6
    for first, last, net in ((0, 1, "sb"), (2, 3, "sa"), (4, 5, "sb")):
        left, right = units[first].x, units[last].right
        tap("n", net, left, tap_y, right, tap_y + 0.6)
        box("nwell", left - 0.62, y0 - 0.8, right + 0.62, tap_y + 1.3)
    for dummy in (units[0], units[5]):
        dummy.drop((0, 1), tap_y + 0.3, "sb")

    lanes = {net: y0 + share * h for net, share in PAIR_LANES.items()}
    for unit in units[1:5]:
        unit.pin(0, unit.nets[0], lanes[unit.nets[0]])
        unit.pin(1, unit.nets[1], lanes[unit.nets[1]])

    # ties of the A wells, down to the sb lane in Metal3
    middles = [unit.x + unit.aw / 2 for unit in units]
    for cx in (middles[1], middles[4]):
        via("sb", cx, tap_y + 0.3, "m1", "m3")
        wire("m3", "sb", (cx, tap_y + 0.3), (cx, lanes["sb"]))
        via("sb", cx, lanes["sb"], "m2", "m3")

    # gates: inpf at strap height, innf a step lower through Metal1 stubs
    for unit, cx in zip(units[1:5], middles[1:5]):
        if unit.gate == "inpf":
            via("inpf", cx, unit.strap, "m1", "m2")
        else:
            box("m1", cx - 0.14, y0 - 1.34, cx + 0.14, unit.strap, "innf")
            via("innf", cx, y0 - 1.2, "m1", "m2")
    ends = {net: [unit.strips[unit.nets.index(net)] for unit in units[1:5] if net in unit.nets] for net in lanes}
    ends["sb"] += [middles[1], middles[4]]
    return {"tap_y": tap_y, "ends": ends, "lanes": lanes, "top": y0 + h,
            "inpf": (middles[1], middles[4], units[1].strap), "innf": (middles[2], middles[3], y0 - 1.2)}


# PSEUDO-RESISTOR ELEMENT
# Two composite blocks in mirror image about the bias device, each in an n-well on its own junction.
# Tops aligned with the pair's, so that one strap carries VG over all five gates, and the pair's sa and
# sb lanes run on to xma and xmc.

def pres_element(x0, top, lanes):
    ma = Mos("xma", x0, top - finger("xma"), "ja", "sa")
    mb = Mos("xmb", ma.right + GAP, top - finger("xmb"), "ja", "mid")
    mbias = Mos("xmbias", mb.right + 3.1, top - finger("xmbias"), "mid", "VG")
    centre = mbias.x + mbias.aw / 2
    md = Mos("xmd", 2 * centre - mb.right, top - finger("xmd"), "mid", "jb")
    mc = Mos("xmc", 2 * centre - ma.right, top - finger("xmc"), "jb", "sb")
    box("m1", ma.x + 0.34, ma.strap - 0.14, mc.right - 0.34, ma.strap + 0.14, "VG")
    mbias.tie((1,))

    tap_y = min(one.y for one in (ma, mb, mbias)) - 1.3
    for device, parity in ((ma, 0), (mb, 0), (mbias, 0), (md, 1), (mc, 0)):
        device.drop(range(parity, device.ng + 1, 2), tap_y + 0.3, device.nets[parity])
    for left, right, net in ((ma.x, mb.right, "ja"), (mbias.x, mbias.right, "mid"), (md.x, mc.right, "jb")):
        tap("n", net, left, tap_y, right, tap_y + 0.6)
        box("nwell", left - 0.62, tap_y - 0.62, right + 0.62, top + 0.62)

    ma.lane(1, lanes["sa"], "sa")
    mc.lane(1, lanes["sb"], "sb")
    mid = top - min(1.5, finger("xmb") / 2)
    for device, parity in ((mb, 1), (mbias, 0), (md, 0)):
        device.lane(parity, mid, "mid")
    wire("m2", "mid", (mb.strips[1], mid), (md.strips[0], mid))
    return {"mid": (md.strips[0], mid), "VG": (mc.right - 0.6, ma.strap), "sa": ma.strips[1], "sb": mc.strips[1]}


def pres_width():
    return 2 * (span("xma") + GAP + span("xmb") + 3.1 + span("xmbias") / 2)


# NMOS MIRRORS
# Columns D ad bd ao ax bo bx D, one for each stack: a cascode, four devices and a foot switch. Each
# output is drawn as its two one-finger stacks side by side, and the diodes' pitch is widened to that of
# two output stacks. Side B is then side A moved by exactly one diode column, so that a gradient along
# the row moves both mirrors alike at either range. Interleaving the halves (ao bo ax bx) would move the
# B outputs by one narrow column only and leave their centroids about 11 um off the diodes'. Every row
# has a dummy at both ends.

def mirror_rows():
    """Bottoms of the cascode row, of rows 1 to 4 and of the switch row, and the array's height."""
    assert finger("xmad_s") == finger("xmao_s") == finger("xmad_1"), "a foot switch is as tall as its stack"
    step = finger("xmad_1") + 1.1
    rows = [1.2 + step * n for n in range(5)][::-1]
    cascode = rows[0] + step + 0.4
    return [cascode] + rows, cascode + finger("xmad_c") + 1.2


def mirror_columns(x0):
    """Left edges of the stack columns and of the two dummy columns."""
    dummy, narrow = span("xmad_1", 1), span("xmao_1") + 1.4
    columns = {"ad": x0 + 2.4 + dummy}
    columns["bd"] = columns["ad"] + 2 * narrow
    columns["ao"] = columns["bd"] + span("xmbd_1") + 1.4
    for previous, kind in (("ao", "ax"), ("ax", "bo"), ("bo", "bx")):
        columns[kind] = columns[previous] + narrow
    return columns, (x0 + 1.0, columns["bx"] + narrow)


def mirror_width():
    return mirror_columns(0)[1][1] + span("xmad_1", 1) + 1.0


def mirrors(x0, y0):
    rows, height = mirror_rows()
    columns, dummies = mirror_columns(x0)
    dummy = span("xmad_1", 1)
    ladder("p", "VSS", x0, x0 + mirror_width(), [y0, y0 + height - 0.6],
           [x - 1.0 for x in list(columns.values()) + [dummies[1]]])
    lines = {"full": y0 + rows[-1] + 1.2, "VDD": y0 + rows[-1] + 2.4}  # switch gates, across the switch row
    found, switched = {}, defaultdict(list)
    for kind, cx in columns.items():
        names = [f"xm{kind}_c"] + [f"xm{kind}_{n}" for n in range(1, 5)] + [f"xm{kind}_s"]
        middle = span(names[1]) / 2 - span(names[0]) / 2
        stack = []
        for row, name in zip(rows, names):
            drain, _, source = DEVICES[name][4:7]
            cascode = name.endswith("_c")
            stack.append(Mos(name, cx + middle * cascode, y0 + row, source, drain, flip=cascode))
        for upper, lower in zip(stack, stack[1:]):
            chain(upper, lower)
        gate_x = cx + 3.0
        for device in stack[1:-1]:
            via(device.gate, gate_x, device.strap, "m1", "m3")
        bottom = y0 - (1.8 if kind[0] == "a" else 1.0)
        wire("m3", stack[1].gate, (gate_x, stack[1].strap), (gate_x, bottom))
        via(stack[1].gate, gate_x, bottom, "m3", "m4")

        # foot switch: source to the ring, gate down to its line in Metal3
        switch, x = stack[-1], stack[-1].x + 0.6
        switch.drop(range(0, switch.ng + 1, 2), y0 + 0.3, "VSS")
        via(switch.gate, x, switch.strap, "m1", "m3")
        wire("m3", switch.gate, (x, switch.strap), (x, lines[switch.gate]))
        via(switch.gate, x, lines[switch.gate], "m2", "m3")
        switched[switch.gate].append(x)

        cascode = stack[0]
        via("vcn", cascode.x + 0.6, cascode.strap, "m1", "m3")
        riser = cascode.top - 1.0
        cascode.lane(1, riser, cascode.nets[1])
        via(cascode.nets[1], cascode.strips[1], riser, "m2", "m3")
        found[kind] = {"gate": gate_x, "riser": cascode.strips[1], "top": riser, "strap": stack[1].strap,
                       "vcn": (cascode.x + 0.6, cascode.strap), "link": y0 + height - 0.3}

    # the diodes' own drains reach their gate lines in Metal4 over the cascode row
    for kind, net in (("ad", "da"), ("bd", "db")):
        one = found[kind]
        via(net, one["gate"], one["strap"], "m3", "m4")
        wire("m4", net, (one["gate"], one["strap"]), (one["gate"], one["link"]))
        via(net, one["gate"], one["link"], "m3", "m4")
        wire("m3", net, (one["gate"], one["link"]), (one["riser"], one["link"]))
        wire("m3", net, (one["riser"], one["top"]), (one["riser"], one["link"]))
    for net, first, last, y in (("da", "ad", "ax", y0 - 1.8), ("db", "bd", "bx", y0 - 1.0)):
        wire("m4", net, (found[first]["gate"], y), (found[last]["gate"], y))

    # dummies: all terminals on VSS, joined down the outer strip to the ring
    for x, outer in zip(dummies, (0, 1)):
        for n, row in enumerate(rows):
            name = "xmad_c" if n == 0 else "xmad_s" if n == len(rows) - 1 else "xmad_1"
            at = x + (dummy - span(name, 1)) * outer
            unit = Mos(name, at, y0 + row, "VSS", "VSS", flip=n == 0, width=finger(name), fingers=1, gate="VSS")
            unit.tie((0, 1))
            unit.drop((outer,), y0 + 0.3, "VSS")
    return found, {net: (min(xs), lines[net]) for net, xs in switched.items()}


# RANGE INPUT
# The pull-down's six devices stand in one column and zigzag as the bias stacks do, their gates joined
# by a Metal1 spine over the channels. The four inverters' NMOS stand beside them in the same substrate
# ring, their PMOS in a well of their own to the left. Each inverter stands inside the one before it, so
# that the line from the one before passes over both of its gates, and its own output line runs 0.6 um
# lower. Only the first inverter's gates and the top of the pull-down are on the RANGE line, which runs
# over all the gate straps out to the block's edge.

PULL_DOWN = [f"xmrl{n}" for n in range(1, 7)]
INVERTERS = ("xmra", "xmrb", "xmri", "xmrh")  # in signal order, outermost first


def range_input(edge, vdd_y):
    """Draw the inverters and the pull-down with the right edge at edge and the well tie centred at vdd_y."""
    assert len({finger(name + "_p") for name in INVERTERS}) == 1, "the inverters' PMOS share one row"
    assert len({finger(name + "_n") for name in INVERTERS}) == 1, "the inverters' NMOS share one row"
    h = finger("xmrl1")
    pitch = h + 1.1
    ring_right = edge - 0.3
    column = ring_right - 1.0 - span("xmrl1")
    n_x, x = {}, column - 1.4
    for name in INVERTERS:
        x -= span(name + "_n")
        n_x[name] = x
        x -= GAP
    ring_left = n_x[INVERTERS[-1]] - 1.0
    p_x, x = {}, ring_left - 1.2 - 0.62
    for name in reversed(INVERTERS):
        x -= span(name + "_p")
        p_x[name] = x
        x -= GAP
    left = p_x[INVERTERS[0]]
    tap_y = vdd_y - 0.3
    p_y = tap_y + 1.8
    range_y = p_y + finger("xmri_p") + 0.36
    first_y = range_y - h / 2
    y0 = first_y - 1.2 - (len(PULL_DOWN) - 1) * pitch

    pulls = []
    for n, name in enumerate(PULL_DOWN):
        drain, _, source = DEVICES[name][4:7]
        even, odd = (drain, source) if n % 2 == 0 else (source, drain)
        pulls.append(Mos(name, column, first_y - n * pitch, even, odd))
    for n, (upper, lower) in enumerate(zip(pulls, pulls[1:])):
        side = (n + 1) % 2
        node = upper.nets[side]
        upper.pin(side, node, upper.y + h / 2)
        lower.pin(side, node, lower.y + h / 2)
        wire("m2", node, (upper.strips[side], upper.y + h / 2), (upper.strips[side], lower.y + h / 2))
    pulls[-1].drop((0,), y0 + 0.3, "VSS")

    # Every strip runs on 0.3 um below its device, because the strip of a 0.3 um finger with a via's pad
    # is still under the Metal1 area of M1.d.
    for device in pulls:
        for side, net in enumerate(device.nets):
            device.drop((side,), device.y - 0.3, net)
    spine = column + span("xmrl1") / 2
    box("m1", spine - 0.14, pulls[-1].strap - 0.14, spine + 0.14, pulls[0].strap + 0.14, "VDD")

    # inverter chain
    # rangeb and ranged are in Metal3, because the gate drops of the inverters further in cross them. Each
    # output line runs below its own inverter's gate drop, which passes 0.44 um from the drain strip of a
    # 0.5 um device.
    lines = {}
    for n, net in enumerate(DEVICES[name + "_p"][4] for name in INVERTERS):
        lines[net] = (range_y - 0.6 * (n + 1), "m3" if n < 2 else "m2")
    wells = {}
    for name in INVERTERS:
        out, gate = DEVICES[name + "_p"][4:6]
        nmos = Mos(name + "_n", n_x[name], range_y - 0.36 - finger(name + "_n"), "VSS", out)
        nmos.drop((0,), y0 + 0.3, "VSS")
        pmos = Mos(name + "_p", p_x[name], p_y, "VDD", out)
        pmos.drop((0,), tap_y + 0.3, "VDD")
        for device in (pmos, nmos):
            x = device.x + 0.59
            if gate == "RANGE":
                via(gate, x, device.strap, "m1", "m3")
                continue
            y, layer = lines[gate]
            via(gate, x, device.strap, "m1", "m2")
            wire("m2", gate, (x, device.strap), (x, y))
            if layer != "m2":
                via(gate, x, y, "m2", layer)
        y, layer = lines[out]
        if y - 0.16 < nmos.y:
            nmos.drop((1,), y - 0.16, out)
        for device in (pmos, nmos):
            via(out, device.strips[1], y, "m1", layer)
        wire(layer, out, (pmos.strips[1], y), (nmos.strips[1], y))
        wells[name] = pmos
    right = wells[INVERTERS[-1]].right
    tap("n", "VDD", left, tap_y, right, tap_y + 0.6)
    box("nwell", left - 0.62, tap_y - 0.62, right + 0.62, p_y + finger("xmri_p") + 0.62)
    half_x, half_y = wells["xmrh"].strips[1], lines["half"][0]
    via("half", half_x, half_y, "m2", "m5")

    via("RANGE", pulls[0].strips[0], range_y, "m1", "m3")
    wire("m3", "RANGE", (left + 0.59, range_y), (edge, range_y))
    label("RANGE", edge - 0.2, range_y, "m3")

    top = range_y + 1.35
    ladder("p", "VSS", ring_left, ring_right, [y0, top])
    box("tgo", left - 0.62, y0 - 0.3, edge, top + 0.9)
    return {"full": (wells["xmri"].strips[1], lines["full"][0]), "half": (half_x, half_y), "VDD": (left, vdd_y),
            "spine": (spine, vdd_y), "VSS": (ring_left, ring_right, y0 + 0.3, column + 1.0)}


# BIAS
# One column a stack, tops of each level aligned so that the gates of a family share a Metal3 lane.
# One-finger devices zigzag: the lower node of one meets the upper node of the next on the same side.

BIAS_STACKS = {"cn": ["xmcn1", "xmcn2", "xmcn3"], "ck": ["xmck1", "xmck2", "xmck3"],
               "pb": ["xmn_pb_1", "xmn_pb_2"], "ref": ["xmn_ref_1", "xmn_ref_2"], "buf": ["xmn_buf_1", "xmn_buf_2"],
               "str": ["xmn_str_1", "xmn_str_2"], "nb": ["xmn_nb_1", "xmn_nb_2"], "k": ["xmk1", "xmk2"]}
FAMILIES = {"vcn": ("cn", "ck"), "IREF": ("pb", "ref", "buf", "str"), "NB": ("nb", "k")}


def bias_width():
    return 2.0 + sum(span(names[0]) for names in BIAS_STACKS.values()) + 1.4 * (len(BIAS_STACKS) - 1)


def bias(x0, top):
    levels = [top]
    for n in (0, 1):
        taller = [finger(names[n]) for names in BIAS_STACKS.values() if len(names) > n + 1]
        levels.append(levels[-1] - max(taller) - 1.1)
    bottom = min(levels[len(names) - 1] - finger(names[-1]) for names in BIAS_STACKS.values()) - 1.2
    x, columns = x0 + 1.0, {}
    for kind, names in BIAS_STACKS.items():
        columns[kind] = x
        x += span(names[0]) + 1.4
    ladder("p", "VSS", x0, x0 + bias_width(), [bottom, top + 1.0], [x - 1.0 for x in list(columns.values())[1:]])
    found = {}
    for kind, cx in columns.items():
        stack = []
        for n, (name, level) in enumerate(zip(BIAS_STACKS[kind], levels)):
            drain, _, source = DEVICES[name][4:7]
            zig = DEVICES[name][3] == 1 and n == 1
            even, odd = (drain, source) if zig else (source, drain)
            stack.append(Mos(name, cx, level - finger(name), even, odd))
        for n, (upper, lower) in enumerate(zip(stack, stack[1:])):
            if upper.ng > 1:
                chain(upper, lower)
                continue
            side = n % 2
            node = upper.nets[side]
            upper.pin(side, node, upper.y + 0.5)
            lower.pin(side, node, lower.top - 0.5)
            wire("m2", node, (upper.strips[side], upper.y + 0.5), (upper.strips[side], lower.top - 0.5))
        last = stack[-1]
        last.drop([n for n, net in enumerate(last.nets) if net == "VSS"], bottom + 0.3, "VSS")
        if stack[0].nets[1] == stack[0].gate:
            stack[0].tie((1,))
        for device in stack:
            via(device.gate, device.x + 1.0, device.strap, "m1", "m3")
        found[kind] = stack

    # gate families: a Metal3 lane at each level, the levels joined at the family's first column
    for net, kinds in FAMILIES.items():
        first, last = found[kinds[0]], found[kinds[-1]]
        for n in range(len(first)):
            wire("m3", net, (first[n].x + 1.0, first[n].strap), (last[n].x + 1.0, last[n].strap))
        wire("m3", net, (first[0].x + 1.0, first[0].strap), (first[-1].x + 1.0, first[-1].strap))
    return found, bottom


# PASSIVES

def resistors(x0, y0):
    """The filter resistors as horizontal rungs, from the top xrfp, xrfn, xrfn2, xrfp2: the P side takes
    the outer two, so that both sides share a centroid. Returns the Metal1 heads {net: [(x, y)]}."""
    heads = defaultdict(list)
    for n, name in enumerate(("xrfp", "xrfn", "xrfn2", "xrfp2")):
        _, w, length, first, second = PASSIVES[name]
        y = y0 - 2.0 * n
        drawing.place(pcell("rppd", w=w, l=length, b=0), (x0, y), rotation=-1.5707963267948966)
        inner, outer = sorted((first, second), key=lambda net: net not in ("fp", "fn"))
        heads[inner].append((x0 - 0.28, y - w / 2))
        heads[outer].append((x0 + length + 0.28, y - w / 2))
    for net, ends in heads.items():
        for x, y in ends:
            drawn["m1"][net].append((x - 0.15, y - 0.23, x + 0.15, y + 0.23))
    return heads


def capacitor(name, x0, y0):
    """A cap_cmim with its MIM's lower left corner at (x0, y0); its Metal5 reaches 0.6 um further."""
    _, w, length, plate, bottom = PASSIVES[name]
    drawing.place(pcell("cmim", w=w, l=length), (x0, y0))
    drawn["m5"][bottom].append((x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + length + 0.6))
    drawn["tm1"][plate].append((x0 + 0.5, y0 + 0.5, x0 + w - 0.5, y0 + length - 0.5))


def top_plate(net, x, y, plate_x):
    """From Metal4 at (x, y) up to TopMetal1 and across into a top plate whose edge is at plate_x."""
    via(net, x, y, "m4", "tm1")
    box("tm1", x, y - 0.82, plate_x, y + 0.82, net)


# POWER-DOWN SWITCHES
# Each switch stands on its own node: the PMOS ones at the right ends of the PMOS rows, the NMOS ones
# in the gaps of the bias columns. OFFB joins its three gates on a Metal3 riser right of the rows,
# OFF its three on a Metal4 line across the bias block.

OFFB_X = 111.0
OFF_Y = -73.0


def pmos_switches(track, rungs):
    xr = track["sa"] + 2.8
    row_b = xr + 2 * span("xmpo_1") + span("xmpo_c") + 2 * GAP
    row_c = xr + 2 * span("xmp_nb_1") + GAP
    row_d = xr + span("xmcp")
    tops = [rung + 1.8 + finger(name) for rung, name in zip(rungs[1:4], ("xmpd_1", "xmp_pb_1", "xmcb1"))]

    # Each node is reached on its gate lane, at strap height: pd and PB lanes are carried on from the
    # left column, the vcp lane already runs out to its track.
    places = (("xmp_off_pd", row_b + 1.06, True), ("xmp_off_pb", row_c + 0.8, True), ("xmp_off_vcp", row_d + 0.72, False))
    straps = []
    for (name, x, extend), rung, top in zip(places, rungs[1:4], tops):
        node, lane = DEVICES[name][4], top + 0.36
        device = Mos(name, x, rung + 1.8, "VDD", node)
        device.drop((0,), rung + 0.3, "VDD")
        sx, sy = device.strips[1], device.y + device.h / 2
        via(node, sx, sy, "m1", "m3")
        wire("m3", node, (sx, sy), (sx, lane))
        via(node, sx, lane, "m2", "m3")
        if extend:
            wire("m2", node, (xr, lane), (sx, lane))
        gx = device.x + device.aw / 2
        via("OFFB", gx, device.strap, "m1", "m2")
        wire("m2", "OFFB", (gx, device.strap), (OFFB_X, device.strap))
        via("OFFB", OFFB_X, device.strap, "m2", "m3")
        straps.append(device.strap)
    wire("m3", "OFFB", (OFFB_X, min(straps)), (OFFB_X, max(straps)))


def nmos_switches(biasing):
    cn, ck, nb = biasing["cn"], biasing["ck"], biasing["nb"]
    gates = []

    # vcn: left of the family's Metal3 riser is the ring's rail
    device = Mos("xmn_off_vcn", cn[0].x + 3.4, cn[0].y - 3.4, "VSS", "vcn")
    device.drop((0,), device.y - 1.0, "VSS")
    box("m1", 2.9, device.y - 1.14, device.strips[0] + 0.08, device.y - 0.86, "VSS")
    via("vcn", device.strips[1], device.y + 0.5, "m1", "m2")
    wire("m2", "vcn", (device.strips[1], device.y + 0.5), (cn[0].x + 1.0, device.y + 0.5))
    via("vcn", cn[0].x + 1.0, device.y + 0.5, "m2", "m3")
    gates.append(device)

    # IREF: the family's riser is at the next column
    device = Mos("xmn_off_ref", ck[0].x + 5.3, ck[0].y - 4.9, "IREF", "VSS")
    rail = biasing["pb"][0].x - 1.0
    device.drop((1,), device.y - 1.0, "VSS")
    box("m1", device.strips[1] - 0.08, device.y - 1.14, rail + 0.3, device.y - 0.86, "VSS")
    iref_x = biasing["pb"][0].x + 1.0
    via("IREF", device.strips[0], device.y + 1.0, "m1", "m2")
    wire("m2", "IREF", (device.strips[0], device.y + 1.0), (iref_x, device.y + 1.0))
    via("IREF", iref_x, device.y + 1.0, "m2", "m3")
    gates.append(device)

    # NB: between the two levels of its diode stack
    device = Mos("xmn_off_nb", nb[0].x + 3.9, nb[1].top + 1.4, "NB", "VSS")
    rail = biasing["k"][0].x - 1.0
    device.drop((1,), device.y - 0.24, "VSS")
    box("m1", device.strips[1] - 0.08, device.y - 0.38, rail + 0.3, device.y - 0.1, "VSS")
    nb_x = nb[0].x + 1.0
    via("NB", device.strips[0], device.y + 0.5, "m1", "m2")
    wire("m2", "NB", (device.strips[0], device.y + 0.5), (nb_x, device.y + 0.5))
    via("NB", nb_x, device.y + 0.5, "m2", "m3")
    gates.append(device)

    xs = []
    for device in gates:
        gx = device.x + device.aw / 2
        via("OFF", gx, device.strap, "m1", "m4")
        wire("m4", "OFF", (gx, device.strap), (gx, OFF_Y))
        xs.append(gx)
    return min(xs)


# HOLD SWITCHES
# The hold switch, its dummy and the park switch stand in a row between Cint and the OTA, each
# strip pair joined in Metal1 under the row. VINT goes straight down to its Metal4 line and oout
# comes in on Metal5.

def hold_switches(x0, y0, lines):
    park = Mos("xmpark", x0, y0, "VCTL", "oout")
    hold = Mos("xmhold", park.right + 1.5, y0, "oout", "VINT")
    dummy = Mos("xmhold_d", hold.right + 1.5, y0, "VINT", "VINT")
    low = y0 - 0.45
    for device in (park, hold, dummy):
        for side, net in enumerate(device.nets):
            device.drop((side,), low - 0.15, net)
    box("m1", park.strips[1] - 0.08, low - 0.15, hold.strips[0] + 0.08, low + 0.15, "oout")
    box("m1", hold.strips[1] - 0.08, low - 0.15, dummy.strips[1] + 0.08, low + 0.15, "VINT")
    oout_x = (park.strips[1] + hold.strips[0]) / 2
    via("oout", oout_x, low, "m1", "m5")
    wire("m5", "oout", (oout_x, low), (oout_x, OOUT_Y))
    vint_x = (hold.strips[1] + dummy.strips[0]) / 2
    via("VINT", vint_x, low, "m1", "m4")
    wire("m4", "VINT", (vint_x, low), (vint_x, VINT_Y))
    via("VCTL", park.strips[0], low, "m1", "m3")
    wire("m3", "VCTL", (park.strips[0], low), (park.strips[0], lines["VCTL"]))
    via("VCTL", park.strips[0], lines["VCTL"], "m2", "m3")
    starts = {}
    for device in (park, hold, dummy):
        gx = device.x + device.aw / 2
        via(device.gate, gx, device.strap, "m1", "m3")
        wire("m3", device.gate, (gx, device.strap), (gx, lines[device.gate]))
        via(device.gate, gx, lines[device.gate], "m2", "m3")
        starts[device.gate] = min(starts.get(device.gate, gx), gx)
    return {"VCTL": park.strips[0], **starts, "oout": oout_x}


# POWER-DOWN CONDITIONER
# Above the RANGE input, under the 2 pF delay capacitor. A substrate ring holds the pin's pull-down
# and the twelve-device delay stack in three columns of one-finger devices, and above them one row
# of NMOS. The PMOS row and the bias delay's two long PMOS sit in an n-well further up. Each gate
# stage has its PMOS straight above its NMOS, so that shared nets meet on the same Metal3 riser.
# Every net between the stages runs on its own Metal2 track in the channel between the ring and the
# well; risers of the NMOS row come up and those of the PMOS row come down to it.

TRACKS = ("OFF", "HOLDB", "HOLD", "sn1", "tn1", "VDD", "odel", "OFFB", "run", "SLEEP", "hdb", "VSS",
          "sp1", "tp1", "hdel")  # bottom to top; an NMOS net below the PMOS net on the same riser
STAGE_NETS = {"xmsp1": ("VDD", "sp1"), "xmsn1": ("VSS", "sn1"), "xmsp2": ("sp1", "run"), "xmsn2": ("sn1", "run"),
              "xmsp3": ("sp1", "VSS"), "xmsn3": ("sn1", "VDD"), "xmhu": ("VDD", "hdel"), "xmod": ("VSS", "odel"),
              "xmtp1": ("VDD", "tp1"), "xmtn1": ("VSS", "tn1"), "xmtp2": ("tp1", "hdb"), "xmtn2": ("tn1", "hdb"),
              "xmtp3": ("tp1", "VSS"), "xmtn3": ("tn1", "VDD"), "xmhp": ("VDD", "HOLD"), "xmhn": ("VSS", "HOLD"),
              "xmhbp": ("VDD", "HOLDB"), "xmhbn": ("VSS", "HOLDB"), "xmobp": ("VDD", "OFFB"), "xmobn": ("VSS", "OFFB"),
              "xmop": ("VDD", "OFF"), "xmon": ("VSS", "OFF")}
STAGES = [("xmsp1", "xmsn1"), ("xmsp2", "xmsn2"), ("xmsp3", "xmsn3"), ("xmhu", "xmod"),
          ("xmtp1", "xmtn1"), ("xmtp2", "xmtn2"), ("xmtp3", "xmtn3"), ("xmhp", "xmhn"),
          ("xmhbp", "xmhbn"), ("xmobp", "xmobn"), ("xmop", "xmon")]
BUNDLE = {"HOLD": 121.0, "HOLDB": 121.8, "OFF": 122.6, "OFFB": 123.4}  # Metal4 down past the RANGE input


def free_x(low, high, taken, clearance=0.6):
    """The first x from low to high at least clearance from every x in taken."""
    x = low
    while x <= high:
        if all(abs(x - other) >= clearance for other in taken):
            return x
        x += 0.05
    raise SystemExit(f"no free riser between {low} and {high}")


def one_finger_column(names, x, bottom, pitch, top_parity=0):
    """One-finger devices stacked from the top down, each zigzag node joined in Metal2 beside them."""
    devices = []
    for n, name in enumerate(names):
        drain, _, source = DEVICES[name][4:7]
        even, odd = (drain, source) if (n + top_parity) % 2 == 0 else (source, drain)
        devices.append(Mos(name, x, bottom + (len(names) - 1 - n) * pitch, even, odd))
    h = devices[0].h
    for n, (upper, lower) in enumerate(zip(devices, devices[1:])):
        side = (n + top_parity + 1) % 2
        node = upper.nets[side]
        upper.pin(side, node, upper.y + h / 2)
        lower.pin(side, node, lower.y + h / 2)
        wire("m2", node, (upper.strips[side], upper.y + h / 2), (upper.strips[side], lower.y + h / 2))
    for device in devices:
        for side, net in enumerate(device.nets):
            device.drop((side,), device.y - 0.3, net)
    spine = x + device_span(DEVICES[names[0]]) / 2
    box("m1", spine - 0.14, devices[-1].strap - 0.14, spine + 0.14, devices[0].strap + 0.14, devices[0].gate)
    return devices


def conditioner(left, right, y0):
    risers = defaultdict(list)  # net: [(x, y)] of Metal3 risers to the channel
    tracks = {net: y0 + 15.7 + 0.8 * n for n, net in enumerate(TRACKS)}

    # NMOS RING
    pitch = 1.4
    width = device_span(DEVICES["xmpl1"])
    columns = [right - 1.0 - width - n * (width + 1.4) for n in range(3)]
    first = y0 + 1.2
    middle = first + 5 * pitch + 1.5
    pulls = one_finger_column([f"xmpl{n}" for n in range(1, 7)], columns[0], first, pitch, 1)
    upper = one_finger_column([f"xmhd{n}" for n in range(1, 7)], columns[2], first, pitch)
    lower = one_finger_column([f"xmhd{n}" for n in range(7, 13)], columns[1], first, pitch)
    pulls[-1].drop((1,), y0 + 0.3, "VSS")
    lower[-1].drop((0,), y0 + 0.3, "VSS")

    # hd6 from the bottom of the first column to the top of the second
    link = (upper[0].right + lower[0].x) / 2
    start, end = (upper[-1].strips[0], upper[-1].y - 0.15), (lower[0].strips[0], lower[0].y - 0.15)
    via("hd6", *start, "m1", "m3")
    via("hd6", *end, "m1", "m3")
    wire("m3", "hd6", start, (link, start[1]), (link, end[1]), end)

    risers["SLEEP"].append((pulls[0].strips[1], pulls[0].y - 0.15))
    hdel_top = (upper[0].strips[0], upper[0].y - 0.15)

    # NMOS and PMOS rows
    top = middle + 0.6 + 1.2 + 2.0
    p_bottom = tracks[TRACKS[-1]] + 1.1
    x = left + 3.7
    p_rows, n_rows = [], []
    for p_name, n_name in STAGES:
        p = Mos(p_name, x, p_bottom, *STAGE_NETS[p_name], flip=True)
        n = Mos(n_name, x, top - finger(n_name), *STAGE_NETS[n_name])
        assert p.strips == n.strips, f"{p_name} and {n_name} must line up"
        p_rows.append(p)
        n_rows.append(n)
        x = p.right + (1.2 if DEVICES[p_name][2] < 1 else GAP)
    rung = p_bottom + 10.0 + 1.2
    for (p_name, _), p, n in zip(STAGES, p_rows, n_rows):
        long = DEVICES[p_name][2] >= 1
        for device, rail, pad in ((p, rung + 0.3, p_bottom + 0.45), (n, middle + 0.3, top - 0.45)):
            low = device.h < 0.5
            for side, net in enumerate(device.nets):
                if low:
                    device.drop((side,), device.top + 0.3 if device is p else device.y - 0.3, net)
                if net in ("VDD", "VSS") and net == ("VDD" if device is p else "VSS"):
                    device.drop((side,), rail, net)
                else:
                    risers[net].append((device.strips[side], pad))
            if long:
                gx = device.x + device.aw / 2
            else:
                gx = device.right + 0.6
                box("m1", device.right - 0.4, device.strap - 0.14, gx + 0.145, device.strap + 0.14, device.gate)
            risers[device.gate].append((gx, device.strap))

    # bias delay PMOS, in series, above the row
    p2_bottom = rung + 0.6 + 1.2
    two = Mos("xmou2", left + 3.7, p2_bottom, "odel", "od1", flip=True)
    one = Mos("xmou1", two.right + GAP, p2_bottom, "od1", "VDD", flip=True)
    for device in (one, two):
        for side, net in enumerate(device.nets):
            device.drop((side,), device.top + 0.3, net)
    box("m1", two.strips[1] - 0.08, two.top + 0.1, one.strips[0] + 0.08, two.top + 0.3, "od1")
    box("m1", two.x + 0.34, two.strap - 0.14, one.right - 0.34, two.strap + 0.14, "run")
    top_rung = p2_bottom + 0.3 + 0.6 + 0.6
    one.drop((1,), top_rung + 0.3, "VDD")
    risers["odel"].append((two.strips[0], two.top + 0.15))
    taken = [x for points in risers.values() for x, _ in points] + list(BUNDLE.values()) + [left + 2.9]
    risers["run"].append((free_x(two.x + 1.0, two.right - 1.0, taken), two.strap))
    # The NMOS row leaves no room for a riser over the first delay column, so both columns' top straps
    # are joined and rise over the second.
    risers["run"].append((free_x(lower[0].x + 1.0, lower[0].right - 1.0, taken), lower[0].strap))
    box("m1", upper[0].x + 0.34, upper[0].strap - 0.14, lower[0].right - 0.34, upper[0].strap + 0.14, "run")

    # supplies: the ring's top rung to VSS, the well's lowest rung to VDD
    ring_top = top + 0.36 + 0.64
    risers["VSS"].append((left + 2.9, ring_top + 0.3))
    risers["VDD"] += [(right - 2.2, rung + 0.3), (right - 2.2, pulls[0].strap)]
    ladder("p", "VSS", left, right, [y0, middle, ring_top])
    ladder("n", "VDD", left, right - 0.3, [rung, top_rung])
    box("nwell", left - 0.7, p_bottom - 1.3, right + 0.4, top_rung + 1.3)
    box("tgo", left - 0.6, y0 - 1.3, right + 0.3, top_rung + 1.9)

    # RISERS AND TRACKS
    for net, points in risers.items():
        y = tracks[net]
        for x, start in points:
            via(net, x, start, "m1", "m3")
            wire("m3", net, (x, start), (x, y))
            via(net, x, y, "m2", "m3")
    return tracks, risers, hdel_top, {"rung": rung, "middle": middle}


def powerdown(edge, track, lines, holds, off_x):
    """The conditioner, its capacitors, and the Metal2 pins on the core's right edge."""
    left, right, y0 = 121.3, edge - 0.3, 7.2
    tracks, risers, hdel_top, levels = conditioner(left, right, y0)

    # xchd over the conditioner, xcod over the PMOS block's right end
    chd, cod = PASSIVES["xchd"][1], PASSIVES["xcod"][1]
    chd_x, chd_y = edge - 0.6 - chd, 53.7 - 0.6 - chd
    capacitor("xchd", chd_x, chd_y)
    cod_x, cod_y = 117.1 - cod, 38.0
    capacitor("xcod", cod_x, cod_y)
    box("m5", cod_x + cod, 48.4, chd_x, 50.0, "VSS")
    # xchd's bottom plate to the ring's middle rung, clear of the risers that cross it
    for x in (126.3, 138.6, 146.0):
        via("VSS", x, levels["middle"] + 0.3, "m1", "m5")

    # hdel: the capacitor's plate down to the channel and to the top of the delay stack
    hdel_x, hdel_y = 119.6, chd_y + 2.0
    via("hdel", hdel_x, hdel_y, "m2", "tm1")
    box("tm1", hdel_x - 0.82, hdel_y - 0.82, chd_x + 1.0, hdel_y + 0.82, "hdel")
    wire("m3", "hdel", (hdel_x, hdel_y), (hdel_x, tracks["hdel"]))
    via("hdel", hdel_x, tracks["hdel"], "m2", "m3")
    via("hdel", *hdel_top, "m1", "m2")
    wire("m2", "hdel", (hdel_x, hdel_y), (hdel_top[0], hdel_y), hdel_top)

    # odel: down from xcod's plate in Metal4 beside the PMOS block
    odel_x, odel_y = 118.85, cod_y + cod / 2
    via("odel", odel_x, odel_y, "m4", "tm1")
    box("tm1", cod_x + cod - 1.0, odel_y - 0.82, odel_x + 0.82, odel_y + 0.82, "odel")
    wire("m4", "odel", (odel_x, odel_y), (odel_x, tracks["odel"]))
    via("odel", odel_x, tracks["odel"], "m2", "m4")

    # VDD from the PMOS block's right rail, VSS from the RANGE input's ring
    box("m1", track["VG"] + 0.6, levels["rung"] + 0.16, left + 0.3, levels["rung"] + 0.44, "VDD")
    box("m1", right - 0.44, 5.9, right - 0.16, y0 + 0.3, "VSS")

    # tracks, from their left end to their right end
    ends = defaultdict(list)
    for net, points in risers.items():
        ends[net] += [x for x, _ in points]
    ends["hdel"].append(hdel_x)
    ends["odel"].append(odel_x)
    ends["OFFB"].append(OFFB_X)
    ends["SLEEP"].append(edge)
    for net, x in BUNDLE.items():
        ends[net].append(x)
    for net, y in tracks.items():
        wire("m2", net, (min(ends[net]), y), (max(ends[net]), y))
    via("OFFB", OFFB_X, tracks["OFFB"], "m2", "m3")

    # BUNDLE
    # HOLD, HOLDB, OFF and OFFB go down past the RANGE input in Metal4 and on in Metal3 under the filter
    # capacitors, where each turns onto its pin. The Metal4 stops above y = -12, where the macro's VINT
    # leaves the core in Metal4.
    turn = -2.0
    for net, x in BUNDLE.items():
        via(net, x, tracks[net], "m2", "m4")
        wire("m4", net, (x, tracks[net]), (x, turn))
        via(net, x, turn, "m3", "m4")
        bottom = OFF_Y if net == "OFF" else PINS[net]
        wire("m3", net, (x, turn), (x, bottom))
    for net in ("HOLD", "HOLDB"):
        x = BUNDLE[net]
        via(net, x, lines[net], "m2", "m3")
        wire("m2", net, (holds[net], lines[net]), (x, lines[net]))
    vctl_x = BUNDLE["OFFB"] + 0.8
    wire("m2", "VCTL", (holds["VCTL"], lines["VCTL"]), (vctl_x, lines["VCTL"]))
    via("VCTL", vctl_x, lines["VCTL"], "m2", "m3")
    wire("m3", "VCTL", (vctl_x, lines["VCTL"]), (vctl_x, PINS["VCTL"]))
    starts = dict(BUNDLE, VCTL=vctl_x)

    # OFF across the bias block
    x = BUNDLE["OFF"]
    via("OFF", x, OFF_Y, "m2", "m3")
    wire("m2", "OFF", (x, OFF_Y), (track["VG"] - 4.4, OFF_Y))
    via("OFF", track["VG"] - 4.4, OFF_Y, "m2", "m4")
    wire("m4", "OFF", (off_x, OFF_Y), (track["VG"] - 4.4, OFF_Y))

    # PINS
    for net, y in PINS.items():
        if net == "SLEEP":
            y = tracks["SLEEP"]
        else:
            via(net, starts[net], y, "m2", "m3")
            wire("m2", net, (starts[net], y), (edge, y))
        label(net, edge - 0.2, y, "m2")
    return tracks


# TOP LEVEL

PAIR_Y = -18.0  # bottom of the pair
PD_Y, VINT_Y = -21.0, -21.8  # Metal4 lines between the pair and the mirrors
OOUT_Y = -20.0  # Metal5
HALF_X, HALF_Y = 118.9, 8.0  # half's Metal5 turns, clear of the delay capacitor
PINS = {"SLEEP": None, "HOLD": -11.0, "HOLDB": -13.0, "OFF": -15.0, "OFFB": -17.0, "VCTL": -19.0}
VINT_TOP = -11.3  # the macro takes VINT off its track at y = -12
MIRROR_TOP = -22.6


def main():
    # FLOORPLAN
    # The pair sits under the tracks between the PMOS columns, so that the sa track lands on the B well's tie;
    # the element follows it to the right. Mirrors and bias hang below, between the outer tracks. Cint is
    # left of all this, the filter's capacitors right of it, and its resistors run underneath.
    unit = span("xm1a", 1)
    _, _, early = pmos_tracks(0, 0)
    pair_x = early["sa"] - pair_offsets()[3] - unit + 1.3
    pres_x = pair_x + pair_offsets()[5] + unit + 3.14
    right = max(2.6 + mirror_width(), 2.6 + bias_width(), pres_x + pres_width() + 0.62) + 0.9
    track, rungs = pmos_block(0, 0, right)
    pmos_top = rungs[-1] + 0.6
    pair = input_pair(pair_x, PAIR_Y)
    pres = pres_element(pres_x, pair["top"], pair["lanes"])
    mirror_y = MIRROR_TOP - mirror_rows()[1]
    mirror, switch_lines = mirrors(2.6, mirror_y)
    biasing, bottom = bias(2.6, mirror_y - 3.2)
    for x in (2.9, 2.3 + mirror_width()):
        box("m1", x - 0.14, mirror_y - 2.5, x + 0.14, mirror_y + 0.3, "VSS")
    box("tgo", -0.8, bottom - 0.4, track["VG"] + 2.0, pmos_top + 0.8)

    inpf_x, innf_x = track["VG"] + 1.2, track["VG"] + 2.0
    heads = resistors(inpf_x - PASSIVES["xrfp2"][2] - 2.0, bottom - 2.2)
    cint, cf = PASSIVES["xcint1"][1], PASSIVES["xcfp"][1]
    cint_x, cint_y = -4.6 - 2 * cint - 1.2, bottom + 0.6
    for n in range(4):
        capacitor(f"xcint{n + 1}", cint_x + (n % 2) * (cint + 1.2), cint_y + (n // 2) * (cint + 1.2))
    for n in (0, 1):
        middle = cint / 2 + n * (cint + 1.2)
        box("tm1", cint_x + cint - 1.0, cint_y + middle - 5.0, cint_x + cint + 2.2, cint_y + middle + 5.0, "VINT")
        box("tm1", cint_x + middle - 5.0, cint_y + cint - 1.0, cint_x + middle + 5.0, cint_y + cint + 2.2, "VINT")
    cf_x = innf_x + 3.0
    capacitor("xcfp", cf_x, bottom + 0.6)
    capacitor("xcfn", cf_x, bottom + 0.6 + cf + 2.1)
    box("m5", cf_x - 0.6, bottom + cf + 1.2, cf_x + cf + 0.6, bottom + cf + 2.1, "VSS")

    # SOURCES TO THE PAIR AND THE ELEMENT
    via("sa", track["sa"], pair["tap_y"] + 0.3, "m1", "m3")
    for net in ("sa", "sb"):
        y = pair["lanes"][net]
        ends = pair["ends"][net] + [pres[net], track[net]]
        wire("m2", net, (min(ends), y), (max(ends), y))
        via(net, track[net], y, "m2", "m3")
        wire("m3", net, (track[net], y), (track[net], 0))
    via("VG", *pres["VG"], "m1", "m2")
    for net in ("mid", "VG"):
        x, y = pres[net]
        wire("m2", net, (x, y), (track[net], y))
        via(net, track[net], y, "m2", "m3")
    wire("m3", "mid", (track["mid"], pres["mid"][1]), (track["mid"], 0))

    # PAIR DRAINS TO THE MIRROR DIODES
    for net, kind in (("da", "ad"), ("db", "bd")):
        y, riser = pair["lanes"][net], mirror[kind]["riser"]
        ends = pair["ends"][net] + [riser]
        wire("m2", net, (min(ends), y), (max(ends), y))
        via(net, riser, y, "m2", "m3")
        wire("m3", net, (riser, mirror[kind]["link"]), (riser, y))

    # MIRROR OUTPUTS
    # pd runs to the PMOS mirror in Metal4. The OTA's output oout joins the PMOS cascode's track in
    # Metal5, over the VINT line, and goes on to the hold switch beside Cint.
    via("pd", track["pd"], 0, "m3", "m4")
    wire("m4", "pd", (track["pd"], 0), (track["pd"], PD_Y), (mirror["bx"]["riser"], PD_Y))
    for kind in ("bo", "bx"):
        one = mirror[kind]
        wire("m3", "pd", (one["riser"], one["top"]), (one["riser"], PD_Y))
        via("pd", one["riser"], PD_Y, "m3", "m4")
    wire("m3", "oout", (track["oout"], 0), (track["oout"], OOUT_Y))
    via("oout", track["oout"], OOUT_Y, "m3", "m5")
    for kind in ("ao", "ax"):
        one = mirror[kind]
        wire("m3", "oout", (one["riser"], one["top"]), (one["riser"], OOUT_Y))
        via("oout", one["riser"], OOUT_Y, "m3", "m5")
    wire("m3", "VINT", (track["VINT"], VINT_Y), (track["VINT"], VINT_TOP))
    via("VINT", track["VINT"], VINT_Y, "m3", "m4")
    wire("m4", "VINT", (track["VINT"], VINT_Y), (-2.0, VINT_Y))
    top_plate("VINT", -2.0, VINT_Y, -5.6)

    # BIAS LINES
    vcn_x = max(one["vcn"][0] for one in mirror.values())
    wire("m3", "vcn", (track["vcn"], mirror["ad"]["vcn"][1]), (vcn_x, mirror["ad"]["vcn"][1]))
    cn, ck, pb, k, nb = (biasing[kind][0] for kind in ("cn", "ck", "pb", "k", "nb"))
    wire("m3", "vcn", (track["vcn"], 0), (track["vcn"], cn.strap), (cn.x + 1.0, cn.strap))
    wire("m3", "NB", (track["NB"], 0), (track["NB"], nb.strap), (nb.x + 1.0, nb.strap))
    for net, device, y in (("PB", pb, pb.top - 2.0), ("vcp", ck, ck.top - 0.5)):
        via(net, device.strips[1], y, "m1", "m4")
        wire("m3", net, (track[net], 0), (track[net], y))
        via(net, track[net], y, "m3", "m4")
        wire("m4", net, (device.strips[1], y), (track[net], y))
    k.lane(1, k.top - 0.5, "VG", track["VG"])
    via("VG", track["VG"], k.top - 0.5, "m2", "m3")
    wire("m3", "VG", (track["VG"], pres["VG"][1]), (track["VG"], k.top - 0.5))

    # FILTER
    for net, x, row in (("inpf", inpf_x, 0), ("innf", innf_x, 1)):
        (hx, hy), = heads[net]
        first, second, lane = pair[net]
        plate_y = bottom + 0.6 + cf / 2 + row * (cf + 2.1)
        via(net, hx, hy, "m1", "m2")
        wire("m2", net, (hx, hy), (x, hy))
        via(net, x, hy, "m2", "m4")
        wire("m4", net, (x, hy), (x, max(lane, plate_y)))
        via(net, x, lane, "m2", "m4")
        wire("m2", net, (first, lane), (x, lane))
        via(net, second, lane, "m1", "m2")
        top_plate(net, x, plate_y, cf_x + 1.0)
    for x, y in heads["fp"]:
        via("fp", x, y, "m1", "m2")
    wire("m2", "fp", *heads["fp"])
    (fx, fy), (_, gy) = heads["fn"]
    box("m1", fx - 0.15, min(fy, gy), fx + 0.15, max(fy, gy), "fn")

    # SUBSTRATE TO THE CAPACITORS' BOTTOM PLATES
    strap = bottom + 6.5
    box("m5", -4.0, strap - 2.0, 3.2, strap + 2.0, "VSS")
    via("VSS", 2.9, strap, "m1", "m5")
    ring = 2.3 + bias_width()
    box("m5", ring - 0.3, strap - 2.0, cf_x, strap + 2.0, "VSS")
    via("VSS", ring, strap, "m1", "m5")

    # RANGE INPUT
    # The inverters and the pull-down stand right of the PMOS block, above the filter capacitors, with
    # their well tie in line with the block's lowest rung. Two Metal3 risers in the channel left of the
    # capacitors carry full and VDD down to the switch row.
    edge = cf_x + cf + 0.6
    inverters = range_input(edge, 0.3)
    risers = {"full": track["VG"] + 3.0, "VDD": track["VG"] + 3.8}
    for net, x in risers.items():
        start, y = switch_lines[net]
        wire("m2", net, (start, y), (x, y))
        via(net, x, y, "m2", "m3")

    # inverter output to the switched feet
    x, y = inverters["full"]
    wire("m3", "full", (risers["full"], switch_lines["full"][1]), (risers["full"], y))
    via("full", risers["full"], y, "m2", "m3")
    wire("m2", "full", (risers["full"], y), (x, y))

    # VDD from the block's lowest rung to the well tie, the pull-down's gates and the switch row
    x, y = inverters["VDD"]
    wire("m1", "VDD", (track["VG"] + 0.9, y), (x, y))
    via("VDD", risers["VDD"], y, "m1", "m3")
    via("VDD", *inverters["spine"], "m1", "m3")
    wire("m3", "VDD", (risers["VDD"], switch_lines["VDD"][1]), (risers["VDD"], y), inverters["spine"])

    # substrate ring to the Metal5 of xcfn
    left, right_x, y, first = inverters["VSS"]
    plate_top = bottom + 0.6 + 2 * cf + 2.1 + 0.6
    box("m5", left + 0.3, plate_top - 0.6, right_x - 0.3, y + 0.31, "VSS")

    # The vias stand under the pull-down only, where no strip comes down onto the rail. A via's Metal1
    # pad is 10 nm taller than the rail and leaves a notch beside a strip that ends on it (M1.b).
    for n in range(5):
        via("VSS", first + n * (right_x - 1.0 - first) / 4, y, "m1", "m5")

    # RANGE KICK
    # xckick lies over the PMOS mirror's diode stack, just left of its cascode, and pd rises from its track
    # into the top plate. The plate stays off the cascode, whose gates are vcp. half comes over from the
    # last inverter in Metal5 along the VDD rung above the mirror row, which keeps it off every signal
    # line but three bias tracks that it crosses. It rises in the channel left of the delay capacitor,
    # whose bottom plate takes the Metal5 above the power-down conditioner.
    kick = PASSIVES["xckick"][1]
    half_line = rungs[2] + 0.3
    cascode_x = track["sa"] - 0.66 - span("xmpd_c")
    kick_x = cascode_x - 0.5 - 0.6 - kick
    kick_y = half_line + WIRE / 2 - 0.6 - kick
    capacitor("xckick", kick_x, kick_y)
    pd_y = kick_y + kick / 2
    assert pd_y <= rungs[1] + 1.8 + finger("xmpd_1") + 0.36, "the pd track ends at the mirror's gate strap"
    via("pd", track["pd"], pd_y, "m3", "m4")
    top_plate("pd", track["pd"], pd_y, kick_x + kick - 1.0)
    x, y = inverters["half"]
    wire("m5", "half", (x, y), (x, HALF_Y), (HALF_X, HALF_Y), (HALF_X, half_line), (kick_x + kick, half_line))

    # POWER-DOWN
    pmos_switches(track, rungs)
    off_x = nmos_switches(biasing)
    lines = {"HOLD": -3.0, "HOLDB": -3.8, "VCTL": -6.2}  # VCTL 2.4 um off HOLDB, whose edge coupled 10 fF into it
    holds = hold_switches(5.0, -15.0, lines)
    wire("m5", "oout", (track["oout"], OOUT_Y), (holds["oout"], OOUT_Y))
    tracks = powerdown(edge, track, lines, holds, off_x)

    # PORTS
    for net, x, y, layer in (("VDD", 0.3, 20.0, "m1"), ("VSS", 2.9, mirror_y + 10.0, "m1"),
                             ("VINT", 50.0, VINT_Y, "m4"),
                             ("IREF", biasing["ref"][0].x + 5.0, biasing["ref"][0].strap, "m3"),
                             ("INP", *heads["INP"][0], "m1"), ("INN", *heads["INN"][0], "m1")):
        label(net, x, y, layer)
    for net, kind in (("IBUF", "buf"), ("ISTEER", "str")):
        device = biasing[kind][0]
        device.pin(1, net, device.top - 0.5)
        label(net, device.strips[1], device.top - 0.5, "m2")

    drawing.save()

if __name__ == "__main__":
    main()
