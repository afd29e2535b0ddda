"""Type out sagwake_caps.sch, the common-centroid array of unit cap_cmim."""
import os

UNIT_SIDE = "8.1e-6"
# Every capacitor of both settings is point-symmetric about the centre, at the same mean squared
# distance from it, and the n side is the mirror image of the p side.
UNIT_MAP = [
    "Unit map for layout (A = Cs+, B = Cf+, E = Cx+, C = Cs-, D = Cf-, F = Cx-, X = dummy)",
    "X X X X X X",
    "X A B D C X",
    "X E A C F X",
    "X F C A E X",
    "X C D B A X",
    "X X X X X X",
]
GROUPS = (("CSP", "Cs+", "gp", "sp", 4), ("CFP", "Cf+", "gp", "fp", 2), ("CXP", "Cx+", "gp", "xp", 2),
          ("CSN", "Cs-", "gn", "sn", 4), ("CFN", "Cf-", "gn", "fn", 2), ("CXN", "Cx-", "gn", "xn", 2))


def text(x, y, words):
    return f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def mim(self, name, x, y, plus, minus, note):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                          f"w={UNIT_SIDE} l={UNIT_SIDE} m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.lines.append(text(x - 20, y + 50, note))


def main():
    page = Sheet()
    for index, net in enumerate(("gp", "gn", "sp", "fp", "xp", "sn", "fn", "xn", "vss")):
        page.lines.append(f"C {{iopin.sym}} -300 {-120 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # the units of each capacitor, then the dummies
    for row, (prefix, capacitor, top, bottom, units) in enumerate(GROUPS):
        for unit in range(units):
            page.mim(f"{prefix}{unit + 1}", 100 * unit, 150 * row, top, bottom,
                     f"{capacitor} unit, {unit + 1} of {units}")
        page.lines.append(text(420, 150 * row - 10, f"{prefix.lower()}: {top} to {bottom}, {units} units of 100 fF"))
    dummies = 150 * len(GROUPS)
    for unit in range(20):
        page.mim(f"CD{unit + 1}", 100 * (unit % 10), dummies + 150 * (unit // 10), "vss", "vss", "ring dummy")
    page.lines.append(text(1020, dummies - 10, "dummies, both plates on vss"))

    for line, words in enumerate(UNIT_MAP):
        page.lines.append(text(100, dummies + 300 + 30 * line, words))
    page.lines.append(text(-300, -200, "typed out by xschem/caps_sheet.py"))
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "sagwake_caps.sch"), "w") as handle:
        handle.write("\n".join(page.lines) + "\n")


if __name__ == "__main__":
    main()
