import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from logic_bench import (LogicError, bench_figures, cell_models, check_fresh, reset_figures, summary,  # noqa: E402
                         total, used_cells)

BENCH = """release checks 3, ready checks 1, output comparisons 1
FAIL pre held at the first phi1 edge after en at 510.501 ns: en at 100.000 ns
FAIL ready rises on a phi2 rising edge at 760.501 ns: last phi2 edge at 260.500 ns
checks = 1250
failures = 2
logic_tb.sv:493: $finish called at 4000000 (1ps)
"""

RESET = "units ready 4 of 4\nsamples = 32054\nreset_unknowns = 7\n"

LIBRARY = """// type: inv
module sg13g2_inv_16 (Y, A);
	not (Y, A);
endmodule
module sg13g2_inv_1 (Y, A);
	output Y;
	not (Y, A);
endmodule
module sg13g2_and2_1 (X, A, B);
	and (X, A, B);
endmodule
"""


def test_summary_known_answer():
    assert summary(BENCH, "checks") == 1250
    assert summary(BENCH, "failures") == 2
    assert summary("  failures = 0  \n", "failures") == 0


@pytest.mark.parametrize("text", [
    "checks = 10\n",
    "failures = 1\nfailures = 1\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "failures: 4\n",
])
def test_summary_refuses(text):
    with pytest.raises(LogicError):
        summary(text, "failures")


def test_bench_known_answer():
    assert bench_figures(BENCH) == (2, 1250)
    assert bench_figures("checks = 9\nfailures = 0\n") == (0, 9)


@pytest.mark.parametrize("text", [
    "checks = 0\nfailures = 0\n",
    "failures = 0\n",
    "checks = 12\n",
    "checks = 12\nfailures = 1\n",
    "FAIL a at 1.000 ns: b\nchecks = 12\nfailures = 0\n",
    "ERROR: logic_tb.sv:40: broken\n       Time: 5  Scope: logic_tb\nchecks = 12\nfailures = 0\n",
    "FATAL: sagwake_model.sv:70: a circuit parameter is missing\nchecks = 12\nfailures = 0\n",
])
def test_bench_refuses(text):
    with pytest.raises(LogicError):
        bench_figures(text)


def test_reset_known_answer():
    assert reset_figures(RESET) == (7, 32054)


@pytest.mark.parametrize("text", [
    "samples = 0\nreset_unknowns = 0\n",
    "samples = 40\n",
    "reset_unknowns = 0\n",
    "samples = 40\nreset_unknowns = x\n",
    "ERROR: logic_reset.sv:136: a unit never became ready\nsamples = 40\nreset_unknowns = 0\n",
])
def test_reset_refuses(text):
    with pytest.raises(LogicError):
        reset_figures(text)


def test_counts_add_up_in_both_orders():
    assert total({"rtl": (3, 100), "netlist": (0, 90)}, "reset") == 3
    assert total({"rtl": (0, 90), "netlist": (3, 100)}, "reset") == 3
    assert total({"rtl": (2, 100), "netlist": (5, 100)}, "reset") == 7
    assert total({"rtl": (0, 50880), "netlist": (690, 50930)}, "logic_tb") == 690
    with pytest.raises(LogicError):
        total({}, "reset")


def test_cells_of_the_netlist():
    netlist = "  sg13g2_inv_1 _2_ (\n    .A(a),\n  );\n  sg13g2_and2_1 _1_ (\n  sg13g2_inv_1 _3_ (\n  wire b;\n"
    assert used_cells(netlist) == ["sg13g2_and2_1", "sg13g2_inv_1"]
    models = cell_models(LIBRARY, ["sg13g2_inv_1"])
    assert "module sg13g2_inv_1 (Y, A);" in models
    assert "output Y;" in models
    assert "sg13g2_inv_16" not in models
    assert "sg13g2_and2_1" not in models
    with pytest.raises(LogicError):
        cell_models(LIBRARY, ["sg13g2_nor2_1"])
    with pytest.raises(LogicError):
        cell_models(LIBRARY, [])


def test_netlist_freshness(tmp_path):
    source = tmp_path / "seq.sv"
    built = tmp_path / "seq.v"
    source.write_text("module m; endmodule\n")
    with pytest.raises(LogicError):
        check_fresh(str(built), [str(source)])
    built.write_text("module m; endmodule\n")
    os.utime(source, (1000, 1000))
    os.utime(built, (2000, 2000))
    check_fresh(str(built), [str(source)])
    os.utime(source, (3000, 3000))
    with pytest.raises(LogicError):
        check_fresh(str(built), [str(source)])
