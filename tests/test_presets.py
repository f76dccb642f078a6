"""The loop's presets by the corner's conditions (odtap/presets.py): every locked corner has one, a
condition without one fails, and the loop bench, the jitter bench and the power bench use the same
band and trim at each corner; the band at each corner is the line bench's operating band on the
model bench's measured tables (tests/cases/); benches/mismatch.sp chooses its band in the run and
keys nothing by the supply."""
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
    assert (at("tt").band, at("tt").trim, at("tt").vinit, at("tt").ncyc) == (2, 1, 0.94, 86)
    assert (at("ss_hot").band, at("ss_hot").trim, at("ss_hot").vinit, at("ss_hot").ncyc) == (1, 3, 0.99, 95)
    assert (at("ff_cold").band, at("ff_cold").trim, at("ff_cold").vinit, at("ff_cold").ncyc) == (3, 0, 0.835, 63)
    assert (at("ss_cold").band, at("ss_cold").trim, at("ss_cold").vinit, at("ss_cold").ncyc) == (0, 7, 0.86, 108)
    assert (at("ff_hot").band, at("ff_hot").trim, at("ff_hot").vinit, at("ff_hot").ncyc) == (3, 0, 0.815, 67)
    # ff at -40 C and at 125 C have the same supply: the temperature tells them apart
    cold, hot = ps.preset("ff", -40, 1.89), ps.preset("ff", 125, 1.89)
    assert cold is not hot and (cold.vinit, cold.vlock) != (hot.vinit, hot.vlock)
    assert ps.preset("ss", 125, 1.71) is not ps.preset("ss", -40, 1.71)
    # within the tolerances, the same preset
    assert ps.preset("tt", 27.2, 1.8004) is at("tt")


def test_every_preset_names_the_run_that_chose_it():
    for name in CORNERS:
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
    for name in CORNERS:
        p = at(name)
        assert p.ncyc == ps.settled_cycles(p.settled)
        assert p.ncyc - 1 - ps.JUDGED == p.settled + ps.MARGIN
    assert ps.settled_cycles(61) == 86 and ps.settled_cycles(83) == 108
    # a count one cycle short fails the rule
    assert 78 - 1 - ps.JUDGED < 54 + ps.MARGIN


def test_search_start():
    tt = at("tt")
    assert ps.search_start(tt, 200) == (0.976, -4.72e-9)
    assert ps.search_start(tt, 150) == (0.749, -11.4e-9)
    assert ps.search_start(tt, 175) == (0.976, -4.72e-9)      # no typed start there: 200 MHz's
    assert ps.search_start(at("ss_hot"), 150) == (1.055, -2.77e-9)
    assert ps.search_start(at("ff_cold"), 200) == (0.8673, -7.12e-9)
    assert ps.search_start(at("ff_hot"), 200) == (0.8473, -6.05e-9)


# ---- the benches use the same presets ----------------------------------------------------------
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
        # the run: the preset's cycles, then its reference step and the post cycles after it
        assert values == dict(band=p.band, trimcode=p.trim, vinit=p.vinit, ncyc=p.ncyc + p.post,
                              step_ps=300.0, step_cycle=p.ncyc)
        deck, _ = ld.loop_deck(E, values)
        for line in (f".param band={p.band}", f".param trimcode={p.trim}", f".param vinit={p.vinit:g}",
                     f".param ncyc={p.ncyc + p.post}", f".param step_cycle={p.ncyc}", ".param step_ps=300"):
            assert f"\n{line}\n" in deck, (name, line)
        # the jitter bench: its circuit's band and trim, its search start
        net, got = jb.loop_circuit(p)
        assert got == dict(band=p.band, trim=p.trim)
        assert f"\n.param band={p.band}\n" in net and f"\n.param trimcode={p.trim}\n" in net
        assert ps.search_start(p, 200) == (p.vlock, p.slope)
    # the mismatch deck runs at the corners of its rows and finds its band in the run
    assert mismatch_corners() == ["ss_hot", "tt"]


def test_the_check_sees_a_preset_that_differs():
    # a jitter circuit given another band does not match the loop bench's deck
    p = at("ss_hot")
    net, _ = jb.loop_circuit(dataclasses.replace(p, band=(p.band + 1) % 4))
    assert f"\n.param band={p.band}\n" not in net


def test_loop_sp_defaults_are_the_typical_preset():
    """loop.sp holds plain numbers (odtap.loopdeck parses them); run by hand, it is the loop bench
    at tt without its reference step."""
    d = ld.defaults(ld.LOOP_SP.read_text())
    p = at("tt")
    assert (d["band"], d["trimcode"], d["vinit"], d["ncyc"]) == (p.band, p.trim, p.vinit, p.ncyc)
    assert d["step_ps"] == 0
    assert "vdd <" not in ld.LOOP_SP.read_text() and "vdd >" not in ld.LOOP_SP.read_text()


# ---- the mismatch deck's search start --------------------------------------------------------
def operating_band_of_cases(corner: str) -> int:
    """line_post.operating_band on tests/cases/blocks_<corner>.json: each band's 200 MHz lock
    VCTRL inside the held window of the record's own detector thresholds."""
    import numpy as np
    from odtap import model as md
    b = md.Blocks.from_json(ROOT / "tests" / "cases" / f"blocks_{corner}.json")
    lo, hi = b.held_window()
    inside = (b.vgrid >= lo) & (b.vgrid <= hi)
    lock5 = {}
    for k in md.BANDS:
        d = np.asarray(b.delay[k])[inside]
        lock5[k] = (float(np.interp(5e-9, d[::-1], b.vgrid[inside][::-1]))
                    if d.min() <= 5e-9 <= d.max() else None)
    return line_post.operating_band(lock5, lo, hi)


def search_band_of_cases(corner: str) -> int:
    """The band that the logic's search (odtap.search, the RTL's trims) locks at 200 MHz on
    tests/cases/blocks_<corner>.json, with the held window of the record's own thresholds."""
    from odtap import model as md
    from odtap import search as srch
    b = md.Blocks.from_json(ROOT / "tests" / "cases" / f"blocks_{corner}.json")
    return srch.search(b, 5e-9, window=b.held_window(), trims=md.band_trims()).band


def test_loop_preset_is_the_search_band_and_mismatch_keys_nothing_by_the_supply():
    """The loop's preset band and trim are the logic's at 200 MHz on the measured cases. The line
    bench's operating band (nearest the window's middle) is not, at tt and ss_hot (signoff/pending,
    mismatch.band_rule): the test prints both."""
    from odtap import model as md
    cases = sorted(p.stem[len("blocks_"):] for p in (ROOT / "tests" / "cases").glob("blocks_*.json"))
    assert sorted(cases) == sorted(CORNERS)
    for corner in cases:
        print(corner, "search", search_band_of_cases(corner), "line bench's rule", operating_band_of_cases(corner))
        assert at(corner).band == search_band_of_cases(corner), corner
        assert at(corner).trim == md.band_trims()[at(corner).band], corner
    text = (ROOT / "benches" / "mismatch.sp").read_text()
    assert not re.search(r"^\.param .*\{[^}]*\bvdd\b[^}]*\?", text, re.M), \
        "mismatch.sp chooses by the supply"


VECTOR = re.compile(r"\b([vi])\(([^()\s]+)\)", re.I)


def unsaved(deck_text: str) -> set:
    """Vectors that the deck's .control blocks read (wrdata, let, echo) but its .save lines leave
    out; with no .save line ngspice keeps every vector, so nothing is missing then."""
    saves = [ln for ln in deck_text.splitlines() if ln.lower().startswith(".save")]
    if not saves:
        return set()
    saved = {(k.lower(), n.lower()) for ln in saves for k, n in VECTOR.findall(ln)}
    read, inside = set(), False
    for ln in deck_text.splitlines():
        low = ln.strip().lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside and not low.startswith("*"):
            read |= {(k.lower(), n.lower()) for k, n in VECTOR.findall(ln)}
    return read - saved


def test_loop_deck_saves_every_vector_its_control_blocks_read():
    text = (ROOT / "benches" / "loop.sp").read_text()
    assert re.search(r"^\.save ", text, re.M), "benches/loop.sp keeps every vector (no .save)"
    read = {("v", "p0"), ("v", "p8"), ("v", "vctrl"), ("v", "clkout"), ("i", "vcore"),
            ("v", "q3"), ("v", "xcore.xpfd.ck_u"), ("v", "xcore.p7"), ("v", "ref")}
    missing = unsaved(text)
    print("unsaved:", sorted(missing))
    assert not missing
    # the check sees a vector that is read and not saved
    for k, n in read:
        cut = re.sub(rf"(^\.save\b.*?)\s{k}\({re.escape(n)}\)", r"\1", text, count=1, flags=re.M | re.I)
        assert cut != text, f"{k}({n}) is not on a .save line"
        assert unsaved(cut) == {(k, n)}


# The mismatch deck's search: the stop tolerance times the figure's largest measured sensitivity
# to the residual (benches/mismatch.sp's header: 0.017 ps per ps) must stay under 0.02 ps.
SENSITIVITY_PS_PER_PS = 0.017
MOVE_MAX_PS = 0.02


def si(text: str) -> float:
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def mismatch_control(name: str) -> str:
    m = re.search(rf"^\s*let {name} = (\S+)\s*$", (ROOT / "benches" / "mismatch.sp").read_text(), re.M)
    assert m, f"mismatch.sp: no 'let {name}'"
    return m.group(1)


def test_mismatch_search_tolerance():
    tol = si(mismatch_control("tol"))
    print("tol", tol, "largest move", tol * 1e12 * SENSITIVITY_PS_PER_PS, "ps")
    assert 0 < tol * 1e12 * SENSITIVITY_PS_PER_PS < MOVE_MAX_PS
    # a 2 ps tolerance is caught
    assert not 2e-12 * 1e12 * SENSITIVITY_PS_PER_PS < MOVE_MAX_PS
