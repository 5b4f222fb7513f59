# ---------------------------------------------------------------------------
# test_flow.py  flow report readers and the flow script's figures
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from flow import reports
from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"
STEP = "ihp-sg13g2/okapi_logic/base"


def case(name):
    return (CASES / name).read_text()


def renamed_corner(text, old, new):
    return text.replace(f"finish {old} ", f"finish {new} ").replace(f"Corner: {old}", f"Corner: {new}")


def run_tree(folder, slow="timing_slow.rpt", fast="timing_fast.rpt", swap=False):
    """A finished run's reports and logs, made from the hand-written cases."""
    report_dir = folder / "reports" / STEP
    log_dir = folder / "logs" / STEP
    report_dir.mkdir(parents=True)
    log_dir.mkdir(parents=True)

    shutil.copy(CASES / "route_drc_two.rpt", report_dir / "5_route_drc.rpt")
    shutil.copy(CASES / "antenna_one.rpt", report_dir / "drt_antennas.log")
    shutil.copy(CASES / "drc_mixed.lyrdb", report_dir / "6_drc.lyrdb")
    shutil.copy(CASES / "route_two.log", log_dir / "5_2_route.log")
    shutil.copy(CASES / "metrics_finish.json", log_dir / "6_report.json")

    slow_text, fast_text = case(slow), case(fast)
    if swap:
        slow_text, fast_text = (renamed_corner(fast_text, "fast", "slow"),
                                renamed_corner(slow_text, "slow", "fast"))
    (report_dir / "6_finish_slow.rpt").write_text(slow_text)
    (report_dir / "6_finish_fast.rpt").write_text(fast_text)
    return folder


# ---------------------------------------------------------------------------
# Router DRC
# ---------------------------------------------------------------------------

def test_router_report_counts_each_violation():
    assert reports.route_violations(case("route_drc_two.rpt")) == 2


def test_empty_router_report_is_clean():
    assert reports.route_violations("") == 0


def test_garbled_router_report_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.route_violations(case("route_drc_garbled.rpt"))


def test_router_log_gives_its_last_count():
    assert reports.route_log_violations(case("route_two.log")) == 2


def test_router_log_without_count_fails():
    with pytest.raises(reports.ReportError):
        reports.route_log_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# ---------------------------------------------------------------------------
# Antennas
# ---------------------------------------------------------------------------

def test_antenna_log_gives_the_last_check():
    assert reports.antenna_log_nets(case("route_two.log")) == 1


def test_antenna_report_lists_violating_nets():
    assert reports.antenna_report_nets(case("antenna_one.rpt")) == 1
    assert reports.antenna_report_nets("") == 0


def test_garbled_antenna_report_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.antenna_report_nets(case("antenna_garbled.rpt"))


# ---------------------------------------------------------------------------
# KLayout deck
# ---------------------------------------------------------------------------

def test_deck_markers_are_split_by_rule():
    assert reports.klayout_markers(case("drc_mixed.lyrdb")) == (1, 2)


def test_truncated_deck_report_fails():
    with pytest.raises(reports.ReportError, match="report database"):
        reports.klayout_markers(case("drc_truncated.lyrdb"))


def test_marker_of_unknown_rule_fails():
    text = case("drc_mixed.lyrdb").replace("<category>'M2.b'</category>",
                                          "<category>'M9.z'</category>")
    with pytest.raises(reports.ReportError, match="unknown rule"):
        reports.klayout_markers(text)


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_worst_slack_of_each_section():
    slow, fast = case("timing_slow.rpt"), case("timing_fast.rpt")
    assert reports.worst_slack(slow, "slow", "max") == pytest.approx(-0.0375, abs=1e-9)
    assert reports.worst_slack(slow, "slow", "min") == pytest.approx(0.2639, abs=1e-9)
    assert reports.worst_slack(fast, "fast", "max") == pytest.approx(0.8145, abs=1e-9)
    assert reports.worst_slack(fast, "fast", "min") == pytest.approx(0.0520, abs=1e-9)


def test_report_of_another_corner_fails():
    with pytest.raises(reports.ReportError, match="no section"):
        reports.worst_slack(case("timing_slow.rpt"), "fast", "max")
    relabelled = case("timing_slow.rpt").replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(reports.ReportError, match="corners"):
        reports.worst_slack(relabelled, "slow", "max")


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="unparsed slack"):
        reports.worst_slack(case("timing_garbled.rpt"), "fast", "max")


def test_slack_marked_against_its_sign_fails():
    text = case("timing_slow.rpt").replace("-0.0375   slack (VIOLATED)", "-0.0375   slack (MET)")
    with pytest.raises(reports.ReportError, match="marked"):
        reports.worst_slack(text, "slow", "max")


def test_section_without_path_fails():
    with pytest.raises(reports.ReportError, match="no path"):
        reports.worst_slack(case("timing_nopath.rpt"), "slow", "min")


@pytest.mark.parametrize("values, corner", [
    ({"slow": -0.2, "fast": 0.1}, "slow"),
    ({"slow": 0.1, "fast": -0.2}, "fast"),
    ({"fast": -0.2, "slow": 0.1}, "fast"),
    ({"fast": 0.1, "slow": -0.2}, "slow"),
])
def test_worst_of_two_corners_in_either_order(values, corner):
    assert reports.worst_of(values) == (corner, -0.2)


def test_worst_of_no_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_of({})


# ---------------------------------------------------------------------------
# Metrics
# ---------------------------------------------------------------------------

def test_metrics_give_cells_and_area():
    text = case("metrics_finish.json")
    assert reports.metric(text, "finish__design__instance__count__stdcell") == 2640
    assert reports.metric(text, "finish__design__instance__area__stdcell") == 44641.5


def test_missing_or_text_metric_fails():
    text = case("metrics_finish.json")
    with pytest.raises(reports.ReportError, match="no metric"):
        reports.metric(text, "finish__design__core__area")
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.metric(text, "finish__timing__setup__ws")
    with pytest.raises(reports.ReportError, match="not JSON"):
        reports.metric("{\"finish__design__die__area\": ", "finish__design__die__area")


# ---------------------------------------------------------------------------
# The flow script
# ---------------------------------------------------------------------------

def test_figures_of_a_finished_run(tmp_path):
    figures = run.collect(run_tree(tmp_path))
    assert figures["drc_errors"] == 3
    assert figures["route_drc_errors"] == 2
    assert figures["gds_drc_errors"] == 1
    assert figures["density_errors"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["setup_slack_ns"] == pytest.approx(-0.0375, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.0520, abs=1e-9)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.8145, abs=1e-9)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2639, abs=1e-9)
    assert figures["cell_count"] == 2640
    assert figures["area_um2"] == 44641.5


def test_figures_with_the_corners_swapped(tmp_path):
    figures = run.collect(run_tree(tmp_path, swap=True))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0375, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.0520, abs=1e-9)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.0375, abs=1e-9)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0520, abs=1e-9)


@pytest.mark.parametrize("missing", [
    "reports/" + STEP + "/5_route_drc.rpt",
    "reports/" + STEP + "/6_drc.lyrdb",
    "reports/" + STEP + "/drt_antennas.log",
    "reports/" + STEP + "/6_finish_fast.rpt",
    "logs/" + STEP + "/5_2_route.log",
    "logs/" + STEP + "/6_report.json",
])
def test_missing_report_fails(tmp_path, missing):
    (run_tree(tmp_path) / missing).unlink()
    with pytest.raises(reports.ReportError, match="missing"):
        run.collect(tmp_path)


def test_router_report_against_its_log_fails(tmp_path):
    run_tree(tmp_path)
    (tmp_path / "reports" / STEP / "5_route_drc.rpt").write_text("")
    with pytest.raises(reports.ReportError, match="log counts otherwise"):
        run.collect(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    assert run.main(["--reports-only", "--work", str(run_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "drc_errors = 3" in lines
    assert "setup_slack_ns = -0.0375" in lines
    assert "hold_slack_ns = 0.052" in lines


def test_main_fails_on_a_garbled_report(tmp_path, capsys):
    run_tree(tmp_path, fast="timing_garbled.rpt")
    assert run.main(["--reports-only", "--work", str(tmp_path)]) == 1
    assert "unparsed slack" in capsys.readouterr().err


def test_flow_needs_its_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run.FlowError, match="FLOW_HOME"):
        run.flow_home()


def test_make_stays_out_of_flow_home():
    command = run.make_command(Path("/opt/orfs/flow"), Path("/tmp/work"), 2)
    assert command[:3] == ["make", "-f", "/opt/orfs/flow/Makefile"]
    assert "WORK_HOME=/tmp/work" in command
    assert "NUM_CORES=2" in command
    assert command[-2:] == ["finish", "drc"]


def test_more_than_two_cores_is_refused():
    with pytest.raises(SystemExit):
        run.parse_args(["--cores", "3"])
