"""Tests of the flow bench's parsing (benches/flow_bench.py): flow/sta.tcl's reports, the detailed
router's log, ORFS's final report and the final DEF's die. Known answers, a negative slack that
must stay negative, and missing, truncated or garbled inputs that must raise.

The inputs in tests/cases/flow_* are excerpts of one run of `NUM_CORES=2 flow/run.sh
build/flow-try` on this branch before its first commit (the working tree of 971a21c with the
flow's files added), cut to a few lines; the files named *_negative, *_left, *_garbled, *_no_setup
and *_truncated were then edited by hand as their names say (the slacks of flow_sta_fast_negative
set to -0.2310 and -0.0425 ns, the last violation count of flow_route_left set to 3)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow_bench.py")
fb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fb)


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---- flow/sta.tcl's reports ---------------------------------------------------------------------------
def test_sta_known_answer():
    figures = fb.parse_sta_report(case("flow_sta_slow.rpt"), "slow")
    assert figures["setup_slack_ns"] == pytest.approx(0.1620, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.2157, abs=1e-9)
    assert figures["pfden_setup_slack_ns"] == pytest.approx(0.4178, abs=1e-9)
    assert figures["pfden_hold_slack_ns"] == pytest.approx(2.2455, abs=1e-9)
    assert figures["max_slew_violations"] == 0


def test_sta_negative_slack_stays_negative():
    figures = fb.parse_sta_report(case("flow_sta_fast_negative.rpt"), "fast")
    assert figures["setup_slack_ns"] == pytest.approx(-0.2310, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0425, abs=1e-9)


def test_sta_garbled_line_raises():
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_sta_report(case("flow_sta_slow_garbled.rpt"), "slow")


def test_sta_truncated_report_raises():
    with pytest.raises(fb.BenchError, match="end of figures"):
        fb.parse_sta_report(case("flow_sta_slow_truncated.rpt"), "slow")


def test_sta_report_without_slack_line_raises():
    with pytest.raises(fb.BenchError, match="setup_slack_ns"):
        fb.parse_sta_report(case("flow_sta_slow_no_setup.rpt"), "slow")


def test_sta_report_of_the_other_corner_raises():
    with pytest.raises(fb.BenchError, match="corner"):
        fb.parse_sta_report(case("flow_sta_slow.rpt"), "fast")


@pytest.mark.parametrize("value", ["nan", "inf", "-", "0.16ns", ""])
def test_sta_value_that_is_no_number_raises(value):
    text = case("flow_sta_slow.rpt").replace("setup_slack_ns = 0.1620", f"setup_slack_ns = {value}")
    with pytest.raises(fb.BenchError):
        fb.parse_sta_report(text, "slow")


def test_sta_figure_given_twice_raises():
    text = case("flow_sta_slow.rpt").replace("hold_slack_ns = 0.2157",
                                             "hold_slack_ns = 0.2157\nhold_slack_ns = 0.3")
    with pytest.raises(fb.BenchError, match="twice"):
        fb.parse_sta_report(text, "slow")


# ---- the detailed router's log ----------------------------------------------------------------------
def test_route_clean_known_answer():
    assert fb.parse_route_violations(case("flow_route_clean.log")) == 0


def test_route_violations_left_are_the_last_count():
    assert fb.parse_route_violations(case("flow_route_left.log")) == 3


def test_route_garbled_count_raises():
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_route_violations(case("flow_route_garbled.log"))


def test_route_log_that_stops_before_the_end_raises():
    with pytest.raises(fb.BenchError, match="did not complete"):
        fb.parse_route_violations(case("flow_route_unfinished.log"))


def test_route_log_without_a_count_raises():
    with pytest.raises(fb.BenchError, match="no 'Number of violations'"):
        fb.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---- ORFS's final report and the DEF ----------------------------------------------------------------
def test_final_report_known_answer():
    figures = fb.parse_final_report(case("flow_final_report.log"))
    assert figures["cells"] == 1667 - 956 - 143
    assert figures["tap_cells"] == 143
    assert figures["core_utilisation_pct"] == pytest.approx(54.0)


def test_final_report_truncated_table_raises():
    with pytest.raises(fb.BenchError):
        fb.parse_final_report(case("flow_final_report_truncated.log"))


def test_def_die_area_known_answer():
    assert fb.parse_def_die(case("flow_final.def")) == pytest.approx(117.3 * 117.3)


def test_def_without_diearea_raises():
    with pytest.raises(fb.BenchError, match="DIEAREA"):
        fb.parse_def_die("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\n")


# ---- a whole build folder -----------------------------------------------------------------------------
def make_build(tmp_path: Path, fast_report: str | None = "flow_sta_fast_negative.rpt") -> Path:
    build = tmp_path / "flow"
    (build / "sta").mkdir(parents=True)
    (build / "sta" / "slow.rpt").write_text(case("flow_sta_slow.rpt"))
    if fast_report:
        (build / "sta" / "fast.rpt").write_text(case(fast_report))
    logs = build / "logs" / fb.ORFS_SUBDIR
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route_clean.log"))
    (logs / "6_report.log").write_text(case("flow_final_report.log"))
    results = build / "results" / fb.ORFS_SUBDIR
    results.mkdir(parents=True)
    (results / "6_final.def").write_text(case("flow_final.def"))
    return build


def test_build_known_answer_prints_every_figure(tmp_path):
    lines = fb.format_figures(fb.read_build(make_build(tmp_path)))
    assert lines[:5] == ["setup_slack_slow_ns = 0.162", "hold_slack_slow_ns = 0.2157",
                         "setup_slack_fast_ns = -0.231", "hold_slack_fast_ns = -0.0425",
                         "route_violations = 0"]
    assert "cells = 568" in lines and "die_area_um2 = 13759.3" in lines


def test_build_with_a_missing_report_raises(tmp_path):
    with pytest.raises(fb.BenchError, match="missing report"):
        fb.read_build(make_build(tmp_path, fast_report=None))


def test_build_with_a_slew_violation_raises(tmp_path):
    build = make_build(tmp_path)
    rpt = build / "sta" / "slow.rpt"
    rpt.write_text(rpt.read_text().replace("max_slew_violations = 0", "max_slew_violations = 2"))
    with pytest.raises(fb.BenchError, match="max_slew_violations"):
        fb.read_build(build)


def test_missing_figure_is_never_printed_as_zero():
    with pytest.raises(fb.BenchError, match="no figure"):
        fb.format_figures({"setup_slack_slow_ns": 0.1})
