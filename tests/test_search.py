"""Tests of the static band search and the lock margin (odtap/search.py), and of the model bench's
figures from them (benches/model_bench.py: lock_margin_figures, search_cross_check).

Synthetic Blocks with a line whose lock points are known in closed form: band b's delay is
D_b(V) = d_b (1 + A (1.8 - V)^2), so it is d_b at VRST's 1.8 V and 3 d_b at the table's bottom
(0.3 V), and it reaches T at V = 1.8 - sqrt((T / d_b - 1) / A); equal pump currents (no static
error) unless a test says otherwise. The measured cases (tests/cases/blocks_<corner>.json) give a
regression of the bands that scripts/search_order.py's docstring gives."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from odtap import model as md
from odtap import search as srch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

VG = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
A = 2 / 2.25
D_MIN = (2.0e-9, 2.4e-9, 2.9e-9, 3.5e-9)
TRIMS = {0: 7, 1: 3, 2: 2, 3: 0}
I0 = 40e-6
TRST = 150e-12
# held windows: A 0.55..1.15 V, B 0.88..1.20 V (hi_fall over the pump's 1.20 V), C 0.55..1.05 V
VW_A = dict(lo_fall=0.55, lo_rise=0.56, hi_fall=1.15, hi_rise=1.16)
VW_B = dict(lo_fall=0.88, lo_rise=0.89, hi_fall=1.25, hi_rise=1.26)
VW_C = dict(lo_fall=0.55, lo_rise=0.56, hi_fall=1.05, hi_rise=1.06)


def quad_blocks(vwin=VW_A, idn=I0, d_min=D_MIN):
    delay = {b: d_min[b] * (1 + A * (1.8 - VG) ** 2) for b in md.BANDS}
    up = {(1, k): np.full(VG.size, I0) for k in md.CODES}
    dn = {(1, k): np.full(VG.size, idn) for k in md.CODES}
    return md.Blocks(corner="test", vdd=1.8, vgrid=VG, delay=delay, iup=up, idn=dn, t_rst=TRST,
                     c_loop=1.6e-12, v_reset=1.8, vwin=vwin)


def v_lock(band, t, d_min=D_MIN):
    return 1.8 - math.sqrt((t / d_min[band] - 1) / A)


def test_closed_form_line_and_its_codes():
    b = quad_blocks()
    assert b.line_delay(3, 1.8) == pytest.approx(3.5e-9) and b.line_delay(3, 0.3) == pytest.approx(10.5e-9)
    assert b.line_delay(3, v_lock(3, 5e-9)) == pytest.approx(5e-9, rel=1e-5)
    assert [md.tap_code(d, 5e-9) for d in D_MIN] == [0b0000, 0b0000, 0b1000, 0b1000]


# ---- the search --------------------------------------------------------------------------------
def test_first_step_started_inside_the_window_is_taken():
    # 200 MHz: band 11 parks at 0.7 T (1000), the first step, and reaches T at 1.1056 V, inside
    s = srch.search(quad_blocks(), 5e-9, window=(0.55, 1.15), trims=TRIMS)
    assert s.band == 3 and s.vctrl == pytest.approx(v_lock(3, 5e-9), abs=1e-4)
    assert s.vctrl == pytest.approx(1.1056, abs=1e-3)
    assert (s.parks, s.failed, s.rejected, s.over) == (0, 0, 0, False)
    assert [st.kind for st in s.steps] == ["reaches"] and s.steps[0].inside is True


def test_window_rejects_a_lock_point_over_its_top_and_the_search_goes_on():
    # held window C (top 1.05 V): band 11's lock point 1.1056 V lies 56 mV over it, so the search
    # goes on to band 10 (0.58 T, 1000), which reaches T at 0.8974 V
    b = quad_blocks(VW_C)
    s = srch.search(b, 5e-9, window=srch.held_window(b), trims=TRIMS)
    assert s.band == 2 and s.vctrl == pytest.approx(v_lock(2, 5e-9), abs=1e-4)
    assert s.vctrl == pytest.approx(0.8974, abs=1e-3)
    assert s.steps[0].band == 3 and s.steps[0].inside is False
    assert (s.parks, s.failed, s.rejected) == (1, 1, 1)
    # without the window the first band started is taken, at its lock point over the window
    blind = srch.search(b, 5e-9, window=None, trims=TRIMS)
    assert blind.band == 3 and blind.vctrl == pytest.approx(v_lock(3, 5e-9), abs=1e-4)


def test_a_reference_that_no_band_locks_and_its_walk():
    # 100 MHz: every band parks at 0000, so the first pass parks four bands and passes four
    # steps over; the second pass starts band 11 (lock point 0.3546 V, under the window), band
    # 10 (longest delay 0.87 T: pinned), bands 01 and 00 (0.72 T and 0.60 T: short of 0.8 T)
    b = quad_blocks()
    s = srch.search(b, 10e-9, window=srch.held_window(b), trims=TRIMS)
    assert s.band is None and s.vctrl is None and s.lock_step is None
    assert [st.kind for st in s.steps] == ["parked"] * 4 + ["passed"] * 4 + ["reaches", "pinned",
                                                                             "short", "short"]
    assert s.steps[8].vctrl == pytest.approx(v_lock(3, 10e-9), abs=1e-4)
    assert s.steps[8].vctrl == pytest.approx(0.3546, abs=1e-3)
    assert (s.parks, s.failed, s.rejected) == (8, 4, 2)
    assert "under the held window" in s.reason() and "pinned" in s.reason()
    # the tap samples alone take band 11 there (its lock point is on the table)
    assert srch.search(b, 10e-9, window=None, trims=TRIMS, take_pinned=True).band == 3


def test_pinned_band_is_taken_by_the_samples_alone_only():
    # 90.9 MHz (11 ns): band 11 ends pinned at 0.955 T, the others short of 0.8 T
    b = quad_blocks()
    alone = srch.search(b, 11e-9, window=None, trims=TRIMS, take_pinned=True)
    assert alone.band == 3 and alone.lock_step.kind == "pinned" and alone.vctrl is None
    assert alone.lock_step.d_max / 11e-9 == pytest.approx(10.5 / 11, rel=1e-6)
    assert srch.search(b, 11e-9, window=None, trims=TRIMS).band is None
    s = srch.search(b, 11e-9, window=srch.held_window(b), trims=TRIMS)
    assert s.band is None and s.rejected == 1


def test_start_over_one_period_and_passed_steps():
    # 312.5 MHz (3.2 ns): band 11 parks at 1.094 T and band 10 at 0.906 T (1100), band 01 at
    # 0.75 T and band 00 at 0.625 T (1000). Band 01 (1000) reaches T at 1.1876 V, over the window;
    # band 10 (1100) at 1.4589 V, over; band 11 (1100) starts over one period; band 00 at 1000,
    # the first pass's last step, reaches T at 0.9784 V
    b = quad_blocks()
    s = srch.search(b, 3.2e-9, window=srch.held_window(b), trims=TRIMS)
    assert [md.tap_code(d, 3.2e-9) for d in D_MIN] == [0b1000, 0b1000, 0b1100, 0b1100]
    assert [(st.band, st.kind) for st in s.steps] == [
        (3, "parked"), (2, "parked"), (1, "reaches"), (0, "parked"), (1, "passed"), (2, "reaches"),
        (3, "over"), (0, "reaches")]
    assert s.steps[2].vctrl == pytest.approx(v_lock(1, 3.2e-9), abs=1e-4)
    assert s.steps[5].vctrl == pytest.approx(v_lock(2, 3.2e-9), abs=1e-4)
    assert s.band == 0 and s.vctrl == pytest.approx(v_lock(0, 3.2e-9), abs=1e-4)
    assert (s.parks, s.failed, s.rejected, s.over) == (6, 3, 2, True)


def test_lock_point_with_trims_carries_the_static_error_and_without_is_the_table():
    # DN 10 % over UP: P8 late by e = t_rst (Idn - Iup) / Iup = 15 ps, so the line locks at
    # D = T + e, lower on VCTRL than the table's D = T
    b = quad_blocks(idn=1.1 * I0)
    t = 5e-9
    e = TRST * 0.1
    with_trim = srch.search(b, t, window=(0.55, 1.15), trims=TRIMS).vctrl
    table = srch.search(b, t, window=(0.55, 1.15)).vctrl
    assert with_trim == pytest.approx(v_lock(3, t + e), abs=1e-4)
    assert table == pytest.approx(v_lock(3, t), abs=1e-4)
    assert table - with_trim == pytest.approx(v_lock(3, t) - v_lock(3, t + e), rel=0.02)
    assert table - with_trim > 2e-3


def test_search_steps_are_the_rtl_order():
    assert srch.SEARCH_STEPS[:3] == ((3, 0b1000), (2, 0b1000), (1, 0b1000))
    assert [b for b, c in srch.SEARCH_STEPS[3:7]] == [0, 1, 2, 3]
    assert srch.SEARCH_STEPS[7] == (0, 0b1000)
    assert srch.SEARCH_STEPS[8:] == ((3, 0), (2, 0), (1, 0), (0, 0))


# ---- the lock margin ---------------------------------------------------------------------------
@pytest.mark.parametrize("vwin,t_least,edge", [
    (VW_A, 5e-9, "top"),        # 5 ns: 54.4 mV under HI's rise; 6 ns: 256.4 mV under it
    (VW_B, 6e-9, "bottom"),     # 5 ns: 94.4 mV under the top; 6 ns: 23.6 mV over the bottom
])
@pytest.mark.parametrize("periods", [(5e-9, 6e-9), (6e-9, 5e-9)])
def test_margin_at_the_top_and_at_the_bottom_in_both_orders(vwin, t_least, edge, periods):
    b = quad_blocks(vwin)
    lo, hi = srch.hold_window(b)          # where a taken lock is dropped: LO's fall, HI's rise
    m = srch.lock_margin(b, periods, TRIMS)
    v = v_lock(3, t_least)
    want = hi - v if edge == "top" else v - lo
    assert m.margin_v == pytest.approx(want, abs=1e-4)
    assert m.margin_mv == pytest.approx(1e3 * want, abs=0.1)
    edge_v = hi if edge == "top" else lo
    assert (m.t_ref, m.edge, m.edge_v, m.of_band, m.band) == (t_least, edge, edge_v, 3, 3)
    assert m.per_band == {0: 0, 1: 0, 2: 0, 3: 2} and m.unlocked == () and m.switches == ()
    assert (m.periods_margin_v, m.periods_t_ref) == (m.margin_v, m.t_ref)


def test_known_margins_of_both_windows():
    for vwin, mv in ((VW_A, 54.37), (VW_B, 23.58)):
        m = srch.lock_margin(quad_blocks(vwin), [5e-9, 6e-9], TRIMS)
        assert m.margin_mv == pytest.approx(mv, abs=0.05)


@pytest.mark.parametrize("periods", [(4.7e-9, 5e-9), (5e-9, 4.7e-9)])
def test_margin_finds_the_band_change_between_two_periods(periods):
    # 4.7 ns: band 11 reaches T at 1.1789 V, over the window's top 1.15 V, so band 10 locks
    # (0.9644 V); 5 ns: band 11 at 1.1056 V. Band 11 comes into the window at the period where
    # its lock point is 1.15 V, T* = 3.5 ns (1 + A 0.65^2) = 4.8144 ns, and there the margin is
    # HI's hysteresis, 10 mV: the lock just under HI's falling threshold is dropped only at its
    # rising one, 1.16 V
    b = quad_blocks()
    t_star = 3.5e-9 * (1 + A * 0.65 ** 2)
    m = srch.lock_margin(b, periods, TRIMS)
    assert m.margin_v == pytest.approx(0.010, abs=1e-4)
    assert m.t_ref == pytest.approx(t_star, rel=1e-4)
    assert (m.edge, m.of_band, m.band) == ("top", 3, 3)
    assert [r.band for r in m.switches] == [2, 3]
    assert m.switches[0].vctrl == pytest.approx(v_lock(2, t_star), abs=1e-4)
    # at the two periods alone: 54.4 mV at 5 ns
    assert m.periods_margin_v == pytest.approx(1.16 - v_lock(3, 5e-9), abs=1e-4) and m.periods_t_ref == 5e-9
    plain = srch.lock_margin(b, periods, TRIMS, refine=False)
    assert plain.margin_v == m.periods_margin_v and plain.switches == ()
    assert m.per_band == {0: 0, 1: 0, 2: 1, 3: 1}


@pytest.mark.parametrize("periods", [(5e-9, 10e-9), (10e-9, 5e-9)])
def test_a_reference_locked_by_no_band_gives_a_negative_figure(periods):
    # 10 ns: no band locks; the nearest rejected lock point is band 11's, 195.4 mV under the bottom
    b = quad_blocks()
    m = srch.lock_margin(b, periods, TRIMS)
    assert m.margin_v == pytest.approx(v_lock(3, 10e-9) - 0.55, abs=1e-4)
    assert m.margin_mv == pytest.approx(-195.4, abs=0.1)
    assert (m.t_ref, m.edge, m.edge_v, m.of_band, m.band) == (10e-9, "bottom", 0.55, 3, None)
    assert m.unlocked == (10e-9,) and m.per_band == {0: 0, 1: 0, 2: 0, 3: 1}
    # band 11 leaves the window's bottom at 8.36 ns: the change is found, the figure is the end's
    assert [r.band for r in m.switches] == [3, None]
    assert m.switches[0].t_ref == pytest.approx(3.5e-9 * (1 + A * 1.25 ** 2), rel=1e-4)
    r = srch.reference_margin(b, 10e-9, TRIMS)
    assert r.band is None and r.of_band == 3 and r.margin_v < 0


@pytest.mark.parametrize("lo_fall,of_band,edge", [(0.58, 1, "top"), (0.575, 0, "bottom")])
def test_nearest_rejected_lock_point_either_side(lo_fall, of_band, edge):
    # 4.7 ns: the search starts band 11 (1.1789 V), band 10 (0.9644 V), band 01 (0.7617 V) and
    # band 00 (0.5676 V). Held window 0.58..0.75 V: band 01 lies 11.7 mV over the top and band 00
    # 12.4 mV under the bottom, so band 01's is the nearest; 0.575..0.75 V: band 00's (7.4 mV)
    b = quad_blocks(dict(lo_fall=lo_fall, lo_rise=lo_fall + 0.01, hi_fall=0.75, hi_rise=0.76))
    t = 4.7e-9
    s = srch.search(b, t, window=srch.held_window(b), trims=TRIMS)
    assert s.band is None and [st.band for st in s.started] == [3, 2, 1, 0]
    r = srch.reference_margin(b, t, TRIMS)
    v = v_lock(of_band, t)
    want = 0.75 - v if edge == "top" else v - lo_fall
    assert want < 0 and r.margin_v == pytest.approx(want, abs=1e-4)
    assert (r.band, r.of_band, r.edge) == (None, of_band, edge)


def test_margin_without_a_figure_fails():
    b = quad_blocks()
    # 11 ns: no band that the search starts has a lock point on the table (band 11 pinned)
    with pytest.raises(srch.SearchError, match="no figure"):
        srch.lock_margin(b, [5e-9, 11e-9], TRIMS)
    for bad in ([], [float("nan")], [5e-9, -1e-9], ["5 ns"], None):
        with pytest.raises(srch.SearchError):
            srch.lock_margin(b, bad, TRIMS)
    # no window thresholds: no held window, no figure
    nowin = quad_blocks(vwin=None)
    with pytest.raises(srch.SearchError):
        srch.lock_margin(nowin, [5e-9], TRIMS)
    # a trim table without the band taken
    with pytest.raises(srch.SearchError):
        srch.lock_margin(b, [5e-9], {0: 7, 1: 3, 2: 2})


class LineOnly:
    """A line-only record: delays given per band at the grid's two ends, linear between."""

    def __init__(self, top, bottom):
        self.vgrid = VG
        self.v_reset = 1.8
        self.top, self.bottom = top, bottom

    def line_delay(self, band, v):
        x = (min(max(v, 0.3), 1.8) - 0.3) / 1.5
        return self.bottom[band] + (self.top[band] - self.bottom[band]) * x


def test_garbled_tables_fail():
    # a delay table that rises with VCTRL, or holds a NaN, never reaches the search
    doc_b = quad_blocks()
    delay = dict(doc_b.delay)
    bad = delay[2].copy()
    bad[40] = bad[38]
    with pytest.raises(md.ModelError):
        md.Blocks(corner="test", vdd=1.8, vgrid=VG, delay={**delay, 2: bad}, iup=doc_b.iup,
                  idn=doc_b.idn, t_rst=TRST, c_loop=1.6e-12, v_reset=1.8, vwin=VW_A)
    # a line-only record with a band whose range is upside down, or not a number, fails the search
    upside = LineOnly([2e-9, 2.4e-9, 9e-9, 3.5e-9], [6e-9, 7e-9, 8e-9, 10e-9])
    with pytest.raises(srch.SearchError, match="band 2"):
        srch.search(upside, 5e-9)
    nan = LineOnly([2e-9, float("nan"), 2.9e-9, 3.5e-9], [6e-9, 7e-9, 8e-9, 10e-9])
    with pytest.raises(srch.SearchError, match="band 1"):
        srch.search(nan, 1 / 190e6)
    # a period or window that is not one
    good = LineOnly(list(D_MIN), [3 * d for d in D_MIN])
    for t in (0.0, -5e-9, float("inf"), "5e-9", True):
        with pytest.raises(srch.SearchError):
            srch.search(good, t)
    for w in ((1.1, 0.6), (0.6,), (float("nan"), 1.0)):
        with pytest.raises(srch.SearchError):
            srch.search(good, 5e-9, window=w)


# ---- regression on the measured cases ------------------------------------------------------------
# scripts/search_order.py's docstring (the chosen order with the window check, at 1 MHz steps, on
# the cases of `make model-cases` at 3e78275): first and last MHz, the band taken, and the bands
# started and rejected by the window check at each reference of the span (asserted from 150 to
# 200 MHz; at ss_cold from 190 MHz band 01's lock point lies over the held window)
SPANS = {
    "tt": [(140, 186, 3, 0), (187, 207, 2, 0), (208, 240, 1, 0)],
    "ss_hot": [(140, 156, 2, 0), (157, 206, 1, 0), (207, 209, 0, 1), (210, 240, 0, 0)],
    "ff_cold": [(140, 240, 3, 0)],
    "ss_cold": [(140, 147, 2, 0), (148, 189, 1, 0), (190, 207, 0, 1), (208, 235, 0, 0),
                (236, 240, None, 1)],
    "ff_hot": [(140, 235, 3, 0), (236, 240, 2, 0)],
}
# the lock margin over the model bench's PERIODS on the same cases (odtap.search.lock_margin at the
# commit that brought this test): mV, MHz, edge, band
MARGINS = {
    "tt": (100.02, 186.478, "top", 3),
    "ss_hot": (95.42, 200.0, "top", 1),
    "ff_cold": (131.21, 150.0, "bottom", 3),
    "ss_cold": (29.29, 189.184, "top", 1),
    "ff_hot": (63.74, 150.0, "bottom", 3),
}


def _case(corner):
    return md.Blocks.from_json(CASES / f"blocks_{corner}.json")


@pytest.mark.parametrize("corner", sorted(SPANS))
def test_cases_chosen_bands_are_the_search_orders(corner):
    b = _case(corner)
    w = b.held_window()
    trims = md.band_trims()
    for f_lo, f_hi, band, rejected in SPANS[corner]:
        for f in range(f_lo, f_hi + 1):
            s = srch.search(b, 1e-6 / f, window=w, trims=trims)
            assert s.band == band, f"{corner} {f} MHz: band {s.band}, the docstring gives {band}"
            if 150 <= f <= 200:
                assert s.rejected == rejected and w[0] <= s.vctrl <= w[1]


@pytest.mark.parametrize("corner", sorted(MARGINS))
def test_cases_lock_margin(corner):
    mv, mhz, edge, band = MARGINS[corner]
    m = srch.lock_margin(_case(corner), mb.PERIODS, md.band_trims())
    assert m.margin_mv == pytest.approx(mv, abs=0.05)
    assert 1e-6 / m.t_ref == pytest.approx(mhz, abs=0.01)
    assert (m.edge, m.of_band, m.band, m.unlocked) == (edge, band, band, ())
    assert sum(m.per_band.values()) == len(mb.PERIODS) == 36


def test_scenarios_and_the_script_walk_the_same_search():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import scenarios as sc
    so_spec = importlib.util.spec_from_file_location("search_order", ROOT / "scripts" / "search_order.py")
    so = importlib.util.module_from_spec(so_spec)
    so_spec.loader.exec_module(so)
    assert sc.SEARCH_STEPS is srch.SEARCH_STEPS and so.ORDERS["chosen"] is srch.SEARCH_STEPS
    b = _case("ss_hot")
    w, trims = b.held_window(), md.band_trims()
    for f in (150, 156, 157, 175, 200):     # either side of the change from band 10 to 01
        t = 1e-6 / f
        s = srch.search(b, t, window=w, trims=trims)
        assert sc.expected_band(b, t) == srch.search(b, t, window=w).band == s.band
        assert so.outcome(b, t, srch.SEARCH_STEPS, trims, w)[:3] == ("lock", s.band, s.vctrl)
        assert so.walk(b, t, srch.SEARCH_STEPS, w, trims) == (s.parks, s.failed, s.band)


# ---- the model bench's figures ---------------------------------------------------------------------
def test_bench_margin_figures_on_a_case(capsys):
    figs = mb.lock_margin_figures(_case("ss_cold"), md.band_trims())
    assert figs["lock_margin_mv"] == pytest.approx(29.29, abs=0.05)
    assert figs["lock_margin_ref_mhz"] == pytest.approx(189.184, abs=0.01)
    assert figs["lock_margin_at_top"] == 1 and figs["lock_margin_band"] == 1
    assert figs["lock_margin_edge_v"] == pytest.approx(_case("ss_cold").vwin["hi_rise"])
    assert figs["lock_margin_periods_mv"] == pytest.approx(42.40, abs=0.05)
    assert [figs[f"search_b{b}_refs"] for b in md.BANDS] == [7, 29, 0, 0]
    assert figs["lock_margin_unlocked_refs"] == 0
    assert all(isinstance(v, (int, float)) for v in figs.values())
    assert "lock margin: 29.29 mV" in capsys.readouterr().err


def test_bench_margin_figures_signed_and_failing(capsys, monkeypatch):
    monkeypatch.setattr(mb, "PERIODS", np.array([5e-9, 10e-9]))
    figs = mb.lock_margin_figures(quad_blocks(), TRIMS)
    assert figs["lock_margin_mv"] == pytest.approx(-195.4, abs=0.1)
    assert figs["lock_margin_unlocked_refs"] == 1 and figs["lock_margin_at_top"] == 0
    assert "lock no band inside the held window (100.0 MHz)" in capsys.readouterr().err
    monkeypatch.setattr(mb, "PERIODS", np.array([5e-9, 11e-9]))
    with pytest.raises(mb.BenchError, match="lock margin"):
        mb.lock_margin_figures(quad_blocks(), TRIMS)


def test_bench_cross_check_against_the_logics_band():
    b = _case("ss_cold")         # 200 MHz: the search takes band 00; 175 MHz: band 01
    assert mb.search_cross_check(b, 5e-9, {"band": 0}) == 0
    assert mb.search_cross_check(b, 1 / 175e6, {"band": 1}) == 1
    for rec in ({"band": 1}, {"band": None}, {}):
        with pytest.raises(mb.BenchError, match="static search"):
            mb.search_cross_check(b, 5e-9, rec)
    with pytest.raises(mb.BenchError, match="locks band 01, the logic .* band 00"):
        mb.search_cross_check(b, 1 / 175e6, {"band": 0})
    # a reference that the static search locks in no band fails whatever the logic names
    with pytest.raises(mb.BenchError, match="locks no band"):
        mb.search_cross_check(b, 1 / 240e6, {"band": 0})
