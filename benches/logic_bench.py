import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                               "verilog")
RTL = "rtl/sagwake_seq.sv"
NETLIST = "build/seq/sagwake_seq.v"
NETLIST_SOURCES = [RTL, "scripts/synth_seq.ys"]
BENCH = ["benches/logic_tb.sv", "model/sagwake_model.sv"]
RESET_BENCH = "benches/logic_reset.sv"
TIMEOUT_S = 900

# lines of $error, $fatal and of Icarus itself that void a run
FIRED = re.compile(r"^(ERROR|FATAL)\b|: (error|sorry):", re.MULTILINE)


class LogicError(Exception):
    pass


def summary(text, name):
    """The count on the single "name = N" line of a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines of {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable summary: {lines[0]}")
    return int(match.group(1))


def refuse_fired(text):
    found = FIRED.search(text)
    if found:
        line = text[found.start():].splitlines()[0]
        raise LogicError(f"the run reported an error: {line}")


def bench_figures(text):
    """Failures and checks of logic_tb, whose failure lines must add up to its count."""
    refuse_fired(text)
    checks = summary(text, "checks")
    if checks == 0:
        raise LogicError("logic_tb made no check")
    failures = summary(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise LogicError(f"logic_tb lists {listed} failures and counts {failures}")
    return failures, checks


def reset_figures(text):
    """Unknown outputs and samples of one run of logic_reset."""
    refuse_fired(text)
    samples = summary(text, "samples")
    if samples == 0:
        raise LogicError("logic_reset took no sample")
    return summary(text, "reset_unknowns"), samples


def total(runs, what):
    """Failures or unknowns over every run, as {name: (count, checks or samples)}."""
    if not runs:
        raise LogicError(f"no {what} run")
    return sum(count for count, _ in runs.values())


def used_cells(netlist):
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.MULTILINE)))


def cell_models(library, names):
    """The kit's models of the named cells alone, since Icarus refuses the specify blocks of some others."""
    if not names:
        raise LogicError("the netlist instantiates no kit cell")
    models = ["`timescale 1ns/10ps", "`celldefine"]
    for name in names:
        found = re.search(rf"^module {name}\s*\(.*?^endmodule\b", library, re.MULTILINE | re.DOTALL)
        if not found:
            raise LogicError(f"the kit's Verilog has no model of {name}")
        models.append(found.group(0))
    models.append("`endcelldefine")
    return "\n\n".join(models) + "\n"


def check_fresh(built, sources):
    """A built file must be newer than each of its sources."""
    if not os.path.exists(built):
        raise LogicError(f"{built} is missing (make seq)")
    for source in sources:
        if os.path.getmtime(source) > os.path.getmtime(built):
            raise LogicError(f"{built} is older than {source} (make seq)")


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s, see {log}") from error
    with open(os.path.join(folder, log), "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    refuse_fired(done.stdout + done.stderr)
    return done.stdout


def project(path):
    return os.path.join(ROOT, path)


def simulate(name, top, sources, folder):
    log = f"{name}.log"
    if os.path.exists(os.path.join(folder, log)):
        os.remove(os.path.join(folder, log))
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top] + sources, folder, log)
    return run(["vvp", "-n", f"{name}.vvp"], folder, log)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or project(os.path.join("build", "logic"))
    try:
        os.makedirs(folder, exist_ok=True)
        check_fresh(project(NETLIST), [project(path) for path in NETLIST_SOURCES])
        with open(project(NETLIST)) as handle:
            cells = used_cells(handle.read())
        with open(os.path.join(STDCELL_VERILOG, "sg13g2_stdcell.v")) as handle:
            models = cell_models(handle.read(), cells)
        with open(os.path.join(folder, "cells.v"), "w") as handle:
            handle.write(models)
        designs = {"rtl": [project(RTL)],
                   "netlist": [project(NETLIST), "cells.v", os.path.join(STDCELL_VERILOG, "sg13g2_udp.v")]}

        # SEQUENCER AROUND THE MODEL, RTL AND NETLIST
        benches = {}
        outputs = {}
        for name, design in designs.items():
            outputs[name] = simulate(f"logic_tb_{name}", "logic_tb", [project(path) for path in BENCH] + design,
                                     folder)
            benches[name] = bench_figures(outputs[name])
        failures = total(benches, "logic_tb")

        # RESET TEST, RTL AND NETLIST
        runs = {name: reset_figures(simulate(f"reset_{name}", "logic_reset", [project(RESET_BENCH)] + design, folder))
                for name, design in designs.items()}
        unknowns = total(runs, "reset")
    except (OSError, LogicError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, (count, checks) in benches.items():
        print(f"# logic_tb on the {name}: {count} failures in {checks} checks")
        for line in outputs[name].splitlines():
            if line.startswith("FAIL "):
                print(f"# {line}")
    print(f"failures = {failures}")
    for name, (count, samples) in runs.items():
        print(f"# logic_reset on the {name}: {count} unknown outputs in {samples} samples")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
