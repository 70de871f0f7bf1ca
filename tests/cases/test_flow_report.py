import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 68 violations.
[INFO DRT-0199]   Number of violations = 89.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 50% with 1 violations.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 4234 um.
"""

DESIGN = "cells 332\ncore_area_um2 5237.52\n"


def timing(setup, hold):
    return f"""worst slack max {setup}
worst slack min {hold}
Startpoint: rst_n (input port clocked by clk)
Endpoint: sequencer.cal_done$_DFFE_PN0P_
           0.20   slack (MET)
"""


def test_known_reports():
    figures = flow_report.figures({"slow": timing("3.0938", "0.1965"), "fast": timing("4.2117", "0.1029")},
                                  ROUTE_LOG, DESIGN)
    assert figures["router_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.0938)
    assert figures["hold_slack_ns"] == pytest.approx(0.1029)
    assert figures["setup_slack_slow_ns"] == pytest.approx(3.0938)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1029)
    assert figures["cell_count"] == 332
    assert figures["core_area_um2"] == pytest.approx(5237.52)


@pytest.mark.parametrize("slow, fast", [(("1.5", "-0.25"), ("-2.0", "0.75")), (("-2.0", "0.75"), ("1.5", "-0.25"))])
def test_worst_of_both_corners_in_either_order(slow, fast):
    figures = flow_report.figures({"slow": timing(*slow), "fast": timing(*fast)}, ROUTE_LOG, DESIGN)
    assert figures["setup_slack_ns"] == pytest.approx(-2.0)
    assert figures["hold_slack_ns"] == pytest.approx(-0.25)


def test_last_router_pass_counts():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.router_violations(log) == 3


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = many."),
])
def test_unfinished_or_garbled_route_fails(log):
    with pytest.raises(ReportError):
        flow_report.router_violations(log)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 3.0\n",
    "worst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 3.0\nworst slack min abc\n",
    "worst slack max 3.0\nworst slack min 0.1\nworst slack max 2.0\n",
    "No paths found.\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        flow_report.slacks(text, "slow")


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        flow_report.figures({"slow": timing("3.0", "0.1")}, ROUTE_LOG, DESIGN)


@pytest.mark.parametrize("text", ["", "cells 332\n", "cells 0\ncore_area_um2 10\n", "cells 3.5\ncore_area_um2 10\n"])
def test_garbled_design_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.design(text)


def write_run(folder, slow="3.0938", fast="4.2117", route=ROUTE_LOG):
    logs = folder / "logs"
    logs.mkdir()
    (folder / "timing_slow.rpt").write_text(timing(slow, "0.1965"))
    (folder / "timing_fast.rpt").write_text(timing(fast, "0.1029"))
    for corner in ("slow", "fast"):
        (folder / f"design_{corner}.rpt").write_text(DESIGN)
    (logs / "5_2_route.log").write_text(route)
    return logs


def test_main_prints_figures(tmp_path, capsys):
    logs = write_run(tmp_path)
    assert flow_report.main(["flow_report.py", str(tmp_path), str(logs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "router_violations = 0" in lines
    assert "setup_slack_ns = 3.0938" in lines
    assert "hold_slack_ns = 0.1029" in lines
    assert "cell_count = 332" in lines


def test_main_fails_on_a_missing_report(tmp_path):
    logs = write_run(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    assert flow_report.main(["flow_report.py", str(tmp_path), str(logs)]) == 1


def test_main_fails_on_an_empty_route_log(tmp_path):
    logs = write_run(tmp_path, route="")
    assert flow_report.main(["flow_report.py", str(tmp_path), str(logs)]) == 1
