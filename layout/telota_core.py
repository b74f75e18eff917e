import itertools
import math
import os
import re

import pya

CIRCUIT = ["cir/telota_stage1.spice", "cir/telota_stage2.spice", "cir/telota_cmfb.spice"]
TOP = "cir/telota_core.spice"
GDS = "build/gds/telota_core.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "metal3.text": (30, 25), "metal4.text": (50, 25),
}

GRID = 0.005
PITCH_GAP = 0.6
TRACK_PITCH = 0.75
TRUNK_PITCH = 0.8
WIRE = 0.3
VIA = 0.19


# netlist

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[match.group(2).lower()[:1]]
    return float(match.group(1)) * scale


def read_devices():
    devices = {}
    for path in CIRCUIT:
        for line in open(path):
            line = line.split(";")[0].strip()
            if not line[:1].upper() == "X":
                continue
            tokens = line.split()
            params = dict(token.split("=") for token in tokens if "=" in token)
            words = [token for token in tokens if "=" not in token]
            devices[words[0]] = {
                "nets": words[1:-1], "model": words[-1],
                "w": number(params["w"]), "l": number(params["l"]), "ng": int(params.get("ng", 1)),
            }
    return devices


def read_ports():
    for line in open(TOP):
        tokens = line.split()
        if tokens[:2] == [".subckt", "telota_core"]:
            return tokens[2:]


DEVICES = read_devices()
PORTS = read_ports()


# drawing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("telota_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def wire(name, x1, y1, x2, y2):
    box(name, x1 - WIRE / 2, y1 - WIRE / 2, x2 + WIRE / 2, y2 + WIRE / 2)


def via(name, x, y):
    box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pad(name, x, y, size=0.4):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def shapes(cell, name, trans):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                  key=lambda item: item.left)


def place(cell, x, y, flip=False, extent=None):
    if flip:
        extent = extent or cell.dbbox()
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + extent.left + extent.right, y))
    else:
        trans = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def size(value):
    return "%gu" % value


# rows of unit fingers

def partner(name):
    if name.endswith("p") and name[:-1] + "n" in DEVICES:
        return name[:-1] + "n"
    if name.endswith("n") and name[:-1] + "p" in DEVICES:
        return name[:-1] + "p"
    return name


def symmetric(left, center=()):
    return [(name, False) for name in left + list(center)] + [(name, True) for name in reversed(left)]


def halves(left):
    return [(name, False) for name in left] + [(partner(name), True) for name in reversed(left)]


class Unit:
    def __init__(self, name, flip, tap, rail):
        if name.startswith("dummy:"):
            like = DEVICES[name.split(":")[1]]
            self.nets = {"d": tap, "g": rail, "s": tap}
        else:
            like = DEVICES[name]
            drain, gate, source, bulk = like["nets"]
            self.nets = {"d": drain, "g": gate, "s": source}
        self.kind = "pmos" if like["model"].endswith("pmos") else "nmos"
        self.finger = like["w"] / like["ng"]
        self.length = like["l"]
        self.flip = flip
        self.cell = pcell(self.kind, w=size(self.finger), l=size(self.length), ng=1)
        self.activ = shapes(self.cell, "activ", pya.DTrans())[0]
        self.width = self.activ.width()


class Segment:
    def __init__(self, tap, units, rail):
        self.tap = tap
        self.units = [Unit(name, flip, tap, rail) for name, flip in units]
        self.kind = self.units[0].kind


class Row:
    def __init__(self, segments):
        self.segments = segments
        self.units = [unit for segment in segments for unit in segment.units]
        self.height = max(unit.finger for unit in self.units)
        below = set()
        above = set()
        for segment in segments:
            above.add(segment.tap)
            for unit in segment.units:
                for terminal in "ds":
                    if unit.nets[terminal] != segment.tap:
                        below.add(unit.nets[terminal])
                if unit.nets["g"] != segment.tap:
                    above.add(unit.nets["g"])
        self.below = Channel(below)
        self.above = Channel(above)

    def place_x(self, x):
        self.x = x
        for index, segment in enumerate(self.segments):
            if index:
                x += 2.8 if "pmos" in (segment.kind, self.segments[index - 1].kind) else 1.0
            segment.x = x
            x += 1.5
            for unit in segment.units:
                unit.x = x
                x += unit.width + PITCH_GAP
            x += 0.5 - PITCH_GAP
            segment.end = x
        self.end = x

    def width(self):
        self.place_x(0.0)
        return self.end


# channels of metal3 tracks between the rows

def ordered(nets):
    pairs = sorted(net for net in nets if net.endswith("p") and net[:-1] + "n" in nets)
    mates = [net[:-1] + "n" for net in reversed(pairs)]
    return pairs + sorted(set(nets) - set(pairs) - set(mates)) + mates


class Channel:
    def __init__(self, nets):
        self.nets = ordered(nets)
        self.terminals = []
        self.height = TRACK_PITCH * len(self.nets)

    def place_y(self, y):
        self.tracks = {net: y + TRACK_PITCH * (index + 0.5) for index, net in enumerate(self.nets)}
        return y + self.height


def add_terminal(channel, net, x, y):
    assert net in channel.tracks, net
    channel.terminals.append((net, x, y))


def stack(x, y, low, high):
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    vias = ["via1", "via2", "via3", "via4"]
    for index in range(metals.index(low), metals.index(high)):
        pad(metals[index], x, y)
        via(vias[index], x, y)
    pad(high, x, y)


# unit fingers with their gate contacts and tap strips

def draw_unit(unit, segment, row):
    trans = place(unit.cell, unit.x, row.y, unit.flip, unit.activ)
    columns = shapes(unit.cell, "metal1", pya.DTrans())
    source, drain = [column.transformed(trans) for column in columns]
    strip = row.strip + 0.5
    for terminal, column in (("s", source), ("d", drain)):
        net = unit.nets[terminal]
        center = column.center().x
        if net == segment.tap:
            box("metal1", column.left, column.top - 0.1, column.right, strip)
        else:
            box("metal1", center - 0.145, column.bottom - 0.3, center + 0.145, column.bottom + 0.05)
            via("via1", center, column.bottom - 0.15)
            add_terminal(row.below, net, center, column.bottom - 0.15)

    gate = shapes(unit.cell, "gatpoly", trans)[0]
    top_edge = row.y + unit.finger
    box("gatpoly", gate.left, gate.top - 0.05, gate.right, top_edge + 0.72)
    count = max(1, min(6, int((unit.length - 0.5 + 0.18) / 0.34 + 1e-6)))
    span = count * 0.16 + (count - 1) * 0.18
    center = gate.center().x
    start = snap(center - span / 2)
    for index in range(count):
        left = start + index * 0.34
        box("cont", left, top_edge + 0.42, left + 0.16, top_edge + 0.58)
    box("metal1", start - 0.05, top_edge + 0.37, start + span + 0.05, top_edge + 0.63)
    net = unit.nets["g"]
    if net == segment.tap:
        box("metal1", start - 0.05, top_edge + 0.5, start + span + 0.05, strip)
    else:
        via("via1", center, top_edge + 0.5)
        add_terminal(row.above, net, center, top_edge + 0.5)


WELLS = []


def draw_row(row):
    for segment in row.segments:
        tap = pcell("ntap1" if segment.kind == "pmos" else "ptap1", w=size(segment.end - segment.x), l="1u")
        place(tap, segment.x, row.strip)
        via("via1", segment.x + 0.6, row.strip + 0.5)
        add_terminal(row.above, segment.tap, segment.x + 0.6, row.strip + 0.5)
        if segment.kind == "pmos":
            well = pya.DBox(segment.x - 0.4, row.y - 0.4, segment.end + 0.4, row.strip + 1.4)
            WELLS.append((segment.tap, row, well))
            box("nwell", well.left, well.bottom, well.right, well.top)
            first, last = segment.units[0], segment.units[-1]
            box("psd", first.x - 0.18, row.y - 0.3, last.x + last.width + 0.18, row.y + row.height + 0.3)
        for unit in segment.units:
            draw_unit(unit, segment, row)


# miller capacitors and degeneration resistors

def draw_capacitor(name, x, y, channel):
    device = DEVICES[name]
    width, length = device["w"], device["l"]
    place(pcell("cmim", w=size(width), l=size(length)), x, y)
    plate_top, plate_bottom = device["nets"]

    bottom_x = x + width * 0.25
    box("metal5", bottom_x - 0.5, y - 2.2, bottom_x + 0.5, y - 0.5)
    stack(bottom_x, y - 1.8, "metal2", "metal5")
    add_terminal(channel, plate_bottom, bottom_x, y - 1.8)

    # The kit's PCell insets the top plate by up to 0.55 um on small capacitors, so the
    # stub runs 1.5 um into the plate.
    top_x = x + width * 0.75
    box("topmetal1", top_x - 1.0, y - 3.0, top_x + 1.0, y + 1.5)
    box("metal5", top_x - 0.7, y - 3.2, top_x + 0.7, y - 1.3)
    box("topvia1", top_x - 0.21, y - 2.01, top_x + 0.21, y - 1.59)
    stack(top_x, y - 2.8, "metal2", "metal5")
    add_terminal(channel, plate_top, top_x, y - 2.8)
    return x + width + 1.2


# straight bars in series, because magic counts the whole length of each bend of a
# bent rhigh and a bent piece comes out 2 % long
def resistor_bars(name):
    device = DEVICES[name]
    bars = 2 * math.ceil(device["l"] / 96.0)
    return bars, pcell("rhigh", w=size(device["w"]), l=size(snap(device["l"] / bars)), b=0)


def draw_resistor(name, x, y, flip, channel):
    device = DEVICES[name]
    bars, cell = resistor_bars(name)
    bbox = cell.dbbox()
    heads = [sorted(shapes(cell, "metal1", pya.DTrans(pya.DVector(x - bbox.left + index * bbox.width(), y))),
                    key=lambda head: head.bottom)
             for index in range(bars)]
    for index in range(bars):
        place(cell, x - bbox.left + index * bbox.width(), y)
    for name in ("psd", "nsd", "extblock"):
        extent = shapes(cell, name, pya.DTrans(pya.DVector(x - bbox.left, y)))[0]
        box(name, extent.left, extent.bottom, extent.right + (bars - 1) * bbox.width(), extent.top)
    for index in range(bars - 1):
        end = 1 if index % 2 == 0 else 0
        first, second = heads[index][end], heads[index + 1][end]
        box("metal1", first.left, first.bottom, second.right, first.top)
    ends = device["nets"][:2]
    if flip:
        ends = ends[::-1]
    for net, head in zip(ends, (heads[0][0], heads[-1][0])):
        center = head.center().x
        box("metal1", center - 0.145, head.bottom - 0.3, center + 0.145, head.top)
        via("via1", center, head.bottom - 0.15)
        add_terminal(channel, net, center, head.bottom - 0.15)
    return x + bars * bbox.width()


# rows

def fingers(name):
    return [name] * DEVICES[name]["ng"]


def interleaved(groups, count):
    names = [name for group in groups for name in group]
    preference = sorted(range(count), key=lambda index: (abs(index - (count - 1) / 2), index))
    centers = [[] for index in range(count)]
    sides = [[] for index in range(count)]
    odd = [name for name in names if DEVICES[name]["ng"] % 2]
    odd.sort(key=lambda name: (partner(name) != name, name.endswith("n")))
    for index, name in enumerate(odd):
        centers[preference[index % count]].append(name)

    remaining = [min(DEVICES[name]["ng"] for name in group) // 2 for group in groups]
    units = [len(center) for center in centers]
    while any(remaining):
        for index, group in enumerate(groups):
            if remaining[index]:
                remaining[index] -= 1
                row = min(preference, key=lambda row: units[row])
                sides[row].extend(group)
                units[row] += 2 * len(group)
    return [[(name, False) for name in reversed(side)] + [(name, False) for name in center]
            + [(name, True) for name in side] for side, center in zip(sides, centers)]


# an odd finger count has no common centroid in one full row, so the middle slot is
# left to a dummy and the fewest neighbours of one device are searched for
def pair_order(first, second, limit=200000):
    count = DEVICES[first]["ng"]
    if count % 2 == 0:
        return ([first, second, second, first] * count)[:2 * count]
    slots = [index for index in range(2 * count + 1) if index != count]
    best = None
    for chosen in itertools.islice(itertools.combinations(slots, count), limit):
        if 2 * sum(chosen) != sum(slots):
            continue
        order = [first if index in chosen else second for index in slots]
        runs = sum(left == right for left, right in zip(order, order[1:]))
        if best is None or runs < best[0]:
            best = (runs, order)
    order = best[1]
    return order[:count] + ["dummy:" + first] + order[count:]


# rows about as wide as the two miller capacitors side by side
def rows_needed(names, width=115.0):
    pitch = sum(DEVICES[name]["ng"] * (DEVICES[name]["l"] + 0.68 + PITCH_GAP) for name in names)
    return max(sum(DEVICES[name]["ng"] % 2 for name in names), math.ceil(pitch / width))


def dummy(name):
    return [("dummy:" + name, False)]


def family(groups, edge=()):
    names = [name for group in groups for name in group]
    rows = interleaved(groups, rows_needed(names))
    ends = [(name, False) for name in edge for copy in fingers(name)]
    mates = [(partner(name), True) for name in reversed(edge) for copy in fingers(name)]
    shortest = min(range(len(rows)), key=lambda index: len(rows[index]))
    result = []
    for index, units in enumerate(rows):
        units = dummy(names[0]) + units + dummy(names[0])
        if index == shortest:
            units = ends + units + mates
        result.append(units)
    return result


LOADS = [["XM3p", "XM3n"], ["XMc"], ["XM5p", "XM5n"], ["XM5xp", "XM5xn"]]
SOURCES = [["XM0"], ["XM6p", "XM6n"], ["XM6xp", "XM6xn"], ["XMtsp", "XMtrp", "XMtrn", "XMtsn"]]

ROWS = [Row([Segment("vss", units, "vss")]) for units in family(LOADS, edge=["XMzp", "XMg5p", "XMd5p", "XMidp"])]
ROWS += [Row([Segment("vdd", units, "vdd")]) for units in family(SOURCES, edge=["XMgsp", "XMgup", "XMiup"])]

# the pair's dummies sit wholly on tail, the pair's own well, because a rail on their
# diffusions would forward-bias them into that well
pair = [(name, False) for name in pair_order("XM1p", "XM1n")]
ROWS.append(Row([
    Segment("tsp", [(name, False) for name in fingers("XMsp")], "vdd"),
    Segment("trp", [(name, False) for name in fingers("XMrp")], "vdd"),
    Segment("tail", [(name, False) for name in fingers("XM2p")] + dummy("XM1p") + pair + dummy("XM1p")
            + [(name, True) for name in fingers("XM2n")], "tail"),
    Segment("trn", [(name, True) for name in fingers("XMrn")], "vdd"),
    Segment("tsn", [(name, True) for name in fingers("XMsn")], "vdd"),
]))


# floorplan, from the bottom: nmos rows, pmos rows on vdd, the pair row, capacitors

CAP_ROW = [("XCcp", False), ("XRdp1", False), ("XRdp2", False), ("XRdn2", True), ("XRdn1", True), ("XCcn", False)]
cap_channel = Channel({net for name, flip in CAP_ROW for net in DEVICES[name]["nets"][:2]})

span = max(row.width() for row in ROWS)
for row in ROWS:
    row.place_x((span - row.width()) / 2)

y = 0.0
for row in ROWS:
    y = row.below.place_y(y) + 0.8
    row.y = y + 0.4
    row.strip = row.y + row.height + 1.1
    y = row.strip + 1.4 + 0.8
    y = row.above.place_y(y)
    draw_row(row)

y = cap_channel.place_y(y) + 0.8
resistor_width = sum(resistor_bars(name)[0] * resistor_bars(name)[1].dbbox().width() for name, flip in CAP_ROW[1:-1])
cap_width = sum(DEVICES[name]["w"] + 1.2 for name in ("XCcp", "XCcn"))
x = (span - cap_width - resistor_width - 5 * 2.0) / 2
for name, flip in CAP_ROW:
    if DEVICES[name]["model"] == "cap_cmim":
        x = draw_capacitor(name, x + 0.6, y + 3.6, cap_channel) + 2.0
    else:
        x = draw_resistor(name, x, y + 1.0, flip, cap_channel) + 2.0

vdd_rows = [row for row in ROWS if all(segment.tap == "vdd" and segment.kind == "pmos" for segment in row.segments)]
merged = pya.DBox()
for net, row, well in WELLS:
    if row in vdd_rows:
        merged += well
box("nwell", merged.left, merged.bottom, merged.right, merged.top)


# tracks, stubs and trunks

channels = [channel for row in ROWS for channel in (row.below, row.above)] + [cap_channel]
count = {}
for channel in channels:
    for net in channel.nets:
        count[net] = count.get(net, 0) + 1
trunk_nets = [net for net in count if count[net] > 1]
right_nets = [net for net in ordered(trunk_nets) if net.endswith("n") and net[:-1] + "p" in trunk_nets]
left_nets = [net for net in ordered(trunk_nets) if net not in right_nets]
terminal_xs = [x for channel in channels for net, x, y in channel.terminals]
trunks = {net: min(terminal_xs) - 1.5 - TRUNK_PITCH * index for index, net in enumerate(left_nets)}
trunks.update({net: max(terminal_xs) + 1.5 + TRUNK_PITCH * index for index, net in enumerate(reversed(right_nets))})
reach = {}

for channel in channels:
    for net in channel.nets:
        track = channel.tracks[net]
        xs = [x for name, x, y in channel.terminals if name == net]
        if net in trunks:
            xs.append(trunks[net])
            via("via3", trunks[net], track)
            low, high = reach.get(net, (track, track))
            reach[net] = (min(low, track), max(high, track))
        wire("metal3", min(xs), track, max(xs), track)
        if net in PORTS and net not in trunks:
            top.shapes(layer["metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(min(xs), track))))
    for net, x, y in channel.terminals:
        track = channel.tracks[net]
        wire("metal2", x, min(y, track), x, max(y, track))
        via("via2", x, track)

for net, x in trunks.items():
    low, high = reach[net]
    wire("metal4", x, low, x, high)
    if net in PORTS:
        top.shapes(layer["metal4.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, low))))


# output

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
