"""odtap/pumpac.py: the loops brought out of odtap_cp, the operating point's table, the zero and the
figures of the pump AC bench (benches/pump_ac.sp)."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from odtap import pumpac as pa
from tests.test_loopgain import POLES, t_of, exact, write_table

ROOT = Path(__file__).resolve().parents[1]
CP = (ROOT / "circuits" / "odtap_cp.spice").read_text()


def body_lines(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    return m.group(1).split(), [" ".join(ln.split()) for ln in m.group(2).splitlines()]


def test_loops_subckt_moves_the_four_gates_and_nothing_else():
    sub = pa.loops_subckt(CP)
    ports0, body0 = body_lines(CP, "odtap_cp")
    ports1, body1 = body_lines(sub, "odtap_cp_loops")
    assert ports1 == ports0 + ["VREP", "VREPA", "VDUM", "VDUMA"]
    assert len(body0) == len(body1)
    changed = [(a, b) for a, b in zip(body0, body1) if a != b]
    assert sorted(b.split()[0] for _, b in changed) == ["XMBN2", "XMBP2", "XMEN1", "XMEP1"]
    for a, b in changed:
        ta, tb = a.split(), b.split()
        assert ta[:2] + ta[3:] == tb[:2] + tb[3:]                # only the gate moved
        assert (ta[2], tb[2]) in (("VREP", "VREPA"), ("VDUM", "VDUMA"))
    # the amplifier's other input (VCTRL) and the follower's (VCTRL) stay
    assert any(ln.startswith("XMEP2 X VCTRL") for ln in body1)
    assert any(ln.startswith("XMBP1 BPD VCTRL") for ln in body1)


def test_loops_subckt_refuses_a_netlist_it_cannot_break():
    with pytest.raises(pa.PumpAcError, match="0 subcircuits"):
        pa.loops_subckt(CP.replace(".subckt odtap_cp ", ".subckt odtap_cpx "))
    with pytest.raises(pa.PumpAcError, match="2 subcircuits"):
        pa.loops_subckt(CP + "\n" + CP)
    with pytest.raises(pa.PumpAcError, match="0 instances XMEN1"):
        pa.loops_subckt(CP.replace("XMEN1 ", "XMEN9 "))
    with pytest.raises(pa.PumpAcError, match="gate is VCTRL, not VREP"):
        pa.loops_subckt(CP.replace("XMEP1 EPD VREP ECP", "XMEP1 EPD VCTRL ECP"))
    with pytest.raises(pa.PumpAcError, match="already has a port"):
        pa.loops_subckt(CP.replace("IBAMP VCTRL\n", "IBAMP VCTRL VDUM\n", 1))


OP = dict(gm2=1 / 11e3, id2=5.8e-6, rz=8.9e3, cc=1.8e-12, iref=14.3e-6, vrep=0.4907, vctrl=0.5, vdum=0.5056)


def write_op(path, **over):
    d = dict(OP, **over)
    path.write_text(" ".join(f"{k} {d[k]:.10g}" for k in pa.OP_KEYS) + "\n")


def test_read_op_and_its_refusals(tmp_path):
    p = tmp_path / "op.txt"
    write_op(p)
    assert pa.read_op(p) == pytest.approx(OP)
    with pytest.raises(pa.PumpAcError, match="no such table"):
        pa.read_op(tmp_path / "none.txt")
    p.write_text(p.read_text().replace("rz", "r_z"))
    with pytest.raises(pa.PumpAcError, match="expected the pairs"):
        pa.read_op(p)
    write_op(p)
    p.write_text(" ".join(p.read_text().split()[:-2]))
    with pytest.raises(pa.PumpAcError, match="expected the pairs"):
        pa.read_op(p)
    write_op(p)
    p.write_text(p.read_text().replace(f"{OP['cc']:.10g}", "1.8p"))
    with pytest.raises(pa.PumpAcError, match="not a number"):
        pa.read_op(p)


def test_zero_sign_and_place():
    # 1/gm2 = 11 kOhm over Rz = 8.9 kOhm: right half-plane, 1 / (2 pi 1.8 pF 2.1 kOhm) = 42.1 MHz
    assert pa.zero_hz(1 / 11e3, 8.9e3, 1.8e-12) == pytest.approx(1 / (2 * math.pi * 1.8e-12 * 2.1e3), rel=1e-9)
    assert pa.zero_hz(1 / 11e3, 8.9e3, 1.8e-12) > 0
    # 1/gm2 = 5 kOhm under Rz: left half-plane, at -1 / (2 pi 1.8 pF 3.9 kOhm)
    assert pa.zero_hz(1 / 5e3, 8.9e3, 1.8e-12) == pytest.approx(-1 / (2 * math.pi * 1.8e-12 * 3.9e3), rel=1e-9)
    assert pa.zero_hz(1 / 8.9e3, 8.9e3, 1.8e-12) == math.inf
    with pytest.raises(pa.PumpAcError, match="positive"):
        pa.zero_hz(0.0, 8.9e3, 1.8e-12)


def write_point(folder, k, mv, a0=1000.0, **op):
    """A point's tables from the known three-pole loop (tests/test_loopgain.py), both loops,
    written as the voltage and current runs of a probe whose side b is unloaded (i_b -> 0 gives
    T = Tv: i(Vp) is tiny and Ti large)."""
    p = pa.point_name(k, mv)
    write_op(folder / f"op_{p}.txt", **dict(dict(vctrl=mv / 1000, vrep=mv / 1000 - 0.005), **op))
    f = np.logspace(0, 10, 201)
    t = t_of(f, a0=a0)
    for loop in pa.LOOPS:
        vb = np.ones_like(t)
        write_table(folder / f"ac_{p}_{loop}_v.txt", ["va", "vb"], f, [-t * vb, vb])
        write_table(folder / f"ac_{p}_{loop}_i.txt", ["ip"], f, [np.full_like(t, -1e-12)])


def test_point_figures_of_a_known_loop(tmp_path):
    write_point(tmp_path, 0, 500)
    out = pa.point_figures(tmp_path, 0, 500)
    dc, ugf, pm, f180, gm = exact()
    for loop in pa.LOOPS:
        assert out[f"{loop}_k0_v500_dc_gain_db"] == pytest.approx(dc, abs=0.01)
        assert out[f"{loop}_k0_v500_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
        assert out[f"{loop}_k0_v500_pm_deg"] == pytest.approx(pm, abs=0.5)
        assert out[f"{loop}_k0_v500_gm_db"] == pytest.approx(gm, abs=0.1)
        assert out[f"{loop}_k0_v500_f180_mhz"] == pytest.approx(f180 / 1e6, rel=0.01)
    assert out["amp_k0_v500_gm2_rz"] == pytest.approx(8.9 / 11, rel=1e-6)
    assert out["amp_k0_v500_zero_mhz"] > 0
    assert out["amp_k0_v500_iref_ua"] == pytest.approx(14.3)
    assert out["amp_k0_v500_vrep_offset_mv"] == pytest.approx(-5.0)
    assert out["dum_k0_v500_vdum_offset_mv"] == pytest.approx(5.6)
    assert out["amp_k0_v500_unity_crossings"] == 1


def test_point_figures_refuse(tmp_path):
    write_point(tmp_path, 7, 710, vrep=0.60)
    with pytest.raises(pa.PumpAcError, match="does not regulate"):
        pa.point_figures(tmp_path, 7, 710)
    write_point(tmp_path, 7, 710, vctrl=0.72)
    with pytest.raises(pa.PumpAcError, match="not 0.710"):
        pa.point_figures(tmp_path, 7, 710)
    write_point(tmp_path, 7, 710)
    (tmp_path / "ac_k7_v710_dum_i.txt").unlink()
    with pytest.raises(Exception, match="no such table"):
        pa.point_figures(tmp_path, 7, 710)
    write_point(tmp_path, 7, 710, a0=0.5)                        # |T| under 1 from DC on
    with pytest.raises(pa.PumpAcError, match="amp loop at code 7, VCTRL 0.71 V: .*no unity-gain"):
        pa.point_figures(tmp_path, 7, 710)


def test_figures_and_the_worst_in_both_orders(tmp_path):
    gains = {(0, 500): 1000.0, (0, 710): 300.0, (0, 1200): 700.0,
             (7, 500): 500.0, (7, 710): 900.0, (7, 1200): 2000.0}
    gmrz = {(0, 500): 0.8, (0, 710): 1.3, (0, 1200): 3.0, (7, 500): 2.2, (7, 710): 0.95, (7, 1200): 8.0}
    for (k, mv), a0 in gains.items():
        write_point(tmp_path, k, mv, a0=a0, gm2=gmrz[(k, mv)] / OP["rz"])
    out = pa.figures(tmp_path)
    # the largest gain has the least margins
    assert out["amp_pm_min_deg"] == pytest.approx(out["amp_k7_v1200_pm_deg"])
    assert out["dum_gm_min_db"] == pytest.approx(out["dum_k7_v1200_gm_db"])
    assert out["amp_pm_min_deg"] == pytest.approx(exact(a0=2000.0)[2], abs=0.5)
    assert out["amp_gm2_rz_min"] == pytest.approx(0.8) and out["amp_zero_rhp_points"] == 2
    # the other order: the largest gain at the first point
    for (k, mv), a0 in gains.items():
        write_point(tmp_path, k, mv, a0=2000.0 if (k, mv) == (0, 500) else (1000.0 if (k, mv) == (7, 1200) else a0),
                    gm2=(0.8 if (k, mv) == (7, 1200) else (8.0 if (k, mv) == (0, 500) else gmrz[(k, mv)])) / OP["rz"])
    out = pa.figures(tmp_path)
    assert out["amp_pm_min_deg"] == pytest.approx(out["amp_k0_v500_pm_deg"])
    assert out["amp_pm_min_deg"] == pytest.approx(exact(a0=2000.0)[2], abs=0.5)
    assert out["amp_gm2_rz_min"] == pytest.approx(0.8) and out["amp_zero_rhp_points"] == 2


def test_offset_worst_keeps_the_sign_in_both_orders(tmp_path):
    pts = [(k, mv) for k in pa.CODES for mv in pa.VCTRL_MV]
    for first in (True, False):
        for n, (k, mv) in enumerate(pts):
            big = (n == 0) if first else (n == len(pts) - 1)
            write_point(tmp_path, k, mv, vrep=mv / 1000 + (-0.037 if big else 0.009),
                        vdum=mv / 1000 + (0.010 if big else -0.004))
        out = pa.figures(tmp_path)
        assert out["amp_vrep_offset_worst_mv"] == pytest.approx(-37.0)
        assert out["dum_vdum_offset_worst_mv"] == pytest.approx(10.0)


def test_worst_refuses_a_missing_point():
    figs = {f"amp_k0_v500_pm_deg": 60.0}
    with pytest.raises(pa.PumpAcError, match="1 amp pm figures, expected 6"):
        pa.worst(figs)
