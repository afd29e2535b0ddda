import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model_bench  # noqa: E402
from model_bench import (ModelError, closed_loop_gain, compare, figures_of, fit, model_parameters,  # noqa: E402
                         parse_model, run_model, schedule, settings, spice_number, stage_samples,
                         worst_by_setting, worst_mv)

BLOCKS = {
    "ota_ac.gain_db": 60.0,
    "ota_ac.unity_mhz": 30.0,
    "model_core.out_offset_mv": 2.0,
    "model_core.cm_offset_mv": -1.0,
    "model_core.node_ff": 1000.0,
    "model_core.slew_ua": 30.0,
    "caps.csp_ff": 390.0,
    "caps.cfp_ff": 195.0,
    "caps.cxp_ff": 190.0,
    "caps.csn_ff": 410.0,
    "caps.cfn_ff": 205.0,
    "caps.cxn_ff": 210.0,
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
    assert parameters["CF_F"] == pytest.approx(200e-15)
    assert parameters["CX_F"] == pytest.approx(200e-15)
    assert parameters["CNODE_F"] == pytest.approx(1000e-15)
    assert parameters["CLOAD_F"] == pytest.approx(1.02e-12)
    assert parameters["UNITY_HZ"] == pytest.approx(30e6)
    assert parameters["SLEW_A"] == pytest.approx(30e-6)
    # 2 mV at the output at gain 2, times beta of 0.4 and the loop's 1.0025
    assert parameters["OFFSET_V"] == pytest.approx(2e-3 * 0.4 * 1.0025)
    # loop gains of 400 at gain 2 and 200 at gain 4
    assert closed_loop_gain(parameters) == pytest.approx(2 / (1 + 1 / 400))
    assert closed_loop_gain(parameters, gain4=True) == pytest.approx(4 / (1 + 1 / 200))


def test_parameters_refuse_missing_figure():
    blocks = dict(BLOCKS)
    del blocks["caps.cxn_ff"]
    with pytest.raises(KeyError):
        model_parameters(blocks)


def test_schedule():
    steps = schedule(settings([0.25, -0.25]) + settings([0.1], gain4=True))
    assert steps[0] == (0.0, 0.25, False)
    assert [time for time, _, _ in steps[1:]] == pytest.approx([1865.0, 2365.0])
    assert [gain4 for _, _, gain4 in steps] == [False, False, True]
    with pytest.raises(ModelError):
        schedule([])


def test_levels_files(tmp_path):
    model_bench.write_levels(str(tmp_path), settings([0.25, -0.25]) + settings([0.125, -0.1], gain4=True))
    lines = (tmp_path / "levels.txt").read_text().split("\n")
    assert lines[:4] == ["0.000 0.250000 0", "1865.000 -0.250000 0", "2365.000 0.125000 1", "2865.000 -0.100000 1"]
    deck = (tmp_path / "levels.inc").read_text()
    # one change of setting, its 1 ns edge ending where the gain-4 level starts
    gain4 = deck[deck.index("vgain4 gain4_src 0 pwl("):]
    assert gain4.split("(", 1)[1].split() == ["0", "{0*vddd}", "+", "2364.000n", "{0*vddd}", "+", "2365.000n",
                                             "{1*vddd})"]
    assert ".csparam stop_time=3.550500e-06" in deck


def test_parse_model():
    text = "ready 1760.500\nsample 1990.500 0.25 0.4995 0.6 0\nsample 2490.500 -0.125 -0.499 0.6 1\ndone 2600.0\n"
    samples, ready = parse_model(text)
    assert ready == 1760.5
    assert samples == [(1990.5, 0.25, 0.4995, False), (2490.5, -0.125, -0.499, True)]


@pytest.mark.parametrize("text", [
    "ready 1760.5\nsample 1990.5 0.25 0.4995 0.6 0\n",
    "sample 1990.5 0.25 0.4995 0.6 0\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25 x 0.6 0\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25 0.4995 0.6\ndone 2600\n",
    "ready 1760.5\nsample 1990.5 0.25 0.4995 0.6 2\ndone 2600\n",
])
def test_parse_model_refuses(text):
    with pytest.raises(ModelError):
        parse_model(text)


def test_compare_sign_and_worst():
    points = settings([0.25]) + settings([-0.125], gain4=True)
    model = [(1990.5, 0.25, 0.5010, False), (2490.5, -0.125, -0.4990, True)]
    stage = [(1990.6, 0.2501, 0.5000, False), (2490.6, -0.1251, -0.5000, True)]
    differences = compare(model, stage, points)
    assert differences == pytest.approx([1e-3, 1e-3])
    assert worst_mv([0.5e-3, -2e-3]) == pytest.approx(2.0)
    assert worst_mv([-2e-3, 0.5e-3]) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        worst_mv([])


def test_worst_by_setting():
    points = settings([0.25, -0.25]) + settings([0.125, -0.125], gain4=True)
    assert worst_by_setting([0.5e-3, -1e-3, 2e-3, -3e-3], points) == pytest.approx((1.0, 3.0))
    assert worst_by_setting([-1e-3, 0.5e-3, -3e-3, 2e-3], points) == pytest.approx((1.0, 3.0))
    # the settings are told apart by their flags, not by their order
    mixed = [points[2], points[0], points[3], points[1]]
    assert worst_by_setting([2e-3, 0.5e-3, -3e-3, -1e-3], mixed) == pytest.approx((1.0, 3.0))
    with pytest.raises(ModelError):
        worst_by_setting([1e-3, 1e-3], settings([0.25, -0.25]))
    with pytest.raises(ModelError):
        worst_by_setting([1e-3], points)


def test_compare_refuses():
    points = settings([0.25, -0.25])
    model = [(1990.5, 0.25, 0.5, False), (2490.5, -0.25, -0.5, False)]
    with pytest.raises(ModelError):
        compare(model, [(1990.5, 0.25, 0.5, False)], points)
    with pytest.raises(ModelError):
        compare(model, [(1995.5, 0.25, 0.5, False), (2490.5, -0.25, -0.5, False)], points)
    with pytest.raises(ModelError):
        compare(model, [(1990.5, -0.25, 0.5, False), (2490.5, 0.25, -0.5, False)], points)


@pytest.mark.parametrize("model_gain4, stage_gain4", [(True, False), (False, True), (True, True)])
def test_compare_refuses_wrong_gain(model_gain4, stage_gain4):
    points = settings([0.25])
    model = [(1990.5, 0.25, 0.5, model_gain4)]
    stage = [(1990.5, 0.25, 0.5, stage_gain4)]
    with pytest.raises(ModelError):
        compare(model, stage, points)
    assert compare([(1990.5, 0.1, 0.4, True)], [(1990.5, 0.1, 0.4, True)], settings([0.1], gain4=True)) == [0.0]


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
    # gain 4 reported from the second amplify phase after ready
    gain4_out = np.where(time > 2260.5e-9, 1.2, 0.0)
    return {"time": time, "v(phi1)": phi1, "v(phi2)": phi2, "v(ready)": ready, "v(inp)": 0.6 + level / 2,
            "v(inn)": 0.6 - level / 2, "v(outp)": 0.6 + output(time) / 2, "v(outn)": 0.6 - output(time) / 2,
            "v(gain4_out)": gain4_out}


def test_stage_samples_known_answer():
    table = stage_table(lambda time: np.where(time < 2000e-9, 0.499, -0.998))
    samples, ready = stage_samples(table, 1.2, 2)
    assert ready == pytest.approx(1760.5, abs=0.5)
    assert [round(sample[0]) for sample in samples] == [1990, 2490]
    assert samples[0][1:3] == pytest.approx((0.25, 0.499))
    assert samples[1][1:3] == pytest.approx((-0.25, -0.998))
    assert [sample[3] for sample in samples] == [False, True]
    with pytest.raises(model_bench.MeasureError):
        stage_samples(table, 1.2, 3)


# Cs 400 fF, Cf and Cx 200 fF, CNODE_F 1000 fF, so beta is 0.4 at gain 2 and 0.2 at gain 4. A
# faster OTA leaves no settling error at gain 4.
def test_model_follows_its_equations(tmp_path):
    parameters = dict(model_parameters(BLOCKS), UNITY_HZ=100e6)
    points = settings([0.25, -0.2, 0.1]) + settings([0.125, -0.1, 0.0], gain4=True)
    model_bench.write_levels(str(tmp_path), points)
    samples, ready = run_model(str(tmp_path), parameters, points, 1.2)
    assert ready == pytest.approx(1760.5)
    assert len(samples) == len(points)
    offset = parameters["OFFSET_V"]
    for (_, sampled, output, gain4), (level, setting) in zip(samples, points):
        assert gain4 == setting
        assert sampled == pytest.approx(level, abs=1e-6)
        if setting:
            expected = (4 * level + offset / 0.2) / (1 + 1 / 200)
        else:
            expected = (2 * level + offset / 0.4) / (1 + 1 / 400)
        assert output == pytest.approx(expected, abs=1e-5)


SLEW_BENCH = """`timescale 1ns / 1ps
module slew_bench;
  real inp = 0.725, inn = 0.475, vcm = 0.6, outp, outn;
  logic phi1 = 0, phi2 = 0, en = 0, rst_n = 1, gain4 = 0, ready, gain4_out;
  sagwake_model #(.A0_VV(1000.0), .UNITY_HZ(30.0e6), .SLEW_A(5.0e-6), .CS_F(400.0e-15), .CF_F(200.0e-15),
    .CX_F(200.0e-15), .CNODE_F(1000.0e-15), .CLOAD_F(1.0e-12), .RON_OHM(400.0), .BIAS_START_NS(100.0),
    .P1D_DELAY_NS(3.0), .REFRESH_NS(1.0)) dut (.*);
  initial begin
    #10 en = 1;
    repeat (2) begin #100 phi1 = 1; #200 phi1 = 0; #20 phi2 = 1; #200 phi2 = 0; #20; end
    #100 phi1 = 1; #200 phi1 = 0; #20 phi2 = 1;
    #10.5 $display("early %.9f", outp - outn);
    #20 $display("late %.9f", outp - outn);
    $finish;
  end
endmodule
"""


def test_model_slews_at_its_rate(tmp_path):
    # From reset, 0.5 V away from its target and 5 uA of output current, the output ramps at
    # 2 x 5 uA / (1 pF + 400 fF x 0.6) = 8.065 mV/ns until the error is slew x tau = 8.065 mV/ns x
    # 13.26 ns = 107 mV, which takes 48.6 ns. Both reads fall on the 1 ns refresh grid plus 0.5 ns,
    # so each sees the value of 10 ns and 30 ns after p2 rose.
    (tmp_path / "slew_bench.sv").write_text(SLEW_BENCH)
    sources = [os.path.join(model_bench.ROOT, source) for source in model_bench.MODEL_SOURCES[:2]]
    subprocess.run(["iverilog", "-g2012", "-o", "slew.vvp", "-s", "slew_bench", "slew_bench.sv", *sources],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "slew.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    values = dict(line.split() for line in done.stdout.splitlines() if line.startswith(("early", "late")))
    early, late = float(values["early"]), float(values["late"])
    slope = 2 * 5e-6 / (1e-12 + 400e-15 * 0.6) * 1e-9
    assert early == pytest.approx(10 * slope, rel=1e-3)
    assert (late - early) / 20 == pytest.approx(slope, rel=1e-3)


def test_model_refuses_missing_parameters(tmp_path):
    parameters = dict(model_parameters(BLOCKS), A0_VV=0.0)
    model_bench.write_levels(str(tmp_path), settings([0.25]))
    with pytest.raises(ModelError):
        run_model(str(tmp_path), parameters, settings([0.25]), 1.2)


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
