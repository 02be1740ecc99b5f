# lvl_shift layout

import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import GDS, cuts, fail, pcell, rect, snap, um, via

SCHEMATIC = "circuit/lvl_shift.sp"
OUT = "build/layout/lvl_shift.gds"
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# Rows from the bottom up, each as (devices left of the axis from the axis
# outward, their mirror images right of it, devices centred on the axis).
ROWS = [
    ([], [], ["XMinv_p"]),
    (["XMset"], ["XMreset"], ["XMinv_n"]),
    (["XMcasc_set", "XMout1_n", "XMout2_n", "XMout3_n"], ["XMcasc_reset", "XMoutb1_n", "XMoutb2_n", "XMoutb3_n"], []),
    (["XMup_b", "XMout1_p", "XMout2_p", "XMout3_p"], ["XMup", "XMoutb1_p", "XMoutb2_p", "XMoutb3_p"], []),
    ([], [], ["XMhold_bottom", "XMhold_top"]),
]
MIRROR = {"latch_b": "latch", "foot_set": "foot_reset", "in": "inb", "out": "outb",
          "out_drive1": "outb_drive1", "out_drive2": "outb_drive2"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Current density. The kit's tech LEF allows 1 mA/um on Metal1, 2 mA/um on
# Metal2 to Metal5 and 0.4 mA a cut on Via1 to Via4 (DCCURRENTDENSITY AVERAGE).
# The wires carry current only at the edges, and the edge peaks are held to
# those average figures.
#
# Into the chain's gates, out and outb source and sink at most 1.6 mA at their
# edges, and vdd_pa delivers at most 1.4 mA (lvl_shift bench at ff_hot). A drain
# strip of XMout3_p serves two of its eight fingers (0.4 mA), one of XMout3_n
# two of four (0.8 mA). The output-stage strips are 0.44 um of Metal2 (0.88 mA)
# with a Via1 every 0.41 um along the finger. The out and outb tracks and
# spines are 1 um (2 mA), the vdd_pa and vss tracks and spines 1.2 um (2.4 mA).
STRIP_WIDE, STRIP = 0.44, 0.28
OUTPUT_STAGE = ("XMout3_p", "XMout3_n", "XMoutb3_p", "XMoutb3_n")
TRACK = {"out": 1.0, "outb": 1.0, "vdd_pa": 1.2, "vss": 1.2, "vdd_ctl": 0.8}
TRACK_DEFAULT = 0.5

# Vertical Metal4 spines as (net, device it stands over or None for the axis,
# offset in um, width); nets of the left half have a mirror image.
SPINES = [
    ("out", "XMout3_p", 0.0, 1.0), ("out_drive2", "XMout2_p", 0.0, 0.6), ("out_drive1", "XMout1_p", 0.0, 0.6),
    ("latch_b", "XMup_b", 0.0, 0.6), ("foot_set", "XMset", 0.0, 0.6), ("in", None, -1.3, 0.6),
    ("vdd_ctl", None, 0.0, 0.8),
]
GAP = 1.3           # activ to activ, room for one gate riser
EDGE = 1.2          # power spine width
CAP = "XCstart"

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}
    match = re.fullmatch(r"([0-9.]+)(u|n|)", text.lower())
    if not match:
        fail(f"{SCHEMATIC}: cannot read the size '{text}'")
    return float(match.group(1)) * scale[match.group(2)]


def read_schematic(path):
    """MOS devices as name: (kind, finger width, l, ng, drain, gate, source), and the caps."""
    mos, caps = {}, {}
    with open(path) as deck:
        for line in deck:
            fields = line.split("$")[0].split()
            if len(fields) < 4 or not fields[0].upper().startswith("X"):
                continue
            sizes = {key.lower(): text for key, _, text in (f.partition("=") for f in fields) if _}
            if len(fields) > 5 and fields[5] in KINDS:
                ng = int(sizes.get("ng", "1"))
                drain, gate, source = fields[1:4]
                mos[fields[0]] = (KINDS[fields[5]], value(sizes["w"]) / ng, value(sizes["l"]), ng, drain, gate, source)
            elif fields[3] == "cap_cmim":
                caps[fields[0]] = (fields[1], fields[2], value(sizes["w"]), value(sizes["l"]))
    return mos, caps


MOS, CAPS = read_schematic(SCHEMATIC)
placed_names = [name for row in ROWS for group in row for name in group]
missing = sorted(set(MOS) - set(placed_names))
unknown = sorted(set(placed_names) - set(MOS))
if missing or unknown or len(placed_names) != len(set(placed_names)) or CAP not in CAPS or len(CAPS) != 1:
    fail(f"the rows do not place each device of {SCHEMATIC} once: missing {missing}, unknown {unknown}")

ly, top = drawing.start("lvl_shift")


def label(net, layer, x1, y1, x2, y2):
    number = GDS[layer][0]
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(ly.layer(number, 25)).insert(pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


class Channel:
    """Metal3 tracks above a row; nets whose spans do not meet share a level."""

    def __init__(self, y):
        self.y, self.hooks, self.track, self.risers = y, {}, {}, []

    def hook(self, net, x1, x2, n):
        self.hooks.setdefault(net, []).append((x1, x2, n))

    def riser(self, net, x1, x2, y_from):
        # Metal2 from the row up to the track, drawn once the tracks are packed.
        self.risers.append((net, x1, x2, y_from))
        self.hook(net, x1, x2, 2)

    def pack(self, space=0.5, apart=0.8):
        spans = {net: (min(h[0] for h in hooks) - 0.3, max(h[1] for h in hooks) + 0.3)
                 for net, hooks in self.hooks.items()}
        # Take mirror pairs together, widest first, so the levels stay symmetric.
        order = sorted(spans, key=lambda net: (spans[net][0] - spans[net][1], min(net, MIRROR.get(net, net)), net))
        levels = []
        for net in order:
            x1, x2 = spans[net]
            for level in levels:
                if all(x2 + apart <= a or x1 - apart >= b for a, b, _ in level):
                    level.append((x1, x2, net))
                    break
            else:
                levels.append([(x1, x2, net)])
        y = self.y + 0.6
        for level in levels:
            height = max(TRACK.get(net, TRACK_DEFAULT) for *_, net in level)
            for x1, x2, net in level:
                self.track[net] = (y, y + TRACK.get(net, TRACK_DEFAULT))
                rect("Metal3", x1, y, x2, y + TRACK.get(net, TRACK_DEFAULT))
            y += height + space
        self.end = y - space

    def draw(self):
        for net, x1, x2, y_from in self.risers:
            rect("Metal2", x1, y_from, x2, self.track[net][1])
        for net, hooks in self.hooks.items():
            y1, y2 = self.track[net]
            for x1, x2, n in hooks:
                via(n, x1, y1, x2, y2)


class Mos:
    """One PCell instance with a gate bar above its fingers and a riser on its outer side."""

    def __init__(self, name, x, mirrored):
        self.name = name
        self.kind, self.wf, self.l, self.ng, drain, self.gate_net, source = MOS[name]
        self.x, self.y, self.mirrored = snap(x), None, mirrored
        self.pitch = self.l + 0.38
        self.width = self.ng * self.pitch + 0.30
        self.strips = [self.x + 0.15 + k * self.pitch for k in range(self.ng + 1)]
        nets = [drain if k % 2 else source for k in range(self.ng + 1)]
        self.nets = nets[::-1] if mirrored else nets
        self.half = (STRIP_WIDE if name in OUTPUT_STAGE else STRIP) / 2

    def draw(self, y, channel):
        self.y = y = snap(y)
        pcell(self.kind, {"w": um(self.wf * self.ng), "l": um(self.l), "ng": str(self.ng)}, self.x, y)
        top_y = y + self.wf
        # Run a short finger's Metal1 down past the activ to the minimum area.
        low = min(y, top_y - 0.4)
        for xc, net in zip(self.strips, self.nets):
            rect("Metal1", xc - 0.13, low, xc + 0.13, top_y)
            via(1, xc - 0.13, y, xc + 0.13, top_y)
            rect("Metal2", xc - self.half, y, xc + self.half, top_y)
            channel.riser(net, xc - self.half, xc + self.half, top_y)
        # Bar every finger above the row and take the gate up beside the device.
        first, last = self.x + 0.34, self.x + 0.34 + (self.ng - 1) * self.pitch + self.l
        p1, p2 = top_y + 0.18, top_y + 0.52
        xr = self.x + self.width + 0.65 if self.mirrored else self.x - 0.65
        x1, x2 = (first, xr + 0.3) if self.mirrored else (xr - 0.3, last)
        rect("GatPoly", x1, p1, x2, p2)
        cuts("Cont", x1, p1, x2, p2, 0.07, 0.09)
        rect("Metal1", x1, p1 + 0.04, x2, p2)
        cuts("Via1", xr - 0.15, p1 + 0.04, xr + 0.15, p2, 0.055, 0.055)
        channel.riser(self.gate_net, xr - 0.15, xr + 0.15, p1 + 0.04)

    def centre(self):
        return self.x + self.width / 2


def tap(kind, x1, x2, y, net, channel):
    """Substrate or well tie under a row, lifted to its track at both ends."""
    pcell(kind, {"w": um(snap(x2 - x1)), "l": "1u"}, x1, y)
    for xr in (x1 + 0.4, x2 - 0.8):
        via(1, xr, y + 0.03, xr + 0.4, y + 0.97)
        rect("Metal2", xr, y + 0.03, xr + 0.4, y + 0.97)
        channel.riser(net, xr, xr + 0.4, y + 0.97)


# Lay out each row along x, symmetric about x = 0
rows, devices = [], {}
for left, right, middle in ROWS:
    names = left + right + middle
    kind = MOS[names[0]][0]
    if any(MOS[name][0] != kind for name in names):
        fail(f"a row mixes device kinds: {names}")
    row = []
    widths = [MOS[name][3] * (MOS[name][2] + 0.38) + 0.30 for name in middle]
    x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
    for name, width in zip(middle, widths):
        row.append(Mos(name, x, False))
        x += width + GAP
    x = -(x - GAP) - GAP if middle else -GAP / 2
    for name_left, name_right in zip(left, right):
        if MOS[name_right][2:4] != MOS[name_left][2:4]:
            fail(f"{name_left} and {name_right} differ in length or fingers, so they cannot mirror")
        width = MOS[name_left][3] * (MOS[name_left][2] + 0.38) + 0.30
        row.append(Mos(name_left, x - width, False))
        row.append(Mos(name_right, -x, True))
        x -= width + GAP
    reach = max(max(abs(d.x), abs(d.x + d.width)) for d in row) + 0.95
    rows.append((kind, row, reach))
    devices.update({d.name: d for d in row})
x_edge = max(reach for *_, reach in rows) + 1.4

# Set the spines, mirrored, with the power spines outside the rows
spines = []
for net, name, offset, width in SPINES:
    xc = (devices[name].centre() if name else 0.0) + offset
    spines.append([net, xc - width / 2, xc + width / 2, 1e9, -1e9])
    if net in MIRROR:
        spines.append([MIRROR[net], -xc - width / 2, -xc + width / 2, 1e9, -1e9])
for net, xc in (("vss", x_edge + 1.6), ("vdd_pa", x_edge + 4.6)):
    spines.append([net, -xc - EDGE / 2, -xc + EDGE / 2, 1e9, -1e9])
    spines.append([net, xc - EDGE / 2, xc + EDGE / 2, 1e9, -1e9])

# Stack the rows, each with its tie below and its channel above
channels, cursor = [], 0.0
for kind, row, reach in rows:
    pmos, hv = kind.startswith("pmos"), kind.endswith("HV")
    tall = max(d.wf for d in row)
    tap_y = cursor + 0.5 if pmos else cursor
    y0 = tap_y + (2.5 if pmos else 1.77)
    channel = Channel(y0 + tall + 0.52)
    for d in row:
        d.draw(y0, channel)
    supply = ("vdd_pa" if hv else "vdd_ctl") if pmos else "vss"
    tap("ntap1" if pmos else "ptap1", -reach - 1.4, reach + 1.4, tap_y, supply, channel)
    if hv:
        rect("ThickGateOx", -reach - 2.0, tap_y - 0.6, reach + 2.0, y0 + tall + 1.0)
    if pmos:
        rect("NWell", -reach - 2.4, tap_y - 1.0, reach + 2.4, y0 + tall + 1.0)
        rect("pSD", -reach, y0 - 0.4, reach, y0 + tall + 0.62)
    for spine in spines:
        if spine[0] in channel.hooks:
            channel.hook(spine[0], spine[1], spine[2], 3)
    channel.pack()
    for spine in spines:
        if spine[0] in channel.track:
            y1, y2 = channel.track[spine[0]]
            spine[3], spine[4] = min(spine[3], y1), max(spine[4], y2)
    channels.append(channel)
    cursor = channel.end + 0.6
y_top = cursor

# Seat the start-up cap over the left half, its top-plate take-out at the top of
# the latch_b spine and its bottom plate on vdd_pa
top_net, bottom_net, cap_w, cap_l = CAPS[CAP]
over = next(s for s in spines if s[0] == top_net)
under = next(s for s in spines if s[0] == bottom_net and s[1] < 0)
x_cap, y_cap = over[1] - 1.0 - cap_w, over[4] - cap_l - 3.4
pcell("cmim", {"w": um(cap_w), "l": um(cap_l)}, x_cap, y_cap)
yc = y_cap + cap_l / 2
rect("Metal5", under[1], yc - 0.5, x_cap, yc + 0.5)
via(4, under[1], yc - 0.5, under[2], yc + 0.5)
under[3], under[4] = min(under[3], yc - 0.5), max(under[4], yc + 0.5)
# Take the top plate out above the cap and drop it onto its spine.
xs = (over[1] + over[2]) / 2
t1, t2 = y_cap + cap_l + 1.4, y_cap + cap_l + 3.4
rect("TopMetal1", x_cap + cap_w / 2 - 1, y_cap + cap_l - 2, xs + 1, t2)
rect("Metal5", xs - 1, t1, xs + 1, t2)
cuts("TopVia1", xs - 1, t1, xs + 1, t2, 0.42, 0.42)
via(4, over[1], t1, over[2], t2)
over[3], over[4] = min(over[3], t1), max(over[4], t2)

# Draw the risers and tracks, then the spines, which must not meet
for channel in channels:
    channel.draw()
for net, x1, x2, y1, y2 in spines:
    if y1 >= y2:
        fail(f"the {net} spine at x = {x1:.2f} meets no track")
    rect("Metal4", x1, y1, x2, y2)
for i, a in enumerate(spines):
    for b in spines[i + 1:]:
        if a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3 and a[3] < b[4] + 0.3 and b[3] < a[4] + 0.3:
            fail(f"the {a[0]} and {b[0]} spines meet at x = {a[1]:.2f}")

# Label the ports on their spines
for port in ("in", "out", "outb", "vdd_ctl", "vdd_pa", "vss"):
    net, x1, x2, y1, y2 = min((s for s in spines if s[0] == port), key=lambda s: s[1])
    label(port, "Metal4", x1, y2 - 1.0, x2, y2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print(f"layout: wrote {OUT}, {box.width():.1f} x {box.height():.1f} um")
