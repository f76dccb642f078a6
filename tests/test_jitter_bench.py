"""benches/jitter_bench.py's readers on synthetic waveforms with known answers: a known delay, a
kick record with a known Gamma (and the same record with a sign-independent echo, which the reader
must refuse), the twin check, a truncated record, and an end-to-end estimate on made-up tables.

Comparisons in seconds are relative with no absolute floor (pytest.approx's default absolute
tolerance of 1e-12 would pass anything within a picosecond)."""
import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from odtap import jitter as jt
from odtap import presets

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter_bench.py")
jb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jb)

VDD = 1.8
STEP = 2e-12


def approx(x, rel=1e-6):
    return pytest.approx(x, rel=rel, abs=0)


def edge_wave(t, times, edge, width):
    """A node that crosses VDD/2 at each of `times` (linear ramps of `width`) on `edge` and goes
    back half a period later."""
    v = np.zeros_like(t)
    for tc in times:
        up = np.clip((t - tc) / width + 0.5, 0, 1)
        down = np.clip((t - tc - jb.T / 2) / width + 0.5, 0, 1)
        v += up - down
    v = np.clip(v, 0, 1)
    return VDD * (v if edge == "rise" else 1 - v)


def write(path: Path, t: np.ndarray, cols: dict) -> None:
    lines = ["time " + " ".join(f"v({k})" for k in cols)]
    for i in range(t.size):
        lines.append(f"{t[i]:.9e} " + " ".join(f"{cols[k][i]:.6f}" for k in cols))
    path.write_text("\n".join(lines) + "\n")


def line_record(path: Path, d_line: float, cycles: float, late: dict | None = None) -> None:
    """Taps P0..P8 as 100 ps ramps: launch n's P0 rises at T0 + nT + 0.3 ns, tap k k * d/8
    later; `late` adds a shift to launch n's taps from P4 on (a kick on cell 4)."""
    late = late or {}
    t = np.arange(0, jb.T0 + cycles * jb.T, 5e-12)
    n_all = range(int(cycles) + 2)
    cols = {}
    for k, name in enumerate(jb.TAPS):
        times = [jb.T0 + n * jb.T + 0.3e-9 + k * d_line / 8 + (late.get(n, 0.0) if k >= 4 else 0.0)
                 for n in n_all]
        cols[name] = edge_wave(t, times, "rise", 100e-12)
    write(path, t, cols)


def gamma_xa(tau):
    """The synthetic XA's Gamma (s/C): 6 ps per 0.5 fC at its peak, 50 ps before the crossing."""
    return 1.2e4 * np.exp(-((np.asarray(tau) + 50e-12) / 120e-12) ** 2)


XA_PHASE = 0.3e-9 + 1.9e-9 + 0.25e-9     # P0, then P3, then XA's crossing, after REF's rise
XA_RAMP = 400e-12                          # its 0-100 % ramp: R = 0.4 * 400 ps to the crossing


def kick_records(tmp: Path, echo: float = 0.0, ratio_2q: float = 1.0, twin_off: float = 0.0):
    """(kick, twin, info, plan) of a synthetic line, cell 4's P3 -> XA -> YA only, every launch
    from FIRST_KICK on kicked as the bench plans it. A kick moves XA's crossing (if it ends before
    it) and YA's by q * gamma_xa(tau) (ratio_2q times that for the 2q kick); `echo` moves the
    next launch by echo * |that shift| whatever its sign; twin_off moves the kicked run's P3 of
    launch 2 (before any kick)."""
    cycles = 26
    t = np.arange(0, jb.T0 + cycles * jb.T, STEP)
    ns = range(cycles + 1)
    p0 = [jb.T0 + n * jb.T + 0.3e-9 for n in ns]
    p3 = [x + 1.9e-9 for x in p0]
    xa = [x + 0.25e-9 for x in p3]
    ya = [x + 0.06e-9 for x in xa]
    twin_cols = {"p0": edge_wave(t, p0, "rise", 60e-12), "xcore.p3": edge_wave(t, p3, "rise", 60e-12),
                 "xcore.xline.x4_xa": edge_wave(t, xa, "fall", XA_RAMP),
                 "xcore.xline.x4_ya": edge_wave(t, ya, "rise", 60e-12)}
    twin = tmp / "twin.txt"
    write(twin, t, twin_cols)
    info = jb.kick_plan(jb.Record(twin, VDD), names=("xa",))
    plan = jb.schedule(info)
    s_own, s_next = np.zeros(len(ns)), np.zeros(len(ns))
    for k in plan["kicks"]["xa"]:
        n = k["launch"]
        tau = k["t"] - xa[n]
        s = k["q"] * gamma_xa(tau) * (ratio_2q if k["q"] > 1.5 * jb.NODES["xa"]["q"] else 1.0)
        if k["t"] + jb.KICK_TOP / 2 + jb.KICK_EDGE < xa[n]:
            s_own[n] += s
        s_next[n] += s
        if n + 1 < len(ns):
            s_own[n + 1] += echo * abs(s)
            s_next[n + 1] += echo * abs(s)
    p3k = list(p3)
    p3k[2] += twin_off
    kick_cols = dict(twin_cols)
    kick_cols["xcore.p3"] = edge_wave(t, p3k, "rise", 60e-12)
    kick_cols["xcore.xline.x4_xa"] = edge_wave(t, [x + s for x, s in zip(xa, s_own)], "fall", XA_RAMP)
    kick_cols["xcore.xline.x4_ya"] = edge_wave(t, [x + s for x, s in zip(ya, s_next)], "rise", 60e-12)
    kick = tmp / "kick.txt"
    write(kick, t, kick_cols)
    return jb.Record(kick, VDD), jb.Record(twin, VDD), info, plan


def test_search_delay_reads_a_known_delay(tmp_path):
    f = tmp_path / "search.txt"
    line_record(f, 4.99e-9, jb.SEARCH_CYCLES)
    d = jb.search_delay(jb.Record(f, VDD))
    assert d == pytest.approx(4.99e-9, abs=0.05e-12)
    line_record(f, 5.02e-9, jb.SEARCH_CYCLES)
    assert jb.search_delay(jb.Record(f, VDD)) == pytest.approx(5.02e-9, abs=0.05e-12)


def test_a_kicked_launch_reads_its_shift(tmp_path):
    f = tmp_path / "kick.txt"
    line_record(f, 5.0e-9, 12, late={6: 3e-12})
    r = jb.Record(f, VDD)
    assert r.delay(6) - r.delay(5) == pytest.approx(3e-12, abs=0.05e-12)
    assert r.delay(7) - r.delay(5) == pytest.approx(0.0, abs=0.05e-12)


def test_the_kick_plan_finds_the_chain(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path)
    i = info["xa"]
    assert i["phase"] == pytest.approx(XA_PHASE, abs=0.01e-12)
    assert i["drive_phase"] == pytest.approx(0.3e-9 + 1.9e-9, abs=0.01e-12)
    assert i["next_phase"] == pytest.approx(XA_PHASE + 0.06e-9, abs=0.01e-12)
    assert i["scale"] == pytest.approx(0.4 * XA_RAMP, abs=0.01e-12)
    assert i["drive"] == ["xcore.p3", "rise"] and i["next"] == ["xcore.xline.x4_ya", "rise"]
    # every launch from FIRST_KICK on kicked once: 8 phases +q and -q, and one 2q
    launches = sorted(k["launch"] for k in plan["kicks"]["xa"])
    assert launches == list(range(jb.FIRST_KICK, jb.FIRST_KICK + 17))
    assert sorted(k["q"] for k in plan["kicks"]["xa"]).count(-jb.NODES["xa"]["q"]) == 8


def test_a_known_gamma_is_read_back(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path)
    jb.twin_check(kick, twin, jb.T0 + jb.FIRST_KICK * jb.T, "synthetic")
    reads = [jb.read_kick(kick, twin, info, "xa", k) for k in plan["kicks"]["xa"]]
    # the kicks that end after XA's crossing are read on YA: the phases 0.2, 0.7 and 1.4 R
    nxt = sorted({r["x"] for r in reads if r["read"] == "xcore.xline.x4_ya"})
    assert nxt == [0.2, 0.7, 1.4]
    r = jb.node_isf("xa", reads)
    # (Gamma in s/C, 1.2e4 at its peak: an absolute floor of 1e-3 of the peak for the outermost
    # phase, where it is 3e-6 of the peak)
    assert np.asarray(r["gamma"]) == pytest.approx(gamma_xa(r["tau"]), rel=2e-3, abs=12.0)
    assert r["cancel"] < 1e-3
    assert r["ratio_2q"] == approx(1.0, rel=1e-3)
    # a wrong charge would read a wrong Gamma: 2 times the charge halves it
    assert np.max(r["gamma"]) == approx(np.max(gamma_xa(r["tau"])), rel=2e-3)


def test_a_sign_independent_echo_is_refused(tmp_path):
    # the next launch comes 8 % of the shift earlier whatever the kick's sign (the reading of
    # the whole line delay against other launches showed this): the reader must refuse it
    kick, twin, info, plan = kick_records(tmp_path, echo=-0.08)
    reads = [jb.read_kick(kick, twin, info, "xa", k) for k in plan["kicks"]["xa"]]
    sums = [a["shift"] + b["shift"] for a in reads for b in reads
            if a["x"] == b["x"] and a["q"] > 0 and b["q"] < 0]
    assert max(abs(s) for s in sums) > 0.05 * 2 * 0.5e-15 * 1.2e4 * 0.9     # the state is reached
    with pytest.raises(jb.BenchError, match="do not cancel"):
        jb.node_isf("xa", reads)


def test_a_nonlinear_2q_kick_is_refused(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path, ratio_2q=1.08)
    reads = [jb.read_kick(kick, twin, info, "xa", k) for k in plan["kicks"]["xa"]]
    with pytest.raises(jb.BenchError, match="twice the charge"):
        jb.node_isf("xa", reads)


def test_a_twin_that_differs_before_the_kicks_is_refused(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path, twin_off=0.5e-12)
    with pytest.raises(jb.BenchError, match="differs from the twin"):
        jb.twin_check(kick, twin, jb.T0 + jb.FIRST_KICK * jb.T, "synthetic")


def test_a_missing_edge_fails(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path)
    k = dict(plan["kicks"]["xa"][0])
    k["launch"] = 40                                        # after the record's end
    with pytest.raises(jb.BenchError, match="missing"):
        jb.read_kick(kick, twin, info, "xa", k)


def test_a_truncated_record_fails(tmp_path):
    f = tmp_path / "search.txt"
    # the run ends before launch SEARCH_LAUNCH's edge reaches P8
    line_record(f, 5.0e-9, jb.SEARCH_LAUNCH + 0.8)
    with pytest.raises(jb.BenchError):
        jb.search_delay(jb.Record(f, VDD))
    g = tmp_path / "garbled.txt"
    g.write_text("time v(p0)\n0 0\n1e-12 x\n")
    with pytest.raises(jb.ms.MeasureError):
        jb.Record(g, VDD)


def test_the_circuit_takes_the_corners_preset():
    # ff at -40 C and at 125 C share the supply: the circuit follows the preset that it is given
    # (band 11, trim 0 at ff, -40 C), not the deck's defaults (band 01, trim 3)
    pre = presets.preset("ff", -40, 1.89)
    net, got = jb.loop_circuit(pre)
    assert got == dict(band=3, trim=0)
    assert "\n.param band=3\n" in net and "\n.param trimcode=0\n" in net
    assert ".param band = " not in net and ".param trimcode = " not in net
    other = dataclasses.replace(pre, band=2, trim=5)
    net, got = jb.loop_circuit(other)
    assert got == dict(band=2, trim=5) and "\n.param band=2\n" in net and "\n.param trimcode=5\n" in net
    assert "\n.ic " not in net and "\n.save " not in net and ".subckt odtap_core " in net


def test_the_reference_period_follows_fref():
    try:
        jb.set_fref(150)
        assert jb.T == approx(1e-6 / 150)
        net, _ = jb.loop_circuit(presets.preset("tt", 27, 1.8))
        assert ".param tref = 6.666667e-09" in net
    finally:
        jb.set_fref(200)
    assert jb.T == approx(5e-9)
    with pytest.raises(jb.BenchError):
        jb.set_fref(400)


def test_t_rst_from_the_detector_run(tmp_path):
    # UP and DN pulses of 210 and 220 ps in every cycle: t_rst is their mean, 215 ps
    t = np.arange(0, 12.5e-9, 1e-12)
    starts = [1.3e-9 + n * 5e-9 for n in range(3)]
    up = edge_wave(t, starts, "rise", 20e-12) * 0
    for s in starts:
        up += VDD * ((t >= s) & (t < s + 210e-12))
    dn = np.zeros_like(t)
    for s in starts:
        dn += VDD * ((t >= s) & (t < s + 220e-12))
    lines = ["time v(up1) v(dn1)"] + [f"{t[i]:.6e} {up[i]:.4f} {dn[i]:.4f}" for i in range(t.size)]
    (tmp_path / "dyn.txt").write_text("\n".join(lines) + "\n")
    assert jb.t_rst_figure(tmp_path, VDD) == pytest.approx(215e-12, abs=1.5e-12)
    (tmp_path / "dyn.txt").write_text("time v(up1) v(dn1)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(jb.ms.MeasureError):
        jb.t_rst_figure(tmp_path, VDD)


def made_up_tables(folder: Path, s_xa: float, s_pump: float) -> None:
    """op.param and the eleven noise tables of the bench's noise deck: XA's white current noise
    s_xa (A^2/Hz), the pump's s_pump, every other source 1e-40."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.param").write_text("vbn = 0.93\nvbp = 1.05\nicp = 30e-6\ni_xa = 140e-6\n"
                                     "i_xb = -120e-6\ni_tap = -200e-6\nicp_both = 1e-7\n")
    f = np.logspace(3, 9, 61)
    for name in jb.NOISE_NAMES:
        s = {"xa": s_xa, "pump": s_pump}.get(name, 1e-40)
        rows = ["frequency onoise_spectrum"] + [f"{x:.6e} {np.sqrt(s):.6e}" for x in f]
        (folder / f"n_{name}.txt").write_text("\n".join(rows) + "\n")


def made_up_kicks(g1_xa: float, g2_xa: float) -> dict:
    tiny = dict(g1=0.0, g2=0.0)
    return dict(out={}, nodes={"xa": dict(g1=g1_xa, g2=g2_xa), "xb": tiny, "tap": tiny, "outc": tiny,
                               "n1": tiny, "n2": tiny, "clkout": tiny})


def test_an_end_to_end_estimate_on_made_up_tables(tmp_path):
    # XA: Gamma 1e4 s/C over 300 ps (G2 = 3e-2), white 1e-22 A^2/Hz: a cell's variance a cycle
    # (S/2) G2 = 1.5e-24 s^2; the loop far slower (g small): 3.75 cells' worth at the mean phase.
    # The pump: 1e-22 A^2/Hz over t_rst = 200 ps at 30 uA: (S/2) t_rst / Icp^2 = 1.111e-23 s^2 a
    # cycle, through the loop (5/8)^2 g / (2 - g) of it.
    made_up_tables(tmp_path / "noise", 1e-22, 1e-22)
    op, tab = jb.noise_tables(tmp_path / "noise")
    kf = made_up_kicks(3e-6, 3e-2)
    sf = dict(a=0.0, b=0.0, out={})
    kd, c_loop, t_on = -6e-9, 1.6e-12, 200e-12
    out, res, f, _ = jb.estimate(kf, sf, op, tab, kd, c_loop, t_on, 200e6)
    g = 30e-6 * 6e-9 / 1.6e-12
    assert out["loop_g"] == approx(g)
    # the line: 3.75 cells far above the loop, 1.875 well inside it; the grid's answer against
    # the sum worked with clk_weights' closed form at each frequency
    h = jt.loop_h(f, g, 200e6)
    w = jt.clk_weights(h)["line"]
    line_var = float(np.trapezoid(w * 1e-22 * 3e-2 / 200e6, f))
    assert (out["rj_line_ps"] * 1e-12) ** 2 == approx(line_var, rel=1e-6)
    # (3.75 cells of 1.5e-24 s^2 far above the loop: near f_ref / 2 the weight is that)
    assert w[-1] == approx(3.75, rel=0.1)
    sig2 = 1e-22 / 2 * 200e-12 / (30e-6) ** 2
    pump_var = (5 / 8) ** 2 * sig2 * (g / (2 - g) - 2 * 1e4 / 200e6)
    assert (out["rj_pump_ps"] * 1e-12) ** 2 == approx(pump_var, rel=5e-3)
    assert out["rj_ps"] ** 2 == approx(out["rj_line_ps"] ** 2 + out["rj_pump_ps"] ** 2
                                       + out["rj_bias_ps"] ** 2 + out["rj_comb_ps"] ** 2, rel=1e-9)
    # twice the noise current's PSD gives sqrt(2) times the line's rj
    made_up_tables(tmp_path / "noise2", 2e-22, 1e-22)
    op2, tab2 = jb.noise_tables(tmp_path / "noise2")
    out2, *_ = jb.estimate(kf, sf, op2, tab2, kd, c_loop, t_on, 200e6)
    assert out2["rj_line_ps"] == approx(np.sqrt(2) * out["rj_line_ps"], rel=1e-6)
    # at 150 MHz the band ends at 75 MHz
    out3, res3, f3, _ = jb.estimate(kf, sf, op, tab, kd, c_loop, t_on, 150e6)
    assert f3[-1] == approx(75e6) and out3["band_top_mhz"] == approx(75.0)


def test_a_garbled_noise_table_fails_the_estimate(tmp_path):
    made_up_tables(tmp_path, 1e-22, 1e-22)
    (tmp_path / "n_xb.txt").write_text("frequency onoise_spectrum\n1e3 nan\n")
    with pytest.raises(jt.JitterError):
        jb.noise_tables(tmp_path)
    made_up_tables(tmp_path, 1e-22, 1e-22)
    (tmp_path / "op.param").write_text("vbn = 0.93\n")
    with pytest.raises(jb.ms.MeasureError):
        jb.noise_tables(tmp_path)


A_VBN, B_VBP = -7.9e-9, 5.4e-9          # s/V: -7.9 ps/mV on VBN, +5.4 ps/mV on VBP
LEVEL_MOVES = [(5.4e-3, 0.0), (-5.4e-3, 0.0), (-4.95e-3, 6.07e-3), (4.81e-3, -5.96e-3)]


def step_records(tmp: Path, curve: float = 0.0, jitter_23: float = 0.0):
    """(steps, twin, plan): taps P0..P8 and VBN, VBP; in the steps run each level moves VBN and
    VBP by LEVEL_MOVES and the line delay by A_VBN dn + B_VBP dp + curve * (dn^2 + dp^2) / 1 mV
    (curvature: a part that does not follow the sign); jitter_23 moves launch 23's D alone."""
    sp = jb.step_plan()
    changes = [jb.T0 + c * jb.T + jb.STEP_AFTER for _, _, c in sp["levels"]]
    t = np.arange(0, sp["tstop"], 5e-12)
    cycles = int(round((sp["tstop"] - jb.T0) / jb.T)) + 1

    def level_at(x):
        j = int(np.searchsorted(changes, x, side="right")) - 1
        return LEVEL_MOVES[j] if 0 <= j < 4 else (0.0, 0.0)

    out = {}
    for name, on in (("twin", False), ("steps", True)):
        cols = {}
        ds = []
        for n in range(cycles + 1):
            dn, dp = level_at(jb.T0 + n * jb.T + 0.75e-9) if on else (0.0, 0.0)
            ds.append(5e-9 + A_VBN * dn + B_VBP * dp + curve * (dn ** 2 + dp ** 2) / 1e-3
                      + (jitter_23 if (on and n == 23) else 0.0))
        for k, tap in enumerate(jb.TAPS):
            times = [jb.T0 + n * jb.T + 0.75e-9 + k * ds[n] / 8 for n in range(cycles + 1)]
            cols[tap] = edge_wave(t, times, "rise", 100e-12)
        mv = np.array([level_at(x) if on else (0.0, 0.0) for x in t])
        cols["xcore.xline.vbn"] = 0.93 + mv[:, 0]
        cols["xcore.xline.vbp"] = 1.05 + mv[:, 1]
        write(tmp / f"{name}.txt", t, cols)
        out[name] = jb.Record(tmp / f"{name}.txt", VDD)
    return out["steps"], out["twin"], sp


def test_bias_steps_read_known_sensitivities(tmp_path):
    st, tw, sp = step_records(tmp_path)
    f = jb.step_figures(st, tw, sp)
    assert f["a"] == approx(A_VBN, rel=1e-3)
    assert f["b"] == approx(B_VBP, rel=1e-3)
    assert f["levels"][0]["dD"] == approx(A_VBN * 5.4e-3, rel=1e-3)
    assert f["out"]["step_odd_worst_pct"] < 0.5
    # the eight hops share the change evenly (each tap k * D / 8)
    assert np.asarray(f["levels"][2]["hops_ps"]) == approx(np.full(8, f["levels"][2]["dD"] * 1e12 / 8), rel=2e-3)


def test_bias_steps_print_a_part_that_does_not_follow_the_sign(tmp_path):
    # curvature of 0.5 ps per mV^2: on the VBP step (4.95 and 6.07 mV) 30.7 ps either way, 61 in
    # the sum, against 142 ps of difference: about 42 %, printed; the difference keeps a and b
    st, tw, sp = step_records(tmp_path, curve=0.5e-12 / 1e-3)
    f = jb.step_figures(st, tw, sp)
    assert 38 < f["out"]["step_odd_worst_pct"] < 46
    assert f["a"] == approx(A_VBN, rel=0.02)


def test_bias_steps_refuse_read_launches_that_disagree(tmp_path):
    # launch 23 (the VBP - level's second read launch) 10 ps off its level's first
    st, tw, sp = step_records(tmp_path, jitter_23=10e-12)
    with pytest.raises(jb.BenchError, match="read launches differ"):
        jb.step_figures(st, tw, sp)


def test_the_kick_deck_holds_two_copies_and_kicks_one(tmp_path):
    kick, twin, info, plan = kick_records(tmp_path)
    e = dict(SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice", vdd=VDD, preset=presets.preset("tt", 27, 1.8))
    text = jb.kick_deck(e, 0.82, plan)
    top = [ln for ln in text.splitlines() if ln.lower().startswith(("x1 ", "x2 "))]
    assert top == ["x1 odtap_jitter_copy", "x2 odtap_jitter_copy"]
    body = text[text.index(".subckt odtap_jitter_copy"):text.index(".ends odtap_jitter_copy")]
    # the copy holds the whole top level: the supply, REF and the core; no kick is inside it
    assert "\nVcore vdd 0" in body and "\nVref refsrc" in body and "\nXcore vdd 0 ref" in body
    assert "\nIK" not in body
    kicks = [ln for ln in text.splitlines() if ln.startswith("IK")]
    assert kicks and all(ln.split()[2] == "x1.xcore.xline.x4_xa" for ln in kicks)
    assert f".ic v(x1.vctrl) = 0.8200000 v(x2.vctrl) = 0.8200000" in text
    save = next(ln for ln in text.splitlines() if ln.startswith(".save"))
    assert "v(x1.xcore.p4)" in save and "v(x2.xcore.p4)" in save and "v(xcore.p4)" not in save
    # no breakpoint pairs are needed: one run has one grid
    assert "IAL" not in text
    with pytest.raises(jb.BenchError, match="unbalanced"):
        jb.two_copies(".subckt a 1 2\nR1 1 2 1k\nV1 1 0 1")


def test_a_two_copy_record_splits_into_its_copies_and_a_garbled_one_is_refused(tmp_path):
    f = tmp_path / "kick.txt"
    t = np.arange(0, 1e-9, 1e-12)
    write(f, t, {"x1.p0": np.sin(t * 1e10), "x2.p0": np.cos(t * 1e10),
                 "x1.xcore.p4": t * 1e9, "x2.xcore.p4": 2 * t * 1e9})
    a, b = jb.Record(f, VDD, copy="x1"), jb.Record(f, VDD, copy="x2")
    assert np.array_equal(a.v("p0"), np.round(np.sin(t * 1e10), 6))
    assert np.array_equal(b.v("p0"), np.round(np.cos(t * 1e10), 6))
    assert b.v("xcore.p4")[500] == pytest.approx(2 * a.v("xcore.p4")[500], rel=1e-5, abs=0)
    assert np.array_equal(a.t, b.t)
    with pytest.raises(jb.ms.MeasureError):
        a.v("x2.p0")                                  # the view holds its own copy only
    # a copy that saves other nodes than the other, a column of neither copy, an absent copy
    write(f, t, {"x1.p0": t, "x2.p8": t})
    with pytest.raises(jb.BenchError, match="same nodes"):
        jb.Record(f, VDD, copy="x1")
    write(f, t, {"x1.p0": t, "x2.p0": t, "p0": t})
    with pytest.raises(jb.BenchError, match="neither copy"):
        jb.Record(f, VDD, copy="x1")
    write(f, t, {"x1.p0": t, "x2.p0": t})
    with pytest.raises(jb.BenchError, match="no columns"):
        jb.Record(f, VDD, copy="x3")


def test_a_missing_time_for_a_pair_is_refused():
    src = jb.align_source([20e-9])
    bp = [float(x) for x in src.split("pwl(")[1].rstrip(")").split()[::2]]
    assert bp == pytest.approx([0.0, 20e-9, 20e-9 + jb.ALIGN_GAP], rel=1e-7, abs=0)
    with pytest.raises(jb.BenchError, match="finite"):
        jb.align_source([20e-9, float("nan")])
