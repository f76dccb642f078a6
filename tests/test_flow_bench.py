"""Tests of the flow bench's parsing (benches/flow_bench.py): flow/sta.tcl's reports at the four
libraries and the worst over each pair, the detailed router's log, the antenna checker's report
against the router's log, the metal fill's log, ORFS's final report and the final DEF's die. Known
answers, a negative slack that must stay negative, worsts picked in both orders, a crossing that
ends elsewhere than at a synchroniser, and missing, truncated or garbled inputs that must raise.

tests/cases/flow_sta_*.rpt, flow_antenna_*.rpt, flow_antenna_tight.counts and flow_fill.log are
written by tests/cases/make_flow_cases.py from one flow bench run (each file's last line says
which); the edited copies are named for their edit. flow_route_*.log, flow_final_report*.log and
flow_final.def are excerpts, cut to a few lines, of runs of an older design: flow_route_*.log (the
router's part), flow_final_report.log and flow_final.def of `NUM_CORES=2 flow/run.sh
build/flow-try` on the working tree of 971a21c with the flow's files added, the antenna check's
lines at the end of each flow_route_*.log of `NUM_CORES=1 flow/run.sh build/flow` on the working
tree after 0333bde; the files named *_left, *_garbled and *_truncated were then edited as their
names say (the last violation count of flow_route_left set to 3)."""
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
SLOW = "ss_100C_1v60"
# Each library's figures (tests/cases/flow_sta_<lib>.rpt): setup, hold, recovery and removal slack.
KNOWN = {
    "ss_100C_1v60": (0.7104, 0.2114, 3.6630, 0.3660),
    "ss_n40C_1v60": (0.3032, 0.1699, 3.4061, 0.2204),
    "ff_n40C_1v95": (3.0013, 0.1764, 4.5158, 0.1764),
    "ff_100C_1v95": (2.9693, 0.1988, 4.5108, 0.2028),
}
WORST_SETUP_TO = {"ss_100C_1v60": "p_cq[1]$_DFFE_PN0P_/D", "ss_n40C_1v60": "p_cq[1]$_DFFE_PN0P_/D",
                  "ff_n40C_1v95": "reg_rdata[3]", "ff_100C_1v95": "ref_lost"}


@pytest.mark.parametrize("lib", sorted(KNOWN))
def test_sta_known_answer_at_each_library(lib):
    figures = fb.parse_sta_report(case(f"flow_sta_{lib}.rpt"), lib)
    setup, hold, recovery, removal = KNOWN[lib]
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)
    assert figures["recovery_slack_ns"] == pytest.approx(recovery, abs=1e-9)
    assert figures["removal_slack_ns"] == pytest.approx(removal, abs=1e-9)
    assert figures["crossing_paths"] == 53 and figures["crossing_paths_other"] == 0
    assert figures["rst_n_endpoints_other"] == 0 and figures["rst_n_path_cells"] == 1
    assert figures["max_slew_violations"] == 0
    paths = fb.parse_sta_paths(case(f"flow_sta_{lib}.rpt"), lib)
    assert paths["setup_worst_to"] == WORST_SETUP_TO[lib]


def test_sta_negative_slack_stays_negative():
    figures = fb.parse_sta_report(case("flow_sta_ff_100C_1v95_negative.rpt"), "ff_100C_1v95")
    assert figures["setup_slack_ns"] == pytest.approx(-0.2310, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0425, abs=1e-9)


def test_sta_garbled_line_raises():
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_sta_report(case("flow_sta_ss_100C_1v60_garbled.rpt"), SLOW)


def test_sta_truncated_report_raises():
    with pytest.raises(fb.BenchError, match="end of figures"):
        fb.parse_sta_report(case("flow_sta_ss_100C_1v60_truncated.rpt"), SLOW)


def test_sta_report_without_slack_line_raises():
    with pytest.raises(fb.BenchError, match="setup_slack_ns"):
        fb.parse_sta_report(case("flow_sta_ss_100C_1v60_no_setup.rpt"), SLOW)


def test_sta_report_without_a_path_name_raises():
    text = "\n".join(ln for ln in case("flow_sta_ss_100C_1v60.rpt").splitlines()
                     if not ln.startswith("hold_worst_to = "))
    with pytest.raises(fb.BenchError, match="hold_worst_to"):
        fb.parse_sta_paths(text, SLOW)


def test_sta_report_of_the_other_corner_raises():
    with pytest.raises(fb.BenchError, match="corner"):
        fb.parse_sta_report(case("flow_sta_ss_100C_1v60.rpt"), "ss_n40C_1v60")


@pytest.mark.parametrize("value", ["nan", "inf", "-", "0.16ns", ""])
def test_sta_value_that_is_no_number_raises(value):
    text = case("flow_sta_ss_100C_1v60.rpt").replace("setup_slack_ns = 0.7104", f"setup_slack_ns = {value}")
    assert text != case("flow_sta_ss_100C_1v60.rpt")
    with pytest.raises(fb.BenchError):
        fb.parse_sta_report(text, SLOW)


def test_sta_figure_given_twice_raises():
    text = case("flow_sta_ss_100C_1v60.rpt").replace("hold_slack_ns = 0.2114",
                                                     "hold_slack_ns = 0.2114\nhold_slack_ns = 0.3")
    assert text != case("flow_sta_ss_100C_1v60.rpt")
    with pytest.raises(fb.BenchError, match="twice"):
        fb.parse_sta_report(text, SLOW)


# ---- the worst over each pair of libraries ---------------------------------------------------------
def per_lib(**kw):
    out = {}
    for lib, (setup, hold) in kw.items():
        out[f"setup_slack_{lib}_ns"] = setup
        out[f"hold_slack_{lib}_ns"] = hold
    return out


def test_worst_of_picks_the_smaller_in_both_orders():
    a = per_lib(ss_100C_1v60=(0.5, 0.1), ss_n40C_1v60=(0.2, 0.3), ff_n40C_1v95=(3.0, 0.11),
                ff_100C_1v95=(2.9, 0.13))
    w = fb.worst_of(a)
    assert w == {"setup_slack_slow_ns": 0.2, "hold_slack_slow_ns": 0.1,
                 "setup_slack_fast_ns": 2.9, "hold_slack_fast_ns": 0.11}
    b = per_lib(ss_100C_1v60=(0.2, 0.3), ss_n40C_1v60=(0.5, 0.1), ff_n40C_1v95=(2.9, 0.13),
                ff_100C_1v95=(3.0, 0.11))
    assert fb.worst_of(b) == w
    # a negative slack at one library is the pair's figure
    c = dict(a, **{"hold_slack_ff_100C_1v95_ns": -0.04})
    assert fb.worst_of(c)["hold_slack_fast_ns"] == -0.04


def test_worst_of_a_missing_library_raises():
    a = per_lib(ss_100C_1v60=(0.5, 0.1), ff_n40C_1v95=(3.0, 0.11), ff_100C_1v95=(2.9, 0.13))
    with pytest.raises(fb.BenchError, match="ss_n40C_1v60"):
        fb.worst_of(a)


# ---- the antenna check and the metal fill --------------------------------------------------------
def test_antenna_known_answer_and_last_check():
    assert fb.parse_antenna(case("flow_route_clean.log")) == {"antenna_violations": 0,
                                                             "antenna_pin_violations": 0}
    text = case("flow_route_clean.log") + ("[INFO ANT-0002] Found 4 net violations.\n"
                                           "[INFO ANT-0001] Found 7 pin violations.\n")
    assert fb.parse_antenna(text) == {"antenna_violations": 4, "antenna_pin_violations": 7}


def test_antenna_missing_or_garbled_raises():
    lines = [ln for ln in case("flow_route_clean.log").splitlines() if "ANT-" not in ln]
    with pytest.raises(fb.BenchError, match="no antenna check"):
        fb.parse_antenna("\n".join(lines))
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_antenna(case("flow_route_clean.log").replace("Found 0 net violations.",
                                                              "Found some net violations."))
    # a check before the end of routing does not count
    head = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    with pytest.raises(fb.BenchError, match="no antenna check"):
        fb.parse_antenna(head + "\n".join(lines))
    # the last check with its pin count alone
    with pytest.raises(fb.BenchError, match="only its"):
        fb.parse_antenna(case("flow_route_clean.log") + "[INFO ANT-0001] Found 0 pin violations.\n")


# The fill log's last count (tests/cases/flow_fill.log).
FILL_SHAPES = 6665


def tight_counts():
    counts = {}
    for line in case("flow_antenna_tight.counts").splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            counts[name] = int(value)
    return counts


def test_antenna_report_known_answers():
    # the clean run's report is empty; the tight one is the real checker's with violations
    assert fb.parse_antenna_report(case("flow_antenna_clean.rpt")) == {"antenna_violations": 0,
                                                                      "antenna_pin_violations": 0}
    counts = tight_counts()
    assert counts == {"antenna_violations": 3, "antenna_pin_violations": 3}
    assert fb.parse_antenna_report(case("flow_antenna_tight.rpt")) == counts


def test_antenna_report_counts_pins_and_nets_apart():
    # the first net's violating pin given again under another name: one net, two pins
    text = case("flow_antenna_tight.rpt")
    first = text.split("\nNet: ")[0].rstrip("\n") + "\n"
    blocks = first.split("\n  Pin: ")
    bad = next(b for b in blocks[1:] if "(VIOLATED)" in b)
    extra = "  Pin:   extra_/A (sky130_fd_sc_hd__buf_1)" + bad[bad.index("\n"):]
    assert fb.parse_antenna_report(first) == {"antenna_violations": 1, "antenna_pin_violations": 1}
    assert fb.parse_antenna_report(first + extra) == {"antenna_violations": 1, "antenna_pin_violations": 2}


def test_antenna_report_garbled_or_out_of_place_raises():
    text = case("flow_antenna_tight.rpt")
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_antenna_report(text.replace("Partial area ratio:", "Partial area:", 1))
    with pytest.raises(fb.BenchError, match="not a number"):
        fb.parse_antenna_report(text.replace("Required ratio:   30.00", "Required ratio:   x0.00", 1))
    with pytest.raises(fb.BenchError, match="before any net"):
        fb.parse_antenna_report(text[text.index("  Pin: "):])
    # a net listed with no ratio over its limit is not a report that the checker writes
    with pytest.raises(fb.BenchError, match="no violated ratio"):
        fb.parse_antenna_report(text.replace(" (VIOLATED)", ""))


def test_antenna_report_must_agree_with_the_log():
    log = fb.parse_antenna(case("flow_route_clean.log"))
    assert fb.antenna_figures(log, fb.parse_antenna_report(case("flow_antenna_clean.rpt")))["antenna_violations"] == 0
    with pytest.raises(fb.BenchError, match="drt_antennas.log"):
        fb.antenna_figures(log, fb.parse_antenna_report(case("flow_antenna_tight.rpt")))
    # and the other way round: the log counts violations that the report leaves out
    with pytest.raises(fb.BenchError, match="drt_antennas.log"):
        fb.antenna_figures({"antenna_violations": 3, "antenna_pin_violations": 3},
                           fb.parse_antenna_report(case("flow_antenna_clean.rpt")))


def test_fill_log_known_answer_and_refusals():
    assert fb.parse_fill_log(case("flow_fill.log")) == FILL_SHAPES
    with pytest.raises(fb.BenchError, match="USE_FILL"):
        fb.parse_fill_log("exec cp /x/results/5_route.odb /x/results/6_1_fill.odb\n")
    with pytest.raises(fb.BenchError, match="FIN-0004"):
        fb.parse_fill_log("\n".join(ln for ln in case("flow_fill.log").splitlines() if "FIN-0004" not in ln))
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.parse_fill_log(case("flow_fill.log").replace(f"Total fills: {FILL_SHAPES}.", "Total fills: many."))
    with pytest.raises(fb.BenchError, match="write_db"):
        fb.parse_fill_log("\n".join(ln for ln in case("flow_fill.log").splitlines() if "write_db" not in ln))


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
def make_build(tmp_path: Path, hot_fast: str | None = "flow_sta_ff_100C_1v95_negative.rpt",
               cold_slow: str = "flow_sta_ss_n40C_1v60.rpt", antenna: str | None = "flow_antenna_clean.rpt") -> Path:
    build = tmp_path / "flow"
    (build / "sta").mkdir(parents=True)
    for lib in ("ss_100C_1v60", "ff_n40C_1v95"):
        (build / "sta" / f"{lib}.rpt").write_text(case(f"flow_sta_{lib}.rpt"))
    (build / "sta" / "ss_n40C_1v60.rpt").write_text(case(cold_slow))
    if hot_fast:
        (build / "sta" / "ff_100C_1v95.rpt").write_text(case(hot_fast))
    logs = build / "logs" / fb.ORFS_SUBDIR
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route_clean.log"))
    (logs / "6_1_fill.log").write_text(case("flow_fill.log"))
    (logs / "6_report.log").write_text(case("flow_final_report.log"))
    reports = build / "reports" / fb.ORFS_SUBDIR
    reports.mkdir(parents=True)
    if antenna:
        (reports / "drt_antennas.log").write_text(case(antenna))
    results = build / "results" / fb.ORFS_SUBDIR
    results.mkdir(parents=True)
    (results / "6_final.def").write_text(case("flow_final.def"))
    return build


def test_build_known_answer_prints_every_figure(tmp_path):
    figures = fb.read_build(make_build(tmp_path))
    lines = fb.format_figures(figures)
    # slow: the cold library's setup (0.3032) and hold (0.1699); fast: the hot one's, negative
    assert lines[:6] == ["setup_slack_slow_ns = 0.3032", "hold_slack_slow_ns = 0.1699",
                         "setup_slack_fast_ns = -0.231", "hold_slack_fast_ns = -0.0425",
                         "route_violations = 0", "antenna_violations = 0"]
    assert "setup_slack_ss_100C_1v60_ns = 0.7104" in lines
    assert "hold_slack_ff_n40C_1v95_ns = 0.1764" in lines
    assert "removal_slack_ss_n40C_1v60_ns = 0.2204" in lines
    assert "crossing_paths = 53" in lines and "crossing_paths_other = 0" in lines
    assert "rst_n_path_cells = 1" in lines
    assert f"metal_fill_shapes = {FILL_SHAPES}" in lines
    assert "cells = 568" in lines and "die_area_um2 = 13759.3" in lines
    named = fb.format_paths(figures)
    assert len(named) == 4
    assert named[1].startswith("flow bench: ss_n40C_1v60: worst setup p_cq[2]$_DFFE_PN0P_/Q -> "
                               "p_cq[1]$_DFFE_PN0P_/D (0.3032 ns)")


def test_build_picks_the_worse_library_in_both_orders(tmp_path):
    # the hot slow library made the worse one for setup, the cold one stays the worse for hold
    build = make_build(tmp_path)
    rpt = build / "sta" / "ss_100C_1v60.rpt"
    rpt.write_text(rpt.read_text().replace("setup_slack_ns = 0.7104", "setup_slack_ns = 0.2500"))
    figures = fb.read_build(build)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.25)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1699)
    # the fast pair, unedited: setup from the hot library (2.9693 < 3.0013), hold from the cold one
    # (0.1764 < 0.1988); then each flipped
    (build / "sta" / "ff_100C_1v95.rpt").write_text(case("flow_sta_ff_100C_1v95.rpt"))
    figures = fb.read_build(build)
    assert (figures["setup_slack_fast_ns"], figures["hold_slack_fast_ns"]) == (2.9693, 0.1764)
    rpt = build / "sta" / "ff_n40C_1v95.rpt"
    rpt.write_text(rpt.read_text().replace("setup_slack_ns = 3.0013", "setup_slack_ns = 2.5000"))
    rpt = build / "sta" / "ff_100C_1v95.rpt"
    rpt.write_text(rpt.read_text().replace("hold_slack_ns = 0.1988", "hold_slack_ns = 0.1000"))
    figures = fb.read_build(build)
    assert (figures["setup_slack_fast_ns"], figures["hold_slack_fast_ns"]) == (2.5, 0.1)


def test_build_with_a_missing_report_raises(tmp_path):
    with pytest.raises(fb.BenchError, match="missing report"):
        fb.read_build(make_build(tmp_path, hot_fast=None))


def test_build_with_a_slew_violation_raises(tmp_path):
    build = make_build(tmp_path)
    rpt = build / "sta" / "ss_n40C_1v60.rpt"
    rpt.write_text(rpt.read_text().replace("max_slew_violations = 0", "max_slew_violations = 2"))
    with pytest.raises(fb.BenchError, match="max_slew_violations"):
        fb.read_build(build)


def test_build_with_a_crossing_elsewhere_raises(tmp_path):
    with pytest.raises(fb.BenchError, match="crossing_paths_other = 1"):
        fb.read_build(make_build(tmp_path, cold_slow="flow_sta_ss_n40C_1v60_crossing.rpt"))


def test_build_with_rst_n_elsewhere_raises(tmp_path):
    build = make_build(tmp_path)
    rpt = build / "sta" / "ff_n40C_1v95.rpt"
    rpt.write_text(rpt.read_text().replace("rst_n_endpoints_other = 0", "rst_n_endpoints_other = 1"))
    with pytest.raises(fb.BenchError, match="rst_n_endpoints_other"):
        fb.read_build(build)


def test_build_whose_libraries_disagree_on_the_netlist_raises(tmp_path):
    build = make_build(tmp_path)
    rpt = build / "sta" / "ff_n40C_1v95.rpt"
    rpt.write_text(rpt.read_text().replace("crossing_paths = 53", "crossing_paths = 52"))
    with pytest.raises(fb.BenchError, match="different crossing_paths"):
        fb.read_build(build)


def test_missing_figure_is_never_printed_as_zero():
    with pytest.raises(fb.BenchError, match="no figure"):
        fb.format_figures({"setup_slack_slow_ns": 0.1})


def test_build_without_the_fill_log_or_antenna_check_raises(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / fb.ORFS_SUBDIR / "6_1_fill.log").unlink()
    with pytest.raises(fb.BenchError, match="missing report"):
        fb.read_build(build)
    build = make_build(tmp_path / "b")
    route = build / "logs" / fb.ORFS_SUBDIR / "5_2_route.log"
    route.write_text("\n".join(ln for ln in route.read_text().splitlines() if "ANT-" not in ln))
    with pytest.raises(fb.BenchError, match="antenna"):
        fb.read_build(build)


def test_build_without_the_antenna_report_raises(tmp_path):
    with pytest.raises(fb.BenchError, match="missing report .*drt_antennas.log"):
        fb.read_build(make_build(tmp_path, antenna=None))


def test_build_with_an_unread_or_disagreeing_antenna_report_raises(tmp_path):
    build = make_build(tmp_path, antenna="flow_antenna_tight.rpt")
    with pytest.raises(fb.BenchError, match="drt_antennas.log"):
        fb.read_build(build)
    (build / "reports" / fb.ORFS_SUBDIR / "drt_antennas.log").write_text("something else\n")
    with pytest.raises(fb.BenchError, match="cannot parse"):
        fb.read_build(build)
