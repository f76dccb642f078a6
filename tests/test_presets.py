"""The loop's presets by the corner's conditions (odtap/presets.py): every locked corner has one, a
condition without one fails, and the loop bench, the jitter bench, the power bench and the
mismatch bench (benches/mismatch.sp, a deck that tells its two corners apart by the supply) use
the same band and trim at each corner. Also the mismatch deck's search start (its brace
expressions on the supply)."""
import dataclasses
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import loopdeck as ld  # noqa: E402
from odtap import presets as ps  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lb = bench("loop_bench")
jb = bench("jitter_bench")
line_post = bench("line_post")

LIMITS = tomllib.loads((ROOT / "signoff" / "odtap.limits.toml").read_text())
CORNERS = {c["name"]: c for c in LIMITS["corner"]}
E = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}


def env_of(corner, **more):
    c = CORNERS[corner]
    return dict(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=c["process"], SIGNOFF_TEMP=str(c["temp"]),
                SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_SEED="", **more)


def at(corner):
    c = CORNERS[corner]
    return ps.preset(c["process"], c["temp"], c["vdd"])


# ---- the module ---------------------------------------------------------------------------------
def test_every_locked_corner_has_a_preset():
    assert len(CORNERS) == 5
    for name in CORNERS:
        p = ps.from_env(env_of(name))
        c = CORNERS[name]
        assert (p.process, p.temp, p.vdd) == (c["process"], c["temp"], c["vdd"])
    # one preset a corner, no two corners on one preset
    assert len({id(at(n)) for n in CORNERS}) == len(CORNERS) == len(ps.PRESETS)


def test_known_presets_and_the_two_that_share_a_supply():
    assert (at("tt").band, at("tt").trim, at("tt").vinit, at("tt").ncyc) == (1, 3, 0.785, 79)
    assert (at("ss_hot").band, at("ss_hot").trim, at("ss_hot").vinit, at("ss_hot").ncyc) == (0, 7, 0.735, 105)
    assert (at("ff_cold").band, at("ff_cold").trim, at("ff_cold").vinit, at("ff_cold").ncyc) == (3, 0, 0.83, 66)
    # ff at -40 C and at 125 C have the same supply: the temperature tells them apart
    cold, hot = ps.preset("ff", -40, 1.89), ps.preset("ff", 125, 1.89)
    assert cold is not hot and not cold.provisional and hot.provisional
    assert ps.preset("ss", 125, 1.71) is not ps.preset("ss", -40, 1.71)
    # within the tolerances, the same preset
    assert ps.preset("tt", 27.2, 1.8004) is at("tt")


def test_provisional_presets_say_so():
    for name in ("ss_cold", "ff_hot"):
        p = at(name)
        assert p.provisional and p.chosen.startswith("provisional: no run chose") and p.settled is None
    for name in ("tt", "ss_hot", "ff_cold"):
        p = at(name)
        assert not p.provisional and "signoff sim" in p.chosen and p.settled is not None


@pytest.mark.parametrize("cond", [("tt", 125, 1.8), ("ff", 27, 1.89), ("fs", 27, 1.8), ("tt", 27, 1.9),
                                  ("ss", -40, 1.8), ("tt", 27, 1.802), ("TT", 27, 1.8)])
def test_a_condition_without_a_preset_fails(cond):
    with pytest.raises(ps.PresetError, match="no preset for"):
        ps.preset(*cond)


def test_missing_or_garbled_conditions_fail():
    good = env_of("tt")
    for key in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        bad = dict(good)
        del bad[key]
        with pytest.raises(ps.PresetError, match=key):
            ps.from_env(bad)
    with pytest.raises(ps.PresetError):
        ps.from_env(dict(good, SIGNOFF_TEMP="hot"))
    with pytest.raises(ps.PresetError):
        ps.from_env(dict(good, SIGNOFF_VDD="nan"))
    with pytest.raises(ps.PresetError):
        ps.preset("tt", None, 1.8)


def test_a_preset_out_of_range_or_twice_fails():
    p = at("tt")
    for bad in (dict(band=4), dict(trim=8), dict(vinit=2.0), dict(slope=6e-9), dict(ncyc=21)):
        with pytest.raises(ps.PresetError):
            ps.preset("tt", 27, 1.8, presets=(dataclasses.replace(p, **bad),))
    with pytest.raises(ps.PresetError, match="2 presets"):
        ps.preset("tt", 27, 1.8, presets=(p, dataclasses.replace(p, band=2)))


def test_loop_counts_judge_only_settled_cycles():
    """The loop bench judges the last 20 of its tracked edges k = 0 .. ncyc - 2, from k = ncyc - 21:
    that edge lies 4 edges after the one from which the longer run settled."""
    for name in ("tt", "ss_hot", "ff_cold"):
        p = at(name)
        assert p.ncyc == ps.settled_cycles(p.settled)
        assert p.ncyc - 1 - ps.JUDGED == p.settled + ps.MARGIN
    assert ps.settled_cycles(54) == 79 and ps.settled_cycles(80) == 105
    # a count one cycle short fails the rule
    assert 78 - 1 - ps.JUDGED < 54 + ps.MARGIN


def test_search_start():
    tt = at("tt")
    assert ps.search_start(tt, 200) == (0.8158, -5.9e-9)
    assert ps.search_start(tt, 150) == (0.66, -8.0e-9)
    assert ps.search_start(tt, 175) == (0.8158, -5.9e-9)      # no typed start there: 200 MHz's
    assert ps.search_start(at("ss_hot"), 150) == (0.7772, -4.0e-9)
    assert ps.search_start(at("ff_cold"), 200) == (0.8584, -6.7e-9)


# ---- the benches use the same presets ----------------------------------------------------------
def mismatch_band(vdd):
    text = (ROOT / "benches" / "mismatch.sp").read_text()
    bit0 = re.search(r"^\.param bit0 = \{(.+)\}\s*$", text, re.M)
    bit1 = re.search(r"^\.param bit1 = (\S+)\s*$", text, re.M)
    assert bit0 and bit1, "mismatch.sp: its band's .param bit0 (brace expression) and bit1"
    return ternary(bit0.group(1), vdd) + 2 * float(bit1.group(1))


def mismatch_corners():
    """The corners at which a row runs the mismatch bench (its rows' corners)."""
    rows = [r for r in LIMITS["spec"] if r["figure"].startswith("mismatch.")]
    assert rows
    return sorted({c for r in rows for c in r.get("corners", CORNERS)})


def test_the_benches_take_the_same_preset():
    for name in CORNERS:
        p = at(name)
        # the loop bench: its settings and the deck it writes
        values = lb.settings(ps.from_env(env_of(name)), {})
        assert values == dict(band=p.band, trimcode=p.trim, vinit=p.vinit, ncyc=p.ncyc)
        deck, _ = ld.loop_deck(E, values)
        for line in (f".param band={p.band}", f".param trimcode={p.trim}", f".param vinit={p.vinit:g}",
                     f".param ncyc={p.ncyc}"):
            assert f"\n{line}\n" in deck, (name, line)
        # the jitter bench: its circuit's band and trim, its search start
        net, got = jb.loop_circuit(p)
        assert got == dict(band=p.band, trim=p.trim)
        assert f"\n.param band={p.band}\n" in net and f"\n.param trimcode={p.trim}\n" in net
        assert ps.search_start(p, 200) == (p.vlock, p.slope)
        # the line bench's operating band where it names one
        if name in line_post.LOCK_BAND:
            assert line_post.LOCK_BAND[name] == p.band
    # the mismatch deck, at each corner that a row runs it at
    corners = mismatch_corners()
    assert corners == ["ss_hot", "tt"]
    for name in corners:
        assert mismatch_band(CORNERS[name]["vdd"]) == at(name).band, name


def test_the_check_sees_a_preset_that_differs():
    # a jitter circuit given another band does not match the loop bench's deck
    p = at("ss_hot")
    net, _ = jb.loop_circuit(dataclasses.replace(p, band=1))
    assert f"\n.param band={p.band}\n" not in net
    # the mismatch deck's band at ss_hot's supply is 00, at tt's 01: swapped, the check fails
    assert mismatch_band(1.71) == 0 and mismatch_band(1.8) == 1
    assert mismatch_band(CORNERS["ss_hot"]["vdd"]) != at("tt").band


def test_loop_sp_defaults_are_the_typical_preset():
    """loop.sp holds plain numbers (the agreement bench parses them); run by hand, it is the loop
    bench at tt."""
    d = ld.defaults(ld.LOOP_SP.read_text())
    p = at("tt")
    assert (d["band"], d["trimcode"], d["vinit"], d["ncyc"]) == (p.band, p.trim, p.vinit, p.ncyc)
    assert "vdd <" not in ld.LOOP_SP.read_text() and "vdd >" not in ld.LOOP_SP.read_text()


# ---- the mismatch deck's search start --------------------------------------------------------
def ternary(expr: str, vdd: float) -> float:
    """ngspice's 'c ? a : b' (b may nest in parentheses) with c a comparison of vdd."""
    expr = expr.strip()
    while expr.startswith("(") and expr.endswith(")"):
        expr = expr[1:-1].strip()
    if "?" not in expr:
        return float(expr)
    cond, rest = expr.split("?", 1)
    depth = 0
    for i, ch in enumerate(rest):
        depth += (ch == "(") - (ch == ")")
        if ch == ":" and depth == 0:
            a, b = rest[:i], rest[i + 1:]
            break
    m = re.fullmatch(r"\s*vdd\s*([<>])\s*([0-9.]+)\s*", cond)
    assert m, f"unexpected condition {cond!r}"
    hold = vdd < float(m.group(2)) if m.group(1) == "<" else vdd > float(m.group(2))
    return ternary(a if hold else b, vdd)


# The mismatch deck's search: its first step's slope, gstart + gcurv * residual, used within a
# window of residuals, must stay negative (D falls as VCTRL rises) over that window at each
# corner, or the first step would go the wrong way. The stop tolerance times the figure's largest
# measured sensitivity to the residual (benches/mismatch.sp's header: 0.017 ps per ps) must stay
# under 0.02 ps.
SENSITIVITY_PS_PER_PS = 0.017
MOVE_MAX_PS = 0.02


def si(text: str) -> float:
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def mismatch_control(name: str) -> str:
    m = re.search(rf"^\s*let {name} = (\S+)\s*$", (ROOT / "benches" / "mismatch.sp").read_text(), re.M)
    assert m, f"mismatch.sp: no 'let {name}'"
    return m.group(1)


def first_slope_negative(gstart: float, gcurv: float, window: float) -> bool:
    return all(gstart + gcurv * r < 0 for r in (-window, 0.0, window))


def brace_param(deck: str, name: str, vdd: float) -> float:
    m = re.search(rf"^\.param {name} = \{{(.+)\}}\s*$", (ROOT / "benches" / deck).read_text(), re.M)
    assert m, f"{deck}: no brace expression for {name}"
    expr = re.sub(r"(-?[0-9.]+)([npf])\b", lambda g: repr(si(g.group(1) + g.group(2))), m.group(1))
    return ternary(expr, vdd)


def test_mismatch_search_first_slope_and_tolerance():
    text = (ROOT / "benches" / "mismatch.sp").read_text()
    m = re.search(r"if abs\(resid\) < (\S+)\n\s*let slope = gstart \+ gcurv\*resid", text)
    assert m, "mismatch.sp: the first step's tilted slope and its window"
    window = si(m.group(1))
    for corner in mismatch_corners():
        vdd = CORNERS[corner]["vdd"]
        gstart = brace_param("mismatch.sp", "gstart", vdd)
        gcurv = brace_param("mismatch.sp", "gcurv", vdd)
        print(corner, "gstart", gstart, "gcurv", gcurv, "window", window)
        assert first_slope_negative(gstart, gcurv, window)
    tol = si(mismatch_control("tol"))
    print("tol", tol, "largest move", tol * 1e12 * SENSITIVITY_PS_PER_PS, "ps")
    assert 0 < tol * 1e12 * SENSITIVITY_PS_PER_PS < MOVE_MAX_PS
    # a tilt that turns the slope positive within the window is caught, and so is a 2 ps tolerance
    assert not first_slope_negative(-5.895e-9, -100.0, 100e-12)
    assert not 2e-12 * 1e12 * SENSITIVITY_PS_PER_PS < MOVE_MAX_PS
