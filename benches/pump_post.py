"""Figures of the pump bench (benches/pump.sp), from the tables the deck wrote in $SIGNOFF_DIR.

The deck's header defines every figure. Run as the deck's post script (by hand: ngspice on the one
deck, then this script in its folder) it reads the tables from $SIGNOFF_DIR; the command bench
(benches/pump_bench.py) runs the deck as two decks and calls figures() with their two folders, the
static sweeps' and the dynamic run's. It reads:
  st_c<COMP>_k<code>_<up|dn>.txt  static sweeps over VCTRL_LO..VCTRL_HI: i(VCS) (ip), the line's
                                  bias supply current (ibias) and the pump reference (iref); in a
                                  mismatch sample only st_c1_k4_* and st_c0_k4_*, one point each
                                  (VCTRL_LOCK)
  dyn1.txt                        the PFD-driven copy's run with COMP = 1 from the start:
                                  i(VCD1) (q1), REF and FB at the detector's pins, UP, DN, the
                                  four switches' gates GUM, GUD, GDM,
                                  GDD and VDUM (in the dynamic deck's folder)
  dyn0.txt                        its run with COMP = 0 from the start: q1, REF, FB, UP, DN and
                                  VDUM (in
                                  the COMP = 0 deck's folder; the same folder for the one deck)
  dyn_mode.txt                    the kit's MC_MM_SWITCH (each dynamic deck writes its own):
                                  1 in a mismatch sample, whose static part holds only the four
                                  code 4 points at VCTRL_LOCK
and prints "name = number" lines. A mismatch sample prints only what the sampled rows need
(spe_comp_ps, spe_fallback_ps, spe_comp_dyn_ps, spe_fallback_dyn_ps) and the currents, widths,
charges and terms they are made of. Each PFD-driven run must be steady (odtap.pump.steady_charge:
its last two cycles' charges within STEADY_TOL_PS ps of Iup plus STEADY_TOL_REL of its own
-Q0 / Iup), or the script fails. A missing, short or
garbled table raises an error (non-zero exit), so the bench fails rather than print a figure it
could not measure. The pulse widths come from odtap.measure.pulse_widths and the settled COMP = 1
cycles from odtap.blocks.COMP1_CYCLES, which the model bench's reset-time deck shares.

Sign conventions: i(VCS) is the current from the pump into the held VCTRL node (positive while
the pump sources). Iup = i(VCS) with UP on, Idn = -i(VCS) with DN on. Positive static phase
error means the feedback edge lags: t_rst * (Idn - Iup) / Iup, and e - Q0 / Iup for the dynamic one,
e the skew t(FB) - t(REF) that the run applied at the detector's pins (0 at the nominal devices).
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap import measure as ms  # noqa: E402
from odtap.blocks import COMP1_CYCLES  # noqa: E402  (cycles 2-4: COMP = 1, settled)
from odtap.measure import pulse_widths  # noqa: E402
from odtap import pump  # noqa: E402

VCTRL_LO = 0.50
VCTRL_HI = 1.20
VCTRL_LOCK = 0.71   # the locked VCTRL at tt, band 01 (the deck's vctrl_lock)
VCTRL_MID = 0.85    # the window's middle, where codes 0 and 7 are also swept
T_REF = 5e-9
STEADY1 = (3, 5)          # COMP = 1 run: cycles [first, stop) averaged for Q0 and the terms
STEADY0 = (3, 5)          # COMP = 0 run: the same (each run is NCYC1 = NCYC0 = 5 cycles long)
STEADY_TOL_PS = 0.1       # steady: the last two cycles' charges within this many ps of Iup
STEADY_TOL_REL = 0.01     # ... plus this share of the run's own -Q0 / Iup (its slow part scales with it)
CODES = (0, 4, 7)


def at(v: np.ndarray, y: np.ndarray, x: float) -> float:
    """y at x by linear interpolation; x must lie inside the sweep."""
    if not (v[0] - 1e-9 <= x <= v[-1] + 1e-9):
        raise ms.MeasureError(f"{x} V is outside the sweep {v[0]}..{v[-1]} V")
    return float(np.interp(x, v, y))


def worst_signed(values: np.ndarray) -> float:
    """The value of largest magnitude, its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ms.MeasureError("no values to take the worst of")
    return float(values[int(np.argmax(np.abs(values)))])


def static_table(folder: Path, comp: int, code: int, side: str) -> tuple[np.ndarray, ...]:
    """(VCTRL, pump current magnitude, line bias current I_line, pump reference I_ref) of one
    sweep, restricted to the window. I_line is the line's bias supply current over 2 + 1.25/16 (the
    MPD and MPM branches and the knee copy MPK at its nominal share, 1.25/16)."""
    w = ms.read_wrdata(folder / f"st_c{comp}_k{code}_{side}.txt")
    names = list(w)
    v, i = w[names[0]], ms.column(w, "ip")
    il = ms.column(w, "ibias") / (2 + 1.25 / 16)
    ir = ms.column(w, "iref")
    cur = i if side == "up" else -i
    m = (v >= VCTRL_LO - 1e-9) & (v <= VCTRL_HI + 1e-9)
    if m.sum() < 3:
        raise ms.MeasureError(f"sweep c{comp} k{code} {side}: {m.sum()} points in the window")
    if np.any(cur[m] <= 0):
        raise ms.MeasureError(f"sweep c{comp} k{code} {side}: the current changes sign in the window")
    if np.any(il[m] <= 0) or np.any(ir[m] <= 0):
        raise ms.MeasureError(f"sweep c{comp} k{code} {side}: a bias current is not positive")
    return v[m], cur[m], il[m], ir[m]


def ratio_dev(v: np.ndarray, icp: np.ndarray, iref: np.ndarray, x: float) -> tuple[float, float]:
    """The ratio icp / iref at x, and its largest relative deviation from that value over the
    sweep (as a fraction)."""
    r = np.asarray(icp, dtype=float) / np.asarray(iref, dtype=float)
    r0 = at(v, r, x)
    if r0 <= 0:
        raise ms.MeasureError("the current ratio is not positive")
    return r0, float(np.max(np.abs(r / r0 - 1)))


def one_pulse_a_cycle(t: np.ndarray, x: np.ndarray, level: float, cycles: tuple[int, int],
                      period: float, name: str) -> None:
    """Check that x has exactly one whole pulse (a rise and its fall, both within the run) rising
    in each of the cycles [first, stop): otherwise pulse_widths would average fewer pulses than
    the bench means (a run cut short, a lost or a doubled pulse)."""
    rise = ms.crossings(t, x, level, "rise")
    fall = ms.crossings(t, x, level, "fall")
    for k in range(*cycles):
        r = rise[(rise >= k * period) & (rise < (k + 1) * period)]
        if r.size != 1:
            raise ms.MeasureError(f"{name}: {r.size} pulses rise in cycle {k}, one expected")
        if not np.any(fall > r[0]):
            raise ms.MeasureError(f"{name}: the pulse of cycle {k} does not fall before the run ends")


def charge_per_cycle(t: np.ndarray, i: np.ndarray, period: float, cycles: tuple[int, int]) -> float:
    """Mean charge of the current i over the whole periods cycles[0] .. cycles[1] - 1 (from t = 0)
    (odtap.pump.cycle_charges)."""
    return float(np.mean(pump.cycle_charges(t, i, period, cycles)))


def read_point(path: Path) -> dict[str, float]:
    """The one row of a one-point sweep's wrdata table (wr_singlescale, wr_vecnames): name ->
    value. A missing file, a header without names, no row, more than one row, a row of the wrong
    width or a value that is not a number raise MeasureError."""
    if not path.is_file():
        raise ms.MeasureError(f"{path}: no such table")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) != 2:
        raise ms.MeasureError(f"{path}: {len(lines)} lines, a header and one row expected")
    names, row = lines
    if len(row) != len(names):
        raise ms.MeasureError(f"{path}: {len(row)} values under {len(names)} names")
    try:
        vals = [float(x) for x in row]
    except ValueError:
        raise ms.MeasureError(f"{path}: a value is not a number: {row}")
    return {n.lower(): v for n, v in zip(names, vals)}


def lock_current(folder: Path, comp: int, side: str) -> float:
    """The code 4 pump current magnitude at VCTRL_LOCK from a mismatch sample's one-point sweep."""
    pt = read_point(folder / f"st_c{comp}_k4_{side}.txt")
    scale = next(iter(pt))
    if abs(pt[scale] - VCTRL_LOCK) > 1e-6:
        raise ms.MeasureError(f"st_c{comp}_k4_{side}.txt: the point is at {pt[scale]} V, not at "
                              f"VCTRL_LOCK = {VCTRL_LOCK} V")
    if "ip" not in pt:
        raise ms.MeasureError(f"st_c{comp}_k4_{side}.txt: no column ip")
    cur = pt["ip"] if side == "up" else -pt["ip"]
    if not cur > 0:
        raise ms.MeasureError(f"st_c{comp}_k4_{side}.txt: the {side} current has the wrong sign")
    return cur


def dyn_mode(folder: Path) -> bool:
    """True in a mismatch sample (dyn_mode.txt, the kit's MC_MM_SWITCH, is over 0.5)."""
    mode_file = folder / "dyn_mode.txt"
    if not mode_file.is_file():
        raise ms.MeasureError("dyn_mode.txt is missing: the deck did not say whether it ran a "
                              "mismatch sample")
    try:
        return float(mode_file.read_text().split()[0]) > 0.5
    except (IndexError, ValueError):
        raise ms.MeasureError(f"dyn_mode.txt does not hold a number: {mode_file.read_text()!r}")


def read_run(folder: Path, name: str, cycles: int) -> tuple[np.ndarray, dict]:
    """(time, the table) of one PFD-driven run's table `name` in `folder`, which must reach the
    end of cycle `cycles` - 1."""
    d = ms.read_wrdata(folder / name)
    t = ms.column(d, next(iter(d)))
    end = cycles * T_REF
    if t[-1] < end * (1 - 1e-6):
        raise ms.MeasureError(f"{name}: the run ends at {t[-1]:.4g} s, before {end:.4g} s")
    return t, d


def reset_time(t: np.ndarray, d: dict, vdd: float) -> tuple[float, float]:
    """(tup, tdn): the mean UP and DN widths (at VDD/2) of cycles COMP1_CYCLES of the COMP = 1
    run, which must hold one whole pulse of each in every such cycle."""
    w0, w1 = COMP1_CYCLES[0] * T_REF, COMP1_CYCLES[1] * T_REF
    widths = []
    for name in ("v(up1)", "v(dn1)"):
        x = ms.column(d, name)
        one_pulse_a_cycle(t, x, vdd / 2, COMP1_CYCLES, T_REF, name)
        widths.append(pulse_widths(t, x, vdd / 2, w0, w1))
    return widths[0], widths[1]


def dynamic_figures(dynamic: Path, dynamic0: Path, vdd: float, iup1: float, idn1: float,
                    iup0: float) -> dict[str, float]:
    """The PFD-driven runs' figures (benches/pump.sp's header): t_rst, tup, tdn from cycles
    COMP1_CYCLES of the COMP = 1 run; Q0 and spe_*_dyn from the steady cycles STEADY1 and STEADY0
    of each run, which must pass the steady check; the split of spe_comp_dyn_ps into its terms
    (STEADY1's cycles; UP and DN at VDD/2, each switch pair where its two gates cross) and
    VDUM's offset from the held VCTRL in each run.
    iup1, idn1 and iup0 are the code 4 currents at VCTRL_LOCK (COMP = 1 source and sink, COMP = 0
    source)."""
    lvl = vdd / 2
    t, d = read_run(dynamic, "dyn1.txt", STEADY1[1])
    tup, tdn = reset_time(t, d, vdd)
    t_rst = 0.5 * (tup + tdn)
    q1 = pump.cycle_charges(t, ms.column(d, "q1"), T_REF, STEADY1)
    q0c, step1 = pump.steady_charge(q1, iup1, STEADY_TOL_PS, "the COMP = 1 run", STEADY_TOL_REL)
    wu = pump.widths_by_cycle(t, ms.column(d, "v(up1)"), lvl, T_REF, STEADY1, "UP")
    wd = pump.widths_by_cycle(t, ms.column(d, "v(dn1)"), lvl, T_REF, STEADY1, "DN")
    # the current is in the main switch while its gate is past its dummy's: GUD - GUM > 0 for the
    # PMOS pair (sources at MA), GDM - GDD > 0 for the NMOS pair (sources at MB)
    gu = pump.widths_by_cycle(t, ms.column(d, "v(xd1.gud)") - ms.column(d, "v(xd1.gum)"), 0.0,
                              T_REF, STEADY1, "GUD - GUM")
    gd = pump.widths_by_cycle(t, ms.column(d, "v(xd1.gdm)") - ms.column(d, "v(xd1.gdd)"), 0.0,
                              T_REF, STEADY1, "GDM - GDD")
    # the stimulus's own skew at the detector's pins (its two kit buffers' mismatch in a sample):
    # Q = Iup (e - spe), so the zero-charge error is the applied skew less Q0 / Iup
    skew1 = pump.input_skew(t, ms.column(d, "v(ref1)"), ms.column(d, "v(fb1)"), lvl, T_REF, STEADY1,
                            "the COMP = 1 run")
    widths = float(np.mean(wd - wu))
    det = widths + skew1
    steer = float(np.mean(gd - gu)) - widths
    cur = t_rst * (idn1 - iup1) / iup1
    spe1 = skew1 - q0c / iup1
    terms = pump.spe_terms(spe1, det, steer, cur)
    a, b = STEADY1[0] * T_REF, STEADY1[1] * T_REF
    m = (t >= a) & (t <= b)
    vd1 = np.trapezoid(ms.column(d, "v(xd1.vdum)")[m], t[m]) / (t[m][-1] - t[m][0]) - VCTRL_LOCK

    t0, d0 = read_run(dynamic0, "dyn0.txt", STEADY0[1])
    for name in ("v(up1)", "v(dn1)"):
        one_pulse_a_cycle(t0, ms.column(d0, name), lvl, STEADY0, T_REF, f"{name} (COMP = 0)")
    q0 = pump.cycle_charges(t0, ms.column(d0, "q1"), T_REF, STEADY0)
    q0f, step0 = pump.steady_charge(q0, iup0, STEADY_TOL_PS, "the COMP = 0 run", STEADY_TOL_REL)
    skew0 = pump.input_skew(t0, ms.column(d0, "v(ref1)"), ms.column(d0, "v(fb1)"), lvl, T_REF, STEADY0,
                            "the COMP = 0 run")
    a, b = STEADY0[0] * T_REF, STEADY0[1] * T_REF
    m = (t0 >= a) & (t0 <= b)
    vd0 = np.trapezoid(ms.column(d0, "v(xd1.vdum)")[m], t0[m]) / (t0[m][-1] - t0[m][0]) - VCTRL_LOCK
    return {
        "t_rst_ps": t_rst * 1e12,
        "tup_ps": tup * 1e12,
        "tdn_ps": tdn * 1e12,
        "q0_comp_fc": q0c * 1e15,
        "spe_comp_dyn_ps": spe1 * 1e12,
        "q0_fallback_fc": q0f * 1e15,
        "spe_fallback_dyn_ps": (skew0 - q0f / iup0) * 1e12,
        "input_skew_ps": skew1 * 1e12,
        "input_skew_fallback_ps": skew0 * 1e12,
        "steady_step_comp_ps": step1 * 1e12,
        "steady_step_fallback_ps": step0 * 1e12,
        "spe_term_det_ps": terms["det"] * 1e12,
        "spe_term_steer_ps": terms["steer"] * 1e12,
        "spe_term_cur_ps": terms["cur"] * 1e12,
        "spe_term_rest_ps": terms["rest"] * 1e12,
        "vdum_offset_mv": vd1 * 1e3,
        "vdum_offset_fallback_mv": vd0 * 1e3,
    }


def print_figures(out: dict[str, float]) -> None:
    for k, val in out.items():
        if not np.isfinite(val):
            raise ms.MeasureError(f"{k} is not a number")
        print(f"{k} = {val:.6g}")


def sample_figures(static: Path, dynamic: Path, dynamic0: Path, vdd: float) -> dict[str, float]:
    """A mismatch sample: the code 4 currents at VCTRL_LOCK (COMP = 1 and 0) from the tables in
    `static`, and the PFD-driven runs' figures from `dynamic` (COMP = 1) and `dynamic0` (COMP = 0)."""
    iup_l, idn_l = lock_current(static, 1, "up"), lock_current(static, 1, "dn")
    iup0_l, idn0_l = lock_current(static, 0, "up"), lock_current(static, 0, "dn")
    dyn = dynamic_figures(dynamic, dynamic0, vdd, iup_l, idn_l, iup0_l)
    t_rst = dyn["t_rst_ps"] * 1e-12
    out = {
        "iup_ua": iup_l * 1e6,
        "idn_ua": idn_l * 1e6,
        "idn_fallback_ua": idn0_l * 1e6,
        "t_rst_ps": dyn["t_rst_ps"],
        "tup_ps": dyn["tup_ps"],
        "tdn_ps": dyn["tdn_ps"],
        "mismatch_comp_pct": 100 * (idn_l - iup_l) / iup_l,
        "mismatch_fallback_pct": 100 * (idn0_l - iup0_l) / iup0_l,
        "spe_comp_ps": t_rst * (idn_l - iup_l) / iup_l * 1e12,
        "spe_fallback_ps": t_rst * (idn0_l - iup0_l) / iup0_l * 1e12,
    }
    out.update(dyn)
    return out


SAMPLE_NOTE = ("pump_post: a mismatch sample (MC_MM_SWITCH = 1): code 4 at VCTRL_LOCK and the "
               "PFD-driven runs only; the window and the other codes are not given")


def figures(static: Path, dynamic: Path, vdd: float, table: Path | None = None,
            dynamic0: Path | None = None) -> tuple[dict[str, float], bool]:
    """(the figures, whether this is a mismatch sample) from the static sweeps' tables in
    `static`, the COMP = 1 run's in `dynamic` and the COMP = 0 run's in `dynamic0` (default:
    `dynamic`; one folder for the one deck; the command bench, benches/pump_bench.py, gives its
    decks' folders). A nominal run writes pump_table.csv to `table` (default: `static`). Raises
    MeasureError when a table is missing, short or garbled, when the two dynamic folders'
    dyn_mode.txt disagree, or when a run is not steady."""
    dynamic0 = dynamic if dynamic0 is None else dynamic0
    sample = dyn_mode(dynamic)
    if dyn_mode(dynamic0) != sample:
        raise ms.MeasureError("the COMP = 1 and COMP = 0 runs' dyn_mode.txt disagree")
    if sample:
        return sample_figures(static, dynamic, dynamic0, vdd), True
    return nominal_figures(static, dynamic, dynamic0, vdd, static if table is None else table), False


def nominal_figures(static: Path, dynamic: Path, dynamic0: Path, vdd: float,
                    table: Path) -> dict[str, float]:
    out: dict[str, float] = {}

    # ---- static sweeps
    tab = {}
    for comp in (1, 0):
        for code in CODES:
            for side in ("up", "dn"):
                tab[(comp, code, side)] = static_table(static, comp, code, side)
    v, iup1, il1, ir1 = tab[(1, 4, "up")]
    if v.size < 10:
        raise ms.MeasureError(f"the code 4 sweep has {v.size} points in the window, 10 needed")
    _, idn1, _, ird1 = tab[(1, 4, "dn")]
    _, iup0, _, _ = tab[(0, 4, "up")]
    _, idn0, _, ird0 = tab[(0, 4, "dn")]
    iup_l, idn_l = at(v, iup1, VCTRL_LOCK), at(v, idn1, VCTRL_LOCK)
    iup0_l, idn0_l = at(v, iup0, VCTRL_LOCK), at(v, idn0, VCTRL_LOCK)

    # ---- the PFD-driven runs (COMP = 1 and COMP = 0, each from its own operating point)
    dyn = dynamic_figures(dynamic, dynamic0, vdd, iup_l, idn_l, iup0_l)
    t_rst = dyn["t_rst_ps"] * 1e-12

    out["iup_ua"] = iup_l * 1e6
    out["idn_ua"] = idn_l * 1e6
    out["idn_fallback_ua"] = idn0_l * 1e6
    for k in ("t_rst_ps", "tup_ps", "tdn_ps"):
        out[k] = dyn[k]
    out["mismatch_comp_pct"] = 100 * (idn_l - iup_l) / iup_l
    out["mismatch_fallback_pct"] = 100 * (idn0_l - iup0_l) / iup0_l
    out["spe_comp_ps"] = t_rst * (idn_l - iup_l) / iup_l * 1e12
    out["spe_fallback_ps"] = t_rst * (idn0_l - iup0_l) / iup0_l * 1e12
    mm1 = (idn1 - iup1) / iup1
    mm0 = (idn0 - iup0) / iup0
    out["mismatch_comp_worst_pct"] = 100 * worst_signed(mm1)
    out["mismatch_fallback_worst_pct"] = 100 * worst_signed(mm0)
    out["spe_comp_worst_ps"] = t_rst * worst_signed(mm1) * 1e12
    out["spe_fallback_worst_ps"] = t_rst * worst_signed(mm0) * 1e12
    for code in (0, 7):
        for comp, nm in ((1, "comp"), (0, "fallback")):
            _, iu, _, _ = tab[(comp, code, "up")]
            _, idn, _, _ = tab[(comp, code, "dn")]
            out[f"mismatch_{nm}_worst_code{code}_pct"] = 100 * worst_signed((idn - iu) / iu)
        vk, iuk, _, irk = tab[(1, code, "up")]
        out[f"icp_code{code}_ua"] = at(vk, iuk, VCTRL_MID) * 1e6
        out[f"icp_per_ref_code{code}"] = at(vk, iuk / irk, VCTRL_MID)
        out[f"icp_per_ref_code{code}_dev_pct"] = 100 * ratio_dev(vk, iuk, irk, VCTRL_MID)[1]
    # the pump follows its reference, which follows the line's bias current
    out["iline_lock_ua"] = at(v, il1, VCTRL_LOCK) * 1e6
    out["iref_lock_ua"] = at(v, ir1, VCTRL_LOCK) * 1e6
    out["iref_lo_ua"] = at(v, ir1, VCTRL_LO) * 1e6
    out["iref_hi_ua"] = at(v, ir1, VCTRL_HI) * 1e6
    out["icp_per_line_lo"] = at(v, iup1 / il1, VCTRL_LO)
    out["icp_per_line_lock"] = at(v, iup1 / il1, VCTRL_LOCK)
    out["icp_per_line_hi"] = at(v, iup1 / il1, VCTRL_HI)
    r4, dev4 = ratio_dev(v, iup1, ir1, VCTRL_LOCK)
    out["icp_per_ref_code4"] = r4
    out["iup_ref_dev_pct"] = 100 * dev4
    out["idn_ref_dev_pct"] = 100 * ratio_dev(v, idn1, ird1, VCTRL_LOCK)[1]
    out["idn_fallback_ref_dev_pct"] = 100 * ratio_dev(v, idn0, ird0, VCTRL_LOCK)[1]
    for k, val in dyn.items():
        out.setdefault(k, val)

    rows = ["vctrl_v,iup_ua,idn_ua,idn_fallback_ua,iline_ua,iref_ua"]
    for k in range(v.size):
        rows.append(f"{v[k]:.3f},{iup1[k] * 1e6:.4f},{idn1[k] * 1e6:.4f},{idn0[k] * 1e6:.4f},"
                    f"{il1[k] * 1e6:.3f},{ir1[k] * 1e6:.4f}")
    (table / "pump_table.csv").write_text("\n".join(rows) + "\n")
    return out


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise ms.MeasureError("SIGNOFF_VDD is not set: the corner's supply is unknown")
    out, sample = figures(folder, folder, float(os.environ["SIGNOFF_VDD"]))
    if sample:
        print(SAMPLE_NOTE)
    print_figures(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ms.MeasureError as exc:
        print(f"pump_post: {exc}", file=sys.stderr)
        sys.exit(1)
