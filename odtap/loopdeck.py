"""benches/loop.sp as a deck to run through the sign-off header and netlist, with its .param lines set.

The loop bench (benches/loop_bench.py: the corner's presets from odtap/presets.py, its reference
step and the run's --at settings), the jitter bench (band and trim) and the power bench (band and
trim) all take
benches/loop.sp's text and set some of its .param lines; this module does it once for all.

  defaults(text)         loop.sp's settings: every `.param NAME = VALUE` line whose value is a
                         number (with an SI suffix or not); a brace expression is derived, not a
                         setting
  set_params(text, v)    each named .param line replaced by `.param NAME=VALUE` (signoff's own form
                         of a --at setting, so a run's deck shows what was set); a name that is not
                         a setting, a value that is not finite, a count or code that is not an
                         integer or out of its range raises LoopDeckError
  loop_deck(e, v, ...)   the whole deck: loop.sp with its settings set, its `.include
                         circuits/odtap_core.spice` replaced by odtap_core's own subcircuit
                         (odtap.blocks.core_subckt: the leaf cells are in $SIGNOFF_NETLIST), the
                         sign-off header and netlist included (odtap.blocks.deck), and, if given, its
                         transient's maximum step changed
  log_errors(text)       ngspice's error lines in a run's log (odtap.blocks.run_decks' pattern)
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from odtap.blocks import core_subckt, deck

ROOT = Path(__file__).resolve().parents[1]
LOOP_SP = ROOT / "benches" / "loop.sp"
CORE_INCLUDE = ".include circuits/odtap_core.spice"
PARAM_LINE = re.compile(r"^\.param (\w+) = (.+?)\s*$", re.M)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# counts and codes: an integer each, within its range where it has one
INTEGERS = ("ncyc", "band", "trimcode", "comp", "compsw1", "compsw2", "step_cycle")
RANGES = {"band": (0, 3), "trimcode": (0, 7), "comp": (0, 1), "ncyc": (2, 100000)}
TRAN_LINE = re.compile(r"^tran (\S+) \$&tstop 0 (\S+)$", re.M)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|aborted|timestep too small|singular matrix", re.I)


class LoopDeckError(ValueError):
    """loop.sp's text lacks a line that is needed, or a setting is not one of its settings."""


def spice_number(text: str) -> float | None:
    """A SPICE number ('5n', '0.785', '5.4k'), or None for anything else (a brace expression)."""
    m = NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def defaults(text: str) -> dict[str, float]:
    """loop.sp's settings and their values: its `.param NAME = NUMBER` lines. A name defined twice
    raises."""
    out: dict[str, float] = {}
    for name, val in PARAM_LINE.findall(text):
        x = spice_number(val)
        if x is None:
            continue
        if name in out:
            raise LoopDeckError(f"benches/loop.sp: .param {name} is set twice")
        out[name] = x
    return out


def format_value(name: str, value) -> str:
    """A setting's value as the deck gets it: an integer for a count or code, else 6 digits."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise LoopDeckError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(x):
        raise LoopDeckError(f"{name} = {value!r} is not finite")
    if name in INTEGERS:
        if x != round(x):
            raise LoopDeckError(f"{name} = {value!r} is not an integer")
        lo, hi = RANGES.get(name, (0, math.inf))
        if not lo <= x <= hi:
            raise LoopDeckError(f"{name} = {value!r} lies outside {lo}..{hi}")
        return str(int(round(x)))
    return f"{x:.6g}"


def set_params(text: str, values: dict) -> str:
    """loop.sp's text with each setting in `values` on its own .param line as `.param NAME=VALUE`."""
    have = defaults(text)
    unknown = sorted(n for n in values if n not in have)
    if unknown:
        raise LoopDeckError(f"benches/loop.sp has no setting {', '.join(unknown)} (its settings: "
                            f"{', '.join(sorted(have))})")
    for name, value in values.items():
        new = f".param {name}={format_value(name, value)}"
        text, n = re.subn(rf"^\.param {name} = .+?\s*$", lambda _: new, text, flags=re.M)
        if n != 1:
            raise LoopDeckError(f"benches/loop.sp: {n} lines '.param {name} = ...', one expected")
    return text


def loop_deck(e: dict, values: dict, maxstep: float | None = None,
              text: str | None = None) -> tuple[str, dict[str, float]]:
    """The deck to run (module docstring) and loop.sp's own settings (its defaults)."""
    text = LOOP_SP.read_text() if text is None else text
    params = defaults(text)
    text = set_params(text, values)
    tran = TRAN_LINE.search(text)
    if not tran:
        raise LoopDeckError("benches/loop.sp: no 'tran STEP $&tstop 0 MAXSTEP' line")
    if maxstep is not None:
        text = text.replace(tran.group(0), f"tran {tran.group(1)} $&tstop 0 {maxstep * 1e12:.4g}p")
    if text.count(CORE_INCLUDE) != 1:
        raise LoopDeckError(f"benches/loop.sp does not hold '{CORE_INCLUDE}' once")
    lines = text.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    rest = rest.replace(CORE_INCLUDE, core_subckt())
    rest = re.sub(r"^\.end\s*$", "", rest, flags=re.M)
    return deck(e, title, rest), params


def log_errors(text: str) -> list[str]:
    """ngspice's error lines in a run's log (the echoed title, "Circuit: ...", may hold the word)."""
    return [ln for ln in text.splitlines() if ERROR_LINE.search(ln) and not ln.startswith("Circuit:")]
