"""Tests of the window detector bench's figures (benches/vwin_post.py): known answers on synthetic
waveforms shaped like the deck's runs, and deliberately wrong inputs that must fail."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vwin_post", ROOT / "benches" / "vwin_post.py")
vp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vp)
MeasureError = vp.MeasureError

VDD = 1.8
# the deck's VRAMP corners (time in us, volts)
RAMP = [(0, 0.30), (5, 0.30), (15, 0.45), (355, 0.62), (377, 1.06), (697, 1.22), (711, 1.50),
        (721, 1.50), (735, 1.22), (1055, 1.06), (1077, 0.62), (1417, 0.45), (1427, 0.30),
        (1435, 0.30)]
TH = {"vlo_rise_v": 0.5604, "vlo_fall_v": 0.5501, "vhi_rise_v": 1.1503, "vhi_fall_v": 1.1396}


def ramp_wave(th=TH, dt=1e-6):
    tk = np.array([p[0] for p in RAMP]) * 1e-6
    vk = np.array([p[1] for p in RAMP])
    t = np.arange(0, tk[-1] + dt / 2, dt)
    vc = np.interp(t, tk, vk)
    up = t <= 716e-6
    lo = np.where(up, vc < th["vlo_rise_v"], vc < th["vlo_fall_v"]) * VDD
    hi = np.where(up, vc > th["vhi_rise_v"], vc > th["vhi_fall_v"]) * VDD
    return t, vc, lo.astype(float), hi.astype(float)


def test_thresholds_known_answer():
    t, vc, lo, hi = ramp_wave()
    got = vp.thresholds(t, vc, lo, hi, VDD)
    for name, want in TH.items():
        # the outputs are sampled step functions: an edge is placed within one 0.5 mV step
        assert got[name] == pytest.approx(want, abs=0.6e-3), name


def test_chatter_fails():
    t, vc, lo, hi = ramp_wave()
    i = int(np.argmin(np.abs(t - 300e-6)))       # LO falls at about 236 us; a glitch high at 300 us
    lo[i:i + 3] = VDD
    with pytest.raises(MeasureError, match="chatter"):
        vp.thresholds(t, vc, lo, hi, VDD)


def test_lost_threshold_fails():
    t, vc, lo, hi = ramp_wave()
    hi[:] = 0.0                                  # HI never rises
    with pytest.raises(MeasureError, match="exactly one"):
        vp.thresholds(t, vc, lo, hi, VDD)


def test_negative_hysteresis_fails():
    th = dict(TH, vlo_rise_v=0.5450)             # LO falls on the way up below where it rises down
    t, vc, lo, hi = ramp_wave(th)
    with pytest.raises(MeasureError, match="negative hysteresis"):
        vp.thresholds(t, vc, lo, hi, VDD)


def test_crossing_outside_slow_window_fails():
    th = dict(TH, vhi_rise_v=1.30)               # on the fast segment 1.22 -> 1.50 V
    t, vc, lo, hi = ramp_wave(th)
    with pytest.raises(MeasureError, match="slow windows"):
        vp.thresholds(t, vc, lo, hi, VDD)


def step_wave(th=TH, delays_ns=(130.0, 125.0, 118.0, 115.0), dt=2e-9, shift=0.0):
    od = vp.OVERDRIVE
    a0, a1 = th["vlo_fall_v"] - od, th["vlo_rise_v"] + od
    b0, b1 = th["vhi_fall_v"] - od, th["vhi_rise_v"] + od
    pts = [(0, a0), (3e-6, a0), (3.001e-6, a1), (6e-6, a1), (6.001e-6, a0), (9e-6, a0),
           (9.001e-6, b0), (14e-6, b0), (14.001e-6, b1), (17e-6, b1), (17.001e-6, b0), (20e-6, b0)]
    t = np.arange(0, 20e-6 + dt / 2, dt)
    vc = np.interp(t, [p[0] for p in pts], [p[1] for p in pts]) + shift
    d = np.array(delays_ns) * 1e-9
    t50 = vp.STEP_EDGE / 2
    lo = np.where((t < 3e-6 + t50 + d[0]) | ((t > 6e-6 + t50 + d[1]) & (t < 9.05e-6)), VDD, 0.0)
    hi = np.where((t > 14e-6 + t50 + d[2]) & (t < 17e-6 + t50 + d[3]), VDD, 0.0)
    return t, vc, lo, hi


def test_step_delays_known_answer():
    t, vc, lo, hi = step_wave()
    got = vp.step_delays(t, vc, lo, hi, TH, VDD / 2)
    for name, want in zip(("dly_lo_off_ns", "dly_lo_on_ns", "dly_hi_on_ns", "dly_hi_off_ns"),
                          (130.0, 125.0, 118.0, 115.0)):
        assert got[name] == pytest.approx(want, abs=2.0), name   # 2 ns samples


def test_step_at_wrong_level_fails():
    t, vc, lo, hi = step_wave(shift=0.005)       # every level 5 mV off its target
    with pytest.raises(MeasureError, match="not"):
        vp.step_delays(t, vc, lo, hi, TH, VDD / 2)


def test_step_without_answer_fails():
    t, vc, lo, hi = step_wave()
    hi[:] = 0.0
    with pytest.raises(MeasureError, match="no rise"):
        vp.step_delays(t, vc, lo, hi, TH, VDD / 2)


def test_kick_charge_exact_through_ringing():
    # a steady 30 pA gate current and a 0.2 fC kick at 100 us, carried as the trapezoidal rule
    # carries a capacitor's charge: 2 q / h at the kick's point, then the point-to-point ringing
    # i[n+1] = -i[n], which moves no charge between the simulator's own points
    t = np.concatenate([np.arange(0, 100e-6, 1e-6), 100e-6 + 5e-9 * np.arange(1, 601),
                        103e-6 + 1e-6 * np.arange(1, 10)])
    i = np.zeros(t.size)
    k0 = int(np.searchsorted(t, 100e-6)) + 1
    i[k0] = 2 * 0.2e-15 / (t[k0] - t[k0 - 1])
    for k in range(k0 + 1, t.size):
        i[k] = -i[k - 1]
    q = vp.kick_charge(t, i + 30e-12, 100e-6)
    assert q == pytest.approx(0.2e-15, abs=1e-20)
    # ends placed between the points (interpolated) would read the ringing's amplitude instead
    grid = np.linspace(100e-6 - vp.KICK_BEFORE, 100e-6 + vp.KICK_AFTER + 0.5e-6, 7)
    wrong = np.trapezoid(np.interp(grid, t, i), grid)
    assert abs(wrong - 0.2e-15) > 1e-15


def test_kick_window_outside_run_fails():
    t = np.arange(0, 10e-6, 1e-6)
    with pytest.raises(MeasureError, match="leaves the run"):
        vp.kick_charge(t, np.zeros(t.size), 1e-6)


def test_window_mean_max_known_answer():
    t = np.arange(0, 100e-6 + 1e-9, 1e-6)
    x = np.where((t >= 40e-6) & (t <= 50e-6), 30e-6, 20e-6)
    assert vp.window_mean_max(t, x, 10e-6) == pytest.approx(30e-6, rel=0.02)
    with pytest.raises(MeasureError):
        vp.window_mean_max(t[:5], x[:5], 10e-6)


def test_figures_on_wrong_start_state_fail():
    t, vc, lo, hi = ramp_wave()
    ramp = {"time": t, vp.VCTRL_COLUMN: vc, "v(lo)": hi, "v(hi)": lo,     # LO and HI swapped
            "i(vmk)": np.zeros(t.size), "i(vidw)": np.full(t.size, 22e-6),
            "i(vmib)": np.full(t.size, -10e-6)}
    ts, vs, los, his = step_wave()
    step = {"time": ts, vp.VCTRL_COLUMN: vs, "v(lo)": los, "v(hi)": his}
    with pytest.raises(MeasureError, match="LO high and HI low"):
        vp.figures(ramp, step)


def test_main_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vp.main() == 1


def test_deck_and_script_agree():
    # the deck with its shared stimulus (benches/vwin_harness.sp), which it includes
    deck = (ROOT / "benches" / "vwin.sp").read_text()
    assert ".include benches/vwin_harness.sp" in deck
    deck += (ROOT / "benches" / "vwin_harness.sp").read_text()
    # the deck's step times and its 20 mV overdrive are the script's
    m = re.search(r"^VSTEP .*?(?=^RS )", deck, re.M | re.S)
    assert m, "no VSTEP source in the deck"
    times = [float(x) * 1e-6 for x in re.findall(r"([0-9.]+)u \{ks\*", m.group(0))]
    for t_step, _, _ in vp.STEP_TIMES.values():
        assert any(abs(x - t_step) < 1e-12 for x in times), t_step
        assert any(abs(x - (t_step + vp.STEP_EDGE)) < 1e-12 for x in times), t_step
    for name, sign in (("la0", "-"), ("la1", "+"), ("lb0", "-"), ("lb1", "+")):
        m = re.search(rf"^let {name} = \w+ ([+-]) ([0-9.]+)$", deck, re.M)
        assert m and m.group(1) == sign and float(m.group(2)) == vp.OVERDRIVE, name
    # the slow windows' slope is the script's limit's
    assert (0.62 - 0.45) / 340e-6 < vp.SLOW_MAX and (1.22 - 1.06) / 320e-6 < vp.SLOW_MAX
