import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
POLY, CONT, PSD, NWELL, EXTBLOCK = (5, 0), (6, 0), (14, 0), (31, 0), (111, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
CUT = {1: (19, 0.19), 2: (29, 0.19), 3: (49, 0.19), 4: (66, 0.19), 5: (125, 0.42)}
LABEL = 25

TRACK = 0.22     # Metal2 track width
RISER = 0.2      # Metal3 riser width
PITCH = 0.5      # track pitch
GAP = 0.35       # between columns
FINGER = 0.51    # finger pitch of the kit's MOS PCells

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_phase")


def um(value):
    return 5 * round(value * 200)  # the kit's 5 nm grid


def rect(layer, x1, y1, x2, y2):
    if isinstance(layer, int):
        layer = (METAL[layer], 0)
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y):
    layer, size = CUT[level]
    square((layer, 0), x, y, size)


def stack(x, y, low, high):
    """Vias from metal low to metal high (6 is TopMetal1), with a pad on each metal."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low, high + 1):
        square(level, x, y, {1: 0.29, 6: 1.64}.get(level, 0.62 if level == 5 and high == 6 else 0.4))


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level], LABEL)).insert(pya.Text(text, um(x), um(y)))


cells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params).cell_index()
    return cells[key]


def place(cell, x, y, code=pya.Trans.R0):
    top.insert(pya.CellInstArray(cell, pya.Trans(code, um(x), um(y))))


# NETLIST
# name: (type, total width, fingers, drain, gate, source), as in the schematic
DEVICES = {
    "MN1": ("n", 0.5, 1, "p1_off", "phi1", "vss"),
    "MN2": ("n", 0.5, 1, "p1_off", "pre", "vss"),
    "MP3": ("p", 2, 1, "p1_off_stack1", "phi1", "vddd"),
    "MP4": ("p", 2, 1, "p1_off", "pre", "p1_off_stack1"),
    "MN5": ("n", 0.5, 1, "p1_set", "p1_off", "vss"),
    "MN6": ("n", 0.5, 1, "p1_set", "p2", "vss"),
    "MP7": ("p", 2, 1, "p1_set_stack1", "p1_off", "vddd"),
    "MP8": ("p", 2, 1, "p1_set", "p2", "p1_set_stack1"),
    "MN9": ("n", 1, 1, "p1_set_inverted", "p1_set", "vss"),
    "MP10": ("p", 2, 1, "p1_set_inverted", "p1_set", "vddd"),
    "MN11": ("n", 1, 1, "p1_set_passed", "vddd", "p1_set"),
    "MP12": ("p", 2, 1, "p1_set_passed", "vss", "p1_set"),
    "MN13": ("n", 0.3, 1, "p1_set_passed", "p1_set_inverted", "vss"),
    "MP14": ("p", 0.6, 1, "p1_set_passed", "p1_set_inverted", "vddd"),
    "MN15": ("n", 0.3, 1, "p1_set_inverted", "p1_set_passed", "vss"),
    "MP16": ("p", 0.6, 1, "p1_set_inverted", "p1_set_passed", "vddd"),
    "MN17": ("n", 4, 2, "p1", "p1_set_inverted", "vss"),
    "MP18": ("p", 8, 4, "p1", "p1_set_inverted", "vddd"),
    "MN19": ("n", 4, 2, "p1b", "p1_set_passed", "vss"),
    "MP20": ("p", 8, 4, "p1b", "p1_set_passed", "vddd"),
    "MN21": ("n", 2, 1, "p1_drop", "p1_set", "vss"),
    "MP22": ("p", 3, 1, "p1_drop", "p1_set", "vddd"),
    "MN23": ("n", 0.5, 1, "p1_late", "p1_ramp", "vss"),
    "MP24": ("p", 1, 1, "p1_late", "p1_ramp", "vddd"),
    "MN25": ("n", 0.5, 1, "p1d_set_b", "p1_set", "vss"),
    "MN26": ("n", 0.5, 1, "p1d_set_b", "p1_late", "vss"),
    "MP27": ("p", 2, 1, "p1d_set_b_stack1", "p1_set", "vddd"),
    "MP28": ("p", 2, 1, "p1d_set_b", "p1_late", "p1d_set_b_stack1"),
    "MN29": ("n", 1, 1, "p1d_set_b_inverted", "p1d_set_b", "vss"),
    "MP30": ("p", 2, 1, "p1d_set_b_inverted", "p1d_set_b", "vddd"),
    "MN31": ("n", 1, 1, "p1d_set_b_passed", "vddd", "p1d_set_b"),
    "MP32": ("p", 2, 1, "p1d_set_b_passed", "vss", "p1d_set_b"),
    "MN33": ("n", 0.3, 1, "p1d_set_b_passed", "p1d_set_b_inverted", "vss"),
    "MP34": ("p", 0.6, 1, "p1d_set_b_passed", "p1d_set_b_inverted", "vddd"),
    "MN35": ("n", 0.3, 1, "p1d_set_b_inverted", "p1d_set_b_passed", "vss"),
    "MP36": ("p", 0.6, 1, "p1d_set_b_inverted", "p1d_set_b_passed", "vddd"),
    "MN37": ("n", 4, 2, "p1db", "p1d_set_b_inverted", "vss"),
    "MP38": ("p", 8, 4, "p1db", "p1d_set_b_inverted", "vddd"),
    "MN39": ("n", 4, 2, "p1d", "p1d_set_b_passed", "vss"),
    "MP40": ("p", 8, 4, "p1d", "p1d_set_b_passed", "vddd"),
    "MN41": ("n", 0.5, 1, "phi2_b", "phi2", "vss"),
    "MP42": ("p", 1, 1, "phi2_b", "phi2", "vddd"),
    "MN43": ("n", 0.5, 1, "p2_set", "phi2_b", "vss"),
    "MN44": ("n", 0.5, 1, "p2_set", "pre", "vss"),
    "MN45": ("n", 0.5, 1, "p2_set", "p1d", "vss"),
    "MP46": ("p", 3, 1, "p2_set_stack1", "phi2_b", "vddd"),
    "MP47": ("p", 3, 1, "p2_set_stack2", "pre", "p2_set_stack1"),
    "MP48": ("p", 3, 1, "p2_set", "p1d", "p2_set_stack2"),
    "MN49": ("n", 1, 1, "p2_set_inverted", "p2_set", "vss"),
    "MP50": ("p", 2, 1, "p2_set_inverted", "p2_set", "vddd"),
    "MN51": ("n", 1, 1, "p2_set_passed", "vddd", "p2_set"),
    "MP52": ("p", 2, 1, "p2_set_passed", "vss", "p2_set"),
    "MN53": ("n", 0.3, 1, "p2_set_passed", "p2_set_inverted", "vss"),
    "MP54": ("p", 0.6, 1, "p2_set_passed", "p2_set_inverted", "vddd"),
    "MN55": ("n", 0.3, 1, "p2_set_inverted", "p2_set_passed", "vss"),
    "MP56": ("p", 0.6, 1, "p2_set_inverted", "p2_set_passed", "vddd"),
    "MN57": ("n", 6, 3, "p2", "p2_set_inverted", "vss"),
    "MP58": ("p", 12, 6, "p2", "p2_set_inverted", "vddd"),
    "MN59": ("n", 6, 3, "p2b", "p2_set_passed", "vss"),
    "MP60": ("p", 12, 6, "p2b", "p2_set_passed", "vddd"),
    "MN61": ("n", 0.5, 1, "g4_b", "g4", "vss"),
    "MP62": ("p", 1, 1, "g4_b", "g4", "vddd"),
    "MN63": ("n", 1, 1, "p2f_set_b", "p2_set", "p2f_set_b_stack1"),
    "MN64": ("n", 1, 1, "p2f_set_b_stack1", "g4_b", "vss"),
    "MP65": ("p", 2, 1, "p2f_set_b", "p2_set", "vddd"),
    "MP66": ("p", 1, 1, "p2f_set_b", "g4_b", "vddd"),
    "MN67": ("n", 1, 1, "p2s_set_b", "p2_set", "p2s_set_b_stack1"),
    "MN68": ("n", 1, 1, "p2s_set_b_stack1", "g4", "vss"),
    "MP69": ("p", 2, 1, "p2s_set_b", "p2_set", "vddd"),
    "MP70": ("p", 1, 1, "p2s_set_b", "g4", "vddd"),
    "MN71": ("n", 1, 1, "p2f_set_b_inverted", "p2f_set_b", "vss"),
    "MP72": ("p", 2, 1, "p2f_set_b_inverted", "p2f_set_b", "vddd"),
    "MN73": ("n", 1, 1, "p2f_set_b_passed", "vddd", "p2f_set_b"),
    "MP74": ("p", 2, 1, "p2f_set_b_passed", "vss", "p2f_set_b"),
    "MN75": ("n", 0.3, 1, "p2f_set_b_passed", "p2f_set_b_inverted", "vss"),
    "MP76": ("p", 0.6, 1, "p2f_set_b_passed", "p2f_set_b_inverted", "vddd"),
    "MN77": ("n", 0.3, 1, "p2f_set_b_inverted", "p2f_set_b_passed", "vss"),
    "MP78": ("p", 0.6, 1, "p2f_set_b_inverted", "p2f_set_b_passed", "vddd"),
    "MN79": ("n", 2, 1, "p2fb", "p2f_set_b_inverted", "vss"),
    "MP80": ("p", 4, 2, "p2fb", "p2f_set_b_inverted", "vddd"),
    "MN81": ("n", 2, 1, "p2f", "p2f_set_b_passed", "vss"),
    "MP82": ("p", 4, 2, "p2f", "p2f_set_b_passed", "vddd"),
    "MN83": ("n", 1, 1, "p2s_set_b_inverted", "p2s_set_b", "vss"),
    "MP84": ("p", 2, 1, "p2s_set_b_inverted", "p2s_set_b", "vddd"),
    "MN85": ("n", 1, 1, "p2s_set_b_passed", "vddd", "p2s_set_b"),
    "MP86": ("p", 2, 1, "p2s_set_b_passed", "vss", "p2s_set_b"),
    "MN87": ("n", 0.3, 1, "p2s_set_b_passed", "p2s_set_b_inverted", "vss"),
    "MP88": ("p", 0.6, 1, "p2s_set_b_passed", "p2s_set_b_inverted", "vddd"),
    "MN89": ("n", 0.3, 1, "p2s_set_b_inverted", "p2s_set_b_passed", "vss"),
    "MP90": ("p", 0.6, 1, "p2s_set_b_inverted", "p2s_set_b_passed", "vddd"),
    "MN91": ("n", 2, 1, "p2sb", "p2s_set_b_inverted", "vss"),
    "MP92": ("p", 4, 2, "p2sb", "p2s_set_b_inverted", "vddd"),
    "MN93": ("n", 2, 1, "p2s", "p2s_set_b_passed", "vss"),
    "MP94": ("p", 4, 2, "p2s", "p2s_set_b_passed", "vddd"),
}

# ROWS
# Columns from left to right, NMOS/PMOS on one gate. Each phase driver stands beside the driver
# of its complement, fed from the two branches of one pair stage, so that the two edges see the
# same wiring. The p1d path starts at the delay on the left of row 0.
ROWS = [
    "MN23/MP24 MN26/MP28 MN25/MP27 MN29/MP30 MN31/MP32 MN33/MP34 MN35/MP36 MN37/MP38 MN39/MP40"
    " MN1/MP3 MN2/MP4 MN5/MP7 MN6/MP8 MN9/MP10 MN11/MP12 MN13/MP14 MN15/MP16 MN17/MP18 MN19/MP20"
    " MN21/MP22",
    "MN41/MP42 MN43/MP46 MN44/MP47 MN45/MP48 MN49/MP50 MN51/MP52 MN53/MP54 MN55/MP56 MN57/MP58"
    " MN59/MP60 MN61/MP62 MN63/MP65 MN64/MP66 MN71/MP72 MN73/MP74 MN75/MP76 MN77/MP78 MN79/MP80"
    " MN81/MP82 MN67/MP69 MN68/MP70 MN83/MP84 MN85/MP86 MN87/MP88 MN89/MP90 MN91/MP92 MN93/MP94",
]
X_START = [11.6, 0.6]


def fingers(name):
    return DEVICES[name][2]


def span(name):
    return 0.3 + FINGER * fingers(name)


columns = []
for row, text in enumerate(ROWS):
    x = X_START[row]
    for pair in text.split():
        nmos, pmos = pair.split("/")
        columns.append((row, x, nmos, pmos))
        x += max(span(nmos), span(pmos)) + GAP


def terminals(row):
    """(zone, net, x) of every strip and finger of a row, rails left out."""
    for r, x, nmos, pmos in columns:
        if r != row:
            continue
        for name, zone, rail in ((nmos, "low", "vss"), (pmos, "high", "vddd")):
            kind, w, ng, drain, gate, source = DEVICES[name]
            for index in range(ng + 1):
                net = drain if index % 2 else source
                if net != rail:
                    yield zone, net, x + 0.15 + FINGER * index
            for index in range(ng):
                yield "gate", gate, x + 0.405 + FINGER * index


# WIRING
# Metal2 slots of each row, from the bottom: under the NMOS row (low), between the rows for the
# gates (gate) and over the PMOS row (high). Nets on one slot never overlap in x. In the gate
# slots vddd lies lowest and vss highest, so that the pass gates' split poly never crosses.
SLOTS = [
    {
        "low": {"p1_late": 0, "p1d_set_b": 0, "p1db": 0, "p1d": 0, "p1_off": 0, "p1_set": 0, "p1": 0,
                "p1b": 0, "p1_drop": 0, "p1d_set_b_inverted": 1, "p1_set_inverted": 1,
                "p1d_set_b_passed": 2, "p1_set_passed": 2},
        "gate": {"vddd": 0, "p1_ramp": 0, "p1_late": 0, "p1_set": 1, "p2": 2, "p1d_set_b": 3,
                 "p1d_set_b_inverted": 3, "phi1": 3, "p1_off": 3, "p1_set_inverted": 3,
                 "p1d_set_b_passed": 4, "pre": 4, "p1_set_passed": 4, "vss": 5},
        "high": {"p1_late": 0, "p1d_set_b": 0, "p1db": 0, "p1d": 0, "p1_off_stack1": 0,
                 "p1_set_stack1": 0, "p1_set_inverted": 0, "p1": 0, "p1b": 0, "p1_drop": 0,
                 "p1d_set_b_stack1": 1, "p1d_set_b_inverted": 1, "p1_off": 1, "p1_set": 1,
                 "p1d_set_b_passed": 2, "p1_set_passed": 2},
    },
    {
        "low": {"phi2_b": 0, "p2_set": 0, "p2": 0, "p2b": 0, "g4_b": 0, "p2f_set_b": 0, "p2fb": 0,
                "p2f": 0, "p2s_set_b": 0, "p2sb": 0, "p2s": 0, "p2_set_inverted": 1,
                "p2f_set_b_stack1": 1, "p2f_set_b_inverted": 1, "p2s_set_b_stack1": 1,
                "p2s_set_b_inverted": 1, "p2_set_passed": 2, "p2f_set_b_passed": 2,
                "p2s_set_b_passed": 2},
        "gate": {"vddd": 0, "phi2_b": 0, "p2s_set_b_inverted": 0, "phi2": 1, "pre": 1, "p2s_set_b": 1,
                 "p2s_set_b_passed": 1, "p1d": 2, "p2_set": 3, "p2_set_inverted": 4, "g4_b": 4,
                 "p2f_set_b": 4, "p2f_set_b_inverted": 4, "p2_set_passed": 5, "p2f_set_b_passed": 5,
                 "g4": 6, "vss": 7},
        "high": {"phi2_b": 0, "p2_set_stack1": 0, "p2_set": 0, "p2": 0, "p2b": 0, "g4_b": 0,
                 "p2f_set_b": 0, "p2fb": 0, "p2f": 0, "p2s_set_b": 0, "p2sb": 0, "p2s": 0,
                 "p2_set_stack2": 1, "p2_set_inverted": 1, "p2f_set_b_inverted": 1,
                 "p2s_set_b_inverted": 1, "p2_set_passed": 2, "p2f_set_b_passed": 2,
                 "p2s_set_b_passed": 2},
    },
]

# Metal3 risers: net, x and the rows whose slots and rails they join
RISERS = [
    ("p1_ramp", 10.8, (0,)),
    ("p1_late", 12.7, (0,)),
    ("p1d_set_b", 14.0, (0,)),
    ("p1d_set_b_passed", 17.4, (0,)),
    ("p1d_set_b_inverted", 18.3, (0,)),
    ("p1db", 20.9, (0,)),
    ("p1d", 23.6, (0, 1)),
    ("vss", 24.8, (0, 1)),
    ("vddd", 25.6, (0, 1)),
    ("p1_off", 26.4, (0,)),
    ("pre", 27.0, (0, 1)),
    ("p1_set", 30.0, (0,)),
    ("p1_set_inverted", 32.0, (0,)),
    ("p1_set_passed", 33.2, (0,)),
    ("p1", 35.5, (0,)),
    ("p1b", 38.2, (0,)),
    ("p1_drop", 48.48, (0,)),
    ("p2", 12.1, (0, 1)),
    ("phi2_b", 1.7, (1,)),
    ("p2_set", 6.1, (1,)),
    ("p2_set_passed", 7.6, (1,)),
    ("p2_set_inverted", 8.6, (1,)),
    ("p2b", 14.8, (1,)),
    ("g4_b", 18.4, (1,)),
    ("p2f_set_b", 21.0, (1,)),
    ("p2f_set_b_passed", 23.0, (1,)),
    ("p2f_set_b_inverted", 24.2, (1,)),
    ("p2fb", 26.4, (1,)),
    ("p2f", 28.2, (1,)),
    ("p2s_set_b", 30.9, (1,)),
    ("p2s_set_b_passed", 33.5, (1,)),
    ("p2s_set_b_inverted", 34.5, (1,)),
    ("p2sb", 36.9, (1,)),
    ("p2s", 38.6, (1,)),
]


# FLOORPLAN
# R1 runs along the bottom under row 0, C1 sits at the left end of row 0 and row 1 stands on row 0.
WIDTH = 49.1
R_X, R_Y = 0.6, 0.9            # R1 turned to run along x, body from R_Y - 0.5 to R_Y
R_LENGTH = 36.5
R_PAD_Y = R_Y - 0.25
C_X = 0.6                      # C1's Metal5 starts at C_X - 0.6
ISLAND_X = 10.8                # TopVia1 island of the C1 top plate, on the p1_ramp riser

levels = []
base = 1.7
for row in range(2):
    count = {zone: max(SLOTS[row][zone].values()) + 1 for zone in ("low", "gate", "high")}
    nmos_top = base + 1.2 + PITCH * (count["low"] - 1) + 0.5 + 2.0
    pmos_bottom = nmos_top + 0.6 + PITCH * (count["gate"] - 1) + 0.6
    tap = pmos_bottom + 3.0 + 0.5 + PITCH * (count["high"] - 1) + 0.6
    levels.append(dict(base=base, low=base + 1.2, nmos=nmos_top, gate=nmos_top + 0.6,
                       pmos=pmos_bottom, high=pmos_bottom + 3.5, tap=tap))
    base = tap + 1.0 + 0.24 + 0.7
HEIGHT = base - 0.7


def slot_y(row, zone, net):
    return levels[row][zone] + PITCH * SLOTS[row][zone][net]


def row_extent(row):
    xs = [(x, x + max(span(n), span(p))) for r, x, n, p in columns if r == row]
    return xs[0][0], xs[-1][1]


spans = {}


def land(row, zone, net, x):
    spans.setdefault((row, zone, net), []).append(x)
    return slot_y(row, zone, net)


# DEVICES
for row, x, nmos, pmos in columns:
    level = levels[row]
    for name, kind in ((nmos, "nmos"), (pmos, "pmos")):
        _, w, ng, drain, gate, source = DEVICES[name]
        finger = w / ng
        y = level["nmos"] - finger if kind == "nmos" else level["pmos"]
        place(device(kind, w=f"{w}u", l="0.13u", ng=str(ng)), x, y)

        # strips to the rail or onto their slot
        rail, zone = ("vss", "low") if kind == "nmos" else ("vddd", "high")
        edge = y + 0.05 if kind == "nmos" else y + finger - 0.05
        for index in range(ng + 1):
            sx = x + 0.15 + FINGER * index
            net = drain if index % 2 else source
            if net == rail:
                end = level["base"] + 0.3 if kind == "nmos" else level["tap"] + 0.5
            else:
                end = land(row, zone, net, sx)
                square(1, sx, end, 0.29)
                via(1, sx, end)
            rect(1, sx - 0.08, end, sx + 0.08, edge)

    # gates, joined in poly where both devices share one
    n_gate, p_gate = DEVICES[nmos][4], DEVICES[pmos][4]
    n_count, p_count = fingers(nmos), fingers(pmos)
    if n_gate == p_gate:
        pads = [(n_gate, range(max(n_count, p_count)))]
    else:
        pads = [(n_gate, range(n_count)), (p_gate, range(p_count))]
    for net, indices in pads:
        y = land(row, "gate", net, x + 0.405)
        split = n_gate != p_gate
        for index in indices:
            gx = x + 0.405 + FINGER * index
            low = level["nmos"] + 0.1 if index < n_count and (not split or net == n_gate) else y - 0.15
            high = level["pmos"] - 0.1 if index < p_count and (not split or net == p_gate) else y + 0.15
            rect(POLY, gx - 0.065, low, gx + 0.065, high)
            square(CONT, gx, y, 0.16)
            square(1, gx, y, 0.31)
            via(1, gx, y)
            spans[(row, "gate", net)].append(gx)
        first, last = x + 0.405, x + 0.405 + FINGER * (len(indices) - 1)
        rect(POLY, first - 0.15, y - 0.15, last + 0.15, y + 0.15)


# TIES AND WELLS
# The PMOS row gets one pSD and one well across it, since the devices' own would leave slots
# between fingers of different widths.
for row in range(2):
    level = levels[row]
    x1, x2 = row_extent(row)
    tie_x1, tie_x2 = (0.0, WIDTH) if row == 0 else (x1 - 0.6, x2 + 0.6)
    place(device("ptap1", w=f"{tie_x2 - tie_x1:.2f}u", l="0.6u"), tie_x1, level["base"])
    rect(1, tie_x1 + 0.05, level["base"] + 0.08, tie_x2 - 0.05, level["base"] + 0.52)
    place(device("ntap1", w=f"{x2 - x1 + 1.2:.2f}u", l="1u"), x1 - 0.6, level["tap"])  # 1 um keeps nBuLay legal (NBL.a)
    rect(PSD, x1 - 0.18, level["pmos"] - 0.3, x2 + 0.18, level["pmos"] + 3.3)
    rect(NWELL, x1 - 0.9, level["pmos"] - 0.31, x2 + 0.9, level["tap"] + 1.24)


# DELAY
# R1 and C1 keep the schematic's values: 0.5 um wide with no bend, and 8.1 by 8.1 um.
place(device("rppd", w="0.5u", l=f"{R_LENGTH}u", b="0"), R_X, R_Y, pya.Trans.R270)
rect(EXTBLOCK, R_X - 0.61, R_Y - 0.7, R_X + R_LENGTH + 0.61, R_Y + 0.2)  # Magic drops the PCell's own
c_y = levels[0]["base"] + 0.6
place(device("cmim", w="8.1u", l="8.1u"), C_X, c_y)
island_y = c_y + 4.05

# p1_ramp: R1's left end, along Metal2 to the riser, and the top plate through its island
stack(R_X - 0.28, R_PAD_Y, 1, 2)
rect(2, R_X - 0.28 - 0.2, R_PAD_Y - 0.2, ISLAND_X + 0.2, R_PAD_Y + 0.2)
via(2, ISLAND_X, R_PAD_Y)
stack(ISLAND_X, island_y, 3, 6)
rect(6, C_X + 6.8, island_y - 0.82, ISLAND_X + 0.82, island_y + 0.82)

# p1_drop at R1's right end, along Metal3 to its riser
stack(R_X + R_LENGTH + 0.28, R_PAD_Y, 1, 3)
rect(3, R_X + R_LENGTH + 0.08, R_PAD_Y - 0.2, 48.68, R_PAD_Y + 0.2)

# C1 bottom plate to the row 0 tie, below the MIM
for x in (2.0, 4.65, 7.3):
    stack(x, levels[0]["base"] + 0.3, 1, 5)


# RISERS
extra = {"p1_ramp": [R_PAD_Y, island_y], "p1_drop": [R_PAD_Y]}
reach = []
for net, x, rows in RISERS:
    ys = list(extra.get(net, []))
    for row in rows:
        for zone in ("low", "gate", "high"):
            if net in SLOTS[row][zone]:
                ys.append(land(row, zone, net, x))
                via(2, x, ys[-1])
        if net == "vss":
            ys.append(levels[row]["base"] + 0.3)
            stack(x, ys[-1], 1, 3)
        if net == "vddd":
            ys.append(levels[row]["tap"] + 0.5)
            stack(x, ys[-1], 1, 3)
    low, high = min(ys) - 0.15, max(ys) + 0.15
    for other, ox, olow, ohigh in reach:
        assert abs(ox - x) >= 0.45 or ohigh < low - 0.3 or olow > high + 0.3, (net, other)
    reach.append((net, x, low, high))
    rect(3, x - RISER / 2, low, x + RISER / 2, high)

# TRACKS
occupied = {}
for (row, zone, net), xs in spans.items():
    x1, x2 = min(xs) - 0.2, max(xs) + 0.2
    if x2 - x1 < 0.7:
        x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
    key = (row, zone, SLOTS[row][zone][net])
    for other, o1, o2 in occupied.get(key, []):
        assert x2 < o1 - 0.25 or x1 > o2 + 0.25, (row, zone, net, other)
    occupied.setdefault(key, []).append((net, x1, x2))
    y = slot_y(row, zone, net)
    rect(2, x1, y - TRACK / 2, x2, y + TRACK / 2)


# PORTS
label(1, "vss", 30.0, levels[0]["base"] + 0.3)
label(1, "vddd", 30.0, levels[0]["tap"] + 0.5)
label(2, "phi1", 25.51, slot_y(0, "gate", "phi1"))
label(2, "phi2", 1.0, slot_y(1, "gate", "phi2"))
label(2, "g4", 17.71, slot_y(1, "gate", "g4"))
label(2, "pre", 3.33, slot_y(1, "gate", "pre"))
for net, x, low, high in reach:
    if net in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2f", "p2fb", "p2s", "p2sb"):
        label(3, net, x, (low + high) / 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_phase.gds")
