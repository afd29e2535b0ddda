import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, supply_step_figures  # noqa: E402
from waveforms import PERIOD, VDDD, square, stage_columns  # noqa: E402

STEP = 0.5e-9
STEP_UP = 2800e-9
STEP_DOWN = 4300e-9


def synthetic_step(gain=2.0, cm_up=(0.006, 0.004, 0.002), cm_down=(-0.005, -0.003, -0.001),
                   error_up=(4e-4, 2e-4, 1e-4), error_down=(1e-4, 0.0, 0.0), supply_step=0.05,
                   vcmfb_shift=0.0018):
    """A supply-step run as the testbench sees it: outputs held through each phase 2 at
    gain times the input sampled at the fall of phi1, with a known error and common mode
    after each step."""
    time = np.arange(0, 5.5e-6, STEP)
    phi1 = square(time, 10e-9, 230e-9)
    phi2 = square(time, 260e-9, 230e-9)
    ready = np.where(time > 1220e-9, VDDD, 0.0)
    vid = np.where(np.mod(time - 375e-9, 2 * PERIOD) < PERIOD, -0.25, 0.25)
    vdda = np.where((time > STEP_UP) & (time < STEP_DOWN), 1.2 + supply_step, 1.2)
    differential = np.zeros_like(time)
    common = np.zeros_like(time)
    vcmfb = np.full_like(time, 0.28)
    ends = np.arange(490e-9, 5.5e-6, PERIOD)
    after_up = [end for end in ends if STEP_UP < end < STEP_DOWN]
    after_down = [end for end in ends if end > STEP_DOWN]
    for end in ends:
        start = end - 230e-9
        inside = (time >= start) & (time < end + 20e-9)
        sampled = vid[np.searchsorted(time, start - 30e-9)]
        error, cm = 0.0, 0.0
        if end in after_up:
            error, cm = error_up[after_up.index(end)], cm_up[after_up.index(end)]
        if end in after_down:
            error, cm = error_down[after_down.index(end)], cm_down[after_down.index(end)]
        differential[inside] = gain * sampled * (1 + error)
        common[inside] = cm
        if end in after_up:
            vcmfb[inside] += vcmfb_shift
    vcm = np.full_like(time, 0.6)
    return {
        **stage_columns(time, vcm, common, differential, vid, phi1, phi2),
        "v(ready)": ready,
        "v(vdda)": vdda,
        "v(xdut.vcmfb)": vcmfb,
        "v(xdut.xstage.vbn)": np.full_like(time, 0.28),
    }


def test_known_answers():
    figures = supply_step_figures(synthetic_step(), VDDD)
    assert figures["supply_cm_mv"] == pytest.approx(6, abs=0.01)
    assert figures["supply_diff_pct"] == pytest.approx(0.04, abs=1e-4)
    assert figures["cm_up1_mv"] == pytest.approx(6, abs=0.01)
    assert figures["cm_down1_mv"] == pytest.approx(-5, abs=0.01)
    assert figures["diff_down1_pct"] == pytest.approx(0.01, abs=1e-4)
    assert figures["vcmfb_up1_mv"] == pytest.approx(1.8, abs=0.01)
    assert figures["vbn_up1_mv"] == pytest.approx(0, abs=0.01)
    assert figures["outputs_before"] == 3


def test_worst_in_both_orders():
    larger_down = supply_step_figures(synthetic_step(cm_up=(0.002, 0.001, 0.0), cm_down=(-0.009, 0.0, 0.0),
                                                     error_up=(1e-4, 0, 0), error_down=(7e-4, 0, 0)), VDDD)
    assert larger_down["supply_cm_mv"] == pytest.approx(9, abs=0.01)
    assert larger_down["supply_diff_pct"] == pytest.approx(0.07, abs=1e-4)
    larger_up = supply_step_figures(synthetic_step(cm_up=(0.009, 0.001, 0.0), cm_down=(-0.002, 0.0, 0.0),
                                                   error_up=(7e-4, 0, 0), error_down=(1e-4, 0, 0)), VDDD)
    assert larger_up["supply_cm_mv"] == pytest.approx(9, abs=0.01)
    assert larger_up["supply_diff_pct"] == pytest.approx(0.07, abs=1e-4)


def test_negative_error_counts():
    figures = supply_step_figures(synthetic_step(error_up=(-5e-4, 0, 0), error_down=(0, 0, 0)), VDDD)
    assert figures["supply_diff_pct"] == pytest.approx(0.05, abs=1e-4)


def test_reference_has_the_same_input_sign():
    # at gain 4 a reference of the other sign would read an error near 200%
    figures = supply_step_figures(synthetic_step(gain=4.0), VDDD)
    assert figures["supply_diff_pct"] < 0.1


def test_supply_without_step_fails():
    with pytest.raises(MeasureError):
        supply_step_figures(synthetic_step(supply_step=0.0), VDDD)


def test_step_of_wrong_size_fails():
    with pytest.raises(MeasureError):
        supply_step_figures(synthetic_step(supply_step=0.1), VDDD)


def test_without_ready_fails():
    table = synthetic_step()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        supply_step_figures(table, VDDD)
