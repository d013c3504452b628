# ----------------------------------------------------------------------------
# test_flow.py  Known-answer tests of the flow bench's figures
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "flow"))
import flow_report  # noqa: E402
from flow_report import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# detailed routing
# ----------------------------------------------------------------------------
def test_route_takes_the_last_iteration():
    assert flow_report.route_violations(case("flow_route.log")) == 0


def test_route_reports_violations_left():
    assert flow_report.route_violations(case("flow_route_left.log")) == 7


def test_route_unfinished_fails():
    with pytest.raises(FlowReportError, match="did not complete"):
        flow_report.route_violations(case("flow_route_unfinished.log"))


def test_route_garbled_count_fails():
    with pytest.raises(FlowReportError, match="not a whole number"):
        flow_report.route_violations(case("flow_route_garbled.log"))


def test_route_error_fails():
    text = case("flow_route.log") + "[ERROR DRT-0305] Net clk_logic of signal type CLOCK is not routable.\n"
    with pytest.raises(FlowReportError, match="DRT-0305"):
        flow_report.route_violations(text)


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------
def test_slow_slack_known_values():
    assert flow_report.corner_slack(case("flow_slack_slow.log"), "slow") == (1005.10, 42.63)


def test_fast_slack_known_values():
    assert flow_report.corner_slack(case("flow_slack_fast.log"), "fast") == (1173.12, 24.34)


def test_setup_and_hold_found_by_name_not_order():
    assert flow_report.corner_slack(case("flow_slack_order.log"), "slow") == (1005.10, 42.63)


@pytest.mark.parametrize("name, corner", [("flow_slack_slow.log", "fast"), ("flow_slack_fast.log", "slow")])
def test_swapped_corner_fails(name, corner):
    with pytest.raises(FlowReportError, match="not a run at the"):
        flow_report.corner_slack(case(name), corner)


def test_other_corner_liberty_fails():
    with pytest.raises(FlowReportError, match="FF_nldm_220123.lib is not a slow Liberty"):
        flow_report.corner_slack(case("flow_slack_mixed.log"), "slow")


def test_other_time_unit_fails():
    with pytest.raises(FlowReportError, match="time unit"):
        flow_report.corner_slack(case("flow_slack_ns.log"), "slow")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowReportError, match="0 worst min slack lines"):
        flow_report.corner_slack(case("flow_slack_missing.log"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="not a number"):
        flow_report.corner_slack(case("flow_slack_garbled.log"), "slow")


def test_unconstrained_slack_fails():
    text = case("flow_slack_slow.log").replace("worst slack max 1005.10", "worst slack max inf")
    with pytest.raises(FlowReportError, match="not finite"):
        flow_report.corner_slack(text, "slow")


# ----------------------------------------------------------------------------
# size and the whole report
# ----------------------------------------------------------------------------
def test_cell_figures_known_values():
    assert flow_report.cell_figures(case("flow_metrics.json")) == [871, 93.9244]


def test_cell_figures_missing_area_fails():
    with pytest.raises(FlowReportError, match="area"):
        flow_report.cell_figures(case("flow_metrics_missing.json"))


def log_folder(tmp_path, **names):
    files = {"route": "flow_route.log", "slow": "flow_slack_slow.log",
             "fast": "flow_slack_fast.log", "metrics": "flow_metrics.json"}
    files.update(names)
    targets = {"route": flow_report.ROUTE_LOG, "slow": "slack_slow.log",
               "fast": "slack_fast.log", "metrics": flow_report.FINAL_METRICS}
    for key, name in files.items():
        if name:
            shutil.copy(CASES / name, tmp_path / targets[key])
    return tmp_path


def test_main_prints_every_figure(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(log_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ps = 1005.10",
        "hold_slack_slow_ps = 42.63",
        "setup_slack_fast_ps = 1173.12",
        "hold_slack_fast_ps = 24.34",
        "cells = 871",
        "area_um2 = 93.92",
    ]


def test_main_leaves_out_an_unread_corner(tmp_path, capsys):
    folder = log_folder(tmp_path, fast="flow_slack_slow.log")
    assert flow_report.main(["flow_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert "fast" not in output.out
    assert "hold_slack_slow_ps = 42.63" in output.out
    assert "not a run at the fast corner" in output.err


def test_main_missing_route_log_fails(tmp_path, capsys):
    folder = log_folder(tmp_path, route=None)
    assert flow_report.main(["flow_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert "route_violations" not in output.out
    assert "no file" in output.err
