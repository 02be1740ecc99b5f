# Layout helpers of the drawn blocks

import re
import sys

import pya

GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
CUT = {  # size, space, space inside a large array
    "Cont": (0.16, 0.18, 0.20), "Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29),
    "Via3": (0.19, 0.22, 0.29), "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42),
}


ly = top = None
LAYER = {}
CHANNELS, SPINES = [], []


def start(name):
    """New layout with one top cell, which the helpers below draw into."""
    global ly, top
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    LAYER.update({layer: ly.layer(*number) for layer, number in GDS.items()})
    return ly, top


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, mx=0.05, my=0.05, draw=True):
    size, space, wide = CUT[layer]

    def count(span, gap):
        return int((span + gap + 1e-6) // (size + gap))

    nx, ny = count(x2 - x1 - 2 * mx, space), count(y2 - y1 - 2 * my, space)
    if nx > 1 and ny > 1 and (layer != "Cont" or (nx > 4 and ny > 4)):
        space = wide
        nx, ny = count(x2 - x1 - 2 * mx, space), count(y2 - y1 - 2 * my, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    if not draw:
        return nx * ny
    pitch = size + space
    x0 = snap((x1 + x2 - nx * pitch + space) / 2)
    y0 = snap((y1 + y2 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def via(n, x1, y1, x2, y2, draw=True):
    # Centre a single column in a narrow strip and keep the endcap margin.
    mx = (x2 - x1 - 0.19) / 2 if x2 - x1 < 0.6 else 0.05
    my = (y2 - y1 - 0.19) / 2 if y2 - y1 < 0.6 else 0.05
    return cuts(f"Via{n}", x1, y1, x2, y2, mx, my, draw)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} failed with {params}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def um(value):
    return f"{round(value, 4)}u"


def label(net, layer, x1, y1, x2, y2):
    number = GDS[layer][0]
    for datatype in (2, 25):
        index = ly.layer(number, datatype)
        if datatype == 2:
            top.shapes(index).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        top.shapes(index).insert(pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def extent(nets, gap=0.6, space=0.5):
    return gap + sum(width for _, width in nets) + space * (len(nets) - 1)


class Channel:
    """Horizontal Metal3 tracks, one a net, that risers and spines hook onto."""

    def __init__(self, y, nets, up, gap=0.6, space=0.5):
        self.track, self.hooks = {}, {}
        pos = y + gap if up else y - gap
        for net, width in nets:
            self.track[net] = (pos, pos + width) if up else (pos - width, pos)
            self.hooks[net] = []
            pos += (width + space) if up else -(width + space)
        self.end = pos - space if up else pos + space
        CHANNELS.append(self)

    def edge(self, net, y_from):
        y1, y2 = self.track[net]
        return y1 if y_from > y2 else y2

    def hook(self, net, x1, x2, n):
        self.hooks[net].append((x1, x2, n))

    def draw(self):
        for net, hooks in self.hooks.items():
            if not hooks:
                continue
            y1, y2 = self.track[net]
            rect("Metal3", min(h[0] for h in hooks) - 0.3, y1, max(h[1] for h in hooks) + 0.3, y2)
            for x1, x2, n in hooks:
                via(n, x1, y1, x2, y2)


class Spine:
    """Vertical Metal4 line of one net."""

    def __init__(self, net, x, width):
        self.net, self.x1, self.x2 = net, x - width / 2, x + width / 2
        self.y1, self.y2 = 1e9, -1e9
        self.necks = []
        SPINES.append(self)

    def neck(self, y1, y2, width):
        self.necks.append((y1, y2, width))

    def reach(self, y1, y2):
        self.y1, self.y2 = min(self.y1, y1), max(self.y2, y2)

    def tie(self, channel):
        channel.hook(self.net, self.x1, self.x2, 3)
        self.reach(*channel.track[self.net])

    def draw(self):
        if self.y1 >= self.y2:
            return
        y, xc = self.y1, (self.x1 + self.x2) / 2
        for y1, y2, width in sorted(self.necks):
            if y1 < self.y1 or y2 > self.y2:
                continue
            rect("Metal4", self.x1, y, self.x2, y1)
            rect("Metal4", xc - width / 2, y1, xc + width / 2, y2)
            y = y2
        rect("Metal4", self.x1, y, self.x2, self.y2)


class Mos:
    """One PCell instance with its own gate bar and the strips above its fingers."""

    def __init__(self, kind, wf, l, ng, x, y):
        pcell(kind, {"w": um(wf * ng), "l": um(l), "ng": str(ng)}, x, y)
        self.wf, self.l, self.ng, self.x, self.y = wf, l, ng, snap(x), snap(y)
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        self.strips = [self.x + 0.15 + k * self.pitch for k in range(ng + 1)]
        self.half = 0.14 if kind.endswith("HV") else 0.13

    def strip(self, k, y_to, cover=1.0):
        # Cover part of the finger with Metal2, on the side the strip leaves
        # by, so that drain and source Metal2 do not run side by side.
        xc, h = self.strips[k], self.half
        top_y = self.y + self.wf
        rect("Metal1", xc - 0.13, self.y, xc + 0.13, top_y)
        if y_to > top_y - 0.01:
            y1, y2 = top_y - cover * self.wf, top_y
        else:
            y1, y2 = self.y, self.y + cover * self.wf
        via(1, xc - 0.13, y1, xc + 0.13, y2)
        rect("Metal2", xc - h, min(y1, y_to), xc + h, max(y2, y_to))
        return xc - h, xc + h

    def tie(self, k, box):
        # Run a source strip on Metal1 alone into the substrate tie.
        xc = self.strips[k]
        rect("Metal1", xc - 0.13, min(self.y, box[1]), xc + 0.13, max(self.y + self.wf, box[3]))

    def bar(self, side):
        """Poly bar across the fingers only; returns its x span and y span."""
        x1 = self.x + 0.34
        x2 = x1 + (self.ng - 1) * self.pitch + self.l
        if side > 0:
            p1 = self.y + self.wf + 0.18
            p2 = p1 + 0.34
        else:
            p2 = self.y - 0.18
            p1 = p2 - 0.34
        rect("GatPoly", x1, p1, x2, p2)
        return x1, x2, p1, p2

    def riser(self, side, y_track, blocked):
        # Contact the bar at one point clear of the Metal4 straps and climb
        # to the Metal5 track there. One contact keeps metal off the rest of
        # the bar, and the poly it leaves in series is small against the
        # tank. The two rows of a lane take opposite ends of the free stretch,
        # so risers that pass each other do not meet.
        x1, x2, p1, p2 = self.bar(side)
        spots = [x1 + 0.35 + 0.05 * i for i in range(int((x2 - x1 - 0.7) / 0.05) + 1)]
        spots = [x for x in spots if all(x < b1 - 0.4 or x > b2 + 0.4 for b1, b2 in blocked)]
        if not spots:
            raise ValueError(f"no room for a gate riser on the bar at {x1:.2f}")
        xs = snap(min(spots) if side > 0 else max(spots))
        # Hold the Metal2 pad 0.21 um off the finger strips.
        if side > 0:
            yv, m1, m2 = p1 + 0.24, p1 + 0.02, p1 + 0.40
        else:
            yv, m1, m2 = p2 - 0.24, p2 - 0.40, p2 - 0.02
        rect("Metal1", xs - 0.3, m1, xs + 0.3, m2)
        cuts("Cont", xs - 0.3, p1, xs + 0.3, p2, 0.05, 0.09)
        rect("Metal2", xs - 0.19, yv - 0.19, xs + 0.19, yv + 0.19)
        rect("Via1", xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
        rect("Via2", xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
        rect("Metal3", xs - 0.15, min(yv, y_track) - 0.19, xs + 0.15, max(yv, y_track) + 0.19)
        rect("Metal4", xs - 0.19, y_track - 0.19, xs + 0.19, y_track + 0.19)
        rect("Via3", xs - 0.095, y_track - 0.095, xs + 0.095, y_track + 0.095)
        rect("Via4", xs - 0.095, y_track - 0.095, xs + 0.095, y_track + 0.095)
        return xs

    def gate(self, side, y_to):
        # Bar all fingers on one side, contact it along its length and take
        # the riser up or down beside the first source strip.
        x1 = self.x - 0.95
        x2 = self.x + 0.34 + (self.ng - 1) * self.pitch + self.l
        if side > 0:
            p1 = self.y + self.wf + 0.18
            p2, m1, m2 = p1 + 0.34, p1 + 0.04, p1 + 0.34
        else:
            p2 = self.y - 0.18
            p1, m1, m2 = p2 - 0.34, p2 - 0.34, p2 - 0.04
        rect("GatPoly", x1, p1, x2, p2)
        cuts("Cont", x1, p1, x2, p2, 0.07, 0.09)
        rect("Metal1", x1, m1, x2, m2)
        xr = self.x - 0.65
        cuts("Via1", xr - 0.15, m1, xr + 0.15, m2, 0.055, 0.055)
        rect("Metal2", xr - 0.15, min(m1, y_to), xr + 0.15, max(m2, y_to))
        return xr - 0.15, xr + 0.15


def row_width(units, l, gap):
    """Width of a row of units (role, fingers) of gate length l, gap apart."""
    return sum(ng * (l + 0.38) + 0.30 for _, ng in units) + gap * (len(units) - 1)


def cascode_row(units, nets, y_floor, x_span, centre_w, device, gap, spaces, cover):
    """Place one cascode row over y_floor, with its tracks above and below.

    nets is (tracks above, tracks below), each a list of (net, width); device
    is (PCell, finger width, length); spaces is the track spacing above and
    below. Dummies, role "D", are tied to the substrate tie under the row.
    Returns y0, the channels above and below, the tie, every placed unit and the
    (role, fingers, unit) of the active ones.
    """
    kind, wf, l = device
    up_nets, down_nets = nets
    y0 = y_floor + 1.77 + extent(down_nets, space=spaces[1])
    up = Channel(y0 + wf, up_nets, True, space=spaces[0])
    down = Channel(y0 - 1.77, down_nets, False, space=spaces[1])
    ptap = tap("ptap1", x_span[0] - 4.5, x_span[1] + 4.5, y0 - 1.77)
    x = (centre_w - row_width(units, l, gap)) / 2
    placed, active = [], []
    for role, fingers in units:
        d = Mos(kind, wf, l, fingers, x, y0)
        placed.append(d)
        x += d.width + gap
        x1, x2, p1, p2 = d.bar(-1)
        cuts("Cont", x1, p1, x2, p2, 0.07, 0.09)
        if role == "D":
            for k in range(fingers + 1):
                on_tap(d.strip(k, ptap[1], cover), ptap)
            # Tie the dummy's gate bar straight onto the substrate tie.
            rect("Metal1", x1, ptap[3] - 0.1, x2, p2 - 0.04)
            continue
        active.append((role, fingers, d))
    return y0, up, down, ptap, placed, active


def cascode_strips(d, fingers, source, drain, up, down, y0, top_y, cover):
    """Hook a cascode unit's source and drain strips onto the tracks above and below its row.

    A unit whose drain track is the farther one above gathers its drains on a
    bar, so that it crosses the nearer track once.
    """
    far = drain != next(iter(up.track))
    for k in range(fingers + 1):
        net = drain if k % 2 else source
        if net == drain and far:
            d.strip(k, top_y + 0.6, cover)
            continue
        channel = up if net in up.track else down
        channel.hook(net, *d.strip(k, channel.edge(net, y0), cover), 2)
    if far:
        xc = d.strips[fingers // 2]
        rect("Metal2", d.strips[1] - 0.14, top_y - 0.1, d.strips[fingers - 1] + 0.14, top_y + 0.6)
        rect("Metal2", xc - 0.7, top_y, xc + 0.7, up.edge(drain, y0))
        up.hook(drain, xc - 0.7, xc + 0.7, 2)


def link_bias(r1, r2, links, caps, cap_sizes, y):
    """Link the array's bias spines on Metal5 and stack the bias caps on the vss spine from y up.

    links is (net, (y1, y2)) of each Metal5 link between the spines r1 and r2;
    the caps keep clear of the links, because the MIM stack reaches Metal5.
    Returns the top of the caps.
    """
    for net, (y1, y2) in links:
        rect("Metal5", r1[net].x1, y1, r2[net].x2, y2)
        for spine in (r1[net], r2[net]):
            via(4, spine.x1, y1, spine.x2, y2)
            spine.reach(y1, y2)
    band = (min(y1 for _, (y1, _) in links) - 3, max(y2 for _, (_, y2) in links) + 3)
    for name, net in caps:
        l = cap_sizes[name][1]
        if y + l + 4 > band[0] and y - 1 < band[1]:
            y = band[1] + 1
        y = cap(cap_sizes[name], r2["vss"].x1 - 1, y, r2["vss"], r2[net])
    return y


def tap(kind, x1, x2, y):
    """ptap1 or ntap1 strip 1 um tall; returns its Metal1 box."""
    pcell(kind, {"w": um(snap(x2 - x1)), "l": "1u"}, x1, y)
    return x1 + 0.2, y + 0.03, x2 - 0.2, y + 0.97


def on_tap(xs, box):
    via(1, xs[0], box[1], xs[1], box[3])


def via_stack(x1, y1, x2, y2, low, high):
    for n in range(low, high):
        rect(f"Metal{n + 1}", x1, y1, x2, y2)
        via(n, x1, y1, x2, y2)


# Mirror the pair about the row centre; an odd count swaps sides row by row
def pattern(units, swap, centre):
    flip = {"P": "N", "N": "P"}
    half = ["PN"[i % 2] for i in range(units)]
    tail = half[::-1] if units % 2 == 0 else [flip[r] for r in half][::-1]
    row = half + centre + tail
    return [flip.get(r, r) for r in row] if swap else row


def centroid(counts):
    """Units spread evenly over a row that mirrors about its centre."""
    odd = [name for name, count in counts.items() if count % 2]
    assert len(odd) <= 1
    half = {name: count // 2 for name, count in counts.items()}
    slots = sum(half.values())
    order = [None] * slots
    names = sorted(half, key=half.get)
    for name in names[:-1]:
        for i in range(half[name]):
            position = int((i + 0.5) * slots / half[name])
            while order[position] is not None:
                position = (position + 1) % slots
            order[position] = name
    order = [name or names[-1] for name in order]
    return order + odd + order[::-1]



def cap(size, x, y, bottom_spine, top_spine):
    w, l = size
    pcell("cmim", {"w": um(w), "l": um(l)}, x, y)
    # Reach the bottom plate's own spine with a Metal5 tab at the plate's middle.
    xb = (bottom_spine.x1 + bottom_spine.x2) / 2
    yc = y + l / 2
    rect("Metal5", min(x + w, xb - 0.5), yc - 0.5, max(x, xb + 0.5), yc + 0.5)
    via(4, bottom_spine.x1, yc - 0.5, bottom_spine.x2, yc + 0.5)
    bottom_spine.reach(yc - 0.5, yc + 0.5)
    # Take the top plate out above the cap and drop it onto its spine.
    xc, xs = x + w / 2, (top_spine.x1 + top_spine.x2) / 2
    t1, t2 = y + l + 1.4, y + l + 3.4
    rect("TopMetal1", min(xc, xs) - 1, y + l - 2, max(xc, xs) + 1, t2)
    rect("Metal5", xs - 1, t1, xs + 1, t2)
    cuts("TopVia1", xs - 1, t1, xs + 1, t2, 0.42, 0.42)
    via(4, max(top_spine.x1, xs - 1), t1, min(top_spine.x2, xs + 1), t2)
    top_spine.reach(t1, t2)
    return y + l + 6



def drop(net, xt, w, y_res, channel):
    # Take a resistor's lower end down to its track.
    rect("Metal1", xt + 0.02, y_res - 0.9, xt + w - 0.02, y_res - 0.07)
    cuts("Via1", xt + 0.02, y_res - 0.9, xt + w - 0.02, y_res - 0.4)
    rect("Metal2", xt + 0.1, channel.edge(net, y_res), xt + w - 0.1, y_res - 0.35)
    channel.hook(net, xt + 0.1, xt + w - 0.1, 2)


def resistors(names, x_right_edge, channel, sizes):
    """Serial rsil segments standing on a channel; both ends of an even count face down."""
    y_res = channel.end + 1.5
    x = x_right_edge
    for name, (a, b) in names:
        w, length, segments = sizes[name]
        assert segments % 2 == 0
        pitch = w + 1
        x -= segments * pitch
        pcell("rsil", {"w": um(w), "l": um(length / segments), "NumberOfSegments": str(segments),
                       "SegmentSpacing": um(pitch)}, x, y_res)
        for net, xt in ((a, x), (b, x + (segments - 1) * pitch)):
            drop(net, xt, w, y_res, channel)
        x -= 4
    return y_res + max(sizes[n][1] / sizes[n][2] for n, _ in names) + 1


def mos_row(units, nets, x_rows, cursor, gap, drawn):
    """Instances side by side on a tie strip with their tracks above; returns the channel and the right end."""
    pmos = units[0][0].startswith("pmos")
    hv = units[0][0].endswith("HV")
    tall = max(wf for _, wf, *_ in units)
    tap_y = cursor + 0.5 if pmos else cursor
    y0 = tap_y + (2.5 if pmos else 1.77)
    channel = Channel(y0 + tall + 0.52, [(n, 2 if n in ("vss", "vdd") else 0.8) for n in nets], True)
    x = x_rows
    for kind, wf, l, strips, gate, parts in units:
        d = Mos(kind, wf, l, len(strips) - 1, x, y0)
        for name, fingers in parts:
            drawn.setdefault(name, []).append(fingers)
        x += d.width + gap
        for k, net in enumerate(strips):
            channel.hook(net, *d.strip(k, channel.edge(net, y0)), 2)
        channel.hook(gate, *d.gate(1, channel.edge(gate, y0)), 2)
    x_end = x - gap
    box = tap("ntap1" if pmos else "ptap1", x_rows - 2.2, x_end + 0.5, tap_y)
    riser = (x_rows - 1.8, x_rows - 1.5)
    rect("Metal2", riser[0], box[1], riser[1], channel.edge("vdd" if pmos else "vss", y0))
    on_tap(riser, box)
    channel.hook("vdd" if pmos else "vss", *riser, 2)
    if hv:
        rect("ThickGateOx", x_rows - 3, tap_y - 0.6, x_end + 1.2, y0 + tall + 1.0)
    if pmos:
        rect("NWell", x_rows - 3.2, tap_y - 1.0, x_end + 1.2, y0 + tall + 1.0)
        rect("pSD", x_rows - 1.2, y0 - 0.4, x_end + 0.5, y0 + tall + 0.62)
    return channel, x_end


def fail(message):
    # KLayout exits 0 on SystemExit with a message, so give the status here.
    sys.stderr.write(f"layout: {message}\n")
    sys.exit(1)


def mos_instances(path):
    """The fields of each MOS instance line of the schematic, without its comment."""
    with open(path) as deck:
        for line in deck:
            fields = line.split("$")[0].split()
            if len(fields) >= 6 and fields[0].upper().startswith("X") and re.fullmatch(r"sg13_(lv|hv)_[np]mos", fields[5]):
                yield fields


def listed_units(path):
    """MOS instances of the schematic by device, as (unit suffix, fingers)."""
    listed = {}
    for fields in mos_instances(path):
        match = re.fullmatch(r"(.+)_(\d+)", fields[0])
        name, suffix = (match.group(1), match.group(2)) if match else (fields[0], "")
        fingers = next((int(field[3:]) for field in fields[6:] if field.lower().startswith("ng=")), 1)
        listed.setdefault(name, []).append((suffix, fingers))
    return listed


def schematic_sizes(path):
    """Width of one instance, length and fingers of each MOS device of the schematic, in um."""
    scale = {"u": 1.0, "n": 1e-3}
    sizes = {}
    for fields in mos_instances(path):
        name = re.sub(r"_\d+$", "", fields[0])
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = tuple(float(values[key][:-1]) * scale[values[key][-1]] for key in ("w", "l")) + (int(values.get("ng", "1")),)
        except (KeyError, ValueError):
            fail(f"{path}: cannot read the size of {fields[0]}")
        if sizes.setdefault(name, size) != size:
            fail(f"{path}: the units of {name} differ in size")
    return sizes


def check_units(drawn_units, schematic):
    """Fail unless the schematic lists the transistors as drawn."""
    listed = listed_units(schematic)
    mismatches = []
    for name in sorted(set(drawn_units) | set(listed)):
        drawn = sorted(drawn_units.get(name, []))
        entries = listed.get(name, [])
        suffixes = [""] if len(drawn) == 1 else [str(k) for k in range(1, len(drawn) + 1)]
        if sorted(suffix for suffix, _ in entries) != sorted(suffixes) or sorted(n for _, n in entries) != drawn:
            shown = ", ".join(f"{name}{'_' + suffix if suffix else ''} ng={n}" for suffix, n in entries) or "nothing"
            fingers = " or ".join(str(n) for n in sorted(set(drawn))) or "0"
            mismatches.append(f"  {name}: drawn as {len(drawn)} units of ng={fingers}, listed as {shown}")
    if mismatches:
        fail(f"{schematic} does not list the transistors as drawn\n" + "\n".join(mismatches))

