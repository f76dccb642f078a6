"""odtap/loopdeck.py: loop.sp's settings read and set, the deck that the loop, jitter and power
benches run, and the refusal of names that are not settings and of values that are not fit."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import loopdeck as ld  # noqa: E402

E = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
DECK = """title line
.include circuits/odtap_core.spice
.param tref = 5n
.param ncyc = 79
.param tstop = {ncyc*tref}
.param band = 1
.param vinit = 0.785
.param rhi = 5.4k
Vcore vdd 0 {vdd}
.control
tran 6.25p $&tstop 0 6.25p
.endc
.end
"""


def test_spice_numbers():
    assert ld.spice_number("5n") == pytest.approx(5e-9, rel=1e-12)
    assert ld.spice_number("5.4k") == pytest.approx(5400.0)
    assert ld.spice_number("2meg") == pytest.approx(2e6)
    assert ld.spice_number("-1e-3") == pytest.approx(-1e-3)
    assert ld.spice_number("0.785") == 0.785
    for bad in ("{ncyc*tref}", "5x", "", "k"):
        assert ld.spice_number(bad) is None


def test_defaults_are_the_numeric_params():
    d = ld.defaults(DECK)
    assert d == {"tref": pytest.approx(5e-9), "ncyc": 79, "band": 1, "vinit": 0.785, "rhi": 5400.0}
    assert "tstop" not in d                      # a brace expression is derived, not a setting
    with pytest.raises(ld.LoopDeckError, match="twice"):
        ld.defaults(DECK + ".param band = 2\n")


def test_loop_sp_settings():
    d = ld.defaults(ld.LOOP_SP.read_text())
    assert {"ncyc", "band", "trimcode", "vinit", "comp", "compsw1", "compsw2", "step_ps",
            "step_cycle"} <= set(d)
    assert d["comp"] == 1 and d["step_ps"] == 0


def test_set_params_known_answer():
    out = ld.set_params(DECK, dict(ncyc=16.0, band="3", vinit=0.83))
    assert "\n.param ncyc=16\n" in out and "\n.param band=3\n" in out and "\n.param vinit=0.83\n" in out
    assert "\n.param tref = 5n\n" in out and "\n.param tstop = {ncyc*tref}\n" in out
    assert out.count(".param") == DECK.count(".param")
    assert ld.set_params(DECK, {}) == DECK
    assert "\n.param vinit=0.812346\n" in ld.set_params(DECK, dict(vinit=0.81234567))


@pytest.mark.parametrize("values", [dict(tstop=1e-7), dict(bandx=1), dict(ncyc=16.5), dict(band=4),
                                    dict(band=-1), dict(ncyc="many"), dict(vinit=float("nan")),
                                    dict(ncyc=1)])
def test_set_params_refuses(values):
    with pytest.raises(ld.LoopDeckError):
        ld.set_params(DECK, values)


def test_loop_deck_includes_and_replaces_the_core():
    text, params = ld.loop_deck(E, dict(ncyc=16), text=DECK)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include circuits/odtap_core.spice" not in text and text.count(".subckt odtap_core ") == 1
    assert text.count("\n.end\n") == 1 and text.endswith(".end\n")
    assert "\ntran 6.25p $&tstop 0 6.25p\n" in text and params["ncyc"] == 79
    text, _ = ld.loop_deck(E, {}, maxstep=12.5e-12, text=DECK)
    assert "\ntran 6.25p $&tstop 0 12.5p\n" in text
    with pytest.raises(ld.LoopDeckError, match="odtap_core"):
        ld.loop_deck(E, {}, text=DECK.replace(".include circuits/odtap_core.spice\n", ""))
    with pytest.raises(ld.LoopDeckError, match="tran"):
        ld.loop_deck(E, {}, text=DECK.replace("tran 6.25p", "tran 5p 10n"))


def test_log_errors():
    log = "Circuit: odtap loop bench error free\nDoing analysis at TEMP = 27\nError: no such vector\n" \
          "doAnalyses: TRAN:  Timestep too small\nnote: fine\n"
    assert ld.log_errors(log) == ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small"]
    assert ld.log_errors("all well\n") == []
