# pa_core layout

import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import (CHANNELS, SPINES, Channel, Mos, Spine, cap, centroid, check_units, cuts, drop, extent, fail, label,
                     mos_row, on_tap, pattern, pcell, rect, resistors, tap, um, via, via_stack)

# MOS sizes as in circuit/pa_core.sp (PCell, total w, l, fingers)
MOS = {
    "XM1P": ("nmos", 138.24, 0.13, 192),
    "XM1N": ("nmos", 138.24, 0.13, 192),
    "XMREF": ("nmos", 11.52, 0.13, 16),
    "XM2P": ("nmosHV", 400, 0.45, 80),
    "XM2N": ("nmosHV", 400, 0.45, 80),
    "XMREF_SW": ("pmosHV", 10, 0.45, 2),
    "XMIN": ("nmosHV", 4, 2, 1),
    "XMMUL": ("nmosHV", 16, 2, 4),
    "XMMUL2": ("nmosHV", 8, 2, 2),
    "XMPD": ("pmosHV", 20, 1, 4),
    "XMPOFF": ("pmosHV", 2, 0.45, 1),
    "XMPREF": ("pmosHV", 100, 1, 20),
    "XMBIAS_CLAMP": ("nmosHV", 2, 0.45, 1),
    "XMBOOST_P1": ("pmosHV", 10, 0.45, 1),
    "XMBOOST_P2": ("pmosHV", 10, 0.45, 1),
    "XMLEG_N1": ("nmosHV", 10, 0.45, 1),
    "XMLEG_N2": ("nmosHV", 10, 0.45, 1),
    "XMLEG": ("nmos", 7.2, 0.13, 10),
    "XMPD2": ("pmosHV", 88, 1, 8),
    "XMPOFF2": ("pmosHV", 2, 0.45, 1),
    "XMPSTK": ("pmosHV", 660, 1, 60),
    "XMCG": ("nmosHV", 23.5, 0.45, 5),
    "XMPASS": ("pmosHV", 40, 0.45, 4),
    "XMPASS_N": ("nmosHV", 20, 0.45, 4),
    "XMCASC_CLAMP": ("nmosHV", 5, 0.45, 1),
}
# rsil w, total l and serial segments of the PCell
RES = {"XRGP": (1, 420, 6), "XRGN": (1, 420, 6), "XRBOOST": (1, 440, 8),
       "XRCG_TOP": (1, 800, 8), "XRCG_BOT": (1, 1000, 10)}
# cap_cmim w and l
CAP = {
    "XCBIAS": (18, 18),
    "XCSTACK": (26, 26),
    "XCCASC_1": (26, 13),
    "XCCASC_2": (26, 13),
    "XCNEU_P": (7.1, 7.1),
    "XCNEU_N": (7.1, 7.1),
    "XCDS_P": (9.1, 9.1),
    "XCDS_N": (9.1, 9.1),
}

# array split
CS_ROWS, CS_UNIT = 4, 8
CASC_ROWS, CASC_UNIT = 2, 10
DUMMY_FINGERS = 2

# Current density. The kit's tech LEF allows 1 mA/um on Metal1, 2 mA/um on
# Metal2 to Metal5 and 0.4 mA a cut on Via1 to Via4 (DCCURRENTDENSITY AVERAGE),
# and the 20 mA peak of each side is held to those DC figures.
#
# An lv drain strip carries 0.21 mA on 0.26 um of Metal2, and an lv source
# strip of the pair the same on 0.26 um of Metal1 into the substrate tie. A
# cascode drain or source strip carries 0.5 mA on 0.28 um of Metal2 (1.8 mA/um)
# with a Via1 every 0.41 um. The strips of the pair and the cascode keep their
# Metal2 on the half of the finger they leave by, so the 0.26 um of Metal1
# below carries at most 0.25 mA.
#
# The lv src tracks are 3 um of Metal3 and pass at most 3.3 mA, the cascode
# src, d_p and d_n tracks 4 um with at most 7.5 mA. A cascode unit whose drain
# track is the farther one gathers its drains on a 0.7 um Metal2 bar (1.25 mA
# either side of its middle) and crosses the nearer track with one 1.4 um
# riser (2.5 mA). An lv row's vss runs in its substrate tie and a 0.94 um
# Metal3 rail over it (2.8 mA), and no more than 1.7 mA passes any point.
#
# Three 4 um Metal4 straps a side carry src_p and src_n (12 um, 24 mA). Two
# 5 um straps a side carry d_p and d_n to the top edge, where a 6 um Metal5 bar
# takes 10 mA either side of its centre. Four 4 um straps and two 2.5 um edge
# spines carry vss (42 mA) to a 10 um Metal3 bar at the bottom edge. A strap
# narrows where it carries less: the d straps to 3 um between the two cascode
# rows (10 mA a side), the src straps to 2 um across the first cascode row's
# drain tracks (12 mA a side), and both src and vss straps across the gate
# lanes, to the widths in NECKS. Across the first lane pass row 0's src (5 mA
# a side, 4.5 um) and the vss of rows 1 to 3 (30 mA, 12 um and the edges);
# across the second the src of rows 0 to 2 (15 mA a side, 9 um) and row 3's
# vss (10 mA, 6 um and the edges).

# lv tracks of each row, listed from the row outward
CS_TRACKS = [
    [("src_p", 3), ("src_n", 3), ("gate_bias", 1)],
    [("src_p", 3), ("src_n", 3), ("gate_bias", 1)],
    [("src_n", 3), ("src_p", 3), ("gate_bias", 1)],
    [("src_n", 3), ("src_p", 3), ("gate_bias", 1)],
]
CS_SPACE = 1.0
# The gate tracks run on Metal5 in a lane between two lv rows whose gate bars
# face each other. Each lane holds one track a side, the first beside the
# lower row.
LANES = [("g_p", "g_n"), ("g_n", "g_p")]
LANE, LANE_EDGE, G_TRACK = 5.0, 0.8, 0.3
CASC_UP = [("d_p", 4), ("d_n", 4)]
# The casc_gate track runs nearest its row, with the source strips passing
# under it, so the gate risers stay short.
CASC_DOWN = [("casc_gate", 8), ("src_p", 4), ("src_n", 4)]
CASC_UP_SPACE, CASC_DOWN_SPACE = 3.0, 1.0
CASC_COVER = 0.5
CS_COVER = 0.5
# An x strap is vss across the lv rows (VSS_STRAP wide) and d_n or d_p across
# the cascode rows. Each strap sits over a gap between lv units, numbered from
# the left, so that every gate bar keeps room for its riser beside the necks.
STRAPS = [("src_p", 4, 0), ("x_n", 5, 2), ("src_p", 4, 3), ("x_n", 5, 4), ("src_p", 4, 5),
          ("src_n", 4, 8), ("x_p", 5, 9), ("src_n", 4, 10), ("x_p", 5, 11), ("src_n", 4, 13)]
VSS_STRAP, EDGE = 4, 2.5
# strap widths across the first and the second gate lane
NECKS = {"src_p": (1.5, 3), "src_n": (1.5, 3), "x_p": (3, 1.5), "x_n": (3, 1.5)}

# bias rows, each device as (name, source, gate, drain)
BIAS_ROWS = [
    [("XMLEG", "vss", "gate_bias", "leg_b")],
    [("XMIN", "vss", "ref_in", "ref_in"), ("XMMUL", "vss", "ref_in", "pmir"), ("XMMUL2", "vss", "ref_in", "cg_mir"),
     ("XMBIAS_CLAMP", "vss", "bias_off", "gate_bias"), ("XMLEG_N1", "leg_a", "bias_on", "gate_bias"),
     ("XMLEG_N2", "leg_b", "casc_off", "leg_a"), ("XMCG", "vss", "cg_mid", "casc_bias"),
     ("XMPASS_N", "casc_bias", "casc_on", "casc_gate"), ("XMCASC_CLAMP", "vss", "casc_off", "casc_gate")],
    [("XMREF_SW", "iref", "bias_off", "ref_in"), ("XMPD", "vdd", "pmir", "pmir"),
     ("XMPOFF", "vdd", "bias_on", "pmir"), ("XMPREF", "vdd", "pmir", "gate_bias"),
     ("XMPOFF2", "vdd", "bias_on", "cg_mir"), ("XMBOOST_P1", "vdd", "bias_off", "boost_a"),
     ("XMBOOST_P2", "boost_a", "casc_on", "boost_b"), ("XMPASS", "casc_bias", "casc_off", "casc_gate")],
    [("XMPD2", "vdd", "cg_mir", "cg_mir"), ("XMPSTK", "vdd", "cg_mir", "casc_bias")],
]
# Matched devices in common centroid as (devices, fingers a unit, rows), with
# one unit at each end as a dummy. A device with an odd count takes the centre.
MATCHED = [(("XMIN", "XMMUL", "XMMUL2"), 1, 1), (("XMPD2", "XMPSTK"), 2, 2)]
BIAS_CAPS = [("XCBIAS", "gate_bias"), ("XCSTACK", "casc_bias")]
BIAS_PORTS = ["vdd", "iref", "bias_on", "bias_off", "casc_on", "casc_off"]

GAP = 1.3          # activ to activ between instances, room for a gate riser
# Every gap of a cascode row holds one gate riser that both neighbours share.
CASC_GAP = 3.2
# Metal4 pad of the via stack under each row's decoupling cap
STACK_W = 8.0
OUT = "build/layout/pa_core.gds"
STRAP_OUT = "build/layout/pa_core_strap.json"
SCHEMATIC = "circuit/pa_core.sp"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

ly, top = drawing.start("pa_core")


def array_rows():
    kind, w, l, ng = MOS["XM1P"]
    cs_side = ng // CS_ROWS // CS_UNIT
    ref_ng = MOS["XMREF"][3] // CS_ROWS
    assert cs_side * CS_UNIT * CS_ROWS == ng and ref_ng * CS_ROWS == MOS["XMREF"][3]
    rows = []
    for r in range(CS_ROWS):
        roles = pattern(cs_side, r % 2, ["R"])
        units = [("D", DUMMY_FINGERS)] + [(u, ref_ng if u == "R" else CS_UNIT) for u in roles] + [("D", DUMMY_FINGERS)]
        rows.append(("cs", kind, w / ng, l, units))
    kind, w, l, ng = MOS["XM2P"]
    casc_side = ng // CASC_ROWS // CASC_UNIT
    assert casc_side * CASC_UNIT * CASC_ROWS == ng
    for r in range(CASC_ROWS):
        roles = pattern(casc_side, r % 2, [])
        units = [("D", DUMMY_FINGERS)] + [(u, CASC_UNIT) for u in roles] + [("D", DUMMY_FINGERS)]
        rows.append(("casc", kind, w / ng, l, units))
    return rows


SWAP = {"src_p": "src_n", "src_n": "src_p", "g_p": "g_n", "g_n": "g_p", "d_p": "d_n", "d_n": "d_p"}
ROLES = {
    "cs": {"P": ("vss", "g_p", "src_p"), "N": ("vss", "g_n", "src_n"), "R": ("vss", "gate_bias", "gate_bias")},
    "casc": {"P": ("src_p", "casc_gate", "d_p"), "N": ("src_n", "casc_gate", "d_n")},
}
DEVICES = {"cs": {"P": "XM1P", "N": "XM1N", "R": "XMREF"}, "casc": {"P": "XM2P", "N": "XM2N"}}
# fingers of each drawn PCell instance, by schematic device
DRAWN = {}


# Place the pair, the replica and the cascode in rows
rows = array_rows()
array_w = max(drawing.row_width(units, l, CASC_GAP if group == "casc" else GAP) for group, _, _, l, units in rows)
x_left, x_right = 0.0, array_w
edge_left, edge_right = Spine("vss", x_left - 2.5, EDGE), Spine("vss", x_right + 2.5, EDGE)

# Find the gaps between lv units, where the straps go
group, kind, wf, l, units = rows[0]
x = (array_w - drawing.row_width(units, l, GAP)) / 2
gaps = []
for role, ng in units[:-1]:
    x += ng * (l + 0.38) + 0.30 + GAP
    gaps.append(x - GAP / 2)
straps = [(net, width, gaps[gap]) for net, width, gap in STRAPS]
blocked = [[(xc - NECKS[net][lane] / 2, xc + NECKS[net][lane] / 2) for net, width, xc in straps]
           for lane in range(len(LANES))]


class Lane:
    """Metal5 gate tracks of one side each between two facing lv rows."""

    def __init__(self, y, nets):
        self.span = (y, y + LANE)
        self.y = {nets[0]: y + LANE_EDGE, nets[1]: y + LANE - LANE_EDGE}
        self.x = {net: [] for net in nets}
        LANES_DRAWN.append(self)

    def draw(self):
        for net, xs in self.x.items():
            y = self.y[net]
            rect("Metal5", min(xs) - 0.4, y - G_TRACK / 2, max(xs) + 0.4, y + G_TRACK / 2)


LANES_DRAWN = []
STRAP_ROWS = []
bottom = Channel(0.4, [("vss", 10)], True)
channels, rails = [], []
lanes = []
cursor = bottom.end + 0.6
cs_count = sum(1 for row in rows if row[0] == "cs")
casc_channels = []
for index, (group, kind, wf, l, units) in enumerate(rows):
    if group == "cs":
        # Even rows face the lane above them and reach their channel below.
        lower = index % 2 == 0
        nets = CS_TRACKS[index]
        if lower:
            floor = channels[-1].end + CS_SPACE if index else cursor
            y0 = floor + extent(nets, space=CS_SPACE) + 1.77
            channel = Channel(y0 - 1.77, nets, False, space=CS_SPACE)
            tap_y = y0 - 1.77
            lane = Lane(y0 + wf + 0.52, LANES[index // 2])
            lanes.append(lane)
            side, lane_side = -1, 1
        else:
            lane = lanes[-1]
            y0 = lane.y[LANES[index // 2][1]] + LANE_EDGE + 0.52
            channel = Channel(y0 + wf + 1.77, nets, True, space=CS_SPACE)
            tap_y = y0 + wf + 0.77
            side, lane_side = 1, -1
        channels.append(channel)
        ptap = tap("ptap1", x_left - 4.5, x_right + 4.5, tap_y)
        rail = Channel(ptap[1], [("vss", ptap[3] - ptap[1])], True, gap=0)
        rails.append(rail)
        y_tap = ptap[1] if side < 0 else ptap[3]
        x = (array_w - drawing.row_width(units, l, GAP)) / 2
        placed = []
        for role, ng in units:
            d = Mos(kind, wf, l, ng, x, y0)
            placed.append((role, d))
            x += d.width + GAP
            if role == "D":
                for k in range(ng + 1):
                    on_tap(d.strip(k, y_tap), ptap)
                on_tap(d.gate(side, y_tap), ptap)
                continue
            source, gate, drain = ROLES[group][role]
            DRAWN.setdefault(DEVICES[group][role], []).append(ng)
            for k in range(ng + 1):
                net = drain if k % 2 else source
                if net == "vss" and role != "R":
                    d.tie(k, ptap)
                    continue
                xs = d.strip(k, y_tap if net == "vss" else channel.edge(net, y0), CS_COVER)
                if net == "vss":
                    on_tap(xs, ptap)
                else:
                    channel.hook(net, *xs, 2)
            if role == "R":
                channel.hook(gate, *d.gate(side, channel.edge(gate, y0)), 2)
            else:
                lane.x[gate].append(d.riser(lane_side, lane.y[gate], blocked[index // 2]))

        # Lift the tie onto its rail in the gaps between pair units, where
        # only Metal1 vss strips stand.
        for (left_role, left_unit), (right_role, right_unit) in zip(placed, placed[1:]):
            if {left_role, right_role} & {"R", "D"}:
                continue
            x1, x2 = left_unit.x + left_unit.width - 0.3, right_unit.x + 0.3
            rect("Metal2", x1, ptap[1], x2, ptap[3])
            on_tap((x1, x2), ptap)
            rail.hook("vss", x1, x2, 2)
        if index == cs_count - 1:
            cursor = channel.end + 0.6
        continue

    # Swap the order of each pair's tracks row by row, so both sides see the same load.
    up_nets, down_nets = CASC_UP, CASC_DOWN
    if index % 2:
        up_nets, down_nets = ([(SWAP.get(net, net), width) for net, width in nets] for nets in (up_nets, down_nets))
    y0, up, down, ptap, placed, active = drawing.cascode_row(
        units, (up_nets, down_nets), cursor, (x_left, x_right), array_w, (kind, wf, l), CASC_GAP,
        (CASC_UP_SPACE, CASC_DOWN_SPACE), CASC_COVER)
    for role, ng, d in active:
        source, gate, drain = ROLES[group][role]
        DRAWN.setdefault(DEVICES[group][role], []).append(ng)
        top_y = y0 + wf
        drawing.cascode_strips(d, ng, source, drain, up, down, y0, top_y, CASC_COVER)

    # Join the gate bars on Metal1 and drop a riser onto casc_gate in every gap.
    # Neighbours are P and N, so their opposite gate currents close in the
    # shared riser and only the common part runs along the track.
    m1, m2 = y0 - 0.52, y0 - 0.22
    risers = []
    for left_unit, right_unit in zip(placed, placed[1:]):
        x1, x2 = left_unit.x + left_unit.width + 0.25, right_unit.x - 0.25
        rect("Metal1", x1, m1, x2, top_y)
        rect("Metal2", x1, down.edge("casc_gate", y0), x2, top_y)
        risers.append((x1, x2, cuts("Via1", x1, m1, x2, top_y)))
        down.hook("casc_gate", x1, x2, 2)
    rect("Metal1", risers[0][0], m1, risers[-1][1], m2)

    # Stack the row's decoupling cap on the track at the middle riser
    middle = array_w / 2
    t1, t2 = down.track["casc_gate"]
    s1, s2 = middle - STACK_W / 2, middle + STACK_W / 2
    if any(s1 < xc + max(width, VSS_STRAP) / 2 + 0.3 and s2 > xc - max(width, VSS_STRAP) / 2 - 0.3
           for _, width, xc in straps):
        raise ValueError(f"the casc_gate via stack at {middle:.2f} meets a Metal4 strap")
    rect("Metal4", s1, t1, s2, t2)
    stack = (cuts("Via3", s1, t1, s2, t2), cuts("Via4", s1, t1, s2, t2))
    name = f"XCCASC_{len(casc_channels) + 1}"
    cap_w, cap_l = CAP[name]
    cap_y = (t1 + t2 - cap_l) / 2
    pcell("cmim", {"w": um(cap_w), "l": um(cap_l)}, middle - cap_w / 2, cap_y)

    # Return the top plate to vss on both edge spines
    b1, b2 = cap_y + cap_l / 2 - 2, cap_y + cap_l / 2 + 2
    rect("TopMetal1", edge_left.x1, b1, edge_right.x2, b2)
    for spine in (edge_left, edge_right):
        rect("Metal5", spine.x1, b1, spine.x2, b2)
        cuts("TopVia1", spine.x1, b1, spine.x2, b2, 0.42, 0.42)
        via(4, spine.x1, b1, spine.x2, b2)
        spine.reach(b1, b2)
    outer = max(risers, key=lambda riser: abs((riser[0] + riser[1]) / 2 - middle))
    STRAP_ROWS.append({"cap": name, "middle": middle, "track": (t1, t2), "riser": outer,
                       "bar": (m1 + m2) / 2, "stack": stack})

    rect("ThickGateOx", x_left - 5.2, ptap[1] - 0.6, x_right + 5.2, y0 + wf + 0.9)
    for spine in (edge_left, edge_right):
        via_stack(spine.x1, ptap[1], spine.x2, ptap[3], 1, 4)
        spine.reach(ptap[1], ptap[3])
    casc_channels.append((up, down))
    cursor = up.end + 0.6
y_top = cursor + 1.0
vss_channels = rails
for channel in vss_channels:
    for spine in (edge_left, edge_right):
        spine.tie(channel)

# Strap the rows together on Metal4
d_straps = {"d_p": [], "d_n": []}
src_straps = {"src_p": [], "src_n": []}
for net, width, xc in straps:
    if net.startswith("src"):
        spine = Spine(net, xc, width)
        for lane, neck in zip(lanes, NECKS[net]):
            spine.neck(*lane.span, neck)
        for channel in channels:
            spine.tie(channel)
        for up, down in casc_channels:
            spine.tie(down)
        src_straps[net].append(spine)
        continue
    low = Spine("vss", xc, VSS_STRAP)
    for lane, neck in zip(lanes, NECKS[net]):
        low.neck(*lane.span, neck)
    low.tie(bottom)
    for channel in vss_channels:
        low.tie(channel)
    high = Spine("d" + net[1:], xc, width)
    for up, down in casc_channels:
        high.tie(up)
    high.reach(high.y1, y_top + 6)
    d_straps[high.net].append(high)
for spine in (edge_left, edge_right):
    spine.tie(bottom)

# Narrow the straps where they carry one cascode row
(first_up, _), (second_up, second_down) = casc_channels
for net, spines in d_straps.items():
    for spine in spines:
        spine.neck(first_up.track[net][1], second_up.track[net][0], 3)
for spines in src_straps.values():
    for spine in spines:
        for y1, y2 in first_up.track.values():
            spine.neck(y1 - 0.3, y2 + 0.3, 2)

# Collect d_p and d_n on Metal5 at the top edge
bars = {}
for net, spines in d_straps.items():
    x1, x2 = spines[0].x1, spines[-1].x2
    bars[net] = (x1, x2)
    rect("Metal5", x1, y_top, x2, y_top + 6)
    for spine in spines:
        via(4, spine.x1, y_top, spine.x2, y_top + 6)
    label(net, "Metal5", (x1 + x2) / 2 - 1, y_top + 4, (x1 + x2) / 2 + 1, y_top + 6)

# Seat each drain-source cap on its drain bar, fed from the middle src strap
for name, d_net, src_net in [("XCDS_P", "d_n", "src_p"), ("XCDS_N", "d_p", "src_n")]:
    w, l = CAP[name]
    source = src_straps[src_net][1]
    xc = (source.x1 + source.x2) / 2
    x, y = xc - w / 2, y_top + 6.6
    pcell("cmim", {"w": um(w), "l": um(l)}, x, y)
    feed_spine = Spine(src_net, xc, 1.0)
    feed_spine.reach(source.y2 - 1, y + l + 3.4)
    t1, t2 = y + l + 1.4, y + l + 3.4
    rect("TopMetal1", xc - 1, y + l - 2, xc + 1, t2)
    rect("Metal5", xc - 1, t1, xc + 1, t2)
    cuts("TopVia1", xc - 1, t1, xc + 1, t2, 0.42, 0.42)
    via(4, xc - 0.5, t1, xc + 0.5, t2)

# Run the source, replica and gate spines left of the array. Each src spine
# reaches one channel between the lanes and the replica spine only the last
# channel, so no gate track crosses them.
left = {net: Spine(net, x_left - offset, 1.0) for net, offset in
        [("src_p", 4.85), ("src_n", 6.7), ("g_p", 9), ("g_n", 12.5), ("gate_bias", 15)]}
left["src_n"].tie(channels[1])
left["src_p"].tie(channels[2])
left["gate_bias"].tie(channels[-1])
for lane in lanes:
    for net in ("g_p", "g_n"):
        spine = left[net]
        lane.x[net].append((spine.x1 + spine.x2) / 2)
        y = lane.y[net]
        via(4, spine.x1, y - G_TRACK / 2, spine.x2, y + G_TRACK / 2)
        spine.reach(y - G_TRACK / 2, y + G_TRACK / 2)



# Stack the neutralisation caps left of the gate spines, between the lanes
y = lanes[0].y[LANES[0][1]] + 1.5
for name, bottom_net, top_net, x in [("XCNEU_N", "g_p", "src_n", -14.5), ("XCNEU_P", "g_n", "src_p", -23.5)]:
    cap(CAP[name], x_left + x - CAP[name][0], y, left[bottom_net], left[top_net])
    # Keep a 7.6 um pitch, so the top-plate take-outs clear the TopMetal1 space rule
    y += max(CAP[name][1], 7.1) + 0.5



def divider(names, x, channel):
    """Two rsil resistors of equal segments interleaved in one row, standing on a channel."""
    w, length, segments = RES[names[0][0]]
    l = length / segments
    assert all(RES[name][0] == w and RES[name][1] / RES[name][2] == l for name, _ in names)
    order = centroid({name: RES[name][2] for name, _ in names})
    pitch = w + 1
    y_res = channel.end + 1.5
    pcell("rsil", {"w": um(w), "l": um(l), "NumberOfSegments": str(len(order)), "SegmentConnection": "None",
                   "SegmentSpacing": um(pitch)}, x, y_res)
    # Chain each resistor's segments at alternate ends. The second resistor's
    # links run on Metal2 a level farther out, over the Metal1 stubs of the first.
    for level, (name, (a, b)) in enumerate(names):
        xs = [x + i * pitch for i, segment in enumerate(order) if segment == name]
        reach = 0.9 + 1.1 * level
        for i, (x1, x2) in enumerate(zip(xs, xs[1:])):
            if i % 2 == 0:
                head, y1, y2 = y_res + l + 0.07, y_res + l + reach - 0.5, y_res + l + reach
            else:
                head, y1, y2 = y_res - 0.07, y_res - reach, y_res - reach + 0.5
            for xt in (x1, x2):
                rect("Metal1", xt + 0.02, head, xt + w - 0.02, y2 if i % 2 == 0 else y1)
                cuts("Via1", xt + 0.02, y1, xt + w - 0.02, y2)
            rect("Metal2", x1 + 0.1, y1 - 0.05, x2 + w - 0.1, y2 + 0.05)
        drop(a, xs[0], w, y_res, channel)
        drop(b, xs[-1], w, y_res, channel)
    return x + len(order) * pitch, y_res + l + 2.5


# Stand the gate-feed resistors above the second lane, gate ends nearest the spines
feed = Channel(lanes[1].y[LANES[1][1]] + 1.2, [("g_n", 0.5), ("g_p", 0.5), ("gate_bias", 1)], True, space=2.0)
resistors([("XRGN", ("gate_bias", "g_n")), ("XRGP", ("gate_bias", "g_p"))], x_left - 16.5, feed, RES)
for net in ("gate_bias", "g_p", "g_n"):
    left[net].tie(feed)
for net in ("g_p", "g_n"):
    spine = left[net]
    label(net, "Metal4", spine.x1, spine.y2 - 2, spine.x2, spine.y2)

# Place the bias generator right of the array
r1 = {"gate_bias": Spine("gate_bias", x_right + 5.5, 1.5), "casc_gate": Spine("casc_gate", x_right + 7.5, 1.5)}
for channel in channels:
    r1["gate_bias"].tie(channel)
for up, down in casc_channels:
    r1["casc_gate"].tie(down)


def centroid_units(group, terminals):
    """Units of a matched group for one of its rows, as (kind, wf, l, strip nets, gate, devices)."""
    names, unit, count = group
    kind, w, l, ng = MOS[names[0]]
    assert all(MOS[name][0] == kind and MOS[name][1] / MOS[name][3] == w / ng and MOS[name][2] == l
               for name in names)
    source, gate = terminals[names[0]][:2]
    assert all(terminals[name][:2] == (source, gate) for name in names)
    order = centroid({name: MOS[name][3] // unit // count for name in names})
    assert all(order.count(name) * unit * count == MOS[name][3] for name in names)
    supply = "vdd" if kind.startswith("pmos") else "vss"
    dummy = (kind, w / ng, l, [supply] * (unit + 1), supply, [])
    if unit % 2 == 0:
        # Even units share their source strips, so the row is one instance.
        nets = [source]
        for name in order:
            nets += [terminals[name][2], source] * (unit // 2)
        parts = [(name, order.count(name) * unit) for name in names]
        return [dummy, (kind, w / ng, l, nets, gate, parts), dummy]
    units = []
    for index, name in enumerate(order):
        nets = [terminals[name][2] if k % 2 else source for k in range(unit + 1)]
        units.append((kind, w / ng, l, nets[::-1] if index > len(order) // 2 else nets, gate, [(name, unit)]))
    return [dummy] + units + [dummy]


# Split the bias rows into drawn rows of instances
drawn_rows = []
for devices in BIAS_ROWS:
    terminals = {name: (source, gate, drain) for name, source, gate, drain in devices}
    groups = [group for group in MATCHED if group[0][0] in terminals]
    for copy in range(max([group[2] for group in groups], default=1)):
        units = []
        for name, source, gate, drain in devices:
            group = next((group for group in MATCHED if name in group[0]), None)
            if group is None and copy == 0:
                kind, w, l, ng = MOS[name]
                units.append((kind, w / ng, l, [drain if k % 2 else source for k in range(ng + 1)], gate, [(name, ng)]))
            elif group is not None and name == group[0][0]:
                units += centroid_units(group, terminals)
        drawn_rows.append(units)

row_nets = [list(dict.fromkeys(net for *_, nets, gate, _ in units for net in [nets[0], gate] + nets[1:]))
            for units in drawn_rows]
# The resistors stand right of the rows, on a channel below them.
res_nets = [("vss", 1), ("cg_mid", 0.8), ("casc_bias", 0.8), ("boost_b", 0.8), ("gate_bias", 0.8)]
row_nets.append([net for net, _ in res_nets])
shared = ["vss", "vdd"] + [net for net in dict.fromkeys(sum(row_nets, []))
                          if net not in ("vss", "vdd") and
                          (sum(net in nets for nets in row_nets) > 1 or net in BIAS_PORTS)]
x_r2 = x_right + 10
r2 = {}
for net in shared:
    width = 2.5 if net in ("vss", "vdd") else 1.2
    r2[net] = Spine(net, x_r2 + width / 2, width)
    x_r2 += width + 1.2
r2["vss"].tie(bottom)
x_rows = x_r2 + 3

res_channel = Channel(bottom.end + 0.6, res_nets, True)
cursor = res_channel.end + 0.6
x_ends = []
for units, nets in zip(drawn_rows, row_nets):
    channel, x_end = mos_row(units, nets, x_rows, cursor, GAP, DRAWN)
    x_ends.append(x_end)
    for net in nets:
        if net in r2:
            r2[net].tie(channel)
    cursor = channel.end + 0.6

# Interleave the cascode-gate divider, whose ratio sets casc_bias, beside the rows
x_divider, _ = divider([("XRCG_BOT", ("cg_mid", "vss")), ("XRCG_TOP", ("cg_mid", "casc_bias"))],
                       max(x_ends) + 4, res_channel)
resistors([("XRBOOST", ("boost_b", "gate_bias"))], x_divider + 4 + 2 * RES["XRBOOST"][2], res_channel, RES)
for net, _ in res_nets:
    r2[net].tie(res_channel)

# Link the array's bias spines on Metal5, and stack the bias caps on the vss spine clear of the links
casc_middle = sum(casc_channels[0][1].track["casc_gate"]) / 2
links = [("gate_bias", channels[-1].track["gate_bias"]), ("casc_gate", (casc_middle - 0.5, casc_middle + 0.5))]
y = drawing.link_bias(r1, r2, links, BIAS_CAPS, CAP, bottom.end + 2)

# Label the bias ports at the top of their spines
for net in BIAS_PORTS:
    spine = r2[net]
    spine.reach(spine.y1, max(spine.y2, y_top))
    label(net, "Metal4", spine.x1, y_top - 2, spine.x2, y_top)
label("vss", "Metal3", array_w / 2 - 1, bottom.track["vss"][0], array_w / 2 + 1, bottom.track["vss"][1])

# Draw the tracks and spines, then write the GDS
for channel in CHANNELS:
    channel.draw()
for lane in LANES_DRAWN:
    lane.draw()
for spine in SPINES:
    spine.draw()


check_units(DRAWN, SCHEMATIC)

def tech_lef():
    """Sheet and cut resistance and thickness of each layer of the kit's tech LEF."""
    root = os.environ.get("PDK_ROOT")
    path = os.path.join(root, TECH_LEF) if root else "$PDK_ROOT/" + TECH_LEF
    if not os.path.isfile(path):
        fail(f"cannot read the tech LEF {path}, which the strap estimate needs")
    layers, name = {}, None
    with open(path) as lef:
        for line in lef:
            words = line.replace(";", " ").split()
            start = re.fullmatch(r"\s*LAYER\s+(\S+)\s*", line)
            if start and name is None:
                name = start.group(1)
                layers[name] = {}
            elif name is None or not words:
                continue
            elif words == ["END", name]:
                name = None
            elif words[:2] == ["RESISTANCE", "RPERSQ"]:
                layers[name]["RPERSQ"] = float(words[2])
            elif words[0] in ("RESISTANCE", "THICKNESS"):
                layers[name][words[0]] = float(words[1])
    return path, layers


LEF_PATH, LEF_LAYERS = tech_lef()
INDUCTANCE = ("L = 2e-7 * l * (ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)) H, with l, w and t in m and t "
              "the layer's THICKNESS in the tech LEF; via arrays add resistance only")


def figure(layer, key):
    value = LEF_LAYERS.get(layer, {}).get(key)
    if value is None:
        fail(f"the tech LEF {LEF_PATH} gives no {key} for {layer}")
    return value


def bar(layer, length, width):
    l, wt = length * 1e-6, (width + figure(layer, "THICKNESS")) * 1e-6
    return {"layer": layer, "length_um": round(length, 3), "width_um": round(width, 3), "cuts": None,
            "r_ohm": round(figure(layer, "RPERSQ") * length / width, 4),
            "l_h": float(f"{2e-7 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l)):.4g}")}


def array(layer, count):
    return {"layer": layer, "length_um": None, "width_um": None, "cuts": count,
            "r_ohm": round(figure(layer, "RESISTANCE") / count, 4), "l_h": 0.0}


def path(segments):
    return {"r_ohm": round(sum(segment["r_ohm"] for segment in segments), 4),
            "l_h": float(f"{sum(segment['l_h'] for segment in segments):.4g}"), "segments": segments}


def parallel(paths):
    lumped = {key: 1 / sum(1 / p[key] for p in paths) if all(p[key] > 0 for p in paths) else 0.0
              for key in ("r_ohm", "l_h")}
    return {"r_ohm": round(lumped["r_ohm"], 4), "l_h": float(f"{lumped['l_h']:.4g}")}


# Estimate the cascode-gate strap of each row
strap_rows = []
for row in STRAP_ROWS:
    t1, t2 = row["track"]
    x1, x2, via1 = row["riser"]
    side = path([bar("Metal3", abs((x1 + x2) / 2 - row["middle"]), t2 - t1),
                 array("Via2", via(2, x1, t1, x2, t2, draw=False)),
                 bar("Metal2", row["bar"] - (t1 + t2) / 2, x2 - x1),
                 array("Via1", via1)])
    cap = path([array("Via3", row["stack"][0]), array("Via4", row["stack"][1])])
    strap_rows.append({"capacitor": row["cap"], "meeting_um": [round(row["middle"], 3), round((t1 + t2) / 2, 3)],
                       "side": side, "cap": cap})
strap = {"generator": "layout/pa_core.py",
         "side": parallel([row["side"] for row in strap_rows]),
         "cap": parallel([row["cap"] for row in strap_rows]),
         "rows": strap_rows, "lef": LEF_PATH, "formula": INDUCTANCE}

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"layout: wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
with open(STRAP_OUT, "w") as out:
    json.dump(strap, out, indent=2)
    out.write("\n")
side, cap = strap["side"], strap["cap"]
print(f"layout: wrote {STRAP_OUT}, side {side['r_ohm']:.3f} ohm {side['l_h'] * 1e12:.1f} pH, "
      f"cap {cap['r_ohm']:.3f} ohm {cap['l_h'] * 1e12:.1f} pH, {len(strap_rows)} rows in parallel")
