"""Tests of the pump bench's own measurements (benches/pump_post.py): known answers, the worst
picked with its sign in either order, and inputs that must fail."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
pp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pp)
MeasureError = pp.ms.MeasureError
from odtap.measure import pulse_widths  # noqa: E402  (the pump bench's, shared with the model bench)
from odtap import measure as ms  # noqa: E402
from odtap import pump  # noqa: E402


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


def pulse_wave(t, starts, width, tr=20e-12):
    """1 during [a, a + width) for each a of starts, with linear edges of tr (0..1)."""
    v = np.zeros_like(t)
    for a in starts:
        v = np.maximum(v, np.clip((t - a) / tr + 0.5, 0, 1) * np.clip((a + width - t) / tr + 0.5, 0, 1))
    return v


def dyn_run(ncyc, q, tup=200e-12, tdn=200e-12, gum=None, gdm=None, vdum=0.0, period=5e-9, dt=1e-12,
            gdd=None, skew=0.0):
    """A PFD-driven run's table (time, q1, UP, DN, GUM, GUD, GDM, GDD, VDUM, REF, FB) of ncyc
    cycles: in each cycle k, REF rises 0.8 ns and FB 0.8 ns + skew after the cycle's start (both
    high for 2.5 ns), UP and DN rise 1 ns after the cycle's start (widths tup, tdn), GUM falls and
    GDM rises 1.1 ns after it (low for gum, high for gdm; default tup + 15 ps, tdn + 15 ps), GUD
    is GUM's complement, GDD falls with GDM's rise and stays low for gdd (default gdm), VDUM sits
    vdum over VCTRL_LOCK, and q1 carries the charge q[k] in a 100 ps square from 2 ns on."""
    gum = tup + 15e-12 if gum is None else gum
    gdm = tdn + 15e-12 if gdm is None else gdm
    gdd = gdm if gdd is None else gdd
    t = np.arange(0, ncyc * period + dt / 2, dt)
    k0 = np.arange(ncyc) * period
    up = 1.8 * pulse_wave(t, k0 + 1e-9, tup)
    dn = 1.8 * pulse_wave(t, k0 + 1e-9, tdn)
    g_um = 1.8 * (1 - pulse_wave(t, k0 + 1.1e-9, gum))
    g_dm = 1.8 * pulse_wave(t, k0 + 1.1e-9, gdm)
    g_dd = 1.8 * (1 - pulse_wave(t, k0 + 1.1e-9, gdd))
    i = np.zeros_like(t)
    for k in range(ncyc):
        m = (t >= k * period + 2e-9) & (t < k * period + 2.1e-9)
        i[m] = 1.0
        # the square's ends at dt resolution: scaled so that the cycle's charge is q[k] exactly
        w = (t >= k * period) & (t <= (k + 1) * period)
        i[m] *= q[k] / np.trapezoid(i[w], t[w])
    ref = 1.8 * pulse_wave(t, k0 + 0.8e-9, 2.5e-9)
    fb = 1.8 * pulse_wave(t, k0 + 0.8e-9 + skew, 2.5e-9)
    return t, i, up, dn, g_um, 1.8 - g_um, g_dm, g_dd, np.full_like(t, pp.VCTRL_LOCK + vdum), ref, fb


def write_dyn(folder, name, run, comp1=True):
    t, i, up, dn, gum, gud, gdm, gdd, vdum, ref, fb = run
    if comp1:
        head = " time q1 v(ref1) v(fb1) v(up1) v(dn1) v(xd1.gum) v(xd1.gud) v(xd1.gdm) v(xd1.gdd) v(xd1.vdum)"
        cols = (t, i, ref, fb, up, dn, gum, gud, gdm, gdd, vdum)
    else:
        head = " time q1 v(ref1) v(fb1) v(up1) v(dn1) v(xd1.vdum)"
        cols = (t, i, ref, fb, up, dn, vdum)
    rows = [head] + [" " + " ".join(f"{c[j]:.9e}" for c in cols) for j in range(t.size)]
    (folder / name).write_text("\n".join(rows) + "\n")


def write_sample(folder, iup, idn, iup0, idn0, width, ncyc=None, q1=-0.2e-15, q0=-0.1e-15,
                 tdn=None, vdum=1e-3, mode="1", skew=0.0):
    """A sample's tables in one folder: the four code 4 points, the COMP = 1 run (UP and DN
    `width` wide unless tdn is given; charge q1 a cycle, or q1[k] when q1 is a list) and the
    COMP = 0 run (q0), each of ncyc cycles (default: the runs' STEADY stops)."""
    for comp, side, ip in ((1, "up", iup), (1, "dn", -idn), (0, "up", iup0), (0, "dn", -idn0)):
        write_point(folder / f"st_c{comp}_k4_{side}.txt", pp.VCTRL_LOCK, ip)
    n1 = pp.STEADY1[1] if ncyc is None else ncyc
    n0 = pp.STEADY0[1] if ncyc is None else ncyc
    qa = list(q1) if np.ndim(q1) else [q1] * n1
    qb = list(q0) if np.ndim(q0) else [q0] * n0
    write_dyn(folder, "dyn1.txt", dyn_run(n1, qa, tup=width, tdn=width if tdn is None else tdn, vdum=vdum,
                                          skew=skew))
    write_dyn(folder, "dyn0.txt", dyn_run(n0, qb, tup=width, tdn=width, vdum=2 * vdum, skew=skew), comp1=False)
    (folder / "dyn_mode.txt").write_text(mode + "\n")


def figures_of(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {k: float(v) for k, v in (ln.split(" = ") for ln in lines if re.match(r"^\w+ = ", ln))}


def test_main_sample_known_answer(tmp_path, monkeypatch, capsys):
    # Idn 2 % over Iup with COMP = 1, 5 % under with COMP = 0; pulses 200 ps wide;
    # -0.2 fC a cycle with COMP = 1 (+10 ps at 20 uA), -0.1 fC with COMP = 0 (+5 ps)
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pp.main() == 0
    out = figures_of(capsys)
    assert out["t_rst_ps"] == pytest.approx(200, abs=0.5)
    assert out["spe_comp_ps"] == pytest.approx(200 * 0.02, rel=0.01)
    assert out["spe_fallback_ps"] == pytest.approx(-200 * 0.05, rel=0.01)
    assert out["q0_comp_fc"] == pytest.approx(-0.2, rel=0.01)
    assert out["spe_comp_dyn_ps"] == pytest.approx(10, rel=0.01)
    assert out["spe_fallback_dyn_ps"] == pytest.approx(5, rel=0.01)
    assert out["vdum_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert out["vdum_offset_fallback_mv"] == pytest.approx(2.0, abs=1e-6)
    assert "iup_ref_dev_pct" not in out


def test_main_sample_terms_known_answer(tmp_path, monkeypatch, capsys):
    # UP 200 ps, DN 210 ps at the pump's inputs; GUM low for 215 ps, GDM high for 225 ps + 5 ps:
    # det = +10 ps, steer = (230 - 215) - 10 = +5 ps, cur = 205 ps x 2 % = 4.1 ps,
    # spe_dyn = +10 ps, rest = 10 - 10 - 5 - 4.1 = -9.1 ps
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, tdn=210e-12)
    write_dyn(tmp_path, "dyn1.txt", dyn_run(pp.STEADY1[1], [-0.2e-15] * pp.STEADY1[1], tup=200e-12,
                                            tdn=210e-12, gdm=230e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pp.main() == 0
    out = figures_of(capsys)
    assert out["spe_term_det_ps"] == pytest.approx(10, abs=0.1)
    assert out["spe_term_steer_ps"] == pytest.approx(5, abs=0.1)
    assert out["spe_term_cur_ps"] == pytest.approx(4.1, abs=0.05)
    assert out["spe_term_rest_ps"] == pytest.approx(-9.1, abs=0.2)
    total = sum(out[f"spe_term_{k}_ps"] for k in ("det", "steer", "cur", "rest"))
    assert total == pytest.approx(out["spe_comp_dyn_ps"], abs=1e-6)
    # UP and DN swapped: the detector's term changes sign, the steering's with it
    write_dyn(tmp_path, "dyn1.txt", dyn_run(pp.STEADY1[1], [-0.2e-15] * pp.STEADY1[1], tup=210e-12,
                                            tdn=200e-12, gum=230e-12, gdm=215e-12))
    assert pp.main() == 0
    out = figures_of(capsys)
    assert out["spe_term_det_ps"] == pytest.approx(-10, abs=0.1)
    assert out["spe_term_steer_ps"] == pytest.approx(-5, abs=0.1)
    # the dummy NMOS's gate GDD rising 10 ps after GDM falls: the pair's current leaves the main
    # switch where the two gates cross, 5 ps later, not where GDM alone crosses VDD/2
    write_dyn(tmp_path, "dyn1.txt", dyn_run(pp.STEADY1[1], [-0.2e-15] * pp.STEADY1[1], tup=200e-12,
                                            tdn=210e-12, gdm=230e-12, gdd=240e-12))
    assert pp.main() == 0
    out = figures_of(capsys)
    assert out["spe_term_steer_ps"] == pytest.approx(10, abs=0.1)


def test_main_sample_short_run_fails(tmp_path, monkeypatch):
    # a COMP = 1 run one cycle short of its steady cycles must not give a figure
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, ncyc=pp.STEADY1[1] - 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="before"):
        pp.main()


@pytest.mark.parametrize("which", ["q1", "q0"])
def test_main_sample_not_steady_fails(tmp_path, monkeypatch, which):
    # the last cycle's charge 0.02 fC (1 ps of 20 uA) off the one before it: not steady
    n = pp.STEADY1[1]
    q = [-0.2e-15] * (n - 1) + [-0.22e-15]
    write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, **{which: q})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="not steady"):
        pp.main()


def test_main_sample_input_skew_taken_out(tmp_path, monkeypatch, capsys):
    # the same charges as the known-answer sample, with FB 7 ps late at the detector's pins (the
    # stimulus's own skew): the zero-charge error is the skew less Q0 / Iup, 10 + 7 and 5 + 7 ps;
    # the detector's term carries the skew and the rest does not move
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    base, late = tmp_path / "base", tmp_path / "late"
    outs = []
    for folder, skew in ((base, 0.0), (late, 7e-12)):
        folder.mkdir()
        write_sample(folder, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12, skew=skew)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert pp.main() == 0
        outs.append(figures_of(capsys))
    a, b = outs
    assert a["input_skew_ps"] == pytest.approx(0, abs=0.01)
    assert b["input_skew_ps"] == pytest.approx(7, abs=0.01)
    assert b["input_skew_fallback_ps"] == pytest.approx(7, abs=0.01)
    assert b["spe_comp_dyn_ps"] == pytest.approx(17, rel=0.01)
    assert b["spe_fallback_dyn_ps"] == pytest.approx(12, rel=0.01)
    assert b["spe_term_det_ps"] - a["spe_term_det_ps"] == pytest.approx(7, abs=0.01)
    assert b["spe_term_rest_ps"] == pytest.approx(a["spe_term_rest_ps"], abs=0.01)
    assert b["spe_term_steer_ps"] == pytest.approx(a["spe_term_steer_ps"], abs=0.01)


def test_input_skew_needs_one_rise_of_each_a_cycle():
    t, i, up, dn, gum, gud, gdm, gdd, vdum, ref, fb = dyn_run(5, [0.0] * 5, skew=-4e-12)
    assert pump.input_skew(t, ref, fb, 0.9, 5e-9, (3, 5), "x") == pytest.approx(-4e-12, abs=1e-14)
    fb_missing = fb.copy()
    fb_missing[(t > 15e-9) & (t < 20e-9)] = 0.0                 # no FB rise in cycle 3
    with pytest.raises(ms.MeasureError):
        pump.input_skew(t, ref, fb_missing, 0.9, 5e-9, (3, 5), "x")
