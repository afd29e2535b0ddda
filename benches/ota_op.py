import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from boost_probe import MOS_MODELS, deck, subckt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "build", "xschem", "sagwake_ota.spice")
TEMPLATE = os.path.join(ROOT, "benches", "ota_op.sp")
CELL = "sagwake_ota"
INSTANCE = "xota_b"  # copy b's OTA in the template

# OUTPUT POINTS
# outp moves by the shift from its frozen value and outn by the opposite. The inputs keep their
# frozen values, although the loop would move them apart by 0.5 V / A0 (a fraction of a mV) at
# full swing, so the branch currents at the outer points are off by a few tens of nA (up to about
# 0.1 uA at ff_hot). That error is the current which each output pin takes (POINT_outp_pin_na).
SWING_V = 0.25
POINTS = (("cm", 0.0), ("pos", SWING_V), ("neg", -SWING_V))
QUANTITIES = ("id_ua", "vds", "vdsat")
SHIFT_TOLERANCE_V = 1e-3
TIMEOUT_S = 1200

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
# A run is refused on its exit code, an error line or an aborted analysis.
SPICE_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|interrupted|aborted")


class OperatingPointError(Exception):
    pass


# NETLIST
def subckt_lines(netlist, cell=CELL):
    return subckt(netlist, cell, OperatingPointError)[1]


def mos_instances(lines, source_name):
    """(name, model, drain, gate, source) of every MOS instance that is not a dummy."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6 or words[5].lower() not in MOS_MODELS:
            raise OperatingPointError(f"{words[0]} in {source_name} is not an instance of {' or '.join(MOS_MODELS)}")
        drain, gate, source = (word.lower() for word in words[1:4])
        if drain == gate == source:
            continue
        found.append((words[0], words[5].lower(), drain, gate, source))
    return found


def key(model, drain, gate, source):
    return model, gate, frozenset((drain, source))


def schematic_devices(lines):
    """Nets of every schematic device, by its name without the spice prefix."""
    devices = {}
    for name, model, drain, gate, source in mos_instances(lines, "the schematic"):
        label = name[1:] if name[0] in "xX" else name
        nets = key(model, drain, gate, source)
        twins = [other for other, known in devices.items() if known == nets]
        if twins:
            raise OperatingPointError(f"{twins[0]} and {label} share their nets, so fingers cannot be told apart")
        devices[label] = nets
    if not devices:
        raise OperatingPointError("the schematic has no MOS device")
    return devices


def group(lines, devices):
    """Instance names of the netlist, by schematic device."""
    labels = {nets: label for label, nets in devices.items()}
    groups = {label: [] for label in devices}
    for name, model, drain, gate, source in mos_instances(lines, "the netlist"):
        label = labels.get(key(model, drain, gate, source))
        if label is None:
            raise OperatingPointError(f"{name} ({model}, drain {drain}, gate {gate}, source {source}) "
                                      "fits no device of the schematic")
        groups[label].append(name)
    missing = [label for label, members in groups.items() if not members]
    if missing:
        raise OperatingPointError(f"the netlist has no instance of {', '.join(missing)}")
    return groups


# CONTROL SECTION
def points_control(groups, devices):
    lines = ["* frozen output pins, kept across the plots of the points"]
    for pin in ("outp", "outn"):
        lines += [f"let pin = @v{pin}_pin[dc]", f'set {pin}_frozen = "$&pin"']

    for point, shift in POINTS:
        lines += ["", f"* POINT {point.upper()}",
                  f"let pin = $outp_frozen + ({shift})", "alter voutp_pin dc = $&pin",
                  f"let pin = $outn_frozen - ({shift})", "alter voutn_pin dc = $&pin",
                  "op",
                  "let out_diff = v(b_outp) - v(b_outn)",
                  f'echo "{point}_out_diff_v = $&out_diff"']
        for pin in ("outp", "outn"):
            lines += [f"let pin_na = @v{pin}_pin[i]*1e9", f'echo "{point}_{pin}_pin_na = $&pin_na"']
        for label, members in groups.items():
            model = devices[label][0]
            paths = [f"@n.{INSTANCE}.{name.lower()}.n{model}" for name in members]
            lines.append(f"let id_ua = abs({paths[0]}[ids])")
            lines += [f"let id_ua = id_ua + abs({path}[ids])" for path in paths[1:]]
            lines += ["let id_ua = id_ua*1e6",
                      f"let vds = abs({paths[0]}[vds])",
                      f"let vdsat = abs({paths[0]}[vdss])"]
            lines += [f'echo "{label}_{point}_{quantity} = $&{quantity}"' for quantity in QUANTITIES]
    return "\n".join(lines) + "\n"


def run(folder, text):
    with open(os.path.join(folder, "ota_op.cir"), "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", "ota_op.cir"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, ROOT=ROOT), timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise OperatingPointError(f"ngspice ran past {TIMEOUT_S} s") from error
    with open(os.path.join(folder, "ota_op.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or SPICE_FAILED.search(done.stdout + done.stderr):
        raise OperatingPointError(f"ngspice failed, see {os.path.join(folder, 'ota_op.log')}")
    return done.stdout


# FIGURES
def read_figures(text, labels):
    """Every figure that the control section prints, each exactly once and a finite number."""
    wanted = [f"{point}_{name}" for point, _ in POINTS for name in ("out_diff_v", "outp_pin_na", "outn_pin_na")]
    wanted += [f"{label}_{point}_{quantity}" for label in labels for point, _ in POINTS for quantity in QUANTITIES]
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in figures:
            raise OperatingPointError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise OperatingPointError(f"unreadable figure: {line.strip()}")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise OperatingPointError(f"the run gave no {shown}")
    for point, shift in POINTS:
        if abs(figures[f"{point}_out_diff_v"] - 2 * shift) > SHIFT_TOLERANCE_V:
            raise OperatingPointError(f"the outputs at point {point} are {figures[f'{point}_out_diff_v']} V apart, "
                                      f"not {2 * shift} V")
    return figures


def margins(figures, labels):
    """vds - vdsat of every device at every point."""
    return {label: {point: figures[f"{label}_{point}_vds"] - figures[f"{label}_{point}_vdsat"]
                    for point, _ in POINTS} for label in labels}


def table(title, figures, margin):
    rows = [["Device", "Id (uA)", "Vds (V)", "Vdsat (V)", "Smallest margin (mV)"]]
    for label, by_point in margin.items():
        worst = min(by_point, key=by_point.get)
        rows.append([label,
                     " / ".join(f"{figures[f'{label}_{point}_id_ua']:.2f}" for point, _ in POINTS),
                     " / ".join(f"{figures[f'{label}_{point}_vds']:.3f}" for point, _ in POINTS),
                     " / ".join(f"{figures[f'{label}_{point}_vdsat']:.3f}" for point, _ in POINTS),
                     f"{by_point[worst] * 1e3:.0f} ({worst})"])
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def main():
    try:
        folder, header, netlist, corner = (os.environ[name] for name in
                                           ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"ota_op: corner not given: {error}", file=sys.stderr)
        return 1

    try:
        with open(netlist) as handle:
            extracted = subckt_lines(handle.read())
        with open(SCHEMATIC) as handle:
            devices = schematic_devices(subckt_lines(handle.read()))
        groups = group(extracted, devices)
        with open(TEMPLATE) as handle:
            text = deck(handle.read(), header, netlist)
        with open(os.path.join(folder, "ota_op_points.ctl"), "w") as handle:
            handle.write(points_control(groups, devices))
        figures = read_figures(run(folder, text), groups)
    except (OSError, OperatingPointError) as error:
        print(f"ota_op: {error}", file=sys.stderr)
        return 1
    margin = margins(figures, groups)

    # FIGURES
    print(f"# Point cm has the outputs at their frozen values, pos has outp {SWING_V} V up and outn {SWING_V} V down,"
          " and neg is the mirror. Vds, vdsat and margin (vds - vdsat) are magnitudes in V.")
    for label, members in groups.items():
        print(f"# {label}: {len(members)} instance{'s' if len(members) > 1 else ''}, {' '.join(members)}")
    for point, _ in POINTS:
        for pin in ("outp", "outn"):
            print(f"{point}_{pin}_pin_na = {figures[f'{point}_{pin}_pin_na']:.4g}")
    for label in groups:
        for point, _ in POINTS:
            for quantity in QUANTITIES:
                name = f"{label}_{point}_{quantity}"
                print(f"{name} = {figures[name]:.6g}")
            print(f"{label}_{point}_margin = {margin[label][point]:.6g}")
        print(f"{label}_min_margin = {min(margin[label].values()):.6g}")

    title = (f"OTA operating point at {corner} ({vdd:g} V, {temp:g} C), outputs at vcm / outp {SWING_V} V up and"
             f" outn {SWING_V} V down / the mirror")
    with open(os.path.join(folder, "ota_op.rst"), "w") as handle:
        handle.write(table(title, figures, margin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
