"""The pump bench's two decks (benches/pump_bench.py), made from benches/pump.sp's own sections.

benches/pump.sp is one plain deck: a static instance (odtap_cp with its own odtap_bias and, as its
reference, a whole extracted odtap_vcdl) for the DC sweeps, and a PFD-driven copy for a transient.
Run as one deck, the idle copy of each part is simulated with the other: the unpowered PFD-driven
copy at every DC point, and the whole static instance at every time step of the transient. The
command bench runs the two parts as two decks instead, each in its own folder under $SIGNOFF_DIR
(odtap.blocks.run_decks, at most two at once):
  static   pump.sp's common and static sections, the static instance's line cut to its bias chain
           (odtap.blocks._static_net with cut, odtap.blocks.vcdl_dc_cut: exact in DC with the
           cells idle), and the .control section's common and static parts: the same sweeps,
           written to the same st_c<COMP>_k<code>_<up|dn>.txt tables (in a mismatch sample the
           four code 4 points at VCTRL_LOCK)
  dynamic  pump.sp's common and dynamic sections (the PFD-driven copy with its own whole
           extracted line) and the .control section's common and dynamic parts: the same
           transient, written to dyn.txt and dyn_mode.txt
The .control section is cut at its markers ("* ---- static sweeps", "* ---- dynamic run"); the
lines between "* -- one deck only" and "* -- end" serve the one deck alone (they switch between the
two copies) and are left out of both decks. Every source that a part alters must be in that deck's
netlist, or the cut raises.

In a nominal run two one-point decks (odtap.blocks.pump_cut_check_decks) check the cut against the
whole extracted line, as the model bench does, and the bench fails unless they agree within
odtap.blocks.CUT_CHECK_TOL.

Mismatch: the kit draws each device's mismatch (AGAUSS in the parameters of its subcircuit) from
ngspice's generator, seeded by the header's `.option seed`, once per device instance in the order
the netlist expands. Two decks from one seed would draw the same sequence of values, so that the
first devices of the static deck (the amplifier's odtap_bias) would repeat the draws of the first
devices of the dynamic deck (the kit buffers and odtap_pfd), and so on. The one deck drew one
sequence for all its devices, each device its own value. To keep every device's value its own,
the dynamic deck of a sample draws from its own seed, dynamic_seed(SIGNOFF_SEED), given by an
`.option seed` line before the header's include (ngspice takes the first seed option it reads:
tests/test_pump_bench.py runs that case); the static deck keeps the header's seed. A nominal run
(MC_MM_SWITCH = 0) draws nothing, and its decks keep the header's seed.
"""
from __future__ import annotations

import re
from pathlib import Path

from odtap.blocks import (ROOT, BenchError, _sections, _static_net, control_parts, pump_cut_check,
                          pump_cut_check_decks, run_decks)

PUMP_SP = ROOT / "benches" / "pump.sp"
STATIC_MARK = "* ---- static sweeps"
DYNAMIC_MARK = "* ---- dynamic run"
SEED_OFFSET = 1_000_003           # the dynamic deck's seed: the sample's seed plus this
SEED_MAX = 2**31 - 1
# CPU seconds of each deck at tt, for run_decks' order only (the longest first)
DECK_COST = dict(dynamic=300, static=60, cutchk_full=3, cutchk_cut=2)


def controls(text: str) -> dict[str, str]:
    """The .control section of a pump.sp text cut in its parts: {'common', 'static', 'dynamic'},
    each without the one-deck-only blocks (odtap.blocks.control_parts). Raises BenchError when
    the section, a marker or the end of a one-deck-only block is missing, doubled or out of
    order."""
    return control_parts(text, [("static", STATIC_MARK), ("dynamic", DYNAMIC_MARK)], "benches/pump.sp")


def check_alters(control: str, netlist: str, what: str) -> None:
    """Every source that `control` alters must be an element of `netlist`."""
    for name in sorted(set(re.findall(r"^\s*alter\s+(\w+)", control, re.M | re.I))):
        if not re.search(rf"^{re.escape(name)}\s", netlist, re.M | re.I):
            raise BenchError(f"benches/pump.sp: the {what} deck alters {name}, which it does not hold")


def header_mode(header: str) -> tuple[bool, int | None]:
    """(mismatch sample, seed) from the sign-off header's text: MC_MM_SWITCH (every .param line
    that sets it must agree, 0 or 1) and the `.option seed` (None when there is none). Raises
    BenchError when MC_MM_SWITCH is not set, is set to two values or to another value."""
    vals = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.M | re.I)
    if not vals:
        raise BenchError("the sign-off header does not set MC_MM_SWITCH")
    if len(set(vals)) != 1 or vals[0] not in ("0", "1"):
        raise BenchError(f"the sign-off header sets MC_MM_SWITCH to {sorted(set(vals))}, not 0 or 1")
    seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)\s*$", header, re.M | re.I)
    if len(set(seeds)) > 1:
        raise BenchError(f"the sign-off header sets two seeds: {sorted(set(seeds))}")
    return vals[0] == "1", int(seeds[0]) if seeds else None


def dynamic_seed(seed: int) -> int:
    """The dynamic deck's seed in a mismatch sample."""
    if not 0 < seed <= SEED_MAX - SEED_OFFSET:
        raise BenchError(f"seed {seed} is outside 1..{SEED_MAX - SEED_OFFSET}")
    return seed + SEED_OFFSET


def _deck(e: dict, title: str, body: str, seed: int | None = None) -> str:
    pre = f".option seed={seed}\n" if seed is not None else ""
    return (f"{title}\n{pre}.include {e['SIGNOFF_HEADER']}\n.include {e['SIGNOFF_NETLIST']}\n"
            f"{body.strip()}\n.endc\n.end\n")


def decks(e: dict, seed: int | None, sample: bool) -> tuple[dict[str, str], dict[str, list[str]]]:
    """The bench's decks ({name: text}) and the files each must write. In a sample the dynamic
    deck draws from dynamic_seed(seed); a nominal run adds the cut's two check decks."""
    text = PUMP_SP.read_text()
    ctl = controls(text)
    sec = _sections(PUMP_SP)
    st_net = _static_net(e, cut=True)
    dy_net = sec["common"] + sec["dynamic"]
    check_alters(ctl["static"], st_net, "static")
    check_alters(ctl["dynamic"], dy_net, "dynamic")
    if sample and seed is None:
        raise BenchError("a mismatch sample's header sets no seed")
    out = {
        "static": _deck(e, "odtap pump bench: the static instance's sweeps (benches/pump.sp, its line "
                           "cut to the bias chain)",
                        st_net + "\n.control\n" + ctl["common"] + "\n" + ctl["static"]),
        "dynamic": _deck(e, "odtap pump bench: the PFD-driven copy's transient (benches/pump.sp)",
                         dy_net + "\n.control\n" + ctl["common"] + "\n" + ctl["dynamic"],
                         seed=dynamic_seed(seed) if sample else None),
    }
    # the tables both modes write (a nominal run writes eight more; pump_post checks them all)
    outs = {"static": [f"st_c{c}_k4_{s}.txt" for c in (1, 0) for s in ("up", "dn")],
            "dynamic": ["dyn.txt", "dyn_mode.txt"]}
    if not sample:
        for name, (txt, files) in pump_cut_check_decks(e).items():
            out[name] = txt
            outs[name] = files
    return out, outs


def run(e: dict) -> tuple[dict[str, Path], dict, bool]:
    """Run the decks for e's corner and sample: (folders, the cut check's record or {}, sample)."""
    sample, seed = header_mode(Path(e["SIGNOFF_HEADER"]).read_text())
    env_seed = e.get("SIGNOFF_SEED")
    if env_seed not in (None, "") and seed is not None and int(env_seed) != seed:
        raise BenchError(f"SIGNOFF_SEED = {env_seed} but the header's seed is {seed}")
    texts, outs = decks(e, seed, sample)
    folders = run_decks(e, texts, outs, cost=DECK_COST)
    check = {} if sample else pump_cut_check(folders)
    return folders, check, sample
