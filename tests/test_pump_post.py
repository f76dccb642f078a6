"""Tests of the pump bench's own measurements (benches/pump_post.py): known answers, the worst
picked with its sign in either order, and inputs that must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
pp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pp)
MeasureError = pp.ms.MeasureError
from odtap.measure import pulse_widths  # noqa: E402  (the pump bench's, shared with the model bench)


@pytest.mark.parametrize("vals,worst", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1], -0.3),
                                        ([-0.1, 0.4, -0.3], 0.4), ([-0.3, 0.4, -0.1], 0.4)])
def test_worst_signed_keeps_sign_in_either_order(vals, worst):
    assert pp.worst_signed(np.array(vals)) == worst
    assert pp.worst_signed(np.array(vals[::-1])) == worst


def test_worst_signed_empty_fails():
    with pytest.raises(MeasureError):
        pp.worst_signed(np.array([]))


def test_at_interpolates_and_refuses_outside():
    v = np.array([0.5, 0.57, 0.64, 0.71])
    y = np.array([1.0, 2.0, 3.0, 4.0])
    assert pp.at(v, y, 0.605) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        pp.at(v, y, 0.85)


def pulses(widths, period=5e-9, n=6, dt=1e-12, tr=20e-12):
    t = np.arange(0, n * period, dt)
    v = np.zeros_like(t)
    for k in range(n):
        a = k * period + 1e-9
        w = widths[k % len(widths)]
        v = np.maximum(v, np.clip((t - a) / tr + 0.5, 0, 1) * np.clip((a + w - t) / tr + 0.5, 0, 1))
    return t, 1.8 * v


def test_pulse_widths_known():
    t, v = pulses([200e-12, 220e-12])
    w = pulse_widths(t, v, 0.9, 0.0, 30e-9)
    assert w == pytest.approx(210e-12, abs=0.5e-12)
    # a factor of 2 in width shows
    t2, v2 = pulses([420e-12])
    assert pulse_widths(t2, v2, 0.9, 0.0, 30e-9) == pytest.approx(420e-12, abs=0.5e-12)


def test_pulse_widths_too_few_fails():
    t, v = pulses([200e-12], n=6)
    with pytest.raises(MeasureError):
        pulse_widths(t, v, 0.9, 26e-9, 30e-9)


def test_charge_per_cycle_sign_and_size():
    period = 5e-9
    t = np.arange(0, 6 * period, 1e-12)
    # +20 uA for 100 ps then -20 uA for 120 ps each cycle: net -0.4 fC a cycle
    ph = np.mod(t, period)
    i = np.where(ph < 100e-12, 20e-6, np.where(ph < 220e-12, -20e-6, 0.0))
    q = pp.charge_per_cycle(t, i, period, (1, 5))
    assert q == pytest.approx(-0.4e-15, rel=0.02)
    with pytest.raises(MeasureError):
        pp.charge_per_cycle(t, i, period, (2, 9))      # past the end of the run
    with pytest.raises(MeasureError):
        pp.charge_per_cycle(t, i, period, (3, 3))


def test_ratio_dev_known():
    v = np.array([0.5, 0.85, 1.2])
    iref = np.array([10e-6, 40e-6, 140e-6])
    icp = np.array([8.2e-6, 32e-6, 106.4e-6])               # 0.82, 0.80, 0.76 of the reference
    r, dev = pp.ratio_dev(v, icp, iref, 0.85)
    assert r == pytest.approx(0.80)
    assert dev == pytest.approx(0.05)                       # 0.76 / 0.80 - 1
    with pytest.raises(MeasureError):
        pp.ratio_dev(v, -icp, iref, 0.85)


def write_sweep(path, v, ip, ibias, iref):
    rows = [" v-sweep ip ibias iref"] + [f" {a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(v, ip, ibias, iref)]
    path.write_text("\n".join(rows) + "\n")


def test_static_table_window_sign_and_line_current(tmp_path):
    v = np.round(np.arange(0.40, 1.31, 0.07), 3)
    iref = 1e-5 * (1 + v)
    write_sweep(tmp_path / "st_c1_k4_dn.txt", v, -0.8 * iref, (2 + 1.25 / 16) * 1e-4 * v, iref)
    vv, cur, il, ir = pp.static_table(tmp_path, 1, 4, "dn")
    assert vv.min() >= pp.VCTRL_LO - 1e-9 and vv.max() <= pp.VCTRL_HI + 1e-9
    assert np.allclose(cur, 0.8 * ir)                        # the sink's magnitude
    assert np.allclose(il, 1e-4 * vv)                        # I_line = ibias / (2 + 1.25/16)
    write_sweep(tmp_path / "st_c1_k4_up.txt", v, -0.8 * iref, 2e-4 * v, iref)
    with pytest.raises(MeasureError):
        pp.static_table(tmp_path, 1, 4, "up")                # the source's current has the wrong sign
