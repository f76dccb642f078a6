"""The per-corner band that benches/loop.sp presets (told apart by the supply, since a deck is not
told the corner's name) is the band that the logic locks at each corner: the line bench's
operating band (benches/line_post.py's operating_band, a rule on the line's own tables) on the
model bench's measured tables of each corner; benches/mismatch.sp chooses its band in the run and
keys nothing by the supply. This test holds them together."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import line_post  # noqa: E402

VDD = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}


def param(deck: str, name: str, vdd: float) -> float:
    m = re.search(rf"^\.param {name} = \{{(.+)\}}\s*$", (ROOT / "benches" / deck).read_text(), re.M)
    assert m, f"{deck}: no brace expression for {name}"
    return ternary(m.group(1), vdd)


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


def test_loop_preset_is_the_operating_band_and_mismatch_keys_nothing_by_the_supply():
    for corner, vdd in VDD.items():
        assert param("loop.sp", "band", vdd) == operating_band_of_cases(corner)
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


# Tracked edge from which the phase error stays within 0.2 ps of the mean of the last 20, measured
# on the loop deck run longer at each corner (benches/loop.sp's header names the runs), and the
# cycles of margin kept after it.
SETTLED = {"tt": 54, "ss_hot": 80, "ff_cold": 41}
MARGIN = 4
JUDGED = 20


def judged_from(ncyc: int) -> int:
    """The first judged tracked edge of an ncyc-cycle run: edges k = 0 .. ncyc - 2 are tracked
    (P0_(k+1) must lie in the run), the last JUDGED of them judged."""
    return ncyc - 1 - JUDGED


def test_loop_counts_judge_only_settled_cycles():
    for corner, vdd in VDD.items():
        n = param("loop.sp", "ncyc", vdd)
        print(corner, "ncyc", n, "judged from edge", judged_from(int(n)), "settled from", SETTLED[corner])
        assert n == int(n)
        assert judged_from(int(n)) >= SETTLED[corner] + MARGIN
    # a count one cycle short of the margin fails
    assert not judged_from(SETTLED["tt"] + MARGIN + JUDGED) >= SETTLED["tt"] + MARGIN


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
