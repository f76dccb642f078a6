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
           extracted line) and the .control section's common part and its COMP = 1 run: the
           same transient, written to dyn1.txt and dyn_mode.txt
  dynamic0 the same netlist and the .control section's COMP = 0 run: dyn0.txt and dyn_mode.txt
The .control section is cut at its markers ("* ---- static sweeps", "* ---- dynamic run, COMP = 1",
"* ---- dynamic run, COMP = 0"); the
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
the dynamic decks of a sample draw from their own seed, dynamic_seed(SIGNOFF_SEED), given by an
`.option seed` line before the header's include (ngspice takes the first seed option it reads:
tests/test_pump_bench.py runs that case); the static deck keeps the header's seed. The two dynamic
decks (COMP = 1 and COMP = 0) hold the same netlist and draw from the same seed, so that every
device of the PFD-driven copy draws the same value in both: the pair is one sample of one circuit
in its two modes, as the one deck's two runs are (AGAUSS is drawn when the netlist is read, not
at each analysis). A nominal run (MC_MM_SWITCH = 0) draws nothing, and its decks keep the
header's seed.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from odtap import measure as ms
from odtap.blocks import (ROOT, BenchError, _sections, _static_net, control_parts, pump_cut_check,
                          pump_cut_check_decks, run_decks)

PUMP_SP = ROOT / "benches" / "pump.sp"
STATIC_MARK = "* ---- static sweeps"
DYNAMIC_MARK = "* ---- dynamic run, COMP = 1"
DYNAMIC0_MARK = "* ---- dynamic run, COMP = 0"
SEED_OFFSET = 1_000_003           # the dynamic deck's seed: the sample's seed plus this
SEED_MAX = 2**31 - 1
# CPU seconds of each deck at tt, for run_decks' order only (the longest first)
DECK_COST = dict(dynamic=80, dynamic0=70, static=15, cutchk_full=3, cutchk_cut=2)


def controls(text: str) -> dict[str, str]:
    """The .control section of a pump.sp text cut in its parts: {'common', 'static', 'dynamic'
    (the COMP = 1 run), 'dynamic0' (the COMP = 0 run)},
    each without the one-deck-only blocks (odtap.blocks.control_parts). Raises BenchError when
    the section, a marker or the end of a one-deck-only block is missing, doubled or out of
    order."""
    return control_parts(text, [("static", STATIC_MARK), ("dynamic", DYNAMIC_MARK),
                                ("dynamic0", DYNAMIC0_MARK)], "benches/pump.sp")


def check_alters(control: str, netlist: str, what: str) -> None:
    """Every source that `control` alters (alter NAME, alter @NAME[...]) must be an element of
    `netlist`."""
    for name in sorted(set(re.findall(r"^\s*alter\s+@?(\w+)", control, re.M | re.I))):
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
    decks (COMP = 1 and COMP = 0) draw from dynamic_seed(seed), both the same draws; a nominal
    run adds the cut's two check decks."""
    text = PUMP_SP.read_text()
    ctl = controls(text)
    sec = _sections(PUMP_SP)
    st_net = _static_net(e, cut=True)
    dy_net = sec["common"] + sec["dynamic"]
    check_alters(ctl["static"], st_net, "static")
    check_alters(ctl["dynamic"], dy_net, "dynamic")
    check_alters(ctl["dynamic0"], dy_net, "dynamic0")
    if sample and seed is None:
        raise BenchError("a mismatch sample's header sets no seed")
    out = {
        "static": _deck(e, "odtap pump bench: the static instance's sweeps (benches/pump.sp, its line "
                           "cut to the bias chain)",
                        st_net + "\n.control\n" + ctl["common"] + "\n" + ctl["static"]),
        "dynamic": _deck(e, "odtap pump bench: the PFD-driven copy's transient, COMP = 1 "
                            "(benches/pump.sp)",
                         dy_net + "\n.control\n" + ctl["common"] + "\n" + ctl["dynamic"],
                         seed=dynamic_seed(seed) if sample else None),
        "dynamic0": _deck(e, "odtap pump bench: the PFD-driven copy's transient, COMP = 0 "
                             "(benches/pump.sp)",
                          dy_net + "\n.control\n" + ctl["common"] + "\n" + ctl["dynamic0"],
                          seed=dynamic_seed(seed) if sample else None),
    }
    # the tables both modes write (a nominal run writes eight more; pump_post checks them all)
    outs = {"static": [f"st_c{c}_k4_{s}.txt" for c in (1, 0) for s in ("up", "dn")],
            "dynamic": ["dyn1.txt", "dyn_mode.txt"], "dynamic0": ["dyn0.txt", "dyn_mode.txt"]}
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


# ------------------------------------------------------------------ the PFD-driven runs' figures
# Measurements on the PFD-driven copy's runs (benches/pump_post.py prints them; benches/pump.sp's
# header defines them). Times in s, currents in A, charges in C.

def cycle_charges(t: np.ndarray, i: np.ndarray, period: float, cycles: tuple[int, int]) -> np.ndarray:
    """The charge of the current i over each whole period k = cycles[0] .. cycles[1] - 1 (the
    period [k T, (k + 1) T] from t = 0), by the trapezoid rule on the run's own points and the
    interpolated ends. Raises MeasureError for an empty range or one the run does not cover."""
    first, stop = cycles
    if stop <= first or first < 0:
        raise ms.MeasureError(f"cycles {first}..{stop - 1}: an empty range")
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ms.MeasureError("cycle_charges needs time rising strictly and a current of its length")
    if t[0] > first * period or t[-1] < stop * period * (1 - 1e-9):
        raise ms.MeasureError(f"the run ({t[0]:.3g}..{t[-1]:.3g} s) does not cover cycles "
                              f"{first}..{stop - 1}")
    q = []
    for k in range(first, stop):
        a, b = k * period, (k + 1) * period
        tt = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
        q.append(np.trapezoid(np.interp(tt, t, i), tt))
    return np.asarray(q)


def steady_charge(q: np.ndarray, iup: float, tol_ps: float, what: str,
                  tol_rel: float = 0.0) -> tuple[float, float]:
    """(the mean of the per-cycle charges q, the last two cycles' difference in s of Iup): the
    steady check of benches/pump.sp's header. The run is steady when the last two cycles'
    charges differ by at most tol_ps ps of Iup plus tol_rel of the mean's own size
    (|q[-1] - q[-2]| <= tol_ps * 1e-12 * Iup + tol_rel * |mean(q)|); otherwise, or with fewer
    than two cycles or Iup not positive, MeasureError."""
    q = np.asarray(q, dtype=float)
    if q.size < 2:
        raise ms.MeasureError(f"{what}: {q.size} cycles, at least two needed for the steady check")
    if not iup > 0:
        raise ms.MeasureError(f"{what}: Iup = {iup} is not positive")
    if not (tol_ps >= 0 and tol_rel >= 0):
        raise ms.MeasureError(f"{what}: a negative tolerance")
    mean = float(np.mean(q))
    step = (q[-1] - q[-2]) / iup
    tol = tol_ps * 1e-12 + tol_rel * abs(mean) / iup
    if not abs(step) <= tol:
        raise ms.MeasureError(f"{what}: not steady: the last two cycles' charges differ by "
                              f"{step * 1e12:.3g} ps of Iup, more than {tol * 1e12:.3g} ps "
                              f"({tol_ps} ps + {100 * tol_rel:g} % of {mean / iup * 1e12:.3g} ps)")
    return mean, float(step)


def widths_by_cycle(t: np.ndarray, x: np.ndarray, level: float, period: float,
                    cycles: tuple[int, int], what: str, low: bool = False) -> np.ndarray:
    """The width at `level` of the one pulse of x that starts in each cycle k of
    cycles[0] .. cycles[1] - 1: a high pulse (a rise, then the next fall), or with low a low pulse
    (a fall, then the next rise). A cycle with no pulse or two starting in it, or a pulse that
    does not end before the run does, raises MeasureError."""
    start = ms.crossings(t, x, level, "fall" if low else "rise")
    end = ms.crossings(t, x, level, "rise" if low else "fall")
    out = []
    for k in range(*cycles):
        r = start[(start >= k * period) & (start < (k + 1) * period)]
        if r.size != 1:
            raise ms.MeasureError(f"{what}: {r.size} pulses start in cycle {k}, one expected")
        e = end[end > r[0]]
        if not e.size:
            raise ms.MeasureError(f"{what}: the pulse of cycle {k} does not end before the run does")
        out.append(e[0] - r[0])
    if not out:
        raise ms.MeasureError(f"{what}: no cycles")
    return np.asarray(out)


def input_skew(t: np.ndarray, ref: np.ndarray, fb: np.ndarray, level: float, period: float,
               cycles: tuple[int, int], what: str) -> float:
    """The mean over cycles[0] .. cycles[1] - 1 of t(FB's rise) - t(REF's rise) at `level`, each
    cycle holding exactly one rise of each (else MeasureError): the phase error that the stimulus
    itself applies at the detector's inputs (positive when FB lags)."""
    r = ms.crossings(t, ref, level, "rise")
    f = ms.crossings(t, fb, level, "rise")
    out = []
    for k in range(*cycles):
        a, b = k * period, (k + 1) * period
        rk, fk = r[(r >= a) & (r < b)], f[(f >= a) & (f < b)]
        if rk.size != 1 or fk.size != 1:
            raise ms.MeasureError(f"{what}: {rk.size} REF and {fk.size} FB rises in cycle {k}, "
                                  "one of each expected")
        out.append(fk[0] - rk[0])
    if not out:
        raise ms.MeasureError(f"{what}: no cycles")
    return float(np.mean(out))


def spe_terms(spe_dyn: float, det: float, steer: float, cur: float) -> dict[str, float]:
    """The dynamic error's split (s): the detector's widths (det), the steering's timing at the
    switches' gates less det (steer), the currents (cur) and the rest, spe_dyn less the three, so
    that the four add up to spe_dyn."""
    vals = dict(det=det, steer=steer, cur=cur)
    for k, v in vals.items():
        if not np.isfinite(v):
            raise ms.MeasureError(f"the {k} term is not a number")
    return dict(vals, rest=spe_dyn - det - steer - cur)
