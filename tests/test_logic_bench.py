"""Tests of the logic bench's own code: the reset test's count of unknown output bits, the
parsing of its log, of cocotb's results and of the RTL's trim table (benches/logic_bench.py), and
the choice of references for the cases (tests/logic/scenarios.py). Known answers, a planted X,
bad inputs that must fail."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import scenarios as sc  # noqa: E402

W = lb.OUTPUT_BITS


# ---- counting unknown output bits ------------------------------------------------------------------
def test_output_width_is_the_ports():
    assert W == 20          # reg_rdata 8, band 2, cp_trim 3, seven single bits


def test_count_known_vector_is_zero():
    assert lb.count_unknown("0" * W) == 0
    assert lb.count_unknown("1" * W) == 0


def test_count_planted_x_and_z():
    v = list("0" * W)
    v[3] = "x"
    assert lb.count_unknown("".join(v)) == 1
    v[W - 1] = "z"
    v[0] = "X"
    assert lb.count_unknown("".join(v)) == 3
    assert lb.count_unknown("x" * W) == W


@pytest.mark.parametrize("bad", ["0" * (W - 1), "0" * (W + 1), "", "0" * (W - 1) + "2",
                                 "0" * (W - 1) + "?"])
def test_count_bad_vector_fails(bad):
    with pytest.raises(lb.BenchError):
        lb.count_unknown(bad)


def reset_log(vectors, done=True):
    lines = ["VCD info: nothing", *[f"RESET_CHECK {p} {v}" for p, v in vectors.items()]]
    if done:
        lines.append("RESET_DONE")
    return "\n".join(lines) + "\n"


def test_parse_reset_log_counts_each_point():
    good = {p: "0" * W for p in lb.RESET_POINTS}
    assert lb.parse_reset_log(reset_log(good)) == {p: 0 for p in lb.RESET_POINTS}
    planted = dict(good, after_release="x" + "0" * (W - 2) + "z")
    counts = lb.parse_reset_log(reset_log(planted))
    assert counts["after_release"] == 2 and counts["reset_inputs_x"] == 0
    assert sum(counts.values()) == 2


def test_parse_reset_log_truncated_fails():
    good = {p: "0" * W for p in lb.RESET_POINTS}
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(reset_log(good, done=False))
    del good["after_release"]
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(reset_log(good))


def test_parse_reset_log_garbled_fails():
    text = reset_log({p: "0" * W for p in lb.RESET_POINTS})
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(text + "RESET_CHECK after_release " + "0" * W + "\n")   # repeated
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(text.replace("RESET_CHECK after_release", "RESET_CHECK later"))
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(text.replace("0" * W, "0" * (W - 3), 1))


# ---- the trim table ----------------------------------------------------------------------------------
def test_trim_table_of_the_rtl():
    assert lb.trim_table(ROOT / "rtl" / "odtap_ctrl.sv") == {0: 7, 1: 3, 2: 1, 3: 0}


def trim_text(vals):
    return "".join(f"  localparam logic [2:0] TRIM_RESET_B{b} = 3'd{v};  // trim table: band {b}\n"
                   for b, v in enumerate(vals))


def test_trim_table_keeps_bands_apart(tmp_path):
    p = tmp_path / "t.sv"
    p.write_text(trim_text([1, 2, 6, 7]))
    assert lb.trim_table(p) == {0: 1, 1: 2, 2: 6, 3: 7}
    p.write_text(trim_text([7, 6, 2, 1]))
    assert lb.trim_table(p) == {0: 7, 1: 6, 2: 2, 3: 1}


def test_model_reads_the_same_trim_table(tmp_path):
    lb.check_model_trims(lb.trim_table(lb.RTL))
    p = tmp_path / "t.sv"
    p.write_text(trim_text([1, 2, 6, 7]))
    lb.check_model_trims({0: 1, 1: 2, 2: 6, 3: 7}, p)
    with pytest.raises(lb.BenchError):
        lb.check_model_trims({0: 1, 1: 2, 2: 6, 3: 6}, p)
    p.write_text("module m; endmodule\n")                # no table: the model raises
    with pytest.raises(lb.BenchError):
        lb.check_model_trims({0: 4, 1: 4, 2: 4, 3: 4}, p)


def test_trim_table_missing_or_twice_fails(tmp_path):
    p = tmp_path / "t.sv"
    p.write_text(trim_text([4, 4, 4]))
    with pytest.raises(lb.BenchError):
        lb.trim_table(p)
    p.write_text(trim_text([4, 4, 4, 4]) + trim_text([5]))
    with pytest.raises(lb.BenchError):
        lb.trim_table(p)


# ---- cocotb results --------------------------------------------------------------------------------
def results_xml(path, cases):
    body = []
    for name, kind in cases:
        inner = {"pass": "", "fail": '<failure message="x"/>', "error": '<error message="x"/>',
                 "skip": "<skipped/>"}[kind]
        body.append(f'<testcase name="{name}" classname="cocotb_ctrl">{inner}</testcase>')
    path.write_text('<testsuites><testsuite name="all">' + "".join(body) + "</testsuite></testsuites>")
    return path


def test_parse_results_pass_fail_error(tmp_path):
    p = results_xml(tmp_path / "r.xml", [("a", "pass"), ("b", "fail"), ("c", "error"), ("other", "fail")])
    assert lb.parse_results(p, ["a", "b", "c"]) == {"a": True, "b": False, "c": False}


def test_parse_results_missing_case_fails(tmp_path):
    p = results_xml(tmp_path / "r.xml", [("a", "pass")])
    with pytest.raises(lb.BenchError):
        lb.parse_results(p, ["a", "b"])


def test_parse_results_skipped_or_twice_fails(tmp_path):
    p = results_xml(tmp_path / "r.xml", [("a", "skip")])
    with pytest.raises(lb.BenchError):
        lb.parse_results(p, ["a"])
    p = results_xml(tmp_path / "r.xml", [("a", "pass"), ("a", "pass")])
    with pytest.raises(lb.BenchError):
        lb.parse_results(p, ["a"])


def test_parse_results_no_file_or_garbled_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.parse_results(tmp_path / "none.xml", ["a"])
    p = tmp_path / "r.xml"
    p.write_text('<testsuites><testsuite><testcase name="a">')
    with pytest.raises(lb.BenchError):
        lb.parse_results(p, ["a"])
    p.write_text("<html><testcase name='a'/></html>")
    with pytest.raises(lb.BenchError):
        lb.parse_results(p, ["a"])


LIMITS_TEXT = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
"""


def test_locked_corners_in_the_files_order(tmp_path):
    names = [c["name"] for c in lb.locked_corners()]
    assert names == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
    assert lb.typical_corner(lb.locked_corners()) == "tt"
    f = tmp_path / "limits.toml"
    f.write_text(LIMITS_TEXT)
    assert [c["name"] for c in lb.locked_corners(f)] == ["tt", "ss_hot", "ss_cold"]
    # the typical corner by its process, not its name
    f.write_text(LIMITS_TEXT.replace('name = "tt"', 'name = "typ"'))
    assert lb.typical_corner(lb.locked_corners(f)) == "typ"


@pytest.mark.parametrize("bad", ["", "kind = \"models\"\n", LIMITS_TEXT + "[[corner\n",
                                 LIMITS_TEXT.replace('name = "ss_cold"', 'name = "ss_hot"'),
                                 LIMITS_TEXT.replace('process = "tt"', 'process = "ss"'), None])
def test_locked_corners_refuses(tmp_path, bad):
    f = tmp_path / "limits.toml"
    if bad is not None:
        f.write_text(bad)
    with pytest.raises(lb.BenchError):
        lb.typical_corner(lb.locked_corners(f))


def test_blocks_files_needs_every_corner_measured(tmp_path, monkeypatch):
    """Temporary copies of the measured Blocks in a tmp folder: the bench takes the measured file of
    every corner and fails on a corner without one, naming the file and make model-cases."""
    monkeypatch.setattr(lb, "CASES_DIR", tmp_path)
    corners = [c["name"] for c in lb.locked_corners()]
    for c in corners:
        (tmp_path / f"logic_blocks_{c}.json").write_text("{}")        # synthetic ones are not taken
    with pytest.raises(lb.BenchError, match="make model-cases"):
        lb.blocks_files(corners)
    for c in ("tt", "ss_hot", "ff_cold"):
        (tmp_path / f"blocks_{c}.json").write_text((CASES / f"blocks_{c}.json").read_text())
    with pytest.raises(lb.BenchError) as exc:
        lb.blocks_files(corners)
    msg = str(exc.value)
    assert "ss_cold, ff_hot" in msg and "blocks_ss_cold.json" in msg and "blocks_ff_hot.json" in msg
    assert "blocks_tt.json" not in msg and "make model-cases" in msg
    for c in ("ss_cold", "ff_hot"):
        (tmp_path / f"blocks_{c}.json").write_text((CASES / "blocks_tt.json").read_text())
    files, source = lb.blocks_files(corners)
    assert source.startswith("measured") and list(files) == corners
    assert files["ff_hot"] == tmp_path / "blocks_ff_hot.json"
    (tmp_path / "blocks_ss_hot.json").unlink()
    with pytest.raises(lb.BenchError, match="ss_hot"):
        lb.blocks_files(corners)


# ---- the cases' references -----------------------------------------------------------------------
class LineOnly:
    """The part of Blocks that scenarios.py reads: a linear line per band, from d_top[b] at
    v_reset to 1.5 x at the grid's bottom."""

    def __init__(self, d_top, ratio=1.5):
        self.vgrid = np.linspace(0.3, 1.8, 31)
        self.v_reset = 1.8
        self.d_top = d_top
        self.ratio = ratio

    def line_delay(self, band, v):
        v = min(max(v, self.vgrid[0]), self.vgrid[-1])
        frac = (self.v_reset - v) / (self.v_reset - self.vgrid[0])
        return self.d_top[band] * (1 + (self.ratio - 1) * frac)


def code(d, t):
    """Q3..Q0 from the interface's rule, written here independently of the model."""
    out = 0
    for i, k in enumerate((1, 3, 5, 7)):
        ph = math.fmod(k * d / 8, t) or t
        out |= (t / 2 < ph <= t) << i
    return out


BL = LineOnly([2.25e-9, 4.5e-9, 6.75e-9, 9e-9])


def test_code_rule_known_points():
    assert code(1.0, 1.0) == 0b1100
    assert code(2.0, 1.0) == 0b1010
    assert code(0.6, 1.0) == 0b1000 and code(0.5, 1.0) == 0b0000
    assert code(3.0, 1.0) == 0b1100          # the three-period alias


def test_expected_band_first_pass_order():
    # the first pass: bands 11, 10, 01 parked at 1000 (slowest first), then the bands parked at
    # 1100 (fastest first), then band 00 parked at 1000
    assert sc.expected_band(BL, 5e-9) == 1          # no band 01..11 at 1000; band 1 at 0.9 T (1100)
    assert sc.expected_band(BL, 1 / 150e6) == 1     # band 1 at 0.68 T (1000) before band 2 at 1.01 T (1100)
    assert sc.expected_band(BL, 9.5e-9) == 2        # band 2 at 0.71 T (1000) before band 3 at 0.95 T (1100)
    # at T = 11.5 ns bands 2 and 3 both park at 1000 (0.59 T and 0.78 T): band 3, the slower, is
    # started first and reaches T; band 2 (ending at 0.88 T, pinned inside the one-period window)
    # is never started, so even the strict answer stands
    assert [code(sc.band_range(BL, b)[0], 11.5e-9) for b in (2, 3)] == [0b1000, 0b1000]
    assert sc.expected_band(BL, 11.5e-9) == 3
    assert sc.expected_band(BL, 11.5e-9, strict=True) == 3
    with pytest.raises(sc.ScenarioError):
        sc.expected_band(BL, 30e-9)


def test_expected_band_band_00_at_1000_after_the_1100_bands():
    # minimum delays spaced as the line's at ss_hot, each band's range 1.5 times its minimum: at
    # 180 MHz band 00 parks at 0.64 T (1000) and ends at 0.97 T, pinned inside the one-period
    # window; band 01 parks at 0.82 T (1100). Band 00 at 1000 comes after the bands at 1100, so
    # band 01 is started first and reaches T, and band 00 is never started
    bl = LineOnly([3.578e-9, 4.554e-9, 5.681e-9, 6.72e-9], ratio=1.5)
    t = 1 / 180e6
    assert [code(sc.band_range(bl, b)[0], t) for b in range(4)] == [0b1000, 0b1100, 0b1100, 0b0100]
    assert sc.band_range(bl, 0)[1] / t == pytest.approx(0.966, abs=1e-3)
    assert sc.expected_band(bl, t) == 1
    assert sc.expected_band(bl, t, strict=True) == 1
    # the steps: twelve, each band once in each of its three codes
    assert len(sc.SEARCH_STEPS) == 12
    for start in (0b0000, 0b1000, 0b1100):
        assert sorted(b for b, c in sc.SEARCH_STEPS if c == start) == [0, 1, 2, 3]


def test_expected_band_second_pass():
    # at T = 3 ns no band parks at 1000 or 1100 and reaches T (band 3 parks at 3.33 T with 1000
    # and grows to 4 T): the second pass starts band 0, parked at 0.5 T (0000), which reaches T
    bl = LineOnly([1.5e-9, 6e-9, 8e-9, 10e-9], ratio=3.0)
    assert code(10e-9, 3e-9) == 0b1000 and code(1.5e-9, 3e-9) == 0b0000
    assert sc.expected_band(bl, 3e-9) == 0
    # at T = 2 ns band 0 parks at 0.75 T (1000) and band 1 at 3 T (1100, the three-period alias):
    # band 1 is started first (the 1100 step) and cannot reach one period, so band 0 is taken
    assert code(6e-9, 2e-9) == 0b1100
    assert sc.expected_band(bl, 2e-9) == 0
    # at T = 7 ns band 1 parks at 0.86 T (1100): the first pass takes band 1, not band 0 (which
    # parks at 0.21 T and would reach 7 ns only near the bottom of its range), nor band 2 (at
    # 8 T / 7, 1100 too, but slower)
    assert sc.expected_band(bl, 7e-9) == 1


def test_expected_band_second_pass_slowest_first():
    # at T = 2.6 ns bands 0 and 1 park at 0000 (0.38 T and 0.54 T) and both reach T; band 2 parks
    # at 3.85 T (0000 too, the alias) and grows to 4 T; band 3 parks at 4.6 T (0111). No band
    # parks at 1000 or 1100: the second pass, slowest first, passes band 2 by and takes band 1
    bl = LineOnly([1.0e-9, 1.4e-9, 10e-9, 12e-9], ratio=3.0)
    t = 2.6e-9
    assert [code(sc.band_range(bl, b)[0], t) for b in range(4)] == [0b0000, 0b0000, 0b0000, 0b0111]
    assert sc.expected_band(bl, t) == 1


def test_shows_one_period_windows_repeat():
    # band 1 (4.5..6.75 ns) at T = 1.5 ns spans 3 to 4.5 periods: the three-period window
    assert sc.shows_one_period(BL, 1, 1.5e-9)
    # at T = 2.5 ns it spans 1.8 to 2.7 periods: no window
    assert not sc.shows_one_period(BL, 1, 2.5e-9)


def test_out_of_band_refs_take_no_lock():
    t_above, t_below = sc.out_of_band_refs(BL)
    assert t_above < 2.25e-9 / (8 / 7) and t_below > 13.5e-9 / 0.8
    for b in range(4):
        d_min, d_max = sc.band_range(BL, b)
        # below: no delay of any band gives the one-period code
        assert all(code(d, t_below) != 0b1100 for d in np.linspace(d_min, d_max, 2001))
        # above: a band either fails the start check or its start (to k T) never shows 1100
        start = code(d_min, t_above) in (0b0000, 0b1000, 0b1100)
        end = min(math.ceil(d_min / t_above) * t_above, d_max)
        path = [code(d, t_above) for d in np.linspace(d_min, end, 2001)[:-1]]   # k T itself: float edge
        assert not (start and 0b1100 in path)


def test_can_take_lock_sees_the_three_period_alias():
    # band 1 (4.5 ns minimum) at T = 1.55 ns: parked at 2.9 periods, code 1100, passes the start
    # check and grows to 3 T, still 1100
    assert code(4.5e-9, 1.55e-9) == 0b1100
    assert sc.can_take_lock(BL, 1, 1.55e-9)
    # at T = 2.5 ns it parks at 1.8 periods (1010): the start check stops it
    assert not sc.can_take_lock(BL, 1, 2.5e-9)


def test_zero_delay_ref_avoids_the_one_period_code():
    # minimum delays 2.25, 4.5, 6.75, 9 ns: from 150 to 260 MHz some band's minimum delay lies
    # within 5 % of a window of the one-period code; at 270 MHz band 0 parks at 0.61 T (1000) and
    # the others at 1.22 T, 1.82 T and 2.43 T
    t = sc.zero_delay_ref(BL)
    assert t == pytest.approx(1 / 270e6)
    assert code(2.25e-9, t) == 0b1000
    for b in range(4):
        d = sc.band_range(BL, b)[0]
        assert all(code(x, t) != 0b1100 for x in np.linspace(d / 1.05, d * 1.05, 501))
    with pytest.raises(sc.ScenarioError):
        sc.zero_delay_ref(BL, refs_hz=[175e6, 200e6])


def test_harmonic_parked_is_rejected_by_the_start_check():
    band, t = sc.harmonic_parked(BL)
    d_min, d_max = sc.band_range(BL, band)
    assert 1.2 * t < d_min < 1.9 * t and d_max > 2.1 * t
    assert code(d_min, t) not in (0b0000, 0b1000, 0b1100)
    assert (band, t) == (3, 5e-9)            # 1.8 T, code 1010 parked
    with pytest.raises(sc.ScenarioError):
        sc.harmonic_parked(BL, refs_hz=[100e6])     # band 3 at 0.9 T: no band over 1.2 T


BL3 = LineOnly([2.25e-9, 4.5e-9, 6.75e-9, 9e-9], ratio=3.0)


def test_harmonic_start_parks_at_1100_over_one_period():
    # band 2 (6.75 ns) at 162 MHz: 1.0935 T, within 0.01 of 1.10, the lowest such reference from
    # 150 MHz; parked at 1100, its range (3 x) reaching 2 T
    band, t = sc.harmonic_start(BL3)
    assert (band, t) == (2, pytest.approx(1 / 162e6))
    d_min, d_max = sc.band_range(BL3, band)
    assert 1.08 < d_min / t < 1.125 and code(d_min, t) == 0b1100 and d_max > 2.1 * t
    # a range of 1.5 x its minimum reaches no 2 T: no band fits
    with pytest.raises(sc.ScenarioError):
        sc.harmonic_start(BL)


def test_harmonic_start_keeps_clear_of_the_first_cycle_slip():
    # with the detector's reset time at 0.5 ns the first comparison's error (2 - x) T must lie
    # under T - 0.5 ns with 3 % to spare: 162 to 164 MHz no longer qualify, 165 MHz (1.114 T) does
    bl = LineOnly([2.25e-9, 4.5e-9, 6.75e-9, 9e-9], ratio=3.0)
    bl.t_rst = 0.5e-9
    band, t = sc.harmonic_start(bl)
    assert (band, t) == (2, pytest.approx(1 / 165e6))
    assert (2 - 6.75e-9 / t) * t * 1.03 < t - 0.5e-9
    bl.t_rst = 1.0e-9                        # no reference to 400 MHz stays clear of the slip
    with pytest.raises(sc.ScenarioError):
        sc.harmonic_start(bl)


class LineWindow(LineOnly):
    """LineOnly with window detector thresholds (the held window 0.546 .. 1.141 V)."""

    def __init__(self, d_top, ratio=1.5, vwin=None):
        super().__init__(d_top, ratio)
        self.vwin = vwin or dict(lo_fall=0.546, lo_rise=0.556, hi_fall=1.141, hi_rise=1.151)


# a line whose bands span three times their minimum delay (0.3 .. 1.8 V), minimum delays 1.18 apart
LW_TOP = [2.2e-9, 2.6e-9, 3.07e-9, 3.62e-9]


def lw(vwin=None):
    return LineWindow(LW_TOP, ratio=3.0, vwin=vwin)


def test_timeout_ref_holds_both_periods_in_the_window():
    bl = lw()
    band, t0, swing = sc.timeout_ref(bl)
    assert swing == sc.TIMEOUT_SWINGS[0]
    lo, hi = sc.held_window(bl)
    for t in (t0 * (1 + swing), t0 * (1 - swing)):
        v = sc.lock_vctrl(bl, band, t)
        assert lo + sc.TIMEOUT_EDGE_V - 1e-6 <= v <= hi - sc.TIMEOUT_EDGE_V + 1e-6
        assert code(sc.band_range(bl, band)[0], t) in sc.START_CODES
    # each step leaves the line (at the other period's lock) off the one-period code
    assert code(t0 * (1 + swing), t0 * (1 - swing)) != 0b1100
    assert code(t0 * (1 - swing), t0 * (1 + swing)) != 0b1100
    w = sc.wander(t0, swing)
    assert [w(n) / t0 for n in (0, 9, 10, 19, 20)] == pytest.approx(
        [1 + swing, 1 + swing, 1 - swing, 1 - swing, 1 + swing])
    assert sc.wander(1.0, swing=0.1, half=2)(3) == pytest.approx(0.9)
    # a band whose room in the window is under the swing's ratio has no such reference
    with pytest.raises(sc.ScenarioError):
        sc.timeout_ref(LineWindow([2.25e-9, 4.5e-9, 6.75e-9, 9e-9], ratio=1.2))


def test_expected_band_rejects_a_band_that_locks_outside_the_window():
    """At 150 MHz every band parks at 0000 and the second pass starts band 3 first: it reaches one
    period at 1.169 V, over the window's top (hi_fall 1.141 V), so it settles outside the window
    and the search goes on to band 2 (0.921 V). window=False gives band 3 (the tap samples
    alone)."""
    t = 1 / 150e6
    bl = lw()
    assert [code(sc.band_range(bl, b)[0], t) for b in range(4)] == [0] * 4
    assert sc.lock_vctrl(bl, 3, t) == pytest.approx(1.1688, abs=1e-3)
    assert bl.line_delay(3, sc.lock_vctrl(bl, 3, t)) == pytest.approx(t, rel=1e-9)
    assert sc.expected_band(bl, t, window=False) == 3
    assert sc.expected_band(bl, t) == 2 and sc.expected_band(bl, t, strict=True) == 2
    out, inside, t_ref = sc.window_reject_ref(bl, [150])
    assert (out, inside) == (3, 2) and t_ref == pytest.approx(t, rel=1e-12)
    # without thresholds the whole table counts: band 3
    assert sc.expected_band(LineOnly(LW_TOP, ratio=3.0), t) == 3
    # strict refuses an answer whose lock point lies within WIN_MARGIN_V of the window's edge
    edge = lw(dict(lo_fall=0.546, lo_rise=0.556, hi_fall=0.925, hi_rise=0.935))
    assert sc.expected_band(edge, t) == 2
    with pytest.raises(sc.ScenarioError):
        sc.expected_band(edge, t, strict=True)


def test_window_reject_variant_moves_one_edge_under_the_first_band():
    """With the window's top at 1.20 V band 3 locks inside it at 150 MHz (1.169 V); the variant
    moves HI's thresholds to 20 mV under that lock point, hysteresis kept, and band 2 locks."""
    bl = lw(dict(lo_fall=0.546, lo_rise=0.556, hi_fall=1.20, hi_rise=1.21))
    assert sc.expected_band(bl, 1 / 150e6) == 3
    vw, out, inside, t = sc.window_reject_variant(bl, refs_mhz=(150,))
    assert (out, inside) == (3, 2)
    v_out = sc.lock_vctrl(bl, out, t)
    assert vw["hi_fall"] == pytest.approx(v_out - sc.WIN_MOVE_V)
    assert vw["hi_rise"] - vw["hi_fall"] == pytest.approx(0.010)
    assert (vw["lo_fall"], vw["lo_rise"]) == (0.546, 0.556)


def test_pinned_refs_put_the_line_at_0_9_periods():
    bl = lw()
    b, t = sc.pinned_bottom_ref(bl)
    assert sc.band_range(bl, b)[1] == pytest.approx(sc.PIN_RATIO * t)
    assert code(sc.band_range(bl, b)[1], t) == 0b1100
    assert code(sc.band_range(bl, b)[0], t) in sc.START_CODES
    b, t = sc.pinned_top_ref(bl)
    assert sc.band_range(bl, b)[0] == pytest.approx(sc.PIN_RATIO * t)
    assert code(sc.band_range(bl, b)[0], t) == 0b1100


def test_drift_scenario_takes_the_lock_point_past_the_threshold():
    bl = lw()
    band, t1, t2, side = sc.drift_scenario(bl)
    v2 = sc.lock_vctrl(bl, band, t2)
    if side == "hi":
        assert v2 == pytest.approx(bl.vwin["hi_rise"] + sc.DRIFT_BEYOND_V, abs=1e-6)
    else:
        assert v2 == pytest.approx(bl.vwin["lo_fall"] - sc.DRIFT_BEYOND_V, abs=1e-6)
    assert sc.expected_band(bl, t2, strict=True) != band
    d = sc.drift(t1, t2, 10, 100)
    assert d(0) == t1 and d(10) == t1 and d(60) == pytest.approx((t1 + t2) / 2) and d(500) == t2


def test_override_outside_ref_locks_outside_the_held_window():
    bl = lw()
    b, t, v = sc.override_outside_ref(bl)
    lo, hi = sc.held_window(bl)
    assert v > hi + sc.WIN_MARGIN_V or v < lo - sc.WIN_MARGIN_V
    assert sc.reaches(bl, b, t) and code(sc.band_range(bl, b)[0], t) in sc.START_CODES
    with pytest.raises(sc.ScenarioError):
        sc.override_outside_ref(BL)            # no thresholds: no window to lock outside of


def test_jump_scenario_takes_the_first_jump_that_loses_lock():
    seen = []

    def loses(t_from, t):
        seen.append((t_from, t))
        return t > 9e-9
    t1, t2 = sc.jump_scenario(BL, loses)
    assert t1 == pytest.approx(5e-9)                    # from 200 MHz
    # 150 MHz is too near band 1's end, 100 MHz too near band 2's (strict); 125 MHz does not lose
    # lock; 80 MHz (12.5 ns, band 3) is the first candidate over 9 ns that locks clear of the ends
    assert t2 == pytest.approx(12.5e-9)
    assert sc.expected_band(BL, t2) == 3
    assert seen[0] == (pytest.approx(5e-9), pytest.approx(1 / 175e6))   # tried in their order
    with pytest.raises(sc.ScenarioError):
        sc.jump_scenario(BL, lambda t_from, t: False)


def test_expected_band_strict_refuses_a_pinned_band_near_one_period():
    # at T = 7.5 ns band 1 (4.5..7.1 ns, parked at 0.6 T: 1000) ends pinned at 0.95 T, where the
    # samples show the one-period code; band 2 (6.75 ns, 1100) is the one that reaches T
    assert sc.expected_band(BL, 7.5e-9) == 2
    with pytest.raises(sc.ScenarioError):
        sc.expected_band(BL, 7.5e-9, strict=True)
    # at T = 5 ns band 1 reaches T with margin at both ends
    assert sc.expected_band(BL, 5e-9, strict=True) == 1
    # at T = 4.6 ns band 1 starts 2 % under T: too close for strict
    with pytest.raises(sc.ScenarioError):
        sc.expected_band(BL, 4.6e-9, strict=True)


def test_gap_period_needs_the_second_pass():
    bl = LineOnly([1.5e-9, 6e-9, 8e-9, 10e-9], ratio=3.0)
    t = sc.gap_period(bl)
    parked = [code(sc.band_range(bl, b)[0], t) for b in range(4)]
    assert parked[0] == 0b0000 and sc.expected_band(bl, t) == 0
    assert not any(p in (0b1000, 0b1100) and sc.reaches(bl, b, t) for b, p in enumerate(parked))
    with pytest.raises(sc.ScenarioError):
        sc.gap_period(BL)                               # min delays 2.25, 4.5, 6.75, 9 ns: no gap


# ---- the planted fault ------------------------------------------------------------------------------
def test_planted_harmonic_fault_applies_to_the_rtl_and_changes_the_guard(tmp_path):
    """tests/faults/logic_takes_harmonic.patch (signoff's [[fault]] logic_takes_harmonic) applies
    to the present RTL without offset or fuzz and makes the false-lock guard take 1010 as lock;
    the logic bench catches it (its harmonic cases; run by signoff's faults check)."""
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / "logic_takes_harmonic.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "odtap_ctrl.sv", tmp_path / "rtl" / "odtap_ctrl.sv")
    r = subprocess.run(["patch", "-p1", "-F0", "--no-backup-if-mismatch"], stdin=patch.open(),
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "offset" not in r.stdout and "fuzz" not in r.stdout, r.stdout
    text = (tmp_path / "rtl" / "odtap_ctrl.sv").read_text()
    assert "assign one_period = (code == CODE_ONE_PERIOD) || (code == 4'b1010);" in text
