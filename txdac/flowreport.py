# =============================================================================================
# flowreport.py: route violations and slack from the decoder's ORFS run
# =============================================================================================

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
RUN = Path("ihp-sg13g2") / "txdac_decoder" / "base"

# one OpenSTA path report ends in its slack
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
SECTION = re.compile(r"^==== corner (\S+) path_delay (\S+)\s*$", re.M)


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Final timing at each corner
# ---------------------------------------------------------------------------------------------

def path_slacks(section, corner, delay):
    """Slack in ns of every path in one corner's report_checks section."""
    paths = re.split(r"^(?=Startpoint: )", section, flags=re.M)[1:]
    if not paths:
        raise FlowError(f"no path at corner {corner}, path_delay {delay}")
    slacks = []
    for path in paths:
        found = SLACK.findall(path)
        corner_line = re.search(r"^Corner: (\S+)\s*$", path, re.M)
        kind = re.search(r"^Path Type: (\S+)\s*$", path, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} slack lines in a path at corner {corner}, path_delay {delay}")
        if corner_line is None or corner_line[1] != corner:
            raise FlowError(f"a path in the section of corner {corner} is not at that corner")
        if kind is None or kind[1] != delay:
            raise FlowError(f"a path in the section of path_delay {delay} is not a {delay} path")
        text, verdict = found[0]
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"slack {text!r} at corner {corner} is not a number") from None
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"slack {value} at corner {corner} is marked {verdict}")
        slacks.append(value)
    return slacks


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner from 6_corners.rpt."""
    parts = SECTION.split(text)
    result = {}
    for corner, delay, section in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (corner, delay) in result:
            raise FlowError(f"corner {corner}, path_delay {delay} is reported twice")
        result[(corner, delay)] = min(path_slacks(section, corner, delay))
    wanted = {(corner, delay) for corner in CORNERS for delay in DELAYS}
    if set(result) != wanted:
        missing = sorted(wanted - set(result))
        extra = sorted(set(result) - wanted)
        raise FlowError(f"corner sections missing {missing}, unexpected {extra}")
    return result


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"no {key} in the final metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} = {value!r} is not a number")
    return float(value)


# ---------------------------------------------------------------------------------------------
# Detailed route
# ---------------------------------------------------------------------------------------------

def route_violations(log, drc):
    """Violations left by the detailed router: its last count in the log, which the DRC report,
    one 'violation type' entry each, must repeat."""
    if "Complete detail routing" not in log:
        raise FlowError("the detailed route log does not complete")
    counts = re.findall(r"Number of violations = (\S+)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    try:
        count = int(counts[-1].rstrip("."))
    except ValueError:
        raise FlowError(f"violation count {counts[-1]!r} is not a number") from None
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and its DRC report lists {listed}")
    return count


# ---------------------------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def figures(work):
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    # the corner report must agree with the flow's own final figures
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except ValueError as error:
        raise FlowError(f"6_report.json is unreadable: {error}") from None
    for delay, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        worst = min(slacks[(corner, delay)] for corner in CORNERS)
        if abs(metric(metrics, key) - worst) > 1e-3:
            raise FlowError(f"{key} = {metric(metrics, key)} but the corner report's worst is {worst}")

    result = {f"{kind}_slack_{corner}_ns": slacks[(corner, delay)]
              for corner in CORNERS for kind, delay in (("setup", "max"), ("hold", "min"))}
    result["route_violations"] = violations
    result["setup_slack_ns"] = min(slacks[(corner, "max")] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[(corner, "min")] for corner in CORNERS)
    return result


def main():
    parser = argparse.ArgumentParser(description="Prints route violations and worst slack of an ORFS run.")
    parser.add_argument("--work", required=True, help="the run's WORK_HOME")
    arguments = parser.parse_args()
    try:
        result = figures(arguments.work)
    except FlowError as error:
        sys.exit(f"error: {error}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
