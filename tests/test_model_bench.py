"""Tests of the model bench's block measurement (odtap/blocks.py: the pump deck's sections, the
pump sweep's points, the pump tables from wrdata files, the capacitor's size from a netlist) and of
its own figures (benches/model_bench.py: the loop deck's parameters, the loop's edge pairing by
reference cycle, and the bandwidth over a band's lock points). Inputs are synthetic with known
answers, or the cases in tests/cases."""
import importlib.util
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from odtap import blocks as bl
from odtap import measure as ms
from odtap import model as md
from odtap import presets

# window detector thresholds whose held window is the pump's 0.50..1.20 V (the rows' set of
# before the detector)
VW = dict(lo_fall=0.50, lo_rise=0.51, hi_fall=1.20, hi_rise=1.21)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)
_lspec = importlib.util.spec_from_file_location("line_post", ROOT / "benches" / "line_post.py")
line_post = importlib.util.module_from_spec(_lspec)
_lspec.loader.exec_module(line_post)

_cspec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
mmc = importlib.util.module_from_spec(_cspec)
_cspec.loader.exec_module(mmc)

T = 5e-9


def test_pump_sections_of_the_project_deck():
    sec = bl._sections(ROOT / "benches" / "pump.sp")
    assert "VCS vcs" in sec["static"] and "VCS vcs" not in sec["dynamic"]
    assert "XPFD1" in sec["dynamic"] and "XPFD1" not in sec["static"]
    assert "VSUP vdd" in sec["common"]


def test_pump_sections_refuse_a_deck_without_markers(tmp_path):
    p = CASES / "model_pump_no_markers.sp"
    with pytest.raises(bl.BenchError):
        bl._sections(p)
    # markers in the wrong order
    q = tmp_path / "swapped.sp"
    q.write_text("title\n* ---- dynamic copy\nV1 a 0 1\n* ---- static instance\nV2 b 0 1\n.control\n.endc\n")
    with pytest.raises(bl.BenchError):
        bl._sections(q)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_sweep_ends_at_vdd(vdd):
    v0, v1, dv = bl.pump_sweep_points(vdd)
    n = round((v1 - v0) / dv)
    assert v0 == bl.PUMP_V0 and v1 == vdd
    assert dv <= bl.PUMP_DV + 1e-12 and v0 + n * dv == pytest.approx(vdd)


def _write_sweep(path: Path, v: np.ndarray, i: np.ndarray) -> None:
    rows = "\n".join(f" {a:.10e}  {b:.10e}" for a, b in zip(v, i))
    path.write_text(" v-sweep  ip\n" + rows + "\n")


def _pulses(t, starts, width, vdd=1.8):
    x = np.zeros_like(t)
    for s in starts:
        x[(t >= s) & (t < s + width)] = vdd
    return x


def test_pump_tables_signs_codes_and_reset_time(tmp_path):
    v = np.round(np.arange(0.3, 1.8001, 0.1), 4)
    folders = {}
    for c in (0, 1):
        f = tmp_path / f"pump_c{c}"
        f.mkdir()
        folders[f"pump_c{c}"] = f
        for k in md.CODES:
            bits = f"{k >> 2}{(k >> 1) & 1}{k & 1}"
            iu = 10e-6 * (k + 1) * (1 + 0.01 * v)          # source current: i(VCS) > 0
            idn = 10e-6 * (k + 1) * (1 + 0.02 * c)         # sink current: i(VCS) < 0
            _write_sweep(f / f"st_c{c}_b{bits}_up.txt", v, iu)
            _write_sweep(f / f"st_c{c}_b{bits}_dn.txt", v, -idn * np.ones_like(v))
    dyn = tmp_path / "pump_dyn"
    dyn.mkdir()
    folders["pump_dyn"] = dyn
    t = np.arange(0, 25e-9, 2e-12)
    starts = 1.2e-9 + T * np.arange(5)
    up = _pulses(t, starts, 200e-12)
    dn = _pulses(t, starts + 5e-12, 230e-12)
    dyn.joinpath("dyn.txt").write_text(" time v(up1) v(dn1)\n" + "\n".join(
        f" {a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, up, dn)) + "\n")
    grid = np.round(np.arange(0.2, 1.8001, 0.01), 4)
    iup, idn, t_rst = bl.pump_tables(folders, grid, 1.8, {1: md.CODES, 0: md.CODES})
    j = int(np.argmin(abs(grid - 0.85)))
    assert iup[(1, 4)][j] == pytest.approx(50e-6 * (1 + 0.0085), rel=1e-9)
    assert idn[(0, 7)][j] == pytest.approx(80e-6, rel=1e-9)
    assert idn[(1, 7)][j] == pytest.approx(80e-6 * 1.02, rel=1e-9)
    assert iup[(0, 0)][0] == pytest.approx(iup[(0, 0)][10])      # held below the sweep's start
    assert t_rst == pytest.approx(215e-12, abs=3e-12)


def test_pump_tables_fail_on_a_truncated_sweep(tmp_path):
    f = tmp_path / "pump_c1"
    f.mkdir()
    (f / "st_c1_b000_up.txt").write_text((CASES / "model_pump_sweep_truncated.txt").read_text())
    with pytest.raises((bl.BenchError, ms.MeasureError)):
        bl.pump_tables({"pump_c1": f, "pump_c0": f, "pump_dyn": f}, np.arange(0.2, 1.8, 0.01), 1.8,
                       {1: (0,)})


def test_pump_plan_takes_the_reset_tables_codes_and_comp0_in_model_mode_only(monkeypatch):
    monkeypatch.setattr(md, "band_trims", lambda: {0: 7, 1: 3, 2: 2, 3: 3})
    assert bl.pump_plan("model") == {1: (2, 3, 7), 0: (2, 3, 7)}
    assert bl.pump_plan("agreement") == {1: (2, 3, 7)}
    assert bl.pump_plan("agreement", all_codes=True) == {1: md.CODES, 0: md.CODES}
    with pytest.raises(bl.BenchError):
        bl.pump_plan("line")
    print("plans:", bl.pump_plan("model"), bl.pump_plan("agreement"))


def test_pump_static_deck_sweeps_the_codes_asked_for(tmp_path):
    (tmp_path / "n.spice").write_text(VCDL_TOY)
    e = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
         "vdd": 1.8}
    text, outs = bl.pump_static_deck(e, 0, (0, 3, 7))
    assert outs == ["st_c0_b000_up.txt", "st_c0_b000_dn.txt", "st_c0_b011_up.txt",
                    "st_c0_b011_dn.txt", "st_c0_b111_up.txt", "st_c0_b111_dn.txt"]
    assert text.count("\ndc VCS ") == 6 and all(f"wrdata {o} ip" in text for o in outs)
    assert "let lv = 0 * $&vddc\nalter VCOMPS" in text
    with pytest.raises(bl.BenchError):
        bl.pump_static_deck(e, 1, (8,))


def test_pump_tables_read_a_subset_and_fail_on_a_missing_code(tmp_path):
    v = np.round(np.arange(0.3, 1.8001, 0.1), 4)
    f = tmp_path / "pump_c1"
    f.mkdir()
    for k in (2, 7):
        _write_sweep(f / bl.static_file(1, k, "up"), v, 1e-5 * (k + 1) * np.ones_like(v))
        _write_sweep(f / bl.static_file(1, k, "dn"), v, -1e-5 * (k + 1) * np.ones_like(v))
    dyn = tmp_path / "pump_dyn"
    dyn.mkdir()
    t = np.arange(0, 25e-9, 2e-12)
    starts = 1.2e-9 + T * np.arange(5)
    dyn.joinpath("dyn.txt").write_text(" time v(up1) v(dn1)\n" + "\n".join(
        f" {a:.6e} {b:.4f} {c:.4f}" for a, b, c in
        zip(t, _pulses(t, starts, 200e-12), _pulses(t, starts, 200e-12))) + "\n")
    folders = {"pump_c1": f, "pump_dyn": dyn}
    grid = np.round(np.arange(0.2, 1.8001, 0.01), 4)
    iup, idn, _ = bl.pump_tables(folders, grid, 1.8, {1: (2, 7)})
    assert sorted(iup) == sorted(idn) == [(1, 2), (1, 7)]
    assert idn[(1, 7)][0] == pytest.approx(8e-5)
    with pytest.raises(bl.BenchError):
        bl.pump_tables(folders, grid, 1.8, {1: (2, 4, 7)})
    with pytest.raises((bl.BenchError, KeyError)):
        bl.pump_tables(folders, grid, 1.8, {1: (2,), 0: (2,)})


def test_trim_fit_chooses_among_the_measured_codes():
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    delay = {b: 5e-9 * (1 + 0.3 * b) - 3e-9 * (vg - 0.85) for b in md.BANDS}
    # bandwidth grows with the code: code 4 fits 1.5..5 MHz best of all eight
    cur = {(cc, k): np.full(vg.size, 4e-6 * 2 ** (k - 2)) for cc in (0, 1) for k in md.CODES}
    full = md.Blocks(corner="t", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur),
                     t_rst=150e-12, c_loop=1.6e-12, v_reset=1.8, vwin=VW)
    fits_all = mb.trim_fits(full)
    sub = {key: i for key, i in cur.items() if key[1] in (0, 2, 7)}
    part = md.Blocks(corner="t", vdd=1.8, vgrid=vg, delay=delay, iup=sub, idn=dict(sub),
                     t_rst=150e-12, c_loop=1.6e-12, v_reset=1.8, vwin=VW)
    fits_sub = mb.trim_fits(part)
    print("trim fits, all codes:", fits_all, "codes 0 2 7:", fits_sub)
    assert set(fits_all.values()) - {0, 2, 7}        # the full set picks a code not measured below
    assert fits_sub and set(fits_sub.values()) <= {0, 2, 7}


def test_cap_size_from_a_netlist(tmp_path):
    assert bl.netlist_cap_size(CASES / "model_cloop_netlist.spice") == (20.0, 20.0, 2.0)
    p = tmp_path / "n.spice"
    p.write_text(".subckt odtap_cloop TOP VSS\nR1 TOP VSS 1k\n.ends odtap_cloop\n")
    with pytest.raises(bl.BenchError):
        bl.netlist_cap_size(p)
    p.write_text(".subckt odtap_pfd A B\n.ends odtap_pfd\n")
    with pytest.raises(bl.BenchError):
        bl.netlist_cap_size(p)




def test_bandwidths_over_lock_points():
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    kdl, i0, c = 3e-9, 40e-6, 1.6e-12
    delay = {b: T * (1 + 0.3 * b) - kdl * (vg - 0.85) for b in md.BANDS}
    cur = {(cc, k): np.full(vg.size, i0 * (k + 1) / 8) for cc in (0, 1) for k in md.CODES}
    b = md.Blocks(corner="test", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur),
                  t_rst=150e-12, c_loop=c, v_reset=1.8, vwin=VW)
    bw = mb.bandwidths(b, {0: 7, 1: 3, 2: 3, 3: 3})
    g0 = i0 * kdl / c
    assert bw[0], "band 0 locks 5.0 ns inside the window"
    for T_, v, f in bw[0]:
        assert b.line_delay(0, v) == pytest.approx(T_, abs=1e-15)
        assert f == pytest.approx(-math.log(1 - g0) / (2 * math.pi * T_), rel=1e-6)
    # trim 3 is half the current of trim 7: a smaller g, so a smaller bandwidth at one period
    for T_, v, f in bw[1]:
        assert f == pytest.approx(-math.log(1 - g0 / 2) / (2 * math.pi * T_), rel=1e-6)
    # a band that reaches no period of 5.0..6.67 ns inside the window has no points
    assert bw[3] == []


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_measured_blocks_cases_load_and_lock(corner):
    """The Blocks that the model bench measured (tests/cases/blocks_<corner>.json): they load,
    name their generator, and the line bench's operating band, by its rule on these tables
    (line_post.operating_band over the held window: the lock nearest the window's middle), is
    01 at tt, 00 at ss_hot and 11 at ff_cold (the loop bench's preset), and it locks a 200 MHz
    reference inside the window. That is the band that the logic's search takes at 200 MHz at
    ff_cold alone: the search (odtap.search.search with the held window and the RTL's trims;
    scripts/search_order.py) takes the first band of its order that locks, 10 at tt and 01 at
    ss_hot on these tables."""
    p = CASES / f"blocks_{corner}.json"
    assert p.read_text().lstrip().startswith('{\n "generated_by": "tests/cases/make_model_cases.py')
    b = md.Blocks.from_json(p)
    assert b.corner == corner
    # the logic bench drives these at any code and COMP: every pair is there
    assert mmc.missing_pairs(b) == []
    lo, hi = b.held_window()
    lock5 = {}
    for k in md.BANDS:
        d = np.asarray(b.delay[k])
        inside = (b.vgrid >= lo) & (b.vgrid <= hi)
        lock5[k] = (float(np.interp(T, d[inside][::-1], b.vgrid[inside][::-1]))
                    if d[inside].min() <= T <= d[inside].max() else None)
    band = line_post.operating_band(lock5, lo, hi)
    assert band == {"tt": 1, "ss_hot": 0, "ff_cold": 3}[corner]
    v, spe = md.lock_point(b, band, T, 1, md.band_trims(CASES / "model_trim_table.sv")[band])
    assert md.VCTRL_LO <= v <= md.VCTRL_HI and abs(spe) < 30e-12
    assert any(mb.bandwidths(b, {k: 4 for k in md.BANDS}).values())


def case_doc(corner):
    """The measured Blocks record of a corner, without its generator's field; for a corner whose
    file is not made yet, tt's record named as that corner (a stand-in for the generator's tests)."""
    f = CASES / f"blocks_{corner}.json"
    doc = json.loads((f if f.is_file() else CASES / "blocks_tt.json").read_text())
    doc.pop("generated_by")
    doc["corner"] = corner
    return doc


def case_texts():
    return {c: (CASES / f"blocks_{c}.json").read_text() if (CASES / f"blocks_{c}.json").is_file() else None
            for c in mmc.CORNERS}


def test_model_cases_generator_takes_every_locked_corner():
    assert mmc.CORNERS == ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")


def test_model_cases_generator_refuses_a_record_without_every_code(tmp_path):
    src = json.loads((CASES / "blocks_tt.json").read_text())
    for c in mmc.CORNERS:
        doc = case_doc(c)
        if c == "ss_hot":       # the reset table's codes only, as a run without MODEL_BENCH_ALL_CODES
            for side in ("iup", "idn"):
                doc[side] = {k: v for k, v in doc[side].items() if k in ("1,0", "1,2", "1,3", "1,7")}
        f = tmp_path / c / "spec" / "model" / c / "blocks.json"
        f.parent.mkdir(parents=True)
        f.write_text(json.dumps(doc))
    assert src["generated_by"]
    before = case_texts()
    assert mmc.main(["make_model_cases.py", str(tmp_path)]) == 1
    assert before == case_texts()
    assert len(mmc.missing_pairs(md.Blocks.from_json(tmp_path / "ss_hot" / "spec" / "model" / "ss_hot"
                                                     / "blocks.json"))) == 12


def test_lock_points_outside_the_window_are_counted_apart():
    """A band that reaches some periods only below VCTRL_LO: those lock points are not in the
    rows' set (bandwidths) but in outside_points, with their bandwidth; a period the band can't
    reach on the whole table is in neither."""
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    kdl, i0, c = 3e-9, 40e-6, 1.6e-12
    # band 0 falls from 6.9 ns at 0.30 V; at 0.50 V it is 6.3 ns: 6.3..6.67 ns lock below 0.50 V
    delay = {b: (6.3e-9 - kdl * (vg - 0.50)) * (1 - 0.2 * b) for b in md.BANDS}
    cur = {(cc, k): np.full(vg.size, i0) for cc in (0, 1) for k in md.CODES}
    b = md.Blocks(corner="test", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur),
                  t_rst=150e-12, c_loop=c, v_reset=1.8, vwin=VW)
    trims = {k: 4 for k in md.BANDS}
    inside, outside = mb.bandwidths(b, trims), mb.outside_points(b, trims)
    periods_in = {round(p[0] * 1e15) for p in inside[0]}
    assert outside[0], "band 0 has lock points below the window"
    for T_, v, f in outside[0]:
        assert v < md.VCTRL_LO and round(T_ * 1e15) not in periods_in
        assert b.line_delay(0, v) == pytest.approx(T_, abs=1e-15)
        assert f == pytest.approx(md.bandwidth(md.loop_gain(b, 0, v, 1, 4), T_), rel=1e-9)
    assert len(inside[0]) + len(outside[0]) == mb.PERIODS.size
    # band 3 is far too fast: 2.76 ns at 0.30 V, so no period at all
    assert inside[3] == [] and outside[3] == []


def test_lock_time_periods():
    assert mb.lock_period(200) == mb.T_DEFAULT
    assert mb.lock_period(150) == pytest.approx(1 / 150e6) and mb.LOCK_MHZ == (150, 175, 200)


def test_cap_levels_and_table(tmp_path):
    lv = bl.cap_levels(1.8)
    assert lv[0] == bl.PUMP_V0 and lv[-1] == pytest.approx(1.8) and 0.85 in lv.round(6)
    p = tmp_path / "capv.txt"
    c = 1.70e-12 + 0.05e-12 * (lv - 0.85)
    p.write_text("vctrl c_loop c_cloop\n" + "".join(f"{v:.6g} {x:.6e} 1.62e-12\n" for v, x in zip(lv, c)))
    grid = np.round(np.arange(0.45, 1.70 + 1e-9, 0.01), 4)
    tab = bl.cap_table(p, 1.8, grid)
    assert tab == pytest.approx(1.70e-12 + 0.05e-12 * (grid - 0.85), rel=1e-6)
    # a missing level, or a loop capacitance below the capacitor alone, is refused
    p.write_text("vctrl c_loop c_cloop\n" + "".join(f"{v:.6g} {x:.6e} 1.62e-12\n" for v, x in zip(lv[1:], c[1:])))
    with pytest.raises(bl.BenchError):
        bl.cap_table(p, 1.8, grid)
    p.write_text("vctrl c_loop c_cloop\n" + "".join(f"{v:.6g} {x:.6e} 1.80e-12\n" for v, x in zip(lv, c)))
    with pytest.raises(bl.BenchError):
        bl.cap_table(p, 1.8, grid)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_cap_deck_levels_read_back(vdd, tmp_path):
    """The AC deck's levels, as the deck writes them into capv.txt (its foreach list echoed back),
    are the levels cap_table expects, at every corner's VDD (at 1.89 V they are not round)."""
    e = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": vdd}
    text, outs = bl.cap_deck(e)
    assert outs == ["cap.param", "capv.txt"]
    words = next(ln for ln in text.splitlines() if ln.startswith("foreach vl ")).split()[2:]
    lv = bl.cap_levels(vdd)
    assert len(words) == lv.size
    p = tmp_path / "capv.txt"
    p.write_text("vctrl c_loop c_cloop\n" + "".join(f"{w} 1.7e-12 1.6e-12\n" for w in words))
    grid = np.round(np.arange(0.45, vdd - 0.1, 0.01), 4)
    assert bl.cap_table(p, vdd, grid) == pytest.approx(np.full(grid.size, 1.7e-12))


def _line_deck_files(folder: Path, vdd: float, lag_p: float, lag_n: float, band: int) -> None:
    """A line deck's waveform (VCTRL's ramp as the model bench's decks have it; VBP and VBN the
    DC map at VCTRL lag_p and lag_n earlier, plus a switching ripple of one period) and, in
    band 0's folder, the DC sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    vc_dc = np.round(np.arange(0.2, vdd + 0.005, 0.01), 4)
    vbp_dc = vdd - 0.45 - 0.5 * (vc_dc - 0.2) - 0.1 * (vc_dc - 0.2) ** 2
    vbn_dc = 0.35 + 0.4 * (vc_dc - 0.2) + 0.08 * (vc_dc - 0.2) ** 2
    if band == 0:
        rows = "\n".join(f" {a:.10e}  {b:.10e}  {c:.10e}" for a, b, c in zip(vc_dc, vbp_dc, vbn_dc))
        (folder / "line_dc.txt").write_text(" v-sweep  v(xdut.vbp)  v(xdut.vbn)\n" + rows + "\n")
    t_knee = bl.T_HOLD + (vdd - bl.V_KNEE) / bl.RAMP_FAST
    t_end = t_knee + (bl.V_KNEE - bl.V_RAMP_END) / bl.RAMP
    t = np.arange(0, t_end, 20e-12)

    def vc(tt):
        return np.interp(tt, [0, bl.T_HOLD, t_knee, t_end], [vdd, vdd, bl.V_KNEE, bl.V_RAMP_END])
    ripple = 2e-3 * np.sin(2 * np.pi * t / T)
    vbp = np.interp(vc(t - lag_p), vc_dc, vbp_dc) + ripple + 1e-3
    vbn = np.interp(vc(t - lag_n), vc_dc, vbn_dc) - ripple
    rows = "\n".join(f" {a:.10e}  {b:.10e}  {c:.10e}  {d:.10e}" for a, b, c, d in zip(t, vc(t), vbp, vbn))
    (folder / f"line_b{band}.txt").write_text(" time  v(vc)  v(xdut.vbp)  v(xdut.vbn)\n" + rows + "\n")


def test_line_bias_lag_from_the_line_decks(tmp_path):
    vdd = 1.8
    folders = {f"line_b{b}": tmp_path / f"line_b{b}" for b in md.BANDS}
    for b in md.BANDS:
        _line_deck_files(folders[f"line_b{b}"], vdd, 1.3e-9 + 0.01e-9 * b, 3.1e-9, b)
    lag, info = bl.line_bias_lag(folders, vdd)
    print(f"bias lag {lag * 1e12:.0f} ps: {info}")
    assert info["b0_bias_lag_p_ps"] == pytest.approx(1300, abs=15)
    assert info["b3_bias_lag_n_ps"] == pytest.approx(3100, abs=15)
    assert lag == pytest.approx(0.5 * (1.315e-9 + 3.1e-9), abs=15e-12)
    # a node that never follows VCTRL within the search: no figure
    _line_deck_files(folders["line_b2"], vdd, 1.3e-9, 9e-9, 2)
    with pytest.raises(bl.BenchError):
        bl.line_bias_lag(folders, vdd)





# ---- the step kernels' decks (odtap.blocks: kernel_post, pump_split_post)
def _wave(t, rises, vdd, high=2.0e-9, ramp=20e-12):
    """A node that rises through vdd / 2 at each time of `rises` and falls `high` later."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / ramp + 0.5, 0, 1)
        dn = np.clip((t - r - high) / ramp + 0.5, 0, 1)
        v += vdd * (up - dn)
    return v


def _kern_table(folder, vdd, d_tot, d0, ref_shift=0.0):
    """A kernel deck's table: REF's rising edges at the line harness's times (plus ref_shift from
    edge KERN_EDGE0 on, after a 0.1 ns buffer), P0 d0[j] after REF, P8 d_tot[j] after REF."""
    folder.mkdir(parents=True, exist_ok=True)
    n = len(d_tot)
    ref = np.array([bl.REF_T0 + j * bl.T_REF + 0.1e-9 + (ref_shift if j >= bl.KERN_EDGE0 else 0.0)
                    for j in range(n)])
    t = np.arange(0, bl.kernel_tstop(ref_shift), 5e-12)
    cols = [np.full_like(t, 0.8), _wave(t, ref, vdd), _wave(t, ref + d0, vdd), _wave(t, ref + d_tot, vdd)]
    rows = "\n".join(" ".join(f"{x:.10e}" for x in row) for row in zip(t, *cols))
    (folder / "kern.txt").write_text("time v(vc) v(ref) v(p0) v(p8)\n" + rows + "\n")


def _kern_blocks(gain_tot=6e-9, gain0=0.5e-9):
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    delay = {b: 6e-9 * (1 + 0.3 * b) - (gain_tot - gain0) * (vg - 0.85) for b in md.BANDS}
    d0 = {b: 0.6e-9 - gain0 * (vg - 0.85) for b in md.BANDS}
    cur = {(1, k): np.full(vg.size, 20e-6) for k in md.CODES}
    return md.Blocks(corner="t", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur), t_rst=200e-12,
                     c_loop=1.6e-12, v_reset=1.8, delay0=d0)


H_TOT = [0.5, 0.9, 0.98, 0.998, 1.0, 1.0, 1.0]
H_0 = [0.05, 0.7, 0.97, 1.0, 1.0, 1.0, 1.0]


def _kern_folders(tmp_path, vdd=1.8, fin_tot=24e-12, fin_0=2e-12, h_tot=H_TOT):
    E0, n = bl.KERN_EDGE0, bl.KERN_EDGE0 + bl.KERN_EDGES
    base_t = np.full(n, 5.6e-9)
    base_0 = np.full(n, 0.6e-9) + 1e-12 * np.arange(n)        # a settling drift, in every deck
    st_t, st_0 = base_t.copy(), base_0.copy()
    st_t[E0:] += fin_tot * np.array(h_tot)
    st_0[E0:] += fin_0 * np.array(H_0)
    pt_t, pt_0 = base_t.copy(), base_0.copy()
    pt_t[E0] += -4e-12
    pt_t[E0 + 1] += -1e-12
    pt_0[E0] += -2.8e-12
    f = {k: tmp_path / k for k in ("kern_base", "kern_vstep", "kern_refstep")}
    _kern_table(f["kern_base"], vdd, base_t, base_0)
    _kern_table(f["kern_vstep"], vdd, st_t, st_0)
    _kern_table(f["kern_refstep"], vdd, pt_t, pt_0, ref_shift=300e-12)
    return f


def test_kernel_post_known_kernel_and_pattern(tmp_path):
    b = _kern_blocks()
    out, info = bl.kernel_post(_kern_folders(tmp_path), 1.8, 0, 0.85, b)
    print(out, {k: round(v, 4) for k, v in info.items() if k.startswith(("kern_H", "pattern_"))})
    np.testing.assert_allclose(np.cumsum(out["line"]), H_TOT[:bl.KERN_LEN], atol=2e-3)
    np.testing.assert_allclose(np.cumsum(out["cell0"]), H_0[:bl.KERN_LEN], atol=2e-3)
    np.testing.assert_allclose(out["pattern"], [2.8e-12, -4e-12, -1e-12], atol=0.02e-12)
    assert info["kern_final_ps"] == pytest.approx(24, abs=0.05)


def test_kernel_post_refuses_wrong_inputs(tmp_path):
    b = _kern_blocks()
    # the wrong sign (the line faster for a lower VCTRL)
    with pytest.raises(bl.BenchError):
        bl.kernel_post(_kern_folders(tmp_path / "a", fin_tot=-24e-12), 1.8, 0, 0.85, b)
    # a final change twice off the tables' static one
    with pytest.raises(bl.BenchError):
        bl.kernel_post(_kern_folders(tmp_path / "b", fin_tot=80e-12), 1.8, 0, 0.85, b)
    # not settled by edge 4
    with pytest.raises(bl.BenchError):
        bl.kernel_post(_kern_folders(tmp_path / "c", h_tot=[0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.0]), 1.8, 0, 0.85, b)
    # a missing or garbled table
    f = _kern_folders(tmp_path / "d")
    (f["kern_vstep"] / "kern.txt").unlink()
    with pytest.raises((bl.BenchError, ms.MeasureError)):
        bl.kernel_post(f, 1.8, 0, 0.85, b)
    f = _kern_folders(tmp_path / "e")
    (f["kern_base"] / "kern.txt").write_text("time v(vc) v(ref) v(p0) v(p8)\n1 2 3\n4 5 6\n")
    with pytest.raises((bl.BenchError, ms.MeasureError)):
        bl.kernel_post(f, 1.8, 0, 0.85, b)


def _split_tables(tmp_path, vdd=1.8, share=0.6, tau=4e-9, fin=-5e-3, t_end=11.85e-9, step=300e-12):
    """The pump's two decks: base VCTRL with a slow drift and a switching kick every cycle; err
    the same with its edges `step` later from the error on, plus the error's charge (share of it
    at t_end, the rest with tau). UP and DN pulse every cycle; in the error's cycle DN is wider."""
    f = {k: tmp_path / k for k in ("pump_base", "pump_err")}
    t = np.arange(0, bl.PUMP_CLK_T0 + bl.PUMP_EDGE0 * bl.T_REF + bl.PUMP_AFTER, 5e-12)
    for name, folder in f.items():
        folder.mkdir(parents=True, exist_ok=True)
        err = name == "pump_err"
        edges = np.array([bl.PUMP_CLK_T0 + k * bl.T_REF + (step if err and k >= bl.PUMP_EDGE0 else 0)
                          for k in range(8)])
        v = 0.8 - 2e-6 * t / 1e-9
        for tk in edges:
            v = v + 0.3e-3 * np.exp(-((t - tk - 0.3e-9) / 0.1e-9) ** 2)
        up = _wave(t, edges + 0.25e-9, vdd, high=0.2e-9)
        dn_r = edges + 0.25e-9
        if err:
            dn_r[bl.PUMP_EDGE0] -= step
        dn = np.zeros_like(t)
        for j, r in enumerate(dn_r):
            dn += _wave(t, [r], vdd, high=(edges[j] + 0.45e-9) - r)
        if err:
            m = t >= t_end
            ramp = np.clip((t - (t_end - 0.3e-9)) / 0.3e-9, 0, 1) * share * fin
            late = np.where(m, (1 - share) * fin * (1 - np.exp(-(t - t_end) / tau)), 0.0)
            v = v + ramp + late
        rows = "\n".join(" ".join(f"{x:.10e}" for x in row) for row in zip(t, v, up, dn))
        (folder / "split.txt").write_text("time v(vcd1) v(up1) v(dn1)\n" + rows + "\n")
    return f


def test_pump_split_known_share_and_tau(tmp_path):
    t_end = bl.PUMP_CLK_T0 + bl.PUMP_EDGE0 * bl.T_REF + 300e-12 + 0.45e-9
    out, info = bl.pump_split_post(_split_tables(tmp_path, t_end=t_end), 1.8, 300e-12)
    print(out, info)
    assert out["share"] == pytest.approx(0.6, abs=0.01)
    assert out["tau"] == pytest.approx(4e-9, rel=0.03)
    assert info["pump_split_final_mv"] == pytest.approx(-5.0, abs=0.05)
    assert info["pump_split_t_end_ns"] == pytest.approx(t_end * 1e9, abs=0.01)


def test_pump_split_refuses_wrong_inputs(tmp_path):
    t_end = bl.PUMP_CLK_T0 + bl.PUMP_EDGE0 * bl.T_REF + 300e-12 + 0.45e-9
    # an UP charge (the wrong sign)
    with pytest.raises(bl.BenchError):
        bl.pump_split_post(_split_tables(tmp_path / "a", fin=+5e-3, t_end=t_end), 1.8, 300e-12)
    # not settled at the run's end
    with pytest.raises(bl.BenchError):
        bl.pump_split_post(_split_tables(tmp_path / "b", tau=15e-9, t_end=t_end), 1.8, 300e-12)
    f = _split_tables(tmp_path / "c", t_end=t_end)
    (f["pump_err"] / "split.txt").unlink()
    with pytest.raises((bl.BenchError, ms.MeasureError)):
        bl.pump_split_post(f, 1.8, 300e-12)


def _window_table(path, vdd=1.8, step=300e-12, d_up=236e-12, d_dn=236e-12, t_buf=0.1e-9,
                  drop_dn=False, drop_ref=False):
    """pump_err's table for pump_window: the detector's REF input (ref1) rises t_buf after each
    clock edge (every edge `step` later from cycle PUMP_EDGE0 on), FB (not written) t_buf after
    each clock edge with the step from the next cycle on; UP rises d_up after REF, DN d_dn after
    FB, and both fall together 214 ps after the later rise. drop_dn leaves DN's pulse out of the
    error's cycle; drop_ref leaves out the ref1 column."""
    t = np.arange(0, bl.PUMP_CLK_T0 + bl.PUMP_EDGE0 * bl.T_REF + bl.PUMP_AFTER, 2e-12)
    ks = range(6)
    ck = np.array([bl.PUMP_CLK_T0 + k * bl.T_REF for k in ks])
    ref = ck + t_buf + np.array([step if k >= bl.PUMP_EDGE0 else 0.0 for k in ks])
    fb = ck + t_buf + np.array([step if k >= bl.PUMP_EDGE0 + 1 else 0.0 for k in ks])
    up_r, dn_r = ref + d_up, fb + d_dn
    fall = np.maximum(up_r, dn_r) + 214e-12
    up = sum(_wave(t, [r], vdd, high=f - r) for r, f in zip(up_r, fall))
    dn = sum(_wave(t, [r], vdd, high=f - r) for j, (r, f) in enumerate(zip(dn_r, fall))
             if not (drop_dn and j == bl.PUMP_EDGE0))
    r1 = sum(_wave(t, [r], vdd, high=bl.T_REF / 2) for r in ref)
    cols = [("time", t), ("v(vcd1)", 0.8 + 0 * t), ("v(up1)", up), ("v(dn1)", dn)]
    if not drop_ref:
        cols.append(("v(ref1)", r1))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(n for n, _ in cols) + "\n" + "\n".join(
        " ".join(f"{c[i]:.10e}" for _, c in cols) for i in range(t.size)) + "\n")
    return path


def test_pump_window_known_delays_in_both_orders(tmp_path):
    # equal delays: the window that the transistor loop showed at tt, DN 64 ps before REF's edge
    lo, hi = bl.pump_window(_window_table(tmp_path / "a" / "split.txt"), 1.8, 300e-12)
    assert lo == pytest.approx(-64e-12, abs=0.5e-12) and hi == pytest.approx(236e-12, abs=0.5e-12)
    # unequal delays, both orders: lo follows DN's delay (less the step), hi UP's
    lo, hi = bl.pump_window(_window_table(tmp_path / "b" / "split.txt", d_up=250e-12, d_dn=200e-12),
                            1.8, 300e-12)
    assert lo == pytest.approx(-100e-12, abs=0.5e-12) and hi == pytest.approx(250e-12, abs=0.5e-12)
    lo, hi = bl.pump_window(_window_table(tmp_path / "c" / "split.txt", d_up=200e-12, d_dn=250e-12),
                            1.8, 300e-12)
    assert lo == pytest.approx(-50e-12, abs=0.5e-12) and hi == pytest.approx(200e-12, abs=0.5e-12)
    # a smaller step narrows the window from its start only
    lo, hi = bl.pump_window(_window_table(tmp_path / "d" / "split.txt", step=100e-12), 1.8, 100e-12)
    assert lo == pytest.approx(136e-12, abs=0.5e-12) and hi == pytest.approx(236e-12, abs=0.5e-12)


def test_pump_window_refuses_a_missing_edge_or_a_wrong_order(tmp_path):
    # DN's pulse missing in the error's cycle
    with pytest.raises(bl.BenchError):
        bl.pump_window(_window_table(tmp_path / "a" / "split.txt", drop_dn=True), 1.8, 300e-12)
    # DN after UP (the error's sign swapped: FB late)
    with pytest.raises(bl.BenchError):
        bl.pump_window(_window_table(tmp_path / "b" / "split.txt", d_dn=600e-12), 1.8, 300e-12)
    # no REF column, no table
    with pytest.raises(ms.MeasureError):
        bl.pump_window(_window_table(tmp_path / "c" / "split.txt", drop_ref=True), 1.8, 300e-12)
    with pytest.raises(bl.BenchError):
        bl.pump_window(tmp_path / "none" / "split.txt", 1.8, 300e-12)
    # a truncated table that ends before the error's cycle
    f = _window_table(tmp_path / "e" / "split.txt")
    lines = f.read_text().splitlines()
    cut = int((bl.PUMP_CLK_T0 + (bl.PUMP_EDGE0 - 0.5) * bl.T_REF) / 2e-12)
    f.write_text("\n".join(lines[:cut]) + "\n")
    with pytest.raises(bl.BenchError):
        bl.pump_window(f, 1.8, 300e-12)


def test_kernel_vstep_ramps_over_the_window_given(tmp_path):
    e = dict(vdd=1.8, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice")
    t_p0 = 18.3e-9
    d = bl.kernel_decks(e, 1, 0.8158, t_p0, 300e-12, (-100e-12, 250e-12))
    m = re.search(r"^VC vc 0 pwl\((.*)\)$", d["kern_vstep"][0], re.M)
    pts = [float(x) for x in m.group(1).split()]
    assert pts[2] == pytest.approx(t_p0 - 100e-12, abs=1e-15)
    assert pts[4] == pytest.approx(t_p0 + 250e-12, abs=1e-15)
    assert pts[5] == pytest.approx(0.8158 + bl.KERN_DV, abs=1e-6)
    assert re.search(r"^VC vc 0 0\.815800$", d["kern_base"][0], re.M)
    with pytest.raises(bl.BenchError):
        bl.kernel_decks(e, 1, 0.8158, t_p0, 300e-12, (250e-12, -100e-12))


def test_step_kernel_folders_take_the_window_from_pump_err(tmp_path, monkeypatch):
    """The pump's decks run first and kern_vstep ramps over the window read off pump_err (here a
    detector with 250 ps to UP and 200 ps to DN: from P0's edge -100 to +250 ps)."""
    calls = []

    def fake_run(e, decks, outs, cost=None):
        calls.append(sorted(decks))
        got = {}
        for name, text in decks.items():
            f = e["dir"] / name
            f.mkdir(parents=True, exist_ok=True)
            (f / "run.sp").write_text(text)
            if name == "pump_err":
                _window_table(f / "split.txt", d_up=250e-12, d_dn=200e-12)
            got[name] = f
        return got

    class FakeBlocks:
        def cell0_delay(self, band, v):
            return 0.4e-9

    monkeypatch.setattr(bl, "run_decks", fake_run)
    monkeypatch.setattr(bl, "ref_buffer_delay", lambda path, vdd: 0.1e-9)
    e = dict(vdd=1.8, dir=tmp_path, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice")
    folders = bl.step_kernel_folders(e, FakeBlocks(), 1, 3, 0.8158, 300e-12)
    assert calls == [["pump_base", "pump_err"], ["kern_base", "kern_refstep", "kern_vstep"]]
    assert "v(ref1)" in (folders["pump_err"] / "run.sp").read_text()
    t_p0 = bl.REF_T0 + bl.KERN_EDGE0 * bl.T_REF + bl.REF_RAMP / 2 + 0.1e-9 + 0.4e-9
    m = re.search(r"^VC vc 0 pwl\((.*)\)$", (folders["kern_vstep"] / "run.sp").read_text(), re.M)
    pts = [float(x) for x in m.group(1).split()]
    assert pts[2] == pytest.approx(t_p0 - 100e-12, abs=1e-12)
    assert pts[4] == pytest.approx(t_p0 + 250e-12, abs=1e-12)
    # a pump_err table without DN's edge in the error's cycle stops the bench before the line decks
    calls.clear()

    def fake_run_no_dn(e, decks, outs, cost=None):
        calls.append(sorted(decks))
        got = {}
        for name in decks:
            f = e["dir"] / ("b_" + name)
            f.mkdir(parents=True, exist_ok=True)
            if name == "pump_err":
                _window_table(f / "split.txt", drop_dn=True)
            got[name] = f
        return got

    monkeypatch.setattr(bl, "run_decks", fake_run_no_dn)
    with pytest.raises(bl.BenchError):
        bl.step_kernel_folders(e, FakeBlocks(), 1, 3, 0.8158, 300e-12)
    assert calls == [["pump_base", "pump_err"]]


def test_line_and_clock_edges_carry_the_step():
    ev = bl.line_ref_edges(1.8, 30e-9, 300e-12, bl.KERN_EDGE0)
    rises = [t for t, lv in ev if lv > 0]
    falls = [t for t, lv in ev if lv == 0]
    t_s = bl.REF_T0 + bl.KERN_EDGE0 * bl.T_REF
    assert rises[bl.KERN_EDGE0] == pytest.approx(t_s + 300e-12)
    assert rises[bl.KERN_EDGE0 - 1] == pytest.approx(t_s - bl.T_REF)
    # the low phase before the step is T/2 + 300 ps long; the falls after it come late too
    f_before = max(x for x in falls if x < t_s)
    assert rises[bl.KERN_EDGE0] - f_before == pytest.approx(bl.T_REF / 2 + 300e-12, abs=1e-13)
    assert min(x for x in falls if x > t_s) == pytest.approx(t_s + 2.5e-9 + 300e-12)
    ck = bl.clock_edges(1.8, 30e-9, 300e-12, 2)
    cr = [t for t, lv in ck if lv > 0]
    assert cr[1] == pytest.approx(bl.PUMP_CLK_T0 + bl.T_REF) and cr[2] == pytest.approx(bl.PUMP_CLK_T0 + 2 * bl.T_REF + 300e-12)
    assert bl.pwl_edges([(1e-9, 1.8)], 0.0, 100e-12) == "pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.8)"
    with pytest.raises(bl.BenchError):
        bl.pwl_edges([(1e-9, 1.8), (0.5e-9, 0.0)], 0.0, 100e-12)


# ---- the static decks' pump reference: the line's bias chain alone (odtap.blocks.vcdl_dc_cut)
VCDL_TOY = """* a toy netlist in the extracted line's naming
.subckt odtap_bias VDD VSS
X0 VDD VSS sky130_fd_pr__res_high_po_1p41 l=1
.ends odtap_bias
.subckt odtap_vcdl VDD VSS VCTRL B0 B1 REF P0 P1 P2 P3 P4 P5 P6 P7 P8 IREF
X1 net_1_2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=17.18
X2 x6_npb vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 w=16 l=0.5
X3 x0_xa REF x0_nna VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 IREF nk VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=1
X5 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X6 vbn VCTRL ns VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X7 ns nk net_1_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X8 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X9 pd x9_yb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X10 bf af VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
X11 vbp gf6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
C0 vbn VSS 2e-12
C1 vbp x6_npb 1e-15
C2 P0 B1 1e-16
.ends odtap_vcdl
"""


def test_vcdl_cut_keeps_the_bias_chain_and_drops_what_touches_a_cell():
    sub, info = bl.vcdl_dc_cut(VCDL_TOY)
    print(sub)
    names = [ln.split()[0] for ln in sub.splitlines() if ln and ln[0] in "XC"]
    assert names == ["X1", "X4", "X5", "X6", "X7", "X8", "X10", "X11", "C0"]
    assert info == dict(cut_devices=8, cut_capacitors=1, line_elements=14)
    assert ".subckt odtap_vcdl_dccut VDD VSS VCTRL B0 B1 REF P0 P1 P2 P3 P4 P5 P6 P7 P8 IREF\n" in sub
    assert "X4 IREF nk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in sub      # continuation joined
    assert sub.rstrip().endswith(".ends odtap_vcdl_dccut")


@pytest.mark.parametrize("change", [
    ("odtap_vcdl", "odtap_vcdx"),                                    # no odtap_vcdl
    ("X6 vbn VCTRL ns VSS sky130_fd_pr__nfet_01v8 w=2 l=1\nX7 ns nk net_1_2 VSS sky130_fd_pr__nfet_01v8 "
     "w=2 l=1\n", ""),                                               # no element on ns (nor VCTRL)
    ("X6 vbn VCTRL ns VSS", "X6 vbn x1_a ns VSS"),                   # VCTRL only in the cells
    ("X5 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1", "X5 vbp vbp VDD VDD w=2 l=1"),  # no model
    ("X9 pd x9_yb VSS VSS", "X9 pd foo VSS VSS"),                   # a net of neither kind
    ("X10 bf af VSS VSS", "X10 bf x1_a VSS VSS"),                   # the floor's af only in the cells
    ("R", None),                                                     # nothing cut
])
def test_vcdl_cut_refuses_a_netlist_that_does_not_look_as_expected(change):
    a, b = change
    if b is None:
        text = "\n".join(ln for ln in VCDL_TOY.splitlines()
                         if not ln.startswith(("X2", "X3", "X9", "C1", "C2")))
    else:
        assert a in VCDL_TOY
        text = VCDL_TOY.replace(a, b)
    with pytest.raises(bl.BenchError) as exc:
        bl.vcdl_dc_cut(text)
    print(exc.value)


def test_static_decks_take_the_cut_and_the_check_decks_both(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(VCDL_TOY)
    e = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(net), "vdd": 1.8}
    text, _ = bl.pump_static_deck(e, 1, (3,))
    xls = [ln for ln in text.splitlines() if ln.startswith("XLS ")]
    assert len(xls) == 1 and xls[0].split()[-1] == "odtap_vcdl_dccut"
    assert ".subckt odtap_vcdl_dccut" in text
    chk = bl.pump_cut_check_decks(e)
    full = [ln for ln in chk["cutchk_full"][0].splitlines() if ln.startswith("XLS ")]
    assert full[0].split()[-1] == "odtap_vcdl" and ".subckt odtap_vcdl_dccut" not in chk["cutchk_full"][0]
    assert ".subckt odtap_vcdl_dccut" in chk["cutchk_cut"][0]
    for name, (d, outs) in chk.items():
        assert outs == ["chk.txt"] and "dc VCS 0.8500 0.8500" in d and "alter VAUP dc = 0" in d
    # the dynamic deck keeps the whole line
    assert "odtap_vcdl_dccut" not in bl.pump_dyn_deck(e)[0]


def _chk(tmp_path, full, cut):
    folders = {}
    for name, i in (("cutchk_full", full), ("cutchk_cut", cut)):
        f = tmp_path / name
        f.mkdir(exist_ok=True)
        (f / "chk.txt").write_text(f" v-sweep ip\n 8.5e-01 {i:.10e}\n")
        folders[name] = f
    return folders


def test_cut_check_fails_on_a_difference_above_its_tolerance(tmp_path):
    got = bl.pump_cut_check(_chk(tmp_path, 2.0e-5, 2.0e-5 * (1 + 3e-7)))
    assert got["cut_check_rel"] == pytest.approx(3e-7, rel=1e-3)
    with pytest.raises(bl.BenchError):
        bl.pump_cut_check(_chk(tmp_path, 2.0e-5, 2.0e-5 * (1 + 3e-6)))
    with pytest.raises(bl.BenchError):
        bl.pump_cut_check(_chk(tmp_path, 2.0e-5, -2.0e-5))


# ---- run_decks: the longest first, a further deck only while the machine has a free core
FAKE_NGSPICE = """#!/bin/sh
echo "start $(basename "$PWD") $(date +%s.%N)" >> "$FAKE_LOG"
sleep 0.6
cat run.sp > out.txt
echo "end $(basename "$PWD") $(date +%s.%N)" >> "$FAKE_LOG"
"""


def _fake_runs(tmp_path, monkeypatch, jobs, busy, cost=None):
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    (bindir / "ngspice").write_text(FAKE_NGSPICE)
    (bindir / "ngspice").chmod(0o755)
    log = tmp_path / f"log_{jobs}_{busy()}.txt"
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", str(log))
    run = tmp_path / f"run_{jobs}_{busy()}"
    run.mkdir()
    e = {"dir": run, "jobs": jobs}
    decks = {f"d{i}": f"deck {i}\n" for i in range(4)}
    folders = bl.run_decks(e, decks, {n: ["out.txt"] for n in decks}, cost=cost, busy=busy, cores=8)
    events = [ln.split() for ln in log.read_text().splitlines()]
    starts = [n for k, n, _ in events if k == "start"]
    # the most decks running at once
    depth, most = 0, 0
    for k, _, _ in sorted(events, key=lambda x: float(x[2])):
        depth += 1 if k == "start" else -1
        most = max(most, depth)
    outs = {n: (folders[n] / "out.txt").read_text() for n in decks}
    return starts, most, outs, e


def test_run_decks_start_the_longest_first(tmp_path, monkeypatch):
    starts, most, outs, e = _fake_runs(tmp_path, monkeypatch, 1, lambda: 0,
                                       cost=dict(d0=5, d1=50, d2=20, d3=50))
    print("start order:", starts)
    assert starts == ["d1", "d3", "d2", "d0"] and most == 1
    assert set(e["deck_seconds"]) == {"d0", "d1", "d2", "d3"}


def test_run_decks_wait_for_a_free_core_and_give_the_same_results(tmp_path, monkeypatch):
    _, most_free, outs_free, _ = _fake_runs(tmp_path, monkeypatch, 3, lambda: 0)
    _, most_full, outs_full, _ = _fake_runs(tmp_path, monkeypatch, 3, lambda: 8)
    print("most at once on a free machine:", most_free, "on a full one:", most_full)
    assert most_free == 3            # up to MODEL_BENCH_JOBS on a free machine
    assert most_full == 1            # a full machine: one deck at a time, never none
    assert outs_free == outs_full


def test_ngspice_count_reads_proc():
    n = bl.ngspice_running()
    assert isinstance(n, int) and n >= 0
    assert bl.machine_cores() >= 1


def test_bandwidths_keep_to_the_held_window():
    """The rows' set is the lock points inside the held window [lo_fall, hi_fall] (VCTRL comes
    down from VRST's level): with the window's top at 0.95 V the points above it leave
    bandwidths for outside_points, with the same count in all; a point between hi_fall and
    hi_rise is outside; a record without thresholds fails."""
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    kdl, i0, c = 3e-9, 40e-6, 1.6e-12
    delay = {b: T * (1 + 0.3 * b) - kdl * (vg - 0.85) for b in md.BANDS}
    cur = {(cc, k): np.full(vg.size, i0) for cc in (0, 1) for k in md.CODES}
    kw = dict(corner="test", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur),
              t_rst=150e-12, c_loop=c, v_reset=1.8)
    wide = md.Blocks(**kw, vwin=VW)
    narrow = md.Blocks(**kw, vwin=dict(lo_fall=0.60, lo_rise=0.61, hi_fall=0.95, hi_rise=0.96))
    trims = {k: 4 for k in md.BANDS}
    bw_w, bw_n = mb.bandwidths(wide, trims), mb.bandwidths(narrow, trims)
    out_n = mb.outside_points(narrow, trims)
    assert narrow.held_window() == (0.60, 0.95)
    for b in md.BANDS:
        assert all(0.60 <= v <= 0.95 for _, v, _ in bw_n[b])
        assert all(v < 0.60 or v > 0.95 for _, v, _ in out_n[b])
        assert len(bw_n[b]) + len(out_n[b]) >= len(bw_w[b])
    assert sum(len(bw_n[b]) for b in md.BANDS) < sum(len(bw_w[b]) for b in md.BANDS)
    with pytest.raises(bl.BenchError, match="no window detector thresholds"):
        mb.bandwidths(md.Blocks(**kw), trims)


def _ramp_table(path: Path, lo_fall=0.546, lo_rise=0.556, hi_fall=1.141, hi_rise=1.151, chatter=False):
    """A ramp.txt as the vwin deck writes it: VCTRL 0.30 -> 1.50 -> 0.30 V slowly (0.5 mV/us),
    LO and HI switching at the given thresholds (with an extra LO pulse on the way up when
    chatter is set)."""
    t = np.arange(0, 4800e-6, 1e-6)
    half = t.size // 2
    v = np.concatenate([np.linspace(0.30, 1.50, half), np.linspace(1.50, 0.30, t.size - half)])
    up = np.arange(t.size) < half
    lo = np.where(up, v < lo_rise, v < lo_fall) * 1.8
    hi = np.where(up, v > hi_rise, v > hi_fall) * 1.8
    if chatter:
        k = int(np.argmin(np.abs(v[:half] - 0.80)))
        lo[k:k + 3] = 1.8
    rows = ["time v(vcw) v(lo) v(hi)"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, v, lo, hi)]
    path.write_text("\n".join(rows) + "\n")


def test_vwin_thresholds_from_the_ramp_table(tmp_path):
    """The model bench's window thresholds, by the vwin bench's definition: known thresholds come
    back; chatter, a table without the detector's edges, or negative hysteresis fail."""
    f = tmp_path / "ramp.txt"
    _ramp_table(f)
    th = bl.vwin_thresholds(f, 1.8)
    for k, want in dict(lo_fall=0.546, lo_rise=0.556, hi_fall=1.141, hi_rise=1.151).items():
        assert th[k] == pytest.approx(want, abs=1e-3)
    _ramp_table(f, chatter=True)
    with pytest.raises(bl.BenchError, match="chatter"):
        bl.vwin_thresholds(f, 1.8)
    _ramp_table(f, lo_fall=0.556, lo_rise=0.546)           # LO's thresholds swapped
    with pytest.raises(bl.BenchError):
        bl.vwin_thresholds(f, 1.8)
    with pytest.raises(bl.BenchError):
        bl.vwin_thresholds(tmp_path / "none.txt", 1.8)


def test_vwin_deck_is_the_vwin_bench_netlist_with_its_ramp_alone():
    e = dict(SIGNOFF_HEADER="/h.spice", SIGNOFF_NETLIST="/n.spice")
    text, outs = bl.vwin_deck(e)
    assert outs == ["ramp.txt"]
    assert "XW vddw 0 vcp ib lo hi odtap_vwin" in text and "tran 1u 1435u 0 1u" in text
    assert "alterparam" not in text and text.count("tran ") == 1
    assert ".include /h.spice" in text and ".include /n.spice" in text


def test_model_cases_generator_refuses_a_record_without_window_thresholds(tmp_path):
    for c in mmc.CORNERS:
        doc = case_doc(c)
        if c == "tt":
            doc["vwin"] = None
        f = tmp_path / c / "spec" / "model" / c / "blocks.json"
        f.parent.mkdir(parents=True)
        f.write_text(json.dumps(doc))
    before = case_texts()
    assert mmc.main(["make_model_cases.py", str(tmp_path)]) == 1
    assert before == case_texts()
