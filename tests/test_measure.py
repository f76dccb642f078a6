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


# ---------------------------------------------------------------- static phase error
@pytest.mark.parametrize("err", [+37e-12, -37e-12])
def test_static_phase_error_sign_and_size(err):
    ref = np.arange(40) * T + 1e-9
    fb = ref[1:] + err  # P8 of edge n lands one period later, off by err
    spe = m.static_phase_error(ref, fb, T, last=20)
    assert spe == pytest.approx(err, abs=1e-15)


def test_static_phase_error_both_orders_of_arguments_differ_in_sign():
    ref = np.arange(40) * T
    fb = ref + 12e-12
    assert m.static_phase_error(ref, fb, T) == pytest.approx(12e-12, abs=1e-15)
    assert m.static_phase_error(fb, ref, T) == pytest.approx(-12e-12, abs=1e-15)


def test_static_phase_error_averages_only_the_last_cycles():
    ref = np.arange(60) * T
    errs = np.concatenate([np.full(30, 300e-12), np.full(30, 10e-12)])
    fb = ref + errs
    assert m.static_phase_error(ref, fb, T, last=20) == pytest.approx(10e-12, abs=1e-15)


def test_static_phase_error_too_few_edges_fails():
    ref = np.arange(10) * T
    with pytest.raises(m.MeasureError):
        m.static_phase_error(ref, ref + 1e-12, T, last=20)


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
