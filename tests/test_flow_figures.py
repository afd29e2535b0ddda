import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from flow_figures import LIBRARIES, FlowError, corner_slacks, figures, route_violations  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {first} violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 99, "detailedroute__route__drc_errors": count})


def report(library, setup, hold):
    """A corner report as corner_timing.tcl leaves it, paths left out."""
    return f"""Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
library {library}
Startpoint: rst_n (input port clocked by phi1)
                                      189.2370   slack (MET)
Startpoint: sync1$_DFF_PN0_ (rising edge-triggered flip-flop clocked by phi1)
                                        0.7961   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""


# ROUTE VIOLATIONS
@pytest.mark.parametrize("first, last", [(12, 0), (0, 3)])
def test_route_violations_last_iteration(first, last):
    assert route_violations(metrics(last), ROUTE_LOG.format(first=first, last=last)) == last


@pytest.mark.parametrize("text", [
    "not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps([0]),
])
def test_route_metrics_garbled(text):
    with pytest.raises(FlowError):
        route_violations(text, ROUTE_LOG.format(first=0, last=0))


def test_route_log_disagrees():
    with pytest.raises(FlowError):
        route_violations(metrics(0), ROUTE_LOG.format(first=0, last=2))


def test_route_log_without_count():
    with pytest.raises(FlowError):
        route_violations(metrics(0), "[INFO DRT-0198] Complete detail routing.\n")


# SLACK
def test_corner_slacks_known_answer():
    setup, hold = corner_slacks(report(LIBRARIES["slow"], "189.2370", "0.7961"), LIBRARIES["slow"])
    assert setup == pytest.approx(189.237)
    assert hold == pytest.approx(0.7961)


def test_corner_slacks_keep_sign():
    assert corner_slacks(report(LIBRARIES["fast"], "-1.5000", "-0.0120"), LIBRARIES["fast"]) == (-1.5, -0.012)


def test_corner_slacks_other_library():
    with pytest.raises(FlowError):
        corner_slacks(report(LIBRARIES["fast"], "1.0", "1.0"), LIBRARIES["slow"])


@pytest.mark.parametrize("text", [
    report(LIBRARIES["slow"], "INF", "0.5"),
    report(LIBRARIES["slow"], "1.0", "nan"),
    report(LIBRARIES["slow"], "1.0", "abc"),
    report(LIBRARIES["slow"], "1.0", "0.5") + "worst slack min 0.2\n",
    report(LIBRARIES["slow"], "1.0", "0.5").replace("worst slack max", "worst slack"),
    report(LIBRARIES["slow"], "1.0", "0.5").replace(f"library {LIBRARIES['slow']}\n", ""),
    "",
])
def test_corner_slacks_garbled(text):
    with pytest.raises(FlowError):
        corner_slacks(text, LIBRARIES["slow"])


# WHOLE RUN
def write_run(work, route=True, corners=("slow", "fast")):
    logs = work / "logs" / "ihp-sg13g2" / "sagwake_seq" / "base"
    logs.mkdir(parents=True)
    (work / "timing").mkdir()
    if route:
        (logs / "5_2_route.json").write_text(metrics(1))
        (logs / "5_2_route.log").write_text(ROUTE_LOG.format(first=4, last=1))
    values = {"slow": ("210.5", "0.8"), "fast": ("220.25", "0.3")}
    for corner in corners:
        (work / "timing" / f"{corner}.rpt").write_text(report(LIBRARIES[corner], *values[corner]))


def test_figures_names(tmp_path):
    write_run(tmp_path)
    assert figures(str(tmp_path)) == {
        "route_violations": 1,
        "setup_slack_slow_ns": 210.5,
        "hold_slack_slow_ns": 0.8,
        "setup_slack_fast_ns": 220.25,
        "hold_slack_fast_ns": 0.3,
    }


@pytest.mark.parametrize("route, corners", [(False, ("slow", "fast")), (True, ("slow",)), (True, ("fast",))])
def test_figures_missing_report(tmp_path, route, corners):
    write_run(tmp_path, route, corners)
    with pytest.raises(FlowError):
        figures(str(tmp_path))


def test_figures_swapped_corners(tmp_path):
    write_run(tmp_path)
    timing = tmp_path / "timing"
    (timing / "slow.rpt").rename(timing / "swap.rpt")
    (timing / "fast.rpt").rename(timing / "slow.rpt")
    (timing / "swap.rpt").rename(timing / "fast.rpt")
    with pytest.raises(FlowError):
        figures(str(tmp_path))
