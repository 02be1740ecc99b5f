# drv_core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import (CHANNELS, SPINES, Channel, Mos, Spine, check_units, cuts, extent, label, mos_row, on_tap,
                     pcell, rect, resistors, tap, um, via, via_stack)

# MOS sizes as in circuit/drv_core.sp (PCell, w of one instance, l, fingers)
MOS = {
    "XM1P": ("nmos", 8, 0.13, 4),
    "XM1N": ("nmos", 8, 0.13, 4),
    "XMREF": ("nmos", 8, 0.13, 4),
    "XM2P": ("nmosHV", 20, 0.45, 4),
    "XM2N": ("nmosHV", 20, 0.45, 4),
    "XMREF_SW": ("pmosHV", 10, 0.45, 2),
    "XMMIR_IN": ("nmosHV", 12, 5, 2),
    "XMMIR_CLAMP": ("nmosHV", 2, 0.45, 1),
    "XMMIR_OUT": ("nmosHV", 12, 5, 2),
    "XMPDIODE": ("pmosHV", 40, 1.5, 8),
    "XMPOFF": ("pmosHV", 2, 0.45, 1),
    "XMPREF": ("pmosHV", 40, 1.5, 8),
    "XMBIAS_CLAMP": ("nmosHV", 2, 0.45, 1),
    "XMBOOST_P1": ("pmosHV", 10, 0.45, 1),
    "XMBOOST_P2": ("pmosHV", 10, 0.45, 1),
    "XMLEG_N1": ("nmosHV", 10, 0.45, 1),
    "XMLEG_N2": ("nmosHV", 10, 0.45, 1),
    "XMLEG": ("nmos", 60, 0.13, 30),
    "XMPSTACK": ("pmosHV", 40, 1.5, 8),
    "XMSTACK_HV": ("nmosHV", 80, 0.45, 16),
    "XMSTACK_LV": ("nmos", 40, 0.13, 20),
    "XMPASS": ("pmosHV", 20, 0.45, 2),
    "XMPASS_N": ("nmosHV", 10, 0.45, 2),
    "XMCASC_CLAMP": ("nmosHV", 5, 0.45, 1),
}
# rsil w, total l and serial segments of the PCell
RES = {"XRGP": (1, 280, 4), "XRGN": (1, 280, 4), "XRBOOST": (1, 800, 10)}
# cap_cmim w and l
CAP = {"XCBIAS": (18, 18), "XCSTACK": (26, 26), "XCCASC_1": (18, 9), "XCCASC_2": (18, 9)}

# Current density. The kit's tech LEF allows 1 mA/um on Metal1, 2 mA/um on
# Metal2 to Metal5 and 0.4 mA a cut on Via1 to Via4 (DCCURRENTDENSITY AVERAGE).
# Each side rests at 0.3 mA and reaches 3 mA at the class-B peaks (30 uA/um
# of the 100 um cascode). A strip, via or strap is held to the DC limits at
# that peak. The src and d tracks of the cascode rows are held to them at the
# average of a side's half-wave current at full drive, a third of the peak,
# because every fF on the src nodes costs gain (circuit/drv_core.sp).
#
# A pair cell carries 0.2 mA, 0.1 mA on each lv drain strip (0.26 um of
# Metal1 and Metal2, 0.4 mA/um) through two Via1 cuts (0.05 mA a cut), and its
# source strips run on Metal1 alone into the substrate tie. A cascode unit
# carries 0.6 mA, 0.3 mA on each drain or source strip (0.26 um of Metal1 and
# 0.28 um of Metal2, 1.1 mA/um) through six Via1 cuts.
#
# Each lv row takes at most 1 mA a side on a 0.5 um src track (Metal3). A
# cascode row takes at most 1.8 mA a side at the peak, 0.6 mA on average, on
# its 0.6 um src track and its 2 um d track, and the farther d track is
# reached by one 1.4 um Metal2 riser a unit (0.6 mA). Two 1 um Metal4 straps a
# side carry src_p and src_n (1.5 mA each), and two more a side carry d_p and
# d_n to a 2 um Metal5 bar at the top edge (1.5 mA either side of its centre).
# A strap meets each track or bar through at least two Via3 or Via4 cuts,
# which pass at most 0.45 mA each at the peak and 0.15 mA on average.
#
# The pair returns 6 mA to vss. Each lv row's 2 mA enters a 0.94 um Metal3
# rail over its substrate tie, which no more than 0.5 mA passes at any point,
# and leaves through four 1 um straps and two 2.5 um edge spines, none of which
# carries more than 1.7 mA at the peak and 0.6 mA on average, onto a 4 um
# Metal3 bar at the bottom edge.

# lv array: 21 columns of 4-finger cells in three rows, slot 0 at the centre.
# P and N take the even slots, the replica the odd ones, and a dummy the
# centre, so that every device has its centroid at the array centre.
CS_ROWS = ["PNPNPNPNPN", "PNPNNPNPPN", "NPNPNPNPNP"]
DUMMY_FINGERS = 2
# lv tracks of each row, listed from the row outward. The replica's track
# lies between the two sides, so both see it alike and each other less.
CS_TRACKS = [[("src_p", 0.5), ("gate_bias", 0.6), ("src_n", 0.5)],
             [("src_n", 0.5), ("gate_bias", 0.6), ("src_p", 0.5)],
             [("src_p", 0.5), ("gate_bias", 0.6), ("src_n", 0.5)]]
CS_SPACE = 1.0
# Metal5 gate tracks over each lv row, listed from the row outward. They lie
# 2.4 um apart to hold the coupling between the two gates to a few fF.
LANES = [("g_p", "g_n"), ("g_n", "g_p"), ("g_p", "g_n")]
LANE, LANE_EDGE, G_TRACK = 4.0, 0.8, 0.3
# cascode rows, P and N alternating from opposite ends
CASC_ROLES = ["PNPNP", "NPNPN"]
CASC_UP = [("d_p", 2), ("d_n", 2)]
CASC_DOWN = [("casc_gate", 2), ("src_p", 0.6), ("src_n", 0.6)]
CASC_UP_SPACE, CASC_DOWN_SPACE = 1.5, 1.0
COVER = 0.5
# Metal4 straps over the gaps between lv cells, numbered from the left. An x
# strap is vss across the lv rows and d_p or d_n across the cascode rows.
# Each strap mirrors the other side's, so both sides see the same load.
STRAPS = [("x_p", 4), ("x_n", 5), ("src_p", 6), ("src_n", 7),
          ("src_p", 14), ("src_n", 15), ("x_p", 16), ("x_n", 17)]
STRAP_W, EDGE = 1.0, 2.5

# bias rows, each device as (name, source, gate, drain) or a dummy as
# (None, size of device, fingers)
BIAS_ROWS = [
    [("XMLEG", "vss", "gate_bias", "leg_b"), ("XMSTACK_LV", "vss", "stack_mid", "stack_mid")],
    [(None, "XMMIR_IN", 1), ("XMMIR_OUT_1", "vss", "mir_in", "pmir"), ("XMMIR_IN", "vss", "mir_in", "mir_in"),
     ("XMMIR_OUT_2", "vss", "mir_in", "pmir"), (None, "XMMIR_IN", 1),
     ("XMMIR_CLAMP", "vss", "bias_off", "mir_in"), ("XMBIAS_CLAMP", "vss", "bias_off", "gate_bias"),
     ("XMCASC_CLAMP", "vss", "casc_off", "casc_gate"), ("XMPASS_N", "casc_bias", "casc_on", "casc_gate"),
     ("XMSTACK_HV", "stack_mid", "casc_bias", "casc_bias"), ("XMLEG_N2", "leg_b", "casc_off", "leg_a"),
     ("XMLEG_N1", "leg_a", "bias_on", "gate_bias")],
    [("XMREF_SW", "iref", "bias_off", "mir_in"), ("XMPOFF", "vdd", "bias_on", "pmir"),
     ("XMPASS", "casc_bias", "casc_off", "casc_gate"), ("XMBOOST_P1", "vdd", "bias_off", "boost_a"),
     ("XMBOOST_P2", "boost_a", "casc_on", "boost_b")],
    # The PMOS cells of pmir form a 3 by 3 square with the diode at its
    # centre, the reference's six cells in the outer rows, so that the
    # centroids of the reference and the stack are the diode's.
    [(None, "XMPREF", 2), ("XMPREF_1", "vdd", "pmir", "gate_bias"), ("XMPREF_2", "vdd", "pmir", "gate_bias"),
     ("XMPREF_3", "vdd", "pmir", "gate_bias"), (None, "XMPREF", 2)],
    [(None, "XMPREF", 2), ("XMPSTACK_1", "vdd", "pmir", "casc_bias"), ("XMPDIODE", "vdd", "pmir", "pmir"),
     ("XMPSTACK_2", "vdd", "pmir", "casc_bias"), (None, "XMPREF", 2)],
    [(None, "XMPREF", 2), ("XMPREF_4", "vdd", "pmir", "gate_bias"), ("XMPREF_6", "vdd", "pmir", "gate_bias"),
     ("XMPREF_5", "vdd", "pmir", "gate_bias"), (None, "XMPREF", 2)],
]
BIAS_CAPS = [("XCBIAS", "gate_bias"), ("XCSTACK", "casc_bias")]
BIAS_PORTS = ["vdd", "iref", "bias_on", "bias_off", "casc_on", "casc_off"]

GAP = 1.3
CASC_GAP = 3.2
STACK_W = 4.0
OUT = "build/layout/drv_core.gds"
SCHEMATIC = "circuit/drv_core.sp"

# Take every size from the schematic, so that the drawing follows it
for name, (width, length, fingers) in drawing.schematic_sizes(SCHEMATIC).items():
    if name not in MOS:
        drawing.fail(f"{SCHEMATIC}: {name} has no PCell in this script")
    MOS[name] = (MOS[name][0], width, length, fingers)

ly, top = drawing.start("drv_core")
DRAWN = {}
ROLES = {
    "cs": {"P": ("vss", "g_p", "src_p"), "N": ("vss", "g_n", "src_n"), "R": ("vss", "gate_bias", "gate_bias")},
    "casc": {"P": ("src_p", "casc_gate", "d_p"), "N": ("src_n", "casc_gate", "d_n")},
}
DEVICES = {"cs": {"P": "XM1P", "N": "XM1N", "R": "XMREF"}, "casc": {"P": "XM2P", "N": "XM2N"}}
SWAP = {"d_p": "d_n", "d_n": "d_p", "src_p": "src_n", "src_n": "src_p"}


def cs_units(pair):
    """Units of one lv row from its ten pair slots, the replica between them."""
    slots = []
    for index in range(21):
        offset = index - 10
        if offset == 0:
            slots.append("D")
        elif offset % 2:
            slots.append("R")
        else:
            slots.append(pair[index // 2 if offset < 0 else index // 2 - 1])
    fingers = MOS["XM1P"][3]
    return [("D", DUMMY_FINGERS)] + [(role, fingers) for role in slots] + [("D", DUMMY_FINGERS)]


# Size the array
kind, w, l, ng = MOS["XM1P"]
cs_rows = [cs_units(pair) for pair in CS_ROWS]
array_w = drawing.row_width(cs_rows[0], l, GAP)
x_left, x_right = 0.0, array_w
edge_left, edge_right = Spine("vss", x_left - 2.5, EDGE), Spine("vss", x_right + 2.5, EDGE)

# Find the gaps between lv units, where the straps go
x, gaps = 0.0, []
for _, fingers in cs_rows[0][:-1]:
    x += fingers * (l + 0.38) + 0.30 + GAP
    gaps.append(x - GAP / 2)
straps = [(net, gaps[gap]) for net, gap in STRAPS]
blocked = [(xc - STRAP_W / 2, xc + STRAP_W / 2) for _, xc in straps]

bottom = Channel(0.4, [("vss", 4)], True)
lanes, channels, rails = [], [], []
floor = bottom.end + 0.6
wf = w / ng
for nets, order, units in zip(CS_TRACKS, LANES, cs_rows):
    y0 = floor + extent(nets, space=CS_SPACE) + 1.77
    channel = Channel(y0 - 1.77, nets, False, space=CS_SPACE)
    channels.append(channel)
    lane_y = y0 + wf + 0.52
    lane = {order[0]: lane_y + LANE_EDGE, order[1]: lane_y + LANE - LANE_EDGE}
    risers = {"g_p": [], "g_n": []}
    lanes.append((lane, risers))
    ptap = tap("ptap1", x_left - 4.5, x_right + 4.5, y0 - 1.77)
    rail = Channel(ptap[1], [("vss", ptap[3] - ptap[1])], True, gap=0)
    rails.append(rail)
    x = 0.0
    for role, fingers in units:
        size = MOS[DEVICES["cs"].get(role, "XM1P")]
        d = Mos(kind, size[1] / size[3], l, fingers, x, y0)
        x += d.width + GAP
        if role == "D":
            for k in range(fingers + 1):
                on_tap(d.strip(k, ptap[1]), ptap)
            on_tap(d.gate(-1, ptap[1]), ptap)
            continue
        source, gate, drain = ROLES["cs"][role]
        DRAWN.setdefault(DEVICES["cs"][role], []).append(fingers)
        for k in range(fingers + 1):
            net = drain if k % 2 else source
            if net == "vss" and role != "R":
                d.tie(k, ptap)
                continue
            xs = d.strip(k, ptap[1] if net == "vss" else channel.edge(net, y0), COVER)
            if net == "vss":
                # The replica's source strips also lift the tie onto its rail.
                on_tap(xs, ptap)
                rail.hook("vss", *xs, 2)
            else:
                channel.hook(net, *xs, 2)
        if role == "R":
            channel.hook(gate, *d.gate(-1, channel.edge(gate, y0)), 2)
        else:
            risers[gate].append(d.riser(1, lane[gate], blocked))
    floor = lane_y + LANE + 0.6

# Place the cascode rows above the array, mirrored row by row
kind, w, l, ng = MOS["XM2P"]
wf = w / ng
casc_channels = []
# Lift the rows so that the first cap's wide Metal5 plate keeps 0.6 um from the
# top gate lane, as the kit's rule for wide Metal5 asks.
cursor = floor + 0.4
for index, roles in enumerate(CASC_ROLES):
    units = [("D", DUMMY_FINGERS)] + [(role, ng) for role in roles] + [("D", DUMMY_FINGERS)]
    up_nets, down_nets = CASC_UP, CASC_DOWN
    if index % 2:
        up_nets, down_nets = ([(SWAP.get(net, net), width) for net, width in nets] for nets in (up_nets, down_nets))
    y0, up, down, ptap, placed, active = drawing.cascode_row(
        units, (up_nets, down_nets), cursor, (x_left, x_right), array_w, (kind, wf, l), CASC_GAP,
        (CASC_UP_SPACE, CASC_DOWN_SPACE), COVER)
    for role, fingers, d in active:
        source, gate, drain = ROLES["casc"][role]
        DRAWN.setdefault(DEVICES["casc"][role], []).append(fingers)
        top_y = y0 + wf
        drawing.cascode_strips(d, fingers, source, drain, up, down, y0, top_y, COVER)

    # Join the gate bars on Metal1 and drop a riser onto casc_gate in every gap
    m1, m2 = y0 - 0.52, y0 - 0.22
    risers = []
    for left_unit, right_unit in zip(placed, placed[1:]):
        x1, x2 = left_unit.x + left_unit.width + 0.25, right_unit.x - 0.25
        rect("Metal1", x1, m1, x2, m2)
        rect("Metal2", x1, down.edge("casc_gate", y0), x2, m2)
        risers.append((x1, x2))
        cuts("Via1", x1, m1, x2, m2)
        down.hook("casc_gate", x1, x2, 2)
    rect("Metal1", risers[0][0], m1, risers[-1][1], m2)

    # Stack the row's half of the decoupling cap on its casc_gate track
    middle = array_w / 2
    t1, t2 = down.track["casc_gate"]
    s1, s2 = middle - STACK_W / 2, middle + STACK_W / 2
    if any(s1 < xc + STRAP_W / 2 + 0.3 and s2 > xc - STRAP_W / 2 - 0.3 for _, xc in straps):
        raise ValueError(f"the casc_gate via stack at {middle:.2f} meets a Metal4 strap")
    rect("Metal4", s1, t1, s2, t2)
    cuts("Via3", s1, t1, s2, t2)
    cuts("Via4", s1, t1, s2, t2)
    cap_w, cap_l = CAP[f"XCCASC_{index + 1}"]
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

    rect("ThickGateOx", x_left - 5.2, ptap[1] - 0.6, x_right + 5.2, y0 + wf + 0.9)
    for spine in (edge_left, edge_right):
        via_stack(spine.x1, ptap[1], spine.x2, ptap[3], 1, 4)
        spine.reach(ptap[1], ptap[3])
    casc_channels.append((up, down))
    cursor = up.end + 0.6
y_top = cursor + 1.0
for rail in rails:
    for spine in (edge_left, edge_right):
        spine.tie(rail)
for spine in (edge_left, edge_right):
    spine.tie(bottom)

# Strap the rows together on Metal4
d_straps = {"d_p": [], "d_n": []}
levels = {"d_p": y_top, "d_n": y_top + 5}
for net, xc in straps:
    if net.startswith("src"):
        spine = Spine(net, xc, STRAP_W)
        for channel in channels:
            spine.tie(channel)
        for up, down in casc_channels:
            spine.tie(down)
        continue
    low = Spine("vss", xc, STRAP_W)
    low.tie(bottom)
    for rail in rails:
        low.tie(rail)
    high = Spine("d" + net[1:], xc, STRAP_W)
    for up, down in casc_channels:
        high.tie(up)
    high.reach(high.y1, levels[high.net] + 2)
    d_straps[high.net].append(high)

# Collect d_p and d_n on Metal5 at the top edge
# The two bars lie one above the other, so each passes over the other's straps.
for net, spines in d_straps.items():
    x1, x2, y = spines[0].x1, spines[-1].x2, levels[net]
    rect("Metal5", x1, y, x2, y + 2)
    for spine in spines:
        via(4, spine.x1, y, spine.x2, y + 2)
    label(net, "Metal5", (x1 + x2) / 2 - 1, y, (x1 + x2) / 2 + 1, y + 2)
y_top = levels["d_n"] + 2

# Run the gate and replica spines left of the array
left = {net: Spine(net, x_left - offset, 1.0) for net, offset in [("g_p", 5.5), ("g_n", 8.5), ("gate_bias", 11.5)]}
left["gate_bias"].tie(channels[-1])
for lane, xs in lanes:
    for net in ("g_p", "g_n"):
        spine = left[net]
        xs[net].append((spine.x1 + spine.x2) / 2)
        y = lane[net]
        via(4, spine.x1, y - G_TRACK / 2, spine.x2, y + G_TRACK / 2)
        spine.reach(y - G_TRACK / 2, y + G_TRACK / 2)
        rect("Metal5", min(xs[net]) - 0.4, y - G_TRACK / 2, max(xs[net]) + 0.4, y + G_TRACK / 2)

# Stand the gate-feed resistors left of the array, gate ends nearest the spines
feed = Channel(bottom.track["vss"][0] - 0.6, [("g_n", 0.5), ("g_p", 0.5), ("gate_bias", 1)], True, space=2.0)
resistors([("XRGN", ("gate_bias", "g_n")), ("XRGP", ("gate_bias", "g_p"))], x_left - 13.5, feed, RES)
for net in ("gate_bias", "g_p", "g_n"):
    left[net].tie(feed)
for net in ("g_p", "g_n"):
    spine = left[net]
    label(net, "Metal4", spine.x1, spine.y1, spine.x2, spine.y1 + 2)

# Place the bias generator right of the array
r1 = {"gate_bias": Spine("gate_bias", x_right + 5.5, 1.5), "casc_gate": Spine("casc_gate", x_right + 7.5, 1.5)}
for channel in channels:
    r1["gate_bias"].tie(channel)
for up, down in casc_channels:
    r1["casc_gate"].tie(down)

# Split the bias rows into drawn units
drawn_rows = []
for devices in BIAS_ROWS:
    units = []
    for name, *terminals in devices:
        if name is None:
            size, fingers = terminals
            kind, w, l, ng = MOS[size]
            supply = "vdd" if kind.startswith("pmos") else "vss"
            units.append((kind, w / ng, l, [supply] * (fingers + 1), supply, []))
            continue
        source, gate, drain = terminals
        base = name.rsplit("_", 1)[0] if name.rsplit("_", 1)[-1].isdigit() else name
        kind, w, l, fingers = MOS[base]
        units.append((kind, w / fingers, l, [drain if k % 2 else source for k in range(fingers + 1)], gate,
                      [(base, fingers)]))
    drawn_rows.append(units)

row_nets = [list(dict.fromkeys(net for *_, nets, gate, _ in units for net in [nets[0], gate] + nets[1:]))
            for units in drawn_rows]
# The resistor stands right of the rows, on a channel below them.
res_nets = [("vss", 1), ("boost_b", 0.8), ("gate_bias", 0.8)]
row_nets.append([net for net, _ in res_nets])
shared = ["vss", "vdd"] + [net for net in dict.fromkeys(sum(row_nets, []))
                          if net not in ("vss", "vdd") and
                          (sum(net in nets for nets in row_nets) > 1 or net in BIAS_PORTS or net in r1)]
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
y_rows = cursor

resistors([("XRBOOST", ("boost_b", "gate_bias"))], max(x_ends) + 4 + 2 * RES["XRBOOST"][2], res_channel, RES)
for net, _ in res_nets:
    r2[net].tie(res_channel)

# Link the array's bias spines on Metal5, and stack the bias caps on the vss spine clear of the links
casc_middle = sum(casc_channels[0][1].track["casc_gate"]) / 2
links = [("gate_bias", channels[-1].track["gate_bias"]), ("casc_gate", (casc_middle - 0.5, casc_middle + 0.5))]
y = drawing.link_bias(r1, r2, links, BIAS_CAPS, CAP, bottom.end + 2)

# Label the bias ports at the top of their spines
y_top = max(y_top, y_rows, y)
for net in BIAS_PORTS:
    spine = r2[net]
    spine.reach(spine.y1, y_top)
    label(net, "Metal4", spine.x1, y_top - 2, spine.x2, y_top)
label("vss", "Metal3", array_w / 2 - 1, bottom.track["vss"][0], array_w / 2 + 1, bottom.track["vss"][1])

# Draw the tracks and spines, then write the GDS
for channel in CHANNELS:
    channel.draw()
for spine in SPINES:
    spine.draw()
check_units(DRAWN, SCHEMATIC)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"layout: wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
