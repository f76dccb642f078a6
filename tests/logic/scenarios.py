"""The references and bands that the logic bench's cases use, chosen from one corner's Blocks.

Plain Python on the model's Blocks (odtap/model.py): no simulator. The cases need references
where a given band locks, where no band does, where a band would start a two-period lock, and a
jump that a locked band cannot follow. Each is computed from the corner's line tables, so a case
tests what its name says at that corner's parameters (or raises ScenarioError when the corner has
no such reference, which the case then reports as its failure).

Codes of odtap_tapsamp (Q3..Q0) for delay D and period T: 1100 for 0.8 T < D < 8 T / 7, and
again for 2.86 T < D < 3.2 T (and every eight periods on).
"""
from __future__ import annotations

import math

import numpy as np

ONE_PERIOD_LO = 0.8          # D / T at which the one-period code begins
ONE_PERIOD_HI = 8.0 / 7.0    # and ends
ONE_PERIOD_CODE = 0b1100
MARGIN = 1.05                # distance kept from a code boundary, as a factor


class ScenarioError(ValueError):
    """The corner's Blocks offer no reference for the scenario asked for."""


def band_range(blocks, band: int) -> tuple[float, float]:
    """(shortest, longest) delay of the band: at v_reset (VRST) and at the table's bottom (the
    model clamps VCTRL's tables at their ends)."""
    d_min = blocks.line_delay(band, blocks.v_reset)
    d_max = blocks.line_delay(band, float(blocks.vgrid[0]))
    if not 0 < d_min < d_max:
        raise ScenarioError(f"band {band}: delay range {d_min:.3e}..{d_max:.3e} s is not ascending")
    return d_min, d_max


def reaches(blocks, band: int, t_ref: float) -> bool:
    """True when the band starts under one period and its range reaches one period: the start
    (DN first, from the minimum delay) then grows the delay into the one-period lock."""
    d_min, d_max = band_range(blocks, band)
    return d_min < t_ref < d_max


# The steps of the search (rtl/odtap_ctrl.sv's header, Search order): (band, parked code) in the
# order the search takes them. A band is started at the step of its parked code's class, once.
SEARCH_STEPS = ((3, 0b1000), (2, 0b1000), (1, 0b1000),                      # first pass
                (0, ONE_PERIOD_CODE), (1, ONE_PERIOD_CODE), (2, ONE_PERIOD_CODE),
                (3, ONE_PERIOD_CODE), (0, 0b1000),
                (3, 0b0000), (2, 0b0000), (1, 0b0000), (0, 0b0000))         # second pass


def expected_band(blocks, t_ref: float, strict: bool = False) -> int:
    """The band that the search must lock in: the steps of SEARCH_STEPS in order, a band started
    at the step whose code its parked line (at the minimum delay) shows: in the first pass the
    bands 11, 10, 01 parked at 1000 (slowest first), then the bands parked at 1100 (fastest
    first), then band 00 parked at 1000; in the second pass the bands parked at 0000 (slowest
    first). A band started locks when its range reaches T from under it. A band started whose
    longest delay lies between 0.8 T and T would show the one-period code while pinned: the logic
    would take it, and a case expecting the band computed here then fails, as it should.

    strict: also raise ScenarioError when the answer is close to a boundary (the band reaches T
    with under MARGIN to spare at either end) or a band started before it ends pinned within MARGIN
    of the one-period window (longest delay between 0.8 T / MARGIN and MARGIN T); cases that pick
    their own reference use it to stay clear of what four samples cannot tell."""
    for b, start in SEARCH_STEPS:
        d_min, d_max = band_range(blocks, b)
        if tap_code(d_min, t_ref) != start:
            continue
        if reaches(blocks, b, t_ref):
            if strict and not (d_min * MARGIN < t_ref < d_max / MARGIN):
                raise ScenarioError(f"band {b} reaches {1e9 * t_ref:.3f} ns with little margin")
            return b
        if strict and ONE_PERIOD_LO / MARGIN < d_max / t_ref < MARGIN:
            raise ScenarioError(f"band {b}, started before, ends pinned near one period")
    raise ScenarioError(f"no band reaches {1e9 * t_ref:.3f} ns")


def tap_code(delay: float, t_ref: float) -> int:
    """Q3..Q0 of the interface's rule: Q_i = 1 when (k_i D / 8) mod T lies in (T/2, T]."""
    out = 0
    for i, k in enumerate((1, 3, 5, 7)):
        ph = math.fmod(k * delay / 8, t_ref) or t_ref
        out |= int(t_ref / 2 < ph <= t_ref) << i
    return out


def shows_one_period(blocks, band: int, t_ref: float, margin: float = MARGIN) -> bool:
    """True when some delay of the band, its range widened by `margin` at both ends, gives the
    one-period code 1100. The code is not unique to one period: it recurs for 2.86 T < D < 3.2 T
    and every eight periods, so the range is scanned (1000 points a period) rather than compared
    with the one-period window alone."""
    d_min, d_max = band_range(blocks, band)
    lo, hi = d_min / margin, d_max * margin
    n = max(200, int(1000 * (hi - lo) / t_ref))
    return any(tap_code(d, t_ref) == ONE_PERIOD_CODE for d in np.linspace(lo, hi, n))


START_CODES = (0b0000, 0b1000, ONE_PERIOD_CODE)   # the RTL's start check lets these start


def scan(lo: float, hi: float, t_ref: float) -> list[int]:
    n = max(200, int(1000 * (hi - lo) / t_ref))
    return [tap_code(d, t_ref) for d in np.linspace(lo, hi, n)]


def can_take_lock(blocks, band: int, t_ref: float, margin: float = MARGIN) -> bool:
    """True when a start of the band could end with the one-period code: the parked line's code
    (at its minimum delay, widened by `margin`) passes the start check, and the path of the start
    shows 1100 somewhere. The start grows the delay from the minimum towards k T, k = ceil(D_min / T)
    (the detector compares P8 with the first P0 edge after it, DN first), or to the band's longest
    delay if that comes first."""
    d_min, d_max = band_range(blocks, band)
    if not any(c in START_CODES for c in scan(d_min / margin, d_min * margin, t_ref)):
        return False
    end = min(math.ceil(d_min / t_ref) * t_ref, d_max)
    return ONE_PERIOD_CODE in scan(d_min / margin, end * margin, t_ref)


def out_of_band_refs(blocks) -> tuple[float, float]:
    """(period above every band, period below every band). Below: the slowest band's longest delay
    under 0.8 T (with MARGIN twice), so no band reaches one period. Above: the fastest band's
    minimum delay over 8 T / 7 (with MARGIN twice), so no band comes down to one period; from there
    the period is shortened in 1 % steps until no band can take a lock at a multiple of the period
    (can_take_lock): four samples cannot tell a lock at three periods (2.86 T to 3.2 T) from one,
    and this case is about the search failing, not about that alias (rtl/odtap_ctrl.sv's header)."""
    ranges = [band_range(blocks, b) for b in range(4)]
    d_lo = min(r[0] for r in ranges)
    d_hi = max(r[1] for r in ranges)
    t_below = d_hi * MARGIN * MARGIN / ONE_PERIOD_LO
    if any(shows_one_period(blocks, b, t_below) for b in range(4)):
        raise ScenarioError(f"a band shows the one-period code at {1e9 * t_below:.3f} ns")
    t = d_lo / (ONE_PERIOD_HI * MARGIN * MARGIN)
    while t > d_lo / 8:
        if not any(can_take_lock(blocks, b, t) for b in range(4)):
            return t, t_below
        t *= 0.99
    raise ScenarioError("no reference above every band at which no band can take a lock")


def zero_delay_ref(blocks, refs_hz=None) -> float:
    """A period for the zero-delay case: no band's minimum delay, widened by MARGIN, gives the
    one-period code 1100 (at one period or at its three-period alias), and some band parks at
    1000, so the first pass starts it and the line, held at its minimum delay, shows 1000 to the
    lock detector. 175, 150 and 200 MHz first, then 5 MHz steps from 155 to 195 MHz, then 10 MHz
    steps up to 400 MHz and down to 70 MHz."""
    if refs_hz is None:
        refs_hz = ([175e6, 150e6, 200e6] + [1e6 * f for f in range(155, 200, 5)]
                   + [1e6 * f for f in range(210, 410, 10)] + [1e6 * f for f in range(140, 60, -10)])
    for f in refs_hz:
        t = 1.0 / f
        mins = [band_range(blocks, b)[0] for b in range(4)]
        if any(ONE_PERIOD_CODE in scan(d / MARGIN, d * MARGIN, t) for d in mins):
            continue
        if any(tap_code(d, t) == 0b1000 for d in mins):
            return t
    raise ScenarioError("no reference at which a band parks at 1000 and none near one period")


def harmonic_parked(blocks, refs_hz=None) -> tuple[int, float]:
    """(band, period) for a band parked over 8 T / 7 that the start check must reject: the band's
    minimum delay lies between 1.2 T and 1.9 T, where its parked code is none of the start codes
    (0000, 1000, 1100), and its range reaches 2 T with margin, so that a start would grow into a
    two-period lock. The references tried are 200 down to 150 MHz, then wider, so the case stays
    inside the specification's range when the corner allows."""
    if refs_hz is None:
        refs_hz = [200e6 - 5e6 * k for k in range(11)] + [250e6, 300e6, 125e6, 100e6, 350e6, 400e6,
                                                           450e6, 500e6, 80e6]
    for f in refs_hz:
        t = 1.0 / f
        for b in (3, 2, 1, 0):
            d_min, d_max = band_range(blocks, b)
            if 1.2 * t < d_min < 1.9 * t and d_max > 2.1 * t and tap_code(d_min, t) not in START_CODES:
                return b, t
    raise ScenarioError("no band and reference give a parked code over 8 T / 7 reaching 2 T")


HARMONIC_START_LO = 1.08     # D_min / T kept inside (HARMONIC_START_LO, HARMONIC_START_HI),
HARMONIC_START_HI = 1.125    # clear of 8 T / 7 (1.143), where the code leaves 1100, and of T
HARMONIC_START_MID = 1.10
SLIP_MARGIN = 1.03           # the first comparison's error kept this far under T - t_rst


def harmonic_start(blocks) -> tuple[int, float]:
    """(band, period) for a start that grows into a two-period lock while tracking: the band's
    minimum delay x T lies between T and 8 T / 7 (x kept within HARMONIC_START_LO..HI), so it
    parks at the one-period code 1100 and passes the start check, and the detector, enabled after
    P0's edge, first sees P8's edge and pairs it with the P0 edge two periods on (DN first): the
    delay grows towards 2 T (code 1010). The first comparison's error, (2 - x) T, must lie under
    T - t_rst (by SLIP_MARGIN), or the detector slips one period at once (odtap/model.py's cycle
    slip), pairs P8 with the next P0 edge and holds the line at its minimum delay, inside the
    one-period window. The band's range must reach 2.1 T. The references are 150 to 200 MHz in
    1 MHz steps when some band fits there, otherwise 201 to 400 MHz; of those that fit, the lowest
    reference that puts the minimum delay within 0.01 of HARMONIC_START_MID periods (else the
    nearest to it; the slower band first on a tie)."""
    t_rst = float(getattr(blocks, "t_rst", 0.0))
    for refs in (range(150, 201), range(201, 401)):
        best = None
        for f in refs:
            t = 1e-6 / f
            for b in (3, 2, 1, 0):
                d_min, d_max = band_range(blocks, b)
                x = d_min / t
                if (HARMONIC_START_LO < x < HARMONIC_START_HI and d_max > 2.1 * t
                        and (2 - x) * t * SLIP_MARGIN < t - t_rst
                        and tap_code(d_min, t) == ONE_PERIOD_CODE):
                    key = (abs(x - HARMONIC_START_MID) > 0.01, f, abs(x - HARMONIC_START_MID))
                    if best is None or key < best[0]:
                        best = (key, b, t)
        if best is not None:
            return best[1], best[2]
    raise ScenarioError("no band parks between T and 8 T / 7 with a range reaching 2 T")


TIMEOUT_SWING = 0.02         # the wandering reference's period: T0 (1 +- TIMEOUT_SWING) ...
TIMEOUT_HALF = 10            # ... each held this many cycles of the logic's clock


def timeout_ref(blocks) -> tuple[int, float]:
    """(band, T0) for the tracking time-out: band 00 (the fastest, whose T0 lies nearest the
    specification's range) and T0 = its longest delay / 0.8, the lower end of the one-period code.
    Pinned at its longest delay under a reference whose period steps between T0 (1 + s) and
    T0 (1 - s) (s = TIMEOUT_SWING) every TIMEOUT_HALF cycles of the logic's clock, the line shows
    1000 and 1100 in turn: a code that keeps moving, held neither LOCK_CYC nor SETTLE_CYC cycles
    running. Raises when the band's minimum delay at either period parks at no start code."""
    band = 0
    d_min, d_max = band_range(blocks, band)
    t0 = d_max / ONE_PERIOD_LO
    for t in (t0 * (1 + TIMEOUT_SWING), t0 * (1 - TIMEOUT_SWING)):
        if tap_code(d_min, t) not in START_CODES:
            raise ScenarioError(f"band {band} parks at {tap_code(d_min, t):04b} at {1e9 * t:.3f} ns")
    if not (tap_code(d_max, t0 * (1 + TIMEOUT_SWING)) != ONE_PERIOD_CODE
            and tap_code(d_max, t0 * (1 - TIMEOUT_SWING)) == ONE_PERIOD_CODE):
        raise ScenarioError("the pinned line's code does not alternate with the swing")
    return band, t0


def wander(t0: float, swing: float = TIMEOUT_SWING, half: int = TIMEOUT_HALF):
    """The period of the wandering reference at cycle n of the logic's clock: T0 (1 + swing) for
    `half` cycles, then T0 (1 - swing) for `half`, and so on."""
    return lambda n: t0 * (1 + swing if (n // half) % 2 == 0 else 1 - swing)


def jump_scenario(blocks, loses_lock, refs_from_hz=(200e6, 150e6, 175e6), refs_hz=None):
    """(t_from, t_to): a lock at t_from (200, 150 or 175 MHz, in that order), then a jump to t_to
    that `loses_lock(t_from, t_to)` (a run of the model alone, given by the caller) says the locked
    line does not follow back to the one-period code in time, and at which the search locks again
    in a band chosen clear of the boundaries (expected_band, strict)."""
    if refs_hz is None:
        refs_hz = [150e6, 175e6, 200e6, 125e6, 250e6, 100e6, 300e6, 80e6, 350e6, 400e6, 60e6, 500e6]
    for f_from in refs_from_hz:
        t_from = 1.0 / f_from
        try:
            expected_band(blocks, t_from, strict=True)
        except ScenarioError:
            continue
        for f in refs_hz:
            if f == f_from:
                continue
            t = 1.0 / f
            try:
                expected_band(blocks, t, strict=True)
            except ScenarioError:
                continue
            if loses_lock(t_from, t):
                return t_from, t
    raise ScenarioError("no reference jump that loses lock and locks again clear of the boundaries")


def gap_period(blocks) -> float:
    """A period at which the search's first pass can lock no band (no band parks at 1000 or 1100
    and reaches T) and its second pass can (a band parked at 0000 reaches T)."""
    d_min = sorted(band_range(blocks, b)[0] for b in range(4))
    for lo, hi in zip(d_min, d_min[1:]):
        t_lo, t_hi = lo / (4 / 7), hi / (8 / 7)       # between the first pass's start codes
        if t_hi > 1.05 * t_lo:
            t = (t_lo * t_hi) ** 0.5
            first = [b for b in range(4) if reaches(blocks, b, t)
                     and tap_code(band_range(blocks, b)[0], t) in (0b1000, ONE_PERIOD_CODE)]
            if not first:
                expected_band(blocks, t)                 # the second pass must lock
                return t
    raise ScenarioError("no gap between the bands' minimum delays")
