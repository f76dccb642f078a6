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


def write_point(path, v, ip, ibias=1e-4, iref=2e-5, scale="v-sweep"):
    path.write_text(f" {scale} ip ibias iref\n {v:.10e} {ip:.10e} {ibias:.10e} {iref:.10e}\n")


def test_read_point_one_row_only(tmp_path):
    write_point(tmp_path / "p.txt", 0.71, 2e-5)
    pt = pp.read_point(tmp_path / "p.txt")
    assert pt["v-sweep"] == pytest.approx(0.71) and pt["ip"] == pytest.approx(2e-5)
    # a sweep of two rows is not a one-point table
    (tmp_path / "two.txt").write_text(" v-sweep ip\n 0.71 1e-5\n 0.78 2e-5\n")
    with pytest.raises(MeasureError):
        pp.read_point(tmp_path / "two.txt")
    (tmp_path / "bad.txt").write_text(" v-sweep ip\n 0.71 nonsense\n")
    with pytest.raises(MeasureError):
        pp.read_point(tmp_path / "bad.txt")
    with pytest.raises(MeasureError):
        pp.read_point(tmp_path / "missing.txt")


def test_lock_current_sign_and_point(tmp_path):
    write_point(tmp_path / "st_c1_k4_up.txt", 0.71, 2.0e-5)
    write_point(tmp_path / "st_c1_k4_dn.txt", 0.71, -2.1e-5)
    assert pp.lock_current(tmp_path, 1, "up") == pytest.approx(2.0e-5)
    assert pp.lock_current(tmp_path, 1, "dn") == pytest.approx(2.1e-5)   # the sink's magnitude
    write_point(tmp_path / "st_c0_k4_up.txt", 0.71, -2.0e-5)            # wrong sign
    with pytest.raises(MeasureError):
        pp.lock_current(tmp_path, 0, "up")
    write_point(tmp_path / "st_c0_k4_dn.txt", 0.78, -2.0e-5)            # not at VCTRL_LOCK
    with pytest.raises(MeasureError):
        pp.lock_current(tmp_path, 0, "dn")


def test_one_pulse_a_cycle(tmp_path):
    t, v = pulses([200e-12], n=6)
    pp.one_pulse_a_cycle(t, v, 0.9, (2, 5), 5e-9, "up")                  # cycles 2-4 whole
    # the run cut inside cycle 4's pulse: its fall is missing, though pulse_widths still finds 2
    cut = t < 4 * 5e-9 + 1.1e-9
    assert pp.pulse_widths(t[cut], v[cut], 0.9, 10e-9, 25e-9) == pytest.approx(200e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        pp.one_pulse_a_cycle(t[cut], v[cut], 0.9, (2, 5), 5e-9, "up")
    # two pulses in one cycle
    t2, v2 = pulses([200e-12], period=2.5e-9, n=12)
    with pytest.raises(MeasureError):
        pp.one_pulse_a_cycle(t2, v2, 0.9, (2, 5), 5e-9, "up")


def write_sample(folder, iup, idn, iup0, idn0, width, tstop):
    for comp, side, ip in ((1, "up", iup), (1, "dn", -idn), (0, "up", iup0), (0, "dn", -idn0)):
        write_point(folder / f"st_c{comp}_k4_{side}.txt", pp.VCTRL_LOCK, ip)
    t, v = pulses([width], n=6)
    keep = t <= tstop
    t, v = t[keep], v[keep]
    q = np.zeros_like(t)
    rows = [" time q1 v(up1) v(dn1)"] + [f" {a:.6e} {b:.6e} {c:.6e} {c:.6e}" for a, b, c in zip(t, q, v)]
    (folder / "dyn.txt").write_text("\n".join(rows) + "\n")
    (folder / "dyn_mode.txt").write_text("1\n")


def test_main_sample_known_answer(tmp_path, monkeypatch, capsys):
    # Idn 2 % over Iup with COMP = 1, 5 % under with COMP = 0; pulses 200 ps wide
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, pp.T_SAMPLE_END)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pp.main() == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if " = " in ln)
    assert float(out["t_rst_ps"]) == pytest.approx(200, abs=0.5)
    assert float(out["spe_comp_ps"]) == pytest.approx(200 * 0.02, rel=0.01)
    assert float(out["spe_fallback_ps"]) == pytest.approx(-200 * 0.05, rel=0.01)
    assert "q0_comp_fc" not in out and "iup_ref_dev_pct" not in out


def test_main_sample_short_run_fails(tmp_path, monkeypatch):
    # a dynamic run that stops inside cycle 4's pulse must not give t_rst
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, 4 * 5e-9 + 1.1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        pp.main()
