"""Type out sagwake_caps.sch, the common-centroid array of unit cap_cmim."""
import os

UNIT_SIDE = "8.1e-6"
UNIT_MAP = [
    "Unit map for layout, common centroid (A = Cs+, B = Cf+, C = Cs-, D = Cf-, X = dummy)",
    "X X X X X X",
    "X A B C D X",
    "X D C B A X",
    "X B A D C X",
    "X C D A B X",
    "X X X X X X",
]
GROUPS = (("CSP", "Cs+", "gp", "sp"), ("CFP", "Cf+", "gp", "fp"), ("CSN", "Cs-", "gn", "sn"),
          ("CFN", "Cf-", "gn", "fn"))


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
    for index, net in enumerate(("gp", "gn", "sp", "fp", "sn", "fn", "vss")):
        page.lines.append(f"C {{iopin.sym}} -300 {-120 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # four units per capacitor, then the dummies
    for row, (prefix, capacitor, top, bottom) in enumerate(GROUPS):
        for unit in range(4):
            page.mim(f"{prefix}{unit + 1}", 100 * unit, 150 * row, top, bottom, f"{capacitor} unit, {unit + 1} of 4")
        page.lines.append(text(420, 150 * row - 10, f"{prefix.lower()}: {top} to {bottom}, 4 units of 100 fF"))
    for unit in range(20):
        page.mim(f"CD{unit + 1}", 100 * (unit % 10), 600 + 150 * (unit // 10), "vss", "vss", "ring dummy")
    page.lines.append(text(1020, 590, "dummies, both plates on vss"))

    for line, words in enumerate(UNIT_MAP):
        page.lines.append(text(100, 900 + 30 * line, words))
    page.lines.append(text(-300, -200, "typed out by xschem/caps_sheet.py"))
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "sagwake_caps.sch"), "w") as handle:
        handle.write("\n".join(page.lines) + "\n")


if __name__ == "__main__":
    main()
