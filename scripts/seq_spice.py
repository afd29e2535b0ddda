"""Type out the synthesised sequencer as a SPICE subcircuit on the kit's standard cells.

Yosys's write_spice guesses the port order of cells that it has no module for and leaves
out the supplies, so the order is taken from the kit's own subcircuits here.
"""
import re
import sys

PORTS = ["vddd", "vss", "phi1", "phi2", "en", "rst_n", "gain4", "pwr_en", "pwr_enb", "pre", "ready", "g4",
         "gain4_out"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def kit_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def instances(verilog_text):
    body = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", body, flags=re.S)
    if not module:
        raise SystemExit("seq_spice: no module in the netlist")
    statements = [s.strip() for s in module.group(3).split(";") if s.strip()]
    found = []
    for statement in statements:
        first = statement.split()[0]
        if first in ("input", "output", "wire"):
            continue
        cell = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
        if not cell:
            raise SystemExit(f"seq_spice: cannot read '{statement[:60]}'")
        pins = dict(re.findall(r"\.(\w+)\(\s*([\w\[\]]+)\s*\)", cell.group(3)))
        found.append((cell.group(1), cell.group(2), pins))
    return module.group(1), found


def net_name(net):
    # Yosys names such as _0_ would read as ground once stripped, so they keep a prefix.
    name = re.sub(r"[^\w]", "_", net)
    return name if name[0].isalpha() else "n" + name


def main():
    verilog_path, kit_spice, out_path = sys.argv[1:4]
    ports = kit_ports(kit_spice)
    with open(verilog_path) as handle:
        module, cells = instances(handle.read())
    lines = [
        f"* {module}, typed out by scripts/seq_spice.py from the Yosys netlist {verilog_path}",
        f".subckt {module} {' '.join(PORTS)}",
    ]
    for cell, name, pins in cells:
        if cell not in ports:
            raise SystemExit(f"seq_spice: {cell} is not a kit cell")
        nodes = []
        for port in ports[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins:
                nodes.append(net_name(pins[port]))
            else:
                raise SystemExit(f"seq_spice: pin {port} of {name} ({cell}) is not connected")
        unknown = set(pins) - set(ports[cell])
        if unknown:
            raise SystemExit(f"seq_spice: {name} ({cell}) has pins {sorted(unknown)} the kit cell lacks")
        lines.append(f"x{net_name(name)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
