import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
POLY, CONT, PSD, NWELL, EXTBLOCK = (5, 0), (6, 0), (14, 0), (31, 0), (111, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: ((19, 0), 0.19), 2: ((29, 0), 0.19), 3: ((49, 0), 0.19), 4: ((66, 0), 0.19), 5: ((125, 0), 0.42)}
LABEL = 25

TRACK = 0.3      # width of every Metal2 track and Metal3 riser
PITCH = 0.6      # track and riser pitch
GAP = 0.5        # Activ gap between units that share no strip
TIE = 0.6        # active edge to tie
WELL_GAP = 2.4   # between wells on different nets, for NW.b1 and NBL.d
ROW_GAP = 0.45   # gate track to the next row's tie

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_bias")


def um(value):
    return round(value * 1000)


def rect(layer, x1, y1, x2, y2):
    if isinstance(layer, int):
        layer = METAL[layer]
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y):
    layer, size = VIA[level]
    square(layer, x, y, size)


def stack(x, y, low, high):
    """Vias from metal low to metal high, with a pad on every metal between."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        square(level, x, y, 0.62 if level == 5 and high == 6 else 0.4)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], LABEL)).insert(pya.Text(text, um(x), um(y)))


cells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params).cell_index()
    return cells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell, pya.Trans(um(x), um(y))))


# NETLIST
# name: (type, finger width, length, drain, gate, source)
DEVICES = {
    "M1": ("p", 10, 1, "vbp", "vbp", "vdda"),
    "M2": ("p", 10, 1, "nd", "vbp", "nr"),
    "M8": ("p", 10, 1, "d8", "vbp", "vdda"),
    "M11": ("p", 10, 1, "d11", "vbp", "vdda"),
    "M6": ("p", 10, 0.5, "vbpc", "vbpc", "pc"),
    "M9": ("p", 10, 0.5, "vbnc", "vbpc", "d8"),
    "M12": ("p", 10, 0.5, "vbn", "vbpc", "d11"),
    "M15": ("p", 1, 0.5, "st1", "pwr_enb", "vdda"),
    "M16": ("p", 1, 0.5, "st2", "pwr_enb", "st1"),
    "M17": ("p", 1, 0.5, "vn", "kick", "st2"),
    "M18": ("p", 1, 0.5, "sd", "pwr_enb", "vdda"),
    "M19": ("p", 2, 1, "kick", "vbp", "sd"),
    "M21": ("p", 1, 0.5, "vbp", "pwr_en", "vdda"),
    "M22": ("p", 1, 0.5, "vbpc", "pwr_en", "vdda"),
    "M3": ("n", 5, 4, "m3d", "vn", "ns"),
    "M3b": ("n", 5, 4, "vbp", "vn", "ns"),
    "M4": ("n", 5, 4, "vn", "vn", "ns"),
    "M7": ("n", 5, 4, "vbpc", "vn", "ns"),
    "M5": ("n", 4, 1, "ns", "pwr_en", "vss"),
    "M26": ("n", 5, 0.5, "nd", "pwr_en", "vn"),
    "M10": ("n", 5, 0.5, "vbnc", "vbnc", "nc"),
    "M13": ("n", 5, 0.5, "vbn", "vbnc", "fold"),
    "M28": ("n", 5, 0.5, "vbp", "vbnc", "m3d"),
    "M14": ("n", 7, 1.4, "fold", "vbn", "vss"),
    "M20": ("n", 1, 0.5, "kick", "pwr_enb", "vss"),
    "M23": ("n", 1, 0.5, "vn", "pwr_enb", "ns"),
    "M24": ("n", 1, 0.5, "vbnc", "pwr_enb", "vss"),
    "M25": ("n", 2, 0.5, "vbn", "pwr_enb", "vss"),
}
LOCAL = {"st1", "st2"}  # shared strips only, no track

# ROWS
# Rows from the top down, one unit per finger, LVS merges the units again. A trailing '
# puts the drain on the left, D is a dummy with every terminal on the segment's rail.
# A row holds one or more segments, each with its own tie, and segments in wells on
# different nets stand WELL_GAP apart.
ROWS = {
    # M1 and M2 share one centroid, which holds their 3 to 4 ratio against gradients. Each M2
    # pair has its own well on nr, the M1 units their wells on vdda.
    "core": dict(kind="p", segments=[("vdda", "D M1"), ("nr", "M2 M2'"), ("vdda", "M1"),
                                     ("nr", "M2 M2'"), ("vdda", "M1' D")], wells=True),
    # vbp sources, M8 on the centre of the M11 units so that both centroids coincide
    "source": dict(kind="p", segments=[("vdda", "D M11 M11' M11 M11' M8 M11 M11' M11 M11' D")]),
    # vbpc cascodes, M9 and M6 on the centre of the M12 units as in the row above
    "cascode": dict(kind="p", segments=[("vdda", "D M12 M12' M12 M12' M9 M6' M12 M12' M12 M12' D")]),
    # start-up and power-down devices, in rows of their own between the PMOS and NMOS groups,
    # with C1 beside them
    "startp": dict(kind="p", segments=[("vdda", "M15 M16 M17 M18 M19 M21' M22")]),
    "startn": dict(kind="n", segments=[("vss", "M20' M24 M25 M5 M23")]),
    # vbnc cascodes, M28 and M10 on the centre of the M13 units, M26 beyond the dummy
    "ncascode": dict(kind="n", segments=[("vss", "D M13 M13' M13 M13' M28 M28' M10 M28 M28' M13 M13' M13 M13' D M26")]),
    # replica sink, dummies at both ends so that every unit sees a neighbour
    "sink": dict(kind="n", segments=[("vss", "D M14 M14' M14 M14' M14 M14' M14 M14' D")]),
    # branch mirror, M4 in the middle with the three units it sets (M3, M3b) around it
    "mirror": dict(kind="n", segments=[("vss", "D M3b' M3 M4' M7 M3b D")]),
}
ORDER = list(ROWS)

# Metal2 slots over the active (drains and sources) and under it (gates). Every net of a row
# has its own slot, so that every track can run left to the risers.
TRACKS = {
    "core": {"vbp": 0, "nd": 1},
    "source": {"d11": 0, "d8": 1},
    "cascode": {"d11": 0, "vbn": 1, "d8": 2, "vbnc": 3, "vbpc": 4, "pc": 5},
    "startp": {"vn": 0, "sd": 1, "kick": 2, "vbp": 3, "vbpc": 4},
    "startn": {"kick": 0, "vbnc": 1, "vbn": 2, "ns": 3, "vn": 4},
    "ncascode": {"fold": 0, "vbn": 1, "m3d": 2, "vbp": 3, "nc": 4, "vbnc": 5, "vn": 6, "nd": 7},
    "sink": {"fold": 0},
    "mirror": {"vbp": 0, "m3d": 1, "vn": 2, "vbpc": 3, "ns": 4},
}
GATES = {
    "core": {"vbp": 0},
    "source": {"vbp": 0},
    "cascode": {"vbpc": 0},
    "startp": {"pwr_enb": 0, "kick": 1, "vbp": 2, "pwr_en": 3},
    "startn": {"pwr_enb": 0, "pwr_en": 1},
    "ncascode": {"vbnc": 0, "pwr_en": 1},
    "sink": {"vbn": 0},
    "mirror": {"vn": 0},
}


class Unit:
    def __init__(self, name, kind, w, l, nets, gate):
        self.name, self.kind, self.w, self.l, self.nets, self.gate = name, kind, w, l, nets, gate
        self.x = 0.0

    @classmethod
    def parse(cls, token, kind, rail, neighbour):
        name = token.rstrip("'")
        if name == "D":
            _, w, l, *_ = DEVICES[neighbour]
            drain = gate = source = rail
        else:
            kind, w, l, drain, gate, source = DEVICES[name]
        nets = [drain, source] if token.endswith("'") else [source, drain]
        return cls(name, kind, w, l, nets, gate)

    @property
    def width(self):
        return self.l + 0.68

    @property
    def gate_x(self):
        return self.x + 0.34 + self.l / 2

    def strips(self):
        return [(self.x + 0.15, self.nets[0]), (self.x + self.l + 0.53, self.nets[1])]


def shares(left, right):
    return (left.kind, left.w) == (right.kind, right.w) and left.nets[1] == right.nets[0]


def build(spec):
    """Places every segment from x = 0 rightwards, overlapping the strips that units share."""
    segments, edge = [], 0.0
    for rail, text in spec["segments"]:
        tokens = text.split()
        units = []
        for index, token in enumerate(tokens):
            neighbour = tokens[index + 1 if index == 0 else index - 1].rstrip("'") if token == "D" else None
            unit = Unit.parse(token, spec["kind"], rail, neighbour)
            if units:
                edge = units[-1].x + units[-1].width - 0.3 if shares(units[-1], unit) else units[-1].x + units[-1].width + GAP
            unit.x = edge
            units.append(unit)
        segments.append((rail, units))
        edge = units[-1].x + units[-1].width + (WELL_GAP + 0.62 if spec.get("wells") else GAP)
    return segments


placed = {name: build(spec) for name, spec in ROWS.items()}


def units_of(name):
    return [unit for _, units in placed[name] for unit in units]


def extent(units):
    return min(u.x for u in units), max(u.x + u.width for u in units)


def height(name):
    return max(unit.w for unit in units_of(name))


def sd_top(name):
    """Top of the row's active or of its highest track, whichever is higher."""
    return max(height(name), 0.45 + PITCH * (len(TRACKS[name]) - 1) + 0.3)


# FLOORPLAN
y0 = {}
bottom, previous = 0.0, None
for name in ORDER:
    tie_top = bottom - ROW_GAP
    if previous and (ROWS[name]["kind"] != ROWS[previous]["kind"] or ROWS[name].get("wells") or ROWS[previous].get("wells")):
        tie_top = min(tie_top, y0[previous] - 0.31 - WELL_GAP - 0.24)
    y0[name] = tie_top - 1.0 - TIE - sd_top(name)
    bottom = y0[name] - 1.0 - PITCH * (len(set(GATES[name].values())) - 1) - 0.2
    previous = name


def tie_y(name):
    return y0[name] + sd_top(name) + TIE


def track_y(name, kind, net):
    if kind == "sd":
        return y0[name] + 0.45 + PITCH * TRACKS[name][net]
    if kind == "gate":
        return y0[name] - 1.0 - PITCH * GATES[name][net]
    if ROWS[name].get("wells"):
        return tie_y(name) + (0.2 if net == "vdda" else 0.8)
    return tie_y(name) + 0.5


spans = {}


def land(name, kind, net, x):
    spans.setdefault((name, kind, net), []).append(x)
    return track_y(name, kind, net)


# DEVICES
for name in ORDER:
    base = y0[name]
    for rail, units in placed[name]:
        for unit in units:
            model = {"p": "pmos", "n": "nmos"}[unit.kind]
            place(device(model, w=f"{unit.w}u", l=f"{unit.l}u", ng="1"), unit.x, base)

            # strips up to the tie or onto their track
            for x, net in unit.strips():
                if net == rail:
                    rect(1, x - 0.08, base + unit.w - 0.1, x + 0.08, tie_y(name) + 0.5)
                elif net not in LOCAL:
                    y = land(name, "sd", net, x)
                    if y > base + unit.w - 0.1:
                        rect(1, x - 0.08, base + unit.w - 0.1, x + 0.08, y)
                    square(1, x, y, 0.29)
                    via(1, x, y)

            # gate contact under the finger
            gx = unit.gate_x
            rect(POLY, gx - unit.l / 2, base - 0.62, gx + unit.l / 2, base - 0.1)
            square(CONT, gx, base - 0.47, 0.16)
            if unit.name == "D":
                x = unit.strips()[0 if unit is units[0] else 1][0]
                rect(1, x - 0.08, base - 0.6, x + 0.08, base)
                rect(1, min(x - 0.08, gx - 0.145), base - 0.6, max(x + 0.08, gx + 0.145), base - 0.34)
            else:
                y = land(name, "gate", unit.gate, gx)
                rect(1, gx - 0.145, y - 0.145, gx + 0.145, base - 0.34)
                via(1, gx, y)


# TIES AND WELLS
wells = []
for name in ORDER:
    spec = ROWS[name]
    for rail, units in placed[name]:
        x1, x2 = extent(units)
        tie = "ntap1" if spec["kind"] == "p" else "ptap1"
        place(device(tie, w=f"{x2 - x1:.2f}u", l="1u"), x1, tie_y(name))
        for x in [x1 + 0.45 + 2.0 * k for k in range(int((x2 - x1 - 0.9) / 2.0) + 1)]:
            land(name, "tie", rail, x)
            via(1, x, track_y(name, "tie", rail))
        if spec["kind"] == "p":
            rect(PSD, x1 - 0.18, y0[name] - 0.3, x2 + 0.18, y0[name] + height(name) + 0.3)
            wells.append([x1 - 0.31, y0[name] - 0.31, x2 + 0.31, tie_y(name) + 1.24, spec.get("wells")])

# The three vdda rows share one well, the core row's segments have their own.
shared = [well for well in wells if not well[4]]
for x1, y1, x2, y2, _ in [well for well in wells if well[4]] + [[
        min(w[0] for w in shared), min(w[1] for w in shared), max(w[2] for w in shared), max(w[3] for w in shared), 0]]:
    rect(NWELL, x1, y1, x2, y2)


# RESISTORS
# One row of rppd segments of 0.5 um width at a 1.4 um pitch, R3 (10 segments for 75 um), R1
# (4 for 32 um) in the middle and R2 (10 for 70 um), with a dummy at each end whose heads both
# go to vss. Every segment brings two heads of 70 ohm (the kit's rzspec over w), so the segments
# are shortened until the resistor with its extra heads equals the schematic's single body at
# 260 ohm/sq. R1 drawn at full length read 3 % less bias current.
RES_PITCH = 1.4
HEAD_UM = 70.0 * 0.506 / 260.0  # body length of one head, um


def segment(total_um, count):
    return round((total_um - 2 * (count - 1) * HEAD_UM) / count / 0.005) * 0.005


RESISTORS = [("D", 7.5, 1, "vss", "vss"), ("R3", segment(75, 10), 10, "vdda", "pc"),
             ("R1", segment(32, 4), 4, "vdda", "nr"), ("R2", segment(70, 10), 10, "nc", "vss"),
             ("D", 7.0, 1, "vss", "vss")]
RES_NETS = {"vdda": 0, "nr": 1, "pc": 2, "nc": 3, "vss": 4}
Y_RES = bottom - ROW_GAP - 1.0 - TIE - 0.6 - 8.0 - 0.6 - PITCH * len(RES_NETS)
Y_RES_TIE = Y_RES - 0.61 - TIE - 1.0


def res_track_y(net):
    return Y_RES + 8.43 + 0.6 + PITCH * RES_NETS[net]


res_spans = {}
x = 0.0
for name, length, count, first, last in RESISTORS:
    cell = device("rppd", w="0.5u", l=f"{length:.3f}u", b="0")
    heads = []
    for index in range(count):
        place(cell, x, Y_RES)
        rect(EXTBLOCK, x - 0.2, Y_RES, x + 0.7, Y_RES + length)
        heads.append((x + 0.25, Y_RES - 0.28, Y_RES + length + 0.28))
        x += RES_PITCH

    # series links, alternately at the bottom and the top
    for index in range(count - 1):
        xa, xb = heads[index][0], heads[index + 1][0]
        y = heads[index][1] if index % 2 == 0 else min(heads[index][2], heads[index + 1][2])
        rect(1, xa - 0.23, y - 0.15, xb + 0.23, y + 0.15)

    # terminals at the top heads, or top and bottom for a dummy
    ends = [(heads[0][0], heads[0][2], first), (heads[-1][0], heads[-1][2], last)]
    if name == "D":
        ends = ends[:1]
        xh, y_low, _ = heads[0]
        rect(1, xh - 0.23, Y_RES_TIE + 0.5, xh + 0.23, y_low + 0.15)
    for xh, y_head, net in ends:
        y = res_track_y(net)
        rect(1, xh - 0.145, y_head - 0.15, xh + 0.145, y + 0.145)
        via(1, xh, y)
        res_spans.setdefault(net, []).append(xh)

# substrate tie under the resistor row
place(device("ptap1", w=f"{x - RES_PITCH + 0.5:.2f}u", l="1u"), 0.0, Y_RES_TIE)
res_tie = [0.45 + 2.0 * k for k in range(int((x - RES_PITCH - 0.4) / 2.0) + 1)]
for xt in res_tie:
    via(1, xt, Y_RES_TIE + 0.5)


# KICK CAPACITOR
# C1 sits right of the start-up rows, centred on the kick track of startp. Its Metal5 bottom
# plate goes down to the vss tie track of startn, and its top plate reaches kick through a
# TopVia1 island beside the plate.
CAP = 6.0
X_CAP = extent(units_of("startp"))[1] + 3.0
y_kick = track_y("startp", "sd", "kick")
Y_CAP = y_kick - CAP / 2
place(device("cmim", w=f"{CAP}u", l=f"{CAP}u"), X_CAP, Y_CAP)
x_plate = X_CAP + 0.5
y_vss = track_y("startn", "tie", "vss")
land("startn", "tie", "vss", x_plate)
stack(x_plate, y_vss, 2, 5)
rect(5, x_plate - 0.31, y_vss - 0.31, X_CAP + 1.0, Y_CAP)

x_island = X_CAP + CAP + 2.0
land("startp", "sd", "kick", x_island)
stack(x_island, y_kick, 2, 6)
rect(6, X_CAP + CAP - 1.2, y_kick - 0.82, x_island + 0.82, y_kick + 0.82)


# RISERS
# Metal3 columns left of the rows, one per net, in this order from the rows outwards.
NETS = ["vbp", "vbpc", "vbnc", "vbn", "vn", "ns", "m3d", "fold", "d8", "d11", "nd", "kick",
        "pc", "nc", "nr", "pwr_en", "pwr_enb", "vdda", "vss"]
X_RISER = {net: -1.2 - PITCH * index for index, net in enumerate(NETS)}

stops = {}
for (name, kind, net), xs in spans.items():
    y = track_y(name, kind, net)
    if net in X_RISER:
        xs.append(X_RISER[net])
        via(2, X_RISER[net], y)
        stops.setdefault(net, []).append(y)
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    if x2 - x1 < 0.6:
        x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
    rect(2, x1, y - TRACK / 2, x2, y + TRACK / 2)

for net, xs in res_spans.items():
    y = res_track_y(net)
    via(2, X_RISER[net], y)
    stops.setdefault(net, []).append(y)
    rect(2, X_RISER[net] - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
y = Y_RES_TIE + 0.5
via(2, X_RISER["vss"], y)
stops["vss"].append(y)
rect(2, X_RISER["vss"] - 0.15, y - TRACK / 2, max(res_tie) + 0.15, y + TRACK / 2)

for net, ys in stops.items():
    x = X_RISER[net]
    rect(3, x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)


# PORTS
for net in ("vdda", "vss", "pwr_en", "pwr_enb", "vbp", "vbpc", "vbnc", "vbn"):
    label(3, net, X_RISER[net], max(stops[net]))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_bias.gds")
