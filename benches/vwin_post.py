#!/usr/bin/env python3
"""Figures of the window detector's bench (benches/vwin.sp), from the tables the deck wrote.

The deck's header describes the runs. This script reads, in $SIGNOFF_DIR:
  ramp.txt   run 1, VCTRL ramped up from 0.30 to 1.50 V and back through RS = 1 MOhm: v(vcw)
             (the block's VCTRL pin), LO, HI, i(vmk) (the current into the pin), i(vidw) (the block's
             supply current) and i(vmib) (minus the current that odtap_bias sinks from IBIAS:
             it flows from the block into the bias)
  step.txt   run 2, VCTRL stepped across each threshold: v(vcw), LO, HI
and prints "name = number" lines. Definitions (levels at VDD/2, VDD from the outputs' high level
at the ramp's start, edges placed by linear interpolation, odtap.measure.crossings):
  thresholds  on the way up (up to the ramp's top) LO must fall exactly once and HI rise exactly
              once; on the way down HI must fall once and LO rise once. vlo_rise_v, vhi_rise_v,
              vhi_fall_v and vlo_fall_v are v(vcw) at those edges. More edges than that is chatter
              and fails; so does a crossing where VCTRL moves faster than SLOW_MAX (outside the
              deck's slow windows, where the comparators' lag would bias the threshold).
  hysteresis  lo_hyst_mv = vlo_rise - vlo_fall, hi_hyst_mv = vhi_rise - vhi_fall; a negative one
              fails (the mux selects the wrong tap).
  delays      each step of run 2 at its 50 % point, to the first crossing of the output after it
              (dly_lo_off_ns: LO falls; dly_lo_on_ns: LO rises; dly_hi_on_ns, dly_hi_off_ns). Each
              step must end OVERDRIVE beyond the threshold it crosses and start OVERDRIVE beyond
              the other one, within STEP_TOL, and the output must change state within the step's
              interval, else the figure fails.
  kick_fc     for each of the four output edges of run 1: the charge into the pin over
              [t - KICK_BEFORE, t + KICK_AFTER], less the mean current over the BASE_SPAN before
              that window times its length (the gates' steady share of the slow ramp); the
              largest magnitude, in fC; the windows end on the simulator's time points
              (kick_charge). kick_uv = kick_fc / C_NODE in uV.
  i_total_ua  the largest mean of i(vidw) over any I_WINDOW of run 1 (the least span of at
              least that between time points), switching included; IBIAS's current, which the
              block draws through its diode, is in it.
  ibias_ua    mean -i(vmib) over run 1's first 5 us (VCTRL held at 0.30 V).
  out_low_max_v, out_high_min_v   over both outputs in run 1, away (EDGE_GUARD) from their edges.
A missing or garbled table, or any check above, raises MeasureError: the script exits non-zero
and prints no figure.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap.measure import MeasureError, column, crossings, read_wrdata  # noqa: E402

VCTRL_COLUMN = "v(vcw)"    # the detector's VCTRL node in benches/vwin_harness.sp
SLOW_MAX = 0.6e3          # V/s: VCTRL's largest slope at a threshold crossing (the slow windows
                          # move at 0.5 mV/us)
SLOPE_SPAN = 10e-6        # s: VCTRL's slope at a crossing is taken over +- half of this
OVERDRIVE = 0.020         # V: the step levels' distance beyond the thresholds (the deck's)
STEP_TOL = 0.002          # V: how far a step level may lie from its target (the deck measures
                          # the thresholds with .meas, this script again)
STEP_TIMES = {            # s: run 2's step times (the deck's VSTEP): name -> (time, output, edge)
    "dly_lo_off_ns": (3e-6, "lo", "fall"),
    "dly_lo_on_ns": (6e-6, "lo", "rise"),
    "dly_hi_on_ns": (14e-6, "hi", "rise"),
    "dly_hi_off_ns": (17e-6, "hi", "fall"),
}
STEP_EDGE = 1e-9          # s: the steps' edge (50 % at t + STEP_EDGE / 2)
STEP_SPAN = 2.9e-6        # s: an output must answer within this after its step
KICK_BEFORE = 0.5e-6      # s
KICK_AFTER = 2e-6         # s
BASE_SPAN = 4e-6          # s: the baseline current's span, ending KICK_BEFORE before the edge
C_NODE = 1.7e-12          # F: odtap_cloop plus 80 fF, the deck's VCTRL node
I_WINDOW = 10e-6          # s
EDGE_GUARD = 2e-6         # s


def vctrl_slope(t: np.ndarray, v: np.ndarray, at: float) -> float:
    """|dV/dt| of v over [at - SLOPE_SPAN/2, at + SLOPE_SPAN/2], by interpolation."""
    lo, hi = at - SLOPE_SPAN / 2, at + SLOPE_SPAN / 2
    if lo < t[0] or hi > t[-1]:
        raise MeasureError(f"a crossing at {at * 1e6:.2f} us lies too near the run's ends")
    return abs(np.interp(hi, t, v) - np.interp(lo, t, v)) / SLOPE_SPAN


def thresholds(t, vc, lo, hi, vdd: float) -> dict[str, float]:
    """The four thresholds of one up-and-down ramp (see the module's text) and their edge times."""
    t = np.asarray(t, float)
    vc = np.asarray(vc, float)
    top = int(np.argmax(vc))
    t_top = t[top]
    level = vdd / 2
    want = {  # name: (output, edge, leg)
        "vlo_rise_v": (lo, "fall", "up"),
        "vhi_rise_v": (hi, "rise", "up"),
        "vhi_fall_v": (hi, "fall", "down"),
        "vlo_fall_v": (lo, "rise", "down"),
    }
    out: dict[str, float] = {}
    for name, (w, edge, leg) in want.items():
        ts = crossings(t, w, level, edge)
        other = crossings(t, w, level, "rise" if edge == "fall" else "fall")
        on_leg = ts[ts < t_top] if leg == "up" else ts[ts > t_top]
        other_leg = other[other < t_top] if leg == "up" else other[other > t_top]
        if on_leg.size != 1 or other_leg.size != 0:
            raise MeasureError(
                f"{name}: {on_leg.size} {edge} and {other_leg.size} opposite edges on the way "
                f"{leg}; exactly one and none are needed (a lost threshold or chatter)")
        te = float(on_leg[0])
        slope = vctrl_slope(t, vc, te)
        if slope > SLOW_MAX:
            raise MeasureError(f"{name}: VCTRL moves {slope * 1e-3:.2f} mV/us at the crossing, "
                               f"over {SLOW_MAX * 1e-3:.2f} (outside the slow windows)")
        out[name] = float(np.interp(te, t, vc))
        out["t_" + name] = te
    for a, b in (("vlo_rise_v", "vlo_fall_v"), ("vhi_rise_v", "vhi_fall_v")):
        if out[a] < out[b]:
            raise MeasureError(f"{a} {out[a]:.4f} V lies under {b} {out[b]:.4f} V: "
                               "negative hysteresis")
    return out


def kick_charge(t, i_pin, t_edge: float) -> float:
    """Charge (C) into the pin around one output edge, less the steady gate current's share.

    The windows start and end on the simulator's own time points: there the trapezoidal sum of
    the current is the charge exactly (the trapezoidal rule's point-to-point ringing of a
    capacitor's current cancels between its own points, not between interpolated ones).
    """
    t = np.asarray(t, float)
    i_pin = np.asarray(i_pin, float)
    ia = int(np.searchsorted(t, t_edge - KICK_BEFORE, side="right")) - 1
    ib = int(np.searchsorted(t, t_edge + KICK_AFTER, side="left"))
    i0 = int(np.searchsorted(t, t[max(ia, 0)] - BASE_SPAN, side="right")) - 1
    if i0 < 0 or ib >= t.size:
        raise MeasureError(f"the kick window at {t_edge * 1e6:.2f} us leaves the run")
    if ia - i0 < 2:
        raise MeasureError(f"the kick baseline before {t_edge * 1e6:.2f} us holds no time point")
    q = np.trapezoid(i_pin[ia:ib + 1], t[ia:ib + 1])
    i_base = np.trapezoid(i_pin[i0:ia + 1], t[i0:ia + 1]) / (t[ia] - t[i0])
    return float(q - i_base * (t[ib] - t[ia]))


def step_delay(t, vc, w, t_step: float, edge: str, level: float, start: float, end: float) -> float:
    """Delay (s) from a step's 50 % to the output's crossing, after checking the step's levels."""
    t = np.asarray(t, float)
    v_before = float(np.interp(t_step - 0.1e-6, t, vc))
    v_after = float(np.interp(t_step + 0.5e-6, t, vc))
    for got, want, what in ((v_before, start, "start"), (v_after, end, "end")):
        if abs(got - want) > STEP_TOL:
            raise MeasureError(f"the step at {t_step * 1e6:.1f} us {what}s at {got:.4f} V, "
                               f"not {want:.4f} V")
    t50 = t_step + STEP_EDGE / 2
    ts = crossings(t, w, level, edge)
    ts = ts[(ts > t_step) & (ts < t_step + STEP_SPAN)]
    if ts.size == 0:
        raise MeasureError(f"no {edge} of the output within {STEP_SPAN * 1e6:.1f} us of the step "
                           f"at {t_step * 1e6:.1f} us")
    return float(ts[0] - t50)


def step_delays(t, vc, lo, hi, th: dict[str, float], level: float) -> dict[str, float]:
    lvl = {
        "dly_lo_off_ns": (th["vlo_fall_v"] - OVERDRIVE, th["vlo_rise_v"] + OVERDRIVE),
        "dly_lo_on_ns": (th["vlo_rise_v"] + OVERDRIVE, th["vlo_fall_v"] - OVERDRIVE),
        "dly_hi_on_ns": (th["vhi_fall_v"] - OVERDRIVE, th["vhi_rise_v"] + OVERDRIVE),
        "dly_hi_off_ns": (th["vhi_rise_v"] + OVERDRIVE, th["vhi_fall_v"] - OVERDRIVE),
    }
    out = {}
    for name, (ts, which, edge) in STEP_TIMES.items():
        w = lo if which == "lo" else hi
        out[name] = step_delay(t, vc, w, ts, edge, level, *lvl[name]) * 1e9
    return out


def window_mean_max(t, x, span: float) -> float:
    """The largest mean of x over a window of at least span that starts and ends on time points.

    Ending the windows on the simulator's own points keeps the trapezoidal rule's point-to-point
    ringing of the supply current (several uA after an output edge) out of the mean.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t[-1] - t[0] < span:
        raise MeasureError("the run is shorter than the current's window")
    cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    ends = np.searchsorted(t, t + span, side="left")
    ok = ends < t.size
    s = np.nonzero(ok)[0]
    e = ends[ok]
    return float(np.max((cum[e] - cum[s]) / (t[e] - t[s])))


def output_levels(t, waves, edges, vdd: float) -> tuple[float, float]:
    """Highest level while low and lowest while high, away from the edges, over all outputs."""
    t = np.asarray(t, float)
    keep = np.ones(t.size, bool)
    for te in edges:
        keep &= np.abs(t - te) > EDGE_GUARD
    lows, highs = [], []
    for w in waves:
        w = np.asarray(w, float)[keep]
        lows.append(w[w < vdd / 2])
        highs.append(w[w >= vdd / 2])
    low = np.concatenate(lows)
    high = np.concatenate(highs)
    if low.size == 0 or high.size == 0:
        raise MeasureError("the outputs are never both low and high away from their edges")
    return float(low.max()), float(high.min())


def ramp_thresholds(ramp: dict[str, np.ndarray]) -> tuple[dict[str, float], float]:
    """Run 1's four thresholds and their edge times (thresholds()), and VDD as the outputs' level
    at the ramp's start, where LO must be high and HI low. The line bench (benches/line_post.py)
    reads the held window from its own run 1 with this function."""
    t = column(ramp, "time")
    vc = column(ramp, VCTRL_COLUMN)
    lo = column(ramp, "v(lo)")
    hi = column(ramp, "v(hi)")
    vdd = float(lo[0])            # LO is high at the ramp's start (VCTRL = 0.30 V)
    if not 1.6 < vdd < 2.0 or hi[0] > 0.1 * vdd:
        raise MeasureError(f"at the ramp's start LO = {lo[0]:.3f} V and HI = {hi[0]:.3f} V: "
                           "LO high and HI low are needed")
    return thresholds(t, vc, lo, hi, vdd), vdd


def figures(ramp: dict[str, np.ndarray], step: dict[str, np.ndarray]) -> dict[str, float]:
    th, vdd = ramp_thresholds(ramp)
    t = column(ramp, "time")
    lo = column(ramp, "v(lo)")
    hi = column(ramp, "v(hi)")
    f = {k: v for k, v in th.items() if not k.startswith("t_")}
    f["lo_hyst_mv"] = (th["vlo_rise_v"] - th["vlo_fall_v"]) * 1e3
    f["hi_hyst_mv"] = (th["vhi_rise_v"] - th["vhi_fall_v"]) * 1e3
    ts = column(step, "time")
    f.update(step_delays(ts, column(step, VCTRL_COLUMN), column(step, "v(lo)"), column(step, "v(hi)"),
                         th, vdd / 2))
    ipin = column(ramp, "i(vmk)")
    edges = [th["t_" + n] for n in ("vlo_rise_v", "vhi_rise_v", "vhi_fall_v", "vlo_fall_v")]
    qs = [kick_charge(t, ipin, te) for te in edges]
    f["kick_fc"] = max(abs(q) for q in qs) * 1e15
    f["kick_uv"] = f["kick_fc"] * 1e-15 / C_NODE * 1e6
    f["i_total_ua"] = window_mean_max(t, column(ramp, "i(vidw)"), I_WINDOW) * 1e6
    ib = column(ramp, "i(vmib)")
    f["ibias_ua"] = -float(np.mean(ib[t <= 5e-6])) * 1e6
    f["out_low_max_v"], f["out_high_min_v"] = output_levels(t, (lo, hi), edges, vdd)
    return f


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f = figures(read_wrdata(folder / "ramp.txt"), read_wrdata(folder / "step.txt"))
    except MeasureError as exc:
        print(f"vwin_post: {exc}", file=sys.stderr)
        return 1
    for name, val in f.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
