"""The references and bands that the logic bench's cases use, chosen from one corner's Blocks.

Plain Python on the model's Blocks (odtap/model.py): no simulator. The cases need references
where a given band locks, where no band does, where a band would start a two-period lock, and a
jump that a locked band cannot follow. Each is computed from the corner's line tables, so a case
tests what its name says at that corner's parameters (or raises ScenarioError when the corner has
no such reference, which the case then reports as its failure).

Codes of odtap_tapsamp (Q3..Q0) for delay D and period T: 1100 for 0.8 T < D < 8 T / 7, and
again for 2.86 T < D < 3.2 T (and every eight periods on).

The window (rtl/odtap_ctrl.sv's header, VCTRL window): a started band locks only where its lock
point lies inside the held window, [max(0.50, lo_fall), min(1.20, hi_fall)] of the Blocks'
window detector thresholds (blocks.vwin; odtap.model.Blocks.held_window); elsewhere the logic
rejects it and goes on to the next step. Blocks without thresholds (vwin None) have no window
here: the whole table counts (the cases' harness refuses such Blocks; the tests of this file use
them for the search order alone).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from odtap import search as srch  # noqa: E402  (the search: one description, odtap/search.py)

ONE_PERIOD_LO = 0.8          # D / T at which the one-period code begins
ONE_PERIOD_HI = 8.0 / 7.0    # and ends
ONE_PERIOD_CODE = 0b1100
MARGIN = 1.05                # distance kept from a code boundary, as a factor


class ScenarioError(ValueError):
    """The corner's Blocks offer no reference for the scenario asked for."""


def band_range(blocks, band: int) -> tuple[float, float]:
    """(shortest, longest) delay of the band: at v_reset (VRST) and at the table's bottom (the
    model clamps VCTRL's tables at their ends); odtap.search.band_range, whose error is raised
    here as ScenarioError."""
    try:
        return srch.band_range(blocks, band)
    except srch.SearchError as exc:
        raise ScenarioError(str(exc)) from None


# the pump's window (odtap_cp's header; odtap.model's copy)
VCTRL_LO, VCTRL_HI = srch.VCTRL_LO, srch.VCTRL_HI

# (lo, hi) VCTRL of the held window, or None when the Blocks have no window thresholds
held_window = srch.held_window


def held_range(blocks, band: int) -> tuple[float, float]:
    """(shortest, longest) delay of the band that the loop can hold a lock at: its delays at the
    held window's top and bottom; band_range without window thresholds."""
    w = held_window(blocks)
    if w is None:
        return band_range(blocks, band)
    return blocks.line_delay(band, w[1]), blocks.line_delay(band, w[0])


# the VCTRL at which the band's delay is t_ref on the table (bisection between the table's bottom
# and v_reset), or None when the band's range does not hold t_ref
lock_vctrl = srch.table_lock_vctrl


def locks_held(blocks, band: int, t_ref: float) -> bool:
    """True when a start of the band from its minimum delay ends locked inside the held window."""
    lo, hi = held_range(blocks, band)
    return reaches(blocks, band, t_ref) and lo < t_ref < hi


def reaches(blocks, band: int, t_ref: float) -> bool:
    """True when the band starts under one period and its range reaches one period: the start
    (DN first, from the minimum delay) then grows the delay into the one-period lock."""
    d_min, d_max = band_range(blocks, band)
    return d_min < t_ref < d_max


# The steps of the search (rtl/odtap_ctrl.sv's header, Search order): (band, parked code) in the
# order the search takes them (odtap.search.SEARCH_STEPS).
SEARCH_STEPS = srch.SEARCH_STEPS


def expected_band(blocks, t_ref: float, strict: bool = False, window: bool = True) -> int:
    """The band that the search must lock in: the steps of SEARCH_STEPS in order, a band started
    at the step whose code its parked line (at the minimum delay) shows: in the first pass the
    bands 11, 10, 01 parked at 1000 (slowest first), then the bands parked at 1100 (fastest
    first), then band 00 parked at 1000; in the second pass the bands parked at 0000 (slowest
    first). A band started locks when its range reaches T from under it with the lock point
    inside the held window (lock_vctrl within held_window); one that reaches T outside the
    window, or ends pinned at its longest delay (VCTRL under the window: LO high), is rejected
    and the search goes on. The walk is odtap.search.search's, with the table's lock point (no
    trims). window=False leaves the window out: the first band started whose range reaches T
    is taken, wherever its lock point lies (a band started whose longest delay lies between
    0.8 T and T, which shows the one-period code while pinned and which the tap samples alone
    would take, is passed over here as with the window).

    strict: also raise ScenarioError when the answer is close to a boundary (the band reaches T
    with under MARGIN to spare at either end of its range, or its lock point lies within
    WIN_MARGIN_V of the held window's edges) or a band started before it locks within
    WIN_MARGIN_V of the window's edges, or, without the window, ends pinned within MARGIN of the
    one-period window (longest delay between 0.8 T / MARGIN and MARGIN T); cases that pick their
    own reference use it to stay clear of what the samples and the window's edges cannot tell."""
    w = held_window(blocks) if window else None
    try:
        found = srch.search(blocks, t_ref, window=w)
    except srch.SearchError as exc:
        raise ScenarioError(str(exc)) from None
    for st in found.started:
        b, d_min, d_max = st.band, st.d_min, st.d_max
        if st.kind == "reaches":
            v = st.vctrl
            if st is found.lock_step:
                if strict and not d_min * MARGIN < t_ref < d_max / MARGIN:
                    raise ScenarioError(f"band {b} reaches {1e9 * t_ref:.3f} ns with little margin")
                if strict and w is not None and not w[0] + WIN_MARGIN_V < v < w[1] - WIN_MARGIN_V:
                    raise ScenarioError(f"band {b} locks at {v:.3f} V, near the window's edge")
                return b
            if strict and min(abs(v - w[0]), abs(v - w[1])) < WIN_MARGIN_V:
                raise ScenarioError(f"band {b}, started before, locks at {v:.3f} V, near the "
                                    "window's edge")
        if strict and w is None and ONE_PERIOD_LO / MARGIN < d_max / t_ref < MARGIN:
            raise ScenarioError(f"band {b}, started before, ends pinned near one period")
    raise ScenarioError(f"no band reaches {1e9 * t_ref:.3f} ns" + (" in the window" if w else ""))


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


TIMEOUT_SWINGS = (0.15, 0.12, 0.18)   # the wandering reference's period: T0 (1 +- swing) ...
TIMEOUT_HALF = 10            # ... each held this many cycles of the logic's clock
TIMEOUT_EDGE_V = 0.020       # V: both lock points kept this far inside the held window


def timeout_ref(blocks) -> tuple[int, float, float]:
    """(band, T0, swing) for the tracking time-out: a reference whose period steps between
    T0 (1 + swing) and T0 (1 - swing) every TIMEOUT_HALF cycles of the logic's clock, with both
    periods' lock points inside the held window (TIMEOUT_EDGE_V inside its edges), so the window
    bits stay low once the line has come into the window; each step puts the line (at the other
    period's lock) off the one-period code (D / T' = (1 +- swing) / (1 -+ swing)), and the loop
    brings it back within the half: a code that keeps moving, held neither LOCK_CYC nor SETTLE_CYC
    cycles running. The band parks under one period at a start code at both periods. Bands
    slowest first, the swings of TIMEOUT_SWINGS in order, T0 at the geometric middle of the
    band's room; the first whose T0 lies in 150 to 200 MHz, else the first found."""
    w = _window(blocks)
    found = None
    for swing in TIMEOUT_SWINGS:
        for band in (3, 2, 1, 0):
            d_min, _ = band_range(blocks, band)
            d_short = blocks.line_delay(band, w[1] - TIMEOUT_EDGE_V)   # shortest delay allowed
            d_long = blocks.line_delay(band, w[0] + TIMEOUT_EDGE_V)
            lo, hi = d_short / (1 - swing), d_long / (1 + swing)        # T0's room
            if not lo < hi:
                continue
            t0 = (lo * hi) ** 0.5
            ta, tb = t0 * (1 + swing), t0 * (1 - swing)
            if not (d_min < tb and tap_code(d_min, ta) in START_CODES
                    and tap_code(d_min, tb) in START_CODES
                    and tap_code(tb, ta) != ONE_PERIOD_CODE and tap_code(ta, tb) != ONE_PERIOD_CODE):
                continue
            if 150 <= 1e-6 / t0 <= 200:
                return band, t0, swing
            if found is None:
                found = (band, t0, swing)
    if found is None:
        raise ScenarioError("no band holds both periods of a wandering reference in the window")
    return found


def wander(t0: float, swing: float, half: int = TIMEOUT_HALF):
    """The period of the wandering reference at cycle n of the logic's clock: T0 (1 + swing) for
    `half` cycles, then T0 (1 - swing) for `half`, and so on."""
    return lambda n: t0 * (1 + swing if (n // half) % 2 == 0 else 1 - swing)


def jump_scenario(blocks, loses_lock, refs_from_hz=(200e6, 150e6, 175e6), refs_hz=None):
    """(t_from, t_to): a lock at t_from (200, 150 or 175 MHz, in that order), then a jump to t_to
    that `loses_lock(t_from, t_to)` (a run of the model alone, given by the caller) says the locked
    line does not follow back to the one-period code in time, and at which the search locks again
    in a band chosen clear of the boundaries (expected_band, strict). The list's last four (225,
    110, 90 and 70 MHz) were added when the line's bands widened (the floor current): at ss_hot
    every jump to the first twelve is followed, or lands outside every band."""
    if refs_hz is None:
        refs_hz = [150e6, 175e6, 200e6, 125e6, 250e6, 100e6, 300e6, 80e6, 350e6, 400e6, 60e6, 500e6,
                   225e6, 110e6, 90e6, 70e6]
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


def start_reject_ref(blocks, refs_mhz=(175, 150, 200, 160, 190, 165, 185, 155, 195, 170, 180)) -> float:
    """The first reference of refs_mhz (MHz; returned as a period) at which the search, before the
    band it locks in (expected_band, strict), parks a band that fails its start check (its parked
    line shows a code other than the step's), so that a run from reset to lock holds a rejected
    band's VRST-low interval and the HOLD and BAND interval after it."""
    w = held_window(blocks)
    for mhz in refs_mhz:
        t = 1e-6 / mhz
        try:
            expected_band(blocks, t, strict=True)
        except ScenarioError:
            continue
        found = srch.search(blocks, t, window=w)
        if any(s.parked and not s.started for s in found.steps[:found.taken]):
            return t
    raise ScenarioError("no reference at which a band fails its start check before the lock")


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


# ---- the window (rtl/odtap_ctrl.sv's header, VCTRL window) ------------------------------------------
WIN_MARGIN_V = 0.010         # V: a lock point kept this far outside the held window
WIN_REFS_MHZ = list(range(150, 201)) + list(range(149, 119, -1)) + list(range(201, 261))


def _window(blocks) -> tuple[float, float]:
    w = held_window(blocks)
    if w is None:
        raise ScenarioError("the Blocks have no window detector thresholds (vwin)")
    return w


WIN_MOVE_V = 0.020           # V: a moved window edge lies this far inside the band's lock point


def narrowed_window(blocks, t_ref: float, side: str) -> dict | None:
    """Window detector thresholds for window_reject_ref's variant: the corner's own, with one edge
    (side "hi": HI's thresholds come down; "lo": LO's go up) moved to WIN_MOVE_V inside the lock
    point of the band that the search starts first at t_ref (expected_band, window=False), each
    comparator's hysteresis kept, so that this band settles outside the window. None when that
    band's lock point does not lie inside the corner's held window by more than WIN_MOVE_V."""
    w = held_window(blocks)
    vw = getattr(blocks, "vwin", None)
    if w is None or vw is None:
        raise ScenarioError("the Blocks have no window detector thresholds (vwin)")
    try:
        blind = expected_band(blocks, t_ref, window=False)
    except ScenarioError:
        return None
    v = lock_vctrl(blocks, blind, t_ref)
    if v is None or not w[0] + WIN_MOVE_V < v < w[1] - WIN_MOVE_V:
        return None
    out = dict(vw)
    if side == "hi":                   # HI's thresholds come down
        out["hi_fall"] = v - WIN_MOVE_V
        out["hi_rise"] = out["hi_fall"] + (vw["hi_rise"] - vw["hi_fall"])
    else:                              # nearer the bottom: LO's go up
        out["lo_rise"] = v + WIN_MOVE_V
        out["lo_fall"] = out["lo_rise"] - (vw["lo_rise"] - vw["lo_fall"])
    return out


def window_reject_ref(blocks, refs_mhz=None) -> tuple[int, int, float]:
    """(band_out, band_in, period): a reference at which the search as the tap samples alone would
    take it (expected_band, window=False) starts band_out first and it reaches one period with its
    lock point outside the held window by WIN_MARGIN_V or more, while the search with the window
    locks band_in, clear of the boundaries (expected_band, strict). 150 to 200 MHz in 1 MHz steps
    first, then 149 down to 120 and 201 up to 260 MHz."""
    lo, hi = _window(blocks)
    for f in (WIN_REFS_MHZ if refs_mhz is None else refs_mhz):
        t = 1e-6 / f
        try:
            blind = expected_band(blocks, t, window=False)
            want = expected_band(blocks, t, strict=True)
        except ScenarioError:
            continue
        if blind == want:
            continue
        v = lock_vctrl(blocks, blind, t)
        if v is not None and (v > hi + WIN_MARGIN_V or v < lo - WIN_MARGIN_V):
            return blind, want, t
    raise ScenarioError("no reference at which the first band started locks outside the window and "
                        "a later one inside it")


PIN_RATIO = 0.9              # the pinned line's delay, as a share of the period (0.8 .. 8 / 7: 1100)


def _band_nearest_175(blocks, period, none_msg: str) -> tuple[int, float]:
    """(band, period) of the band, 11 first, whose period(d_min, d_max) (None where the band does
    not serve) lies nearest 175 MHz; ScenarioError(none_msg) when no band serves."""
    best = None
    for b in (3, 2, 1, 0):
        t = period(*band_range(blocks, b))
        if t is not None and (best is None or abs(1e-6 / t - 175.0) < best[0]):
            best = (abs(1e-6 / t - 175.0), b, t)
    if best is None:
        raise ScenarioError(none_msg)
    return best[1], best[2]


def pinned_bottom_ref(blocks) -> tuple[int, float]:
    """(band, period) for a line pinned at its longest delay inside the one-period window: the
    band's longest delay (at the table's bottom) is PIN_RATIO T, its minimum delay parks at a start
    code, so under the band override it is started, grows to its longest delay short of T and
    shows 1100 with VCTRL under the window (LO high). The band whose period lies nearest 175 MHz."""
    def period(d_min, d_max):
        t = d_max / PIN_RATIO
        ok = tap_code(d_min, t) in START_CODES and tap_code(d_max, t) == ONE_PERIOD_CODE
        return t if ok else None
    return _band_nearest_175(blocks, period, "no band pins at its longest delay inside the "
                                             "one-period window")


def pinned_top_ref(blocks) -> tuple[int, float]:
    """(band, period) for a line held at its minimum delay inside the one-period window (the
    zero-delay lock's detector, UP first, holds it there): the band's minimum delay is PIN_RATIO T,
    so it parks at 1100 and, held there, shows 1100 with VCTRL above the window (HI high). The
    band whose period lies nearest 175 MHz."""
    def period(d_min, _d_max):
        t = d_min / PIN_RATIO
        return t if tap_code(d_min, t) == ONE_PERIOD_CODE else None
    return _band_nearest_175(blocks, period, "no band parks inside the one-period window")


DRIFT_BEYOND_V = 0.020       # V: the drifted lock point lies this far beyond the comparator's threshold


def drift_scenario(blocks, refs_from_mhz=(175, 150, 200, 160, 190)) -> tuple[int, float, float, str]:
    """(band, t_from, t_to, side): a lock at t_from in the band the search takes (strict), then a
    reference that drifts to t_to, at which that band's lock point lies DRIFT_BEYOND_V beyond the
    threshold at which its window bit sets (HI: over hi_rise, side "hi"; LO: under lo_fall, side
    "lo") and still on the band's table, and at which the search locks another band clear of the
    boundaries (strict). HI first."""
    vw = getattr(blocks, "vwin", None)
    if vw is None:
        raise ScenarioError("the Blocks have no window detector thresholds (vwin)")
    for f in refs_from_mhz:
        t1 = 1e-6 / f
        try:
            b = expected_band(blocks, t1, strict=True)
        except ScenarioError:
            continue
        for side, v in (("hi", vw["hi_rise"] + DRIFT_BEYOND_V), ("lo", vw["lo_fall"] - DRIFT_BEYOND_V)):
            if not float(blocks.vgrid[0]) + 0.02 < v < blocks.v_reset - 0.05:
                continue
            t2 = blocks.line_delay(b, v)
            try:
                b2 = expected_band(blocks, t2, strict=True)
            except ScenarioError:
                continue
            if b2 != b:
                return b, t1, t2, side
    raise ScenarioError("no lock whose reference can drift its lock point out of the window and "
                        "relock in another band")


def drift(t_from: float, t_to: float, n0: int, cycles: int):
    """The drifting reference's period at cycle n of the logic's clock: t_from until n0, then a
    straight line to t_to over `cycles` cycles, then t_to."""
    def period(n: int) -> float:
        x = min(max((n - n0) / cycles, 0.0), 1.0)
        return t_from + (t_to - t_from) * x
    return period


def window_reject_variant(blocks, refs_mhz=(175, 150, 200, 160, 190, 165, 185, 155, 195, 170, 180)):
    """(vwin, band_out, band_in, period) for the case of a band that settles outside the window:
    on the measured tables the search order starts no band that settles outside the window from
    150 to 200 MHz (the first band that reaches one period there locks inside it), so the case
    takes the corner's tables with window detector thresholds moved (narrowed_window): HI's
    (side "hi") or LO's ("lo") edge WIN_MOVE_V inside the lock point of the first band started,
    which then settles outside the window, while a later step's band locks inside it (strict).
    References in the order given, HI's edge first."""
    for f in refs_mhz:
        t = 1e-6 / f
        for side in ("hi", "lo"):
            vw = narrowed_window(blocks, t, side)
            if vw is None:
                continue
            variant = _with_vwin(blocks, vw)
            try:
                out, inside, t_ref = window_reject_ref(variant, [f])
            except ScenarioError:
                continue
            return vw, out, inside, t_ref
    raise ScenarioError("no reference at which a moved window edge rejects the first band started")


def _with_vwin(blocks, vwin):
    """A shallow copy of the Blocks (or a stand-in with their attributes) with other thresholds."""
    import copy
    other = copy.copy(blocks)
    other.vwin = dict(vwin)
    return other


def override_outside_ref(blocks) -> tuple[int, float, float]:
    """(band, period, lock VCTRL) for an override into a band that settles outside the window: the
    band parks under one period at a start code, reaches one period on its table, and its lock
    point lies outside the held window by WIN_MARGIN_V or more; a lock point inside the pump's
    own window (0.50 .. 1.20 V, where the bandwidth rows counted it before the detector existed)
    first, at the reference nearest 175 MHz of 150 to 200 MHz, then wider."""
    lo, hi = _window(blocks)
    best = None
    for f in WIN_REFS_MHZ:
        t = 1e-6 / f
        for b in (3, 2, 1, 0):
            d_min, _ = band_range(blocks, b)
            if not reaches(blocks, b, t) or tap_code(d_min, t) not in START_CODES:
                continue
            v = lock_vctrl(blocks, b, t)
            if not (v > hi + WIN_MARGIN_V or v < lo - WIN_MARGIN_V):
                continue
            key = (not VCTRL_LO <= v <= VCTRL_HI, not 150 <= f <= 200, abs(f - 175))
            if best is None or key < best[0]:
                best = (key, b, t, v)
    if best is None:
        raise ScenarioError("no band reaches one period outside the window")
    return best[1], best[2], best[3]
