"""Tests of the line bench at the window's top (benches/line_top_post.py): known answers from
synthetic tap waveforms, and inputs that must fail (an unsettled edge, a delay that does not fall
with VCTRL, a run at the wrong VCTRL, a lost or missing edge). Also the line decks' shared harness:
odtap.blocks reads benches/line.sp with its harness files inlined."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("line_top_post", ROOT / "benches" / "line_top_post.py")
lt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lt)
MeasureError = lt.MeasureError
from odtap import blocks as bl  # noqa: E402

VDD = 1.8
T_STEP = 5e-12
RISE = 40e-12                    # s, each transition's ramp


def square(t, rises, falls, start_high=True):
    """A 0..VDD wave with linear ramps of RISE centred on the given crossing times."""
    v = np.full(t.size, VDD if start_high else 0.0)
    ev = sorted([(x, "r") for x in rises] + [(x, "f") for x in falls])
    for x, kind in ev:
        ramp = np.clip((t - (x - RISE / 2)) / RISE, 0, 1)
        v = np.where(t >= x - RISE / 2, VDD * ramp if kind == "r" else VDD * (1 - ramp), v)
    return v


def taps(t, delays, t_in=0.6e-9, tstop=None):
    """P0..P8 for rising edges launched at REF's 3, 8, 13, ... ns (one for each of `delays`), edge
    k taking delays[k] from P0 to P8 (equal hops), falls 2.5 ns before each rise (the first at
    0.5 ns)."""
    n = len(delays)
    launch = 3e-9 + 5e-9 * np.arange(n) + t_in
    falls0 = 0.5e-9 + 5e-9 * np.arange(n + 1) + t_in
    out = []
    for k in range(9):
        r = launch + k * np.asarray(delays) / 8
        f = falls0 + k * np.mean(delays) / 8
        out.append(square(t, r, f))
    return out


def write_run(path, delays, vctrl, tstop=None):
    tstop = tstop or (3e-9 + 5e-9 * (len(delays) - 1) + 0.6e-9 + max(delays) + 1e-9)
    t = np.arange(0, tstop, T_STEP)
    cols = [np.full(t.size, VDD), np.full(t.size, vctrl), np.zeros(t.size)] + taps(t, delays)
    names = ["time", "v(vddl)", "v(vc)", "v(ref)"] + [f"v(p{k})" for k in range(9)]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for i in range(t.size):
            fh.write(" ".join(f"{c[i]:.9e}" for c in [t] + cols) + "\n")


def test_edge_delays_and_the_first_settled_edge():
    t = np.arange(0, 32e-9, T_STEP)
    d = [3.340e-9, 3.347e-9, 3.35005e-9, 3.3500e-9, 3.34995e-9]
    got = lt.edge_delays(t, taps(t, d), VDD, 5)
    assert got == pytest.approx(d, abs=0.02e-12)
    D, k, dev = lt.settled_delay(got)
    # the second edge moves by 3.05 ps to the third, the third by 0.05 ps to the fourth: the
    # third is the first settled one
    assert k == 2
    assert D == pytest.approx(3.35005e-9, abs=0.02e-12)
    assert dev == pytest.approx(0.05e-12, abs=0.02e-12)


def test_the_first_edge_is_never_taken():
    # the first and second edges agree within 0.1 ps, but the first follows the operating point
    D, k, dev = lt.settled_delay(np.array([3.35e-9, 3.35005e-9, 3.3501e-9]))
    assert k == 1


def test_unsettled_run_fails():
    # every edge moves by 0.3 ps or more from the next: no settled edge
    with pytest.raises(MeasureError, match="no edge is settled"):
        lt.settled_delay(np.array([3.340e-9, 3.345e-9, 3.3480e-9, 3.3490e-9, 3.3493e-9]))
    with pytest.raises(MeasureError):
        lt.settled_delay(np.array([3.34e-9, 3.35e-9]))        # too few edges to tell


def test_run_too_short_loses_the_last_edge():
    t = np.arange(0, 26e-9, T_STEP)          # the fifth edge (P0 at 23.6 ns, 4 ns) never reaches P8
    with pytest.raises(MeasureError):
        lt.edge_delays(t, taps(t, [4e-9] * 5), VDD, 5)


def test_lost_edge_fails():
    t = np.arange(0, 32e-9, T_STEP)
    p = taps(t, [3.35e-9] * 5)
    # the second edge vanishes at P4: P4 stays low from its first fall to its third rise
    lo = (t > 6e-9) & (t < 15.5e-9)
    p[4] = np.where(lo, 0.0, p[4])
    with pytest.raises(MeasureError):
        lt.edge_delays(t, p, VDD, 5)


def test_a_line_that_settles_on_its_fifth_edge_needs_six():
    # band 11 at ss_hot on the drawn line (notes/vcdl-top-bench-settling-wider-pair.md, its nine
    # edge run): +8.563, +3.426, +0.636, +0.129, +0.025 ps from edge to edge
    d = 6.306e-9 + np.cumsum([0, 8.563e-12, 3.426e-12, 0.636e-12, 0.129e-12, 0.025e-12])
    D, k, dev = lt.settled_delay(d)
    assert k == 4 and D == pytest.approx(d[4]) and dev == pytest.approx(0.025e-12, abs=1e-18)
    with pytest.raises(MeasureError, match="no edge is settled"):
        lt.settled_delay(d[:5])               # five edges: the fifth has no next to settle on
    assert lt.EDGES["hi"] >= 6


def test_line_top_runs_launch_the_edges_that_the_post_script_reads():
    """Each run of line_top.sp ends 6 to 9 ns (bands 00 to 11, one apart) after its last edge's
    launch (REF rises at 3, 8, 13, ... ns): the deck's run lengths and the post script's edge
    counts change together."""
    text = (ROOT / "benches" / "line_top.sp").read_text()
    ctl = text[text.index(".control"):]
    runs = re.findall(r"^alterparam vctrl=(\S+)\s*\nreset\s*\ntran 5p (\S+)n 0 6\.25p\s*\nwrdata "
                      r"line_top_b(\d)_(hi|lo)\.txt", ctl, re.M)
    assert len(runs) == 8
    for vctrl, stop, band, level in runs:
        assert float(vctrl) == pytest.approx(lt.LEVELS[level])
        last = 3 + 5 * (lt.EDGES[level] - 1)
        assert float(stop) - last == pytest.approx(6 + int(band)), (band, level)


def fig_input(top=(3.35e-9, 3.95e-9, 4.54e-9, 5.14e-9), below=(3.38e-9, 4.01e-9, 4.62e-9, 5.23e-9)):
    """Edge delays as the runs give them: at VCTRL_HI settling onto the band's delay from the
    third edge on (0.03 ps to the fourth), at the lower level three edges."""
    out = {}
    for b in range(4):
        hi = np.array([top[b] - 3e-12, top[b] - 0.5e-12, top[b], top[b] + 0.03e-12, top[b] + 0.05e-12])
        lo = np.array([below[b] - 3e-12, below[b] - 0.5e-12, below[b]])
        out[b] = {"hi": hi, "lo": lo}
    return out


def test_top_figures_known_answer():
    f = lt.top_figures(fig_input())
    assert f["f_high_mhz"] == pytest.approx(4 / 3.35e-9 / 1e6)
    assert f["d_b2_top_ns"] == pytest.approx(4.54)
    assert f["d_b3_below_ns"] == pytest.approx(5.23)
    assert f["edge_b1"] == 3
    assert f["settle_b1_ps"] == pytest.approx(0.03, abs=1e-6)
    # the least delay of the four bands sets f_high, whichever band holds it
    f = lt.top_figures(fig_input(top=(3.5e-9, 3.2e-9, 4.5e-9, 5.1e-9), below=(3.6e-9, 3.3e-9, 4.6e-9, 5.2e-9)))
    assert f["f_high_mhz"] == pytest.approx(4 / 3.2e-9 / 1e6)


def test_delay_that_does_not_fall_with_vctrl_fails():
    with pytest.raises(MeasureError, match="not longer"):
        lt.top_figures(fig_input(below=(3.38e-9, 3.95e-9, 4.62e-9, 5.23e-9)))   # band 1 flat
    with pytest.raises(MeasureError, match="not longer"):
        lt.top_figures(fig_input(below=(3.30e-9, 4.01e-9, 4.62e-9, 5.23e-9)))   # band 0 rising
    with pytest.raises(MeasureError):
        lt.top_figures({b: v for b, v in fig_input().items() if b != 3})          # a band missing


def test_band_without_a_settled_edge_fails():
    d = fig_input()
    d[2]["hi"] = np.array([4.50e-9, 4.52e-9, 4.53e-9, 4.535e-9, 4.5375e-9])      # still moving
    with pytest.raises(MeasureError, match="band 2 at VCTRL_HI: no edge is settled"):
        lt.top_figures(d)


def test_main_prints_the_figures_and_checks_vctrl(tmp_path, monkeypatch, capsys):
    top = (3.35e-9, 3.95e-9, 4.54e-9, 5.14e-9)
    for b in range(4):
        write_run(tmp_path / f"line_top_b{b}_hi.txt", [top[b]] * lt.EDGES["hi"], lt.VCTRL_HI)
        write_run(tmp_path / f"line_top_b{b}_lo.txt", [top[b] + 40e-12] * lt.EDGES["lo"], lt.VCTRL_HI - 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lt.main() == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["f_high_mhz"]) == pytest.approx(4 / 3.35e-9 / 1e6, abs=0.01)
    assert float(out["d_b3_top_ns"]) == pytest.approx(5.14, abs=1e-4)
    assert float(out["d_b0_below_ns"]) == pytest.approx(3.39, abs=1e-4)
    assert out["edge_b0"] == "2"                  # equal delays: the second edge is settled
    # a run held at the wrong VCTRL (its "lo" file at VCTRL_HI) fails
    write_run(tmp_path / "line_top_b2_lo.txt", [top[2] + 40e-12] * 3, lt.VCTRL_HI)
    assert lt.main() == 1
    assert "VCTRL" in capsys.readouterr().err


def test_line_decks_read_line_sp_with_its_harness_inlined():
    net = bl._netlist_of(ROOT / "benches" / "line.sp", ".control")
    assert not re.search(r"^\s*\.include\s+benches/", net, re.M | re.I)
    for elem in ("VDDL vddl 0", "VC vc 0 pwl(", "XDUT vddl 0 vc b0 b1 ref", "CW8 p8 0 4f", ".subckt tapload"):
        assert elem in net
    # the element lines keep line.sp's order: supplies, VCTRL, reference, the line, the tap loads
    order = [net.index(x) for x in ("VB1 b1 0", "VC vc 0", "VR rin 0", "XDUT ", "XLC0 ")]
    assert order == sorted(order)
    # both decks take the same harness
    for deck in ("line.sp", "line_top.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/line_harness_supplies.sp" in text
        assert ".include benches/line_harness_loads.sp" in text


def test_netlist_of_refuses_a_missing_harness(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "x.sp"
    deck.write_text("title\n.include benches/none.sp\n.control\n.endc\n")
    monkeypatch.setattr(bl, "ROOT", tmp_path)
    with pytest.raises(bl.BenchError, match="not a file"):
        bl._netlist_of(deck, ".control")


def test_line_sp_ramp_and_run_are_the_blocks_constants():
    """line.sp's VCTRL source and run length are odtap.blocks' ramp constants, which the post
    script and the model bench's line decks take (a ramp changed in one place only fails)."""
    text = (ROOT / "benches" / "line.sp").read_text()
    m = re.search(r"^VC vc 0 pwl\(([^)]*)\)$", text, re.M)
    assert m
    pts = [float(x.rstrip("n")) * (1e-9 if x.endswith("n") else 1) for x in m.group(1).split()]
    t, v = pts[0::2], pts[1::2]
    assert t == pytest.approx([0, bl.RAMP_T0, bl.RAMP_T1, bl.RAMP_T1 + bl.RUN_ON], abs=1e-15)
    assert v == pytest.approx([bl.V_KNEE, bl.V_KNEE, bl.V_RAMP_END, bl.V_RAMP_END])
    assert (bl.V_KNEE - bl.V_RAMP_END) / (bl.RAMP_T1 - bl.RAMP_T0) == pytest.approx(bl.RAMP)
    stops = re.findall(r"^tran 5p (\S+) 0 6\.25p$", text, re.M)
    assert len(stops) == 4 and all(float(x.rstrip("n")) * 1e-9 == pytest.approx(bl.RAMP_T1 + bl.RUN_ON)
                                   for x in stops)


def test_line_netlist_stops_before_the_window_detector():
    net = bl.line_netlist()
    elements = [ln for ln in net.splitlines() if not ln.lstrip().startswith("*")]
    assert not [ln for ln in elements if "odtap_vwin" in ln or "odtap_cloop" in ln or ln.startswith("VCM ")]
    assert "XDUT vddl 0 vc b0 b1 ref" in net and "CW8 p8 0 4f" in net
    text = (ROOT / "benches" / "line.sp").read_text()
    assert ".include benches/vwin_harness.sp" in text
    assert text.index(bl.LINE_NET_END) < text.index(".include benches/vwin_harness.sp")
    # line_top.sp, signoff/vcdl.toml's bench, whose library holds odtap_vcdl alone, needs no
    # window detector
    top = (ROOT / "benches" / "line_top.sp").read_text()
    assert "vwin" not in top.lower() and "odtap_cloop" not in top


def test_model_line_decks_hold_vctrl_after_the_ramp():
    e = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": 1.8}
    decks, outs, tstop = bl.line_decks(e)
    t_knee = bl.T_HOLD + (1.8 - bl.V_KNEE) / bl.RAMP_FAST
    t_end = t_knee + (bl.V_KNEE - bl.V_RAMP_END) / bl.RAMP
    assert tstop == pytest.approx(t_end + bl.RUN_ON)
    for b in range(4):
        d = decks[f"line_b{b}"]
        assert not re.search(r"^[^*].*odtap_vwin|^VCM ", d, re.M)
        vc = re.search(r"^VC vc 0 pwl\(([^)]*)\)$", d, re.M).group(1).split()
        assert float(vc[-2]) == pytest.approx(tstop) and float(vc[-1]) == bl.V_RAMP_END
        assert float(vc[-4]) == pytest.approx(t_end) and float(vc[-3]) == bl.V_RAMP_END
