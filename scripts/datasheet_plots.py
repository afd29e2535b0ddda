import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "benches"))
from measure import MeasureError, crossings, first_after, read_table, settle_time, value_at  # noqa: E402

VIEWS = {"schematic": "schematic", "extracted": "leaf cells extracted"}
STAGE = ["v(outp)", "v(outn)", "v(phi2)", "v(en)", "v(ready)"]
SWEEP = (1e3, 2e9)  # loop.sp and noise.sp
SUPPLY_SWEEP = (1e3, 1e8)  # psrr_body.inc
ALTERNATING = {"stage": 9.9e-6, "stage4": 6.2e-6}  # start of each deck's alternating input
TOLERANCE = 1e-3


def read_sweep(path, columns, sweep=SWEEP):
    table = read_table(path, columns, scale="frequency")
    frequency = table["frequency"]
    # .noise ends on the last point of its grid, 1.995 GHz, short of the stop frequency
    if frequency[0] > sweep[0] * 1.05 or frequency[-1] < sweep[1] * 0.95:
        raise MeasureError(f"{path} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    return table


def read_stage(path, alternating):
    stage = read_table(path, STAGE)
    time = stage["time"]
    half = np.max(stage["v(phi2)"]) / 2
    try:
        phi2_rise = crossings(time, stage["v(phi2)"], half, "rise")
        phi2_fall = crossings(time, stage["v(phi2)"], half, "fall")

        # first wake-up
        enable = first_after(crossings(time, stage["v(en)"], half, "rise"), 0)
        ready = first_after(crossings(time, stage["v(ready)"], half, "rise"), enable)
        first = first_after(phi2_fall, ready)

        # one amplify phase of the alternating input
        start = first_after(phi2_rise, alternating)
        end = first_after(phi2_fall, start)
        differential = stage["v(outp)"] - stage["v(outn)"]
        final = value_at(time, differential, end)
        settle = settle_time(time, differential, start, end, TOLERANCE)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error

    return {
        "time": time, "differential": differential, "en": stage["v(en)"], "ready": stage["v(ready)"],
        "enable": enable, "first": first, "first_value": value_at(time, differential, first),
        "start": start, "end": end, "final": final, "settle": settle,
    }


def load(folder, corner):
    def path(bench, name):
        return os.path.join(folder, bench, corner, name)

    data = read_stage(path("stage", "stage.dat"), ALTERNATING["stage"])
    data["gain4"] = read_stage(path("stage4", "stage.dat"), ALTERNATING["stage4"])
    data["dm"] = read_sweep(path("loop", "loop_dm.dat"), ["dm_db", "dm_phase"])
    data["cm"] = read_sweep(path("loop", "loop_cm.dat"), ["cm_db", "cm_phase"])
    data["noise"] = read_sweep(path("noise", "noise.dat"), ["onoise_spectrum"])
    data["noise4"] = read_sweep(path("noise4", "noise.dat"), ["onoise_spectrum"])
    data["psrr"] = read_sweep(path("psrr", "psrr.dat"), ["cm_gain_db"], SUPPLY_SWEEP)
    data["psrr4"] = read_sweep(path("psrr4", "psrr.dat"), ["cm_gain_db"], SUPPLY_SWEEP)
    return data


def figure(rows, title, caption):
    fig, axes = plt.subplots(rows, 1, figsize=(5, 3.2), sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=9)
    fig.text(0.5, 0.01, textwrap.fill(caption, 85), ha="center", va="bottom", fontsize=6.5, color="0.3")
    for axis in axes[:, 0]:
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    return fig, axes[:, 0]


def save(fig, out, name):
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(os.path.join(out, name), dpi=100)
    plt.close(fig)


def draw(data, caption, out):
    time = data["time"]

    # WAKE-UP
    fig, (output, logic) = figure(2, "Wake-up and first output", caption)
    window = (time > data["enable"] - 0.3e-6) & (time < data["first"] + 0.6e-6)
    micro = time[window] * 1e6
    output.plot(micro, data["differential"][window], linewidth=0.8)
    output.plot(data["first"] * 1e6, data["first_value"], "o", markersize=4, label="first output")
    output.set_ylabel("outp - outn (V)", fontsize=7)
    output.legend(fontsize=6, loc="lower right")
    logic.plot(micro, data["en"][window], linewidth=0.8, label="en")
    logic.plot(micro, data["ready"][window], "--", linewidth=0.8, label="ready")
    logic.set_ylabel("en, ready (V)", fontsize=7)
    logic.set_xlabel("time (us)", fontsize=7)
    logic.legend(fontsize=6, loc="center right")
    save(fig, out, "datasheet_wakeup.png")

    # SETTLING
    fig, (output, error) = figure(2, "Settling of one amplify phase, 0.1 % band", caption)
    for setting, label in ((data, "gain 2"), (data["gain4"], "gain 4")):
        time = setting["time"]
        window = (time >= setting["start"]) & (time <= setting["end"])
        nano = (time[window] - setting["start"]) * 1e9
        band = TOLERANCE * abs(setting["final"]) * 1e3
        deviation = (setting["differential"][window] - setting["final"]) * 1e3
        line, = output.plot(nano, setting["differential"][window], linewidth=0.8, label=label)
        error.plot(nano, deviation, linewidth=0.8, color=line.get_color())
        for axis in (output, error):
            axis.axvline(setting["settle"] * 1e9, color=line.get_color(), linestyle=":", linewidth=0.8)
    for level in (-band, band):
        error.axhline(level, color="tab:red", linestyle="--", linewidth=0.7)
    error.set_ylim(-5 * band, 5 * band)
    output.set_ylabel("outp - outn (V)", fontsize=7)
    output.legend(fontsize=6, loc="lower right")
    error.set_ylabel("from final (mV)", fontsize=7)
    error.set_xlabel("time from the phi2 edge (ns)", fontsize=7)
    save(fig, out, "datasheet_settling.png")
    time = data["time"]

    # LOOP GAIN
    fig, (magnitude, phase) = figure(2, "Loop gain, amplify phase", caption)
    for loop, label in (("dm", "differential"), ("cm", "common mode")):
        table = data[loop]
        magnitude.semilogx(table["frequency"], table[f"{loop}_db"], linewidth=0.8, label=label)
        phase.semilogx(table["frequency"], table[f"{loop}_phase"], linewidth=0.8)
    magnitude.axhline(0, color="0.4", linewidth=0.7)
    phase.axhline(-180, color="0.4", linewidth=0.7)
    magnitude.set_ylabel("gain (dB)", fontsize=7)
    magnitude.legend(fontsize=6)
    phase.set_ylabel("phase (deg)", fontsize=7)
    phase.set_xlabel("frequency (Hz)", fontsize=7)
    phase.set_xlim(*SWEEP)
    save(fig, out, "datasheet_loops.png")

    # NOISE
    fig, (density,) = figure(1, "Differential output noise, amplify phase", caption)
    for name, label in (("noise", "gain 2"), ("noise4", "gain 4")):
        table = data[name]
        density.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, linewidth=0.8, label=label)
    density.set_ylabel("noise (nV/sqrt(Hz))", fontsize=7)
    density.set_xlabel("frequency (Hz)", fontsize=7)
    density.set_xlim(*SWEEP)
    density.legend(fontsize=6)
    save(fig, out, "datasheet_noise.png")

    # SUPPLY REJECTION
    fig, (rejection,) = figure(1, "Common-mode supply rejection, amplify phase", caption)
    for name, label in (("psrr", "gain 2"), ("psrr4", "gain 4")):
        table = data[name]
        rejection.semilogx(table["frequency"], -table["cm_gain_db"], linewidth=0.8, label=label)
    rejection.set_ylabel("rejection (dB)", fontsize=7)
    rejection.set_xlabel("frequency (Hz)", fontsize=7)
    rejection.set_xlim(*SUPPLY_SWEEP)
    rejection.legend(fontsize=6)
    save(fig, out, "datasheet_psrr.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff output folder.")
    parser.add_argument("folder", help="the spec folder of a signoff run or sim, holding BENCH/CORNER")
    parser.add_argument("--view", required=True, choices=sorted(VIEWS))
    parser.add_argument("--run", required=True, help="the signoff command that made the folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    # every table is read and checked before any picture is drawn
    try:
        data = load(args.folder, args.corner)
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
    draw(data, f"{VIEWS[args.view]}, {args.corner}, from: {args.run}", args.out)


if __name__ == "__main__":
    main()
