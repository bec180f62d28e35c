import shutil
from pathlib import Path

import pytest

from meas import flow

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def run_folders(tmp_path, corners, drc, log, finish, klayout="klayout_clean.lyrdb"):
    """A reports and a logs folder laid out as the flow leaves them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / klayout, reports / "6_drc.lyrdb")
    return reports, logs


# worst of slow and fast, each worst coming from either corner
def test_worst_slack_slow_setup_fast_hold(tmp_path):
    result = flow.figures(*run_folders(tmp_path, "corners_slow_setup_fast_hold.rpt",
                                       "route_drc_clean.rpt", "route_clean.log", "finish_clean.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(-0.02)
    assert result["violations"] == 0


def test_worst_slack_fast_setup_slow_hold(tmp_path):
    result = flow.figures(*run_folders(tmp_path, "corners_fast_setup_slow_hold.rpt",
                                       "route_drc_clean.rpt", "route_clean.log", "finish_clean.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(0.06)


def test_corners_in_ps_are_scaled_to_ns():
    slacks = flow.read_corners(text("corners_ps.rpt"))
    assert slacks["slow"] == pytest.approx((1.5, 0.25))
    assert slacks["fast"] == pytest.approx((2.0, -0.04))


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_garbled.rpt",
                                  "corners_no_unit.rpt", "corners_unconstrained.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.read_corners(text(name))


def test_drc_count():
    assert flow.read_route_drc(text("route_drc_two.rpt")) == 2
    assert flow.read_route_drc(text("route_drc_clean.rpt")) == 0
    with pytest.raises(flow.ReportError):
        flow.read_route_drc(text("route_drc_garbled.rpt"))


def test_route_log_takes_the_last_counts():
    assert flow.read_route_log(text("route_two.log")) == (2, 1)
    assert flow.read_route_log(text("route_clean.log")) == (0, 0)
    with pytest.raises(flow.ReportError):
        flow.read_route_log(text("route_no_antenna.log"))


def test_finish_counts():
    assert flow.read_finish(text("finish_violations.rpt")) == {"slew": 3, "cap": 2, "fanout": 1}
    with pytest.raises(flow.ReportError):
        flow.read_finish(text("finish_no_cap.rpt"))


def test_klayout_density_rules_are_apart():
    other, density = flow.read_klayout_drc(text("klayout_density_and_spacing.lyrdb"))
    assert other == {"M2.b": 2}
    assert density == {"M1.j/k": 1, "M1Fil.h/k": 1}
    assert flow.read_klayout_drc(text("klayout_clean.lyrdb")) == ({}, {})


@pytest.mark.parametrize("name", ["klayout_cut_short.lyrdb", "klayout_unknown_rule.lyrdb"])
def test_bad_klayout_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.read_klayout_drc(text(name))


# 2 DRC + 1 antenna net + 3 slew + 2 cap + 1 fanout + 2 KLayout spacing; the setup count is in the
# slack and the density rules are printed apart
def test_violations_add_up(tmp_path, capsys):
    folders = run_folders(tmp_path, "corners_slow_setup_fast_hold.rpt", "route_drc_two.rpt",
                          "route_two.log", "finish_violations.rpt", "klayout_density_and_spacing.lyrdb")
    assert flow.main([str(folder) for folder in folders]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 12.5000" in out
    assert "hold_slack_ns = -0.0200" in out
    assert "violations = 11" in out
    assert "not counted): 2" in out


def test_drc_report_and_log_must_agree(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.figures(*run_folders(tmp_path, "corners_slow_setup_fast_hold.rpt",
                                  "route_drc_two.rpt", "route_clean.log", "finish_clean.rpt"))


def test_missing_report_fails(tmp_path):
    reports, logs = run_folders(tmp_path, "corners_slow_setup_fast_hold.rpt",
                                "route_drc_clean.rpt", "route_clean.log", "finish_clean.rpt")
    (reports / "6_finish.rpt").unlink()
    assert flow.main([str(reports), str(logs)]) != 0
    shutil.copy(CASES / "finish_clean.rpt", reports / "6_finish.rpt")
    assert flow.main([str(reports), str(logs)]) == 0
    (reports / "6_drc.lyrdb").unlink()
    assert flow.main([str(reports), str(logs)]) != 0
    assert flow.main([str(tmp_path / "none"), str(logs)]) != 0
