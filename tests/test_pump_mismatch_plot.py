"""Tests of scripts/pump_mismatch_plot.py: the pump's static phase error per VCTRL from a pump run.

The input in tests/cases/pump_mismatch/ is a copy of the pump bench's run at ff_cold (pump_table.csv,
the COMP = 0 source sweep, pump_bench.json and the printed lines; tests/cases/make_fallback_cases.py).
"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pump_mismatch_plot as pm  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pump_mismatch"
RUN = Path("spec") / "pump" / "ff_cold"


@pytest.fixture
def case(tmp_path):
    dst = tmp_path / "pump"
    shutil.copytree(CASE, dst)
    return dst


def printed(name):
    return pm.printed_figures((CASE / RUN / "command.log").read_text(), (name,))[name]


def test_known_answer(case):
    r = pm.curves(case)
    assert r["corner"] == "ff_cold"
    # the curves give the bench's own worst-case figures over the window (their sign kept) as well
    # as the lock-point figures that curves() checks
    for curve, name in (("spe_comp", "spe_comp_worst_ps"), ("spe_fallback", "spe_fallback_worst_ps")):
        worst = r[curve][int(np.argmax(np.abs(r[curve])))]
        assert worst == pytest.approx(printed(name), rel=2e-3, abs=2e-3), name
    assert r["spe_fallback"][-1] > 4.5 and r["spe_fallback"][0] < -1.5   # +5.04 ps at 1.2 V, -1.72 at 0.5 V
    assert np.all(np.abs(r["spe_comp"]) < 0.15)


def test_printed_figure_that_disagrees_is_refused(case):
    log = case / RUN / "command.log"
    want = printed("spe_fallback_ps")
    log.write_text(log.read_text().replace(f"spe_fallback_ps = {want:g}", f"spe_fallback_ps = {-want:g}"))
    with pytest.raises(pm.PlotError, match="spe_fallback_ps"):
        pm.curves(case)


@pytest.mark.parametrize("bad", ["garbled", "truncated"])
def test_bad_table_refused(case, bad):
    tab = case / RUN / "pump_table.csv"
    lines = tab.read_text().splitlines()
    if bad == "garbled":
        lines[3] = lines[3].replace(",", ",x", 1)
    else:
        lines = lines[:6]
    tab.write_text("\n".join(lines) + "\n")
    with pytest.raises(pm.PlotError, match="pump_table.csv"):
        pm.curves(case)


def test_missing_log_or_figure_refused(case):
    log = case / RUN / "command.log"
    log.write_text("\n".join(ln for ln in log.read_text().splitlines() if not ln.startswith("t_rst_ps")))
    with pytest.raises(pm.PlotError, match="t_rst_ps"):
        pm.curves(case)
    log.unlink()
    with pytest.raises(pm.PlotError, match="command.log"):
        pm.curves(case)


def test_held_window_from_the_model_cases():
    lo, hi = pm.held_window("tt")
    assert 0.55 < lo < 0.58 and 1.11 < hi < 1.14


def test_a_panel_for_every_locked_corner(case, tmp_path):
    assert pm.CORNERS == ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
    r = pm.curves(case)
    cells = pm.panels([r])
    assert [c for c, _ in cells] == list(pm.CORNERS)
    assert [c for c, run in cells if run is None] == ["tt", "ss_hot", "ss_cold", "ff_hot"]
    out = tmp_path / "plot.png"
    pm.plot([r], "Runs: a test.", "schematic", out)
    assert out.stat().st_size > 1000


def test_held_window_missing_says_what_to_make(monkeypatch, tmp_path):
    monkeypatch.setattr(pm, "ROOT", tmp_path)
    with pytest.raises(pm.PlotError, match="make model-cases"):
        pm.held_window("ss_cold")
