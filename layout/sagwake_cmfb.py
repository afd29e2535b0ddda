import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
CUT = {1: (19, 0.19), 2: (29, 0.19), 3: (49, 0.19), 4: (66, 0.19), 5: (125, 0.42)}
LABEL = 25
TRACK = 0.22

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_cmfb")


def um(value):
    return round(value * 1000)


def rect(layer, x1, y1, x2, y2):
    if isinstance(layer, int):
        layer = (METAL[layer], 0)
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    """Vias from metal low to metal high (6 is TopMetal1), with a pad on each metal."""
    for level in range(low, high):
        layer, size = CUT[level]
        square((layer, 0), x, y, size)
    for level in range(low, high + 1):
        square(level, x, y, {1: 0.31, 6: 1.64}.get(level, 0.62 if level == 5 and high == 6 else 0.4))


def via1(x, y):
    """Via1 onto a Metal2 track, which needs no pad of its own."""
    square(1, x, y, 0.31)
    square((CUT[1][0], 0), x, y, CUT[1][1])


def track(y, x_end):
    rect(2, -x_end, y - TRACK / 2, x_end, y + TRACK / 2)


def gate(x, y_end, y_pad):
    rect(POLY, x - 0.065, y_end, x + 0.065, y_pad)
    square(POLY, x, y_pad, 0.3)
    square(CONT, x, y_pad, 0.16)
    via1(x, y_pad)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level], LABEL)).insert(pya.Text(text, um(x), um(y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params).cell_index()


def place(cell, x, y, mirror=False, rotate=False):
    code = pya.Trans.R90 if rotate else pya.Trans.M90 if mirror else pya.Trans.R0
    top.insert(pya.CellInstArray(cell, pya.Trans(code, um(x), um(y))))


# DEVICES
CC, CS = 9.0, 6.5  # MIM sides of Cc and Cs
nmos_wide = device("nmos", w="1u", l="0.13u", ng="1")
nmos_narrow = device("nmos", w="0.5u", l="0.13u", ng="1")
pmos = device("pmos", w="2u", l="0.13u", ng="1")
cap_c = device("cmim", w=f"{CC}u", l=f"{CC}u")
cap_s = device("cmim", w=f"{CS}u", l=f"{CS}u")
ptap = device("ptap1", w="1u", l="1u")
ntap = device("ntap1", w="1u", l="1u")  # 1 um keeps its nBuLay legal (NBL.a)

# FLOORPLAN
# Cc pair along the bottom, the switch band above it on the centre line, the Cs pair on
# either side of the band. Every x below is for the outn half and is mirrored for outp.
Y0 = CC + 0.6  # top edge of the Cc bottom plates
Y_MP = Y0 + 0.4
Y_NMOS, Y_PMOS = Y0 + 1.9, Y0 + 3.9
Y_P1, Y_P2 = Y_NMOS - 0.785, Y_NMOS - 0.335
Y_P2B, Y_P1B = Y_PMOS + 2.335, Y_PMOS + 2.785
Y_LOW, Y_HIGH = Y_NMOS + 1.35, Y_NMOS + 1.85  # between the rows: vbn bus and plate stacks, vcm bus
Y_ISLAND_C, Y_ISLAND_S = Y0 + 0.56, Y0 + 4.0  # TopVia1 islands of the Cc and Cs top plates
X_CS, Y_CS = 8.0, Y0 + 0.9  # Cs top plate 1.69 um above the Cc top plate, for TM1.b
X_MF, X_ME, X_TGA, X_TGC, X_PTAP = 0.8, 2.11, 3.6, 4.91, 6.3  # left edges of the actives
X_ISLAND_S = 6.6


def half(side):
    def box(layer, x1, y1, x2, y2):
        rect(layer, side * x1, y1, side * x2, y2)

    def at(x, y, low, high):
        stack(side * x, y, low, high)

    mirror = side < 0

    # devices
    place(cap_c, side * 0.74, 0.0, mirror)
    place(cap_s, side * X_CS, Y_CS, mirror)
    for x0 in (X_MF, X_ME):
        place(nmos_narrow, side * x0, Y_NMOS, mirror)
    for x0 in (X_TGA, X_TGC):
        place(nmos_wide, side * x0, Y_NMOS, mirror)
        place(pmos, side * x0, Y_PMOS, mirror)
    place(ptap, side * X_PTAP, Y_NMOS, mirror)

    # gates
    for x0, y_pad in ((X_MF, Y_P2), (X_ME, Y_P1), (X_TGA, Y_P1), (X_TGC, Y_P2)):
        gate(side * (x0 + 0.405), Y_NMOS - 0.18, y_pad)
    gate(side * (X_TGA + 0.405), Y_PMOS + 2.18, Y_P1B)
    gate(side * (X_TGC + 0.405), Y_PMOS + 2.18, Y_P2B)

    # transmission gates, NMOS drains joined to PMOS drains
    for x0 in (X_TGA, X_TGC):
        for strip in (0.15, 0.66):
            box(1, x0 + strip - 0.08, Y_NMOS + 1.0, x0 + strip + 0.08, Y_PMOS)

    # vcm and vbn
    via1(side * (X_TGA + 0.15), Y_HIGH)
    box(1, X_ME + 0.58, Y_NMOS + 0.5, X_ME + 0.74, Y_LOW)
    via1(side * (X_ME + 0.66), Y_LOW)

    # vcmfb, MF down to the bar under MP
    at(X_MF + 0.15, Y_NMOS + 0.25, 1, 3)
    box(3, X_MF + 0.05, Y_MP + 0.15, X_MF + 0.25, Y_NMOS + 0.25)
    at(X_MF + 0.15, Y_MP + 0.15, 2, 3)

    # Cs bottom plate to ME and MF
    bridge = (X_MF + 0.66 + X_ME + 0.15) / 2
    box(1, X_MF + 0.58, Y_NMOS + 0.5, X_ME + 0.23, Y_NMOS + 0.905)
    at(bridge, Y_NMOS + 0.75, 1, 5)
    box(5, bridge - 0.2, Y_NMOS + 0.55, X_CS, Y_NMOS + 0.95)

    # Cs top plate to both transmission gates
    joint = X_TGA + 0.66
    box(1, joint - 0.155, Y_LOW - 0.155, X_TGC + 0.23, Y_LOW + 0.155)
    at(joint, Y_LOW, 1, 4)
    box(4, joint, Y_LOW - 0.1, X_ISLAND_S + 0.1, Y_LOW + 0.1)
    box(4, X_ISLAND_S - 0.1, Y_LOW - 0.1, X_ISLAND_S + 0.1, Y_ISLAND_S)
    at(X_ISLAND_S, Y_ISLAND_S, 4, 6)
    box(6, X_ISLAND_S, Y_ISLAND_S - 0.82, X_CS + 1.0, Y_ISLAND_S + 0.82)

    # output to the Cc top plate, on Metal3 so that it passes under the Cs top plate's Metal4
    output = X_TGC + 0.66
    at(output, Y_LOW, 1, 3)
    box(3, output - 0.1, Y_ISLAND_C, output + 0.1, Y_LOW)
    at(output, Y_ISLAND_C, 3, 6)
    box(6, output - 0.82, CC - 1.0, output + 0.82, Y_ISLAND_C)
    label(3, "outn" if side > 0 else "outp", side * output, Y_NMOS)

    # substrate tie
    box(1, X_PTAP + 0.08, Y_NMOS + 0.08, X_PTAP + 0.92, Y_NMOS + 0.92)
    label(1, "vss", side * (X_PTAP + 0.5), Y_NMOS + 0.5)


for side in (1, -1):
    half(side)

# PRECHARGE
# MP is turned by 90 degrees to sit on the centre line, vcmfb below and vbn above.
# Its gate is contacted at both ends and the two pads are joined underneath.
place(nmos_narrow, 0.25, Y_MP, rotate=True)
for side in (1, -1):
    rect(POLY, side * 0.43, Y_MP + 0.255, side * 0.73, Y_MP + 0.555)
    square(CONT, side * 0.58, Y_MP + 0.405, 0.16)
    rect(1, side * 0.45, Y_MP - 0.45, side * 0.71, Y_MP + 0.585)
rect(1, -0.71, Y_MP - 0.45, 0.71, Y_MP - 0.2)
label(1, "pre", 0.0, Y_MP - 0.33)

# VCMFB
stack(0.0, Y_MP + 0.15, 1, 5)
rect(2, -(X_MF + 0.35), Y_MP + 0.04, X_MF + 0.35, Y_MP + 0.26)
rect(5, -0.14, -0.6, 0.14, Y0)
rect(5, -0.3, Y0 - 0.1, 0.3, Y_MP + 0.35)
label(2, "vcmfb", 0.0, Y_MP + 0.15)

# BUSES
rect(1, -0.1, Y_MP + 0.58, 0.1, Y_LOW)
via1(0.0, Y_LOW)
track(Y_LOW, X_ME + 0.66 + 0.155)
track(Y_HIGH, X_TGA + 0.15 + 0.155)
label(2, "vbn", 0.0, Y_LOW)
label(2, "vcm", 0.0, Y_HIGH)
for name, y, x0 in (("p1", Y_P1, X_TGA), ("p2", Y_P2, X_TGC), ("p1b", Y_P1B, X_TGA), ("p2b", Y_P2B, X_TGC)):
    track(y, x0 + 0.405 + 0.2)
    label(2, name, 0.0, y)

# WELL
# The PMOS pair's own pSD would leave a 0.14 um slot (pSD.b), so it is drawn across the pair.
rect(NWELL, -(X_TGC + 1.12), Y_PMOS - 0.31, X_TGC + 1.12, Y_PMOS + 2.31)
for side in (1, -1):
    rect(PSD, side * (X_TGA - 0.18), Y_PMOS - 0.3, side * (X_TGC + 0.99), Y_PMOS + 2.3)
place(ntap, -0.5, Y_PMOS + 0.5)
label(1, "vdda", 0.0, Y_PMOS + 1.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_cmfb.gds")
