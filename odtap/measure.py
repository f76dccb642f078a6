"""Waveform measurements of odtap's benches.

Every function takes plain arrays (seconds, volts) and returns seconds or plain numbers.
Nothing here guesses: an input that is too short, out of order, garbled or missing raises
MeasureError, and the bench that called it fails.

Definitions (they follow the project's bench conventions):
- an edge is a crossing of a level (VDD/2 by default), placed by linear interpolation;
- tracked edges: the line starts at rest, so the k-th rising edge of the feedback tap P8 is the
  k-th rising edge of P0 that crossed the line (the first included); a lost or extra edge on
  either tap breaks that count and raises instead of pairing the wrong edges;
- line delay of edge k: t(P8_k) - t(P0_k) of the tracked edges; it is one period at lock, two at
  a harmonic lock;
- static phase error: t(P8_k) - t(P0_(k+1)) of the same tracked edges (P8 against the next P0
  edge, at the detector's inputs), mean over the last N reference cycles, positive when P8 is
  late;
- duty: high time over period of each whole output cycle, mean over the last N cycles, in %;
- period deviation: of the last N periods of a clock (rising edge to rising edge), the one
  farthest from the expected period, minus that period (sign kept);
- tap spacing error: the largest |t(P[k+1]) - t(P[k]) - T/8| over the eight spacings of one
  reference edge travelling down the line;
- locked: over the last N reference cycles the phase error varies by under 10 ps peak to peak,
  VCTRL, sampled once a cycle, moves by under 1 mV from one cycle to the next, and every line
  delay is one period within T/16 (a line settled at two periods, or stuck at one end of its
  range with a steady error, is not locked).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or table can't give the figure asked for."""


# ---------------------------------------------------------------- reading ngspice output
def read_wrdata(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of column name -> array; the first column is the scale (time, or the swept
    variable). A missing file, a missing or short header, a row of the wrong width, a value
    that is not a number, or fewer than two rows raise MeasureError.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such waveform file")
    lines = [ln for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{p}: {len(lines)} lines; a header and at least two rows are needed")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{p}: header '{lines[0][:60]}' names fewer than two columns")
    try:
        float(names[0])
        raise MeasureError(f"{p}: the first line is numbers, not a header (set wr_vecnames)")
    except ValueError:
        pass
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{p}: line {i} has {len(parts)} values, the header names {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise MeasureError(f"{p}: line {i} is not numeric: {exc}") from None
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{p}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{p}: the scale column goes backwards")
    return {n: data[:, j] for j, n in enumerate(names)}


def read_keyvals(path: str | Path, required: tuple[str, ...] = ()) -> dict[str, float]:
    """Read 'name = number' lines (a deck's echo output); missing keys or bad numbers raise."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    out = {}
    for i, ln in enumerate(p.read_text(errors="replace").splitlines(), start=1):
        if not ln.strip():
            continue
        key, sep, val = ln.partition("=")
        if not sep:
            raise MeasureError(f"{p}: line {i} is not 'name = number'")
        try:
            out[key.strip()] = float(val)
        except ValueError:
            raise MeasureError(f"{p}: line {i}: '{val.strip()}' is not a number") from None
    for key in required:
        if key not in out:
            raise MeasureError(f"{p}: no {key}")
    return out


def column(wave: dict[str, np.ndarray], name: str) -> np.ndarray:
    """One column of read_wrdata's result, matched without case; a missing one is an error."""
    for key, val in wave.items():
        if key.lower() == name.lower():
            return val
    raise MeasureError(f"no column '{name}' (have {', '.join(wave)})")


# ---------------------------------------------------------------- edges
def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str = "rise",
              hysteresis: float = 0.0) -> np.ndarray:
    """Times at which v crosses `level` going up (edge='rise') or down ('fall').

    With hysteresis h, a rising crossing counts only after v has been below level - h since the
    last rising one (and the reverse for falling), so ringing near the level gives one edge.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("crossings needs two 1-D arrays of equal length, at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    s = v - level if edge == "rise" else level - v
    out = []
    armed = s[0] < -hysteresis
    for i in range(1, s.size):
        if not armed:
            if s[i] < -hysteresis:
                armed = True
            continue
        if s[i - 1] < 0 <= s[i]:
            frac = -s[i - 1] / (s[i] - s[i - 1])
            out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
            armed = s[i] < -hysteresis
    return np.asarray(out)


def _need(arr: np.ndarray, n: int, what: str) -> None:
    if arr.size < n:
        raise MeasureError(f"{what}: {arr.size} found, {n} needed (waveform too short?)")


# ---------------------------------------------------------------- loop figures
def _edge_times(x, what: str) -> np.ndarray:
    """A 1-D array of finite, strictly increasing edge times; anything else raises."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasureError(f"{what}: a 1-D array of times is needed, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: holds nan or inf")
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise MeasureError(f"{what}: the times do not increase strictly (garbled or merged input)")
    return a


def track_edges(ref_rise, fb_rise, period: float, t_end: float | None = None) -> np.ndarray:
    """Line delay of each tracked edge: t(fb_k) - t(ref_k), k = 0 .. len(fb_rise) - 1.

    The k-th feedback (P8) rising edge is the k-th reference (P0) rising edge after it crossed
    the line, which starts at rest. The pairing is checked, and a broken one raises:
    - the reference edges must be one period apart within a quarter period (a lost or extra P0
      edge gives a gap of two periods or a short spacing);
    - there can't be more feedback edges than reference edges, and no feedback edge may come
      before its reference edge;
    - the delay can't change by half a period or more from one edge to the next (a lost P8
      edge adds a period to every later delay, an extra one takes about a period off);
    - with t_end (the end of the waveform), a reference edge that should have reached the
      output more than half a period before t_end, at the last delay, must have done so.
    A lost first P8 edge can't be told from a line one period longer: it reads as such a line
    (line delay near two periods), which locked_one_period refuses, so it can't pass as a lock.
    """
    if not period > 0:
        raise MeasureError("period must be positive")
    ref = _edge_times(ref_rise, "reference edges")
    fb = _edge_times(fb_rise, "feedback edges")
    _need(ref, 2, "reference edges")
    _need(fb, 1, "feedback edges")
    sp = np.diff(ref)
    bad = np.flatnonzero(np.abs(sp - period) > period / 4)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"reference edges {i} and {i + 1} are {sp[i]:.4e} s apart, not one period "
                           f"({period:.4e} s): a lost or extra reference edge")
    if fb.size > ref.size:
        raise MeasureError(f"{fb.size} feedback edges against {ref.size} reference edges: an extra "
                           "feedback edge")
    d = fb - ref[: fb.size]
    if np.any(d <= 0):
        i = int(np.flatnonzero(d <= 0)[0])
        raise MeasureError(f"feedback edge {i} comes {-d[i]:.4e} s before its reference edge: an "
                           "extra edge, or the inputs swapped")
    jumps = np.diff(d)
    bad = np.flatnonzero(np.abs(jumps) >= period / 2)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"the line delay jumps by {jumps[i]:.4e} s from edge {i} to edge {i + 1}: "
                           "a lost or extra feedback edge")
    if t_end is not None:
        if t_end < fb[-1]:
            raise MeasureError("t_end lies before the last feedback edge")
        if ref.size > fb.size and ref[fb.size] + d[-1] < t_end - period / 2:
            raise MeasureError(f"reference edge {fb.size} ({ref[fb.size]:.4e} s) should have reached "
                               f"the output by {ref[fb.size] + d[-1]:.4e} s, before the end at "
                               f"{t_end:.4e} s: a lost feedback edge")
    return d


def phase_errors(ref_rise, fb_rise, period: float, t_end: float | None = None
                 ) -> tuple[np.ndarray, np.ndarray]:
    """Phase error of each tracked edge: t(fb_k) - t(ref_(k+1)).

    Returns (times of the feedback edges, errors), for every tracked edge k whose next reference
    edge k + 1 lies in the waveform. Pairing is track_edges's, and a broken one raises.
    """
    d = track_edges(ref_rise, fb_rise, period, t_end)
    ref = np.asarray(ref_rise, dtype=float)
    fb = np.asarray(fb_rise, dtype=float)
    n = min(fb.size, ref.size - 1)
    return fb[:n], fb[:n] - ref[1:n + 1]


def static_phase_error(ref_rise, fb_rise, period: float, last: int = 20,
                       t_end: float | None = None) -> float:
    """Mean of t(P8_k) - t(P0_(k+1)) over the last `last` tracked edges, in seconds."""
    _, errs = phase_errors(ref_rise, fb_rise, period, t_end)
    _need(errs, last, "tracked feedback edges")
    return float(np.mean(errs[-last:]))


def line_delay_periods(ref_rise, fb_rise, period: float, last: int = 20,
                       t_end: float | None = None) -> float:
    """Mean line delay t(P8_k) - t(P0_k) over the last `last` tracked edges, in periods."""
    d = track_edges(ref_rise, fb_rise, period, t_end)
    _need(d, last, "tracked feedback edges")
    return float(np.mean(d[-last:]) / period)


def next_edges(after, edges, within: float, what: str = "edges") -> np.ndarray:
    """For each time of `after`, the first of `edges` later than it and at most `within` after it.

    Used to follow one edge along a path (tap to tap, or a detector input to its flip-flop's
    clock): an edge that is missing, or later than `within`, raises instead of pairing another.
    """
    if not within > 0:
        raise MeasureError("the pairing window must be positive")
    a = _edge_times(after, f"edges before the {what}")
    e = _edge_times(edges, what)
    _need(e, 1, what)
    j = np.searchsorted(e, a, side="right")
    if np.any(j >= e.size):
        raise MeasureError(f"{what}: no edge after {a[j >= e.size][0]:.4e} s")
    got = e[j]
    late = got - a > within
    if np.any(late):
        i = int(np.flatnonzero(late)[0])
        raise MeasureError(f"{what}: the edge after {a[i]:.4e} s comes {got[i] - a[i]:.4e} s later, "
                           f"more than {within:.4e} s: a lost edge")
    return got


def duty_cycle(t, v, level: float, last: int = 20) -> float:
    """Mean high time over period of the last `last` whole cycles of v, in percent."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    _need(rise, last + 1, "rising edges for duty")
    r = rise[-(last + 1):]
    duties = []
    for a, b in zip(r[:-1], r[1:]):
        f = fall[(fall > a) & (fall < b)]
        if f.size != 1:
            raise MeasureError(f"cycle at {a:.4e} s has {f.size} falling edges, not 1")
        duties.append((f[0] - a) / (b - a))
    return 100.0 * float(np.mean(duties))


def pulse_widths(t: np.ndarray, x: np.ndarray, level: float, t0: float, t1: float) -> float:
    """Mean high time at `level` of the whole pulses of x that rise within [t0, t1)."""
    rise = crossings(t, x, level, "rise")
    fall = crossings(t, x, level, "fall")
    widths = []
    for r in rise[(rise >= t0) & (rise < t1)]:
        f = fall[fall > r]
        if f.size:
            widths.append(f[0] - r)
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} pulses found in {t0:.3g}..{t1:.3g} s, 2 needed")
    return float(np.mean(widths))


def tap_spacing_error(tap_times, period: float) -> float:
    """Largest |t[k+1] - t[k] - T/8| over the spacings of one edge's taps P0..P8 (9 times)."""
    tt = np.asarray(tap_times, dtype=float)
    if tt.shape != (9,):
        raise MeasureError(f"need the 9 tap times P0..P8 of one edge, got shape {tt.shape}")
    if period <= 0:
        raise MeasureError("period must be positive")
    sp = np.diff(tt)
    if np.any(sp <= 0):
        raise MeasureError("tap times must increase from P0 to P8")
    return float(np.max(np.abs(sp - period / 8.0)))


def sample_once_a_cycle(t, v, at_times) -> np.ndarray:
    """v at each of `at_times`, by linear interpolation; times outside the waveform are errors."""
    t = np.asarray(t, dtype=float)
    at = np.asarray(at_times, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, t, v)


def is_locked(errs_last, vctrl_per_cycle, pp_limit: float = 10e-12, dv_limit: float = 1e-3) -> int:
    """1 when the phase errors vary under pp_limit peak to peak and VCTRL moves under dv_limit a cycle.

    These are the settling conditions only; locked_one_period adds the line's delay.
    """
    e = np.asarray(errs_last, dtype=float)
    vc = np.asarray(vctrl_per_cycle, dtype=float)
    _need(e, 2, "phase errors for lock")
    _need(vc, 2, "VCTRL samples for lock")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(vc))):
        raise MeasureError("phase errors or VCTRL samples hold nan or inf")
    pp = float(e.max() - e.min())
    dv = float(np.max(np.abs(np.diff(vc))))
    return int(pp < pp_limit and dv < dv_limit)


def locked_one_period(errs_last, vctrl_per_cycle, delays_last, period: float,
                      pp_limit: float = 10e-12, dv_limit: float = 1e-3) -> int:
    """The loop's lock verdict: is_locked's settling conditions, and every line delay of the
    judged cycles (t(P8_k) - t(P0_k) of tracked edges) within period / 16 of one period."""
    if not period > 0:
        raise MeasureError("period must be positive")
    d = np.asarray(delays_last, dtype=float)
    _need(d, 2, "line delays for lock")
    if not np.all(np.isfinite(d)):
        raise MeasureError("line delays hold nan or inf")
    settled = is_locked(errs_last, vctrl_per_cycle, pp_limit, dv_limit)
    one_period = bool(np.all(np.abs(d - period) < period / 16))
    return int(settled and one_period)


def period_deviation(rise, expected: float, last: int) -> float:
    """Of the last `last` periods of a clock (rising edge to rising edge), the deviation from
    `expected` of the one farthest from it, sign kept (negative: a short period), in seconds."""
    if not expected > 0:
        raise MeasureError("the expected period must be positive")
    if last < 1:
        raise MeasureError("at least one period must be judged")
    r = _edge_times(rise, "clock rising edges")
    _need(r, last + 1, "clock rising edges for the period")
    dev = np.diff(r[-(last + 1):]) - expected
    return float(dev[int(np.argmax(np.abs(dev)))])


def power(t, i_supply, vdd: float, t0: float, t1: float) -> float:
    """Mean supply power between t0 and t1, in watts; i_supply is the current drawn (positive)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the power window lies outside the waveform")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError("the power window holds fewer than two points")
    return float(vdd * np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


def spur_dbc(t, v, f_ref: float, multiple: int = 4, cycles: int = 16, points_per_ref: int = 512) -> float:
    """Largest reference spur (f_out +- f_ref) against the carrier at multiple * f_ref, in dBc.

    The last `cycles` reference periods are resampled evenly (a whole number of periods, so every
    harmonic of f_ref falls on a bin) and transformed with a Hann window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = cycles / f_ref
    if t[-1] - t[0] < span:
        raise MeasureError("waveform shorter than the spur window")
    n = cycles * points_per_ref
    ts = t[-1] - span + np.arange(n) * (span / n)
    vs = np.interp(ts, t, v)
    vs = vs - vs.mean()
    spec = np.abs(np.fft.rfft(vs * np.hanning(n)))
    k_car = multiple * cycles
    k_lo, k_hi = (multiple - 1) * cycles, (multiple + 1) * cycles
    car = spec[k_car]
    if car <= 0:
        raise MeasureError("no carrier at the output frequency")
    spur = max(spec[k_lo], spec[k_hi])
    return float(20 * math.log10(max(spur, 1e-30) / car))
