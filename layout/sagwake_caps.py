import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}  # 6, 7: TopMetal1, 2
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPVIA2 = (125, 0), (133, 0)
LABEL = 25

# ARRAY
PITCH = 11.2
MIM = 8.1                   # unit side, about 100 fF
PLATE = 3.78                # half side of the PCell's TopMetal1 top plate
BOTTOM = 4.65               # half side of its Metal5 bottom plate
SLIT = 0.3                  # Metal5 bottom plate to shield
EDGE = 2.5 * PITCH + BOTTOM  # outer edge of the dummy ring's Metal5
BAND = 2.0                  # Metal5 band around the array, over the tie ring
TIE = EDGE + BAND / 2       # centre line of the ptap1 ring
END = 36.5                  # bottom-plate leads end here, left (p side) and right (n side)

# unit map of xschem/caps_sheet.py (A, B, E are Cs+, Cf+ and Cx+, C, D, F the same on the n side, X a dummy)
UNIT_MAP = [
    "XXXXXX",
    "XABDCX",
    "XEACFX",
    "XFCAEX",
    "XCDBAX",
    "XXXXXX",
]
NETS = {"A": ("gp", "sp"), "B": ("gp", "fp"), "E": ("gp", "xp"),
        "C": ("gn", "sn"), "D": ("gn", "fn"), "F": ("gn", "xn")}
BUS = {"sp": -3.0, "fp": -1.8, "xp": -0.6, "xn": 0.6, "fn": 1.8, "sn": 3.0}  # x from the column centre
LEAD = {"sp": -25.0, "sn": -26.2, "fp": -27.4, "fn": -28.6, "xp": -29.8, "xn": -31.0}  # y of each Metal4 lead
WIRE = 0.7  # Metal3 bus and Metal4 lead

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sagwake_caps")


def um(value):
    return round(value * 1000)


def rect(layer, x1, y1, x2, y2):
    if isinstance(layer, int):
        layer = METAL[layer]
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diagonal(level, x1, y1, x2, y2, half):
    """A 45 degree strip from (x1, y1) to (x2, y2), its corners `half` off the centre line in x and y."""
    sx = 1 if x2 > x1 else -1
    sy = 1 if y2 > y1 else -1
    nx, ny = -sy * half, sx * half
    points = [(x1 + nx, y1 + ny), (x2 + nx, y2 + ny), (x2 - nx, y2 - ny), (x1 - nx, y1 - ny)]
    polygon = pya.Polygon([pya.Point(um(x), um(y)) for x, y in points])
    top.shapes(layout.layer(*METAL[level])).insert(polygon)


def vias(level, x, y):
    """A 2 by 2 array of Via3 or Via4."""
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            square(VIA[level], x + dx, y + dy, 0.19)


def stack(x, y):
    """Metal1 to Metal5, for the tie ring under the vss band."""
    for level in range(1, 5):
        square(VIA[level], x, y, 0.19)
    for level in range(2, 5):
        square(level, x, y, 0.4)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], LABEL)).insert(pya.Text(text, um(x), um(y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params).cell_index()


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell, pya.Trans(um(x), um(y))))


def centre(row, column):
    return (column - 2.5) * PITCH, (2.5 - row) * PITCH


# DEVICES
unit = device("cmim", w=f"{MIM}u", l=f"{MIM}u")
tie_across = device("ptap1", w=f"{2 * TIE + 1:.2f}u", l="1u")
tie_down = device("ptap1", w="1u", l=f"{2 * EDGE - 0.5:.2f}u")

# UNITS
# The map is a 4 by 4 common centroid of both settings in a ring of dummies. Every capacitor,
# and Cf + Cx and Cs + Cx, is point-symmetric about the centre, and the n side is the mirror
# image of the p side. Each side holds two diagonal quadrants: p top left and bottom right.
for row, line in enumerate(UNIT_MAP):
    for column, letter in enumerate(line):
        x, y = centre(row, column)
        place(unit, x - MIM / 2, y - MIM / 2)

# VSS SHIELD
# A grounded Metal5 grid fills every gap between bottom plates, to screen each top plate and
# its straps from the neighbours' bottom plates and from the buses below. Every plate sits
# SLIT from the grid on all four sides. The band joins the grid and the dummies' outer edges.
strip = (PITCH - 2 * BOTTOM) / 2 - SLIT
for k in range(-2, 3):
    rect(5, k * PITCH - strip, -EDGE, k * PITCH + strip, EDGE)
    rect(5, -EDGE, k * PITCH - strip, EDGE, k * PITCH + strip)
rect(5, -EDGE - BAND, EDGE, EDGE + BAND, EDGE + BAND)
rect(5, -EDGE - BAND, -EDGE - BAND, EDGE + BAND, -EDGE)
rect(5, -EDGE - BAND, -EDGE, -EDGE, EDGE)
rect(5, EDGE, -EDGE, EDGE + BAND, EDGE)

# DUMMY TOP PLATES
# Each dummy's top plate runs out on TopMetal1 to a TopVia1 on the band, away from the array.
for row, line in enumerate(UNIT_MAP):
    for column, letter in enumerate(line):
        if letter != "X":
            continue
        x, y = centre(row, column)
        if row in (0, 5):
            side = 1 if row == 0 else -1
            rect(6, x - 0.82, side * (abs(y) + PLATE - 1.0), x + 0.82, side * (TIE + 0.63))
            square(TOPVIA1, x, side * TIE, 0.42)
        else:
            side = 1 if column == 5 else -1
            rect(6, side * (abs(x) + PLATE - 1.0), y - 0.82, side * (TIE + 0.63), y + 0.82)
            square(TOPVIA1, side * TIE, y, 0.42)

# TOP PLATES
# The four units of a quadrant join by a TopMetal1 cross over their inner corners. The two
# quadrants of a side meet only at the array's centre, where gn crosses on TopMetal1 under
# gp on TopMetal2, the one place where the sides differ. Every other unit carries the same
# piece at its outer corner as a stub that ends at the bottom plate's corner (TopMetal1 on
# the n side, TopVia2 and TopMetal2 on the p side), to give every unit of a side one strap.
INSIDE = 0.82  # a TopMetal1 strap starts this far inside a top plate's corner
INSET = 1.0    # and a TopVia2 sits this far inside, for its 0.5 um enclosure
REACH = PITCH / 2 - PLATE + INSIDE
LINK = PITCH / 2 - PLATE + INSET
for qx in (-PITCH, PITCH):
    for qy in (-PITCH, PITCH):
        diagonal(6, qx - REACH, qy - REACH, qx + REACH, qy + REACH, 0.58)
        diagonal(6, qx - REACH, qy + REACH, qx + REACH, qy - REACH, 0.58)
for row, line in enumerate(UNIT_MAP[1:5], start=1):
    for column, letter in enumerate(line[1:5], start=1):
        x, y = centre(row, column)
        quadrant_x = PITCH if x > 0 else -PITCH
        quadrant_y = PITCH if y > 0 else -PITCH
        dx = 1 if x > quadrant_x else -1  # outer corner, which is the array's centre for the central four
        dy = 1 if y > quadrant_y else -1
        central = abs(x) < PITCH and abs(y) < PITCH
        if central and NETS[letter][0] == "gn":
            continue
        corner_x, corner_y = x + dx * PLATE, y + dy * PLATE
        if NETS[letter][0] == "gn":
            diagonal(6, corner_x - INSIDE * dx, corner_y - INSIDE * dy,
                     x + dx * BOTTOM, y + dy * BOTTOM, 0.58)
        else:
            via_x, via_y = corner_x - INSET * dx, corner_y - INSET * dy
            square(TOPVIA2, via_x, via_y, 0.9)
            square(7, via_x, via_y, 2.0)
            if not central:
                diagonal(7, via_x, via_y, x + dx * BOTTOM, y + dy * BOTTOM, 0.71)
diagonal(6, REACH, REACH, -REACH, -REACH, 0.58)
diagonal(7, -LINK, LINK, LINK, -LINK, 0.71)
label(6, "gp", -PITCH, PITCH)
label(6, "gn", PITCH, PITCH)

# BOTTOM PLATES
# Every unit drops through the same 2 by 2 Via4 and Via3 onto its net's Metal3 bus, at a
# fixed offset in its column that is mirrored between the sides. The buses run under the
# plates and the grid only, and join their Metal4 leads under the bottom row of dummies.
topmost = {}
for row, line in enumerate(UNIT_MAP[1:5], start=1):
    for column, letter in enumerate(line[1:5], start=1):
        x, y = centre(row, column)
        net = NETS[letter][1]
        bus_x = x + BUS[net]
        vias(4, bus_x, y)
        square(4, bus_x, y, WIRE)
        vias(3, bus_x, y)
        topmost[bus_x] = (net, max(y, topmost.get(bus_x, (net, y))[1]))
for bus_x, (net, y) in topmost.items():
    rect(3, bus_x - WIRE / 2, y + WIRE / 2, bus_x + WIRE / 2, LEAD[net] - WIRE / 2)
    vias(3, bus_x, LEAD[net])

# LEADS
# The p leads leave on the left and the n leads on the right. Each p lead runs one track
# above its n partner, the one part of the bottom-plate wiring that is not mirrored.
for net, y in LEAD.items():
    buses = [bus_x for bus_x, (owner, _) in topmost.items() if owner == net]
    if net in ("sp", "fp", "xp"):
        rect(4, -END, y - WIRE / 2, max(buses) + WIRE / 2, y + WIRE / 2)
        label(4, net, -END + 0.5, y)
    else:
        rect(4, min(buses) - WIRE / 2, y - WIRE / 2, END, y + WIRE / 2)
        label(4, net, END - 0.5, y)

# SUBSTRATE TIE
# A ptap1 ring under the band, tied up to it between the dummies.
place(tie_across, -TIE - 0.5, TIE - 0.5)
place(tie_across, -TIE - 0.5, -TIE - 0.5)
place(tie_down, -TIE - 0.5, -EDGE + 0.25)
place(tie_down, TIE - 0.5, -EDGE + 0.25)
for k in range(-2, 3):
    stack(k * PITCH, TIE)
    stack(k * PITCH, -TIE)
    stack(-TIE, k * PITCH)
    stack(TIE, k * PITCH)
label(1, "vss", 0.0, TIE)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sagwake_caps.gds")
