"""Loop gain of a feedback loop broken at one node, and its margins.

The loop is broken by a probe at a node where the signal passes from a side "a" (the output of the
loop's forward path, e.g. the replica's output VREP) to a side "b" (the input that it drives, e.g.
the error amplifier's gates): a voltage source Vp from b (+) to a (-), 0 V in DC so that the
operating point is the closed loop's own, and a current source Ip into node a. Two AC runs:

  voltage run  Vp = 1, Ip = 0:  Tv = -v(a) / v(b)
  current run  Vp = 0, Ip = 1:  i_b = -i(Vp) (ngspice's i(Vp) flows from b through the source to
                                a), i_a = 1 - i_b, Ti = i_a / i_b

and the loop gain, exact for a loop through one node whatever each side's loading (Middlebrook's
double injection, in the form of Tian et al., "Striving for small-signal stability", IEEE
Circuits and Devices Magazine, 2001):

  T = (Tv Ti - 1) / (Tv + Ti + 2)

For a side a of output admittance Ya driven by a transconductance -G v(b), and a side b of input
admittance Yb, Tv = (G + Yb) / Ya, Ti = (G + Ya) / Yb, and T = G / (Ya + Yb): the gain around the
closed loop with both sides loading the node. Voltage injection alone (Tv) is right only where
Yb << Ya.

T is positive real at DC for negative feedback. margins() reads from T(f): the DC loop gain
(|T| at the sweep's first point, whose phase must lie within DC_PHASE_MAX of 0, or the sweep does
not start low enough to call it DC), the unity-gain frequency (the last crossing of |T| = 1
downwards, log-interpolated), the phase margin (180 degrees + the unwrapped phase of T, the least
over every crossing of |T| = 1) and the gain margin (-|T| in dB where the unwrapped phase first
reaches -180 degrees). A margin that can't be read (no crossing in the sweep, a phase or
magnitude that is not finite) raises LoopGainError, never a zero or a pass.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

DC_PHASE_MAX = 5.0     # degrees: the first point's phase must lie this close to 0 to be DC


class LoopGainError(ValueError):
    """A table that can't be read, or a margin that the sweep does not hold."""


def read_wrdata(path: Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """An ngspice wrdata table of complex AC vectors (wr_singlescale, wr_vecnames): a header of
    'frequency' then each name twice (real, imaginary), and rows of 1 + 2 len(names) numbers.
    Returns (f, {name: complex array}). Raises LoopGainError for a missing file, another header, a
    short, garbled or non-finite row, fewer than 10 rows, or frequencies that do not rise."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such table")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    want = ["frequency"] + [n for n in names for _ in (0, 1)]
    if not lines or [w.lower() for w in lines[0]] != [w.lower() for w in want]:
        raise LoopGainError(f"{path}: header {lines[0] if lines else '(empty)'}, expected {want}")
    rows = lines[1:]
    if len(rows) < 10:
        raise LoopGainError(f"{path}: {len(rows)} rows, too few for a sweep")
    try:
        a = np.array([[float(x) for x in r] for r in rows if len(r) == len(want)])
    except ValueError as exc:
        raise LoopGainError(f"{path}: a row is not numbers ({exc})") from None
    if a.shape[0] != len(rows):
        raise LoopGainError(f"{path}: a row has other than {len(want)} columns")
    if not np.all(np.isfinite(a)):
        raise LoopGainError(f"{path}: a value is not finite")
    f = a[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise LoopGainError(f"{path}: the frequencies do not rise from above 0")
    return f, {n: a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k, n in enumerate(names)}


def double_injection(v_a: np.ndarray, v_b: np.ndarray, i_p: np.ndarray) -> np.ndarray:
    """T from the voltage run's v(a), v(b) and the current run's i(Vp) (module docstring)."""
    v_a, v_b, i_p = (np.asarray(x, dtype=complex) for x in (v_a, v_b, i_p))
    if not (v_a.shape == v_b.shape == i_p.shape) or v_a.ndim != 1:
        raise LoopGainError("the voltage and current runs differ in length")
    if np.any(v_b == 0) or np.any(i_p == 0):
        raise LoopGainError("the probe's drive side reads exactly 0: the probe is not in the loop")
    tv = -v_a / v_b
    i_b = -i_p
    ti = (1.0 - i_b) / i_b
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise LoopGainError("Tv + Ti + 2 is 0 at a point")
    return (tv * ti - 1.0) / den


def _crossings(x: np.ndarray, level: float) -> list[int]:
    """Indices i with x[i] and x[i+1] on the two sides of level (x[i] == level counts)."""
    s = np.sign(x - level)
    return [i for i in range(len(x) - 1) if s[i] == 0 or s[i] * s[i + 1] < 0]


def _interp_log(f: np.ndarray, i: int, y: np.ndarray, level: float) -> float:
    """The frequency at which y (linear in log f between points i and i+1) reaches level."""
    y0, y1 = y[i], y[i + 1]
    u = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
    return float(10 ** (math.log10(f[i]) + u * (math.log10(f[i + 1]) - math.log10(f[i]))))


def margins(f: np.ndarray, t: np.ndarray) -> dict[str, float]:
    """dc_gain_db, ugf_hz, pm_deg, gm_db and f180_hz of the loop gain t(f) (module docstring).
    Raises LoopGainError when one of them can't be read."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 10:
        raise LoopGainError("the sweep has fewer than 10 points or its arrays differ")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(t == 0):
        raise LoopGainError("the loop gain is not finite and non-zero at every point")
    if np.any(np.diff(f) <= 0):
        raise LoopGainError("the frequencies do not rise")
    mag_db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > DC_PHASE_MAX:
        raise LoopGainError(f"the phase at {f[0]:.3g} Hz is {ph[0]:.1f} degrees, not within "
                            f"{DC_PHASE_MAX} of 0: not negative feedback at DC, or the sweep starts "
                            "too high to read the DC gain")
    if mag_db[0] <= 0:
        raise LoopGainError(f"the loop gain at {f[0]:.3g} Hz is {mag_db[0]:.1f} dB: no unity-gain crossing")
    ux = _crossings(mag_db, 0.0)
    if not ux:
        raise LoopGainError(f"|T| stays above 1 up to {f[-1]:.3g} Hz: no unity-gain crossing in the sweep")
    pms = []
    for i in ux:
        fc = _interp_log(f, i, mag_db, 0.0)
        u = (math.log10(fc) - math.log10(f[i])) / (math.log10(f[i + 1]) - math.log10(f[i]))
        pms.append((fc, 180.0 + ph[i] + u * (ph[i + 1] - ph[i])))
    down = [fc for (fc, _), i in zip(pms, ux) if mag_db[i + 1] < mag_db[i] or mag_db[i] == 0.0]
    if not down:
        raise LoopGainError("no crossing of |T| = 1 downwards")
    px = _crossings(ph, -180.0)
    if not px:
        raise LoopGainError(f"the phase of T stays above -180 degrees up to {f[-1]:.3g} Hz "
                            f"({ph[-1]:.1f} there): no gain margin in the sweep")
    i = px[0]
    f180 = _interp_log(f, i, ph, -180.0)
    u = (math.log10(f180) - math.log10(f[i])) / (math.log10(f[i + 1]) - math.log10(f[i]))
    gm = -(mag_db[i] + u * (mag_db[i + 1] - mag_db[i]))
    return dict(dc_gain_db=float(mag_db[0]), ugf_hz=float(down[-1]),
                pm_deg=float(min(p for _, p in pms)), gm_db=float(gm), f180_hz=float(f180),
                unity_crossings=len(ux))


def loop_from_tables(v_table: Path, i_table: Path, a: str, b: str, ip: str) -> tuple[np.ndarray, np.ndarray]:
    """(f, T) from a voltage run's table (vectors a and b) and a current run's (vector ip), which
    must hold the same frequencies."""
    f1, v = read_wrdata(v_table, [a, b])
    f2, i = read_wrdata(i_table, [ip])
    if f1.shape != f2.shape or not np.allclose(f1, f2, rtol=1e-9, atol=0):
        raise LoopGainError(f"{v_table} and {i_table} hold other frequencies")
    return f1, double_injection(v[a], v[b], i[ip])
