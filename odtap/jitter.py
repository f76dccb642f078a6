"""Random jitter of the locked loop at CLKOUT: an estimate from impulse sensitivities and .noise.

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter is estimated as a designer would at a review: the transient gives only sensitivities (the
shift of an edge per unit of charge kicked into a node, the delay per volt of the bias lines and of
VCTRL), .noise at the cycle's bias points gives the sources, and this module sums them through the
loop. The jitter of a noiseless transient is never taken for random jitter.

Notation (SI units; every PSD is one-sided, so that a variance is the integral over f > 0)
  T = 1 / f_ref   the reference period; the line is locked to it (D = T)
  Gamma(tau)      impulse sensitivity of a node (s/C): the shift of the edge that follows, per
                  unit of charge kicked into the node at phase tau of its transition
  G1 = int Gamma dtau          (s^2/C = s/A)    G2 = int Gamma^2 dtau   (s^3/C^2)
  S_i(f)          the short-circuit noise current PSD of the node's stage at its switching point
                  (A^2/Hz), split into a white floor S_w (the table's value at its top frequency)
                  and the rest S_fl(f) = max(S_i(f) - S_w, 0) (flicker, 1/f)

One stage's edge-timing noise (the timing error of the edge it passes on, as a sequence of one
value a reference cycle, PSD on 0 .. f_ref/2):
  S_t(f) = G1^2 * S_fl(f)  +  S_w * G2 / f_ref                                        (1)
The first term is the slow part, the node's noise current constant over the transition, so the
shift is G1 * i. The second is the white part: the variance a cycle (S_w / 2) * G2 (a white
current of two-sided PSD S_w/2 weighted by Gamma over the transition), and the edges sample the
noise once a cycle, so each edge's independent value spreads evenly over 0 .. f_ref/2, PSD
2 * variance / f_ref. Aliasing: the white noise of every band folds into 0 .. f_ref/2, which (1)'s
second term holds in full; the flicker part above f_ref/2 (aliased) is left out: it lies under the
white floor there. The noise is taken as stationary at its switching-point level through the
transition (Gamma is large only there), the cyclostationary modulation of the device noise left
out.

The loop with an ideal reference (z = exp(j 2 pi f / f_ref)): the error of cycle n is the line
delay's excess x(n) + c(n), and the pump's charge moves the correction the next cycle,
  c(n+1) = c(n) - g (x(n) + c(n)),   g = Icp |Kd| / C,     H(z) = g / (z - 1 + g)          (2)
Kd = dD/dVCTRL (s/V) of the line (cells 1..8), Icp the pump's current, C the loop capacitance.
The loop corrects the delay D of cells 1..8 (P0 to P8). Every cell's delay moves by c/8, so the
k-th tap (timed against the reference, cells 0..k, cell 0 the input stage) moves by (k+1)/8 of c.
The tap k's timing error from each kind of source (its transfer W_k; |.|^2 multiplies the source's
S_t):
  a line cell i = 1..8 (its own devices)   [i <= k] - (k+1)/8 * H                          (3a)
  the input stage (cell 0)                  1   (it shifts P0 and P8 alike: the detector does
                                                 not see it, to first order)              (3b)
  the bias lines (VBP, VBN), common to all  (k+1)/8 * (1 - H)  on the whole line's S_D(f)  (3c)
  the pump (its charge a cycle)             (k+1)/8 * H        on t_eq = q / Icp            (3d)
  the combiner and the output buffer        1   (after the loop; each CLKOUT edge)        (3e)
Cells are independent sources, identical (every cell's Gamma and noise are cell 4's). The bias
lines' delay noise is S_D(f) = a^2 S_vbn + b^2 S_vbp + 2 a b Re S_np, a = dD/dVBN and b = dD/dVBP
(the whole line's delay per volt on each line), Re S_np = (S_vbn + S_vbp - S_(vbn-vbp)) / 2 from
three .noise outputs. The pump's noise charge a cycle is its output current noise over its
conduction time t_on (the detector's reset pulse, both switches on): (1) with Gamma = 1 over
t_on, so G1 = G2 = t_on, and t_eq = q / Icp is its equivalent phase error.
CLKOUT's rising edges follow the taps of RISE_TAPS (odtap_obuf inverts the combiner, whose output
falls on the odd taps), all four on the edge launched in the same reference cycle. The phase of
the 800 MHz clock in a cycle is that of the mean of its four rising edges, so a source's transfer
to it is the mean of its four transfers, and its weight |sum_k W_k / 4|^2, summed over the
independent sources:
  the line: sum over cells i = 0..8 of |mean_k W_k(i)|^2 (a cell's noise in a launch moves
    every tap after it together): 15/4 with the loop far away, against 5 for the mean of the
    taps' powers;
  the bias lines and the pump: |5/8 (1 - H)|^2 and |5/8 H|^2 (mean_k (k+1)/8 = 5/8);
  the combiner and the buffer: each edge's white noise is its own, so the mean of four
    independent edges, 1/4 of one edge's; their slow (flicker) part is taken as common to the
    four edges, weight 1 (the buffer's devices time all four; for the combiner, whose four edges
    pass different input devices, an upper bound).
Then, with S_CLK(f) the PSD of that mean phase's timing error,
  rj = sqrt( int_{f1}^{f2} S_CLK(f) df ),   f1 = 10 kHz, f2 = min(100 MHz, f_ref / 2)         (4)
  L(f) = 10 log10( (2 pi f_out)^2 S_CLK(f) / 2 )  dBc/Hz at f_out = 4 f_ref                   (5)
(5) is the single-sideband phase noise of a carrier at f_out with that timing noise; the four
edges' differences within a cycle lie at offsets of f_ref and above, outside the band. A sequence
of one value a cycle holds nothing above f_ref / 2, so at 150 MHz f2 is 75 MHz (all of it).
The pump's share through the loop of a white t_eq of variance sigma^2 a cycle is (5/8)^2 sigma^2
sum_n |h_n|^2 = (5/8)^2 sigma^2 g / (2 - g) (h_n = g (1 - g)^(n-1), the impulse response of H).

What this leaves out is listed in the README's section "Random jitter (estimate)"; among it the
detector's own timing noise, the cyclostationary modulation of the devices' noise, and supply
and substrate noise.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

F_LO, F_HI = 10e3, 100e6           # Hz, the integration band of the specification's row
NOISE_F0, NOISE_F1 = 1e3, 1e9      # Hz, the .noise sweep's span
NOISE_MIN_ROWS = 30                # a table with fewer rows is truncated
RISE_TAPS = (1, 3, 5, 7)           # CLKOUT's rising edges follow these taps
N_CELLS = 8                        # cells 1..8 between P0 and P8
GROUPS = ("line", "bias", "pump", "comb")
CANCEL_TOL = 0.05                  # the +q and -q kicks' readings must cancel to this share


class JitterError(RuntimeError):
    """A table, a kick record or a figure that the estimate can't use."""


# ------------------------------------------------------------------------------- inputs
def read_noise_table(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """An ngspice `wrdata` table of one .noise run: (f in Hz, S in unit^2/Hz).

    The file's second column is onoise_spectrum (unit/sqrt(Hz)). A missing file, a header or
    row that can't be read, fewer than NOISE_MIN_ROWS rows, a frequency that does not rise, a
    span short of NOISE_F0 .. NOISE_F1, or a value that is nan, infinite or not positive raise
    JitterError."""
    p = Path(path)
    if not p.is_file():
        raise JitterError(f"{p}: no noise table")
    lines = [ln.split() for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 2 or len(lines[0]) < 2 or lines[0][0].lower() != "frequency":
        raise JitterError(f"{p}: no 'frequency' header")
    rows = lines[1:]
    if len(rows) < NOISE_MIN_ROWS:
        raise JitterError(f"{p}: {len(rows)} rows, at least {NOISE_MIN_ROWS} expected (truncated)")
    try:
        a = np.array([[float(x) for x in r[:2]] for r in rows])
    except ValueError as exc:
        raise JitterError(f"{p}: a value is not a number ({exc})") from None
    if any(len(r) < 2 for r in rows):
        raise JitterError(f"{p}: a row has fewer than two columns")
    f, v = a[:, 0], a[:, 1]
    if not np.all(np.isfinite(a)):
        raise JitterError(f"{p}: nan or infinite values")
    if np.any(np.diff(f) <= 0):
        raise JitterError(f"{p}: the frequency does not rise")
    if f[0] > NOISE_F0 * 1.001 or f[-1] < NOISE_F1 * 0.999:
        raise JitterError(f"{p}: spans {f[0]:.3g}..{f[-1]:.3g} Hz, not {NOISE_F0:.0e}..{NOISE_F1:.0e}")
    if np.any(v <= 0):
        raise JitterError(f"{p}: a density that is not positive")
    return f, v ** 2


@dataclass
class Noise:
    """One noise source's PSD table (A^2/Hz, or s^2/Hz for a delay), split as in (1)."""
    f: np.ndarray
    s: np.ndarray

    @property
    def white(self) -> float:
        return float(self.s[-1])

    def flicker(self, f: np.ndarray) -> np.ndarray:
        return np.maximum(self.at(f) - self.white, 0.0)

    def corner(self) -> float:
        """The flicker corner (Hz): the lowest table frequency from which S <= 2 S_w."""
        above = np.flatnonzero(self.s > 2 * self.white)
        if above.size == 0:
            return float(self.f[0])
        return float(self.f[min(above[-1] + 1, self.f.size - 1)])

    def at(self, f: np.ndarray) -> np.ndarray:
        """log-log interpolation of the table; held at its ends."""
        lf = np.log(np.clip(f, self.f[0], self.f[-1]))
        return np.exp(np.interp(lf, np.log(self.f), np.log(self.s)))


def isf(tau: np.ndarray, shift: np.ndarray, charge: float) -> tuple[np.ndarray, np.ndarray]:
    """Gamma(tau) = shift / charge (s/C) from one node's kicks, sorted by phase. Raises on
    fewer than 2 phases, a phase given twice, a shift that is not finite, or a charge that is not
    positive."""
    tau = np.asarray(tau, float)
    shift = np.asarray(shift, float)
    if tau.shape != shift.shape or tau.size < 2:
        raise JitterError(f"a node needs at least 2 kick phases (got {tau.size})")
    if not (charge > 0 and np.isfinite(charge)):
        raise JitterError(f"kick charge {charge!r} is not positive")
    if not np.all(np.isfinite(shift)) or not np.all(np.isfinite(tau)):
        raise JitterError("a kick's phase or shift is not a number (a shift that was not found)")
    o = np.argsort(tau)
    tau, g = tau[o], shift[o] / charge
    if np.any(np.diff(tau) <= 0):
        raise JitterError("two kicks at the same phase")
    return tau, g


def isf_pairs(tau: np.ndarray, s_plus: np.ndarray, s_minus: np.ndarray, charge: float,
              tol: float = CANCEL_TOL) -> tuple[np.ndarray, np.ndarray, float]:
    """(tau, Gamma, cancel) from kicks of +charge and -charge at each phase: Gamma = (s+ - s-) /
    (2 charge), sorted by phase; cancel = max |s+ + s-| / max |s+ - s-|, the part of the
    readings that does not follow the kick's sign (a numerical error of the kick, an echo of an
    earlier kick that keeps its sign) against the largest response. Raises JitterError when
    cancel exceeds tol, on a reading that is not finite, on fewer than 2 phases, and on a response
    that is zero everywhere."""
    sp = np.asarray(s_plus, float)
    sm = np.asarray(s_minus, float)
    if sp.shape != sm.shape:
        raise JitterError("the +q and -q readings differ in number")
    if not (np.all(np.isfinite(sp)) and np.all(np.isfinite(sm))):
        raise JitterError("a kick's shift is not a number (a shift that was not found)")
    big = float(np.max(np.abs(sp - sm))) if sp.size else 0.0
    if not big > 0:
        raise JitterError("the kicks moved nothing: s(+q) - s(-q) is 0 at every phase")
    cancel = float(np.max(np.abs(sp + sm))) / big
    if cancel > tol:
        raise JitterError(f"the +q and -q readings do not cancel: |s(+q) + s(-q)| reaches "
                          f"{cancel:.1%} of the largest s(+q) - s(-q) (at most {tol:.0%})")
    t, g = isf(tau, 0.5 * (sp - sm), charge)
    return t, g, cancel


def isf_integrals(tau: np.ndarray, gamma: np.ndarray) -> tuple[float, float]:
    """(G1, G2): int Gamma and int Gamma^2 over the kicked phases (trapezoids; Gamma taken as 0
    outside the first and last phase, which the kicks place before and after the transition)."""
    tau = np.asarray(tau, float)
    gamma = np.asarray(gamma, float)
    return float(np.trapezoid(gamma, tau)), float(np.trapezoid(gamma ** 2, tau))


# ------------------------------------------------------------------------------- sums
def stage_psd(f: np.ndarray, noise: Noise, g1: float, g2: float, f_ref: float,
              parts: bool = False):
    """(1): a stage's edge-timing PSD (s^2/Hz) on f; with parts, (flicker part, white part)."""
    fl = g1 ** 2 * noise.flicker(f)
    wh = np.full_like(f, noise.white * g2 / f_ref, dtype=float)
    return (fl, wh) if parts else fl + wh


def loop_h(f: np.ndarray, g: float, f_ref: float) -> np.ndarray:
    """(2): the loop's correction per unit of the line's delay error."""
    if not 0 < g < 2:
        raise JitterError(f"loop gain per cycle g = {g:.4g}: not in 0..2 (unstable or open)")
    z = np.exp(2j * np.pi * f / f_ref)
    return g / (z - 1 + g)


def tap_weights(k: int, h: np.ndarray) -> dict[str, np.ndarray]:
    """(3): |transfer|^2 to tap k for each kind of source."""
    return {key: np.abs(v) ** 2 for key, v in tap_weights_complex(k, h).items()}


def clk_weights(h: np.ndarray, taps=RISE_TAPS) -> dict[str, np.ndarray]:
    """(4)'s weights: |mean over the taps of a source's transfer|^2, summed over the independent
    sources of each kind: line (cells 0..8), bias, pump, edge_white (each edge its own) and
    edge_slow (common to the edges)."""
    n = len(taps)
    ws = [tap_weights_complex(k, h) for k in taps]
    line = sum(np.abs(sum(w[f"cell{i}"] for w in ws) / n) ** 2 for i in range(0, N_CELLS + 1))
    out = {"line": line}
    for key in ("bias", "pump"):
        out[key] = np.abs(sum(w[key] for w in ws) / n) ** 2
    out["edge_white"] = np.full(h.shape, 1.0 / n)
    out["edge_slow"] = np.ones(h.shape)
    return out


def tap_weights_complex(k: int, h: np.ndarray) -> dict[str, np.ndarray]:
    """(3): each kind of source's transfer (complex) to tap k."""
    w = {f"cell{i}": (1.0 if i <= k else 0.0) - (k + 1) / N_CELLS * h for i in range(1, N_CELLS + 1)}
    w["cell0"] = np.ones_like(h)
    w["bias"] = (k + 1) / N_CELLS * (1 - h)
    w["pump"] = (k + 1) / N_CELLS * h
    w["edge"] = np.ones_like(h)
    return w


def band_top(f_ref: float) -> float:
    """(4)'s upper limit: the row's 100 MHz, or f_ref / 2 where that is lower."""
    return min(F_HI, f_ref / 2)


@dataclass
class Sources:
    """Every source's own edge-timing PSD (s^2/Hz on the grid f), flicker and white apart:
    cell (one line cell's, the sum of its stages), bias (the line delay's S_D), pump (t_eq's),
    edge (the combiner's and the output buffer's, each CLKOUT edge)."""
    f: np.ndarray
    cell: tuple[np.ndarray, np.ndarray]
    bias: tuple[np.ndarray, np.ndarray]
    pump: tuple[np.ndarray, np.ndarray]
    edge: tuple[np.ndarray, np.ndarray]


@dataclass
class Result:
    f: np.ndarray
    psd: dict[str, np.ndarray]             # CLKOUT timing PSD by group (s^2/Hz)
    psd_flicker: dict[str, np.ndarray]
    total: np.ndarray
    rj: float                               # s rms over F_LO..F_HI
    rj_group: dict[str, float]
    flicker_share: float                    # of rj^2
    extra: dict = field(default_factory=dict)


def combine(src: Sources, g: float, f_ref: float, taps=RISE_TAPS, f_hi: float = F_HI) -> Result:
    """(3) and (4): the PSD of CLKOUT's mean phase by group and its rms over F_LO..f_hi."""
    f = src.f
    h = loop_h(f, g, f_ref)
    w = clk_weights(h, taps)
    psd = dict(line=w["line"] * (src.cell[0] + src.cell[1]), bias=w["bias"] * (src.bias[0] + src.bias[1]),
               pump=w["pump"] * (src.pump[0] + src.pump[1]),
               comb=w["edge_slow"] * src.edge[0] + w["edge_white"] * src.edge[1])
    flk = dict(line=w["line"] * src.cell[0], bias=w["bias"] * src.bias[0], pump=w["pump"] * src.pump[0],
               comb=w["edge_slow"] * src.edge[0])
    total = sum(psd.values())
    band = (f >= F_LO * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if band.sum() < 10 or f[band][0] > F_LO * 1.01 or f[band][-1] < f_hi * 0.99:
        raise JitterError("the frequency grid does not span the integration band")

    def integ(y):
        return float(np.trapezoid(y[band], f[band]))
    var = integ(total)
    rj_group = {k: np.sqrt(integ(v)) for k, v in psd.items()}
    fl_share = sum(integ(v) for v in flk.values()) / var if var > 0 else float("nan")
    fl_group = {k: integ(flk[k]) / integ(psd[k]) if integ(psd[k]) > 0 else 0.0 for k in GROUPS}
    return Result(f=f, psd=psd, psd_flicker=flk, total=total, rj=float(np.sqrt(var)),
                  rj_group=rj_group, flicker_share=fl_share, extra=dict(flicker_share_group=fl_group))


def grid(n: int = 601, f_hi: float = F_HI) -> np.ndarray:
    """The frequency grid of the sums: log-spaced over F_LO..f_hi, both ends on it."""
    f = np.logspace(np.log10(F_LO), np.log10(f_hi), n)
    f[0], f[-1] = F_LO, f_hi
    return f


def phase_noise_dbc(s_t: np.ndarray, f_out: float) -> np.ndarray:
    """(5): L(f) in dBc/Hz of a carrier at f_out with timing PSD s_t (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(s_t) / 2)


def bias_delay_noise(s_n: Noise, s_p: Noise, s_d: Noise, a: float, b: float, f: np.ndarray
                     ) -> tuple[np.ndarray, np.ndarray]:
    """The line delay's PSD from the bias lines (s^2/Hz): S_D = a^2 S_n + b^2 S_p + 2ab Re S_np,
    Re S_np = (S_n + S_p - S_(n-p)) / 2, with its flicker part (the same sum over the flicker
    parts) and the rest. The bias noise is slow against a cycle below VBN's pole, so a and b are
    the static sensitivities; it is taken as sampled once a cycle with no aliasing from above
    f_ref / 2."""
    def tot(x, y, z):
        cross = 0.5 * (x + y - z)
        return np.maximum(a * a * x + b * b * y + 2 * a * b * cross, 0.0)
    full = tot(s_n.at(f), s_p.at(f), s_d.at(f))
    white = tot(*(np.full_like(f, n.white) for n in (s_n, s_p, s_d)))
    fl = np.clip(full - white, 0.0, None)
    return fl, full - fl
