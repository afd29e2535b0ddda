import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
LABEL = 25

TRACK = 0.3      # width of every Metal2 track and Metal3 riser
PITCH = 0.6      # track pitch
GAP = 0.5        # Activ gap between units that share no strip
TIE = 0.6        # active edge to tie
WELL_GAP = 2.4   # between wells on different nets, for NW.b1 and NBL.d
XT = 28.0        # ties on vdda and vss run from -XT to XT

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_ota")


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
    square(VIA[level], x, y, 0.19)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        square(level, x, y, 0.4)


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
# name: (type, finger width, length, drain, gate, source), n side only
DEVICES = {
    "MT": ("p", 10, 1, "tsrc", "vbp", "vdda"),
    "MTC": ("p", 10, 0.5, "tail", "vbpc", "tsrc"),
    "M1": ("p", 5, 0.5, "foldn", "vgp", "tail"),
    "M3": ("p", 10, 1, "srcn", "vbp", "vdda"),
    "M5": ("p", 10, 0.5, "outn", "vbpc", "srcn"),
    "M7": ("n", 5, 0.5, "outn", "boostn", "foldn"),
    "M9": ("n", 7, 1.4, "foldn", "vcmfb", "vss"),
    "MB1n": ("p", 10, 1, "btailn", "vbp", "vdda"),
    "MB2n": ("p", 4, 1, "boostn", "foldn", "btailn"),
    "MB3n": ("p", 4, 1, "bmirn", "fref", "btailn"),
    "MB4n": ("n", 5, 2, "boostn", "bmirn", "vss"),
    "MB5n": ("n", 5.5, 2, "bmirn", "bmirn", "vss"),
    "MB8": ("p", 10, 1, "frsrc", "vbp", "vdda"),
    "MB9": ("p", 10, 0.5, "frgate", "vbpc", "frsrc"),
    "MB6": ("n", 5, 0.5, "frgate", "vbnc", "fref"),
    "MB7": ("n", 7, 1.4, "fref", "frgate", "vss"),
}
PAIRS = [("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M11"), ("vgp", "vgn")]
PAIRS += [(stem + "n", stem + "p") for stem in ("fold", "out", "src", "boost", "btail", "bmir")]
PAIRS += [(f"MB{k}n", f"MB{k}p") for k in range(1, 6)]
SWAP = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def swap(name):
    return SWAP.get(name, name)


for name in list(DEVICES):
    if swap(name) != name:
        kind, w, l, *nets = DEVICES[name]
        DEVICES[swap(name)] = (kind, w, l, *map(swap, nets))


# ROWS
# Finger order of the left half, outside in, one unit per finger. A trailing ' puts the
# drain on the left. D is a dummy on the row's rail, D0.5 one of 0.5 um length. The
# right half is the mirror image with n and p exchanged, and the centre unit sits on
# the axis. The boost row is a block on the left, ending at x = end, and its mirror.
ROWS = {
    "tail": dict(kind="p", w=10, l=1, rail="vdda", centre="MB8",
                 left="D MB1n MT MT' MT MT' MT MT'"),
    "tailcas": dict(kind="p", w=10, l=0.5, rail="vdda", centre="MB9",
                    left="D MTC MTC' MTC MTC' MTC MTC'"),
    "pair_a": dict(kind="p", w=5, l=0.5, rail="tail", left="D M1 M1' M2 M2' M1 M1'"),
    "pair_b": dict(kind="p", w=5, l=0.5, rail="tail", left="D M2 M2' M1 M1' M2 M2'"),
    "boost": dict(kind="p", w=4, l=1, rail="btailn", left="D MB2n' MB3n D", end=-10.7),
    "sink_a": dict(kind="n", w=7, l=1.4, rail="vss", centre="MB7", left="D M9 M9' M11 M11' M9 M9' M11"),
    "sink_b": dict(kind="n", w=7, l=1.4, rail="vss", left="D M11 M11' M9 M9' M11 M11' M9 M9'"),
    "ncas": dict(kind="n", w=5, l=0.5, rail="vss", centre="MB6",
                 left="MB5n' MB4n' D M7 M7' M7 M8 M8' M8 M8' M8 M8' M7 M7' M7 M7' M7 M8 M8' M8 M8'"),
    "load": dict(kind="p", w=10, l=1, rail="vdda",
                 left="D0.5 M5 M5' M5 M5' M6 M6' M6 M6' M6 D0.5 D M3 M3' M4 M4' M3 M4' M4 M4' M4"),
}

# Metal2 track slots over the active (drains and sources) and under it (gates).
# Nets on one slot never overlap in x. The n and p tracks of a pair are ordered
# so that both see the same neighbours, which keeps their wiring capacitance equal.
# Under ncas the slot next to the row holds only the short bmir and vbnc tracks, to keep
# boostn away from the foldn track above it.
TRACKS = {
    "tail": {"tsrc": 0, "frsrc": 1, "btailn": 2, "btailp": 2},
    "tailcas": {"tsrc": 0, "tail": 1, "frsrc": 2, "frgate": 3},
    "pair_a": {"foldn": 0, "foldp": 1},
    "pair_b": {"foldp": 0, "foldn": 1},
    "boost": {"boostn": 0, "bmirn": 1},
    "sink_a": {"foldn": 0, "fref": 1, "foldp": 2},
    "sink_b": {"foldp": 0, "foldn": 1},
    "ncas": {"foldn": 0, "outn": 1, "outp": 2, "foldp": 3, "boostn": 4, "boostp": 4, "frgate": 4,
             "bmirn": 5, "bmirp": 5, "fref": 5},
    "load": {"srcn": 0, "outn": 1, "outp": 2, "srcp": 3},
}
GATES = {
    "tail": {"vbp": 0},
    "tailcas": {"vbpc": 0},
    "pair_a": {"vgp": 0, "vgn": 1},
    "pair_b": {"vgn": 0, "vgp": 1},
    "boost": {"foldn": 0, "fref": 1},
    "sink_a": {"vcmfb": 0, "frgate": 1},
    "sink_b": {"vcmfb": 0},
    "ncas": {"bmirn": 0, "bmirp": 0, "vbnc": 0, "boostn": 1, "boostp": 2},
    "load": {"vbp": 0, "vbpc": 1},
}


class Unit:
    def __init__(self, name, kind, w, l, nets, gate):
        self.name, self.kind, self.w, self.l, self.nets, self.gate = name, kind, w, l, nets, gate
        self.x = 0.0

    @classmethod
    def parse(cls, token, row):
        name = token.rstrip("'")
        if name.startswith("D"):
            length = float(name[1:]) if len(name) > 1 else row["l"]
            name, kind, w, l, drain, gate, source = "D", row["kind"], row["w"], length, *[row["rail"]] * 3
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

    def mirrored(self):
        nets = [swap(self.nets[1]), swap(self.nets[0])]
        twin = Unit(swap(self.name), self.kind, self.w, self.l, nets, swap(self.gate))
        twin.x = -(self.x + self.width)
        return twin


def shares(left, right):
    return (left.kind, left.w) == (right.kind, right.w) and left.nets[1] == right.nets[0]


def place_half(units, x_end):
    """Places the units from x_end leftwards, overlapping the strips that they share."""
    edge = x_end
    for index in reversed(range(len(units))):
        unit = units[index]
        unit.x = edge - unit.width
        edge = unit.x + 0.3 if index and shares(units[index - 1], unit) else unit.x - GAP


def build(spec):
    left = [Unit.parse(token, spec) for token in spec["left"].split()]
    centre = [Unit.parse(spec["centre"], spec)] if "centre" in spec else []
    if "end" in spec:
        place_half(left, spec["end"])
    elif centre:
        centre[0].x = -centre[0].width / 2
        place_half(left, centre[0].x - GAP)
    else:
        shared = swap(left[-1].nets[1]) == left[-1].nets[1]
        place_half(left, 0.15 if shared else -GAP / 2)
    return left + centre + [unit.mirrored() for unit in reversed(left)]


placed = {name: build(spec) for name, spec in ROWS.items()}


def height(name):
    """The tallest unit of a row, which sets its tie. MB5n and MB5p stand 0.5 um above the cascodes."""
    return max(unit.w for unit in placed[name])


def slot(table, net):
    return table[net] if net in table else table[swap(net)]


# FLOORPLAN
# Rows from the top down. The boost amplifiers' PMOS sit beside pair_b, on its y.
ORDER = ["tail", "tailcas", "pair_a", "pair_b", "sink_a", "sink_b", "ncas", "load"]
WELLS = {"tail": "top", "tailcas": "top", "pair_a": "tail", "pair_b": "tail", "boost": "boost", "load": "bottom"}

y0 = {}
bottom, previous = 0.0, None
for name in ORDER:
    tie_top = bottom - 0.45
    if name in WELLS and previous in WELLS and WELLS[name] != WELLS[previous]:
        tie_top = min(tie_top, y0[previous] - 0.31 - WELL_GAP - 0.24)
    y0[name] = tie_top - 1.0 - TIE - height(name)
    bottom = y0[name] - 1.0 - PITCH * (len(set(GATES[name].values())) - 1) - 0.2
    previous = name
y0["boost"] = y0["pair_b"]
Y_TOP, Y_BOTTOM = 0.0, bottom


def tie_y(name):
    return y0[name] + height(name) + TIE


def track_y(name, kind, net):
    if kind == "sd":
        return y0[name] + 0.45 + PITCH * slot(TRACKS[name], net)
    if kind == "gate":
        return y0[name] - 1.0 - PITCH * slot(GATES[name], net)
    return tie_y(name) + 0.5


spans = {}


def land(name, kind, net, x):
    side = x < 0 if "end" in ROWS[name] else None
    spans.setdefault((name, kind, net, side), []).append(x)
    return track_y(name, kind, net)


# DEVICES
for name, units in placed.items():
    spec, base = ROWS[name], y0[name]
    rails = (spec["rail"], swap(spec["rail"]))
    for unit in units:
        model = {"p": "pmos", "n": "nmos"}[unit.kind]
        place(device(model, w=f"{unit.w}u", l=f"{unit.l}u", ng="1"), unit.x, base)

        # strips up to the tie or onto their track
        for x, net in unit.strips():
            if net in rails:
                rect(1, x - 0.08, base + unit.w - 0.1, x + 0.08, tie_y(name) + 0.5)
            else:
                y = land(name, "sd", net, x)
                square(1, x, y, 0.29)
                via(1, x, y)

        # gate contact under the finger
        gx = unit.gate_x
        rect(POLY, gx - unit.l / 2, base - 0.62, gx + unit.l / 2, base - 0.1)
        square(CONT, gx, base - 0.47, 0.16)
        if unit.name == "D":
            x = unit.strips()[0 if unit.x + unit.width / 2 < 0 else 1][0]
            rect(1, x - 0.08, base - 0.6, x + 0.08, base)
            rect(1, min(x - 0.08, gx - 0.145), base - 0.6, max(x + 0.08, gx + 0.145), base - 0.34)
        else:
            y = land(name, "gate", unit.gate, gx)
            rect(1, gx - 0.145, y - 0.145, gx + 0.145, base - 0.34)
            via(1, gx, y)


# TIES AND WELLS
def extent(units):
    return min(u.x for u in units), max(u.x + u.width for u in units)


wells = {}
for name in ORDER + ["boost"]:
    spec, units = ROWS[name], placed[name]
    halves = [units[: len(units) // 2], units[len(units) // 2:]] if "end" in spec else [units]
    for group in halves:
        x1, x2 = (-XT, XT) if spec["rail"] in ("vdda", "vss") else extent(group)
        tie = "ntap1" if spec["kind"] == "p" else "ptap1"
        place(device(tie, w=f"{x2 - x1:.2f}u", l="1u"), x1, tie_y(name))
        if spec["kind"] == "p":
            u1, u2 = extent(group)
            rect(PSD, u1 - 0.18, y0[name] - 0.3, u2 + 0.18, y0[name] + height(name) + 0.3)
            well = wells.setdefault((WELLS[name], x1 < 0), [x1, y0[name], x2, tie_y(name) + 1.0])
            well[0], well[2] = min(well[0], x1, u1 - 0.07), max(well[2], x2, u2 + 0.07)
            well[1], well[3] = min(well[1], y0[name]), max(well[3], tie_y(name) + 1.0)
for x1, y1, x2, y2 in wells.values():
    rect(NWELL, x1 - 0.24, y1 - 0.31, x2 + 0.24, y2 + 0.24)


# RISERS
# Metal3 columns that join the rows, given for the n side and mirrored, but for the
# three on the replica's own nets. A stop is a track, a tie or an edge of the cell.
RISERS = [
    ("tsrc", -3.0, [("tail", "sd"), ("tailcas", "sd")]),
    ("tsrc", -6.5, [("tail", "sd"), ("tailcas", "sd")]),
    ("tail", -2.1, [("tailcas", "sd"), ("pair_a", "tie"), ("pair_b", "tie")]),
    ("foldn", -0.6, [("pair_a", "sd"), ("pair_b", "sd"), ("sink_a", "sd"), ("sink_b", "sd"), ("ncas", "sd")]),
    ("vgp", -5.5, [("edge", Y_TOP), ("pair_a", "gate"), ("pair_b", "gate")]),
    ("outn", -1.2, [("ncas", "sd"), ("load", "sd"), ("edge", Y_BOTTOM)]),
    ("btailn", -11.8, [("tail", "sd"), ("boost", "tie")]),
    ("foldn", -17.4, [("boost", "gate"), ("sink_a", "sd")]),
    ("bmirn", -16.3, [("boost", "sd"), ("ncas", "sd"), ("ncas", "gate")]),
    ("boostn", -15.2, [("boost", "sd"), ("ncas", "sd"), ("ncas", "gate")]),
    ("fref", -13.72, [("boost", "gate"), ("sink_a", "sd")]),
    ("vdda", -27.6, [("tail", "tie"), ("tailcas", "tie"), ("load", "tie")]),
    ("vss", -27.0, [("sink_a", "tie"), ("sink_b", "tie"), ("ncas", "tie")]),
    ("vbp", -26.4, [("tail", "gate"), ("load", "gate")]),
    ("vbpc", -25.8, [("tailcas", "gate"), ("load", "gate")]),
    ("vcmfb", -25.2, [("sink_a", "gate"), ("sink_b", "gate")]),
]
RISERS += [(swap(net), -x, stops) for net, x, stops in RISERS]
RISERS += [
    ("frsrc", -1.2, [("tail", "sd"), ("tailcas", "sd")]),
    ("frgate", 0.0, [("tailcas", "sd"), ("ncas", "sd"), ("sink_a", "gate")]),
    ("fref", 1.8, [("sink_a", "sd"), ("ncas", "sd")]),
    ("vbnc", 0.0, [("ncas", "gate"), ("edge", Y_BOTTOM)]),
]

ends = {}
for net, x, stops in RISERS:
    ys = []
    for name, kind in stops:
        if name == "edge":
            y = kind
        elif kind == "tie":
            y = track_y(name, kind, net)
            stack(x, y, 1, 3)
        else:
            y = land(name, kind, net, x)
            via(2, x, y)
        ys.append(y)
    low = min(ys) if Y_BOTTOM in ys else min(ys) - 0.2
    high = max(ys) if Y_TOP in ys else max(ys) + 0.2
    rect(3, x - TRACK / 2, low, x + TRACK / 2, high)
    ends.setdefault(net, (x, low, high))

for (name, kind, net, _), xs in spans.items():
    y = track_y(name, kind, net)
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    if x2 - x1 < 0.6:
        x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
    rect(2, x1, y - TRACK / 2, x2, y + TRACK / 2)


# PORTS
# On the risers, at the cell's edge where they reach it.
for net in ("vdda", "vss", "vbp", "vbpc", "vcmfb", "vgp", "vgn", "outn", "outp", "vbnc"):
    x, low, high = ends[net]
    y = high - 0.3 if high >= Y_TOP else low + 0.3 if low <= Y_BOTTOM else (low + high) / 2
    label(3, net, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_ota.gds")
