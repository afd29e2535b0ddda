import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "model_speed.sv")
SEQUENCER = os.path.join(ROOT, "rtl", "sagwake_seq.sv")
OUTPUTS = 2000
TIMEOUT_S = 1800
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


class SpeedError(Exception):
    pass


def bench_figures(text):
    """Figures of model_speed.sv, refused unless every output came at the gain it was asked for."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("outputs", "gain4_outputs", "gain_mismatches", "worst_error_uv") if name not in found]
    if missing:
        raise SpeedError(f"the bench printed no {', '.join(missing)}")
    if found["outputs"] != OUTPUTS:
        raise SpeedError(f"{found['outputs']:.0f} outputs, {OUTPUTS} expected")
    if found["gain4_outputs"] <= 0 or found["gain4_outputs"] >= OUTPUTS:
        raise SpeedError(f"{found['gain4_outputs']:.0f} outputs at gain 4")
    if found["gain_mismatches"] != 0:
        raise SpeedError(f"{found['gain_mismatches']:.0f} outputs at the wrong gain")
    return found


def timed(command, folder, log):
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SpeedError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    seconds = time.monotonic() - start
    with open(os.path.join(folder, log), "a") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpeedError(f"{command[0]} failed, see {os.path.join(folder, log)}")
    return done.stdout, seconds


def icarus(model, folder):
    _, build_s = timed(["iverilog", "-g2012", "-o", "speed.vvp", "-s", "model_speed", BENCH, model, SEQUENCER],
                       folder, "icarus.log")
    text, run_s = timed(["vvp", "-n", "speed.vvp"], folder, "icarus.log")
    return bench_figures(text), build_s, run_s


def verilator(model, folder, binary):
    _, build_s = timed([binary, "--binary", "--timing", "-j", "1", "--top-module", "model_speed", "-Mdir", "obj",
                        "-o", "model_speed", BENCH, model, SEQUENCER], folder, "verilator.log")
    text, run_s = timed([os.path.join("obj", "model_speed")], folder, "verilator.log")
    return bench_figures(text), build_s, run_s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="append", help="model source, more than once for a comparison")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_speed"))
    parser.add_argument("--verilator", default="/usr/local/bin/verilator")
    parser.add_argument("--no-verilator", action="store_true")
    arguments = parser.parse_args()
    models = arguments.model or [os.path.join(ROOT, "model", "sagwake_model.sv")]

    rows = []
    try:
        for index, model in enumerate(models):
            model = os.path.abspath(model)
            if not os.path.isfile(model):
                raise SpeedError(f"no model {model}")
            runs = [("icarus", icarus)]
            if not arguments.no_verilator:
                if not shutil.which(arguments.verilator):
                    raise SpeedError(f"no {arguments.verilator}")
                runs.append(("verilator", lambda source, folder: verilator(source, folder, arguments.verilator)))
            for simulator, run in runs:
                folder = os.path.join(arguments.out, f"{index}_{simulator}")
                shutil.rmtree(folder, ignore_errors=True)
                os.makedirs(folder)
                figures, build_s, run_s = run(model, folder)
                rows.append((model, simulator, build_s, run_s, figures))
    except SpeedError as error:
        print(f"model_speed: {error}", file=sys.stderr)
        return 1

    print(f"# {OUTPUTS} outputs of benches/model_speed.sv, wall times in seconds")
    print(f"{'simulator':<10} {'build_s':>8} {'run_s':>8} {'gain4':>6} {'worst_uv':>9}  model")
    for model, simulator, build_s, run_s, figures in rows:
        if model.startswith(ROOT + os.sep):
            model = os.path.relpath(model, ROOT)
        print(f"{simulator:<10} {build_s:8.2f} {run_s:8.2f} {figures['gain4_outputs']:6.0f}"
              f" {figures['worst_error_uv']:9.3f}  {model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
