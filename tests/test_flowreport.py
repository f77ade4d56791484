# =============================================================================================
# test_flowreport.py: figures of the decoder's ORFS run from its reports
# =============================================================================================

import json
import re
import shutil
import sys
from pathlib import Path

import pytest

from txdac import flowreport

CASES = Path(__file__).parent / "cases"


def sections(text):
    """The corner report cut into its four sections, keyed by (corner, delay)."""
    parts = re.split(r"^(?===== corner )", text, flags=re.M)[1:]
    return {tuple(re.match(r"==== corner (\S+) path_delay (\S+)", part).groups()): part for part in parts}


def swapped(text):
    """The same report with the two corners' names exchanged."""
    return re.sub(r"\b(slow|fast)\b", lambda match: {"slow": "fast", "fast": "slow"}[match[1]], text)


def work(folder, corners=None, route="flow_route.log", drc=None, metrics=None):
    """A WORK_HOME with the flow's reports and logs where flowreport looks for them."""
    reports = folder / "reports" / flowreport.RUN
    logs = folder / "logs" / flowreport.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners if corners is not None else (CASES / "flow_corners.rpt").read_text())
    shutil.copy(CASES / route, logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text((CASES / drc).read_text() if drc else "")
    text = (CASES / "flow_report.json").read_text()
    (logs / "6_report.json").write_text(json.dumps(metrics) if metrics is not None else text)
    return folder


# ---------------------------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------------------------

def test_clean_run(tmp_path):
    figures = flowreport.figures(work(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.2327, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1170, abs=1e-6)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.2327, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.7995, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2787, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1170, abs=1e-6)


@pytest.mark.parametrize("exchange", [False, True])
@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_corner_in_either_order(tmp_path, exchange, fast_first):
    # the worst setup and the worst hold come from different corners, in either file order
    text = (CASES / "flow_corners.rpt").read_text()
    if exchange:
        text = swapped(text)
    parts = sections(text)
    order = sorted(parts, key=lambda key: (key[0] != ("fast" if fast_first else "slow"), key[1]))
    figures = flowreport.figures(work(tmp_path, corners="".join(parts[key] for key in order)))
    setup_corner, hold_corner = ("fast", "slow") if exchange else ("slow", "fast")
    assert figures["setup_slack_ns"] == pytest.approx(0.2327, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1170, abs=1e-6)
    assert figures[f"setup_slack_{setup_corner}_ns"] == pytest.approx(0.2327, abs=1e-6)
    assert figures[f"hold_slack_{hold_corner}_ns"] == pytest.approx(0.1170, abs=1e-6)


def test_violated_slack_is_negative(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.2327   slack (MET)", "-0.0413   slack (VIOLATED)")
    metrics = {"finish__timing__setup__ws": -0.0413, "finish__timing__hold__ws": 0.116984}
    figures = flowreport.figures(work(tmp_path, corners=text, metrics=metrics))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0413, abs=1e-6)


def test_violations_left_by_the_router(tmp_path):
    figures = flowreport.figures(work(tmp_path, route="flow_route_left.log", drc="flow_route_left_drc.rpt"))
    assert figures["route_violations"] == 2


# ---------------------------------------------------------------------------------------------
# Missing or garbled inputs fail
# ---------------------------------------------------------------------------------------------

def test_missing_corner_section_fails(tmp_path):
    parts = sections((CASES / "flow_corners.rpt").read_text())
    del parts[("fast", "min")]
    with pytest.raises(flowreport.FlowError, match="missing"):
        flowreport.figures(work(tmp_path, corners="".join(parts.values())))


def test_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.2327   slack", "0.2a27   slack")
    with pytest.raises(flowreport.FlowError, match="not a number"):
        flowreport.figures(work(tmp_path, corners=text))


def test_path_without_slack_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.7995   slack (MET)", "")
    with pytest.raises(flowreport.FlowError, match="0 slack lines"):
        flowreport.figures(work(tmp_path, corners=text))


def test_slack_against_its_verdict_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.2787   slack (MET)", "-0.2787   slack (MET)")
    with pytest.raises(flowreport.FlowError, match="marked MET"):
        flowreport.figures(work(tmp_path, corners=text))


def test_path_of_the_other_corner_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(flowreport.FlowError, match="not at that corner"):
        flowreport.figures(work(tmp_path, corners=text))


def test_report_unlike_the_flows_metric_fails(tmp_path):
    metrics = {"finish__timing__setup__ws": 0.4654, "finish__timing__hold__ws": 0.116984}
    with pytest.raises(flowreport.FlowError, match="setup__ws"):
        flowreport.figures(work(tmp_path, metrics=metrics))


def test_route_report_unlike_its_log_fails(tmp_path):
    with pytest.raises(flowreport.FlowError, match="counts 2 violations"):
        flowreport.figures(work(tmp_path, route="flow_route_left.log"))


def test_unfinished_route_fails(tmp_path):
    folder = work(tmp_path)
    log = folder / "logs" / flowreport.RUN / "5_2_route.log"
    log.write_text(log.read_text().replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(flowreport.FlowError, match="does not complete"):
        flowreport.figures(folder)


@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log",
                                  "logs/6_report.json"])
def test_missing_file_prints_no_figures(tmp_path, monkeypatch, capsys, name):
    folder = work(tmp_path)
    kind, file = name.split("/")
    (folder / kind / flowreport.RUN / file).unlink()
    monkeypatch.setattr(sys, "argv", ["flowreport", "--work", str(folder)])
    with pytest.raises(SystemExit) as stop:
        flowreport.main()
    assert stop.value.code != 0
    assert " = " not in capsys.readouterr().out
