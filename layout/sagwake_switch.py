import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0)}
VIA1 = (19, 0)
LABEL = 25
TRACK = 0.22

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_switch")


def um(value):
    return round(value * 1000)


def rect(layer, x1, y1, x2, y2):
    if isinstance(layer, int):
        layer = METAL[layer]
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(1, x, y, 0.31)
    square(VIA1, x, y, 0.19)
    square(2, x, y, 0.4)  # M2.d area


def gate_pad(x, y):
    square(POLY, x, y, 0.3)
    square(CONT, x, y, 0.16)
    via1(x, y)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], LABEL)).insert(pya.Text(text, um(x), um(y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params).cell_index()


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell, pya.Trans(um(x), um(y))))


# DEVICES
# The NMOS is one 8 um finger and the PMOS four 6 um fingers, as in the schematic, because the
# kit's threshold near mid-rail at ss_cold depends on the finger width.
X_P, Y_P = 1.6, 1.0  # PMOS origin, its 6 um fingers centred on the NMOS's 8 um
X_NTAP = 4.54
place(device("nmos", w="8u", l="0.13u", ng="1"), 0.0, 0.0)
place(device("pmos", w="24u", l="0.13u", ng="4"), X_P, Y_P)
place(device("ptap1", w="1u", l="1u"), -1.6, 3.5)
place(device("ntap1", w="1u", l="1u"), X_NTAP, 3.5)  # 1 um keeps its nBuLay legal (NBL.a)
rect(NWELL, X_P - 0.31, Y_P - 0.31, X_NTAP + 1.24, Y_P + 6.31)

# SOURCE AND DRAIN
# a on the NMOS's left strip and the PMOS's strips 0, 2 and 4, b on the others. One Metal2 bar a
# net, at opposite ends of the fingers, to keep a and b apart across the open switch.
STRIPS_A = [0.15] + [X_P + 0.15 + 1.02 * k for k in range(3)]
STRIPS_B = [0.66] + [X_P + 0.66 + 1.02 * k for k in range(2)]
X_END = X_P + 2.27 + 0.155
for net, y, strips in (("a", 1.3, STRIPS_A), ("b", 6.7, STRIPS_B)):
    rect(2, -0.005, y - TRACK / 2, X_END, y + TRACK / 2)
    for x in strips:
        via1(x, y)
    label(2, net, X_END - 0.1, y)

# GATES
# on below the NMOS. The PMOS gates are joined by a poly bar above the active, with the pad
# raised clear of the drain strips (M1.b).
rect(POLY, 0.34, -0.2, 0.47, 0.0)
gate_pad(0.405, -0.335)
label(2, "on", 0.405, -0.335)
rect(POLY, X_P + 0.34, Y_P + 6.1, X_P + 2.0, Y_P + 6.4)
rect(POLY, X_P + 1.02, Y_P + 6.1, X_P + 1.32, Y_P + 6.7)
gate_pad(X_P + 1.17, Y_P + 6.7)
label(2, "onb", X_P + 1.17, Y_P + 6.7)

# BULKS
label(1, "vss", -1.1, 4.0)
label(1, "vdda", X_NTAP + 0.5, 4.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_switch.gds")
