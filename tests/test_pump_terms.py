"""Tests of the PFD-driven runs' measurements (odtap/pump.py): per-cycle charges, the steady
check, pulse widths at the switches' gates, and the split of the dynamic error."""
import numpy as np
import pytest

from odtap import pump
from odtap.measure import MeasureError

T = 5e-9


def squares(q, dt=1e-12):
    """A current carrying q[k] in a 100 ps square from 2 ns into cycle k."""
    t = np.arange(0, len(q) * T + dt / 2, dt)
    i = np.zeros_like(t)
    for k, qk in enumerate(q):
        i[(t >= k * T + 2e-9) & (t < k * T + 2.1e-9)] = qk / 100e-12
    return t, i


def test_cycle_charges_each_cycle_its_own():
    q = [1e-15, -2e-15, 0.5e-15, 3e-15]
    t, i = squares(q)
    got = pump.cycle_charges(t, i, T, (0, 4))
    assert got == pytest.approx(q, rel=0.02)
    assert pump.cycle_charges(t, i, T, (2, 4)) == pytest.approx(q[2:], rel=0.02)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, i, T, (3, 5))          # past the run's end
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, i, T, (2, 2))          # empty
    with pytest.raises(MeasureError):
        pump.cycle_charges(t[::-1], i, T, (0, 2))    # time backwards


@pytest.mark.parametrize("last", [-0.2e-15 + 1.9e-18, -0.2e-15 - 1.9e-18])
def test_steady_charge_within_tolerance_either_sign(last):
    # 20 uA: 0.1 ps of Iup is 2e-18 C
    mean, step = pump.steady_charge(np.array([-0.2e-15, last]), 20e-6, 0.1, "run")
    assert mean == pytest.approx((-0.2e-15 + last) / 2)
    assert step == pytest.approx((last + 0.2e-15) / 20e-6)


@pytest.mark.parametrize("q", [[-0.2e-15, -0.2e-15 + 2.2e-18], [-0.2e-15 + 2.2e-18, -0.2e-15],
                               [-0.2e-15]])
def test_steady_charge_fails(q):
    with pytest.raises(MeasureError):
        pump.steady_charge(np.array(q), 20e-6, 0.1, "run")


def test_steady_charge_needs_a_positive_current():
    with pytest.raises(MeasureError):
        pump.steady_charge(np.array([1e-16, 1e-16]), 0.0, 0.1, "run")


def gate(t, width, low, start=1.1e-9, n=4):
    v = np.zeros_like(t)
    for k in range(n):
        a = k * T + start
        v = np.maximum(v, np.clip((t - a) / 20e-12 + 0.5, 0, 1) * np.clip((a + width - t) / 20e-12 + 0.5, 0, 1))
    return 1.8 * (1 - v) if low else 1.8 * v


def test_widths_by_cycle_high_and_low_pulses():
    t = np.arange(0, 4 * T, 1e-12)
    hi, lo = gate(t, 230e-12, False), gate(t, 215e-12, True)
    assert pump.widths_by_cycle(t, hi, 0.9, T, (1, 4), "GDM") == pytest.approx([230e-12] * 3, abs=0.5e-12)
    assert pump.widths_by_cycle(t, lo, 0.9, T, (1, 4), "GUM", low=True) == pytest.approx([215e-12] * 3,
                                                                                         abs=0.5e-12)
    # the wrong polarity reads the gap between pulses, not the pulse
    with pytest.raises(MeasureError):
        pump.widths_by_cycle(t, lo, 0.9, T, (1, 4), "GUM")    # its last gap does not end
    gaps = pump.widths_by_cycle(t, lo, 0.9, T, (1, 3), "GUM")
    assert gaps == pytest.approx([T - 215e-12] * 2, abs=0.5e-12)


def test_widths_by_cycle_missing_or_cut_pulse_fails():
    t = np.arange(0, 4 * T, 1e-12)
    v = gate(t, 200e-12, False, n=2)                          # cycles 2 and 3 have none
    with pytest.raises(MeasureError):
        pump.widths_by_cycle(t, v, 0.9, T, (0, 3), "DN")
    cut = t < 3 * T + 1.2e-9                                  # cycle 3's pulse does not end
    v = gate(t, 200e-12, False)
    with pytest.raises(MeasureError):
        pump.widths_by_cycle(t[cut], v[cut], 0.9, T, (2, 4), "DN")


def test_spe_terms_close_and_refuse_nan():
    got = pump.spe_terms(10e-12, 3e-12, -2e-12, 4e-12)
    assert got["rest"] == pytest.approx(5e-12)
    assert sum(got.values()) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        pump.spe_terms(10e-12, float("nan"), 0.0, 0.0)


def test_steady_charge_relative_part():
    # 20 uA; a run at -Q0 / Iup = 30 ps (0.6 fC) whose last two cycles differ by 0.2 ps (4e-18 C):
    # steady with 0.1 ps + 1 % of 30 ps (0.4 ps), not with 0.1 ps alone
    q = np.array([-0.6e-15 - 2e-18, -0.6e-15 + 2e-18])
    mean, step = pump.steady_charge(q, 20e-6, 0.1, "run", tol_rel=0.01)
    assert mean == pytest.approx(-0.6e-15)
    assert step == pytest.approx(0.2e-12)
    with pytest.raises(MeasureError):
        pump.steady_charge(q, 20e-6, 0.1, "run")
    # the same step on a run near zero (1 ps): 0.1 ps + 0.01 ps, not steady, in either order
    for small in (np.array([-0.02e-15 - 2e-18, -0.02e-15 + 2e-18]), np.array([-0.02e-15 + 2e-18, -0.02e-15 - 2e-18])):
        with pytest.raises(MeasureError):
            pump.steady_charge(small, 20e-6, 0.1, "run", tol_rel=0.01)
    with pytest.raises(MeasureError):
        pump.steady_charge(q, 20e-6, -0.1, "run", tol_rel=0.01)
