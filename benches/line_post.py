#!/usr/bin/env python3
"""Figures of the line bench (benches/line.sp), from the runs that the deck writes.

The deck runs odtap_vcdl once per band (B1:B0 = 00, 01, 10, 11), each time with VCTRL ramped down
slowly through the window, and writes REF, P0..P8, VCTRL, the bias nodes VBP and VBN and the
line's supply current into $SIGNOFF_DIR/line_b<band>.txt; a DC sweep of VCTRL first writes VBP
and VBN into line_dc.txt. This script:

1. finds every rising and falling crossing of VDD/2 on REF and P0..P8 (odtap.measure.crossings);
2. follows each reference edge after the first down the line (the first crossing of the next tap
   after the crossing of this one) and records each hop's delay; hop 0 is REF -> P0 (the input
   stage), hop k (1..8) is P[k-1] -> P[k] (cell k);
3. tags each hop with the VCTRL that the cells see at the hop's middle: VBP and VBN, averaged over
   one reference period and mapped back through the DC sweep, then averaged (each edge crosses
   one NMOS-starved and one PMOS-starved stage in every cell). This removes the bias's lag behind
   the ramp;
4. interpolates each hop's delay against VCTRL (monotone cubic, samples about 75 mV apart) and
   adds hops 1..8 to give the line delay D(VCTRL) = t(P8) - t(P0) of one edge, on a 5 mV grid
   across the window VCTRL_LO..VCTRL_HI; the falling-edge hops give every tap's high time.

The ramp is 15 mV/ns, so VCTRL moves by under 30 mV while an edge crosses one cell. Every figure
is defined in the bench deck's header. A missing file, a lost edge, or a hop whose samples do not
span the window or leave a gap over 120 mV stops the script with a non-zero exit.

The DC sweep also gives the line's bias supply current (-i(VDDL): the MPD and MPM branches, each
I_line, and the knee copy MPK, nominally 1.25 I_line / 16) and the pump reference current that IREF
sinks (I_ref), from which bias_at gives I_line (nominal, within about 1 %), its slope gL and I_ref.

Loop bandwidth estimate (informative, not a figure of a specification row): at each band's lock
points for 150, 175 and 200 MHz (D = T inside the window), the sampled first-order loop of
odtap_cloop's header, g = Icp |dD/dV| / C per cycle and f_bw = -ln(1 - g) / (2 pi T), with
Icp = (4 + code) / 10 * I_ref (odtap_cp's nominal mirror: 4 + code source units against the
10-unit diode MPB), code the band's trim (TRIM_CODE), and C = the loop capacitor at the corner's
MIM density (MIM_FF_PER_UM2, the kit's camimc) plus 0.1 pF of the pump's inputs on VCTRL.

The edge following, the bias nodes' averaging and lag and the hop curves (follow, smooth,
bias_lag, effective_vctrl, hop_curves, with the deck's NODES and ramp times) are odtap.blocks',
which the model bench's line decks share; the functions here (band_figures, band_overlaps,
lock_point, bias_at, lock_points, loop_bw) are specific to this bench.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap.blocks import (NODES, RAMP_T0, bias_lag, effective_vctrl, follow,  # noqa: E402
                          hop_curves)
from odtap.measure import MeasureError, column, crossings, read_wrdata  # noqa: E402
from odtap.model import band_trims  # noqa: E402

VCTRL_LO = 0.50          # V, the window of odtap_cp (design constant)
VCTRL_HI = 1.20
T_REF = 5e-9             # s, 200 MHz reference
D_800 = 4 / 800e6        # s, line delay for 800 MHz out (one reference period)
D_600 = 4 / 600e6        # s, line delay for 600 MHz out
GRID = np.round(np.arange(VCTRL_LO, VCTRL_HI + 1e-9, 0.005), 4)
KNEE_SHARE = 1.25 / 16           # the knee copy MPK's nominal share of I_line in VDDL's current
# the band that the logic locks for 200 MHz at each corner on the drawn line (the agreement bench's
# run of the RTL against the model with the drawn line's blocks, `signoff sim signoff/odtap.toml
# agreement --corner C` at 8e6176a; the loop bench presets the same bands)
LOCK_BAND = {"tt": 1, "ss_hot": 0, "ff_cold": 3}
TRIM_CODE = band_trims()          # TRIM2:0 for bands 0..3: the logic's reset values, read from the RTL
REF_MHZ = (150, 175, 200)        # the reference frequencies whose lock points the estimate takes
MIM_FF_PER_UM2 = {"tt": 2.00, "ss_hot": 2.231, "ff_cold": 1.778}   # kit camimc at tt, cap high, cap low
C_LOOP_UM2 = 2 * 20.15 ** 2      # odtap_cloop: two 20 x 20 um MIM (0.15 um of edge each way)
C_PUMP = 0.1e-12                 # F, the pump's inputs on VCTRL (odtap_cp's header)


def band_figures(path: Path, dc: dict) -> dict:
    w = read_wrdata(path)
    t = column(w, "time")
    vdd = float(np.mean(column(w, "v(vddl)")))
    vc = column(w, "v(vc)")
    lvl, hys = vdd / 2, 0.05 * vdd
    rise = [crossings(t, column(w, f"v({n})"), lvl, "rise", hys) for n in NODES]
    fall = [crossings(t, column(w, f"v({n})"), lvl, "fall", hys) for n in NODES]
    pr = follow(rise)
    pf = follow(fall)
    # the cells' N side follows VBN, their P side VBP: each edge crosses one of each in every cell
    lag_p = bias_lag(t, vc, column(w, "v(xdut.vbp)"), dc["vc"], dc["vbp"])
    lag_n = bias_lag(t, vc, column(w, "v(xdut.vbn)"), dc["vc"], dc["vbn"])
    lag = (lag_p + lag_n) / 2
    te, ve = effective_vctrl(t, w, dc)
    cr = hop_curves(pr, te, ve)
    cf = hop_curves(pf, te, ve)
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
                lag=lag, te=te, ve=ve)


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


def lock_point(D: np.ndarray) -> tuple[float, str] | None:
    """VCTRL of the band's lock point: D = 5 ns if reached, else the point nearest 800 MHz in 600-800 MHz."""
    if D.min() <= D_800 <= D.max():
        # D falls with VCTRL: interpolate on the reversed arrays
        return float(np.interp(D_800, D[::-1], GRID[::-1])), "5ns"
    ok = (D >= D_800) & (D <= D_600)
    if not ok.any():
        return None
    k = int(np.argmin(np.where(ok, D, np.inf)))
    return float(GRID[k]), "nearest800"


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


def lock_points(D: np.ndarray, dD: np.ndarray) -> dict[int, tuple[float, float]]:
    """{f_ref in MHz: (VCTRL, |dD/dVCTRL|)} where the band's D(VCTRL) on GRID equals 1 / f_ref;
    a reference the band does not reach inside the window is left out."""
    D, dD = np.asarray(D, dtype=float), np.asarray(dD, dtype=float)
    out = {}
    for f in REF_MHZ:
        T = 1e-6 / f
        s = np.nonzero(np.diff(np.sign(D - T)))[0]
        if s.size == 0:
            continue
        k = int(s[0])
        v = float(GRID[k] + (T - D[k]) * (GRID[k + 1] - GRID[k]) / (D[k + 1] - D[k]))
        out[f] = (v, abs(float(np.interp(v, GRID, dD))))
    return out


def loop_bw(icp: float, gain: float, c: float, T: float) -> float:
    """Bandwidth (Hz) of the sampled first-order loop: g = icp * gain / c, -ln(1 - g) / (2 pi T)."""
    g = icp * gain / c
    if not 0 < g < 1:
        raise MeasureError(f"loop gain per cycle {g:.3f} is outside 0..1")
    return -np.log(1 - g) / (2 * np.pi * T)


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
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
            bands.append(band_figures(run / f"line_b{b}.txt", dc))
        except MeasureError as exc:
            print(f"line_post: band {b}: {exc}", file=sys.stderr)
            return 1
    fmin = [4 / bd["D"].max() / 1e6 for bd in bands]
    fmax = [4 / bd["D"].min() / 1e6 for bd in bands]
    print(f"f_low_mhz = {min(fmin):.2f}")
    print(f"f_high_mhz = {max(fmax):.2f}")
    ov = band_overlaps(fmin, fmax)
    print(f"band_overlap_pct = {min(ov):.1f}")
    for b in range(3):
        print(f"overlap_b{b}_b{b + 1}_pct = {ov[b]:.1f}")
    table = ["band,vctrl_v,d_ns,f_mhz,gain_ps_per_v,iline_ua,gl_ua_per_v,iref_ua"]
    for b, bd in enumerate(bands):
        print(f"f_b{b}_min_mhz = {fmin[b]:.2f}")
        print(f"f_b{b}_max_mhz = {fmax[b]:.2f}")
        print(f"d_b{b}_max_ns = {bd['D'].max() * 1e9:.3f}")
        print(f"d_b{b}_min_ns = {bd['D'].min() * 1e9:.3f}")
        print(f"b{b}_bias_lag_ps = {bd['lag'] * 1e12:.0f}")
        lp = lock_point(bd["D"])
        if lp is None:
            print(f"b{b}_lock_in_range = 0")
        else:
            v, kind = lp
            g = float(np.interp(v, GRID, bd["dD"]))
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
    (run / "line_table.csv").write_text("\n".join(table) + "\n")
    # loop bandwidth estimate at every band's lock points (informative)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in MIM_FF_PER_UM2:
        print(f"line_post: corner {corner!r} has no MIM density for the bandwidth estimate", file=sys.stderr)
        return 1
    c = MIM_FF_PER_UM2[corner] * 1e-15 * C_LOOP_UM2 + C_PUMP
    bws = []
    for b, bd in enumerate(bands):
        for f, (v, gain) in lock_points(bd["D"], bd["dD"]).items():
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
        print("line_post: no band has a lock point for 150 to 200 MHz", file=sys.stderr)
        return 1
    print(f"bw_estimate_points = {len(bws)}")
    print(f"bw_estimate_least_mhz = {min(bws) / 1e6:.3f}")
    print(f"bw_estimate_greatest_mhz = {max(bws) / 1e6:.3f}")
    # tap duty over every tap, band and VCTRL in the window
    duty = np.array([bd["hi"] / T_REF * 100 for bd in bands])
    print(f"tap_duty_min_pct = {duty.min():.2f}")
    print(f"tap_duty_max_pct = {duty.max():.2f}")
    # the 200 MHz lock point, in the operating band: the band that the logic locks at the corner
    # (LOCK_BAND, the loop bench's preset); at another corner, or where that band does not reach
    # D = 5 ns, the slowest band that does
    locks = {}
    for b, bd in enumerate(bands):
        lp = lock_point(bd["D"])
        if lp is not None and lp[1] == "5ns":
            locks[b] = lp[0]
    if not locks:
        print("line_post: no band reaches 5 ns in the window", file=sys.stderr)
        return 1
    lb = LOCK_BAND.get(os.environ.get("SIGNOFF_CORNER", ""))
    if lb not in locks:
        lb = max(locks)
    bd, v = bands[lb], locks[lb]
    hops = np.array([np.interp(v, GRID, bd["dr"][j]) for j in range(9)])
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


if __name__ == "__main__":
    sys.exit(main())
