"""The per-corner band that the decks preset (benches/loop.sp, benches/mismatch.sp: told apart by
the supply, since a deck is not told the corner's name) is the line bench's LOCK_BAND, the band
that the logic locks at each corner; the three copies can't share code, so this test holds them
together."""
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


def test_loop_and_mismatch_presets_are_the_logic_band():
    for corner, vdd in VDD.items():
        assert param("loop.sp", "band", vdd) == line_post.LOCK_BAND[corner]
    for corner in ("tt", "ss_hot"):
        band = param("mismatch.sp", "bit0", VDD[corner]) + 2 * float(
            re.search(r"^\.param bit1 = (\S+)$", (ROOT / "benches" / "mismatch.sp").read_text(), re.M).group(1))
        assert band == line_post.LOCK_BAND[corner]
