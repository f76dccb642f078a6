"""Tests of scripts/comp_switch.py: the loop with COMP changed while locked.

The phase errors and line delays are made here with known answers (no waveform is kept); the run
folder is written by the tests in a temporary directory.
"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comp_switch as cs  # noqa: E402
from fallback_table import TableError  # noqa: E402

T = 5e-9


def made_up(n=230, a=70, b=150, kick_fb=4e-12, kick_back=-3e-12):
    """Errors that settle 12 cycles after each change (an exponential of 2 cycles from the kick,
    then flat), and the matching line delays (delay_k = T + err_k at lock)."""
    k = np.arange(n, dtype=float)
    e = np.full(n, 1e-12)
    e[:30] = 1e-12 + 100e-12 * np.exp(-k[:30] / 3)
    e[30:a] = 1e-12
    fb = 6e-12
    seg = np.arange(b - a)
    e[a:b] = fb + kick_fb * np.exp(-seg / 2.0)
    e[a + 12:b] = fb
    seg = np.arange(n - b)
    e[b:] = 1e-12 + kick_back * np.exp(-seg / 2.0)
    e[b + 12:] = 1e-12
    return e, T + e


def test_known_answer():
    e, d = made_up()
    segs = cs.segments(e, d, T, 70, 150)
    assert [s["first"] for s in segs] == [0, 70, 150]
    assert segs[0]["spe_ps"] == pytest.approx(1.0)
    assert segs[1]["spe_ps"] == pytest.approx(6.0)
    assert segs[2]["spe_ps"] == pytest.approx(1.0)
    # 4 ps * exp(-k/2) lies over 0.2 ps up to k = 5 (0.33 ps) and under from k = 6 (0.20 ps: 4 e^-3)
    assert segs[1]["cycles"] == 6 and segs[1]["settled"] == 76
    assert segs[2]["cycles"] == 6 and segs[2]["settled"] == 156
    assert segs[1]["peak_dev_ps"] == pytest.approx(4.0)
    assert segs[2]["peak_dev_ps"] == pytest.approx(3.0)
    # the first segment's pull-in: 100 ps at edge 0
    assert segs[0]["peak_dev_ps"] == pytest.approx(100.0)
    assert segs[0]["delay_dev_max_t16"] == pytest.approx(101e-12 / (T / 16))


def test_kick_sign_and_order():
    """peak_dev_ps is the largest deviation whichever its sign and wherever it comes."""
    for first, second in ((5e-12, -7e-12), (-7e-12, 5e-12)):
        e, d = made_up()
        e[80], e[90] = 6e-12 + first, 6e-12 + second
        segs = cs.segments(e, d, T, 70, 150)
        assert segs[1]["peak_dev_ps"] == pytest.approx(7.0)


def test_never_settles_and_left_period():
    e, d = made_up()
    e[150:] += 0.5e-12 * (np.arange(80) % 2)   # alternates by 0.5 ps to the end
    d[100] = T + T / 8                          # one edge two sixteenths off
    segs = cs.segments(e, d, T, 70, 150)
    assert segs[2]["settled"] is None and segs[2]["cycles"] is None
    assert segs[1]["delay_dev_max_t16"] == pytest.approx(2.0)


def test_bad_segments():
    e, d = made_up()
    with pytest.raises(TableError):
        cs.segments(e, d, T, 70, 80)          # a fallback segment of 10 edges
    with pytest.raises(TableError):
        cs.segments(e, d, T, 150, 70)         # the changes swapped
    with pytest.raises(TableError):
        cs.segments(e[:100], d[:100], T, 70, 150)  # a truncated run


def test_deck_params():
    deck = ".param ncyc = 79\n.param compsw1=70\n.param compsw2=150\n.param ncyc=230\n"
    p = cs.deck_params(deck)
    assert (p["compsw1"], p["compsw2"], p["ncyc"]) == (70, 150, 230)
    with pytest.raises(TableError):
        cs.deck_params(".param ncyc=230\n")          # no switch
    with pytest.raises(TableError):
        cs.deck_params(deck + ".param comp=0\n")                       # starts in the fallback


def write_run(tmp, status=0, dirty=0, deck_extra=""):
    folder = tmp / "tt"
    d = folder / "spec" / "loop" / "tt_compsw1_70.0_compsw2_150.0_ncyc_230.0"
    d.mkdir(parents=True)
    rec = dict(corner="tt", command="signoff sim signoff/odtap.toml loop --corner tt --at compsw1=70",
               commit="0" * 40, dirty_files=dirty, start="s", end="e", exit_status=status,
               wall_s=60.0, cpu_s=60.0)
    (folder / "comp_switch_run.json").write_text(json.dumps(rec))
    (d / "run.sp").write_text(".param vdd=1.8\n.param compsw1=70.0\n.param compsw2=150.0\n.param ncyc=230.0\n"
                              + deck_extra)
    (d / "post.log").write_text("locked = 1\nspe_ps = 1.000\n")
    (d / "loop.txt").write_text("")
    (d / "loop.param").write_text("tref = 5e-09\ncycles = 230\n")
    return folder


def stub_edges(d):
    e, dl = made_up()
    return e, dl, T


def test_build(tmp_path):
    folder = write_run(tmp_path)
    text, segs = cs.build(folder, edges=stub_edges, check=lambda r, c, p: c[:7],
                          netlist_kind=lambda f: "schematic", config_check=lambda r, c: None)
    assert "| fallback (COMP = 0) | 70..149 | 76 | 6 | 6.000 |" in text
    assert "locked = 1" in text


@pytest.mark.parametrize("kw", [dict(status=2), dict(dirty=1), dict(deck_extra=".param comp=0\n")])
def test_build_refuses(tmp_path, kw):
    folder = write_run(tmp_path, **kw)
    with pytest.raises(TableError):
        cs.build(folder, edges=stub_edges, check=lambda r, c, p: c[:7], netlist_kind=lambda f: "x", config_check=lambda r, c: None)


def test_build_refuses_missing(tmp_path):
    folder = write_run(tmp_path)
    (folder / "comp_switch_run.json").unlink()
    with pytest.raises(TableError):
        cs.build(folder, edges=stub_edges, check=lambda r, c, p: c[:7], netlist_kind=lambda f: "x", config_check=lambda r, c: None)
