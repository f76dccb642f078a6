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


# ---- pulses lost by the line (odtap.blocks.follow with losses, tag_losses, loss_report)
def _train(n_nodes=5, hop=600e-12, edges=8):
    launch = np.arange(edges) * 5e-9
    return [launch + k * hop for k in range(n_nodes)]


def test_follow_records_a_swallowed_pulse_and_ends_its_path():
    nodes = _train()
    nodes[3] = np.delete(nodes[3], 4)             # the edge launched at 20 ns never reaches node 3
    losses = []
    paths = bl.follow(nodes, t_stop=45e-9, losses=losses)
    assert len(losses) == 1
    x = losses[0]
    assert x.node == 3 and x.t_launch == pytest.approx(20e-9)
    assert x.t_last == pytest.approx(20e-9 + 2 * 600e-12)          # its crossing at node 2
    assert x.hop == pytest.approx(5e-9 + 600e-12)                  # node 3's next edge, a period on
    lost = [p for p in paths if p[0] == pytest.approx(20e-9)][0]
    assert lost.size == 3                                          # nodes 0..2 only
    assert sum(p.size == 5 for p in paths) == 6                    # the others cross (first skipped)


def test_follow_tells_the_runs_end_from_a_pulse_that_dies():
    nodes = _train()
    # from 25 ns on no edge reaches node 4: the line goes dead there, the run goes on to 45 ns
    nodes[4] = nodes[4][nodes[4] < 25e-9]
    losses = []
    bl.follow(nodes, t_stop=45e-9, losses=losses)
    assert [x.node for x in losses] == [4, 4, 4]
    assert losses[0].hop is None
    # the same edges with the run ending right after the last crossing at node 3: no loss
    losses = []
    bl.follow([n[n < 26e-9] for n in nodes[:4]] + [nodes[4]], t_stop=26e-9, losses=losses)
    assert losses == []
    # without a list a loss raises, as before
    with pytest.raises(bl.LostPulse, match="lost"):
        bl.follow(nodes, t_stop=45e-9)


def test_loss_tags_and_report_name_band_vctrl_and_period():
    nodes = _train()
    nodes[3] = np.delete(nodes[3], [4, 6])
    losses = []
    bl.follow(nodes, t_stop=45e-9, losses=losses)
    te = np.linspace(0, 50e-9, 501)
    ve = 1.30 - 0.015e9 * te                                    # 15 mV/ns from 1.30 V
    tagged = bl.tag_losses(losses[::-1], te, ve)                # given out of order: sorted by time
    assert [x.t_launch for x in tagged] == pytest.approx([20e-9, 30e-9])
    assert tagged[0].vctrl == pytest.approx(1.30 - 0.015e9 * (20e-9 + 1.2e-9))
    msg = bl.loss_report(tagged, 3, 5e-9)
    assert "band 3 (B1:B0 = 11)" in msg and "5.00 ns" in msg and "200 MHz" in msg
    assert f"{tagged[0].vctrl:.3f} V" in msg and "cell 2 (P1 -> P2)" in msg
    assert "band 1 (B1:B0 = 01)" in bl.loss_report(tagged, 1, 5e-9)


def _band_run(path, vdd=1.8, lose_after=None, t_stop=90e-9):
    """A line band's waveform file as line.sp writes it: VCTRL ramped from 1.30 V at 15 mV/ns
    from 8 ns, VBP and VBN following it without lag, REF at 200 MHz and every hop's delay
    d(V) = 200 ps + 500 ps (1.3 - V) at the VCTRL of its middle; with lose_after, every pulse
    dies in cell 3 once VCTRL is under that level."""
    t = np.arange(0, t_stop, 10e-12)
    vc = np.interp(t, [0, 8e-9, 80e-9, t_stop], [1.30, 1.30, 0.22, 0.22])
    vbp = vdd - 0.4 - 0.3 * vc
    vbn = 0.2 + 0.4 * vc
    hop = lambda tm: 200e-12 + 500e-12 * (1.3 - np.interp(tm, t, vc))
    waves = {n: np.zeros(t.size) for n in lp.NODES}
    for k in range(18):                                          # REF rises at 3 + 5k ns, 2.5 ns high
        tr = 3e-9 + 5e-9 * k
        a = tr
        for j, n in enumerate(lp.NODES):
            if j > 0:
                a = a + hop(a)
                if lose_after is not None and j == 4 and np.interp(a, t, vc) < lose_after:
                    break
            waves[n][(t >= a) & (t < a + 2.5e-9)] = vdd
    cols = {"time": t, "v(vddl)": np.full(t.size, vdd), "v(vc)": vc,
            **{f"v({n})": waves[n] for n in lp.NODES},
            "v(xdut.vbp)": vbp, "v(xdut.vbn)": vbn, "i(vddl)": np.full(t.size, -1e-4)}
    names = list(cols)
    rows = "\n".join(" ".join(f"{cols[c][i]:.9e}" for c in names) for i in range(0, t.size))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    vdc = np.round(np.arange(0.25, 1.355, 0.01), 4)
    return dict(vc=vdc, vbp=vdd - 0.4 - 0.3 * vdc, vbn=0.2 + 0.4 * vdc)


def test_band_figures_fails_on_a_pulse_lost_inside_the_window(tmp_path):
    dc = _band_run(tmp_path / "b.txt", lose_after=0.62)
    with pytest.raises(MeasureError) as exc:
        lp.band_figures(tmp_path / "b.txt", dc, 3)
    msg = str(exc.value)
    assert "band 3 (B1:B0 = 11)" in msg and "5.00 ns" in msg and "cell 3" in msg
    v = float(msg.split("VCTRL ")[1].split(" V")[0])
    assert 0.50 <= v <= 0.64                                     # where the pulses start to die


def test_band_figures_reads_a_line_that_loses_pulses_only_below_the_window(tmp_path):
    dc = _band_run(tmp_path / "b.txt", lose_after=0.40)
    bd = lp.band_figures(tmp_path / "b.txt", dc, 0)
    assert bd["losses"] and all(x.vctrl < lp.VCTRL_LO for x in bd["losses"])
    # the hop model's D = 8 (200 ps + 500 ps (1.3 - V)) at both ends of the window
    assert bd["D"][0] == pytest.approx(8 * (200e-12 + 500e-12 * 0.8), rel=0.02)
    assert bd["D"][-1] == pytest.approx(8 * (200e-12 + 500e-12 * 0.1), rel=0.02)


# ---- the held window, the operating band and the loop capacitor probe
def test_held_window_is_bounded_by_the_pumps_window():
    th = dict(vlo_fall_v=0.5615, vlo_rise_v=0.5718, vhi_fall_v=1.1404, vhi_rise_v=1.1507)
    assert lp.held_window(th) == pytest.approx((0.5615, 1.1404))
    wide = dict(th, vlo_fall_v=0.45, vhi_fall_v=1.25)             # the pump's window bounds it
    assert lp.held_window(wide) == pytest.approx((0.50, 1.20))
    with pytest.raises(MeasureError):
        lp.held_window(dict(th, vlo_fall_v=1.15))                 # LO's falls over HI's: empty
    with pytest.raises(MeasureError):
        lp.held_window(dict(th, vhi_fall_v=float("nan")))


def test_window_grid_holds_both_ends():
    g = lp.window_grid(0.5615, 1.1404)
    assert g[0] == pytest.approx(0.5615) and g[-1] == pytest.approx(1.1404)
    assert np.all(np.diff(g) > 0) and np.max(np.diff(g)) <= 0.005 + 1e-9
    with pytest.raises(MeasureError):
        lp.window_grid(0.45, 1.1)


def test_held_window_counts_only_its_delays():
    # D falls linearly from 8 ns at 0.50 V to 4 ns at 1.20 V: over 0.60..1.10 V it spans
    # 4 / D from 4 / 7.4286 to 4 / 4.5714 GHz
    g = lp.window_grid(0.60, 1.10)
    d = 8e-9 - (g - 0.5) / 0.7 * 4e-9
    fmin, fmax = lp.span_figures([dict(Dh=d)], "Dh")
    assert fmin[0] == pytest.approx(4 / (8e-9 - 0.1 / 0.7 * 4e-9) / 1e6)
    assert fmax[0] == pytest.approx(4 / (8e-9 - 0.6 / 0.7 * 4e-9) / 1e6)
    v, kind = lp.lock_point(d, g)
    assert kind == "5ns" and v == pytest.approx(0.5 + 0.7 * 3 / 4, abs=1e-4)
    # 5 ns at 1.025 V lies inside this window, not inside 0.60..1.00 V
    g2 = lp.window_grid(0.60, 1.00)
    assert lp.lock_point(8e-9 - (g2 - 0.5) / 0.7 * 4e-9, g2)[1] == "nearest800"


def test_operating_band_takes_the_lock_nearest_the_held_windows_middle_in_either_order():
    # the 200 MHz lock VCTRL of each band (None: not reached), held window 0.56..1.14 V (middle 0.85)
    locks = {0: 0.643, 1: 0.815, 2: 0.993, 3: None}
    assert lp.operating_band(locks, 0.56, 1.14) == 1
    assert lp.operating_band(dict(reversed(list(locks.items()))), 0.56, 1.14) == 1
    assert lp.operating_band({0: 0.78, 1: 1.17, 2: None, 3: None}, 0.56, 1.14) == 0   # 1.17 outside
    assert lp.operating_band({0: 0.60, 1: 0.70, 2: 0.76, 3: 0.86}, 0.56, 1.14) == 3
    with pytest.raises(MeasureError):
        lp.operating_band({0: 1.17, 1: None}, 0.56, 1.14)


def test_loop_capacitance_from_a_known_charge_in_either_direction():
    t = np.concatenate(([0.0], np.sort(np.random.default_rng(1).uniform(1e-6, 1.2e-3, 400)), [1.235e-3]))
    v = np.interp(t, [0, 10e-6, 1210e-6, 1235e-6], [0.5, 0.5, 1.2, 1.2])
    c = 1.62e-12
    i = -c * np.interp(t, [0, 10e-6, 10e-6 + 1e-12, 1210e-6, 1210e-6 + 1e-12, 1235e-6],
                       [0, 0, 0.7 / 1.2e-3, 0.7 / 1.2e-3, 0, 0])
    assert lp.loop_capacitance(t, v, i) == pytest.approx(c, rel=1e-3)
    # twice the current is twice the capacitance; the sign of the source's current matters
    assert lp.loop_capacitance(t, v, 2 * i) == pytest.approx(2 * c, rel=1e-3)
    with pytest.raises(MeasureError):
        lp.loop_capacitance(t, v, -i)                           # negative: a swapped sign
    with pytest.raises(MeasureError):
        lp.loop_capacitance(t, v[::-1], i)                      # a ramp down: no span
    with pytest.raises(MeasureError):
        lp.loop_capacitance(t[:-5], v, i)                       # truncated
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        lp.loop_capacitance(t, v, bad)                          # garbled


def test_vwin_ramp_thresholds_are_the_vwin_benchs(tmp_path):
    # a slow up-and-down ramp: LO falls at 0.572 V on the way up and rises at 0.562 V on the way
    # down, HI rises at 1.151 V and falls at 1.140 V; read through the vwin bench's function
    t = np.linspace(0, 1235e-6, 12351)
    knots_t = [0, 5e-6, 15e-6, 355e-6, 377e-6, 697e-6, 711e-6, 721e-6, 735e-6, 1055e-6, 1077e-6, 1417e-6, 1427e-6, 1435e-6]
    knots_v = [0.30, 0.30, 0.45, 0.62, 1.06, 1.22, 1.50, 1.50, 1.22, 1.06, 0.62, 0.45, 0.30, 0.30]
    vc = np.interp(t, knots_t, knots_v)
    up = t < 716e-6
    lo = np.where(up, vc < 0.572, vc < 0.562) * 1.8
    hi = np.where(up, vc > 1.151, vc > 1.140) * 1.8
    th, vdd = lp.vwin_post.ramp_thresholds({"time": t, "v(vcw)": vc, "v(lo)": lo, "v(hi)": hi})
    assert vdd == pytest.approx(1.8)
    assert th["vlo_fall_v"] == pytest.approx(0.562, abs=1e-4)
    assert th["vhi_fall_v"] == pytest.approx(1.140, abs=1e-4)
    assert lp.held_window(th) == pytest.approx((0.562, 1.140), abs=1e-4)
    with pytest.raises(MeasureError):                            # LO and HI swapped
        lp.vwin_post.ramp_thresholds({"time": t, "v(vcw)": vc, "v(lo)": hi, "v(hi)": lo})


def _model_folders(tmp_path, lose_after):
    """The model bench's four line deck folders, each band's waveform from _band_run (band 3's
    pulses dying under lose_after), band 0's with the DC sweep as the deck writes it."""
    folders = {}
    for b in range(4):
        f = tmp_path / f"line_b{b}"
        f.mkdir()
        dc = _band_run(f / f"line_b{b}.txt", lose_after=lose_after if b == 3 else None)
        folders[f"line_b{b}"] = f
    rows = "\n".join(f" {a:.10e}  {p:.10e}  {n:.10e}" for a, p, n in zip(dc["vc"], dc["vbp"], dc["vbn"]))
    (folders["line_b0"] / "line_dc.txt").write_text(" v-sweep  v(xdut.vbp)  v(xdut.vbn)\n" + rows + "\n")
    return folders


def test_model_line_tables_fail_on_a_pulse_lost_inside_the_window(tmp_path):
    folders = _model_folders(tmp_path, 0.62)
    with pytest.raises(bl.BenchError) as exc:
        bl.line_tables(folders, 1.8)
    assert "band 3 (B1:B0 = 11)" in str(exc.value) and "5.00 ns" in str(exc.value)


def test_model_line_tables_read_a_line_that_loses_pulses_below_the_window(tmp_path):
    folders = _model_folders(tmp_path, 0.40)
    grid, tables, info = bl.line_tables(folders, 1.8)
    assert grid[0] <= 0.50 and grid[-1] >= 1.20
    assert info["b3_lost_below_window"] > 0 and info["b0_lost_below_window"] == 0
    k = int(np.argmin(np.abs(grid - 0.85)))
    assert tables[3][k] == pytest.approx(8 * (200e-12 + 500e-12 * (1.3 - grid[k])), rel=0.02)


def _static_run(path, hop=600e-12, vctrl=0.50, lose_from=None, vdd=1.8, t_stop=50e-9):
    """A static run's file as line.sp writes it: VCTRL held, every hop `hop` long; with
    lose_from, the pulses launched from that time on die in cell 2."""
    t = np.arange(0, t_stop, 10e-12)
    waves = {n: np.zeros(t.size) for n in lp.NODES}
    for k in range(10):
        a = 3e-9 + 5e-9 * k
        for j, n in enumerate(lp.NODES):
            if j > 0:
                a = a + hop
                if lose_from is not None and j == 3 and 3e-9 + 5e-9 * k >= lose_from:
                    break
            waves[n][(t >= a) & (t < a + 2.5e-9)] = vdd
    cols = {"time": t, "v(vddl)": np.full(t.size, vdd), "v(vc)": np.full(t.size, vctrl),
            **{f"v({n})": waves[n] for n in lp.NODES},
            "v(xdut.vbp)": np.full(t.size, vdd - 0.4 - 0.3 * vctrl),
            "v(xdut.vbn)": np.full(t.size, 0.2 + 0.4 * vctrl), "i(vddl)": np.full(t.size, -1e-4)}
    names = list(cols)
    rows = "\n".join(" ".join(f"{cols[c][i]:.9e}" for c in names) for i in range(t.size))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_static_check_against_the_ramp_known_answer_and_failures(tmp_path):
    dc = _band_run(tmp_path / "ramp.txt")
    curves = lp.band_figures(tmp_path / "ramp.txt", dc, 3)["cr"]
    # the hop model at 0.50 V: 200 ps + 500 ps * 0.8 = 600 ps a hop, D = 4.8 ns
    _static_run(tmp_path / "st.txt", hop=600e-12)
    st = lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    assert st["d"] == pytest.approx(4.8e-9, abs=1e-13)
    assert st["v"] == pytest.approx(0.50, abs=1e-3)
    assert abs(st["dev"]) < 0.01 and st["edges"] >= 3
    # 10 % longer hops than the ramp's: off by more than 3 %, either way
    _static_run(tmp_path / "st.txt", hop=660e-12)
    with pytest.raises(MeasureError, match=r"\(\+(9|10|11)\.\d+ %, more than 3 %"):
        lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    _static_run(tmp_path / "st.txt", hop=540e-12)
    with pytest.raises(MeasureError, match=r"\(-(9|10|11)\.\d+ %, more than 3 %"):
        lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    # a pulse lost at the window's bottom names band 3 and the period
    _static_run(tmp_path / "st.txt", hop=600e-12, lose_from=20e-9)
    with pytest.raises(MeasureError, match=r"band 3 \(B1:B0 = 11\).*5\.00 ns"):
        lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    # every pulse lost: too few edges across, and still named as losses
    _static_run(tmp_path / "st.txt", hop=600e-12, lose_from=0.0)
    with pytest.raises(MeasureError, match="lost a pulse"):
        lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    # held at another VCTRL, or a truncated file, fails
    _static_run(tmp_path / "st.txt", vctrl=0.55)
    with pytest.raises(MeasureError, match="not 0.50 V"):
        lp.static_check(tmp_path / "st.txt", dc, 3, curves)
    text = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text(text[0] + "\n" + text[1] + "\n")
    with pytest.raises(MeasureError):
        lp.static_check(tmp_path / "cut.txt", dc, 3, curves)


def test_a_line_that_stops_passing_pulses_just_under_the_window_is_named():
    # pulses die in cell 3 once VCTRL is under 0.499 V: every loss is tagged under the window's
    # bottom, but the last pulse through cell 3 passed above it, so the hop is not read down to
    # 0.50 V: the line's fault, named with that VCTRL
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        path = Path(d) / "b.txt"
        dc = _band_run(path, lose_after=0.499)
        with pytest.raises(MeasureError) as exc:
            lp.band_figures(path, dc, 2)
    msg = str(exc.value)
    assert "band 2 (B1:B0 = 10) lost its pulses near the window's bottom" in msg
    assert "5.00 ns" in msg and "cell 3" in msg
    v = float(msg.split("saw VCTRL ")[1].split(" V")[0])
    assert 0.50 < v < 0.60


def test_unread_bottom_report_needs_losses_and_a_short_hop():
    err = bl.HopSpanError(3, 0.511, 1.61)
    x = bl.LostPulse(80e-9, 90e-9, 4, None)
    x.vctrl = 0.41
    assert bl.unread_bottom_report(err, [], 3, 5e-9) is None             # no loss: the bench's fault
    assert bl.unread_bottom_report(bl.HopSpanError(3, 0.49, 1.1), [x], 3, 5e-9) is None   # the top
    msg = bl.unread_bottom_report(err, [x], 3, 5e-9)
    assert "band 3 (B1:B0 = 11)" in msg and "0.511 V" in msg and "cell 3" in msg and "5.00 ns" in msg


def test_cloop_area_is_read_from_the_schematic(tmp_path):
    from odtap.blocks import BenchError
    assert lp.cloop_area_um2() == pytest.approx(2 * 22.35 * 22.35)
    toy = tmp_path / "c.spice"
    toy.write_text(".subckt odtap_cloop TOP VSS\nXC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=3\n.ends\n")
    assert lp.cloop_area_um2(toy) == pytest.approx(150.0)
    toy.write_text(".subckt odtap_cloop TOP VSS\nC1 TOP VSS 1p\n.ends\n")
    with pytest.raises(BenchError):
        lp.cloop_area_um2(toy)
