import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from boost_probe import deck  # noqa: E402
from measure import MeasureError, crossings, read_table, value_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# BLOCK RUNS
# deck, and the figures that the model takes from it
BLOCKS = {
    "ota_ac": ("benches/ota_ac.sp", ["gain_db", "unity_mhz"]),
    "model_core": ("benches/model_core.sp", ["out_offset_mv", "cm_offset_mv", "node_ff", "slew_ua"]),
    "caps": ("benches/blocks/caps.sp", ["csp_ff", "cfp_ff", "cxp_ff", "csn_ff", "cfn_ff", "cxn_ff"]),
    "switch_ron": ("benches/blocks/switch_ron.sp", ["ron_mid_ohm"]),
    "phase": ("benches/model_phase.sp", ["p1d_fall_ns"]),
    "bias_start": ("benches/model_bias.sp", ["settle_ns"]),
}

# SCHEDULE
# One wake-up with en just after a phi1 edge, then one level for each period. A level and its
# gain4 are applied in the middle of the amplify phase before the one that shows them, so gain4
# is registered at the phi1 edge that starts their sample. The gain-2 levels come first and the
# gain-4 levels, within gain 4's full scale, after them in the same transient.
PERIOD_NS = 500.0
EN_RISE_NS = 540.5
FIRST_OUTPUT_NS = 1990.5
EDGE_NS = 5.0
GAIN4_EDGE_NS = 1.0
AGREEMENT_LEVELS_V = [0.25, -0.25, 0.125, -0.125, 0.05, -0.05, 0.0]
AGREEMENT4_LEVELS_V = [0.125, -0.125, 0.0625, -0.0625, 0.025, -0.025, 0.0]
LINEARITY_LEVELS_V = [round(0.025 * step, 4) for step in range(-12, 13)]
OVERRANGE_LEVELS_V = [0.3, -0.3, 0.35, -0.35]
SIMULATORS_TIMEOUT_S = 1800
# Block runs and the stage run need nothing of each other, so they share a small pool, one thread each.
# The stage run goes first, being the longest. MODEL_BENCH_WORKERS can shrink the pool on a shared machine.
WORKERS = int(os.environ.get("MODEL_BENCH_WORKERS") or 4)

MODEL_SOURCES = ["model/sagwake_model.sv", "rtl/sagwake_seq.sv", "benches/model_levels.sv"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
# An ngspice run is refused on its exit code, an error line or a stalled transient. Every deck's
# figures are also required to be present, which catches a measure that found no event.
SPICE_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|interrupted")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(Exception):
    pass


def figures_of(text):
    """Every "name = number" line of a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise ModelError(f"{word} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def element_value(path, name):
    """Value of a two-terminal element, as the netlist or fixture gives it."""
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == name.lower():
                if len(words) < 4:
                    raise ModelError(f"{name} in {path} has no value")
                return spice_number(words[3])
    raise ModelError(f"{path} has no element {name}")


def run_ngspice(name, text, folder):
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    start = time.monotonic()
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, ROOT=ROOT), timeout=SIMULATORS_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name} ran past {SIMULATORS_TIMEOUT_S} s") from error
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
        handle.write(f"\nmodel_bench: {name} took {time.monotonic() - start:.1f} s\n")
    if done.returncode != 0 or SPICE_FAILED.search(done.stdout + done.stderr):
        raise ModelError(f"{name} failed, see {name}.log")
    return done.stdout


def run_all(runs, folder):
    """Every (name, deck text) run in the pool; their outputs by name, or the first failure raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = {name: pool.submit(run_ngspice, name, text, folder) for name, text in runs}
        return {name: future.result() for name, future in started.items()}


def block_runs(header, netlist):
    runs = []
    for name, (path, _) in BLOCKS.items():
        with open(os.path.join(ROOT, path)) as handle:
            runs.append((name, deck(handle.read(), header, netlist)))
    return runs


def block_figures(outputs):
    figures = {}
    for name, (_, wanted) in BLOCKS.items():
        found = figures_of(outputs[name])
        missing = [figure for figure in wanted if figure not in found]
        if missing:
            raise ModelError(f"{name} gave no {', '.join(missing)}")
        figures.update({f"{name}.{figure}": found[figure] for figure in wanted})
    return figures


def model_parameters(blocks):
    """The model's parameters from the block figures, in its own units."""
    cs = (blocks["caps.csp_ff"] + blocks["caps.csn_ff"]) / 2 * 1e-15
    cf = (blocks["caps.cfp_ff"] + blocks["caps.cfn_ff"]) / 2 * 1e-15
    cx = (blocks["caps.cxp_ff"] + blocks["caps.cxn_ff"]) / 2 * 1e-15
    node = blocks["model_core.node_ff"] * 1e-15
    a0 = 10 ** (blocks["ota_ac.gain_db"] / 20)
    beta = (cf + cx) / node

    # the output offset at zero input and gain 2, where model_core runs, referred back to the OTA input
    offset = blocks["model_core.out_offset_mv"] * 1e-3 * beta * (1 + 1 / (a0 * beta))
    load = (element_value("benches/stage_fixture.inc", "cloadp")
            + element_value("spice/sagwake.spice", "cwire_outp"))
    return {
        "A0_VV": a0,
        "UNITY_HZ": blocks["ota_ac.unity_mhz"] * 1e6,
        "SLEW_A": blocks["model_core.slew_ua"] * 1e-6,
        "CS_F": cs,
        "CF_F": cf,
        "CX_F": cx,
        "CNODE_F": node,
        "CLOAD_F": load,
        "RON_OHM": blocks["switch_ron.ron_mid_ohm"],
        "OFFSET_V": offset,
        "CM_OFFSET_V": blocks["model_core.cm_offset_mv"] * 1e-3,
        "BIAS_START_NS": blocks["bias_start.settle_ns"],
        "P1D_DELAY_NS": blocks["phase.p1d_fall_ns"],
    }


def settings(levels, gain4=False):
    """(level, gain4) pairs, all at one gain setting."""
    return [(level, gain4) for level in levels]


def schedule(points):
    """(time_ns, level, gain4): the first point from the start, each later one half a period before its sampling."""
    if not points:
        raise ModelError("no input levels")
    steps = [(0.0, *points[0])]
    for index, point in enumerate(points[1:]):
        steps.append((FIRST_OUTPUT_NS - PERIOD_NS / 4 + index * PERIOD_NS - 0.5, *point))
    return steps


def stop_ns(levels):
    return FIRST_OUTPUT_NS + (len(levels) - 1) * PERIOD_NS + 60.0


def write_levels(folder, points):
    """levels.txt for the model, and levels.inc with the same input and gain4 schedule for the deck."""
    steps = schedule(points)
    with open(os.path.join(folder, "levels.txt"), "w") as handle:
        for time_ns, level, gain4 in steps:
            handle.write(f"{time_ns:.3f} {level:.6f} {int(gain4)}\n")

    # input, ramped over EDGE_NS up to each change
    inputs = [f"0 {steps[0][1]:.6f}"]
    for time_ns, level, _ in steps[1:]:
        inputs.append(f"{time_ns - EDGE_NS:.3f}n {inputs[-1].split()[1]}")
        inputs.append(f"{time_ns:.3f}n {level:.6f}")

    # gain4 on vddd levels, with 1 ns edges ending at each change of setting
    gains = [f"0 {{{int(steps[0][2])}*vddd}}"]
    for (_, _, before), (time_ns, _, after) in zip(steps, steps[1:]):
        if after != before:
            gains.append(f"{time_ns - GAIN4_EDGE_NS:.3f}n {{{int(before)}*vddd}}")
            gains.append(f"{time_ns:.3f}n {{{int(after)}*vddd}}")
    with open(os.path.join(folder, "levels.inc"), "w") as handle:
        handle.write(f".param en_rise={EN_RISE_NS * 1e-9:.6e}\n")
        handle.write(f".csparam stop_time={stop_ns(points) * 1e-9:.6e}\n")
        handle.write("vin vid_src 0 pwl(" + "\n+ ".join(inputs) + ")\n")
        handle.write("vgain4 gain4_src 0 pwl(" + "\n+ ".join(gains) + ")\n")


def run_model(folder, parameters, points, vdd):
    """Model samples as (time_ns, sampled input, differential output, gain4_out), and its ready time."""
    overrides = dict(parameters, VDD_V=vdd, EN_RISE_NS=EN_RISE_NS, STOP_NS=stop_ns(points))
    command = ["iverilog", "-g2012", "-o", "model.vvp", "-s", "model_levels"]
    for name, value in overrides.items():
        command += ["-P", f"model_levels.{name}={value:.9e}"]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    for step in (command, ["vvp", "-n", "model.vvp"]):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=SIMULATORS_TIMEOUT_S)
        with open(os.path.join(folder, "model.log"), "a") as handle:
            handle.write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise ModelError(f"{step[0]} failed, see model.log")
    return parse_model(done.stdout)


def parse_model(text):
    samples, ready, finished = [], [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("sample", "ready", "done"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError as error:
            raise ModelError(f"unreadable model line: {line}") from error
        if words[0] == "sample" and len(numbers) == 5 and numbers[4] in (0.0, 1.0):
            samples.append((*numbers[:3], bool(numbers[4])))
        elif words[0] == "ready" and len(numbers) == 1:
            ready.append(numbers[0])
        elif words[0] == "done" and len(numbers) == 1:
            finished = True
        else:
            raise ModelError(f"unreadable model line: {line}")
    if not finished:
        raise ModelError("the model stopped before its end")
    if not ready:
        raise ModelError("the model never raised ready")
    return samples, ready[0]


def stage_samples(table, vddd, count):
    """Stage samples (time_ns, sampled input, differential output, gain4_out) at each phi2 falling
    edge from the first one after ready."""
    time = table["time"]
    half = vddd / 2
    ready = crossings(time, table["v(ready)"], half, "rise")
    if ready.size == 0:
        raise MeasureError("ready never rises")
    phi1_fall = crossings(time, table["v(phi1)"], half, "fall")
    phi2_fall = crossings(time, table["v(phi2)"], half, "fall")
    ends = phi2_fall[phi2_fall > ready[0]][:count]
    if ends.size < count:
        raise MeasureError(f"{ends.size} amplify phases after ready, {count} needed")
    difference = table["v(outp)"] - table["v(outn)"]
    inputs = table["v(inp)"] - table["v(inn)"]
    gain4_out = table["v(gain4_out)"]
    samples = []
    for end in ends:
        sampled = phi1_fall[phi1_fall < end]
        if sampled.size == 0:
            raise MeasureError("no sampling phase before an amplify phase")
        samples.append((float(end) * 1e9, value_at(time, inputs, float(sampled[-1])),
                        value_at(time, difference, float(end)), value_at(time, gain4_out, float(end)) > half))
    return samples, float(ready[0]) * 1e9


def compare(model, stage, points):
    """Model output less stage output, sample by sample, once both are shown to sample the same
    levels and to report the gain setting of each."""
    if len(model) < len(points) or len(stage) < len(points):
        raise ModelError(f"{len(model)} model and {len(stage)} stage samples for {len(points)} levels")
    differences = []
    for model_sample, stage_sample, (level, gain4) in zip(model, stage, points):
        model_ns, model_in, model_out, model_gain4 = model_sample
        stage_ns, stage_in, stage_out, stage_gain4 = stage_sample
        if abs(model_ns - stage_ns) > 2.0:
            raise ModelError(f"samples at {model_ns:.1f} and {stage_ns:.1f} ns do not line up")
        if abs(model_in - level) > 2e-3 or abs(stage_in - level) > 5e-3:
            raise ModelError(f"sampled inputs {model_in:.4f} and {stage_in:.4f} V differ from level {level} V")
        if model_gain4 != gain4 or stage_gain4 != gain4:
            raise ModelError(f"gain4_out of the model ({int(model_gain4)}) and the stage ({int(stage_gain4)}) at"
                             f" {stage_ns:.1f} ns, gain4 was {int(gain4)}")
        differences.append(model_out - stage_out)
    return differences


def worst_mv(differences):
    if not differences:
        raise ModelError("no differences to judge")
    return max(abs(value) for value in differences) * 1e3


def worst_by_setting(differences, points):
    """Largest difference in mV among the gain-2 points and among the gain-4 points."""
    if len(differences) != len(points):
        raise ModelError(f"{len(differences)} differences for {len(points)} levels")
    gain2 = [difference for difference, (_, gain4) in zip(differences, points) if not gain4]
    gain4 = [difference for difference, (_, gain4) in zip(differences, points) if gain4]
    return worst_mv(gain2), worst_mv(gain4)


def closed_loop_gain(parameters, gain4=False):
    feedback = parameters["CF_F"] + (0.0 if gain4 else parameters["CX_F"])
    ideal = (parameters["CS_F"] + parameters["CF_F"] + parameters["CX_F"]) / feedback
    beta = feedback / parameters["CNODE_F"]
    return ideal / (1 + 1 / (parameters["A0_VV"] * beta))


def fit(levels, outputs, ideal):
    """Gain error against ideal (%) and integral nonlinearity against the best line (% of full scale)."""
    inputs = np.asarray(levels, dtype=float)
    values = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or np.ptp(inputs) == 0:
        raise ModelError("a fit needs three or more distinct levels")
    slope, intercept = np.polyfit(inputs, values, 1)
    residual = values - (slope * inputs + intercept)
    full_scale = ideal * np.ptp(inputs)
    return (slope / ideal - 1) * 100, float(np.max(np.abs(residual)) / full_scale * 100)


def overrange(levels, outputs, beyond, beyond_outputs):
    """Largest departure past full scale from the line fitted within it, in % of that line's value there."""
    if len(beyond) != len(beyond_outputs) or not beyond:
        raise ModelError("no matching points past full scale")
    slope, intercept = np.polyfit(np.asarray(levels, dtype=float), np.asarray(outputs, dtype=float), 1)
    worst = 0.0
    for level, output in zip(beyond, beyond_outputs):
        line = slope * level + intercept
        worst = max(worst, abs(output - line) / abs(line) * 100)
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--linearity", action="store_true")
    arguments = parser.parse_args()
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD") or vdd)
    except (KeyError, ValueError) as error:
        print(f"model_bench: corner not given: {error}", file=sys.stderr)
        return 1

    # gain 2, past full scale for the linearity record, then gain 4
    gain2 = settings(AGREEMENT_LEVELS_V)
    beyond = settings(OVERRANGE_LEVELS_V) if arguments.linearity else []
    gain4 = settings(AGREEMENT4_LEVELS_V, gain4=True)
    points = gain2 + beyond + gain4
    try:
        # block runs and the transistor stage
        write_levels(folder, points)
        with open(os.path.join(ROOT, "benches", "model_stage.sp")) as handle:
            stage_run = ("model_stage", deck(handle.read(), header, netlist))
        outputs = run_all([stage_run] + block_runs(header, netlist), folder)
        blocks = block_figures(outputs)
        parameters = model_parameters(blocks)
        table = read_table(os.path.join(folder, "model_stage.dat"),
                           ["v(outp)", "v(outn)", "v(vcm)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)", "v(en)",
                            "v(ready)", "v(gain4_out)"])
        stage, stage_ready = stage_samples(table, vddd, len(points))
        model, model_ready = run_model(folder, parameters, points, vdd)
        differences = compare(model, stage, points)
        judged = differences[:len(gain2)] + differences[len(gain2) + len(beyond):]
        error2, error4 = worst_by_setting(judged, gain2 + gain4)
        if arguments.linearity:
            sweep_folder = os.path.join(folder, "sweep")
            os.makedirs(sweep_folder, exist_ok=True)
            write_levels(sweep_folder, settings(LINEARITY_LEVELS_V))
            sweep, _ = run_model(sweep_folder, parameters, settings(LINEARITY_LEVELS_V), vdd)
            if len(sweep) < len(LINEARITY_LEVELS_V):
                raise ModelError("the model sweep gave too few samples")
        figures = {
            "model_gain": f"{closed_loop_gain(parameters):.6f}",
            "model_gain4": f"{closed_loop_gain(parameters, gain4=True):.6f}",
            "model_ready_ns": f"{model_ready - EN_RISE_NS:.1f}",
            "stage_ready_ns": f"{stage_ready - EN_RISE_NS:.1f}",
            "wake_error_mv": f"{abs(differences[0]) * 1e3:.4f}",
            "error_mv": f"{error2:.4f}",
            "error_gain4_mv": f"{error4:.4f}",
        }
        if arguments.linearity:
            gain_error, inl = fit([sample[1] for sample in sweep], [sample[2] for sample in sweep], 2.0)
            stage_outputs = [sample[2] for sample in stage]
            count = len(gain2)
            stage_gain_error, stage_inl = fit(AGREEMENT_LEVELS_V, stage_outputs[:count], 2.0)
            overrange_pct = overrange(AGREEMENT_LEVELS_V, stage_outputs[:count], OVERRANGE_LEVELS_V,
                                      stage_outputs[count:count + len(beyond)])
            figures.update({
                "model_gain_error_pct": f"{gain_error:.4f}",
                "model_inl_pct": f"{inl:.5f}",
                "stage_gain_error_pct": f"{stage_gain_error:.4f}",
                "stage_inl_pct": f"{stage_inl:.5f}",
                "stage_overrange_pct": f"{overrange_pct:.4f}",
            })
    except (OSError, ModelError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    print("# model_* figures are from the real-number model, stage_* from the transistors with the core as"
          " signoff gives it, and error_mv (gain 2) and error_gain4_mv (gain 4) are the model's settled"
          " output less the transistors'")
    for name, value in blocks.items():
        print(f"# block {name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"# model parameter {name} = {value:.6g}")
    for (level, gain4), (_, _, model_out, _), (_, _, stage_out, _) in zip(points, model, stage):
        print(f"# gain {4 if gain4 else 2}, level {level:+.4f} V: model {model_out * 1e3:.3f} mV,"
              f" stage {stage_out * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
