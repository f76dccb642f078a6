"""odtap/loopgain.py: the loop broken at one node (double injection) and its margins.

Known answers: a loop of three transconductance stages with RC loads, whose gain around the closed
loop is T(s) = A0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)) with both sides of the break loading the last
node, simulated in ngspice through the same probe as benches/pump_ac.sp, and the same T evaluated
on a grid; margins from the formula by root finding.
"""
import math
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from odtap import loopgain as lg

# stage k: transconductance gk into Rk || Ck; the last node is the break's side a (Ra || Ca), and the
# break's side b (Rb || Cb) loads it as much again: the loop's last pole and gain take both.
P = dict(g1=0.1e-3, r1=100e3, c1=1.5915e-9, g2=1e-3, r2=10e3, c2=15.915e-12, g3=1e-3, ra=20e3,
         ca=3.979e-12, rb=20e3, cb=3.979e-12)
A0 = P["g1"] * P["r1"] * P["g2"] * P["r2"] * P["g3"] * (P["ra"] * P["rb"] / (P["ra"] + P["rb"]))
POLES = (1 / (2 * math.pi * P["r1"] * P["c1"]), 1 / (2 * math.pi * P["r2"] * P["c2"]),
         1 / (2 * math.pi * (P["ra"] * P["rb"] / (P["ra"] + P["rb"])) * (P["ca"] + P["cb"])))


def t_of(f, a0=A0, poles=POLES):
    s = 1j * np.asarray(f, dtype=float)
    den = np.ones_like(s)
    for p in poles:
        den = den * (1 + s / p)
    return a0 / den


def exact(a0=A0, poles=POLES):
    """(dc dB, ugf, pm, f180, gm dB) of t_of by root finding."""
    mag = lambda f: abs(t_of(f, a0, poles)) - 1.0
    ugf = brentq(mag, 1.0, 1e12, xtol=1e-6, rtol=1e-12)
    ph = lambda f: -sum(math.degrees(math.atan(f / p)) for p in poles)
    pm = 180 + ph(ugf)
    f180 = brentq(lambda f: ph(f) + 180, 1.0, 1e12, xtol=1e-6, rtol=1e-12) if len(poles) >= 3 else None
    gm = -20 * math.log10(abs(t_of(f180, a0, poles))) if f180 else None
    return 20 * math.log10(a0), ugf, pm, f180, gm


def test_the_known_loop_is_what_the_test_says():
    dc, ugf, pm, f180, gm = exact()
    assert A0 == pytest.approx(1000.0) and POLES[0] == pytest.approx(1e3, rel=1e-3)
    assert POLES[1] == pytest.approx(1e6, rel=1e-3) and POLES[2] == pytest.approx(2e6, rel=1e-3)
    assert 30 < pm < 60 and 5 < gm < 20 and ugf < f180


def test_margins_of_a_known_three_pole_loop():
    f = np.logspace(0, 9, 181)
    m = lg.margins(f, t_of(f))
    dc, ugf, pm, f180, gm = exact()
    assert m["dc_gain_db"] == pytest.approx(dc, abs=0.01)
    assert m["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["f180_hz"] == pytest.approx(f180, rel=0.01)
    assert m["gm_db"] == pytest.approx(gm, abs=0.1)
    # twice the gain: 6 dB more DC gain, less margin; caught at these tolerances
    m2 = lg.margins(f, 2 * t_of(f))
    assert m2["dc_gain_db"] - m["dc_gain_db"] == pytest.approx(6.02, abs=0.01)
    assert m2["gm_db"] == pytest.approx(gm - 6.02, abs=0.1) and m2["pm_deg"] < m["pm_deg"] - 5


def test_margins_refuse_what_they_cannot_read():
    f = np.logspace(0, 9, 181)
    two = t_of(f, poles=POLES[:2])
    with pytest.raises(lg.LoopGainError, match="no gain margin"):
        lg.margins(f, two)                          # two poles: the phase never reaches -180
    with pytest.raises(lg.LoopGainError, match="not negative feedback"):
        lg.margins(f, -t_of(f))                     # positive feedback at DC
    with pytest.raises(lg.LoopGainError, match="no unity-gain crossing"):
        lg.margins(f[:60], t_of(f[:60]))            # the sweep ends before |T| = 1
    with pytest.raises(lg.LoopGainError, match="no unity-gain crossing"):
        lg.margins(f, 1e-3 * t_of(f))               # |T| < 1 from DC on
    with pytest.raises(lg.LoopGainError, match="starts too high"):
        lg.margins(f[60:], t_of(f[60:]))            # starts past the first pole: not DC
    bad = t_of(f)
    bad[50] = np.nan
    with pytest.raises(lg.LoopGainError, match="not finite"):
        lg.margins(f, bad)
    with pytest.raises(lg.LoopGainError, match="fewer than 10"):
        lg.margins(f[:5], t_of(f[:5]))


def test_double_injection_takes_both_sides_loading():
    # side a: -G v(b) into Ya; side b: Yb. Tv = (G + Yb) / Ya, Ti = (G + Ya) / Yb, T = G / (Ya + Yb)
    ya, yb, g = 1e-4 + 2e-5j, 3e-5 + 1e-5j, 1e-2
    # voltage run: v(b) = v(a) + 1 and the current into b, Yb v(b), leaves a
    vb = 1 / (1 + (g + yb) / ya)
    va = vb - 1
    # current run: 1 A into the node; i(Vp) is the current from b through the source to a
    v = 1 / (ya + yb + g)
    ip = -yb * v
    t = lg.double_injection(np.array([va]), np.array([vb]), np.array([ip]))
    assert t[0] == pytest.approx(g / (ya + yb), rel=1e-12)
    assert abs(-va / vb - t[0]) > 0.2 * abs(t[0])      # voltage injection alone is off here


def write_table(path, names, f, vecs):
    head = " frequency " + " ".join(f"{n} {n}" for n in names)
    rows = [" ".join([f"{x:.8e}"] + [f"{v.real:.8e} {v.imag:.8e}" for v in (vec[k] for vec in vecs)])
            for k, x in enumerate(f)]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def test_read_wrdata_and_its_refusals(tmp_path):
    f = np.logspace(0, 3, 31)
    a, b = t_of(f), 2 * t_of(f)
    p = tmp_path / "v.txt"
    write_table(p, ["va", "vb"], f, [a, b])
    f2, v = lg.read_wrdata(p, ["va", "vb"])
    assert np.allclose(f2, f) and np.allclose(v["va"], a, rtol=1e-7) and np.allclose(v["vb"], b, rtol=1e-7)
    with pytest.raises(lg.LoopGainError, match="no such table"):
        lg.read_wrdata(tmp_path / "none.txt", ["va", "vb"])
    with pytest.raises(lg.LoopGainError, match="header"):
        lg.read_wrdata(p, ["vb", "va"])                       # the vectors swapped
    lines = p.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(lg.LoopGainError, match="too few"):
        lg.read_wrdata(tmp_path / "short.txt", ["va", "vb"])
    (tmp_path / "cut.txt").write_text("\n".join(lines[:20] + [lines[20][:30]] + lines[21:]) + "\n")
    with pytest.raises(lg.LoopGainError, match="columns"):
        lg.read_wrdata(tmp_path / "cut.txt", ["va", "vb"])
    (tmp_path / "word.txt").write_text("\n".join(lines[:20] + [lines[20].replace("e", "x", 1)] + lines[21:]) + "\n")
    with pytest.raises(lg.LoopGainError, match="not numbers"):
        lg.read_wrdata(tmp_path / "word.txt", ["va", "vb"])


DECK = """three-stage loop broken at node a, the probe of benches/pump_ac.sp
.param g1={g1} r1={r1} c1={c1} g2={g2} r2={r2} c2={c2} g3={g3} ra={ra} ca={ca} rb={rb} cb={cb}
G1 m1 0 b 0 {{g1}}
R1 m1 0 {{r1}}
C1 m1 0 {{c1}}
G2 m2 0 m1 0 {{g2}}
R2 m2 0 {{r2}}
C2 m2 0 {{c2}}
G3 a 0 m2 0 {{g3}}
Ra a 0 {{ra}}
Ca a 0 {{ca}}
Rb b 0 {{rb}}
Cb b 0 {{cb}}
VP b a dc 0 ac 0
IP 0 a dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter @VP[acmag] = 1
ac dec 20 1 1g
let va = v(a)
let vb = v(b)
wrdata v.txt va vb
destroy all
alter @VP[acmag] = 0
alter @IP[acmag] = 1
ac dec 20 1 1g
let ip = i(VP)
wrdata i.txt ip
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on this machine")
def test_the_probe_in_ngspice_gives_the_known_loop(tmp_path):
    (tmp_path / "loop.sp").write_text(DECK.format(**P))
    r = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    f, t = lg.loop_from_tables(tmp_path / "v.txt", tmp_path / "i.txt", "va", "vb", "ip")
    assert np.allclose(t, t_of(f), rtol=1e-4)
    m = lg.margins(f, t)
    dc, ugf, pm, f180, gm = exact()
    assert m["dc_gain_db"] == pytest.approx(dc, abs=0.01)
    assert m["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["gm_db"] == pytest.approx(gm, abs=0.1)
    # the voltage run alone sees side a unloaded by side b: twice the gain, 6 dB off
    _, v = lg.read_wrdata(tmp_path / "v.txt", ["va", "vb"])
    tv = -v["va"] / v["vb"]
    assert 20 * math.log10(abs(tv[0])) - dc == pytest.approx(6.02, abs=0.05)
