#!/usr/bin/env python3
"""Figures of the line bench (benches/line.sp), from the runs that the deck writes.

signoff's line bench runs the deck's parts as two decks (benches/line_bench.py, odtap/line.py:
the line's runs in one folder, the window detector's run in another), and figures() reads the
two folders; run by hand, the deck writes every file into one folder, which main() reads as this
script's $SIGNOFF_DIR (a post script of the one deck).

The deck runs odtap_vcdl once per band (B1:B0 = 00, 01, 10, 11), each time with VCTRL ramped down
slowly through the window, and writes REF, P0..P8, VCTRL, the bias nodes VBP and VBN and the
line's supply current into $SIGNOFF_DIR/line_b<band>.txt; a DC sweep of VCTRL first writes VBP
and VBN into line_dc.txt. Then band 11 runs with VCTRL held at the window's bottom
(line_static.txt). Last it runs the window detector's ramp (benches/vwin_harness.sp, the
vwin bench's run 1) with the loop capacitor probe beside it and writes vwin_ramp.txt. This script:

1. finds every rising and falling crossing of VDD/2 on REF and P0..P8 (odtap.measure.crossings);
2. follows each reference edge after the first down the line (the first crossing of the next tap
   after the crossing of this one) and records each hop's delay; hop 0 is REF -> P0 (the input
   stage), hop k (1..8) is P[k-1] -> P[k] (cell k). A pulse is lost where the next tap's next
   crossing comes more than 0.8 of a period later, or none comes although the run goes on
   (odtap.blocks.follow);
3. tags each hop with the VCTRL that the cells see at the hop's middle: VBP and VBN, averaged over
   one reference period and mapped back through the DC sweep, then averaged (each edge crosses
   one NMOS-starved and one PMOS-starved stage in every cell). This removes the bias's lag behind
   the ramp. A lost pulse is tagged likewise at its last tap: one lost at VCTRL_LO or above
   fails the bench, naming the band, that VCTRL and the reference period (a fault of the line:
   no figure is printed from that run); one lost below the window ends its edge's path there;
4. interpolates each hop's delay against VCTRL (monotone cubic, samples about 75 mV apart) and
   adds hops 1..8 to give the line delay D(VCTRL) = t(P8) - t(P0) of one edge, on a 5 mV grid
   across the pump's window VCTRL_LO..VCTRL_HI and at the held window's ends; the falling-edge
   hops give every tap's high time;
5. checks the static run at the window's bottom (line_static.txt: band 11, the slowest, VCTRL
   held at VCTRL_LO; static_check): no pulse may be lost there, and its last edge across the
   line must give the ramp's D at the VCTRL that the cells saw, within 3 %;
6. reads the window detector's thresholds from vwin_ramp.txt by the vwin bench's own definition
   (benches/vwin_post.py's ramp_thresholds) and takes the held window [max(VCTRL_LO, lo_fall),
   min(VCTRL_HI, hi_fall)] (odtap.model.Blocks.held_window: VCTRL comes down from VRST's level,
   so HI clears at its falling threshold and LO sets at its falling threshold);
7. measures odtap_cloop's capacitance from the probe: the charge into it over the probe's ramp
   (the trapezoidal sum of its current on the simulator's own points) over the ramp's voltage.

Which window each figure counts (the deck's header defines every figure):
  the held window    f_low_mhz, f_high_mhz, band_overlap_pct (the rows range_low, range_high
                     and band_overlap), overlap_b<b>_b<b+1>_pct, f_b<b>_min_mhz, f_b<b>_max_mhz,
                     d_b<b>_min_ns, d_b<b>_max_ns, every lock point (b<b>_lock_*, b<b>_vlock_v,
                     b<b>_gain_ps_per_v and the bias at it, the bandwidth estimate's points) and
                     so the operating band and every lock_* figure at its 200 MHz lock
  the pump's window  f_low_pump_mhz, f_high_pump_mhz, band_overlap_pump_pct (the old figures,
  (0.50..1.20 V)     for the reader), tap_duty_min_pct, tap_duty_max_pct and line_table.csv
The operating band (lock_band) is, of the bands whose D reaches one reference period (5 ns:
200 MHz in, 800 MHz out) inside the held window, the one whose lock VCTRL lies farthest from the
held window's nearer end (operating_band); the deck's header says why.

The ramp is 15 mV/ns, so VCTRL moves by under 30 mV while an edge crosses one cell. A missing
file, a lost pulse inside the window or in the static run, a static D off the ramp's, or a hop
whose samples do not span the window or leave a gap over 120 mV stops the script with a non-zero
exit; so does a detector threshold that its run does not give, a held window that is empty, a
band with no span in it, or a capacitor probe that does not give a capacitance.

The DC sweep also gives the line's bias supply current (-i(VDDL): the MPD and MPM branches, each
I_line, and the knee copy MPK, nominally 1.25 I_line / 16) and the pump reference current that IREF
sinks (I_ref), from which bias_at gives I_line (nominal, within about 1 %), its slope gL and I_ref.

Loop bandwidth estimate (informative, not a figure of a specification row): at each band's lock
points for 150, 175 and 200 MHz (D = T inside the held window), the sampled first-order loop of
odtap_cloop's header, g = Icp |dD/dV| / C per cycle and f_bw = -ln(1 - g) / (2 pi T), with
Icp = (4 + code) / 10 * I_ref (odtap_cp's nominal mirror: 4 + code source units against the
10-unit diode MPB), code the band's trim (TRIM_CODE), and C = odtap_cloop's capacitance as this
run measures it (loop_capacitance) plus 0.1 pF of the pump's inputs on VCTRL.

The edge following, the bias nodes' averaging and lag and the hop curves (follow, tag_losses,
smooth, bias_lag, effective_vctrl, hop_curves, with the deck's NODES and ramp times) are
odtap.blocks', which the model bench's line decks share; the functions here (band_figures,
band_overlaps, held_window, window_grid, operating_band, loop_capacitance, lock_point, bias_at,
lock_points, loop_bw) are specific to this bench.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap.blocks import (NODES, RAMP_T0, HopSpanError, bias_lag, effective_vctrl,  # noqa: E402
                          follow, hop_curves, loss_report, netlist_cap_size, tag_losses,
                          unread_bottom_report)
from odtap.measure import MeasureError, column, crossings, read_wrdata  # noqa: E402
from odtap.model import VCTRL_HI, VCTRL_LO, band_trims  # noqa: E402

_spec = importlib.util.spec_from_file_location("vwin_post", Path(__file__).resolve().parent / "vwin_post.py")
vwin_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vwin_post)

T_REF = 5e-9             # s, 200 MHz reference
D_800 = 4 / 800e6        # s, line delay for 800 MHz out (one reference period)
D_600 = 4 / 600e6        # s, line delay for 600 MHz out
GRID = np.round(np.arange(VCTRL_LO, VCTRL_HI + 1e-9, 0.005), 4)   # the pump's window, 5 mV
KNEE_SHARE = 1.25 / 16           # the knee copy MPK's nominal share of I_line in VDDL's current
TRIM_CODE = band_trims()          # TRIM2:0 for bands 0..3: the logic's reset values, read from the RTL
REF_MHZ = (150, 175, 200)        # the reference frequencies whose lock points the estimate takes
CLOOP_SPICE = Path(__file__).resolve().parents[1] / "circuits" / "odtap_cloop.spice"


def cloop_area_um2(path: Path = CLOOP_SPICE) -> float:
    """odtap_cloop's MIM area, m x w x l um2 of its cap_mim_m3_1 (read from the schematic), for the
    density printed beside the measured capacitance."""
    w, l, m = netlist_cap_size(path)
    return m * w * l
C_PUMP = 0.1e-12                 # F, the pump's inputs on VCTRL (odtap_cp's header)
PROBE_DV_MIN = 0.5               # V, the capacitor probe's ramp must span at least this
C_PROBE_RANGE = (0.5e-12, 5e-12)  # F, a capacitance outside this is a garbled probe, not odtap_cloop
STATIC_BAND = 3                  # the static run's band (B1:B0 = 11: both loads, the slowest)
STATIC_TOL = 0.03                # the static run's D against the ramp's at the same VCTRL


def band_figures(path: Path, dc: dict, band: int) -> dict:
    """One band's run: D over the pump's window (rising edges), the hop curves, the taps' high
    time, the bias lag and the effective VCTRL. A pulse lost at VCTRL_LO or above raises."""
    w = read_wrdata(path)
    t = column(w, "time")
    vdd = float(np.mean(column(w, "v(vddl)")))
    vc = column(w, "v(vc)")
    lvl, hys = vdd / 2, 0.05 * vdd
    rise = [crossings(t, column(w, f"v({n})"), lvl, "rise", hys) for n in NODES]
    fall = [crossings(t, column(w, f"v({n})"), lvl, "fall", hys) for n in NODES]
    losses: list = []
    pr = follow(rise, t_stop=float(t[-1]), losses=losses)
    pf = follow(fall, t_stop=float(t[-1]), losses=losses)
    te, ve = effective_vctrl(t, w, dc)
    losses = tag_losses(losses, te, ve)
    inside = [x for x in losses if x.vctrl >= VCTRL_LO]
    if inside:
        raise MeasureError(loss_report(inside, band, T_REF))
    below = (f" ({len(losses)} pulse(s) lost below the window, the first at VCTRL "
             f"{losses[0].vctrl:.3f} V in hop {losses[0].node - 1})") if losses else ""
    # the cells' N side follows VBN, their P side VBP: each edge crosses one of each in every cell
    lag_p = bias_lag(t, vc, column(w, "v(xdut.vbp)"), dc["vc"], dc["vbp"])
    lag_n = bias_lag(t, vc, column(w, "v(xdut.vbn)"), dc["vc"], dc["vbn"])
    lag = (lag_p + lag_n) / 2
    try:
        cr = hop_curves(pr, te, ve)
        cf = hop_curves(pf, te, ve)
    except HopSpanError as exc:
        fault = unread_bottom_report(exc, losses, band, T_REF)
        raise MeasureError(fault if fault else f"{exc}{below}") from None
    except MeasureError as exc:
        raise MeasureError(f"{exc}{below}") from None
    dr = np.array([c(GRID) for c in cr])        # [hop, grid] rising-edge delays
    df = np.array([c(GRID) for c in cf])
    if not (np.all(np.isfinite(dr)) and np.all(np.isfinite(df))):
        raise MeasureError(f"{path.name}: interpolation left the sampled range")
    D = dr[1:].sum(axis=0)                       # P0 -> P8, rising edge
    dD = np.sum([c.derivative()(GRID) for c in cr[1:]], axis=0)
    if np.any(np.diff(D) >= 0):
        raise MeasureError(f"{path.name}: the line delay does not fall monotonically with VCTRL")
    # REF high time, from the REF crossings themselves (mean over whole cycles after the first)
    hi_ref = []
    for r in rise[0][1:]:
        f = fall[0][fall[0] > r]
        if f.size:
            hi_ref.append(f[0] - r)
    if len(hi_ref) < 3:
        raise MeasureError(f"{path.name}: too few REF cycles")
    hi = float(np.mean(hi_ref)) + np.cumsum(df - dr, axis=0)    # [node P0..P8, grid] high time
    i_sup = column(w, "i(vddl)")
    return dict(D=D, dD=dD, dr=dr, hi=hi, t=t, vc=vc, i=i_sup, vdd=vdd, lag_p=lag_p, lag_n=lag_n,
                lag=lag, te=te, ve=ve, cr=cr, losses=losses)


def static_check(path: Path, dc: dict, band: int, curves: list) -> dict:
    """The static run at the window's bottom (band `band`, VCTRL held at VCTRL_LO from the DC
    operating point): every edge launched after the first must cross the line or still be on
    its way at the run's end (a loss raises, naming the band, the VCTRL and the period), and the
    last edge that crosses it gives D, which must lie within STATIC_TOL of the ramp's D (the sum
    of the band's rising hop curves, `curves`) at the VCTRL that the cells saw over that edge's
    transit. Returns that D, the VCTRL, the deviation and how many edges crossed."""
    w = read_wrdata(path)
    t = column(w, "time")
    vc = column(w, "v(vc)")
    if np.max(np.abs(vc - VCTRL_LO)) > 1e-4:
        raise MeasureError(f"{path.name}: VCTRL spans {vc.min():.4f}..{vc.max():.4f} V, not "
                           f"{VCTRL_LO:.2f} V")
    vdd = float(np.mean(column(w, "v(vddl)")))
    rise = [crossings(t, column(w, f"v({n})"), vdd / 2, "rise", 0.05 * vdd) for n in NODES]
    te, ve = effective_vctrl(t, w, dc)
    losses: list = []
    try:
        paths = follow(rise, t_stop=float(t[-1]), losses=losses)
    except MeasureError as exc:
        if losses:
            raise MeasureError("held at the window's bottom: "
                               + loss_report(tag_losses(losses, te, ve), band, T_REF)) from None
        raise MeasureError(f"held at the window's bottom: {exc}") from None
    if losses:
        raise MeasureError("held at the window's bottom: "
                           + loss_report(tag_losses(losses, te, ve), band, T_REF))
    full = [q for q in paths if q.size == len(NODES)]
    last = full[-1]
    m = (te >= last[1]) & (te <= last[-1])
    if m.sum() < 10:
        raise MeasureError(f"{path.name}: the last edge's transit holds too few samples of the bias")
    v = float(np.mean(ve[m]))
    d = float(last[-1] - last[1])
    d_ramp = float(sum(c(v) for c in curves[1:]))
    if not np.isfinite(d_ramp):
        raise MeasureError(f"{path.name}: the cells saw {v:.4f} V, outside the ramp's samples")
    dev = d / d_ramp - 1
    if abs(dev) > STATIC_TOL:
        raise MeasureError(f"held at the window's bottom: D = {d * 1e9:.4f} ns at the cells' VCTRL "
                           f"{v:.4f} V, against the ramp's {d_ramp * 1e9:.4f} ns ({dev * 100:+.2f} %, "
                           f"more than {STATIC_TOL * 100:.0f} %)")
    return dict(d=d, v=v, dev=dev, edges=len(full))


def held_window(th: dict[str, float]) -> tuple[float, float]:
    """(lo, hi) of the window that the logic holds: from LO's falling threshold to HI's falling
    threshold, bounded by the pump's window VCTRL_LO..VCTRL_HI; an empty window raises."""
    lf, hf = float(th["vlo_fall_v"]), float(th["vhi_fall_v"])
    if not (np.isfinite(lf) and np.isfinite(hf)):
        raise MeasureError(f"the detector's falling thresholds {lf} and {hf} V are not voltages")
    lo, hi = max(VCTRL_LO, lf), min(VCTRL_HI, hf)
    if not lo < hi:
        raise MeasureError(f"the held window {lo:.4f}..{hi:.4f} V is empty")
    return lo, hi


def window_grid(lo: float, hi: float) -> np.ndarray:
    """GRID's points inside [lo, hi] and the two ends themselves, rising."""
    if not (VCTRL_LO - 1e-9 <= lo < hi <= VCTRL_HI + 1e-9):
        raise MeasureError(f"the window {lo:.4f}..{hi:.4f} V does not lie inside "
                           f"{VCTRL_LO}..{VCTRL_HI} V")
    inner = GRID[(GRID > lo + 1e-6) & (GRID < hi - 1e-6)]
    return np.concatenate(([lo], inner, [hi]))


def operating_band(lock5: dict[int, float | None], lo: float, hi: float) -> int:
    """The operating band: of the bands whose 200 MHz lock VCTRL (D = 5 ns; None where the band
    does not reach it) lies inside the held window [lo, hi], the one whose lock lies farthest
    from the window's nearer end (nearest its middle; of two equally far, the slower band).
    None inside raises."""
    ok = {b: v for b, v in lock5.items() if v is not None and lo - 1e-9 <= v <= hi + 1e-9}
    if not ok:
        raise MeasureError(f"no band reaches D = 5 ns inside the held window {lo:.4f}..{hi:.4f} V")
    return max(ok, key=lambda b: (min(ok[b] - lo, hi - ok[b]), b))


def loop_capacitance(t, v, i) -> float:
    """odtap_cloop's capacitance from the probe: the charge that its source VCM delivers over
    the run (the trapezoidal sum of -i(VCM) on the simulator's points, which for a capacitor is
    its charge exactly) over the change of its voltage. The probe holds at both ends, so the
    charge is the capacitor's whatever lies in series. A ramp under PROBE_DV_MIN or a
    capacitance outside C_PROBE_RANGE raises."""
    t, v, i = (np.asarray(a, dtype=float) for a in (t, v, i))
    if t.size < 3 or v.size != t.size or i.size != t.size or not np.all(np.isfinite(i)):
        raise MeasureError("the capacitor probe needs time, voltage and current of equal length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the capacitor probe's time does not rise")
    dv = float(v[-1] - v[0])
    if not dv >= PROBE_DV_MIN:
        raise MeasureError(f"the capacitor probe's ramp spans {dv:.3f} V, under {PROBE_DV_MIN} V")
    q = -float(np.trapezoid(i, t))      # the source's current flows out of its + node into the capacitor
    c = q / dv
    if not C_PROBE_RANGE[0] <= c <= C_PROBE_RANGE[1]:
        raise MeasureError(f"the capacitor probe gives {c * 1e12:.4f} pF, outside "
                           f"{C_PROBE_RANGE[0] * 1e12:.1f}..{C_PROBE_RANGE[1] * 1e12:.1f} pF")
    return c


def band_overlaps(fmin: list[float], fmax: list[float]) -> list[float]:
    """Overlap of each pair of adjacent bands as a share of the narrower band's span, in %.

    Bands are given in order (b = 0, 1, ...) by their lowest and highest output frequency; a
    negative value is a gap between the two bands.
    """
    if len(fmin) != len(fmax) or len(fmin) < 2:
        raise MeasureError("band overlap needs the same number (at least 2) of lowest and highest frequencies")
    out = []
    for b in range(len(fmin) - 1):
        if fmax[b] <= fmin[b] or fmax[b + 1] <= fmin[b + 1]:
            raise MeasureError(f"band {b} or {b + 1} has no span")
        lo = max(fmin[b], fmin[b + 1])
        hi = min(fmax[b], fmax[b + 1])
        narrow = min(fmax[b] - fmin[b], fmax[b + 1] - fmin[b + 1])
        out.append(100 * (hi - lo) / narrow)
    return out


def lock_point(D: np.ndarray, grid: np.ndarray = GRID) -> tuple[float, str] | None:
    """VCTRL of the band's lock point on `grid` (rising VCTRL, D falling): D = 5 ns if reached,
    else the point nearest 800 MHz in 600-800 MHz."""
    D, grid = np.asarray(D, dtype=float), np.asarray(grid, dtype=float)
    if D.size != grid.size:
        raise MeasureError(f"{D.size} delays against {grid.size} grid points")
    if D.min() <= D_800 <= D.max():
        # D falls with VCTRL: interpolate on the reversed arrays
        return float(np.interp(D_800, D[::-1], grid[::-1])), "5ns"
    ok = (D >= D_800) & (D <= D_600)
    if not ok.any():
        return None
    k = int(np.argmin(np.where(ok, D, np.inf)))
    return float(grid[k]), "nearest800"


def bias_at(vc: np.ndarray, i_line: np.ndarray, i_ref: np.ndarray, v: float) -> tuple[float, float, float]:
    """Line bias current, its slope gL = dI_line/dVCTRL and the pump reference current at VCTRL = v,
    from the deck's DC sweep (VCTRL rising). The slope is the central difference of the sweep,
    interpolated; v must lie inside the sweep, and both currents must be positive there."""
    vc, i_line, i_ref = (np.asarray(a, dtype=float) for a in (vc, i_line, i_ref))
    if vc.size < 3 or i_line.size != vc.size or i_ref.size != vc.size:
        raise MeasureError("the DC sweep needs at least 3 points of VCTRL, I_line and I_ref")
    if np.any(np.diff(vc) <= 0):
        raise MeasureError("the DC sweep's VCTRL does not rise")
    if not (vc[0] < v < vc[-1]):
        raise MeasureError(f"{v} V is outside the DC sweep {vc[0]}..{vc[-1]} V")
    if np.any(i_line <= 0) or np.any(i_ref <= 0):
        raise MeasureError("a bias current in the DC sweep is not positive")
    gl = np.gradient(i_line, vc)
    return float(np.interp(v, vc, i_line)), float(np.interp(v, vc, gl)), float(np.interp(v, vc, i_ref))


def lock_points(D: np.ndarray, dD: np.ndarray, grid: np.ndarray = GRID) -> dict[int, tuple[float, float]]:
    """{f_ref in MHz: (VCTRL, |dD/dVCTRL|)} where the band's D(VCTRL) on `grid` equals 1 / f_ref;
    a reference the band does not reach on the grid is left out."""
    D, dD, grid = (np.asarray(a, dtype=float) for a in (D, dD, grid))
    out = {}
    for f in REF_MHZ:
        T = 1e-6 / f
        s = np.nonzero(np.diff(np.sign(D - T)))[0]
        if s.size == 0:
            continue
        k = int(s[0])
        v = float(grid[k] + (T - D[k]) * (grid[k + 1] - grid[k]) / (D[k + 1] - D[k]))
        out[f] = (v, abs(float(np.interp(v, grid, dD))))
    return out


def loop_bw(icp: float, gain: float, c: float, T: float) -> float:
    """Bandwidth (Hz) of the sampled first-order loop: g = icp * gain / c, -ln(1 - g) / (2 pi T)."""
    g = icp * gain / c
    if not 0 < g < 1:
        raise MeasureError(f"loop gain per cycle {g:.3f} is outside 0..1")
    return -np.log(1 - g) / (2 * np.pi * T)


def span_figures(bands: list[dict], key: str) -> tuple[list[float], list[float]]:
    """Each band's lowest and highest output frequency (MHz) from its delays bd[key]."""
    fmin = [4 / bd[key].max() / 1e6 for bd in bands]
    fmax = [4 / bd[key].min() / 1e6 for bd in bands]
    return fmin, fmax


def figures(run: Path, vwin_run: Path, table_dir: Path) -> int:
    """Print every figure from the line's files in `run` (line_dc.txt, line_b<b>.txt,
    line_static.txt) and the detector's run in `vwin_run` (vwin_ramp.txt), and write
    line_table.csv to `table_dir`: the one deck's three are its $SIGNOFF_DIR, the command bench's
    (benches/line_bench.py) its two decks' folders and $SIGNOFF_DIR. Returns the exit code: 1,
    with the reason on stderr, when a figure can't be given."""
    bands = []
    try:
        wdc = read_wrdata(run / "line_dc.txt")
        dc = dict(vc=column(wdc, "v-sweep"), vbp=column(wdc, "v(xdut.vbp)"), vbn=column(wdc, "v(xdut.vbn)"),
                  iline=column(wdc, "i_bias") / (2 + KNEE_SHARE), iref=column(wdc, "i_ref"))
    except MeasureError as exc:
        print(f"line_post: DC sweep: {exc}", file=sys.stderr)
        return 1
    for b in range(4):
        try:
            bands.append(band_figures(run / f"line_b{b}.txt", dc, b))
        except MeasureError as exc:
            print(f"line_post: band {b}: {exc}", file=sys.stderr)
            return 1
        for x in bands[-1]["losses"]:
            print(f"line_post: band {b}: a pulse lost below the window at VCTRL {x.vctrl:.3f} V "
                  f"(hop {x.node - 1}, launched at {x.t_launch * 1e9:.2f} ns)", file=sys.stderr)
    # the static run at the window's bottom, in the slowest band
    slow = int(np.argmax([bd["D"][0] for bd in bands]))
    if slow != STATIC_BAND:
        print(f"line_post: band {slow}, not band {STATIC_BAND}, is the slowest at {VCTRL_LO} V: the "
              "static run does not check the slowest band", file=sys.stderr)
        return 1
    try:
        st = static_check(run / "line_static.txt", dc, STATIC_BAND, bands[STATIC_BAND]["cr"])
    except MeasureError as exc:
        print(f"line_post: band {STATIC_BAND}: {exc}", file=sys.stderr)
        return 1
    # the window detector's run and the capacitor probe
    try:
        wv = read_wrdata(vwin_run / "vwin_ramp.txt")
        th, _ = vwin_post.ramp_thresholds(wv)
        lo_h, hi_h = held_window(th)
        hgrid = window_grid(lo_h, hi_h)
        c_cloop = loop_capacitance(column(wv, "time"), column(wv, "v(cmt)"), column(wv, "i(vcm)"))
    except MeasureError as exc:
        print(f"line_post: window detector or capacitor probe: {exc}", file=sys.stderr)
        return 1
    for bd in bands:
        drh = np.array([c(hgrid) for c in bd["cr"]])
        if not np.all(np.isfinite(drh)):
            print("line_post: the held window leaves the sampled range", file=sys.stderr)
            return 1
        bd["Dh"] = drh[1:].sum(axis=0)
        bd["dDh"] = np.sum([c.derivative()(hgrid) for c in bd["cr"][1:]], axis=0)
        bd["drh"] = drh
    for name in ("vlo_fall_v", "vlo_rise_v", "vhi_fall_v", "vhi_rise_v"):
        print(f"vwin_{name} = {th[name]:.5f}")
    print(f"held_lo_v = {lo_h:.5f}")
    print(f"held_hi_v = {hi_h:.5f}")
    print(f"static_b{STATIC_BAND}_d_ns = {st['d'] * 1e9:.4f}")
    print(f"static_b{STATIC_BAND}_vctrl_v = {st['v']:.4f}")
    print(f"static_b{STATIC_BAND}_dev_pct = {st['dev'] * 100:.3f}")
    print(f"static_b{STATIC_BAND}_edges = {st['edges']}")
    try:
        fmin, fmax = span_figures(bands, "Dh")
        ov = band_overlaps(fmin, fmax)
        pmin, pmax = span_figures(bands, "D")
        ovp = band_overlaps(pmin, pmax)
    except MeasureError as exc:
        print(f"line_post: {exc}", file=sys.stderr)
        return 1
    print(f"f_low_mhz = {min(fmin):.2f}")
    print(f"f_high_mhz = {max(fmax):.2f}")
    print(f"band_overlap_pct = {min(ov):.1f}")
    for b in range(3):
        print(f"overlap_b{b}_b{b + 1}_pct = {ov[b]:.1f}")
    print(f"f_low_pump_mhz = {min(pmin):.2f}")
    print(f"f_high_pump_mhz = {max(pmax):.2f}")
    print(f"band_overlap_pump_pct = {min(ovp):.1f}")
    table = ["band,vctrl_v,d_ns,f_mhz,gain_ps_per_v,iline_ua,gl_ua_per_v,iref_ua"]
    lock5 = {}
    for b, bd in enumerate(bands):
        print(f"f_b{b}_min_mhz = {fmin[b]:.2f}")
        print(f"f_b{b}_max_mhz = {fmax[b]:.2f}")
        print(f"d_b{b}_max_ns = {bd['Dh'].max() * 1e9:.3f}")
        print(f"d_b{b}_min_ns = {bd['Dh'].min() * 1e9:.3f}")
        print(f"b{b}_bias_lag_ps = {bd['lag'] * 1e12:.0f}")
        lp = lock_point(bd["Dh"], hgrid)
        lock5[b] = lp[0] if lp is not None and lp[1] == "5ns" else None
        if lp is None:
            print(f"b{b}_lock_in_range = 0")
        else:
            v, kind = lp
            g = float(np.interp(v, hgrid, bd["dDh"]))
            print(f"b{b}_lock_in_range = 1")
            print(f"b{b}_lock_at_5ns = {1 if kind == '5ns' else 0}")
            print(f"b{b}_vlock_v = {v:.4f}")
            print(f"b{b}_gain_ps_per_v = {g * 1e12:.1f}")
            il, gl, ir = bias_at(dc["vc"], dc["iline"], dc["iref"], v)
            print(f"b{b}_iline_ua = {il * 1e6:.2f}")
            print(f"b{b}_gl_ua_per_v = {gl * 1e6:.1f}")
            print(f"b{b}_iref_ua = {ir * 1e6:.3f}")
        for k in range(0, GRID.size, 2):           # every 10 mV
            il, gl, ir = bias_at(dc["vc"], dc["iline"], dc["iref"], float(GRID[k]))
            table.append(f"{b},{GRID[k]:.3f},{bd['D'][k] * 1e9:.4f},{4 / bd['D'][k] / 1e6:.2f},"
                         f"{bd['dD'][k] * 1e12:.1f},{il * 1e6:.3f},{gl * 1e6:.2f},{ir * 1e6:.4f}")
    (table_dir / "line_table.csv").write_text("\n".join(table) + "\n")
    # loop bandwidth estimate at every band's lock points in the held window (informative), with
    # odtap_cloop as this run measured it
    c = c_cloop + C_PUMP
    print(f"c_cloop_pf = {c_cloop * 1e12:.4f}")
    print(f"mim_ff_per_um2 = {c_cloop * 1e15 / cloop_area_um2():.4f}")
    bws = []
    for b, bd in enumerate(bands):
        for f, (v, gain) in lock_points(bd["Dh"], bd["dDh"], hgrid).items():
            ir = bias_at(dc["vc"], dc["iline"], dc["iref"], v)[2]
            icp = (4 + TRIM_CODE[b]) / 10 * ir
            try:
                bw = loop_bw(icp, gain, c, 1e-6 / f)
            except MeasureError as exc:
                print(f"line_post: band {b}, {f} MHz: {exc}", file=sys.stderr)
                return 1
            bws.append(bw)
            print(f"b{b}_{f}_vlock_v = {v:.4f}")
            print(f"b{b}_{f}_gain_ns_per_v = {gain * 1e9:.3f}")
            print(f"b{b}_{f}_icp_est_ua = {icp * 1e6:.2f}")
            print(f"bw_estimate_b{b}_{f}_mhz = {bw / 1e6:.3f}")
    if not bws:
        print("line_post: no band has a lock point for 150 to 200 MHz in the held window", file=sys.stderr)
        return 1
    print(f"bw_estimate_points = {len(bws)}")
    print(f"bw_estimate_least_mhz = {min(bws) / 1e6:.3f}")
    print(f"bw_estimate_greatest_mhz = {max(bws) / 1e6:.3f}")
    # tap duty over every tap, band and VCTRL in the pump's window
    duty = np.array([bd["hi"] / T_REF * 100 for bd in bands])
    print(f"tap_duty_min_pct = {duty.min():.2f}")
    print(f"tap_duty_max_pct = {duty.max():.2f}")
    # the 200 MHz lock point in the operating band: of the bands that reach D = 5 ns inside the
    # held window, the one whose lock lies farthest from the window's nearer end
    try:
        lb = operating_band(lock5, lo_h, hi_h)
    except MeasureError as exc:
        print(f"line_post: {exc}", file=sys.stderr)
        return 1
    bd, v = bands[lb], lock5[lb]
    hops = np.array([np.interp(v, hgrid, bd["drh"][j]) for j in range(9)])
    dline = hops[1:].sum()
    print(f"lock_band = {lb}")
    print(f"lock_vctrl_v = {v:.4f}")
    il, gl, ir = bias_at(dc["vc"], dc["iline"], dc["iref"], v)
    print(f"lock_iline_ua = {il * 1e6:.2f}")
    print(f"lock_gl_ua_per_v = {gl * 1e6:.1f}")
    print(f"lock_iref_ua = {ir * 1e6:.3f}")
    print(f"lock_iref_ratio = {ir / il:.4f}")
    print(f"cell_delay_ps = {dline / 8 * 1e12:.1f}")
    print(f"input_stage_delay_ps = {hops[0] * 1e12:.1f}")
    print(f"tap_spacing_dev_ps = {np.max(np.abs(hops[1:] - dline / 8)) * 1e12:.2f}")
    dl = [np.interp(v, GRID, bd["hi"][j]) / T_REF * 100 for j in range(9)]
    print(f"lock_duty_p0_pct = {dl[0]:.2f}")
    print(f"lock_duty_p8_pct = {dl[8]:.2f}")
    on = bd["te"] > RAMP_T0 + T_REF            # effective VCTRL falls monotonically here
    tc = float(np.interp(v, bd["ve"][on][::-1], bd["te"][on][::-1]))   # when the cells see v
    m = (bd["t"] >= tc - T_REF / 2) & (bd["t"] <= tc + T_REF / 2)
    tw, iw = bd["t"][m], -bd["i"][m]
    p = bd["vdd"] * np.trapezoid(iw, tw) / (tw[-1] - tw[0])
    print(f"power_mw = {p * 1e3:.4f}")
    return 0


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    return figures(run, run, run)


if __name__ == "__main__":
    sys.exit(main())
