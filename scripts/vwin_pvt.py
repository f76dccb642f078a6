#!/usr/bin/env python3
"""docs/vwin_pvt.md: the window detector's thresholds and bias current over process, temperature
and supply, beside the pump's static window at the same points (generated; do not edit the output).

    python3 scripts/vwin_pvt.py RUN                (make vwin-pvt, make vwin-pvt-table)
    python3 scripts/vwin_pvt.py RUN --older OLD    (make vwin-pvt-table VWIN_PVT_OLDER=OLD)

RUN holds the sweeps of the Makefile's recorded_pvt, each a `signoff sim scripts/vwin_pvt.toml BENCH
--corner pvt_tt,...,pvt_fs --at temp=-40,27,125 --at vdd=1.71,1.8,1.89 --samples 0 --out RUN/FOLDER`
with its record RUN/FOLDER/pvt_run.json (and, where a pump point's run failed for a cause outside
the bench, RUN/pump-rerun: the same bench at those points only, which then stand for them):
  RUN/vwin/spec/vwin/<point>/   the vwin bench as signed off: run.sp (it names the process, supply
                                and temperature, and includes the kit's corner files), run.log and
                                post.log (the deck's and its post script's "name = number")
  RUN/vwin-wide/spec/vwin/...   the same with `--at kr=1.02` (the ramp's levels, and so the slow
                                windows, 2 % higher): read only at the points where the first
                                sweep's post script refused its own measurement (a "vwin_post:"
                                line and no figure in post.log), which the page then names
  RUN/pump/spec/pump/<point>/   the pump bench: header.spice (the same conditions), pump_table.csv
                                and static/st_c1_k<code>_<up|dn>.txt (its static sweeps, COMP = 1)
  RUN/pump-static/spec/pump_static/<point>/   scripts/pump_static_pvt.py: the pump bench's static
                                deck with codes 0 and 7 in code 4's 70 mV steps (COMP = 1), its
                                tables in static/; every point that the pump bench's tables hold
                                must repeat there within SAME_TOL
Each point's process, temperature, supply and passives are read from its own deck or header (the
corner's name is a label). Every point of PROCESSES x TEMPS x VDDS must be there exactly once in
each sweep, and measured in the first vwin sweep or else in the wide one. A sweep's non-zero exit
status must come with at least one refused point in it.

The pump's static window at a point, for each trim code of CODES (a static reading: DC currents
with VCTRL held by a source; no switching, no loop): the range of VCTRL around V_REF = 0.85 V, the
pump window's middle, in which both
  - the compensated sink matches the source: |Idn / Iup - 1| <= MATCH_TOL (1 %), and
  - the pump current follows its reference: |(Iup / I_ref)(V) / (Iup / I_ref)(V_REF) - 1| <=
    RATIO_TOL (10 %),
with each end placed by linear interpolation between sweep points 70 mV apart (code 4 from the
pump bench's pump_table.csv; codes 0 and 7, which the pump bench sweeps at 0.50, 0.85 and 1.20 V
only, from the finer static sweep). The sweeps span 0.50 .. 1.20 V (odtap_cp's VCTRL_LO ..
VCTRL_HI): a range that reaches an end of the sweep is marked as reaching it, not as ending
there. A point where a condition fails at V_REF has no window. The held window is the window
detector's LO falling threshold to its HI falling threshold (vlo_fall_v .. vhi_fall_v): the lock
points that the logic holds. It leaves a code's window where vlo_fall_v lies under the window's
bottom or vhi_fall_v over its top; where the window holds to the sweep's end and the held end lies
past it, the page says that the bench did not look there.

With --older OLD, RUN holds the two vwin sweeps alone, which must simulate HEAD's design, and the
pump's part of the page comes from OLD, a RUN of every sweep (vwin, vwin-wide, pump, pump-static,
and pump-rerun where there is one) made on an older design: the pump sweep costs about 200
CPU-minutes, so it may stand from an older design while the window detector's part is made new.
OLD's runs must all simulate what the latest of their commits does (which names the older
design, and descends from the others), and that design must differ from HEAD's in what they
simulated (else the page needs no --older).
The page then says, in the pump's section, that the section is of the older design, names its
commit, the files in which it differs from HEAD's and the commits that changed them, and takes
the held window of that section from OLD's own vwin sweeps (the same design as its pump runs),
not from the detector's new table above it.

A run is refused when its record is missing or garbled, it exited non-zero with no refused point
(or zero with one), it was made with uncommitted changes, or its commit differs from HEAD in what
it simulated (SOURCES; the comment lines of SPICE files, which simulate nothing, apart); a point
is refused when its files are missing, a figure is missing, repeated with another value, or not a
number, or its conditions can't be read. Nothing is written then, and the script exits non-zero
with the reason.
"""
from __future__ import annotations

import datetime
import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as ms  # noqa: E402

OUT = ROOT / "docs" / "vwin_pvt.md"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (1.71, 1.8, 1.89)
# The locked corners (signoff/odtap.limits.toml) by their conditions, to label the points that
# are one of them; the passives follow the process there as in scripts/vwin_pvt.toml.
LOCKED = {("tt", 27.0, 1.8): "tt", ("ss", 125.0, 1.71): "ss_hot", ("ff", -40.0, 1.89): "ff_cold",
          ("ss", -40.0, 1.71): "ss_cold", ("ff", 125.0, 1.89): "ff_hot"}
PASSIVES = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
VWIN_FIGS = ("vlo_fall_v", "vlo_rise_v", "vhi_fall_v", "vhi_rise_v", "lo_hyst_mv", "hi_hyst_mv",
             "ibias_ua")
CODES = (0, 4, 7)
V_REF = 0.85
MATCH_TOL = 0.01
RATIO_TOL = 0.10
SWEEP = (0.50, 1.20)
WIDE_KR = 1.02        # the wide vwin sweep's --at kr (the Makefile's VWIN_PVT_WIDE_KR)
TABLE_TOL = 2e-4      # pump_table.csv's rounding (4 decimals of uA) against the static tables
SAME_TOL = 1e-4       # the finer static sweep against the pump bench's tables (pump_table.csv's
                      # code 4 currents carry 6 to 7 digits)
# What each sweep simulated: a change in any of these (SPICE comment lines apart) makes it stale.
# scripts/vwin_pvt.toml is not among them: what it sets (each point's process, passives,
# temperature and supply) is read from the run's own deck or header and checked, and its benches
# are signoff/odtap.toml's (pump_static's command is scripts/pump_static_pvt.py).
SOURCES = {
    "vwin": ("benches/vwin.sp", "benches/vwin_post.py", "odtap/measure.py", "circuits/odtap_vwin.spice",
             "circuits/odtap_bias.spice", "circuits/odtap_cloop.spice", "signoff/odtap.toml",
             "signoff/odtap.limits.toml"),
    "pump": ("benches/pump.sp", "benches/pump_bench.py", "benches/pump_post.py", "odtap", "circuits",
             "layout", "signoff/odtap.toml", "signoff/odtap.limits.toml"),
    "pump_static": ("benches/pump.sp", "benches/pump_post.py", "scripts/pump_static_pvt.py", "odtap",
                    "circuits", "layout", "signoff/odtap.toml", "signoff/odtap.limits.toml"),
}
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
UNITS = {"v": "mV", "mv": "mV", "ua": "uA"}   # the figures' name endings, as the page prints them
# benches/pump_bench.py's error line (its other "pump_bench:" line reports the cut check)
PUMP_FAILED = re.compile(r"^pump_bench: (?!the cut against the whole line)")


class TableError(Exception):
    """A run or a point that can't be read or can't stand for HEAD."""


# ---- a point's conditions and figures -----------------------------------------------------------

def conditions(text: str, where: str) -> tuple[str, float, float, str]:
    """(process, temperature in C, supply in V, passives) of a sign-off deck or header: its
    `.temp`, `.param vdd=`, the kit's parameters_fet_<process>.spice and rescap/res_<r>__cap_<c>
    includes, each exactly once. The passives are 'typical', 'high' or 'low' (resistors and
    capacitors alike)."""
    def one(pattern: str, what: str) -> str:
        found = set(re.findall(pattern, text, re.M))
        if len(found) != 1:
            raise TableError(f"{where}: {len(found)} distinct {what} lines, one needed")
        return found.pop()
    temp = float(one(r"^\.temp\s+(\S+)\s*$", ".temp"))
    vdd = float(one(r"^\.param vdd=(\S+)\s*$", ".param vdd"))
    proc = one(r"^\.include \S*/parameters_fet_([a-z]+)\.spice\s*$", "parameters_fet include")
    res, cap = one(r"^\.include \S*/rescap/res_([a-z]+)__cap_([a-z]+)\.spice\s*$", "rescap include")
    if res != cap:
        raise TableError(f"{where}: resistors {res} and capacitors {cap}: the sweep pairs them")
    return proc, temp, vdd, res


def point_key(proc: str, temp: float, vdd: float) -> tuple[str, float, float]:
    """The grid point (PROCESSES x TEMPS x VDDS) that these conditions are, or TableError."""
    t = next((x for x in TEMPS if abs(x - temp) < 1e-6), None)
    v = next((x for x in VDDS if abs(x - vdd) < 1e-6), None)
    if proc not in PROCESSES or t is None or v is None:
        raise TableError(f"the conditions {proc}, {temp} C, {vdd} V are not a point of the sweep")
    return proc, t, v


def read_figures(paths: list[Path]) -> dict[str, float]:
    """The "name = number" lines of these logs; a repeated name must repeat its value."""
    out: dict[str, float] = {}
    for p in paths:
        if not p.is_file():
            raise TableError(f"{p}: missing")
        for ln in p.read_text(errors="replace").splitlines():
            m = LINE.match(ln.strip())
            if not m:
                continue
            try:
                val = float(m.group(2))
            except ValueError:
                raise TableError(f"{p}: '{ln.strip()}' is not a number") from None
            if not math.isfinite(val):
                raise TableError(f"{p}: '{ln.strip()}' is not finite")
            if m.group(1) in out and out[m.group(1)] != val:
                raise TableError(f"{p}: {m.group(1)} is printed twice with two values")
            out[m.group(1)] = val
    return out


def vwin_point(folder: Path) -> tuple[tuple[str, float, float], dict]:
    """(grid point, {passives, figures}) of one vwin bench run folder."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TableError(f"{deck}: missing")
    text = deck.read_text(errors="replace")
    proc, temp, vdd, pas = conditions(text, str(deck))
    key = point_key(proc, temp, vdd)
    kr = set(re.findall(r"^\.param kr=(\S+)\s*$", text, re.M))
    if len(kr) > 1:
        raise TableError(f"{deck}: {len(kr)} values of kr")
    post = folder / "post.log"
    refused = [ln.strip() for ln in post.read_text(errors="replace").splitlines()
               if ln.startswith("vwin_post: ")] if post.is_file() else []
    figs = read_figures([folder / "run.log", post])
    missing = [n for n in VWIN_FIGS if n not in figs]
    if refused and not any(n in figs for n in VWIN_FIGS):
        return key, dict(passives=pas, figures=None, refused=refused[0], folder=folder.name,
                         kr=float(kr.pop()) if kr else 1.0)
    if refused or missing:
        raise TableError(f"{folder}: " + (f"no {', '.join(missing)}" if missing else
                                          "figures beside a refusal"))
    return key, dict(passives=pas, figures={n: figs[n] for n in VWIN_FIGS}, refused=None,
                     folder=folder.name, kr=float(kr.pop()) if kr else 1.0)


def merge_vwin(main: dict, wide: dict) -> tuple[dict, dict]:
    """Each point's figures from the first sweep, or from the wide one where the first refused it
    (with 'from_wide' set to the first sweep's refusal); and, over the points that both measured,
    the largest |first - wide| of each figure with its point."""
    for k in main:
        if main[k]["kr"] != 1.0 or abs(wide[k]["kr"] - WIDE_KR) > 1e-9:
            raise TableError(f"{main[k]['folder']}: the ramp's scale kr is {main[k]['kr']:g} in the "
                             f"first sweep and {wide[k]['kr']:g} in the wide one, not 1 and {WIDE_KR:g}")
    out = {}
    for k, m in main.items():
        if m["figures"] is not None:
            out[k] = dict(m, from_wide=None)
        elif wide[k]["figures"] is not None:
            out[k] = dict(wide[k], from_wide=m["refused"])
        else:
            raise TableError(f"{m['folder']}: refused in both vwin sweeps ({m['refused']}; "
                             f"{wide[k]['refused']})")
    both = [k for k in main if main[k]["figures"] is not None and wide[k]["figures"] is not None]
    diff = {}
    for n in VWIN_FIGS:
        if both:
            k = max(both, key=lambda k: abs(main[k]["figures"][n] - wide[k]["figures"][n]))
            diff[n] = (main[k]["figures"][n] - wide[k]["figures"][n], k)
    return out, diff


def check_exit(rec: dict, pts: dict, what: str) -> None:
    """A sweep's exit status against its points: non-zero exactly when a point was refused."""
    refused = [k for k, v in pts.items() if v.get("refused")]
    if rec["exit_status"] != 0 and not refused:
        raise TableError(f"{what}: signoff sim exited {rec['exit_status']} with every point measured")
    if rec["exit_status"] == 0 and refused:
        raise TableError(f"{what}: signoff sim exited 0 with {len(refused)} refused points")


# ---- the pump's static window -------------------------------------------------------------------

def _pump_post():
    spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def held_range(v, x, tol: float, at: float = V_REF) -> tuple[float, float, bool, bool] | None:
    """The range around `at` in which |x| <= tol, x sampled at the ascending points v (`at` one
    of them): (low end, high end, whether the low end is the sweep's first point and the high end
    its last with |x| <= tol all the way). Each end lies between the last point that holds and the
    first that fails, where the straight line between their values reaches tol (of the failing
    value's sign). None when |x| > tol at `at`."""
    v = np.asarray(v, float)
    x = np.asarray(x, float)
    if v.ndim != 1 or v.size != x.size or v.size < 2 or np.any(np.diff(v) <= 0):
        raise TableError("a sweep's points are not ascending, or its columns differ in length")
    hits = np.nonzero(np.abs(v - at) < 1e-6)[0]
    if hits.size != 1:
        raise TableError(f"the sweep has no point at {at} V")
    k = int(hits[0])
    if abs(x[k]) > tol:
        return None

    def end(step: int) -> tuple[float, bool]:
        i = k
        while 0 <= i + step < v.size and abs(x[i + step]) <= tol:
            i += step
        j = i + step
        if not 0 <= j < v.size:
            return float(v[i]), True
        target = math.copysign(tol, x[j])
        f = (target - x[i]) / (x[j] - x[i])
        return float(v[i] + f * (v[j] - v[i])), False

    lo, lo_end = end(-1)
    hi, hi_end = end(+1)
    return lo, hi, lo_end, hi_end


def code_window(v, iup, idn, iref) -> dict:
    """One code's static window (see the module's text) from its COMP = 1 sweeps: the source
    current iup, the sink current idn (both positive) and the pump reference iref at the points
    v. Also the largest |mismatch| and |ratio deviation| over the sweep (signed, in %)."""
    v = np.asarray(v, float)
    iup, idn, iref = (np.asarray(a, float) for a in (iup, idn, iref))
    if np.any(iup <= 0) or np.any(idn <= 0) or np.any(iref <= 0):
        raise TableError("a pump current is not positive")
    mm = idn / iup - 1
    r = iup / iref
    k = np.nonzero(np.abs(v - V_REF) < 1e-6)[0]
    if k.size != 1:
        raise TableError(f"the sweep has no point at {V_REF} V")
    dev = r / r[int(k[0])] - 1
    a = held_range(v, mm, MATCH_TOL)
    b = held_range(v, dev, RATIO_TOL)
    out = dict(match=a, ratio=b, mm_worst_pct=100 * float(mm[np.argmax(np.abs(mm))]),
               dev_worst_pct=100 * float(dev[np.argmax(np.abs(dev))]))
    if a is None or b is None:
        out["window"] = None
    else:
        out["window"] = (max(a[0], b[0]), min(a[1], b[1]), a[2] and b[2], a[3] and b[3])
        out["limit_lo"] = "match" if a[0] > b[0] else "ratio"
        out["limit_hi"] = "match" if a[1] < b[1] else "ratio"
    return out


def read_pump_table(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]
    want = ["vctrl_v", "iup_ua", "idn_ua", "idn_fallback_ua", "iline_ua", "iref_ua"]
    if not lines or lines[0].split(",") != want:
        raise TableError(f"{path}: its header is not {','.join(want)}")
    try:
        rows = np.array([[float(c) for c in ln.split(",")] for ln in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: a cell is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(want) or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: not a table of {len(want)} numeric columns and 10 rows or more")
    return {n: rows[:, i] for i, n in enumerate(want)}


def static_sweeps(folder: Path, pp, codes=CODES) -> dict[int, tuple[np.ndarray, ...]]:
    """{code: (VCTRL, Iup, Idn, I_ref)} of the COMP = 1 static tables in folder/static, read by
    benches/pump_post.py's reader (restricted to 0.50 .. 1.20 V), each spanning the whole sweep."""
    out = {}
    for code in codes:
        try:
            v, iup, _, iref = pp.static_table(folder / "static", 1, code, "up")
            vd, idn, _, _ = pp.static_table(folder / "static", 1, code, "dn")
        except ms.MeasureError as exc:
            raise TableError(f"{folder}: {exc}") from exc
        if v.size != vd.size or np.any(np.abs(v - vd) > 1e-9):
            raise TableError(f"{folder}: code {code}'s source and sink sweeps have other points")
        if abs(v[0] - SWEEP[0]) > 1e-6 or abs(v[-1] - SWEEP[1]) > 1e-6:
            raise TableError(f"{folder}: code {code}'s sweep spans {v[0]}..{v[-1]} V, not "
                             f"{SWEEP[0]}..{SWEEP[1]}")
        out[code] = (v, iup, idn, iref)
    return out


def header_point(folder: Path) -> tuple[tuple[str, float, float], str]:
    head = folder / "header.spice"
    if not head.is_file():
        raise TableError(f"{head}: missing")
    proc, temp, vdd, pas = conditions(head.read_text(errors="replace"), str(head))
    return point_key(proc, temp, vdd), pas


def pump_point(folder: Path, pp=None) -> tuple[tuple[str, float, float], dict]:
    """(grid point, {passives, sweeps}) of one pump bench run folder: its static tables, code 4
    from pump_table.csv (the bench's table of the code 4 sweep, checked against the static tables
    it was made from), codes 0 and 7 from the static tables (three points each)."""
    pp = pp or _pump_post()
    key, pas = header_point(folder)
    log = folder / "command.log"
    failed = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
              if PUMP_FAILED.match(ln)] if log.is_file() else []
    if failed:
        if (folder / "pump_table.csv").is_file():
            raise TableError(f"{folder}: a table beside the bench's failure")
        return key, dict(passives=pas, sweeps=None, refused=failed[0], folder=folder.name)
    sw = static_sweeps(folder, pp)
    v, iup, idn, iref = sw[4]
    t = read_pump_table(folder / "pump_table.csv")
    if t["vctrl_v"].size != v.size or np.any(np.abs(t["vctrl_v"] - v) > 1e-3):
        raise TableError(f"{folder}: pump_table.csv's VCTRL points are not the code 4 sweep's")
    for col, ref in (("iup_ua", iup), ("idn_ua", idn), ("iref_ua", iref)):
        if np.any(np.abs(t[col] - ref * 1e6) > TABLE_TOL):
            raise TableError(f"{folder}: pump_table.csv's {col} is not the code 4 sweep's")
    sw[4] = (t["vctrl_v"], t["iup_ua"] * 1e-6, t["idn_ua"] * 1e-6, t["iref_ua"] * 1e-6)
    return key, dict(passives=pas, sweeps=sw, refused=None, folder=folder.name)


def static_point(folder: Path, pp=None) -> tuple[tuple[str, float, float], dict]:
    """(grid point, {passives, sweeps}) of one pump_static run folder (scripts/pump_static_pvt.py):
    codes 0, 4 and 7 at the code 4 sweep's points."""
    pp = pp or _pump_post()
    key, pas = header_point(folder)
    sw = static_sweeps(folder, pp)
    for code, (v, *_rest) in sw.items():
        if v.size < 10:
            raise TableError(f"{folder}: code {code}'s sweep has {v.size} points, 10 or more needed")
    return key, dict(passives=pas, sweeps=sw, refused=None, folder=folder.name)


def merge_rerun(main: dict, rerun: dict) -> dict:
    """The pump sweep's points, each failed one replaced by its rerun (with 'from_rerun' set to the
    failure); a failed point without a measured rerun, or a rerun of a point that the sweep
    measured, is refused."""
    out = {}
    for k, m in main.items():
        if m["refused"] is None:
            out[k] = dict(m, from_rerun=None)
        elif k in rerun and rerun[k]["refused"] is None:
            out[k] = dict(rerun[k], from_rerun=m["refused"])
        else:
            raise TableError(f"{m['folder']}: the pump bench failed ({m['refused']}) and no rerun "
                             "measured the point")
    extra = [k for k in rerun if k not in main or main[k]["refused"] is None]
    if extra:
        raise TableError(f"pump-rerun holds {len(extra)} points that the pump sweep measured")
    return out


def pump_windows(bench: dict, fine: dict) -> dict:
    """Each code's static window (code_window) at one point: code 4 from the pump bench's sweep,
    codes 0 and 7 from the finer static sweep, after checking that the finer sweep repeats the
    bench's own values at every point that both hold (within SAME_TOL, relative): the same deck
    and devices, each point solved afresh."""
    out = {}
    for code in CODES:
        vb, *ib = bench["sweeps"][code]
        vf, *if_ = fine["sweeps"][code]
        for x, cols in zip(vb, zip(*ib)):
            k = np.nonzero(np.abs(vf - x) < 1e-6)[0]
            if k.size != 1:
                raise TableError(f"{fine['folder']}: code {code} has no point at {x:.3f} V, which "
                                 "the pump bench's sweep has")
            for a, b in zip(cols, (c[int(k[0])] for c in if_)):
                if abs(a - b) > SAME_TOL * abs(a):
                    raise TableError(f"{fine['folder']}: code {code} at {x:.3f} V gives {b:.6e} A "
                                     f"against the pump bench's {a:.6e} A")
        v, iup, idn, iref = bench["sweeps"][4] if code == 4 else fine["sweeps"][code]
        out[code] = code_window(v, iup, idn, iref)
        out[code]["points"] = int(v.size)
    return out


def all_codes_window(codes: dict) -> tuple[float, float, bool, bool] | None:
    """The range in which every code's window holds (their intersection), or None."""
    ws = [codes[c]["window"] for c in CODES]
    if any(w is None for w in ws):
        return None
    lo = max(ws, key=lambda w: w[0])
    hi = min(ws, key=lambda w: w[1])
    if lo[0] >= hi[1]:
        return None
    return lo[0], hi[1], all(w[2] for w in ws), all(w[3] for w in ws)


def leaves(held: tuple[float, float], window) -> dict[str, str]:
    """How the ends of the held window (bottom, top) lie against a pump window: {end: 'out'} where
    the held end lies beyond a window end inside the sweep, {end: 'unread'} where the window holds
    to the sweep's end and the held end lies past the sweep (the bench does not look there); ends
    inside the window are left out. Both ends 'out' when there is no window."""
    if window is None:
        return {"bottom": "out", "top": "out"}
    lo, hi, lo_end, hi_end = window
    out = {}
    if held[0] < lo:
        out["bottom"] = "unread" if lo_end else "out"
    if held[1] > hi:
        out["top"] = "unread" if hi_end else "out"
    return out


def leave_words(held: tuple[float, float], codes: dict) -> list[str]:
    """The page's words for the ends of the held window that leave some code's window: which codes'
    windows each end lies outside, and for which codes it lies past the sweep's end instead."""
    words = []
    for e in ("bottom", "top"):
        st = {c: leaves(held, codes[c]["window"]).get(e) for c in CODES}
        out = [str(c) for c in CODES if st[c] == "out"]
        unread = [str(c) for c in CODES if st[c] == "unread"]
        if not out and not unread:
            continue
        parts = [f"outside code {', '.join(out)}"] if out else []
        if unread:
            parts.append(f"past the sweep's {'0.50' if e == 'bottom' else '1.20'} V for code {', '.join(unread)}")
        words.append(f"{e} ({'; '.join(parts)})")
    return words


# ---- runs and their records ---------------------------------------------------------------------

def git(*args: str, root: Path = ROOT) -> str:
    done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


def simulated_text(path: str, text: str) -> str:
    """What of a source file a simulation reads: a SPICE file (.spice, .sp) without its comment
    lines (first non-blank character '*'); any other file whole."""
    if path.endswith((".spice", ".sp")):
        return "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))
    return text


def tree_files(commit: str, paths: tuple[str, ...], root: Path = ROOT) -> dict[str, str]:
    """path -> blob text of every file under paths in commit's tree."""
    out = {}
    for ln in git("ls-tree", "-r", commit, "--", *paths, root=root).splitlines():
        meta, name = ln.split("\t", 1)
        blob = meta.split()[2]
        out[name] = git("cat-file", "blob", blob, root=root)
    return out


def simulated_differences(commit: str, other: str, paths: tuple[str, ...], root: Path = ROOT) -> list[str]:
    """The files under paths whose simulated text (simulated_text) differs between two commits,
    or that only one of them has."""
    for c in (commit, other):
        if not re.fullmatch(r"(?:[0-9a-f]{7,40}|HEAD)(?:~1)?", c or ""):
            raise TableError(f"the run's commit {c!r} is not a commit hash")
    a, b = tree_files(commit, paths, root), tree_files(other, paths, root)
    return sorted(n for n in set(a) | set(b)
                  if n not in a or n not in b or simulated_text(n, a[n]) != simulated_text(n, b[n]))


def same_simulation(commit: str, paths: tuple[str, ...], root: Path = ROOT) -> str:
    """HEAD's short hash, when the tracked files are clean and every source under paths is, as
    simulated (simulated_text), the same at commit as at HEAD; else TableError with the files."""
    if git("status", "--porcelain", "--untracked-files=no", root=root).strip():
        raise TableError("the work tree has uncommitted changes: commit first")
    differ = simulated_differences(commit, "HEAD", paths, root)
    if differ:
        raise TableError(f"the run's commit {commit[:7]} differs from HEAD in {', '.join(differ[:5])}"
                         " (more than comment lines): run it again")
    return git("rev-parse", "--short", "HEAD", root=root).strip()


def changing_commits(commit: str, files: list[str], root: Path = ROOT) -> list[str]:
    """The short hashes, oldest first, of the commits after commit up to HEAD (first parents only)
    that change the simulated text of any of files."""
    if not files:
        return []
    revs = git("rev-list", "--reverse", "--first-parent", f"{commit}..HEAD", "--", *files, root=root).split()
    return [git("rev-parse", "--short", r, root=root).strip() for r in revs
            if simulated_differences(f"{r}~1", r, tuple(files), root)]


def older_design(recs: dict, root: Path = ROOT) -> dict:
    """The older design of the runs in recs (folder -> record; 'pump' among them): its commit (the
    latest of the runs' commits, which must descend from the others), the files in which it
    differs from HEAD's in what these benches simulate, and the commits that changed them. Every
    run must simulate what that commit does, and the design must differ from HEAD's; else
    TableError."""
    benches = {"vwin": "vwin", "vwin-wide": "vwin", "pump": "pump", "pump-rerun": "pump",
               "pump-static": "pump_static"}
    if "pump" not in recs:
        raise TableError("the older runs have no pump sweep")
    commits = {r["commit"] for r in recs.values()}
    for c in commits:
        if not re.fullmatch(r"[0-9a-f]{7,40}", c or ""):
            raise TableError(f"the run's commit {c!r} is not a commit hash")
    base = max(commits, key=lambda c: int(git("log", "-1", "--format=%ct", c, root=root)))
    for c in commits:
        if subprocess.run(["git", "-C", str(root), "merge-base", "--is-ancestor", c, base]).returncode != 0:
            raise TableError(f"the older run's commit {c[:7]} is not an ancestor of {base[:7]}")
    for f, r in recs.items():
        differ = simulated_differences(r["commit"], base, SOURCES[benches[f]], root)
        if differ:
            raise TableError(f"the older run {f} at {r['commit'][:7]} differs from {base[:7]}, the latest "
                             f"of the older runs, in {', '.join(differ[:5])}: not one design")
    paths = tuple(sorted({s for b in set(benches[f] for f in recs) for s in SOURCES[b]}))
    files = simulated_differences(base, "HEAD", paths, root)
    if not files:
        raise TableError(f"the older runs at {base[:7]} simulate what HEAD does: no --older needed")
    return dict(commit=git("rev-parse", "--short", base, root=root).strip(), files=files,
                commits=changing_commits(base, files, root))


def run_record(folder: Path, bench: str) -> dict:
    path = folder / "pvt_run.json"
    if not path.is_file():
        raise TableError(f"{path} is missing: run `make vwin-pvt` (the Makefile's recorded_pvt runs)")
    try:
        rec = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise TableError(f"{path}: not JSON ({exc})") from exc
    for k in ("bench", "command", "commit", "dirty_files", "exit_status", "wall_s", "cpu_s", "start"):
        if k not in rec:
            raise TableError(f"{path}: no {k}")
    if rec["bench"] != bench:
        raise TableError(f"{path}: the run of bench {rec['bench']!r}, not {bench}")
    if not isinstance(rec["exit_status"], int):
        raise TableError(f"{path}: exit status {rec['exit_status']!r}")
    if rec["dirty_files"] != 0:
        raise TableError(f"{path}: run with {rec['dirty_files']} tracked files changed")
    return rec


def sweep_points(folder: Path, bench: str, reader, complete: bool = True) -> dict:
    """Every grid point's reading of one sweep (reader on each point's folder), once each (with
    complete False, the points that are there)."""
    pts = {}
    dirs = sorted(p for p in (folder / "spec" / bench).glob("*") if p.is_dir()) \
        if (folder / "spec" / bench).is_dir() else []
    for d in dirs:
        key, val = reader(d)
        if key in pts:
            raise TableError(f"{d}: the point {key} is in the sweep twice")
        pts[key] = val
    grid = [(p, t, v) for p in PROCESSES for t in TEMPS for v in VDDS]
    missing = [k for k in grid if k not in pts]
    if not pts:
        raise TableError(f"{folder}: no points")
    if missing and complete:
        raise TableError(f"{folder}: {len(missing)} of {len(grid)} points missing, first "
                         f"{missing[0][0]} {missing[0][1]:g} C {missing[0][2]:g} V")
    for k, val in pts.items():
        if val["passives"] != PASSIVES[k[0]]:
            raise TableError(f"{val['folder']}: passives {val['passives']}, not {PASSIVES[k[0]]}")
    return pts


# ---- the page -----------------------------------------------------------------------------------

def label(k) -> str:
    lk = LOCKED.get(k)
    return f"{k[0]} {k[1]:g} C {k[2]:g} V" + (f" ({lk})" if lk else "")


def fmt_window(w) -> str:
    if w is None:
        return "none"
    lo = f"{w[0]:.3f}" + ("-" if w[2] else "")
    hi = f"{w[1]:.3f}" + ("+" if w[3] else "")
    return f"{lo} .. {hi}"


def extremes(pts: dict, names: tuple[str, ...]) -> list[str]:
    rows = ["| figure | least | at | greatest | at | spread |", "|---|---|---|---|---|---|"]
    for n in names:
        ks = sorted(pts, key=lambda k: pts[k]["figures"][n])
        lo, hi = ks[0], ks[-1]
        a, b = pts[lo]["figures"][n], pts[hi]["figures"][n]
        rows.append(f"| {n} | {a:.4f} | {label(lo)} | {b:.4f} | {label(hi)} | {b - a:.4f} |")
    return rows


def run_lines(recs: dict, grid: list) -> list[str]:
    """One line a run (its command, commit, start, exit status and cost), then their sum."""
    lines = []
    for b in recs:
        r = recs[b]
        lines.append(f"- {b}: `{r['command']}` at {r['commit'][:7]}, started {r['start']}, exit status "
                     f"{r['exit_status']}; {r['wall_s']:.0f} s of wall time, {r['cpu_s']:.0f} s of CPU "
                     f"({r['cpu_s'] / r.get('points', len(grid)):.0f} s a point over {r.get('points', len(grid))}).")
    total = sum(r["cpu_s"] for r in recs.values())
    lines.append(f"- In all {total / 60:.0f} CPU-minutes, {sum(r['wall_s'] for r in recs.values()) / 60:.0f} "
                 "minutes of wall time, one sweep after the other.")
    return lines


def page(vw: dict, pu: dict, recs: dict, head: str, diff: dict | None = None,
         older: dict | None = None) -> str:
    """The page. With older (older_design's dict, with 'recs', the older runs' records, and 'vw',
    the older vwin sweeps' points), the pump's section is of that design, says so, and takes its
    held window from older['vw']; recs are then the window detector's runs alone."""
    grid = [(p, t, v) for p in PROCESSES for t in TEMPS for v in VDDS]
    lines = [
        "<!-- generated by scripts/vwin_pvt.py from the runs of make vwin-pvt (and make vwin-pvt-pump-rerun-sim); "
        "do not edit -->",
        "",
        "# The window detector and the pump's static window over process, temperature and supply",
        "",
        "Source: schematic (odtap_vwin, odtap_bias and odtap_cloop in the vwin bench; odtap_cp, odtap_bias "
        "and odtap_pfd with the drawn line's extracted netlist in the pump bench). Process tt, ss, ff, sf, fs "
        "(the kit's corners; passives high with ss, low with ff, typical otherwise, as the locked corners "
        f"pair them), temperature -40 / 27 / 125 C, supply 1.71 / 1.8 / 1.89 V: {len(grid)} points. Those that "
        "are locked corners are named in brackets.",
        "",
        ("Runs (recorded in each folder's pvt_run.json; table written at " + head + "):" if older is None else
         "Runs of the window detector's part, on the design at " + head + " (recorded in each folder's "
         f"pvt_run.json; table written at {head}; the pump's part is of an older design, its own section "
         f"says which):"),
        ""]
    lines += run_lines(recs, grid)
    lines += [
        "",
        "## The window detector's thresholds and bias current",
        "",
        "The vwin bench's figures (its header defines them): vlo_fall_v is LO's falling threshold (LO rises "
        "as VCTRL falls through it), the bottom of the window that the logic holds; vhi_fall_v is HI's "
        "falling threshold, its top; vlo_rise_v and vhi_rise_v are the other two; ibias_ua is odtap_bias's "
        "IBCP into the detector.",
        "",
        "| point | vlo_fall_v | vlo_rise_v | vhi_fall_v | vhi_rise_v | lo_hyst_mv | hi_hyst_mv | ibias_ua |",
        "|---|---|---|---|---|---|---|---|"]
    for k in grid:
        f = vw[k]["figures"]
        lines.append(f"| {label(k)}{' (w)' if vw[k].get('from_wide') else ''} | {f['vlo_fall_v']:.4f} | {f['vlo_rise_v']:.4f} | {f['vhi_fall_v']:.4f} | "
                     f"{f['vhi_rise_v']:.4f} | {f['lo_hyst_mv']:.2f} | {f['hi_hyst_mv']:.2f} | "
                     f"{f['ibias_ua']:.3f} |")
    wide = [k for k in grid if vw[k].get("from_wide")]
    if wide:
        lines += ["", f"(w): the vwin bench as signed off refused its own reading at {len(wide)} point"
                  f"{'s' if len(wide) > 1 else ''}, and the row is the vwin-wide sweep's (the ramp's levels, "
                  f"and so its slow windows, times {WIDE_KR:g}):", ""]
        lines += [f"- {label(k)}: `{vw[k]['from_wide']}`" for k in wide]
    if diff:
        lines += ["", "Where both vwin sweeps measured a point, they differ by at most "
                  + ", ".join(f"{1e3 * d[0] if n.endswith('_v') else d[0]:+.2f} {UNITS[n.rsplit('_', 1)[1]]} in {n}"
                              + (f" ({label(d[1])})" if d[0] != 0 else " (equal at every point)")
                              for n, d in diff.items())
                  + " (first sweep less wide sweep)."]
    lines += ["", f"Extremes over the {len(grid)} points:", ""] + extremes(vw, VWIN_FIGS)
    lines += [
        "",
        "## The pump's static window beside the held window" + ("" if older is None else
                                                                 f" (the design at {older['commit']})"),
        ""]
    if older is not None:
        lines += [
            f"This section is of the design at {older['commit']}, not of the design above: the pump sweep "
            "(about 200 CPU-minutes) was not run again. What its runs simulated differs from what the design "
            f"at {head} simulates in {', '.join(older['files'])}"
            + (f" (changed by {', '.join(older['commits'])})" if older["commits"] else "")
            + f". Its held window is that design's own, from the vwin sweeps of its runs (below), not "
            "the detector's table above. Runs (each folder's pvt_run.json):",
            ""]
        lines += run_lines(older["recs"], grid)
        lines.append("")
    held_vw = vw if older is None else older["vw"]
    lines += [
        "A static reading: the pump bench's DC sweeps (COMP = 1; VCTRL held by a source, UP or DN held on), "
        "no switching and no loop. For each trim code the range of VCTRL around 0.85 V in which the "
        f"compensated sink matches the source within {100 * MATCH_TOL:g} % and Iup / I_ref stays within "
        f"{100 * RATIO_TOL:g} % of its value at 0.85 V, each end interpolated linearly between sweep "
        "points 70 mV apart: code 4 from the pump bench's pump_table.csv, codes 0 and 7 (which the pump "
        "bench sweeps at 0.50, 0.85 and 1.20 V only) from the pump-static sweep, the pump bench's static "
        "deck with those codes in code 4's steps, which repeats the pump bench's own values at every point "
        "that both hold. The sweeps span 0.50 .. 1.20 V; "
        "an end marked - or + is the sweep's end with the conditions held all the way to it (the window may "
        "reach further). 'all' is the range in which the three codes hold together. The held window is "
        "vlo_fall_v .. vhi_fall_v; 'leaves' names its ends that lie outside a code's window, and the codes "
        "whose window holds to the sweep's end while the held end lies past it (not read there).",
        "",
        "| point | code 0 | code 4 | code 7 | all | held | leaves |",
        "|---|---|---|---|---|---|---|"]
    out_pts = []
    for k in grid:
        cs = pu[k]["codes"]
        f = held_vw[k]["figures"]
        held = (f["vlo_fall_v"], f["vhi_fall_v"])
        allw = all_codes_window(cs)
        words = leave_words(held, cs)
        if words:
            out_pts.append((k, words))
        lines.append(f"| {label(k)}{' (r)' if pu[k].get('from_rerun') else ''} | "
                     + " | ".join(fmt_window(cs[c]["window"]) for c in CODES)
                     + f" | {fmt_window(allw)} | {held[0]:.3f} .. {held[1]:.3f} | "
                     + ("; ".join(words) if words else "no") + " |")
    rer = [k for k in grid if pu[k].get("from_rerun")]
    if rer:
        lines += ["", f"(r): the pump sweep's own run failed at {len(rer)} point{'s' if len(rer) > 1 else ''}, "
                  "and the row is the pump-rerun run's:", ""]
        lines += [f"- {label(k)}: `{pu[k]['from_rerun']}`" for k in rer]
    lines += ["", "What bounds each code's window, and its worst values over the sweep (signed, %):", "",
              "| point | code | low end set by | high end set by | worst mismatch | worst Iup / I_ref change |",
              "|---|---|---|---|---|---|"]
    for k in grid:
        for c in CODES:
            cw = pu[k]["codes"][c]
            w = cw["window"]
            lo = "-" if w is None else ("sweep end" if w[2] else cw["limit_lo"])
            hi = "-" if w is None else ("sweep end" if w[3] else cw["limit_hi"])
            lines.append(f"| {label(k)} | {c} | {lo} | {hi} | {cw['mm_worst_pct']:+.2f} | "
                         f"{cw['dev_worst_pct']:+.2f} |")
    definite = [(k, w) for k, w in out_pts if any("outside code" in x for x in w)]
    lines += ["", f"The held window leaves the pump's static window of some trim code at {len(definite)} of "
              f"{len(grid)} points" + (":" if definite else "."), ""]
    lines += [f"- {label(k)}: {'; '.join(w)}" for k, w in definite]
    unread = [(k, w) for k, w in out_pts if (k, w) not in definite]
    if unread:
        lines += ["", f"At {len(unread)} more point{'s' if len(unread) > 1 else ''} an end of the held window lies "
                  "past the sweep, where the pump bench does not look:", ""]
        lines += [f"- {label(k)}: {'; '.join(w)}" for k, w in unread]
    lines.append("")
    return "\n".join(lines)


def read_sweeps(run: Path, folders: dict, vs_head: bool) -> dict:
    """The sweeps in run's folders ({folder: bench}; 'pump-rerun' only where run has it): each
    record, checked against HEAD's simulation when vs_head, and each sweep's points, checked against
    its exit status."""
    benches = dict(folders)
    if "pump-rerun" in benches and not (run / "pump-rerun").exists():   # no rerun: no point failed
        del benches["pump-rerun"]
    recs = {f: run_record(run / f, b) for f, b in benches.items()}
    heads = {same_simulation(recs[f]["commit"], SOURCES[b]) for f, b in benches.items()} if vs_head else set()
    pp = _pump_post()
    readers = {"vwin": (vwin_point, True), "pump": (lambda d: pump_point(d, pp), True),
               "pump_static": (lambda d: static_point(d, pp), True)}
    pts = {}
    for f, b in benches.items():
        reader, complete = readers[b]
        pts[f] = sweep_points(run / f, b, reader, complete=complete and f != "pump-rerun")
        check_exit(recs[f], pts[f], f)
        recs[f]["points"] = len(pts[f])
    return dict(recs=recs, heads=heads, pts=pts)


def pump_part(s: dict) -> dict:
    """Each point's code windows from one set of sweeps (read_sweeps)."""
    pb = merge_rerun(s["pts"]["pump"], s["pts"].get("pump-rerun", {}))
    return {k: dict(codes=pump_windows(pb[k], s["pts"]["pump-static"][k]), from_rerun=pb[k]["from_rerun"])
            for k in pb}


def main(argv: list[str]) -> int:
    older_run = None
    if len(argv) == 3 and argv[1] == "--older":
        older_run = Path(argv[2])
    elif len(argv) != 1:
        print("usage: vwin_pvt.py RUN [--older OLD] (make vwin-pvt-table [VWIN_PVT_OLDER=OLD])", file=sys.stderr)
        return 2
    run = Path(argv[0])
    every = {"vwin": "vwin", "vwin-wide": "vwin", "pump": "pump", "pump-rerun": "pump",
             "pump-static": "pump_static"}
    try:
        if older_run is None:
            s = read_sweeps(run, every, vs_head=True)
            older = None
            pu = pump_part(s)
        else:
            s = read_sweeps(run, {"vwin": "vwin", "vwin-wide": "vwin"}, vs_head=True)
            o = read_sweeps(older_run, every, vs_head=False)
            older = older_design(o["recs"])
            older["recs"] = o["recs"]
            older["vw"], _ = merge_vwin(o["pts"]["vwin"], o["pts"]["vwin-wide"])
            pu = pump_part(o)
        vw, diff = merge_vwin(s["pts"]["vwin"], s["pts"]["vwin-wide"])
        if len(s["heads"]) != 1:
            raise TableError("the runs name more than one HEAD")
        text = page(vw, pu, s["recs"], s["heads"].pop(), diff, older)
    except (TableError, ms.MeasureError) as exc:
        print(f"vwin_pvt: refused: {exc}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    commits = sorted({r["commit"][:7] for r in s["recs"].values()})
    print(f"vwin_pvt: {OUT.relative_to(ROOT)} written from the runs at " + ", ".join(commits)
          + ("" if older is None else f"; the pump's part from the design at {older['commit']} "
             f"(runs at {', '.join(sorted({r['commit'][:7] for r in older['recs'].values()}))})"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
