# ============================================================================
# test_flow_bench.py   Tests of the flow report parsing
# ============================================================================
import shutil
from pathlib import Path

import pytest

from havcap.flow_bench import (FlowError, corner_slacks, main, measure, read_group_slack,
                               read_route_violations)

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
REPORTS = CASE / "reports"
LOGS = CASE / "logs"


def copy_case(tmp_path):
    target = tmp_path / "flow"
    shutil.copytree(CASE, target)
    return target / "reports", target / "logs"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_worst_group_in_either_order():
    assert read_group_slack(REPORTS / "havcap_slack_slow_max.rpt") == pytest.approx(154.8866)
    assert read_group_slack(REPORTS / "havcap_slack_fast_max.rpt") == pytest.approx(155.5854)


def test_negative_slack_keeps_its_sign():
    hold = corner_slacks(REPORTS, "min")
    assert hold == {"slow": pytest.approx(0.3814), "fast": pytest.approx(-0.0412)}
    assert min(hold.values()) == pytest.approx(-0.0412)


def test_measure_takes_worse_corner():
    setup, hold, violations = measure(REPORTS, LOGS)
    assert min(setup.values()) == pytest.approx(154.8866)
    assert min(hold.values()) == pytest.approx(-0.0412)
    assert violations == 2


def test_garbled_slack_row_fails(tmp_path):
    reports, _ = copy_case(tmp_path)
    path = reports / "havcap_slack_slow_min.rpt"
    path.write_text(path.read_text().replace("0.3814", "0.38.14"))
    with pytest.raises(FlowError, match="unreadable row"):
        read_group_slack(path)


def test_empty_slack_table_fails(tmp_path):
    path = tmp_path / "havcap_slack_slow_max.rpt"
    path.write_text("Group                                    Slack\n" + "-" * 46 + "\n")
    with pytest.raises(FlowError, match="no slack table"):
        read_group_slack(path)


def test_missing_slack_report_fails(tmp_path):
    reports, _ = copy_case(tmp_path)
    (reports / "havcap_slack_fast_max.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        corner_slacks(reports, "max")


def test_constraint_problems_fail(tmp_path):
    reports, logs = copy_case(tmp_path)
    (reports / "havcap_check_setup.rpt").write_text("Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="check_setup"):
        measure(reports, logs)


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_last_router_count_is_taken():
    assert read_route_violations(LOGS / "5_2_route.log", REPORTS / "5_route_drc.rpt") == 2


def test_clean_route_reads_zero(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 38.\n"
                   "[INFO DRT-0199]   Number of violations = 0.\n")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert read_route_violations(log, report) == 0


def test_report_and_log_disagree_fails(tmp_path):
    reports, logs = copy_case(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="lists 0 violations"):
        read_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")


def test_log_without_count_fails(tmp_path):
    reports, logs = copy_case(tmp_path)
    log = logs / "5_2_route.log"
    log.write_text(log.read_text().replace("Number of violations", "violations"))
    with pytest.raises(FlowError, match="no violation count"):
        read_route_violations(log, reports / "5_route_drc.rpt")


def test_missing_drc_report_fails(tmp_path):
    reports, logs = copy_case(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        read_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------
def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


def test_missing_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert main(["--out", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
