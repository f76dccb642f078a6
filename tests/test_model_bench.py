"""Tests of the model bench's parsers and figures (benches/model_bench.py): the pump deck's
sections, the pump sweep's points, the pump tables from wrdata files, the capacitor's size from a
netlist, the loop deck's parameters, the loop's edge pairing by reference cycle, and the bandwidth
over a band's lock points. Inputs are synthetic with known answers, or the cases in tests/cases."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from odtap import measure as ms
from odtap import model as md
from test_presets import VDD, ternary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

T = 5e-9


def test_pump_sections_of_the_project_deck():
    sec = mb._sections(ROOT / "benches" / "pump.sp")
    assert "VCS vcs" in sec["static"] and "VCS vcs" not in sec["dynamic"]
    assert "XPFD1" in sec["dynamic"] and "XPFD1" not in sec["static"]
    assert "VSUP vdd" in sec["common"]


def test_pump_sections_refuse_a_deck_without_markers(tmp_path):
    p = CASES / "model_pump_no_markers.sp"
    with pytest.raises(mb.BenchError):
        mb._sections(p)
    # markers in the wrong order
    q = tmp_path / "swapped.sp"
    q.write_text("title\n* ---- dynamic copy\nV1 a 0 1\n* ---- static instance\nV2 b 0 1\n.control\n.endc\n")
    with pytest.raises(mb.BenchError):
        mb._sections(q)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_sweep_ends_at_vdd(vdd):
    v0, v1, dv = mb.pump_sweep_points(vdd)
    n = round((v1 - v0) / dv)
    assert v0 == mb.PUMP_V0 and v1 == vdd
    assert dv <= mb.PUMP_DV + 1e-12 and v0 + n * dv == pytest.approx(vdd)


def _write_sweep(path: Path, v: np.ndarray, i: np.ndarray) -> None:
    rows = "\n".join(f" {a:.10e}  {b:.10e}" for a, b in zip(v, i))
    path.write_text(" v-sweep  ip\n" + rows + "\n")


def _pulses(t, starts, width, vdd=1.8):
    x = np.zeros_like(t)
    for s in starts:
        x[(t >= s) & (t < s + width)] = vdd
    return x


def test_pump_tables_signs_codes_and_reset_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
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
    iup, idn, t_rst = mb.pump_tables(folders, grid)
    j = int(np.argmin(abs(grid - 0.85)))
    assert iup[(1, 4)][j] == pytest.approx(50e-6 * (1 + 0.0085), rel=1e-9)
    assert idn[(0, 7)][j] == pytest.approx(80e-6, rel=1e-9)
    assert idn[(1, 7)][j] == pytest.approx(80e-6 * 1.02, rel=1e-9)
    assert iup[(0, 0)][0] == pytest.approx(iup[(0, 0)][10])      # held below the sweep's start
    assert t_rst == pytest.approx(215e-12, abs=3e-12)


def test_pump_tables_fail_on_a_truncated_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    f = tmp_path / "pump_c1"
    f.mkdir()
    (f / "st_c1_b000_up.txt").write_text((CASES / "model_pump_sweep_truncated.txt").read_text())
    with pytest.raises((mb.BenchError, ms.MeasureError)):
        mb.pump_tables({"pump_c1": f, "pump_c0": f, "pump_dyn": f}, np.arange(0.2, 1.8, 0.01))


def test_cap_size_from_a_netlist(tmp_path):
    assert mb.netlist_cap_size(CASES / "model_cloop_netlist.spice") == (20.0, 20.0, 2.0)
    p = tmp_path / "n.spice"
    p.write_text(".subckt odtap_cloop TOP VSS\nR1 TOP VSS 1k\n.ends odtap_cloop\n")
    with pytest.raises(mb.BenchError):
        mb.netlist_cap_size(p)
    p.write_text(".subckt odtap_pfd A B\n.ends odtap_pfd\n")
    with pytest.raises(mb.BenchError):
        mb.netlist_cap_size(p)


def test_loop_deck_sets_its_parameters_and_step_zero_is_the_bench(tmp_path):
    e = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice")}
    text, params = mb.loop_deck(e, dict(ncyc=90, vinit=0.7123, step_ps=300, step_cycle=45))
    # the bench's own count: a number, or a brace expression on vdd (one count a corner)
    ncyc = params["ncyc"]
    counts = [ncyc] if isinstance(ncyc, float) else [ternary(ncyc[1:-1], v) for v in VDD.values()]
    print("loop.sp's cycle counts:", counts)
    assert params["step_ps"] == 0 and all(params["step_cycle"] > n for n in counts)
    assert ".param ncyc = 90\n" in text and ".param vinit = 0.7123\n" in text
    assert ".param step_ps = 300\n" in text and ".param step_cycle = 45\n" in text
    assert ".subckt odtap_core" in text and ".include circuits/odtap_core.spice" not in text
    assert text.count("\n.end\n") == 1
    assert "\ntran 6.25p $&tstop 0 12.5p\n" in text


def test_cycle_errors_pair_by_reference_cycle():
    k = np.arange(0, 40)
    p0 = mb.T_REF0 + k * T + 0.3e-9
    p0[20:] += 0.3e-9                          # a 300 ps reference step from cycle 20 on
    e_true = np.where(k == 20, -0.3e-9, 2e-12)
    p8 = (p0 + e_true)[1:]                     # no P8 edge before the first comparison
    k_of, ref_k = mb.cycle_errors(p0, p8, T)
    assert np.array_equal(ref_k, k)
    assert k_of[20] == pytest.approx(-0.3e-9)
    assert k_of[19] == pytest.approx(2e-12) and k_of[21] == pytest.approx(2e-12)
    assert 0 not in k_of
    with pytest.raises((mb.BenchError, ms.MeasureError)):
        mb.cycle_errors(np.delete(p0, 10), p8, T)    # a lost P0 edge


def test_bandwidths_over_lock_points():
    vg = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
    kdl, i0, c = 3e-9, 40e-6, 1.6e-12
    delay = {b: T * (1 + 0.3 * b) - kdl * (vg - 0.85) for b in md.BANDS}
    cur = {(cc, k): np.full(vg.size, i0 * (k + 1) / 8) for cc in (0, 1) for k in md.CODES}
    b = md.Blocks(corner="test", vdd=1.8, vgrid=vg, delay=delay, iup=cur, idn=dict(cur),
                  t_rst=150e-12, c_loop=c, v_reset=1.8)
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
    name their generator, and the band that the logic locks at the corner (the line bench's
    LOCK_BAND, the loop bench's preset) locks a 200 MHz reference inside the window."""
    p = CASES / f"blocks_{corner}.json"
    assert p.read_text().lstrip().startswith('{\n "generated_by": "tests/cases/make_model_cases.py')
    b = md.Blocks.from_json(p)
    assert b.corner == corner
    band = mb.line_post.LOCK_BAND[corner]
    v, spe = md.lock_point(b, band, T, 1, md.band_trims(CASES / "model_trim_table.sv")[band])
    assert md.VCTRL_LO <= v <= md.VCTRL_HI and abs(spe) < 30e-12
    assert any(mb.bandwidths(b, {k: 4 for k in md.BANDS}).values())
