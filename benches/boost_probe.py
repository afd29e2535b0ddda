"""Run the boost loop testbench on the OTA of this corner's netlist, with its boostn net split."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ProbeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(netlist, cell, error=ProbeError):
    """The .subckt line of cell and the logical lines up to its .ends."""
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise error(f"the netlist defines {cell} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return lines[starts[0]], lines[starts[0] + 1:index]
    raise error(f"{cell} has no .ends")


def probe_subckt(netlist, cell="sagwake_ota", net="boostn", name="sagwake_ota_probe"):
    """The cell as a new subcircuit whose MOS gates on net move to net_gate, both brought out as ports."""
    header, inside = subckt(netlist, cell)
    ports = header.split()[2:]
    gate = f"{net}_gate"
    if any(word.lower() in (net.lower(), gate.lower()) for word in ports):
        raise ProbeError(f"{net} is a port of {cell}, so it cannot be split inside")

    body, moved, others = [], 0, 0
    for line in inside:
        words = line.split()
        is_mos = len(words) > 5 and words[0][0].lower() in "xm" and words[5].lower() in MOS_MODELS
        if is_mos and words[2].lower() == net.lower():
            words[2] = gate
            moved += 1
            line = " ".join(words)
        elif any(word.lower() == gate.lower() for word in words):
            raise ProbeError(f"{cell} already has a net {gate}")
        elif words and words[0][0] not in "*." and net.lower() in (word.lower() for word in words[1:]):
            others += 1
        body.append(line)
    if moved == 0:
        raise ProbeError(f"no MOS gate of {cell} is on {net}")
    if others == 0:
        raise ProbeError(f"nothing but gates is on {net} in {cell}, so there is no amplifier to split from")
    return "\n".join([f".subckt {name} {' '.join(ports)} {net} {gate}", *body, f".ends {name}", ""])


def deck(template, header, netlist):
    """The testbench with the corner's header and netlist included after its title line."""
    lines = template.replace("$ROOT", ROOT).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"boost_probe: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            probe = probe_subckt(handle.read())
        with open(os.path.join(ROOT, "benches", "boost_loop.sp")) as handle:
            text = deck(handle.read(), header, netlist)
    except (OSError, ProbeError) as error:
        print(f"boost_probe: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "boost_probe.spice"), "w") as handle:
        handle.write(probe)
    with open(os.path.join(folder, "boost_loop.cir"), "w") as handle:
        handle.write(text)

    try:
        done = subprocess.run(["ngspice", "-b", "boost_loop.cir"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, ROOT=ROOT),
                              timeout=1200)
    except subprocess.TimeoutExpired:
        print("boost_probe: ngspice ran past 20 minutes", file=sys.stderr)
        return 1
    print(done.stdout + done.stderr)
    if done.returncode != 0 or not re.search(r"(?m)^boost_pm_deg = [-+0-9.eE]+\s*$", done.stdout):
        print("boost_probe: ngspice gave no boost_pm_deg", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
