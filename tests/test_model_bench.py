import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model_bench  # noqa: E402
from model_bench import (ModelError, closed_loop_gain, compare, figures_of, fit, model_parameters,  # noqa: E402
                         parse_model, run_model, schedule, spice_number, stage_samples, worst_mv)

BLOCKS = {
    "ota_ac.gain_db": 60.0,
    "ota_ac.unity_mhz": 30.0,
    "model_core.out_offset_mv": 2.0,
    "model_core.cm_offset_mv": -1.0,
    "model_core.node_ff": 1000.0,
    "model_core.slew_ua": 30.0,
    "caps.csp_ff": 390.0,
    "caps.cfp_ff": 400.0,
    "caps.csn_ff": 410.0,
    "caps.cfn_ff": 400.0,
    "switch_ron.ron_mid_ohm": 400.0,
    "phase.p1d_fall_ns": 3.0,
    "bias_start.settle_ns": 200.0,
}


def test_figures_of():
    text = "noise\ngain_db = 66.2\n# block x = 1\nunity_mhz = 3.4e1 \nbad = 1.2.3x\n"
    assert figures_of(text) == {"gain_db": 66.2, "unity_mhz": 34.0}


def test_spice_numbers():
    assert spice_number("1p") == pytest.approx(1e-12)
    assert spice_number("20f") == pytest.approx(20e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("500") == 500
    with pytest.raises(ModelError):
        spice_number("1pf")


def test_parameters_known_answer():
    parameters = model_parameters(BLOCKS)
    assert parameters["A0_VV"] == pytest.approx(1000)
    assert parameters["CS_F"] == pytest.approx(400e-15)
    assert parameters["CF_F"] == pytest.approx(400e-15)
    assert parameters["CLOAD_F"] == pytest.approx(1.02e-12)
    assert parameters["UNITY_HZ"] == pytest.approx(30e6)
    # 2 mV at the output, times beta of 0.4 and the loop's 1.0025
    assert parameters["OFFSET_V"] == pytest.approx(2e-3 * 0.4 * 1.0025)
    assert closed_loop_gain(parameters) == pytest.approx(2 / (1 + 1 / 400))


def test_schedule():
    steps = schedule([0.25, -0.25, 0.1])
    assert steps[0] == (0.0, 0.25)
    assert [time for time, _ in steps[1:]] == pytest.approx([1865.0, 2365.0])
    with pytest.raises(ModelError):
        schedule([])


def test_parse_model():
    text = "ready 1760.500\nsample 1990.500 0.25 0.4995 0.6\nsample 2490.500 -0.25 -0.4995 0.6\ndone 2600.0\n"
    samples, ready = parse_model(text)
    assert ready == 1760.5
    assert samples == [(1990.5, 0.25, 0.4995), (2490.5, -0.25, -0.4995)]


@pytest.mark.parametrize("text", [
    "ready 1760.5\nsample 1990.5 0.25 0.4995 0.6\n",
    "sample 1990.5 0.25 0.4995 0.6\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25 x 0.6\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25\ndone 2600\n",
])
def test_parse_model_refuses(text):
    with pytest.raises(ModelError):
        parse_model(text)


def test_compare_sign_and_worst():
    levels = [0.25, -0.25]
    model = [(1990.5, 0.25, 0.5010), (2490.5, -0.25, -0.4990)]
    stage = [(1990.6, 0.2501, 0.5000), (2490.6, -0.2501, -0.5000)]
    differences = compare(model, stage, levels)
    assert differences == pytest.approx([1e-3, 1e-3])
    assert worst_mv([0.5e-3, -2e-3]) == pytest.approx(2.0)
    assert worst_mv([-2e-3, 0.5e-3]) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        worst_mv([])


def test_compare_refuses():
    levels = [0.25, -0.25]
    model = [(1990.5, 0.25, 0.5), (2490.5, -0.25, -0.5)]
    with pytest.raises(ModelError):
        compare(model, [(1990.5, 0.25, 0.5)], levels)
    with pytest.raises(ModelError):
        compare(model, [(1995.5, 0.25, 0.5), (2490.5, -0.25, -0.5)], levels)
    with pytest.raises(ModelError):
        compare(model, [(1990.5, -0.25, 0.5), (2490.5, 0.25, -0.5)], levels)


def test_fit_known_answer():
    levels = [-0.2, -0.1, 0.0, 0.1, 0.2]
    gain_error, inl = fit(levels, [1.99 * level + 1e-3 for level in levels], 2.0)
    assert gain_error == pytest.approx(-0.5)
    assert inl == pytest.approx(0.0, abs=1e-9)
    bent = [2 * level for level in levels]
    bent[2] += 0.8e-3
    _, inl = fit(levels, bent, 2.0)
    # residual at the middle point is 0.8 mV less its share of the fitted offset, over 0.8 V
    assert inl == pytest.approx((0.8e-3 - 0.8e-3 / 5) / 0.8 * 100)
    with pytest.raises(ModelError):
        fit([0.1, 0.1, 0.1], [0.2, 0.2, 0.2], 2.0)


def stage_table(output):
    time = np.arange(0, 2600e-9, 0.5e-9)
    phase = np.mod(time, 500e-9)
    phi1 = np.where((phase > 10.5e-9) & (phase < 240.5e-9), 1.2, 0.0)
    phi2 = np.where((phase > 260.5e-9) & (phase < 490.5e-9), 1.2, 0.0)
    ready = np.where(time > 1760.5e-9, 1.2, 0.0)
    level = np.where(time < 1865e-9, 0.25, -0.25)
    return {"time": time, "v(phi1)": phi1, "v(phi2)": phi2, "v(ready)": ready, "v(inp)": 0.6 + level / 2,
            "v(inn)": 0.6 - level / 2, "v(outp)": 0.6 + output(time) / 2, "v(outn)": 0.6 - output(time) / 2}


def test_stage_samples_known_answer():
    table = stage_table(lambda time: np.where(time < 2000e-9, 0.499, -0.498))
    samples, ready = stage_samples(table, 1.2, 2)
    assert ready == pytest.approx(1760.5, abs=0.5)
    assert [round(sample[0]) for sample in samples] == [1990, 2490]
    assert samples[0][1:] == pytest.approx((0.25, 0.499))
    assert samples[1][1:] == pytest.approx((-0.25, -0.498))
    with pytest.raises(model_bench.MeasureError):
        stage_samples(table, 1.2, 3)


def test_model_follows_its_equations(tmp_path):
    parameters = model_parameters(BLOCKS)
    levels = [0.25, -0.2, 0.1]
    model_bench.write_levels(str(tmp_path), levels)
    samples, ready = run_model(str(tmp_path), parameters, levels, 1.2)
    assert ready == pytest.approx(1760.5)
    gain = closed_loop_gain(parameters)
    shift = parameters["OFFSET_V"] / 0.4 / (1 + 1 / 400)
    for (_, sampled, output), level in zip(samples, levels):
        assert sampled == pytest.approx(level, abs=1e-6)
        assert output == pytest.approx(gain * level + shift, abs=1e-5)


def test_model_refuses_missing_parameters(tmp_path):
    parameters = dict(model_parameters(BLOCKS), A0_VV=0.0)
    model_bench.write_levels(str(tmp_path), [0.25])
    with pytest.raises(ModelError):
        run_model(str(tmp_path), parameters, [0.25], 1.2)


def test_overrange_known_answer_and_order():
    levels = [-0.2, 0.0, 0.2]
    outputs = [-0.4, 0.0, 0.4]
    # 0.3 V gives 0.594 V against 0.6 V on the line, 1 %; -0.3 V is 0.5 % short
    assert model_bench.overrange(levels, outputs, [0.3, -0.3], [0.594, -0.597]) == pytest.approx(1.0)
    assert model_bench.overrange(levels, outputs, [-0.3, 0.3], [-0.597, 0.594]) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        model_bench.overrange(levels, outputs, [0.3], [])


@pytest.mark.parametrize("log, failed", [
    ("gain_db = 66.2\nerror_mv = 0.1\n", False),
    ("Error: no such vector outp\n", True),
    ("  error: bias_start measure missed its event\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    ("Simulation interrupted due to error!\n", True),
])
def test_spice_failures(log, failed):
    assert bool(model_bench.SPICE_FAILED.search(log)) == failed
