"""Supply power of each block of odtap_core in the locked loop (the power bench).

The loop bench (benches/loop.sp) gives the core's power from one supply source. This module
makes the same deck with every block on a supply source of its own, so that each block's share
can be read. Both are made from the sources, not copied:

  split_core(core)    odtap_core's subcircuit (odtap.blocks.core_subckt) as odtap_core_split: each
                      block instance whose first pin is VDD (Xbias, Xline, Xpfd, Xcp, Xcomb,
                      Xobuf, Xvwin, Xsamp) gets its own supply pin VDD_<INST>, appended to the
                      ports; everything else stays on VDD (the tap-load inverters and their
                      dummies, "tap loads" below; the loop capacitor and the wires draw nothing).
                      The nodes and devices are those of odtap_core.
  power_deck(loop, split, ...)
                      benches/loop.sp's text with odtap_core replaced by odtap_core_split, the
                      core's one source Vcore by one source a block (all at {vdd}: an ideal
                      source a pin, so every node sees what it sees in the loop bench), VCTRL
                      started at the loop's lock point (so the loop starts locked, and the run
                      needs no settling from a start error), NCYC cycles at a 25 ps maximum step,
                      and its own .save and .control: the mean of each source's current over the
                      last NAVG cycles.

    P_block = VDD * mean(-i(V_block))  over the last NAVG reference cycles (measure.power)
    P_core  = sum of P_block           (the loop bench's power_mw, which also counts
                                        the tap loads, under the same name)

The deck is a locked loop (PFDEN released as in the loop bench) in the corner's preset band and
trim, started at the lock point that the loop bench's settling runs found there (odtap/presets.py
by the corner's conditions, vlock: vctrl_lock_v 0.8158 / 0.7772 / 0.8584 V at tt / ss_hot /
ff_cold; provisional at ss_cold and ff_hot); its own figures say whether it stayed there: the
line delay D = t(P8) - t(P0) of the launch of each averaged cycle against the period
(lock_dev_ps, the largest |D - T|) and the drift of VCTRL over the averaged cycles
(vctrl_drift_mv).
"""
from __future__ import annotations

import re

BLOCKS = ("Xbias", "Xline", "Xpfd", "Xcp", "Xcomb", "Xobuf", "Xvwin", "Xsamp")
NAMES = {"Xbias": "bias", "Xline": "line", "Xpfd": "pfd", "Xcp": "pump", "Xcomb": "comb",
         "Xobuf": "obuf", "Xvwin": "vwin", "Xsamp": "tapsamp"}
NCYC = 30          # reference cycles a run (at ss_hot 14 left the first edge's 20 ps in the window)
NAVG = 8           # the last NAVG of them are averaged
MAXSTEP = "25p"    # 200 steps a 5 ns cycle: currents, not edge times, are read


class PowerError(RuntimeError):
    """A deck that can't be made from the sources as they are."""


def split_core(core: str) -> str:
    """odtap_core's subcircuit with each block on its own supply pin (module docstring)."""
    lines = core.splitlines()
    head = re.match(r"^\.subckt odtap_core (.*)$", lines[0])
    if not head or not lines[-1].startswith(".ends odtap_core"):
        raise PowerError("core_subckt() is not one .subckt odtap_core ... .ends odtap_core")
    out = [f".subckt odtap_core_split {head.group(1)} " + " ".join(f"VDD_{b[1:].upper()}" for b in BLOCKS)]
    seen = set()
    for ln in lines[1:-1]:
        tok = ln.split()
        if tok and tok[0] in BLOCKS:
            if tok[1] != "VDD":
                raise PowerError(f"{tok[0]}'s first pin is {tok[1]}, not VDD")
            tok[1] = f"VDD_{tok[0][1:].upper()}"
            seen.add(tok[0])
            ln = " ".join(tok)
        out.append(ln)
    missing = [b for b in BLOCKS if b not in seen]
    if missing:
        raise PowerError(f"odtap_core has no instance {', '.join(missing)}")
    out.append(".ends odtap_core_split")
    return "\n".join(out) + "\n"


def _replace_one(text: str, pattern: str, new: str, what: str) -> str:
    got, n = re.subn(pattern, new, text, count=0, flags=re.M)
    if n != 1:
        raise PowerError(f"benches/loop.sp: {what} found {n} times, not once")
    return got


def power_deck(loop: str, split: str, vlock: float) -> str:
    """The power bench's deck body from benches/loop.sp's text (its band and trim set to the
    corner's preset), split_core()'s subcircuit and the loop's lock point vlock (V; the corner's
    preset, odtap/presets.py) (module docstring). The title line and the harness (REF, controls,
    loads) are loop.sp's."""
    if not 0 < vlock < 2:
        raise PowerError(f"a lock point of {vlock!r} V")
    if ".save" not in loop:
        raise PowerError("benches/loop.sp has no .save line")
    body = loop.split("\n.save", 1)[0]
    body = re.sub(r"\n\* only what the control blocks below[^\n]*$", "", body)   # loop.sp's .save comment
    body = _replace_one(body, r"^\.include circuits/odtap_core\.spice\s*$", "", "its core's .include")
    body = _replace_one(body, r"^\.param ncyc = .*$", f".param ncyc = {NCYC}", "its .param ncyc")
    body = _replace_one(body, r"^\.param vinit = .*$", f".param vinit = {vlock:.6g}", "its .param vinit")
    sources = "\n".join(f"Vp_{NAMES[b]} vdd_{NAMES[b]} 0 {{vdd}}" for b in BLOCKS)
    body = _replace_one(body, r"^Vcore vdd 0 \{vdd\}\s*$",
                        "Vcore vdd 0 {vdd}\n* one supply source a block (the power bench)\n" + sources,
                        "its core source Vcore")
    pins = " ".join(f"vdd_{NAMES[b]}" for b in BLOCKS)
    body = _replace_one(body, r"^(Xcore vdd 0 ref .*) odtap_core\s*$", rf"\1 {pins} odtap_core_split",
                        "its Xcore line")
    body = body.split("\n", 1)[1]        # the title line is the caller's
    cur = " ".join(f"i(vp_{NAMES[b]})" for b in BLOCKS)
    return f"""{split}
{body.rstrip()}
.save v(p0) v(p8) v(vctrl) v(vdd) i(vcore) {cur}
.ic v(vctrl) = {{vinit}}
.option method=trap klu
.control
tran {MAXSTEP} $&tstop 0 {MAXSTEP}
set wr_singlescale
set wr_vecnames
wrdata power.txt v(p0) v(p8) v(vctrl) v(vdd) i(vcore) {cur}
echo "tref = $&tref" > power.param
echo "cycles = $&ncyc" >> power.param
.endc
"""


def block_powers(wave: dict, tref: float, cycles: int, vdd: float) -> dict[str, float]:
    """Each block's mean supply power (W) over the last NAVG cycles of the run, from power.txt's
    columns (i(vp_NAME) is the current into each source's + node: the block draws -i), and the
    tap loads' from the core's own source Vcore, which keeps them."""
    from odtap import measure as ms
    t = ms.column(wave, "time")
    t1 = cycles * tref
    t0 = t1 - NAVG * tref
    t1 = min(t1, float(t[-1]))
    out = {"taploads": ms.power(t, -ms.column(wave, "i(vcore)"), vdd, t0, t1)}
    for b in BLOCKS:
        n = NAMES[b]
        out[n] = ms.power(t, -ms.column(wave, f"i(vp_{n})"), vdd, t0, t1)
    return out
