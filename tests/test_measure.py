"""Tests of odtap.measure: signals with known answers, tight enough to catch a factor of 2, a
swapped edge or a swapped sign; unequal values in both orders where a worst is picked; and a
missing, truncated or garbled input, which must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = 5e-9  # reference period


def ramp_clock(edges_rise, edges_fall, t_end, dt=1e-12, tr=40e-12, vdd=1.8):
    """A clock of straight ramps whose VDD/2 crossings are the given rising and falling times."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for x, target in sorted([(x, vdd) for x in edges_rise] + [(x, 0.0) for x in edges_fall]):
        after = t >= x - tr / 2
        start = vdd - target
        v[after] = start + (target - start) * np.clip((t[after] - (x - tr / 2)) / tr, 0.0, 1.0)
    return t, v


# ---------------------------------------------------------------- crossings
def test_crossings_place_known_edges():
    rise = [1.0e-9, 6.0e-9, 11.0e-9]
    fall = [3.5e-9, 8.5e-9, 13.5e-9]
    t, v = ramp_clock(rise, fall, 15e-9)
    r = m.crossings(t, v, 0.9, "rise")
    f = m.crossings(t, v, 0.9, "fall")
    assert np.allclose(r, rise, atol=0.5e-12)
    assert np.allclose(f, fall, atol=0.5e-12)


def test_crossings_hysteresis_ignores_ringing():
    t = np.linspace(0, 10, 1001)
    ring = np.where(t < 2, 0.0, 1.8) + np.where((t > 2.2) & (t < 2.6), -0.95, 0.0)  # dips to 0.85 V
    assert m.crossings(t, ring, 0.9, "rise").size == 2
    assert m.crossings(t, ring, 0.9, "rise", hysteresis=0.2).size == 1
    deep = np.where(t < 2, 0.0, 1.8) + np.where((t > 2.2) & (t < 2.6), -1.25, 0.0)  # dips to 0.55 V
    assert m.crossings(t, deep, 0.9, "rise", hysteresis=0.2).size == 2


def test_crossings_refuse_bad_input():
    with pytest.raises(m.MeasureError):
        m.crossings(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)
    with pytest.raises(m.MeasureError):
        m.crossings(np.array([0.0]), np.array([0.0]), 0.5)
    with pytest.raises(m.MeasureError):
        m.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


# ---------------------------------------------------------------- tracked edges, static phase error
def line_edges(delays, n_ref=None, t_first=1e-9):
    """P0 edges one period apart and P8 edges that carry them through a line of the given
    delays (edge k of P8 is edge k of P0, delayed by delays[k]). The P0 edges run on past the
    last P8 edge, as in a run that stops while edges are in the line."""
    d = np.asarray(delays, dtype=float)
    n = d.size + int(np.ceil(d.max() / T)) + 1 if n_ref is None else n_ref
    ref = t_first + np.arange(n) * T
    return ref, ref[: d.size] + d


@pytest.mark.parametrize("err", [+37e-12, -37e-12])
def test_static_phase_error_sign_and_size(err):
    ref = np.arange(40) * T + 1e-9
    fb = ref[1:] + err  # P8 of edge n lands one period later, off by err
    spe = m.static_phase_error(ref, fb, T, last=20)
    assert spe == pytest.approx(err, abs=1e-15)


@pytest.mark.parametrize("err", [+7.9e-12, -7.9e-12])
def test_one_period_line_gives_its_error_and_one_period(err):
    # the first edge crosses a line at rest 600 ps slower, then the line settles at T + err
    d = np.full(40, T + err)
    d[0] += 600e-12
    ref, fb = line_edges(d)
    assert m.track_edges(ref, fb, T) == pytest.approx(d, abs=1e-18)
    assert m.static_phase_error(ref, fb, T, last=20) == pytest.approx(err, abs=1e-16)
    assert m.line_delay_periods(ref, fb, T, last=20) == pytest.approx(1 + err / T, abs=1e-9)
    _, errs = m.phase_errors(ref, fb, T)
    assert errs[0] == pytest.approx(err + 600e-12, abs=1e-16)   # the first edge is paired too
    vc = np.full(20, 0.7)
    assert m.locked_one_period(errs[-20:], vc, m.track_edges(ref, fb, T)[-20:], T) == 1


def test_two_period_line_is_not_read_as_one():
    # a line settled at 10.008 ns on a 5 ns reference: nearest-edge pairing read +8 ps
    d = np.linspace(12e-9, 2 * T + 8e-12, 20).tolist() + [2 * T + 8e-12] * 30
    ref, fb = line_edges(d)
    assert m.line_delay_periods(ref, fb, T, last=20) == pytest.approx(2.0016, abs=1e-6)
    spe = m.static_phase_error(ref, fb, T, last=20)
    assert spe == pytest.approx(T + 8e-12, abs=1e-16)          # P8 lands a whole period late
    _, errs = m.phase_errors(ref, fb, T)
    delays = m.track_edges(ref, fb, T)
    vc = np.full(20, 0.6)
    assert m.is_locked(errs[-20:], vc) == 1                    # settled ...
    assert m.locked_one_period(errs[-20:], vc, delays[-20:], T) == 0   # ... but not locked


def test_line_stuck_short_with_steady_error_is_not_locked():
    # a line at its shortest delay, 0.8 T, VCTRL at the rail: steady error -T/5, no movement
    d = np.full(40, 0.8 * T)
    ref, fb = line_edges(d)
    _, errs = m.phase_errors(ref, fb, T)
    assert errs[-1] == pytest.approx(-0.2 * T, abs=1e-16)
    vc = np.full(20, 1.2)
    assert m.is_locked(errs[-20:], vc) == 1
    assert m.locked_one_period(errs[-20:], vc, m.track_edges(ref, fb, T)[-20:], T) == 0


def test_locked_one_period_bounds_and_worst_delay_in_either_order():
    e = np.full(20, 2e-12)
    vc = np.full(20, 0.7)
    ok = np.full(20, T + 2e-12)
    assert m.locked_one_period(e, vc, ok, T) == 1
    assert m.locked_one_period(e, vc, np.full(20, T + 0.9 * T / 16), T) == 1
    assert m.locked_one_period(e, vc, np.full(20, T - 0.9 * T / 16), T) == 1
    for off in (+1.1 * T / 16, -1.1 * T / 16):
        first = ok.copy()
        first[0] = T + off
        last = ok.copy()
        last[-1] = T + off
        assert m.locked_one_period(e, vc, first, T) == 0
        assert m.locked_one_period(e, vc, last, T) == 0
    assert m.locked_one_period(e, vc, np.full(20, T / 2), T) == 0      # half a period
    assert m.locked_one_period(e * 6, vc, ok, T) == 1                   # a steady 12 ps is settled
    assert m.locked_one_period(2e-12 + 6e-12 * np.sin(np.arange(20)), vc, ok, T) == 0   # 12 ps p-p


def test_static_phase_error_averages_only_the_last_cycles():
    errs = np.concatenate([np.full(30, 300e-12), np.full(30, 10e-12)])
    ref, fb = line_edges(T + errs)
    assert m.static_phase_error(ref, fb, T, last=20) == pytest.approx(10e-12, abs=1e-15)


def test_static_phase_error_too_few_edges_fails():
    ref = np.arange(10) * T
    with pytest.raises(m.MeasureError):
        m.static_phase_error(ref, ref[1:] + 1e-12, T, last=20)


def test_swapped_inputs_fail():
    # the old nearest-edge pairing gave -12 ps here; a P8 edge before its own P0 edge can't be
    ref, fb = line_edges(np.full(40, T + 12e-12))
    assert m.static_phase_error(ref, fb, T) == pytest.approx(12e-12, abs=1e-15)
    with pytest.raises(m.MeasureError, match="extra feedback edge|before its reference"):
        m.static_phase_error(fb, ref, T)
    with pytest.raises(m.MeasureError, match="before its reference"):
        m.static_phase_error(fb, ref[:40], T)                  # counts equal: still refused


def test_lost_feedback_edge_fails():
    ref, fb = line_edges(np.full(40, T + 5e-12))
    with pytest.raises(m.MeasureError, match="lost or extra feedback"):
        m.track_edges(ref, np.delete(fb, 25), T)
    # a lost first edge can't be told from a line one period longer: it reads as two periods,
    # so it fails the lock rather than passing it
    d = m.track_edges(ref, np.delete(fb, 0), T)
    assert d[-1] == pytest.approx(2 * T + 5e-12, abs=1e-16)
    _, errs = m.phase_errors(ref, np.delete(fb, 0), T)
    assert m.locked_one_period(errs[-20:], np.full(20, 0.7), d[-20:], T) == 0


def test_lost_feedback_edge_at_the_end_fails():
    ref, fb = line_edges(np.full(40, T + 5e-12))
    t_end = fb[-1] + 0.3 * T
    assert m.track_edges(ref, fb, T, t_end=t_end).size == 40
    with pytest.raises(m.MeasureError, match="lost feedback"):
        m.track_edges(ref, fb[:-2], T, t_end=t_end)


def test_extra_feedback_edge_fails():
    ref, fb = line_edges(np.full(40, T + 5e-12))
    extra = np.sort(np.append(fb, fb[20] + 0.4 * T))            # a glitch between two edges
    with pytest.raises(m.MeasureError, match="lost or extra feedback"):
        m.track_edges(ref, extra, T)
    early = np.append(ref[0] - 0.2e-9, fb)                      # an edge before the line's first
    with pytest.raises(m.MeasureError):
        m.track_edges(ref, early, T)


def test_lost_or_extra_reference_edge_fails():
    ref, fb = line_edges(np.full(40, T + 5e-12))
    with pytest.raises(m.MeasureError, match="reference edge"):
        m.track_edges(np.delete(ref, 30), fb, T)
    with pytest.raises(m.MeasureError, match="reference edge"):
        m.track_edges(np.sort(np.append(ref, ref[10] + 0.5 * T)), fb, T)


def test_garbled_edge_lists_fail():
    ref, fb = line_edges(np.full(40, T + 5e-12))
    shuffled = fb.copy()
    shuffled[[4, 5]] = shuffled[[5, 4]]
    with pytest.raises(m.MeasureError, match="increase"):
        m.track_edges(ref, shuffled, T)
    holed = fb.copy()
    holed[7] = np.nan
    with pytest.raises(m.MeasureError, match="nan"):
        m.track_edges(ref, holed, T)
    with pytest.raises(m.MeasureError):
        m.track_edges(ref, np.array([]), T)
    with pytest.raises(m.MeasureError):
        m.track_edges(ref, fb, 0.0)


def test_phase_errors_from_a_truncated_waveform_fail():
    # P0 and P8 as ramp clocks cut after 8 cycles: too few tracked edges for 20 cycles
    d = T + 6e-12
    rise0 = 1e-9 + np.arange(8) * T
    t, v0 = ramp_clock(rise0, rise0 + T / 2, rise0[-1] + T / 4)
    _, v8 = ramp_clock(rise0 + d, rise0 + d + T / 2, rise0[-1] + T / 4)
    p0 = m.crossings(t, v0, 0.9, "rise")
    p8 = m.crossings(t, v8, 0.9, "rise")
    assert m.phase_errors(p0, p8, T)[1] == pytest.approx(np.full(7, 6e-12), abs=0.5e-12)
    with pytest.raises(m.MeasureError):
        m.static_phase_error(p0, p8, T, last=20)


# ---------------------------------------------------------------- following an edge along a path
def test_next_edges_follow_a_path_and_refuse_a_lost_edge():
    a = 1e-9 + np.arange(10) * T
    e = a + 230e-12
    assert m.next_edges(a, e, T / 4) == pytest.approx(e, abs=1e-18)
    # an unrelated earlier edge is skipped; the first later one is taken
    assert m.next_edges(a, np.sort(np.append(e, a[3] - 50e-12)), T / 4) == pytest.approx(e, abs=1e-18)
    with pytest.raises(m.MeasureError, match="lost edge"):
        m.next_edges(a, np.delete(e, 4), T / 4)               # edge 4 missing: edge 5 is too late
    with pytest.raises(m.MeasureError, match="no edge after"):
        m.next_edges(a, e[:-1], T / 4)
    with pytest.raises(m.MeasureError):
        m.next_edges(a, e, 0.0)


# ---------------------------------------------------------------- CLKOUT period deviation
@pytest.mark.parametrize("devs,worst", [
    ([0, 0, -19e-12, 0, 0, +7e-12, 0, 0], -19e-12),   # short period worst
    ([0, +7e-12, 0, 0, -19e-12, 0, 0, 0], -19e-12),   # the same values, other order
    ([0, 0, +19e-12, 0, 0, -7e-12, 0, 0], +19e-12),   # long period worst
    ([-7e-12, 0, 0, 0, 0, 0, 0, +19e-12], +19e-12),
])
def test_period_deviation_known_and_in_either_order(devs, worst):
    per = T / 4
    rise = 0.3e-9 + np.concatenate([[0.0], np.cumsum(per + np.asarray(devs))])
    assert m.period_deviation(rise, per, last=8) == pytest.approx(worst, abs=1e-16)


def test_period_deviation_judges_only_the_last_periods():
    per = T / 4
    sp = np.full(30, per)
    sp[5] += 200e-12                                 # an early disturbance, outside the window
    sp[-3] -= 4e-12
    rise = np.concatenate([[0.0], np.cumsum(sp)])
    assert m.period_deviation(rise, per, last=20) == pytest.approx(-4e-12, abs=1e-16)


def test_period_deviation_catches_a_factor_of_two():
    # a clock at half the frequency (period T/2) is a quarter period off, not zero
    rise = np.arange(30) * (T / 2)
    assert m.period_deviation(rise, T / 4, last=20) == pytest.approx(T / 4, rel=1e-9)
    rise = np.arange(30) * (T / 8)                   # twice the frequency
    assert m.period_deviation(rise, T / 4, last=20) == pytest.approx(-T / 8, rel=1e-9)


def test_period_deviation_from_a_ramp_clock():
    per = 1.25e-9
    sp = np.full(24, per)
    sp[[3, 7, 11, 15, 19, 23]] = per - 16e-12        # every fourth period short
    sp[[1, 5, 9, 13, 17, 21]] = per + 16e-12 / 3
    rise = 0.2e-9 + np.concatenate([[0.0], np.cumsum(sp)])
    t, v = ramp_clock(rise, rise + per / 2, rise[-1] + per * 0.6)
    got = m.period_deviation(m.crossings(t, v, 0.9, "rise"), per, last=20)
    assert got == pytest.approx(-16e-12, abs=0.5e-12)


def test_period_deviation_bad_input_fails():
    rise = np.arange(10) * (T / 4)
    with pytest.raises(m.MeasureError):
        m.period_deviation(rise, T / 4, last=20)     # truncated: 9 periods for 20
    garbled = rise.copy()
    garbled[[2, 3]] = garbled[[3, 2]]
    with pytest.raises(m.MeasureError):
        m.period_deviation(garbled, T / 4, last=5)
    with pytest.raises(m.MeasureError):
        m.period_deviation(rise, 0.0, last=5)


# ---------------------------------------------------------------- duty
@pytest.mark.parametrize("duty", [0.40, 0.55])
def test_duty_known(duty):
    per = 1.25e-9
    rise = 0.2e-9 + np.arange(30) * per
    fall = rise + duty * per
    t, v = ramp_clock(rise, fall, rise[-1] + per * 0.99)
    assert m.duty_cycle(t, v, 0.9, last=20) == pytest.approx(100 * duty, abs=0.05)


def test_duty_truncated_waveform_fails():
    per = 1.25e-9
    rise = 0.2e-9 + np.arange(10) * per
    t, v = ramp_clock(rise, rise + 0.5 * per, rise[-1] + per)
    with pytest.raises(m.MeasureError):
        m.duty_cycle(t, v, 0.9, last=20)


def test_duty_from_case_file():
    w = m.read_wrdata(CASES / "good_clock.txt")
    d = m.duty_cycle(m.column(w, "time"), m.column(w, "v(out)"), 0.9, last=10)
    assert d == pytest.approx(40.0, abs=0.1)


# ---------------------------------------------------------------- tap spacing
def taps(errors):
    sp = T / 8 + np.asarray(errors)
    return np.concatenate([[0.0], np.cumsum(sp)])


def test_tap_spacing_even_line_is_zero():
    assert m.tap_spacing_error(taps(np.zeros(8)), T) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("errs,worst", [
    ([5e-12, -3e-12, 0, 0, 0, 0, 0, -21e-12], 21e-12),   # worst last, negative
    ([-21e-12, 0, 0, 0, 0, 0, -3e-12, 5e-12], 21e-12),   # the same values, other order
    ([0, 0, 17e-12, 0, 0, 0, 0, -4e-12], 17e-12),
    ([-4e-12, 0, 0, 0, 0, 17e-12, 0, 0], 17e-12),
])
def test_tap_spacing_picks_the_worst_in_either_order(errs, worst):
    assert m.tap_spacing_error(taps(errs), T) == pytest.approx(worst, abs=1e-16)


def test_tap_spacing_catches_a_wrong_period():
    # a line locked to T has zero error against T and T/8 = 625 ps error against 2T
    assert m.tap_spacing_error(taps(np.zeros(8)), 2 * T) == pytest.approx(T / 8, rel=1e-9)


def test_tap_spacing_swapped_taps_fail():
    tt = taps(np.zeros(8))
    tt[[3, 4]] = tt[[4, 3]]
    with pytest.raises(m.MeasureError):
        m.tap_spacing_error(tt, T)


def test_tap_spacing_wrong_count_fails():
    with pytest.raises(m.MeasureError):
        m.tap_spacing_error(taps(np.zeros(8))[:8], T)


# ---------------------------------------------------------------- lock, power, spur
def test_locked_and_not():
    e_ok = 3e-12 + 4e-12 * np.sin(np.arange(20))
    v_ok = 0.8 + 0.3e-3 * np.arange(20)
    assert m.is_locked(e_ok, v_ok) == 1
    assert m.is_locked(e_ok * 2, v_ok) == 0            # 16 ps peak to peak
    assert m.is_locked(e_ok, 0.8 + 2e-3 * np.arange(20)) == 0


def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / 1e-9)
    assert m.power(t, i, 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.power(t, i, 1.8, 5e-9, 20e-9)


def test_spur_of_a_known_modulation():
    f_ref = 200e6
    t = np.arange(0, 40 / f_ref, 1e-12)
    a = 0.01
    v = np.sin(2 * np.pi * 4 * f_ref * t) + a * np.sin(2 * np.pi * 3 * f_ref * t)
    assert m.spur_dbc(t, v, f_ref) == pytest.approx(20 * np.log10(a), abs=0.1)
    v2 = np.sin(2 * np.pi * 4 * f_ref * t) + a * np.sin(2 * np.pi * 5 * f_ref * t)
    assert m.spur_dbc(t, v2, f_ref) == pytest.approx(-40.0, abs=0.1)


# ---------------------------------------------------------------- files
def test_read_good_file():
    w = m.read_wrdata(CASES / "good_clock.txt")
    assert list(w) == ["time", "v(out)"]
    assert m.column(w, "time").size == 1201


def test_truncated_file_fails():
    with pytest.raises(m.MeasureError, match="values"):
        m.read_wrdata(CASES / "truncated_clock.txt")


def test_garbled_file_fails():
    with pytest.raises(m.MeasureError, match="not numeric|values"):
        m.read_wrdata(CASES / "garbled_clock.txt")


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt")
    w = m.read_wrdata(CASES / "good_clock.txt")
    with pytest.raises(m.MeasureError):
        m.column(w, "v(p8)")


def test_read_keyvals(tmp_path):
    f = tmp_path / "p.txt"
    f.write_text("tref = 5E-09\ncycles = 120\n")
    assert m.read_keyvals(f, ("tref", "cycles")) == {"tref": 5e-9, "cycles": 120.0}
    with pytest.raises(m.MeasureError, match="no ncyc"):
        m.read_keyvals(f, ("ncyc",))
    f.write_text("tref = 5E-09\ncycles = twelve\n")
    with pytest.raises(m.MeasureError, match="not a number"):
        m.read_keyvals(f)
    f.write_text("tref 5E-09\n")
    with pytest.raises(m.MeasureError):
        m.read_keyvals(f)
