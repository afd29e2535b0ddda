import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from model_speed import SpeedError, bench_figures  # noqa: E402

GOOD = """outputs = 2000
gain4_outputs = 500
gain_mismatches = 0
worst_error_uv = 1.715
end_ns = 1001490.5
model_speed.sv:133: $finish called at 1001490501 (1ps)
"""


def test_bench_figures_known_answer():
    figures = bench_figures(GOOD)
    assert figures["outputs"] == 2000
    assert figures["gain4_outputs"] == 500
    assert figures["worst_error_uv"] == pytest.approx(1.715)


@pytest.mark.parametrize("old, new", [
    ("outputs = 2000\n", ""),
    ("outputs = 2000\n", "outputs = 1999\n"),
    ("gain4_outputs = 500\n", "gain4_outputs = 0\n"),
    ("gain4_outputs = 500\n", "gain4_outputs = 2000\n"),
    ("gain_mismatches = 0\n", "gain_mismatches = 3\n"),
    ("worst_error_uv = 1.715\n", "worst_error_uv = nan\n"),
])
def test_bench_figures_refuse(old, new):
    with pytest.raises(SpeedError):
        bench_figures(GOOD.replace(old, new))


def test_bench_figures_refuse_empty():
    with pytest.raises(SpeedError):
        bench_figures("")
