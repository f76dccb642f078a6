"""benches/pfden_release.py, the PFDEN-release case's reader: synthetic waveforms with a known
answer (DN first, VCTRL falling, the delay growing towards one period), the same with the wrong
order or direction (which must read 0), and missing or garbled files, which must raise."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pfden_release", ROOT / "benches" / "pfden_release.py")
pr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pr)

T = 5e-9
VDD = 1.8


def square(t, edges, width):
    """VDD from each edge for `width`, 0 elsewhere, with 10 ps ramps."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / 10e-12, 0, 1) - np.clip((t - e - width) / 10e-12, 0, 1)
    return VDD * np.clip(v, 0, 1)


def waves(first="DN", d0=0.75, d1=0.80, v_end=1.2, t_rel=11e-9, n=16, blank=0.6e-9):
    t = np.arange(0, n * T, 2e-12)
    p0_edges = [1.1e-9 + k * T for k in range(n)]
    delays = [T * (d0 + (d1 - d0) * max(0, k - 2) / (n - 3)) for k in range(n)]
    p8_edges = [e + d for e, d in zip(p0_edges, delays)]
    p0 = square(t, p0_edges, T / 2)
    p8 = square(t, p8_edges, T / 2)
    vc = np.where(t < t_rel, VDD, VDD + (v_end - VDD) * (t - t_rel) / (t[-1] - t_rel))
    k = next(i for i, e in enumerate(p0_edges) if e > t_rel)      # the edge that takes EN
    dn_edges = [p8_edges[k] + m * T for m in range(n - k - 1)]
    up_edges = [p0_edges[k + 1] + m * T for m in range(n - k - 1)]
    if first == "UP":
        up_edges = [p0_edges[k]] + up_edges
        dn_edges = [e + 0.5e-9 for e in dn_edges]
    wave = {"time": t, "v(p0)": p0, "v(p8)": p8, "v(vctrl)": vc}
    # enb: high (the detector held clear) until `blank` after the P0 edge that takes EN
    enb = VDD - square(t, [p0_edges[k] + blank], n * T)
    diag = {"time": t, "v(xcore.up)": square(t, up_edges, 0.2e-9),
            "v(xcore.dn)": square(t, dn_edges, 0.2e-9), "v(xcore.xpfd.enb)": enb}
    return wave, diag


def test_known_answer():
    wave, diag = waves()
    fig = pr.judge(wave, diag, 11e-9, T)
    assert fig["first_pulse"] == "DN"
    assert fig["towards_one_period"] == 1
    assert fig["delay_start_periods"] == pytest.approx(0.75, abs=0.01)
    assert fig["delay_end_periods"] == pytest.approx(0.80, abs=0.01)
    assert fig["vctrl_start_v"] == pytest.approx(VDD, abs=1e-3)
    assert fig["vctrl_end_v"] == pytest.approx(1.2, abs=1e-3)
    # P0's edge 0.1 ns after the release (11.1 ns), P8's 0.75 T after that
    assert fig["first_p0_after_release_ns"] == pytest.approx(0.1, abs=0.01)
    assert fig["first_p8_after_release_ns"] == pytest.approx(0.1 + 0.75 * 5, abs=0.02)
    # EN taken at P0's edge at 11.1 ns, enb falls 0.6 ns later; P8's next edge 0.75 T after P0's
    assert fig["retime_p0_after_release_ns"] == pytest.approx(0.1, abs=0.01)
    assert fig["enb_after_retime_ns"] == pytest.approx(0.6, abs=0.01)
    assert fig["p8_after_retime_ns"] == pytest.approx(0.75 * 5, abs=0.02)
    assert fig["p8_blanked"] == 0


def test_p8_inside_the_blank_reads_blanked():
    # a line just over one period (P8 0.2 T = 1 ns after each P0 edge) against a 1.5 ns blank,
    # and the same against a 0.5 ns blank
    wave, diag = waves(first="UP", d0=1.2, d1=1.15, blank=1.5e-9)
    fig = pr.judge(wave, diag, 11e-9, T)
    assert fig["p8_after_retime_ns"] == pytest.approx(1.0, abs=0.02)
    assert fig["p8_blanked"] == 1
    wave, diag = waves(first="UP", d0=1.2, d1=1.15, blank=0.5e-9)
    assert pr.judge(wave, diag, 11e-9, T)["p8_blanked"] == 0


def test_up_first_or_wrong_direction_reads_zero():
    wave, diag = waves(first="UP")
    assert pr.judge(wave, diag, 11e-9, T)["first_pulse"] == "UP"
    assert pr.judge(wave, diag, 11e-9, T)["towards_one_period"] == 0
    wave, diag = waves(v_end=1.85)            # VCTRL rising: the delay shrinks
    assert pr.judge(wave, diag, 11e-9, T)["towards_one_period"] == 0
    wave, diag = waves(d1=0.70)               # the delay moving away from one period
    assert pr.judge(wave, diag, 11e-9, T)["towards_one_period"] == 0


def test_the_start_delay_is_the_first_pair_after_the_release():
    # the pair before the release slower than the rest (the first edge through a line at rest)
    wave, diag = waves()
    t = wave["time"]
    slow = (t > 9.0e-9) & (t < 11.0e-9)                 # P8's edge of pair 1 at 9.85 ns, 0.2 T late
    wave["v(p8)"] = np.where(slow, np.interp(t - 1e-9, t, wave["v(p8)"]), wave["v(p8)"])
    fig = pr.judge(wave, diag, 11e-9, T)
    assert fig["delay_start_periods"] == pytest.approx(0.75, abs=0.01)


def test_release_before_the_first_p8_edge_reads_the_first_pair():
    wave, diag = waves(t_rel=3.5e-9)
    fig = pr.judge(wave, diag, 3.5e-9, T)
    assert fig["delay_start_periods"] == pytest.approx(0.75, abs=0.01)
    assert fig["retime_p0_after_release_ns"] == pytest.approx(1.1 + 5 - 3.5, abs=0.01)


def test_no_pulse_or_missing_vector_raises():
    wave, diag = waves()
    diag = dict(diag, **{"v(xcore.up)": 0 * diag["v(xcore.up)"], "v(xcore.dn)": 0 * diag["v(xcore.dn)"]})
    with pytest.raises(pr.ReleaseError, match="no UP or DN"):
        pr.judge(wave, diag, 11e-9, T)
    wave, diag = waves()
    del wave["v(vctrl)"]
    with pytest.raises(pr.ReleaseError, match="vctrl"):
        pr.judge(wave, diag, 11e-9, T)
    wave, diag = waves()
    del diag["v(xcore.xpfd.enb)"]
    with pytest.raises(pr.ReleaseError, match="enb"):
        pr.judge(wave, diag, 11e-9, T)
    wave, diag = waves()
    diag["v(xcore.xpfd.enb)"] = VDD + 0 * diag["v(xcore.xpfd.enb)"]     # enb never falls
    with pytest.raises(pr.ReleaseError, match="enb never falls"):
        pr.judge(wave, diag, 11e-9, T)


def test_files_missing_or_garbled_raise(tmp_path):
    with pytest.raises(pr.ReleaseError, match="no "):
        pr.read_wrdata(tmp_path / "loop.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(p0)\n0 0\n1e-12 x\n2e-12 0\n")
    with pytest.raises(pr.ReleaseError):
        pr.read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(p0) v(p8)\n0 0\n1e-12 0\n")
    with pytest.raises(pr.ReleaseError, match="columns"):
        pr.read_wrdata(short)
    assert pr.main(["x", str(tmp_path), "11"]) == 1
