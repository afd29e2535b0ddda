import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
from measure import (MeasureError, crossings, gain_flags, mode_figures, overshoot, read_table,  # noqa: E402
                     settle_time, stage_figures)
from waveforms import PERIOD, VDDD, square, stage_columns  # noqa: E402

STEP = 0.25e-9


def synthetic_stage(gain=2.0, tau=10e-9, wake_errors=(0.002, 0.005), wake_cm=(0.003, 0.008),
                    current=150e-6, ready_delay=(1220e-9, 780e-9), overshoots=(0.0, 0.0)):
    """A stage run as the testbench sees it, with known figures."""
    time = np.arange(0, 10e-6, STEP)
    phi1 = square(time, 10e-9, 230e-9)
    phi2 = square(time, 260e-9, 230e-9)
    wakes = [540e-9, 4980e-9]
    en = np.where((time > wakes[0]) & (time < 3100e-9) | (time > wakes[1]), VDDD, 0.0)
    ready = np.zeros_like(time)
    for wake, delay, end in zip(wakes, ready_delay, [3100e-9, 10e-6]):
        ready[(time > wake + delay) & (time < end)] = VDDD
    # input: held per wake-up, then alternating from the phase sampled at 8 us
    vid = np.where(time < 3800e-9, 0.25, -0.25)
    for k, start in enumerate(np.arange(7.875e-6, 10e-6, PERIOD)):
        vid[time > start] = 0.25 if k % 2 == 0 else -0.25
    differential = np.zeros_like(time)
    common = np.zeros_like(time)
    first_phases = [wake + delay for wake, delay in zip(wakes, ready_delay)]
    for number, start in enumerate(np.arange(260e-9, 10e-6, PERIOD)):
        # held from the end of phase 2 until phase 1 resets it
        inside = (time >= start) & (time < start + 250e-9)
        sampled = vid[np.searchsorted(time, start - 30e-9)]
        target = gain * sampled
        for ready_time, error, cm in zip(first_phases, wake_errors, wake_cm):
            if start < ready_time < start + 230e-9:
                target *= 1 - error
                common[inside] = cm
        elapsed = time[inside] - start
        # a bump past the final value near 8 tau, the phases taking the two sizes in turn
        bump = overshoots[number % 2] * np.exp(-((elapsed - 8 * tau) / (2 * tau)) ** 2)
        differential[inside] = target * (1 - np.exp(-elapsed / tau) + bump)
    vcm = np.full_like(time, 0.6)
    return {
        **stage_columns(time, vcm, common, differential, vid, phi1, phi2),
        "v(en)": en,
        "v(ready)": ready,
        "i(vdda)": np.full_like(time, -current),
    }


def test_stage_known_answers():
    figures = stage_figures(synthetic_stage(), VDDD)
    assert figures["gain"] == pytest.approx(2.0, abs=1e-4)
    expected_settle = -10e-9 * math.log(1e-3) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected_settle, abs=0.5)
    assert figures["ready_ns"] == pytest.approx(1220, abs=1)
    assert figures["first_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(8, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(150, abs=0.1)


def test_stage_overshoot_in_both_orders():
    forward = stage_figures(synthetic_stage(overshoots=(0.02, 0.005)), VDDD)
    backward = stage_figures(synthetic_stage(overshoots=(0.005, 0.02)), VDDD)
    # the 2 % bump less the exponential's own 100 exp(-8) % still to go at its peak
    assert forward["overshoot_pct"] == pytest.approx(2.0 - 100 * math.exp(-8), abs=0.005)
    assert backward["overshoot_pct"] == pytest.approx(2.0 - 100 * math.exp(-8), abs=0.005)
    assert stage_figures(synthetic_stage(), VDDD)["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_stage_gain_scales():
    assert stage_figures(synthetic_stage(gain=1.0), VDDD)["gain"] == pytest.approx(1.0, abs=1e-4)


def test_stage_worst_in_both_orders():
    forward = stage_figures(synthetic_stage(wake_errors=(0.002, 0.005), wake_cm=(0.003, 0.008),
                                            ready_delay=(1220e-9, 780e-9)), VDDD)
    backward = stage_figures(synthetic_stage(wake_errors=(0.005, 0.002), wake_cm=(0.008, 0.003),
                                             ready_delay=(780e-9, 1300e-9)), VDDD)
    assert forward["first_error_pct"] == pytest.approx(backward["first_error_pct"], abs=0.01)
    assert forward["cm_error_mv"] == pytest.approx(backward["cm_error_mv"], abs=0.05)
    assert forward["first_cm_error_mv"] == pytest.approx(8, abs=0.05)
    assert backward["first_cm_error_mv"] == pytest.approx(8, abs=0.05)
    assert forward["ready_ns"] == pytest.approx(1220, abs=1)
    assert backward["ready_ns"] == pytest.approx(1300, abs=1)


def test_stage_each_wake_up():
    figures = stage_figures(synthetic_stage(), VDDD)
    assert figures["ready_ns_wake1"] == pytest.approx(1220, abs=1)
    assert figures["ready_ns_wake2"] == pytest.approx(780, abs=1)
    assert figures["first_error_pct_wake1"] == pytest.approx(0.2, abs=0.01)
    assert figures["first_error_pct_wake2"] == pytest.approx(0.5, abs=0.01)
    assert figures["first_cm_error_mv_wake1"] == pytest.approx(3, abs=0.05)
    assert "ready_ns_wake3" not in figures


def test_stage_first_common_mode_below_vcm():
    figures = stage_figures(synthetic_stage(wake_cm=(-0.009, 0.003)), VDDD)
    assert figures["first_cm_error_mv"] == pytest.approx(9, abs=0.05)
    assert figures["first_cm_error_mv_wake2"] == pytest.approx(3, abs=0.05)


def test_stage_without_ready_fails():
    table = synthetic_stage()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        stage_figures(table, VDDD)


def test_crossing_edges():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    assert crossings(time, signal, 0.5, "rise") == pytest.approx([1 / 12], abs=1e-4)
    assert crossings(time, signal, 0.5, "fall") == pytest.approx([5 / 12], abs=1e-4)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 300e-9, 0.1e-9)
    signal = 0.5 * (1 - np.exp(-time / 20e-9))
    assert settle_time(time, signal, 0, 299e-9, 1e-3) == pytest.approx(20e-9 * math.log(1e3), rel=1e-3)


def test_settle_time_of_a_falling_step():
    time = np.arange(0, 300e-9, 0.1e-9)
    signal = -0.5 * (1 - np.exp(-time / 20e-9))
    assert settle_time(time, signal, 0, 299e-9, 1e-3) == pytest.approx(20e-9 * math.log(1e3), rel=1e-3)


def test_overshoot_rising_and_falling():
    time = np.arange(0, 230e-9, 0.1e-9)
    ringing = 1 - np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 80e-9)
    peak = np.max(ringing) - ringing[-1]
    assert overshoot(time, 0.5 * ringing, 0, time[-1]) == pytest.approx(peak, rel=1e-3)
    assert overshoot(time, -0.5 * ringing, 0, time[-1]) == pytest.approx(peak, rel=1e-3)
    assert 0.02 < peak < 0.05


def test_overshoot_of_a_monotonic_step_is_zero():
    time = np.arange(0, 230e-9, 0.1e-9)
    assert overshoot(time, -0.5 * (1 - np.exp(-time / 10e-9)), 0, time[-1]) == 0


def test_overshoot_of_a_flat_signal_fails():
    time = np.arange(0, 230e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        overshoot(time, np.full_like(time, 0.3), 0, time[-1])


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_table(tmp_path):
    path = write_table(tmp_path / "ok.dat", [" time v(a)", "0 1", "1e-9 2"])
    table = read_table(path, ["v(a)"])
    assert list(table["v(a)"]) == [1.0, 2.0]


def test_read_table_missing_column(tmp_path):
    path = write_table(tmp_path / "missing.dat", [" time v(a)", "0 1", "1e-9 2"])
    with pytest.raises(MeasureError):
        read_table(path, ["v(b)"])


def test_read_table_garbled(tmp_path):
    path = write_table(tmp_path / "garbled.dat", [" time v(a)", "0 1", "1e-9 nonsense"])
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.dat"), ["v(a)"])


def test_read_table_frequency_scale(tmp_path):
    path = write_table(tmp_path / "ac.dat", [" frequency dm_db", "1e3 60", "1e6 20"])
    table = read_table(path, ["dm_db"], scale="frequency")
    assert list(table["frequency"]) == [1e3, 1e6]
    with pytest.raises(MeasureError):
        read_table(path, ["dm_db"])


def synthetic_mode(settings=(0, 0, 0, 1, 1, 1, 0, 0, 0), reported=None, errors=None, cm=0.002,
                   ready_gap=None, edge_offset=100e-9):
    """A mode run: one output a period from 1.99 us on, at the setting that gain4 held at the
    phi1 edge starting its sample, gain4 changing edge_offset after that edge."""
    periods = len(settings) + 3
    time = np.arange(0, periods * PERIOD, STEP)
    phi1 = square(time, 10e-9, 230e-9)
    phi2 = square(time, 260e-9, 230e-9)
    ready = np.where(time > 1.6e-6, VDDD, 0.0)
    if ready_gap is not None:
        ready[(time > ready_gap[0]) & (time < ready_gap[1])] = 0.0
    vid = np.where(np.mod(time - 375e-9, 2 * PERIOD) < PERIOD, -0.125, 0.125)
    gain4 = np.zeros_like(time)
    gain4_out = np.zeros_like(time)
    differential = np.zeros_like(time)
    reported = settings if reported is None else reported
    errors = [0.0] * len(settings) if errors is None else errors
    for index, setting in enumerate(settings):
        period = index + 3
        edge = 10e-9 + period * PERIOD
        if setting:
            gain4[(time >= edge - PERIOD + edge_offset) & (time < edge + edge_offset)] = VDDD
        start = 260e-9 + period * PERIOD
        inside = (time >= start) & (time < start + 250e-9)
        sampled = vid[np.searchsorted(time, start - 30e-9)]
        differential[inside] = (4.0 if setting else 2.0) * sampled * (1 + errors[index])
        if reported[index]:
            gain4_out[(time >= start) & (time < start + PERIOD)] = VDDD
    vcm = np.full_like(time, 0.6)
    return {
        **stage_columns(time, vcm, cm, differential, vid, phi1, phi2),
        "v(ready)": ready,
        "v(gain4)": gain4,
        "v(gain4_out)": gain4_out,
    }


def test_mode_known_answers():
    figures = mode_figures(synthetic_mode(), VDDD)
    assert figures["mode_outputs"] == 9
    assert figures["mode_gain4_outputs"] == 3
    assert figures["mode_wrong_gain"] == 0
    assert figures["mode_ready_low"] == 0
    assert figures["mode_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["mode_cm_mv"] == pytest.approx(2.0, abs=1e-3)


def test_mode_error_against_later_outputs_either_order():
    early = [0.0, 0.0, 0.0, 0.003, 0.0, 0.0, 0.001, 0.0, 0.0]
    late = [0.0, 0.0, 0.0, 0.001, 0.0, 0.0, 0.003, 0.0, 0.0]
    assert mode_figures(synthetic_mode(errors=early), VDDD)["mode_error_pct"] == pytest.approx(0.3, rel=1e-3)
    assert mode_figures(synthetic_mode(errors=late), VDDD)["mode_error_pct"] == pytest.approx(0.3, rel=1e-3)


def test_mode_output_at_other_gain_than_reported():
    settings = (0, 0, 0, 1, 1, 1, 0, 0, 0)
    reported = (0, 0, 0, 0, 1, 1, 0, 0, 0)
    assert mode_figures(synthetic_mode(settings, reported=reported), VDDD)["mode_wrong_gain"] == 1


def test_mode_setting_one_sample_late():
    # the stage and gain4_out agree, but the change reached the sample after the one it was due for
    table = synthetic_mode((0, 0, 0, 1, 1, 1, 0, 0, 0))
    late = synthetic_mode((0, 0, 0, 0, 1, 1, 1, 0, 0))
    table["v(gain4)"] = late["v(gain4)"]
    shifted = synthetic_mode((0, 0, 0, 1, 1, 1, 0, 0, 0))
    assert mode_figures(shifted, VDDD)["mode_wrong_gain"] == 0
    assert mode_figures(table, VDDD)["mode_wrong_gain"] == 2


def test_mode_change_inside_window_either_way():
    # the stage took both changes one sample late, which is right only inside the window
    def late_by(before):
        table = synthetic_mode((0, 0, 0, 0, 1, 1, 1, 0, 0))
        time = table["time"]
        rise, fall = 10e-9 + 6 * PERIOD - before, 10e-9 + 9 * PERIOD - before
        table["v(gain4)"] = np.where((time >= rise) & (time < fall), VDDD, 0.0)
        return mode_figures(table, VDDD)["mode_wrong_gain"]

    assert late_by(0.3e-9) == 0
    assert late_by(5e-9) == 2


def test_mode_ready_low_counted():
    figures = mode_figures(synthetic_mode(ready_gap=(3.3e-6, 3.6e-6)), VDDD)
    assert figures["mode_ready_low"] == 1
    assert figures["mode_outputs"] == 8


def test_mode_missing_column_fails(tmp_path):
    path = tmp_path / "mode.dat"
    path.write_text("time v(outp)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(MeasureError):
        read_table(str(path), ["v(outp)", "v(gain4_out)"])


def test_mode_without_ready_fails():
    table = synthetic_mode()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        mode_figures(table, VDDD)


def test_gain_flags_follow_gain4_out_while_ready():
    table = synthetic_mode((0, 0, 0, 1, 1, 1, 0, 0, 0))
    assert gain_flags(table, VDDD) == [False, False, False, True, True, True, False, False, False]
    table["v(gain4_out)"] = VDDD - table["v(gain4_out)"]
    assert gain_flags(table, VDDD) == [True, True, True, False, False, False, True, True, True]


def test_gain_flags_without_ready_fails():
    table = synthetic_mode()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        gain_flags(table, VDDD)


def test_post_prints_figures_and_refuses_a_missing_table(tmp_path, monkeypatch, capsys):
    from measure import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert post("test_post", "missing.dat", ["v(outp)"], lambda table, vddd: {"x": 1.0}) == 1
    (tmp_path / "run.dat").write_text("time v(outp)\n0 0.6\n1e-9 0.7\n")
    assert post("test_post", "run.dat", ["v(outp)"], lambda table, vddd: {"top_v": float(table["v(outp)"][-1])}) == 0
    assert "top_v = 0.7" in capsys.readouterr().out
