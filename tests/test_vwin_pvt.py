"""scripts/vwin_pvt.py: the pump's static window, the held window against it, reading the sweeps'
points and refusing bad ones."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import gitrepo  # noqa: E402
import vwin_pvt as vp  # noqa: E402

V4 = np.round(np.arange(0.50, 1.2001, 0.07), 3)   # the pump bench's code 4 points
V3 = np.array([0.50, 0.85, 1.20])                   # its codes 0 and 7


# ---- the range around 0.85 V ------------------------------------------------------------------

def test_held_range_known_answer():
    v = np.array([0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2])
    # |x| = 0.1 * |v - 0.85| reaches 0.01 at 0.75 and 0.95 V, with either sign
    for sign in (1, -1):
        lo, hi, lo_end, hi_end = vp.held_range(v, sign * 0.1 * (v - 0.85), 0.01)
        assert lo == pytest.approx(0.75, abs=1e-12) and hi == pytest.approx(0.95, abs=1e-12)
        assert not lo_end and not hi_end
    # twice the tolerance: twice the span
    lo, hi, _, _ = vp.held_range(v, 0.1 * (v - 0.85), 0.02)
    assert (lo, hi) == (pytest.approx(0.65), pytest.approx(1.05))
    # held all the way down: the low end is the sweep's first point, marked as reaching it
    x = np.where(v > 0.85, 0.1 * (v - 0.85), 0.0)
    assert vp.held_range(v, x, 0.01) == (0.5, pytest.approx(0.95), True, False)
    # a value of the other sign beyond the failing point: the end lies where the line meets -tol
    x = np.array([-0.03, 0, 0, 0, 0, 0, 0])
    assert vp.held_range(v, x, 0.01)[0] == pytest.approx(0.6 - 0.1 / 3)


def test_held_range_fails_at_reference_and_refuses_bad_sweeps():
    v = np.array([0.5, 0.85, 1.2])
    assert vp.held_range(v, np.array([0, 0.02, 0]), 0.01) is None
    with pytest.raises(vp.TableError):
        vp.held_range(np.array([0.5, 0.8, 1.2]), np.zeros(3), 0.01)        # no 0.85 V point
    with pytest.raises(vp.TableError):
        vp.held_range(np.array([0.5, 1.2, 0.85]), np.zeros(3), 0.01)       # not ascending
    with pytest.raises(vp.TableError):
        vp.held_range(v, np.zeros(2), 0.01)                                 # columns differ


def currents(v, mm_slope=0.0, r_slope=0.0, knee=0.0):
    """iup, idn, iref whose mismatch is mm_slope * (v - 0.85) and whose Iup / I_ref changes by
    r_slope * (v - 0.85) - knee * max(0, v - 1.06) (relative)."""
    iup = 20e-6 + 100e-6 * (v - 0.5)
    idn = iup * (1 + mm_slope * (v - 0.85))
    iref = iup / (0.8 * (1 + r_slope * (v - 0.85) - knee * np.maximum(0.0, v - 1.06)))
    return iup, idn, iref


def test_code_window_intersection_both_orders():
    # mismatch reaches 1 % at 0.85 + 0.2 = 1.05 V (and 0.65); the ratio 10 % at 0.85 -/+ 0.25
    v = V4
    iup, idn, iref = currents(v, mm_slope=0.05, r_slope=0.4)
    w = vp.code_window(v, iup, idn, iref)
    assert w["window"][0] == pytest.approx(0.65, abs=1e-9) and w["window"][1] == pytest.approx(1.05, abs=1e-9)
    assert w["limit_lo"] == "match" and w["limit_hi"] == "match"
    # the worst keeps its sign, whichever end holds it
    for end, sign in ((0, -1), (-1, 1)):
        d = idn.copy()
        d[end] *= 1 + sign * 0.003
        w2 = vp.code_window(v, iup, d, iref)
        assert w2["mm_worst_pct"] == pytest.approx(100 * ((1 + sign * 0.0175) * (1 + sign * 0.003) - 1), rel=1e-6)
    assert w["dev_worst_pct"] == pytest.approx(-0.4 * 0.35 * 100)
    # the other order: the ratio now sets both ends (0.85 -/+ 0.1)
    iup, idn, iref = currents(v, mm_slope=0.02, r_slope=1.0)
    w = vp.code_window(v, iup, idn, iref)
    assert w["limit_lo"] == "ratio" and w["limit_hi"] == "ratio"
    assert w["window"][1] - 0.85 == pytest.approx(0.1, abs=1e-3)
    # a sink 2 % off at 0.85 V: no window
    iup, idn, iref = currents(v)
    assert vp.code_window(v, iup, idn * 1.02, iref)["window"] is None
    with pytest.raises(vp.TableError):
        vp.code_window(v, iup, -idn, iref)


def test_all_codes_window_and_leaves():
    a = dict(window=(0.55, 1.20, False, True))
    b = dict(window=(0.50, 1.10, True, False))
    for order in ((a, b, b), (b, a, b), (b, b, a)):
        w = vp.all_codes_window(dict(zip(vp.CODES, order)))
        assert w == (0.55, 1.10, False, False)
    assert vp.all_codes_window({0: a, 4: b, 7: dict(window=None)}) is None
    assert vp.leaves((0.56, 1.14), (0.55, 1.15, False, False)) == {}
    assert vp.leaves((0.54, 1.14), (0.55, 1.15, False, False)) == {"bottom": "out"}
    assert vp.leaves((0.56, 1.16), (0.55, 1.15, False, False)) == {"top": "out"}
    assert vp.leaves((0.56, 1.21), (0.50, 1.20, True, True)) == {"top": "unread"}
    assert vp.leaves((0.56, 1.14), None) == {"bottom": "out", "top": "out"}
    codes = {0: dict(window=(0.50, 1.20, True, True)), 4: dict(window=(0.50, 1.15, True, False)),
             7: dict(window=(0.57, 1.10, False, False))}
    assert vp.leave_words((0.56, 1.205), codes) == [
        "bottom (outside code 7)", "top (outside code 4, 7; past the sweep's 1.20 V for code 0)"]
    assert vp.leave_words((0.58, 1.09), codes) == []


# ---- points and their conditions --------------------------------------------------------------

KIT = "/opt/pdk/sky130A/libs.tech/combined"


def header(proc="sf", temp="125.0", vdd="1.8", res="typical", cap=None):
    cap = cap or res
    return (f"* run at {proc}\n.include {KIT}/continuous/parameters_fet_{proc}.spice\n"
            f".include {KIT}/corners/{proc}.spice\n.include {KIT}/rescap/res_{res}__cap_{cap}.spice\n"
            f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice\n.temp {temp}\n.param vdd={vdd}\n")


def test_conditions():
    assert vp.conditions(header(), "h") == ("sf", 125.0, 1.8, "typical")
    assert vp.conditions(header("ss", "-40", "1.71", "high"), "h") == ("ss", -40.0, 1.71, "high")
    for bad in (header().replace(".temp 125.0\n", ""), header() + ".temp 27\n",
                header(res="high", cap="low"), header().replace("parameters_fet_sf", "parameters_x")):
        with pytest.raises(vp.TableError):
            vp.conditions(bad, "h")
    assert vp.point_key("fs", 27.0, 1.89) == ("fs", 27.0, 1.89)
    with pytest.raises(vp.TableError):
        vp.point_key("fs", 85.0, 1.89)
    with pytest.raises(vp.TableError):
        vp.point_key("hh", 27.0, 1.8)


FIGS = dict(vlo_fall_v=0.5615, vlo_rise_v=0.5718, vhi_fall_v=1.1404, vhi_rise_v=1.1507,
            lo_hyst_mv=10.3, hi_hyst_mv=10.3, ibias_ua=10.03)


def vwin_folder(base, name, figs=None, kr=None, refused=False, **cond):
    d = base / "spec" / "vwin" / name
    d.mkdir(parents=True)
    (d / "run.sp").write_text(header(**cond) + (f".param kr={kr}\n" if kr else "")
                              + ".param rs=1Meg kr=1 ks=0\nXW vdd 0 vc ib lo hi odtap_vwin\n"
                              + (f".param kr={kr}\n" if kr else ""))
    f = dict(FIGS, **(figs or {}))
    if refused:
        (d / "run.log").write_text("cin_max_ff = 70\n")
        (d / "post.log").write_text("vwin_post: vhi_rise_v: VCTRL moves 1.46 mV/us at the crossing\n")
        return d
    (d / "run.log").write_text("\n".join(f"{k} = {f[k]}" for k in ("vlo_fall_v", "vhi_fall_v")) + "\nNote: done\n")
    (d / "post.log").write_text("\n".join(f"{k} = {v}" for k, v in f.items()) + "\n")
    return d


def test_vwin_point_reads_and_refuses(tmp_path):
    d = vwin_folder(tmp_path, "a", figs=dict(vlo_fall_v=0.55))
    key, val = vp.vwin_point(d)
    assert key == ("sf", 125.0, 1.8) and val["figures"]["vlo_fall_v"] == 0.55
    assert val["passives"] == "typical"
    (d / "post.log").write_text((d / "post.log").read_text().replace("ibias_ua = 10.03", "ibias_ua = nan"))
    with pytest.raises(vp.TableError):
        vp.vwin_point(d)
    (d / "post.log").write_text((d / "post.log").read_text().replace("ibias_ua = nan", "ibias_ua = x1"))
    with pytest.raises(vp.TableError):
        vp.vwin_point(d)
    (d / "post.log").write_text("\n".join(f"{k} = {v}" for k, v in FIGS.items() if k != "ibias_ua"))
    with pytest.raises(vp.TableError):                      # a figure missing
        vp.vwin_point(d)
    (d / "post.log").write_text("\n".join(f"{k} = {v}" for k, v in FIGS.items()))
    (d / "run.log").write_text("vlo_fall_v = 0.60\n")       # printed twice, two values
    with pytest.raises(vp.TableError):
        vp.vwin_point(d)
    (d / "run.log").unlink()
    with pytest.raises(vp.TableError):
        vp.vwin_point(d)


def wrdata(path, v, ip, ibias, iref):
    rows = [" v-sweep ip ibias iref"] + [f" {a:.10e} {b:.10e} {c:.10e} {e:.10e}" for a, b, c, e in zip(v, ip, ibias, iref)]
    path.write_text("\n".join(rows) + "\n")


def pump_folder(base, name, mm4=0.05, r7=0.4, k7=0.0, fine=False, bench="pump", **cond):
    """A pump bench run folder (codes 0 and 7 at three points, pump_table.csv), or with fine a
    pump_static one (every code at code 4's points, no pump_table.csv)."""
    d = base / "spec" / bench / name
    (d / "static").mkdir(parents=True)
    (d / "header.spice").write_text(header(**cond))
    for code in vp.CODES:
        v = V4 if (code == 4 or fine) else V3
        iup, idn, iref = currents(v, mm_slope=mm4 if code == 4 else 0.0, r_slope=r7 if code == 7 else 0.0,
                                  knee=k7 if code == 7 else 0.0)
        wrdata(d / "static" / f"st_c1_k{code}_up.txt", v, iup, 1e-4 + 0 * v, iref)
        wrdata(d / "static" / f"st_c1_k{code}_dn.txt", v, -idn, 1e-4 + 0 * v, iref)
        if code == 4 and not fine:
            rows = ["vctrl_v,iup_ua,idn_ua,idn_fallback_ua,iline_ua,iref_ua"]
            rows += [f"{a:.3f},{b * 1e6:.4f},{c * 1e6:.4f},{c * 1e6:.4f},100.000,{e * 1e6:.4f}"
                     for a, b, c, e in zip(v, iup, idn, iref)]
            (d / "pump_table.csv").write_text("\n".join(rows) + "\n")
    return d


def test_pump_point_reads_and_refuses(tmp_path):
    d = pump_folder(tmp_path, "a")
    key, val = vp.pump_point(d)
    assert key == ("sf", 125.0, 1.8)
    assert val["sweeps"][4][0].size == 11 and val["sweeps"][0][0].size == 3
    t = d / "pump_table.csv"
    good = t.read_text()
    t.write_text(good.replace("0.850,", "0.860,"))          # the table's points are not the sweep's
    with pytest.raises(vp.TableError):
        vp.pump_point(d)
    lines = good.splitlines()
    lines[3] = lines[3].split(",")[0] + ",99.0," + ",".join(lines[3].split(",")[2:])
    t.write_text("\n".join(lines))                          # a current that the sweep does not have
    with pytest.raises(vp.TableError):
        vp.pump_point(d)
    t.write_text(good.replace("iref_ua", "iref"))           # garbled header
    with pytest.raises(vp.TableError):
        vp.pump_point(d)
    t.unlink()
    with pytest.raises(vp.TableError):
        vp.pump_point(d)
    t.write_text(good)
    (d / "static" / "st_c1_k7_dn.txt").write_text(" v-sweep ip ibias iref\n 0.5 x 1 1\n 0.85 1 1 1\n")
    with pytest.raises(vp.TableError):
        vp.pump_point(d)


def test_pump_windows_from_both_sweeps(tmp_path):
    b = vp.pump_point(pump_folder(tmp_path, "a"))[1]
    f = vp.static_point(pump_folder(tmp_path, "a", fine=True, bench="pump_static"))[1]
    w = vp.pump_windows(b, f)
    assert w[4]["window"][0] == pytest.approx(0.65, abs=2e-3) and w[4]["window"][1] == pytest.approx(1.05, abs=2e-3)
    # code 7 from the fine sweep: Iup / I_ref changes by 0.4 * (v - 0.85), 10 % at 0.85 -/+ 0.25
    assert w[7]["window"][:2] == (pytest.approx(0.60, abs=1e-6), pytest.approx(1.10, abs=1e-6))
    assert w[7]["points"] == 11 and w[0]["window"] == (0.5, 1.2, True, True)
    # a fine sweep that does not repeat the bench's value at a shared point is refused
    v, iup, idn, iref = f["sweeps"][7]
    f2 = dict(f, sweeps={**f["sweeps"], 7: (v, iup * (1 + 1e-3), idn, iref)})
    with pytest.raises(vp.TableError):
        vp.pump_windows(b, f2)
    f3 = dict(f, sweeps={**f["sweeps"], 0: (v[1:], iup[1:], idn[1:], iref[1:])})
    with pytest.raises(vp.TableError):                      # 0.50 V missing from the fine sweep
        vp.pump_windows(b, f3)


def test_pump_windows_reads_code7_on_the_fine_grid(tmp_path):
    # Iup / I_ref flat up to 1.06 V, then falling 1 % per 10 mV: -7 % at 1.13 V, -14 % at 1.20 V.
    # The fine sweep puts the 10 % point at 1.16 V; the bench's three points alone would give 1.10
    b = vp.pump_point(pump_folder(tmp_path, "a", r7=0.0, k7=1.0))[1]
    f = vp.static_point(pump_folder(tmp_path, "a", r7=0.0, k7=1.0, fine=True, bench="pump_static"))[1]
    w = vp.pump_windows(b, f)
    assert w[7]["window"][1] == pytest.approx(1.16, abs=1e-6) and w[7]["limit_hi"] == "ratio"
    assert vp.code_window(*b["sweeps"][7])["window"][1] == pytest.approx(1.10, abs=1e-6)


def test_static_point_needs_fine_sweeps(tmp_path):
    d = pump_folder(tmp_path, "a", bench="pump_static")      # three points for codes 0 and 7
    with pytest.raises(vp.TableError):
        vp.static_point(d)


def test_sweep_points_needs_every_point_once(tmp_path, monkeypatch):
    monkeypatch.setattr(vp, "PROCESSES", ("tt", "sf"))
    monkeypatch.setattr(vp, "TEMPS", (27.0, 125.0))
    monkeypatch.setattr(vp, "VDDS", (1.8,))
    for p in ("tt", "sf"):
        for t in ("27", "125"):
            vwin_folder(tmp_path, f"{p}_{t}", proc=p, temp=t)
    pts = vp.sweep_points(tmp_path, "vwin", vp.vwin_point)
    assert set(pts) == {("tt", 27.0, 1.8), ("tt", 125.0, 1.8), ("sf", 27.0, 1.8), ("sf", 125.0, 1.8)}
    vwin_folder(tmp_path, "again", proc="tt", temp="27")
    with pytest.raises(vp.TableError):                      # a point twice
        vp.sweep_points(tmp_path, "vwin", vp.vwin_point)
    import shutil
    shutil.rmtree(tmp_path / "spec" / "vwin" / "again")
    shutil.rmtree(tmp_path / "spec" / "vwin" / "sf_125")
    with pytest.raises(vp.TableError):                      # a point missing
        vp.sweep_points(tmp_path, "vwin", vp.vwin_point)
    vwin_folder(tmp_path, "sf_125", proc="sf", temp="125", res="high")
    with pytest.raises(vp.TableError):                      # passives that the process does not take
        vp.sweep_points(tmp_path, "vwin", vp.vwin_point)


# ---- records and staleness --------------------------------------------------------------------

def record(folder, which, **over):
    folder.mkdir(parents=True, exist_ok=True)
    rec = dict(bench=which, command="signoff sim x", commit="a" * 40, dirty_files=0, start="2025-01-01T00:00:00Z",
               end="2025-01-01T00:10:00Z", exit_status=0, wall_s=600.0, cpu_s=1200.0)
    rec.update(over)
    (folder / "pvt_run.json").write_text(json.dumps(rec))


def test_run_record_refuses(tmp_path):
    with pytest.raises(vp.TableError):
        vp.run_record(tmp_path / "vwin", "vwin")
    record(tmp_path / "vwin", "vwin")
    assert vp.run_record(tmp_path / "vwin", "vwin")["cpu_s"] == 1200.0
    for over in (dict(exit_status="x"), dict(dirty_files=2), dict(bench="pump")):
        record(tmp_path / "vwin", "vwin", **over)
        with pytest.raises(vp.TableError):
            vp.run_record(tmp_path / "vwin", "vwin")
    (tmp_path / "vwin" / "pvt_run.json").write_text("{garbled")
    with pytest.raises(vp.TableError):
        vp.run_record(tmp_path / "vwin", "vwin")


def test_same_simulation_ignores_spice_comments_only(tmp_path):
    cell = "* header\n.subckt a A B\nR1 A B 1k\n.ends a\n"
    repo = gitrepo.make_repo(tmp_path, {"circuits/a.spice": cell, "scripts/t.py": "x = 1\n"})
    first = gitrepo.git(repo, "rev-parse", "HEAD")
    (repo / "circuits/a.spice").write_text(cell.replace("* header", "* header, corrected\n* more"))
    gitrepo.git(repo, "commit", "-qam", "header")
    assert vp.same_simulation(first, ("circuits",), root=repo)
    (repo / "circuits/a.spice").write_text(cell.replace("1k", "2k"))
    with pytest.raises(vp.TableError):                      # uncommitted
        vp.same_simulation(first, ("circuits",), root=repo)
    gitrepo.git(repo, "commit", "-qam", "device")
    with pytest.raises(vp.TableError):                      # a device line changed
        vp.same_simulation(first, ("circuits",), root=repo)
    (repo / "scripts/t.py").write_text("x = 1  # a comment\n")
    gitrepo.git(repo, "commit", "-qam", "py")
    with pytest.raises(vp.TableError):                      # a Python file is compared whole
        vp.same_simulation(gitrepo.git(repo, "rev-parse", "HEAD~1"), ("scripts",), root=repo)
    with pytest.raises(vp.TableError):
        vp.same_simulation("abc1234+changes", ("circuits",), root=repo)


# ---- the page ---------------------------------------------------------------------------------

def test_page_extremes_and_leaving_points(tmp_path, monkeypatch):
    monkeypatch.setattr(vp, "PROCESSES", ("tt", "sf"))
    monkeypatch.setattr(vp, "TEMPS", (27.0,))
    monkeypatch.setattr(vp, "VDDS", (1.8,))
    vwin_folder(tmp_path / "vwin", "p1", proc="tt", temp="27", figs=dict(vlo_fall_v=0.53, ibias_ua=12.0))
    vwin_folder(tmp_path / "vwin", "p2", proc="sf", temp="27", figs=dict(vlo_fall_v=0.57, ibias_ua=9.0))
    for n, p in (("p1", "tt"), ("p2", "sf")):
        pump_folder(tmp_path / "pump", n, proc=p, temp="27")
        pump_folder(tmp_path / "pstat", n, proc=p, temp="27", fine=True, bench="pump_static")
    vw = vp.sweep_points(tmp_path / "vwin", "vwin", vp.vwin_point)
    pb = vp.sweep_points(tmp_path / "pump", "pump", vp.pump_point)
    pf = vp.sweep_points(tmp_path / "pstat", "pump_static", vp.static_point)
    pu = {k: dict(codes=vp.pump_windows(pb[k], pf[k])) for k in pb}
    recs = {b: dict(command=f"cmd {b}", commit="b" * 40, start="2025-01-01T00:00:00Z", wall_s=90.0, cpu_s=450.0,
                    exit_status=0)
            for b in ("vwin", "pump")}
    text = vp.page(vw, pu, recs, "bbbbbbb")
    row = next(ln for ln in text.splitlines() if ln.startswith("| vlo_fall_v |"))
    assert "| 0.5300 | tt 27 C 1.8 V (tt) | 0.5700 | sf 27 C 1.8 V |" in row
    row = next(ln for ln in text.splitlines() if ln.startswith("| ibias_ua |"))
    assert "| 9.0000 | sf 27 C 1.8 V | 12.0000 | tt 27 C 1.8 V (tt) |" in row
    # code 4's window is 0.65 .. 1.05 and code 7's 0.60 .. 1.10: both ends of the held window leave
    assert "held window leaves the pump's static window of some trim code at 2 of 2 points" in text
    assert "- tt 27 C 1.8 V (tt): bottom (outside code 4, 7); top (outside code 4, 7)" in text
    assert "| 0.500- .. 1.200+ |" in text                  # code 0 holds over the whole sweep


def test_vwin_point_refused_and_merge(tmp_path):
    d = vwin_folder(tmp_path / "m", "a", refused=True)
    key, val = vp.vwin_point(d)
    assert val["figures"] is None and val["refused"].startswith("vwin_post: vhi_rise_v")
    (d / "post.log").write_text((d / "post.log").read_text() + "vlo_fall_v = 0.56\n")
    with pytest.raises(vp.TableError):                      # figures beside a refusal
        vp.vwin_point(d)
    k1, k2 = ("sf", 125.0, 1.8), ("tt", 27.0, 1.8)
    def pt(figs, kr=1.0, refused=None):
        return dict(figures=figs, kr=kr, refused=refused, folder="f", passives="typical")
    fa, fb = dict(FIGS), dict(FIGS, vhi_fall_v=1.2)
    main = {k1: pt(None, refused="vwin_post: x"), k2: pt(fa)}
    wide = {k1: pt(fb, kr=1.02), k2: pt(dict(FIGS, vlo_fall_v=FIGS["vlo_fall_v"] - 0.001), kr=1.02)}
    out, diff = vp.merge_vwin(main, wide)
    assert out[k1]["figures"]["vhi_fall_v"] == 1.2 and out[k1]["from_wide"] == "vwin_post: x"
    assert out[k2]["figures"] is fa and out[k2]["from_wide"] is None
    assert diff["vlo_fall_v"][0] == pytest.approx(0.001) and diff["vlo_fall_v"][1] == k2
    # the largest difference is picked whichever point holds it
    main[k1] = pt(dict(FIGS, vlo_fall_v=FIGS["vlo_fall_v"] + 0.003))
    wide[k1] = pt(dict(FIGS), kr=1.02)
    for a, b in ((k1, k2), (k2, k1)):
        out, diff = vp.merge_vwin({a: main[a], b: main[b]}, {a: wide[a], b: wide[b]})
        assert diff["vlo_fall_v"] == (pytest.approx(0.003), k1)
    wide[k2] = pt(None, kr=1.02, refused="y")
    main[k2] = pt(None, refused="z")
    with pytest.raises(vp.TableError):                      # refused in both sweeps
        vp.merge_vwin(main, wide)
    main[k2] = pt(fa)
    wide[k2] = pt(fa, kr=1.0)
    with pytest.raises(vp.TableError):                      # the wide sweep is not wide
        vp.merge_vwin(main, wide)


def test_vwin_point_reads_kr(tmp_path):
    assert vp.vwin_point(vwin_folder(tmp_path, "a", kr=1.02))[1]["kr"] == 1.02
    assert vp.vwin_point(vwin_folder(tmp_path, "b"))[1]["kr"] == 1.0


def test_check_exit():
    ok = {1: dict(refused=None), 2: dict(refused=None)}
    bad = {1: dict(refused=None), 2: dict(refused="vwin_post: x")}
    vp.check_exit(dict(exit_status=0), ok, "s")
    vp.check_exit(dict(exit_status=1), bad, "s")
    with pytest.raises(vp.TableError):
        vp.check_exit(dict(exit_status=1), ok, "s")
    with pytest.raises(vp.TableError):
        vp.check_exit(dict(exit_status=0), bad, "s")


def test_pump_point_failed_and_rerun(tmp_path):
    d = pump_folder(tmp_path / "m", "a")
    (d / "pump_table.csv").unlink()
    (d / "command.log").write_text("model_bench: deck dynamic: exit -15\n"
                                   "pump_bench: simulation failed: dynamic (exit -15)\n")
    key, val = vp.pump_point(d)
    assert val["sweeps"] is None and val["refused"].startswith("pump_bench: simulation failed")
    d2 = pump_folder(tmp_path / "m", "b", proc="tt", temp="27")
    (d2 / "command.log").write_text("pump_bench: simulation failed: dynamic\n")
    with pytest.raises(vp.TableError):                      # a table beside the failure
        vp.pump_point(d2)
    (d2 / "command.log").write_text("model_bench: deck static: exit 0\npump_bench: the cut against the whole "
                                    "line: i(VCS) 4.05e-05 against 4.05e-05 A (relative 0.00e+00)\n")
    main = {key: val, ("tt", 27.0, 1.8): vp.pump_point(d2)[1]}
    rk, rv = vp.pump_point(pump_folder(tmp_path / "r", "a"))
    out = vp.merge_rerun(main, {rk: rv})
    assert out[key]["from_rerun"].startswith("pump_bench:") and out[key]["sweeps"] is rv["sweeps"]
    assert out[("tt", 27.0, 1.8)]["from_rerun"] is None
    with pytest.raises(vp.TableError):                      # the failed point has no rerun
        vp.merge_rerun(main, {})
    with pytest.raises(vp.TableError):                      # a rerun of a point that was measured
        vp.merge_rerun(main, {rk: rv, ("tt", 27.0, 1.8): rv})
    with pytest.raises(vp.TableError):                      # a rerun that failed again
        vp.merge_rerun(main, {rk: val})
