"""Figures of the sagwake testbenches, taken from waveforms that ngspice writes with wrdata."""
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns, scale="time"):
    """Read a wrdata table (single scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in [scale, *columns] if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has an unreadable line: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has {scale} running backwards")
    return {name: data[:, header.index(name)] for name in [scale, *columns]}


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"no data at {instant:.4g} s")
    return float(np.interp(instant, time, signal))


def first_after(times, instant):
    later = times[times > instant]
    if later.size == 0:
        raise MeasureError(f"no edge after {instant:.4g} s")
    return float(later[0])


def last_before(times, instant):
    earlier = times[times < instant]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {instant:.4g} s")
    return float(earlier[-1])


def settle_time(time, signal, start, end, tolerance):
    """Time after start at which signal last leaves tolerance (relative) about its value at end."""
    final = value_at(time, signal, end)
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero, so a relative band is undefined")
    window = (time >= start) & (time <= end)
    outside = np.nonzero(window & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return end - start
    # interpolate the exit from the band between the last sample outside and the next one
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(signal[last] - final), abs(signal[last + 1] - final)
    exit_time = t0 + (e0 - band) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return min(exit_time, end) - start


def overshoot(time, signal, start, end):
    """Largest excursion of signal past its value at end, in the direction of the step from
    start, as a fraction of that step. A monotonic approach gives 0."""
    final = value_at(time, signal, end)
    step = final - value_at(time, signal, start)
    if step == 0:
        raise MeasureError("the step is zero, so an overshoot is undefined")
    window = (time >= start) & (time <= end)
    return max(0.0, float(np.max(np.sign(step) * (signal[window] - final))) / abs(step))


def output_signals(table):
    """Differential output, output common mode against vcm and differential input."""
    differential = table["v(outp)"] - table["v(outn)"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2 - table["v(vcm)"]
    input_difference = table["v(inp)"] - table["v(inn)"]
    return differential, common, input_difference


def phase_edges(table, half):
    """Falling edges of phi1, rising and falling edges of phi2."""
    time = table["time"]
    return (crossings(time, table["v(phi1)"], half, "fall"),
            crossings(time, table["v(phi2)"], half, "rise"),
            crossings(time, table["v(phi2)"], half, "fall"))


def stage_figures(table, vddd, reference_phases=2, tolerance=1e-3):
    """Figures of the stage testbench.

    Wake-ups are found at the rising edges of en. The first amplified output of a wake-up is
    taken at the phi2 falling edge that ends the phase in which ready rose, and compared with
    the output reference_phases later, while the input is held. Phases after the last
    reference whose input differs in sign from the phase before are the alternating phases.
    """
    time = table["time"]
    half = vddd / 2
    differential, common, input_difference = output_signals(table)
    phi1_fall, phi2_rise, phi2_fall = phase_edges(table, half)
    en_rise = crossings(time, table["v(en)"], half, "rise")
    ready_rise = crossings(time, table["v(ready)"], half, "rise")
    if en_rise.size == 0:
        raise MeasureError("en never rises")

    ready_ns, first_error, first_cm = [], [], []
    last_reference = 0.0
    for wake in en_rise:
        ready = first_after(ready_rise, wake)
        falling_en = crossings(time, table["v(en)"], half, "fall")
        if np.any((falling_en > wake) & (falling_en < ready)):
            raise MeasureError(f"en fell before ready after the wake-up at {wake:.4g} s")
        first = first_after(phi2_fall, ready)
        later = phi2_fall[phi2_fall > ready]
        if later.size <= reference_phases:
            raise MeasureError(f"no reference phase after the wake-up at {wake:.4g} s")
        reference = float(later[reference_phases])
        falling_en_after = falling_en[falling_en > first]
        if falling_en_after.size and falling_en_after[0] < reference:
            raise MeasureError(f"en fell before the reference phase of the wake-up at {wake:.4g} s")
        first_value = value_at(time, differential, first)
        reference_value = value_at(time, differential, reference)
        ready_ns.append((ready - wake) * 1e9)
        first_error.append(abs(first_value - reference_value) / abs(reference_value) * 100)
        first_cm.append(abs(value_at(time, common, first)) * 1e3)
        last_reference = max(last_reference, reference)

    samples = []
    for end in phi2_fall[phi2_fall > last_reference]:
        start = last_before(phi2_rise, end)
        sampled = last_before(phi1_fall, start)
        samples.append((start, end, value_at(time, input_difference, sampled),
                        value_at(time, differential, end)))
    alternating = [samples[k] for k in range(1, len(samples))
                   if np.sign(samples[k][2]) != np.sign(samples[k - 1][2])]
    if len(alternating) < 2:
        raise MeasureError("fewer than two alternating phases after the wake-ups")
    inputs = np.array([sample[2] for sample in alternating])
    outputs = np.array([sample[3] for sample in alternating])
    if np.ptp(inputs) == 0:
        raise MeasureError("the alternating input does not change")
    gain = np.polyfit(inputs, outputs, 1)[0]
    settle = [settle_time(time, differential, start, end, tolerance) * 1e9
              for start, end, _, _ in alternating]
    overshoot_pct = [overshoot(time, differential, start, end) * 100
                     for start, end, _, _ in alternating]
    cm_error = first_cm + [abs(value_at(time, common, end)) * 1e3 for _, end, _, _ in alternating]

    # analog current over whole periods of the alternating run
    begin = last_before(phi2_fall, alternating[0][0])
    finish = alternating[-1][1]
    window = (time >= begin) & (time <= finish)
    current = -np.trapezoid(table["i(vdda)"][window], time[window]) / (finish - begin)

    figures = {
        "gain": float(gain),
        "settle_ns": max(settle),
        "overshoot_pct": max(overshoot_pct),
        "ready_ns": max(ready_ns),
        "first_error_pct": max(first_error),
        "cm_error_mv": max(cm_error),
        "first_cm_error_mv": max(first_cm),
        "idd_ua": float(current * 1e6),
    }
    for number, wake in enumerate(zip(ready_ns, first_error, first_cm), start=1):
        figures[f"ready_ns_wake{number}"] = wake[0]
        figures[f"first_error_pct_wake{number}"] = wake[1]
        figures[f"first_cm_error_mv_wake{number}"] = wake[2]
    return figures


def gain_flags(table, vddd):
    """Level of gain4_out (True for gain 4) at every phi2 falling edge while ready is high."""
    time = table["time"]
    half = vddd / 2
    flags = []
    for end in crossings(time, table["v(phi2)"], half, "fall"):
        if value_at(time, table["v(ready)"], end) > half:
            flags.append(value_at(time, table["v(gain4_out)"], end) > half)
    if not flags:
        raise MeasureError("ready is never high at a phi2 falling edge")
    return flags


def mode_figures(table, vddd, window=1e-9, gains=(2.0, 4.0)):
    """Figures of the mode testbench, which changes gain4 while the stage runs.

    Every output taken while ready is high must be at the gain that gain4_out reports for it,
    and at the setting that gain4 held at the phi1 rising edge that started its sample, except
    where gain4 crossed within window of that edge, where either setting is right. Each output
    is compared with the last output of the run at the same setting and input.
    """
    time = table["time"]
    half = vddd / 2
    differential, common, input_difference = output_signals(table)
    phi1_rise = crossings(time, table["v(phi1)"], half, "rise")
    phi1_fall, phi2_rise, phi2_fall = phase_edges(table, half)
    ready_rise = crossings(time, table["v(ready)"], half, "rise")
    gain4_edges = np.concatenate([crossings(time, table["v(gain4)"], half, edge) for edge in ("rise", "fall")])
    if ready_rise.size == 0:
        raise MeasureError("ready never rises")

    outputs = []
    ready_low = 0
    wrong = 0
    for end in phi2_fall[phi2_fall > ready_rise[0]]:
        if value_at(time, table["v(ready)"], end) < half:
            ready_low += 1
            continue
        start = last_before(phi2_rise, end)
        edge = last_before(phi1_rise, start)
        sampled = value_at(time, input_difference, last_before(phi1_fall, start))
        if sampled == 0:
            raise MeasureError(f"the input sampled for the output at {end:.4g} s is zero")
        reported = value_at(time, table["v(gain4_out)"], end) > half
        scheduled = value_at(time, table["v(gain4)"], edge) > half
        either = bool(np.any(np.abs(gain4_edges - edge) < window))
        value = value_at(time, differential, end)
        ratio = value / sampled
        nearest = min(range(len(gains)), key=lambda k: abs(ratio - gains[k]))
        if nearest != int(reported) or (reported != scheduled and not either):
            wrong += 1
        outputs.append((int(reported), np.sign(sampled), value, abs(value_at(time, common, end))))
    if len(outputs) < 2:
        raise MeasureError("fewer than two outputs while ready is high")

    errors = []
    for index, (setting, sign, value, _) in enumerate(outputs):
        later = [other for other in outputs[index:] if other[0] == setting and other[1] == sign]
        reference = later[-1][2]
        errors.append(abs(value - reference) / abs(reference) * 100)
    return {
        "mode_error_pct": max(errors),
        "mode_cm_mv": max(output[3] for output in outputs) * 1e3,
        "mode_wrong_gain": wrong,
        "mode_ready_low": ready_low,
        "mode_outputs": len(outputs),
        "mode_gain4_outputs": sum(output[0] for output in outputs),
    }


def post(name, data, columns, figures_of):
    """Print the figures of a deck's table in the signoff run folder, or fail with the reason."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    try:
        figures = figures_of(read_table(os.path.join(folder, data), columns), vddd)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def supply_step_figures(table, vddd, step=0.05):
    """Figures of the supply-step testbench.

    The supply steps up by step and later back down. Its edges are found where v(vdda) crosses
    half a step above its level when ready rose. Every output after ready is taken at a phi2
    falling edge with the sign of the input sampled for it. Each output after a step is compared
    with the last output before the first step that had the same input sign, and its common mode
    with the reference. vcmfb and vbn are given against their values at that last output.
    """
    time = table["time"]
    half = vddd / 2
    differential, common, input_difference = output_signals(table)
    supply = table["v(vdda)"]
    phi1_fall, phi2_rise, phi2_fall = phase_edges(table, half)
    ready_rise = crossings(time, table["v(ready)"], half, "rise")
    if ready_rise.size == 0:
        raise MeasureError("ready never rises")
    ready = float(ready_rise[0])
    base = value_at(time, supply, ready)
    up = crossings(time, supply, base + step / 2, "rise")
    down = crossings(time, supply, base + step / 2, "fall")
    if up.size != 1 or down.size != 1 or not ready < up[0] < down[0]:
        raise MeasureError(f"the supply does not step up once and back once after ready "
                           f"({up.size} rising and {down.size} falling crossings)")
    step_up, step_down = float(up[0]), float(down[0])
    stepped = value_at(time, supply, (step_up + step_down) / 2) - base
    if abs(stepped - step) > 0.2 * step:
        raise MeasureError(f"the supply stepped by {stepped * 1e3:.1f} mV, not {step * 1e3:.1f} mV")

    outputs = []
    for end in phi2_fall[phi2_fall > ready]:
        start = last_before(phi2_rise, end)
        sampled = value_at(time, input_difference, last_before(phi1_fall, start))
        if sampled == 0:
            raise MeasureError(f"the input sampled for the output at {end:.4g} s is zero")
        outputs.append((end, np.sign(sampled), value_at(time, differential, end),
                        value_at(time, common, end)))
    before = [output for output in outputs if output[0] < step_up]
    if not before:
        raise MeasureError("no output between ready and the first step")
    references = {}
    for _, sign, value, _ in before:
        references[sign] = value
    if len(references) < 2:
        raise MeasureError("the outputs before the first step do not have both input signs")
    last = before[-1][0]
    vcmfb_before = value_at(time, table["v(xdut.vcmfb)"], last)
    vbn_before = value_at(time, table["v(xdut.xstage.vbn)"], last)

    figures = {}
    worst_cm, worst_differential = [], []
    for name, begin, finish in (("up", step_up, step_down), ("down", step_down, time[-1])):
        after = [output for output in outputs if begin < output[0] <= finish]
        if not after:
            raise MeasureError(f"no output after the step {name}")
        for number, (end, sign, value, cm) in enumerate(after, start=1):
            error = abs(value - references[sign]) / abs(references[sign]) * 100
            worst_cm.append(abs(cm) * 1e3)
            worst_differential.append(error)
            figures[f"cm_{name}{number}_mv"] = cm * 1e3
            figures[f"diff_{name}{number}_pct"] = error
            figures[f"vcmfb_{name}{number}_mv"] = (value_at(time, table["v(xdut.vcmfb)"], end) - vcmfb_before) * 1e3
            figures[f"vbn_{name}{number}_mv"] = (value_at(time, table["v(xdut.xstage.vbn)"], end) - vbn_before) * 1e3
    return {"supply_cm_mv": max(worst_cm), "supply_diff_pct": max(worst_differential),
            "outputs_before": len(before), **figures}
