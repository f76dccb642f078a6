"""Tests of the line bench's own measurements (benches/line_post.py) and of the line waveform
functions it shares with the model bench (odtap/blocks.py: follow): known answers, worst picked
in either order, and inputs that must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("line_post", ROOT / "benches" / "line_post.py")
lp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lp)
MeasureError = lp.MeasureError
from odtap import blocks as bl  # noqa: E402


def test_follow_times_each_hop():
    # three edges launched 5 ns apart, each taking 600 ps per hop over 4 nodes
    launch = np.array([0.0, 5e-9, 10e-9, 15e-9])
    nodes = [launch + k * 600e-12 for k in range(4)]
    paths = bl.follow(nodes)                      # skips the first edge
    assert len(paths) == 3
    for p in paths:
        assert np.allclose(np.diff(p), 600e-12, atol=1e-18)


def test_follow_lost_edge_fails():
    launch = np.array([0.0, 5e-9, 10e-9, 15e-9, 20e-9])
    nodes = [launch + k * 600e-12 for k in range(4)]
    nodes[2] = np.delete(nodes[2], 2)             # the edge launched at 10 ns vanishes at node 2
    with pytest.raises(MeasureError, match="lost"):
        bl.follow(nodes)


def test_band_overlaps_known_and_in_either_order():
    fmin = [900.0, 570.0, 420.0, 330.0]
    fmax = [1530.0, 1180.0, 950.0, 800.0]
    ov = lp.band_overlaps(fmin, fmax)
    # band 0/1: overlap 1180-900 = 280 of the narrower span 610 (band 1)
    assert ov[0] == pytest.approx(100 * 280 / 610)
    assert ov[1] == pytest.approx(100 * (950 - 570) / 530)
    assert ov[2] == pytest.approx(100 * (800 - 420) / 470)
    # the same bands listed from slow to fast give the same overlaps, reversed
    rev = lp.band_overlaps(fmin[::-1], fmax[::-1])
    assert rev == pytest.approx(ov[::-1])
    assert min(ov) == pytest.approx(min(rev))


def test_band_gap_is_negative_and_bad_band_fails():
    ov = lp.band_overlaps([800.0, 500.0], [1000.0, 700.0])
    assert ov[0] == pytest.approx(-50.0)            # a 100 MHz gap against a 200 MHz span
    with pytest.raises(MeasureError):
        lp.band_overlaps([800.0, 700.0], [700.0, 900.0])
    with pytest.raises(MeasureError):
        lp.band_overlaps([800.0], [900.0])


def test_lock_point_at_5ns():
    d = np.linspace(7e-9, 4e-9, lp.GRID.size)      # falls linearly over the window
    v, kind = lp.lock_point(d)
    assert kind == "5ns"
    # D = 5 ns two thirds of the way down
    assert v == pytest.approx(lp.VCTRL_LO + (2 / 3) * (lp.VCTRL_HI - lp.VCTRL_LO), abs=1e-3)


def test_lock_point_nearest_800_and_none():
    d = np.linspace(6.5e-9, 5.5e-9, lp.GRID.size)  # 615-727 MHz: never reaches 5 ns
    v, kind = lp.lock_point(d)
    assert kind == "nearest800"
    assert v == pytest.approx(lp.VCTRL_HI, abs=1e-9)
    assert lp.lock_point(np.linspace(9e-9, 7e-9, lp.GRID.size)) is None


def test_bias_at_current_slope_and_reference():
    vc = np.linspace(0.25, 1.35, 111)
    il = 50e-6 + 300e-6 * np.clip(vc - 0.5, 0, None) ** 1     # a knee at 0.5 V, then 300 uA/V
    ir = 0.2 * il
    i, gl, r = lp.bias_at(vc, il, ir, 0.8)
    assert i == pytest.approx(140e-6, rel=1e-6)
    assert gl == pytest.approx(300e-6, rel=1e-3)
    assert r == pytest.approx(28e-6, rel=1e-6)


def test_bias_at_refuses_bad_sweeps():
    vc = np.linspace(0.25, 1.35, 12)
    il = np.full(vc.size, 1e-4)
    with pytest.raises(MeasureError):
        lp.bias_at(vc, il, il, 1.4)                          # outside the sweep
    with pytest.raises(MeasureError):
        lp.bias_at(vc[::-1], il, il, 0.8)                    # VCTRL falling
    with pytest.raises(MeasureError):
        lp.bias_at(vc, -il, il, 0.8)                         # a current that is not positive


def test_lock_points_find_each_reference_in_reach():
    d = np.linspace(7e-9, 5.5e-9, lp.GRID.size)              # reaches 150 and 175 MHz, not 200
    dd = np.full(lp.GRID.size, -2e-9)                        # s/V
    pts = lp.lock_points(d, dd)
    assert sorted(pts) == [150, 175]
    frac = (7e-9 - 1 / 150e6) / 1.5e-9
    assert pts[150][0] == pytest.approx(lp.VCTRL_LO + frac * (lp.VCTRL_HI - lp.VCTRL_LO), abs=1e-4)
    assert pts[175][1] == pytest.approx(2e-9)                # the gain's magnitude


def test_loop_bw_known_and_out_of_range():
    # g = 20 uA * 8 ns/V / 1.6 pF = 0.1 a cycle at T = 5 ns: -ln(0.9) / (2 pi 5 ns) = 3.354 MHz
    assert lp.loop_bw(20e-6, 8e-9, 1.6e-12, 5e-9) == pytest.approx(3.3537e6, rel=1e-4)
    with pytest.raises(MeasureError):
        lp.loop_bw(200e-6, 8e-9, 1.6e-12, 5e-9)              # g = 1: no first-order loop
    with pytest.raises(MeasureError):
        lp.loop_bw(0.0, 8e-9, 1.6e-12, 5e-9)
