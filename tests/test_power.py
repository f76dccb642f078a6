"""odtap/power.py: the split core, the deck made from the loop bench, and each block's power."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import blocks, loopdeck, power as pw  # noqa: E402
from odtap import measure as ms  # noqa: E402


def test_split_core_gives_each_block_its_own_pin():
    split = pw.split_core(blocks.core_subckt())
    lines = split.splitlines()
    assert lines[0].startswith(".subckt odtap_core_split ")
    assert lines[0].split()[-len(pw.BLOCKS):] == [f"VDD_{b[1:].upper()}" for b in pw.BLOCKS]
    for b in pw.BLOCKS:
        inst = [ln for ln in lines if ln.split() and ln.split()[0] == b]
        assert len(inst) == 1 and inst[0].split()[1] == f"VDD_{b[1:].upper()}"
    # everything else is odtap_core's, line for line (the tap loads stay on VDD)
    core = blocks.core_subckt().splitlines()
    assert len(lines) == len(core)
    assert sum(a != b for a, b in zip(lines, core)) == len(pw.BLOCKS) + 2


def test_split_core_refuses_a_changed_core():
    core = blocks.core_subckt()
    with pytest.raises(pw.PowerError):
        pw.split_core(core.replace("Xobuf VDD VSS", "Xobuf VSS VDD"))
    with pytest.raises(pw.PowerError):
        pw.split_core("\n".join(ln for ln in core.splitlines() if not ln.startswith("Xvwin")))


def test_power_deck_from_the_loop_bench():
    loop = (ROOT / "benches" / "loop.sp").read_text()
    d = pw.power_deck(loop, pw.split_core(blocks.core_subckt()), 0.8584)
    assert ".include circuits/odtap_core.spice" not in d
    assert f".param ncyc = {pw.NCYC}" in d and "odtap_core_split" in d
    assert "\n.param vinit = 0.8584\n" in d            # the lock point given, not loop.sp's start
    assert d.count("Vp_") == len(pw.BLOCKS) and "Vcore vdd 0 {vdd}" in d
    assert "loop.txt" not in d            # the loop bench's own control blocks are cut
    with pytest.raises(pw.PowerError):
        pw.power_deck(loop.replace("Vcore vdd 0 {vdd}", "Vcore vdd 0 1.8"), "", 0.8584)
    # the band and trim that the bench sets on loop.sp's lines (the corner's preset) reach the deck
    d = pw.power_deck(loopdeck.set_params(loop, dict(band=3, trimcode=0)), "", 0.8584)
    assert "\n.param band=3\n" in d and "\n.param trimcode=0\n" in d
    with pytest.raises(pw.PowerError):
        pw.power_deck(loop, "", float("nan"))


def wave(cycles, tref, amps):
    t = np.linspace(0, cycles * tref, 2001)
    w = {"time": t, "i(vcore)": -np.full_like(t, 1e-4)}
    for b in pw.BLOCKS:
        w[f"i(vp_{pw.NAMES[b]})"] = -np.full_like(t, amps.get(pw.NAMES[b], 0.0))
    return w


def test_block_powers_known_answer_and_sign():
    tref, cyc = 5e-9, pw.NCYC
    got = pw.block_powers(wave(cyc, tref, {"line": 1e-3, "obuf": 0.5e-3}), tref, cyc, 1.8)
    assert got["line"] == pytest.approx(1.8e-3, rel=1e-9)
    assert got["obuf"] == pytest.approx(0.9e-3, rel=1e-9)
    assert got["taploads"] == pytest.approx(0.18e-3, rel=1e-9)
    assert got["bias"] == 0.0


def test_block_powers_reads_only_the_averaged_cycles():
    tref, cyc = 5e-9, pw.NCYC
    w = wave(cyc, tref, {"line": 1e-3})
    early = w["time"] < (cyc - pw.NAVG) * tref - tref / 10
    w["i(vp_line)"][early] = -5e-3        # a start-up surge before the window: not counted
    assert pw.block_powers(w, tref, cyc, 1.8)["line"] == pytest.approx(1.8e-3, rel=1e-3)


def test_block_powers_missing_column_fails():
    tref, cyc = 5e-9, pw.NCYC
    w = wave(cyc, tref, {})
    del w["i(vp_vwin)"]
    with pytest.raises(ms.MeasureError):
        pw.block_powers(w, tref, cyc, 1.8)
