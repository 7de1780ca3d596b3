# ----------------------------------------------------------------------
# test_flow.py  reading the routed sequencer's reports
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from fritone import flow
from fritone.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def lay_out(folder, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
            route="flow_route_drc.rpt"):
    for name, case in (("timing_slow.rpt", slow), ("timing_fast.rpt", fast),
                       ("route_drc.rpt", route)):
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_slow_corner_slacks():
    assert flow.read_timing(CASES / "flow_timing_slow.rpt", "slow") == (96.8397, 1.3846, 0)


def test_fast_corner_slacks():
    assert flow.read_timing(CASES / "flow_timing_fast.rpt", "fast") == (98.9239, 0.2961, 0)


def test_report_of_the_other_corner_fails():
    with pytest.raises(MeasureError, match="expected one fast"):
        flow.read_timing(CASES / "flow_timing_slow.rpt", "fast")
    with pytest.raises(MeasureError, match="expected one slow"):
        flow.read_timing(CASES / "flow_timing_fast.rpt", "slow")


def test_unconstrained_slack_fails():
    with pytest.raises(MeasureError, match="no constrained path"):
        flow.read_timing(CASES / "flow_timing_fast_unconstrained.rpt", "fast")


def test_negative_slack_is_kept(tmp_path):
    text = (CASES / "flow_timing_slow.rpt").read_text()
    report = tmp_path / "timing.rpt"
    report.write_text(text.replace("worst slack min 1.3846", "worst slack min -0.0420"))
    assert flow.read_timing(report, "slow")[1] == pytest.approx(-0.042)


def test_report_with_an_error_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text("[ERROR ORD-0007] read_spef failed.\n"
                      + (CASES / "flow_timing_slow.rpt").read_text())
    with pytest.raises(MeasureError, match="ERROR"):
        flow.read_timing(report, "slow")


def test_truncated_report_fails(tmp_path):
    text = (CASES / "flow_timing_slow.rpt").read_text()
    report = tmp_path / "timing.rpt"
    report.write_text(text.split("worst slack min")[0])
    with pytest.raises(MeasureError, match="no worst min slack"):
        flow.read_timing(report, "slow")


def test_route_violations_counted():
    assert flow.count_route_violations(CASES / "flow_route_drc.rpt") == 2


def test_empty_route_report_has_none(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    assert flow.count_route_violations(tmp_path / "route_drc.rpt") == 0


def test_garbled_route_report_fails():
    with pytest.raises(MeasureError, match="no violation entry"):
        flow.count_route_violations(CASES / "flow_route_drc_garbled.rpt")


def test_figures_of_a_run(tmp_path):
    found = dict(flow.figures(lay_out(tmp_path)))
    assert found == {"setup_slack_slow_ns": 96.8397, "hold_slack_slow_ns": 1.3846,
                     "setup_slack_fast_ns": 98.9239, "hold_slack_fast_ns": 0.2961,
                     "violations": 2}


def test_antenna_nets_add_to_the_violations(tmp_path):
    lay_out(tmp_path)
    for corner in flow.CORNERS:
        report = tmp_path / f"timing_{corner}.rpt"
        report.write_text(report.read_text().replace("antenna nets 0", "antenna nets 3"))
    assert dict(flow.figures(tmp_path))["violations"] == 5


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow.figures(lay_out(tmp_path, route=None))


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow.figures(lay_out(tmp_path, fast=None))


def test_failing_flow_script_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo routing stopped >&2\nexit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="exited 3"):
        flow.main()
