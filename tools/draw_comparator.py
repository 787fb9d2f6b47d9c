#!/usr/bin/env python3
"""Comparator layout."""

import os
import sys

# Device sizes: kind, total width (um), length (um), fingers
SIZES = {
    "xclkbn": ("nmos", 1.0, 0.13, 1),
    "xclkbp": ("pmos", 2.0, 0.13, 1),
    "xtail1": ("pmos", 2.0, 0.13, 1),
    "xinp": ("pmos", 12.0, 0.2, 4),
    "xinn": ("pmos", 12.0, 0.2, 4),
    "xrstp": ("nmos", 0.5, 0.13, 1),
    "xrstn": ("nmos", 0.5, 0.13, 1),
    "xswp": ("pmos", 6.0, 0.2, 1),
    "xswn": ("pmos", 6.0, 0.2, 1),
    "xlatpp": ("pmos", 1.0, 0.3, 1),
    "xlatpn": ("pmos", 1.0, 0.3, 1),
    "xlatnp": ("nmos", 2.0, 0.5, 1),
    "xlatnn": ("nmos", 2.0, 0.5, 1),
    "xtail2": ("nmos", 1.0, 0.13, 1),
    "xbufpn": ("nmos", 0.5, 0.13, 1),
    "xbufpp": ("pmos", 0.75, 0.13, 1),
    "xbufnn": ("nmos", 0.5, 0.13, 1),
    "xbufnp": ("pmos", 0.75, 0.13, 1),
    "xsn1": ("nmos", 0.74, 0.13, 1),
    "xsn2": ("nmos", 0.74, 0.13, 1),
    "xsp1": ("pmos", 1.5, 0.13, 1),
    "xsp2": ("pmos", 1.5, 0.13, 1),
    "xrn1": ("nmos", 0.74, 0.13, 1),
    "xrn2": ("nmos", 0.74, 0.13, 1),
    "xrp1": ("pmos", 1.5, 0.13, 1),
    "xrp2": ("pmos", 1.5, 0.13, 1),
}

# Integration capacitors: width, length (um)
CAPS = {
    "xcip": (3.0, 3.0),
    "xcin": (3.0, 3.0),
}

# Input pair units a side, each with fingers/PAIR_UNITS fingers
PAIR_UNITS = 2

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
SCHEMATIC = "circuits/comparator.spice"


# Check the tables against the schematic
def schematic_sizes(path):
    sizes = {}
    inside = False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "comparator":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            values = {key: float(value.rstrip("u")) for key, value in
                      (word.split("=") for word in words if "=" in word)}
            model = next(word for word in words if "=" not in word and word.startswith(("sg13", "cap")))
            sizes[words[0]] = (model, values)
    return sizes


schematic = schematic_sizes(SCHEMATIC)
mismatches = [f"{name}: not in the schematic" for name in list(SIZES) + list(CAPS) if name not in schematic]
for name, (model, values) in schematic.items():
    if model == "cap_cmim":
        drawn = CAPS.get(name)
        wanted = (values["w"], values["l"])
    else:
        drawn = SIZES.get(name)
        wanted = (model.split("_")[-1], values["w"], values["l"], int(values.get("ng", 1)))
    if drawn != wanted:
        mismatches.append(f"{name}: schematic {wanted}, table {drawn}")
if mismatches:
    raise SystemExit("sizes differ from " + SCHEMATIC + ":\n  " + "\n  ".join(mismatches))

# Kit PCells outside the KLayout application
klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [
    os.path.join(klayout_tech, "python"),
    os.path.join(klayout_tech, "python/pycell4klayout-api/source/python"),
]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "m2pin": (10, 2), "m2text": (10, 25),
}

PITCH = 0.6        # routing track pitch
TRACK = 0.3        # Metal2 track and Metal3 column width
DEVICE_GAP = 0.6   # Activ gap between devices in a row
PAIR_GAP = 0.4     # Activ gap between input pair units and dummies

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def dbu(value):
    return int(round(value * 1000))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)),
                                           dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Mirror partners about the vertical axis
PARTNER = {
    "xinp": "xinn", "xrstp": "xrstn", "xcip": "xcin", "xswp": "xswn",
    "xlatpp": "xlatpn", "xlatnp": "xlatnn", "xbufpn": "xbufnn", "xbufpp": "xbufnp",
    "xsn1": "xrn1", "xsn2": "xrn2", "xsp1": "xrp1", "xsp2": "xrp2",
}
SIDE = {"inp": "inn", "dip": "din", "lp": "ln", "lpb": "lnb", "q": "qb", "sp": "rp"}
SIDE.update({value: key for key, value in SIDE.items()})
PARTNER.update({value: key for key, value in PARTNER.items()})

# Rows: instance, source and drain nets in PCell order, gate net
# Left halves list the outer device first, and the right halves are their mirror images.
NMOS_LEFT = [
    ("xsn1", ["vss", "q"], "lpb"),
    ("xsn2", ["q", "vss"], "qb"),
    ("xbufpn", ["vss", "lpb"], "lp"),
    ("xrstp", ["vss", "dip"], "clkb"),
    ("xlatnp", ["lp", "tail2"], "ln"),
]
NMOS_AXIS = ("xtail2", ["tail2", "vss"], "clk")
NMOS_END = ("xclkbn", ["vss", "clkb"], "clk")
PMOS_LEFT = [
    ("xsp1", ["vdd", "sp"], "lpb"),
    ("xsp2", ["sp", "q"], "qb"),
    ("xbufpp", ["vdd", "lpb"], "lp"),
    ("xlatpp", ["vdd", "lp"], "ln"),
    ("xswp", ["lp", "vdd"], "dip"),
]
PMOS_AXIS = ("xtail1", ["vdd", "tail"], "clkb")
PMOS_END = ("xclkbp", ["vdd", "clkb"], "clk")

# Input pair, common centroid, one unit of each side on either half
PAIR_LEFT = [("dummy", ["vdd", "vdd"], "vdd"), ("xinp", None, "inp"), ("xinn", None, "inn")]

# Track of each net in each routing channel, 0 next to the devices
TRACKS = {
    "n_gate": {"lpb": 0, "lnb": 0, "q": 1, "lp": 2, "ln": 3, "qb": 4, "clkb": 5, "clk": 6},
    "n_sd": {"vss": 0, "q": 1, "qb": 1, "lpb": 1, "lnb": 1, "dip": 1, "din": 1,
             "lp": 1, "ln": 1, "tail2": 1, "clkb": 1},
    "p2_gate": {"lpb": 0, "lnb": 0, "dip": 1, "din": 1, "q": 2, "lp": 3, "ln": 4, "qb": 5,
                "clkb": 6, "clk": 7},
    "p2_sd": {"vdd": 0, "sp": 1, "rp": 1, "q": 2, "qb": 2, "lpb": 1, "lnb": 1,
              "lp": 1, "ln": 1, "tail": 1, "clkb": 1},
    "p1_gate": {"vdd": 0, "inp": 1, "inn": 2},
    "p1_sd": {"tail": 0, "vdd": 0, "dip": 1, "din": 2},
}

# Second tracks that copy a net over its whole extent: dip and din each lie
# between two tail tracks, and inp and inn between two vdd tracks.
SHIELDS = {("p1_sd", "tail"): 3, ("p1_gate", "vdd"): 3}

# Metal3 columns: net, device and strip index (or "right" edge), offset, channels joined
# The tail column is moved from its strip onto the axis, midway between the dip
# and din columns.
COLUMNS_LEFT = [
    ("vss", "xsn1", 0, 0.0, ["vss_rail", "n_sd"]),
    ("q", "xsn1", 1, 0.45, ["n_gate", "n_sd", "p2_gate", "p2_sd"]),
    ("lpb", "xbufpn", 1, 0.0, ["n_gate", "n_sd", "p2_gate", "p2_sd"]),
    ("dip", "xrstp", 1, 0.0, ["cap", "n_sd", "p2_gate", "p1_sd"]),
    ("lp", "xlatnp", 0, 0.0, ["n_gate", "n_sd", "p2_gate", "p2_sd"]),
    ("vdd", "dummy", 0, -0.5, ["p2_sd", "p1_gate", "p1_sd", "vdd_rail"]),
]
COLUMNS_SINGLE = [
    ("vss", "xtail2", 1, 0.0, ["vss_rail", "n_sd"]),
    ("tail", "xtail1", 1, -0.26, ["p2_sd", "p1_sd"]),
    ("clkb", "xclkbn", 1, 0.0, ["n_gate", "n_sd", "p2_gate", "p2_sd"]),
    ("clk", "xclkbn", "right", 0.5, ["n_gate", "p2_gate"]),
]

# Labels on Metal2: net, channel, port
LABELS = [
    ("inp", "p1_gate", True), ("inn", "p1_gate", True), ("clk", "n_gate", True),
    ("q", "n_sd", True), ("qb", "n_sd", True), ("vdd", "vdd_rail", True),
    ("vss", "vss_rail", True), ("dip", "p1_sd", False), ("din", "p1_sd", False),
    ("lp", "n_sd", False), ("ln", "n_sd", False),
]

RAIL_MARGIN = 0.9  # rail to the nearest track
CAP_ISLAND = -1.3  # Metal5 landing of each top plate, below the vss rail


def mirrored_row(left):
    return [(PARTNER.get(name, name), [SIDE.get(net, net) for net in strips] if strips else None,
             SIDE.get(gate, gate)) for name, strips, gate in reversed(left)]


# PCells
pcells = {}


def pcell(kind, width, length, fingers):
    key = (kind, round(width, 4), round(length, 4), fingers)
    if key not in pcells:
        print(f"  PCell {kind} w={width:g}u l={length:g}u ng={fingers}")
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        activ = pya.Region(cell.begin_shapes_rec(layer["activ"])).bbox()
        strips = sorted(shape.bbox().center().x for shape in
                        pya.Region(cell.begin_shapes_rec(layer["m1"])).merged().each())
        gates = sorted(shape.bbox().center().x for shape in
                       pya.Region(cell.begin_shapes_rec(layer["poly"])).merged().each())
        pcells[key] = (cell, activ, strips, gates)
    return pcells[key]


def size_of(name):
    if name == "dummy":
        kind, width, length, fingers = SIZES["xinp"]
        return kind, width / fingers, length, 1
    kind, width, length, fingers = SIZES[name]
    if name in ("xinp", "xinn"):
        return kind, width / PAIR_UNITS, length, fingers // PAIR_UNITS
    return kind, width, length, fingers


devices = {}
terminals = []


def place_row(entries, x_start, y, gap, sd_channel, gate_channel):
    x = x_start
    for name, strips, gate, mirrored in entries:
        kind, width, length, fingers = size_of(name)
        cell, activ, cell_strips, cell_gates = pcell(kind, width, length, fingers)
        if mirrored:
            trans = pya.Trans(pya.Trans.M90, dbu(x) + activ.right, dbu(y))
            to_world = lambda value, t=trans: (t.disp.x - value) / 1000
        else:
            trans = pya.Trans(dbu(x) - activ.left, dbu(y))
            to_world = lambda value, t=trans: (t.disp.x + value) / 1000
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        if strips is None:
            drain = "dip" if name == "xinp" else "din"
            strips = ["tail" if index % 2 == 0 else drain for index in range(len(cell_strips))]
        height = width / fingers
        record = {"x0": x, "x1": x + activ.width() / 1000, "y": y, "top": y + height,
                  "strips": [to_world(value) for value in cell_strips],
                  "gates": [to_world(value) for value in cell_gates], "length": length}
        key = name if name not in devices else f"{name}#{sum(k.startswith(name) for k in devices)}"
        devices[key] = record
        for net, sx in zip(strips, record["strips"]):
            terminals.append((sd_channel, net, sx, "sd", record))
        for gx in record["gates"]:
            terminals.append((gate_channel, gate, gx, "gate", record))
        x = record["x1"] + gap
    return x


def row_width(entries, gap):
    total = 0.0
    for name, _, _, _ in entries:
        _, activ, _, _ = pcell(*size_of(name))
        total += activ.width() / 1000 + gap
    return total - gap


def symmetric_row(left, axis):
    entries = [(name, strips, gate, False) for name, strips, gate in left]
    if axis:
        entries.append((*axis, False))
    entries += [(name, strips, gate, True) for name, strips, gate in mirrored_row(left)]
    return entries


# Vertical plan
def track_count(channel):
    return max(list(TRACKS[channel].values())
               + [track for (name, _), track in SHIELDS.items() if name == channel]) + 1


def channel_ys(channel, nearest, direction):
    return [nearest + direction * PITCH * index for index in range(track_count(channel))]


print("Placing devices")
nmos_row = symmetric_row(NMOS_LEFT, NMOS_AXIS)
pmos_row = symmetric_row(PMOS_LEFT, PMOS_AXIS)
pair_row = [(name, strips, gate, False) for name, strips, gate in PAIR_LEFT]
pair_row += [(name, strips, gate, True) for name, strips, gate in reversed(PAIR_LEFT)]

track_y = {}
rail_y = {"vss_rail": 0.0}
n_gates = track_count("n_gate")
n_y = RAIL_MARGIN + PITCH * n_gates
track_y["n_gate"] = channel_ys("n_gate", n_y - PITCH, -1)
n_top = n_y + max(size_of(name)[1] / size_of(name)[3] for name, _, _, _ in nmos_row)
track_y["n_sd"] = channel_ys("n_sd", n_top + PITCH, 1)

p2_gates = track_count("p2_gate")
p2_y = track_y["n_sd"][-1] + 2 * PITCH + PITCH * p2_gates
track_y["p2_gate"] = channel_ys("p2_gate", p2_y - PITCH, -1)
p2_top = p2_y + max(size_of(name)[1] / size_of(name)[3] for name, _, _, _ in pmos_row)
track_y["p2_sd"] = channel_ys("p2_sd", p2_top + PITCH, 1)

p1_gates = track_count("p1_gate")
p1_y = track_y["p2_sd"][-1] + PITCH + PITCH * p1_gates
track_y["p1_gate"] = channel_ys("p1_gate", p1_y - PITCH, -1)
p1_top = p1_y + max(size_of(name)[1] / size_of(name)[3] for name, _, _, _ in pair_row)
track_y["p1_sd"] = channel_ys("p1_sd", p1_top + PITCH, 1)
rail_y["vdd_rail"] = track_y["p1_sd"][-1] + RAIL_MARGIN

# Rows centred on the axis, clock inverter at the right end
for entries, end, y, sd, gate, gap in (
        (nmos_row, NMOS_END, n_y, "n_sd", "n_gate", DEVICE_GAP),
        (pmos_row, PMOS_END, p2_y, "p2_sd", "p2_gate", DEVICE_GAP),
        (pair_row, None, p1_y, "p1_sd", "p1_gate", PAIR_GAP)):
    x_end = place_row(entries, -row_width(entries, gap) / 2, y, gap, sd, gate)
    if end:
        place_row([(*end, False)], x_end, y, gap, sd, gate)

x_right = max(record["x1"] for record in devices.values()) + 1.0
x_left = -x_right


def column_x(device, key, offset, mirrored):
    record = devices[device]
    if key == "right":
        return record["x1"] + offset
    x = record["strips"][key]
    return x - offset if mirrored else x + offset


def mirror_device(name):
    return PARTNER[name] if name in PARTNER else f"{name}#1"


columns = []
for net, device, key, offset, channels in COLUMNS_LEFT:
    columns.append((net, column_x(device, key, offset, False), channels))
    columns.append((SIDE.get(net, net), column_x(mirror_device(device), key, offset, True), channels))
for net, device, key, offset, channels in COLUMNS_SINGLE:
    columns.append((net, column_x(device, key, offset, False), channels))


def net_ys(channel, net):
    ys = [net_y(channel, net)]
    if (channel, net) in SHIELDS:
        ys.append(track_y[channel][SHIELDS[(channel, net)]])
    return ys


def net_y(channel, net):
    if channel in rail_y:
        return rail_y[channel]
    if channel == "cap":
        return CAP_ISLAND
    return track_y[channel][TRACKS[channel][net]]


# Source, drain and gate connections
# A paired net whose track lies nearer the devices than its partner's is given
# strips or gates as long as the partner's, which run on past its own track.
# Both sides then carry the same poly or Metal1 over the well and under the
# other tracks.
def reach(channel, net):
    y = net_y(channel, net)
    partner = SIDE.get(net)
    if partner in TRACKS.get(channel, {}) and TRACKS[channel][partner] > TRACKS[channel][net]:
        return y, net_y(channel, partner)
    return y, y


print("Drawing device connections")
segments = {}
for channel, net, x, kind, record in terminals:
    y, end = reach(channel, net)
    if kind == "sd":
        box("m1", x - 0.08, record["top"] - 0.1, x + 0.08, end)
    else:
        half = record["length"] / 2
        box("poly", x - half, end, x + half, record["y"])
        box("poly", x - max(half, 0.15), y - 0.15, x + max(half, 0.15), y + 0.15)
        square("cont", x, y, 0.16)
    square("m1", x, y, 0.32)
    square("via1", x, y, 0.19)
    segments.setdefault((channel, net), []).append(x)

# Metal3 columns
# A column of a paired net spans its partner's tracks as well, so that both
# columns run equally far beside their neighbours.
def column_extent(net, channels):
    ys = [y for name in {net, SIDE.get(net, net)} for channel in channels for y in net_ys(channel, name)]
    return min(ys) - 0.2, max(ys) + 0.2


print("Drawing columns")
for net, x, channels in columns:
    low, high = column_extent(net, channels)
    box("m3", x - TRACK / 2, low, x + TRACK / 2, high)
    for channel in channels:
        if channel == "cap":
            continue
        for y in net_ys(channel, net):
            square("via2", x, y, 0.19)
            if channel not in rail_y:
                segments.setdefault((channel, net), []).append(x)

for index, (net, x, channels) in enumerate(columns):
    low, high = column_extent(net, channels)
    for other, x_other, channels_other in columns[index + 1:]:
        low_other, high_other = column_extent(other, channels_other)
        if other != net and abs(x - x_other) < 0.6 and low < high_other + 0.2 and low_other < high + 0.2:
            raise SystemExit(f"columns {net} and {other} collide at x={x:.2f}")

# Metal2 tracks
print("Drawing tracks")
# Each track of a paired net is the mirror image of its partner's, so both see the same load.
for (channel, net), xs in list(segments.items()):
    if net in SIDE and channel != "p1_gate":
        xs += [-x for x in segments.get((channel, SIDE[net]), [])]

# The outer units of the pair have inp gates, so inn's track is drawn as long as
# inp's and the dip and din columns cross both.
segments[("p1_gate", "inn")] += segments[("p1_gate", "inp")]

# The clock inverter sits at the right end. Its gate tracks are drawn out to the
# mirror image of that end, so that the dip, din, lp and ln columns on both
# sides cross them equally.
for channel in ("n_gate", "p2_gate"):
    for net in ("clk", "clkb"):
        xs = segments[(channel, net)]
        xs += [-x for x in list(xs)]

spans = {}
for (channel, net), xs in segments.items():
    # The dummies at either end of the pair are tied to vdd apart, each by its own column.
    pieces = [[]]
    for x in sorted(xs):
        if pieces[-1] and net == "vdd" and channel.startswith("p1") and x - pieces[-1][-1] > 2.0:
            pieces.append([])
        pieces[-1].append(x)
    for piece in pieces:
        x0, x1 = min(piece) - 0.2, max(piece) + 0.2
        if x1 - x0 < 0.6:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.3, middle + 0.3
        y = net_y(channel, net)
        for (other_channel, other), ranges in spans.items():
            for other_x0, other_x1 in ranges:
                if other_channel == channel and net_y(channel, other) == y \
                        and x0 < other_x1 + 0.25 and other_x0 < x1 + 0.25:
                    raise SystemExit(f"tracks {net} and {other} collide in {channel} "
                                     f"({x0:.2f}..{x1:.2f} against {other_x0:.2f}..{other_x1:.2f})")
        box("m2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        spans.setdefault((channel, net), []).append((x0, x1))
    if (channel, net) in SHIELDS:
        y = track_y[channel][SHIELDS[(channel, net)]]
        box("m2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

# Supply rails with substrate and well ties
print("Drawing rails and wells")
for rail, y in rail_y.items():
    box("activ", x_left, y - 0.25, x_right, y + 0.25)
    box("m1", x_left, y - 0.2, x_right, y + 0.2)
    box("m2", x_left, y - 0.2, x_right, y + 0.2)
    count = int((x_right - x_left - 0.4) / 0.5)
    for index in range(count + 1):
        square("cont", x_left + 0.2 + 0.08 + index * 0.5, y, 0.16)
    count = int((x_right - x_left - 0.4) / 0.6)
    for index in range(count + 1):
        square("via1", x_left + 0.2 + 0.1 + index * 0.6, y, 0.19)
box("psd", x_left - 0.1, -0.35, x_right + 0.1, 0.35)
box("nwell", x_left - 0.5, track_y["n_sd"][-1] + PITCH, x_right + 0.5, rail_y["vdd_rail"] + 0.8)
box("psd", x_left + 0.5, p2_y - 0.3, x_right - 0.5, p2_top + 0.3)
box("psd", x_left + 0.5, p1_y - 0.3, x_right - 0.5, p1_top + 0.3)


# Integration capacitors
def capacitor(name, x, mirrored):
    width, length = CAPS[name]
    print(f"  PCell cmim w={width:g}u l={length:g}u")
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    mim = pya.Region(cell.begin_shapes_rec(layout.layer(36, 0))).bbox()
    plate = pya.Region(cell.begin_shapes_rec(layer["topmetal1"])).bbox()
    bottom = pya.Region(cell.begin_shapes_rec(layer["m5"])).bbox()
    mim_top = CAP_ISLAND - 0.4 - 0.4 - (bottom.top - mim.top) / 1000
    trans = pya.Trans(dbu(x) - mim.center().x, dbu(mim_top) - mim.top)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    plate = plate.transformed(trans)
    bottom = bottom.transformed(trans)

    # top plate up to the column
    box("topmetal1", x - 0.82, plate.top / 1000 - 0.5, x + 0.82, CAP_ISLAND + 0.82)
    square("m5", x, CAP_ISLAND, 0.8)
    square("topvia1", x, CAP_ISLAND, 0.42)
    square("via4", x, CAP_ISLAND, 0.19)
    square("m4", x, CAP_ISLAND, 0.4)
    square("via3", x, CAP_ISLAND, 0.19)

    # bottom plate to the vss rail on its outer side
    edge = bottom.right / 1000 if mirrored else bottom.left / 1000
    tab = edge - 0.2 if mirrored else edge + 0.2
    box("m5", tab - 0.2, bottom.top / 1000 - 0.1, tab + 0.2, rail_y["vss_rail"] + 0.2)
    square("via4", tab, rail_y["vss_rail"], 0.19)
    square("m4", tab, rail_y["vss_rail"], 0.4)
    square("via3", tab, rail_y["vss_rail"], 0.19)
    square("m3", tab, rail_y["vss_rail"], 0.4)
    square("via2", tab, rail_y["vss_rail"], 0.19)
    for net, x_column, channels in columns:
        if abs(x_column - tab) < 0.7 and "vss_rail" in channels + ["cap"] and net != "vss":
            raise SystemExit(f"capacitor tab of {name} meets column {net}")
    return bottom


print("Drawing capacitors")
dip_x = [x for net, x, channels in columns if net == "dip"][0]
capacitor("xcip", dip_x, False)
capacitor("xcin", -dip_x, True)

# Port and probe labels
print("Labelling")
for net, channel, port in LABELS:
    if channel in rail_y:
        x0, x1 = x_left, x_left + 1.0
    else:
        x0, x1 = spans[(channel, net)][0]
    y = net_y(channel, net)
    text_layer = "m2pin" if port else "m2text"
    if port:
        box("m2pin", x0, y - TRACK / 2, x1, y + TRACK / 2)
    top.shapes(layer[text_layer]).insert(pya.Text(net, dbu((x0 + x1) / 2), dbu(y)))

bbox = top.bbox()
print(f"Cell comparator: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"Wrote {OUT}")
