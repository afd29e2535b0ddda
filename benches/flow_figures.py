import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
# corner: the Liberty library that run_flow.sh must have timed it with
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(metrics, log):
    """Violations left by the detailed router: its metric, which must agree with the log's last iteration."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, TypeError) as error:
        raise FlowError(f"the route metrics are not readable JSON: {error}") from error
    except KeyError as error:
        raise FlowError(f"the route metrics lack {ROUTE_METRIC}") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is {count!r}, not a count")
    iterations = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log)
    if not iterations:
        raise FlowError("the route log has no count of violations")
    if int(iterations[-1]) != count:
        raise FlowError(f"the route log ends with {iterations[-1]} violations and its metric says {count}")
    return count


def one_value(text, pattern, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {what}, not one")
    return found[0]


def corner_slacks(text, library):
    """Worst setup and hold slack (ns) of one corner's report, which must come from that corner's library alone."""
    loaded = one_value(text, r"(?m)^library (\S+)\s*$", "library")
    if loaded != library:
        raise FlowError(f"the report was timed with {loaded}, not {library}")
    slacks = []
    for side in ("max", "min"):
        word = one_value(text, rf"(?m)^worst slack {side} (\S+)\s*$", f"worst {side} slack")
        try:
            value = float(word)
        except ValueError as error:
            raise FlowError(f"worst {side} slack {word!r} is not a number") from error
        if not math.isfinite(value):
            raise FlowError(f"worst {side} slack is {word}: no constrained path")
        slacks.append(value)
    return tuple(slacks)


def figures(work):
    logs = os.path.join(work, "logs", "ihp-sg13g2", "sagwake_seq", "base")
    found = {"route_violations": route_violations(read(os.path.join(logs, "5_2_route.json")),
                                                  read(os.path.join(logs, "5_2_route.log")))}
    for corner, library in LIBRARIES.items():
        setup, hold = corner_slacks(read(os.path.join(work, "timing", f"{corner}.rpt")), library)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def main():
    # The flow's own output goes to stderr, so that stdout holds the figures alone
    done = subprocess.run(["bash", os.path.join(ROOT, "flow", "run_flow.sh")], cwd=ROOT, stdout=sys.stderr)
    if done.returncode != 0:
        print(f"flow_figures: run_flow.sh failed ({done.returncode})", file=sys.stderr)
        return 1
    try:
        found = figures(WORK)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    for corner in LIBRARIES:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {found[f'{check}_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
