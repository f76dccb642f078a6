"""The band search as the logic does it, statically on the measured tables, and the lock margin.

This is the one description of the search outside the RTL (rtl/odtap_ctrl.sv, whose header gives
the order, the start check, the window check and the timing). scripts/search_order.py (its
comparison of orders and its walk) and the logic bench's scenarios (tests/logic/scenarios.py, the
band that each case expects) call it. It is a static walk on a corner's tables (odtap.model.Blocks,
or any object with line_delay(band, v), vgrid, v_reset and, for the window, vwin), not a run of
the logic or of the loop: the logic bench and the model bench run the RTL.

The search (search()). The steps of SEARCH_STEPS, each a band and the code it is started from,
are taken in order at reference period T. At each step:
  - the band is parked at its minimum delay d_min (VRST: the line's delay at v_reset) and its
    code is odtap_tapsamp's for d_min (odtap.model.tap_code). A band's first check in a search
    records its code; a later step whose band has shown another code is passed over without
    parking it again ("passed"), so each band is parked at most twice and started at most once;
  - a parked code other than the step's fails the start check ("parked": rejected, the detector
    not enabled);
  - a band started (the code is the step's) grows its delay from d_min, DN first, towards one
    period. With d_max its longest delay (at the table's bottom, vgrid[0]):
      "over"     d_min >= T: the start grows the delay towards 2 T (harmonic), the band fails
      "short"    d_max < 0.8 T: the code never turns one-period (1100), the band fails
      "pinned"   0.8 T <= d_max <= T: the line ends pinned at its longest delay short of T and
                 shows the one-period code with VCTRL under the window (LO high): the window
                 check rejects it; the tap samples alone (take_pinned) would take it as lock
      "reaches"  d_min < T < d_max: the band reaches one period at its lock point (VCTRL), which
                 the window check takes when it lies inside the held window [lo, hi] (lo <= V <=
                 hi) and rejects otherwise (HI or LO high), and the search goes on.
  The search ends at the first step taken, or with no band when the steps run out (the logic's
  FAIL and search_fail).
The lock point: with trims (the logic's per-band trim codes, odtap.model.band_trims()) it is the
model's, odtap.model.lock_point at COMP = comp (1, the logic's reset value) over the whole table:
the line's delay equals T plus the pump's static phase error. Without trims (a record with the line
alone) it is where the line's delay equals T on the table (table_lock_vctrl), which differs by the
static error's share of the line's gain (under 0.1 mV from 150 to 200 MHz on the committed
cases of tests/cases/, the same bands). The window:
the held window (held_window(): [max(VCTRL_LO, lo_fall), min(VCTRL_HI, hi_fall)], as
odtap.model.Blocks.held_window; VCTRL comes down from VRST's level, so HI clears at its falling
threshold and LO sets at its falling one), or None: no window check (the logic before the window
detector), where a band that reaches T anywhere on the table is taken.

The lock margin (lock_margin()). Over a range of reference periods (the model bench gives its
PERIODS, 36 periods from 5.0 to 6.67 ns: 150 to 200 MHz), with the held window and the logic's
trims, each reference's margin is the distance in VCTRL from the lock point that the search chooses
to the nearer edge at which the lock would be dropped, min(V - lo, hi - V) (the bottom on a tie),
with lo and hi those of hold_window(): LO's falling threshold (the held window's bottom) and HI's
rising threshold, which lies the comparator's hysteresis above the held window's top (HI clears at
its falling threshold as VCTRL comes down to a lock, and sets again only at its rising one), both
inside the pump's window. So where the search takes a band whose lock point lies just under the
held window's top (the reference at which the window check hands the search to the next faster
band), the margin is HI's hysteresis, not zero; the figure is the
least of them over the range, with its reference, its edge and its band. Within a run of references
over which the search takes one band the lock point moves monotonically with the period, so the
least lies at a run's end: at the range's ends or either side of a change of band, which
lock_margin() finds by bisection between the two periods of the list that bracket it (on the
committed ss_cold case the least at the 36 periods alone is 42.4 mV at 187.5 MHz, and 29.3 mV, to
HI's rising threshold, just under the change from band 01 to 00 at 189.2 MHz). It is a signed figure: a reference at which the
search locks no band inside the held window has a negative margin, minus the distance outside the
window of the nearest lock point (on the measured table) of the bands that the search started there
and the window rejected, with that lock point's edge and band; so the figure is negative exactly
when some reference locks no band (of the periods given, or met between two of them by the
bisection), and its size then says how far the nearest rejected lock point lies from the window. A
reference at which the search started no band with a lock point on the table (every band started
was over, short or pinned, or none passed its start check) has no such distance: lock_margin()
raises SearchError naming it, and no figure is given. A band pinned at its longest delay has its
lock point under the table's bottom, farther under the window than any lock point on the table, and
is left out of the nearest (so where the nearest lies over the window, a pinned band may lie nearer
under it; search() at that reference shows every band started). The design aims for 20 mV or more
at every corner; the figure is for the reader (no locked row reads it).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from odtap.model import VCTRL_HI, VCTRL_LO, ModelError, lock_point, tap_code

ONE_PERIOD_LO = 0.8           # D / T at which the one-period code begins (0.8 T < D < 8 T / 7)
CODE_0000, CODE_1000, CODE_1100 = 0b0000, 0b1000, 0b1100

# The steps of the search (rtl/odtap_ctrl.sv's header, Search order): (band, parked code) in the
# order the search takes them.
SEARCH_STEPS = ((3, CODE_1000), (2, CODE_1000), (1, CODE_1000),                  # first pass
                (0, CODE_1100), (1, CODE_1100), (2, CODE_1100),
                (3, CODE_1100), (0, CODE_1000),
                (3, CODE_0000), (2, CODE_0000), (1, CODE_0000), (0, CODE_0000))  # second pass

KINDS = ("passed", "parked", "over", "short", "pinned", "reaches")


class SearchError(ModelError):
    """A table, period or window that the search can't use, or a margin that can't be given."""


def band_range(blocks, band: int) -> tuple[float, float]:
    """(shortest, longest) delay of the band: at v_reset (VRST) and at the table's bottom (the
    model clamps VCTRL's tables at their ends). Raises SearchError unless 0 < shortest < longest
    (a garbled or missing table)."""
    d_min = blocks.line_delay(band, blocks.v_reset)
    d_max = blocks.line_delay(band, float(blocks.vgrid[0]))
    if not (math.isfinite(d_min) and math.isfinite(d_max) and 0 < d_min < d_max):
        raise SearchError(f"band {band}: delay range {d_min:.3e}..{d_max:.3e} s is not ascending")
    return d_min, d_max


def reaches(blocks, band: int, t_ref: float) -> bool:
    """True when the band starts under one period and its range reaches one period."""
    d_min, d_max = band_range(blocks, band)
    return d_min < t_ref < d_max


def held_window(blocks) -> tuple[float, float] | None:
    """(lo, hi) VCTRL of the held window, or None when the record has no window thresholds."""
    vw = getattr(blocks, "vwin", None)
    if vw is None:
        return None
    return max(VCTRL_LO, vw["lo_fall"]), min(VCTRL_HI, vw["hi_fall"])


def hold_window(blocks) -> tuple[float, float]:
    """(lo, hi) VCTRL at which a lock that the logic has taken is dropped, or the pump leaves its
    window: LO rises at its falling threshold, HI at its rising one (hi_rise, above hi_fall by the
    comparator's hysteresis), both inside VCTRL_LO..VCTRL_HI."""
    vw = blocks.vwin
    return max(VCTRL_LO, vw["lo_fall"]), min(VCTRL_HI, vw["hi_rise"])


def table_lock_vctrl(blocks, band: int, t_ref: float) -> float | None:
    """The VCTRL at which the band's delay is t_ref on the table (bisection between the table's
    bottom and v_reset), or None when the band's range does not hold t_ref."""
    a, c = float(blocks.vgrid[0]), float(blocks.v_reset)
    if not blocks.line_delay(band, c) < t_ref < blocks.line_delay(band, a):
        return None
    for _ in range(60):
        m = 0.5 * (a + c)
        if blocks.line_delay(band, m) > t_ref:
            a = m
        else:
            c = m
    return 0.5 * (a + c)


@dataclass(frozen=True)
class Step:
    """One step of the search as walked: the band, the step's code (start), the band's parked
    code, whether the logic parks the band at this step and starts it, what the start gives
    (kind, one of KINDS) and, for "reaches", the lock point and the window's verdict (inside;
    None without a window)."""
    band: int
    start: int
    code: int
    parked: bool
    started: bool
    kind: str
    d_min: float
    d_max: float
    vctrl: float | None = None
    inside: bool | None = None


@dataclass(frozen=True)
class Search:
    """The search at one period: the steps walked (up to and including the one taken, or all),
    the band taken (None: the search fails) and its lock point."""
    t_ref: float
    window: tuple[float, float] | None
    steps: tuple[Step, ...]
    taken: int | None               # index in steps of the step taken
    band: int | None
    vctrl: float | None             # the lock point (None for a pinned band taken)

    @property
    def lock_step(self) -> Step | None:
        return None if self.taken is None else self.steps[self.taken]

    @property
    def started(self) -> list[Step]:
        return [s for s in self.steps if s.started]

    @property
    def parks(self) -> int:
        """Parkings before the step taken (each a HOLD, BAND, REL round of the logic)."""
        end = len(self.steps) if self.taken is None else self.taken
        return sum(1 for s in self.steps[:end] if s.parked)

    @property
    def failed(self) -> int:
        """Bands started before the step taken that did not lock."""
        end = len(self.steps) if self.taken is None else self.taken
        return sum(1 for s in self.steps[:end] if s.started)

    @property
    def rejected(self) -> int:
        """Bands started that the window check rejected (pinned, or a lock point outside)."""
        if self.window is None:
            return 0
        return sum(1 for i, s in enumerate(self.steps) if i != self.taken and s.started
                   and (s.kind == "pinned" or s.kind == "reaches"))

    @property
    def over(self) -> bool:
        """A band was started from a minimum delay over one period."""
        return any(s.started and s.kind == "over" for s in self.steps)

    def reason(self) -> str:
        """What each band started gave (for a search that takes no band)."""
        parts = []
        for s in self.started:
            what = {"over": "starts over one period", "short": "never reaches 0.8 T",
                    "pinned": "ends pinned short of one period"}.get(s.kind)
            if s.kind == "reaches":
                if s.vctrl is None:
                    what = "reaches one period off the table"
                else:
                    what = f"reaches one period at {s.vctrl:.4f} V"
                    if self.window is not None and not s.inside:
                        side = "under" if s.vctrl < self.window[0] else "over"
                        what += f", {side} the held window {self.window[0]:.4f}..{self.window[1]:.4f} V"
            parts.append(f"band {s.band:02b} from {s.start:04b} {what}")
        return "; ".join(parts) if parts else "no band passes its start check"


def _check_period(t_ref: float) -> float:
    if isinstance(t_ref, bool) or not isinstance(t_ref, (int, float, np.floating)) \
            or not math.isfinite(t_ref) or t_ref <= 0:
        raise SearchError(f"reference period {t_ref!r} is not a positive number")
    return float(t_ref)


def _check_window(window) -> tuple[float, float] | None:
    if window is None:
        return None
    try:
        lo, hi = (float(x) for x in window)
    except (TypeError, ValueError):
        raise SearchError(f"window {window!r} is not (lo, hi)") from None
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise SearchError(f"window {lo!r}..{hi!r} V is not an ascending pair of voltages")
    return lo, hi


def search(blocks, t_ref: float, window=None, trims: dict[int, int] | None = None,
           order=SEARCH_STEPS, take_pinned: bool = False, comp: int = 1) -> Search:
    """The search at period t_ref (the module's docstring, The search): window (lo, hi), the held
    window (held_window(blocks)) for the logic's window check, or None for none; trims {band:
    code} for the model's lock point (odtap.model.lock_point at COMP = comp), None for the table's
    (table_lock_vctrl); order, the steps (SEARCH_STEPS, the logic's); take_pinned, without a
    window only: a band pinned short of one period is taken (the tap samples alone show the
    one-period code), otherwise passed over. Every band of the order is read first: a band whose
    table is garbled (band_range) fails the search even where an earlier step would lock."""
    t = _check_period(t_ref)
    w = _check_window(window)
    ranges = {band: band_range(blocks, band) for band in sorted({b for b, _ in order})}
    seen: dict[int, int] = {}
    steps: list[Step] = []
    for band, start in order:
        d_min, d_max = ranges[band]
        code = tap_code(d_min, t)
        if band in seen and seen[band] != start:
            steps.append(Step(band, start, code, False, False, "passed", d_min, d_max))
            continue
        seen.setdefault(band, code)
        if code != start:
            steps.append(Step(band, start, code, True, False, "parked", d_min, d_max))
            continue
        if d_min >= t:
            kind = "over"
        elif d_max < ONE_PERIOD_LO * t:
            kind = "short"
        elif d_max <= t:
            kind = "pinned"
        else:
            kind = "reaches"
        if kind != "reaches":
            steps.append(Step(band, start, code, True, True, kind, d_min, d_max))
            if kind == "pinned" and w is None and take_pinned:
                return Search(t, w, tuple(steps), len(steps) - 1, band, None)
            continue
        if trims is None:
            v = table_lock_vctrl(blocks, band, t)
        else:
            if band not in trims:
                raise SearchError(f"no trim code for band {band}")
            lp = lock_point(blocks, band, t, comp, trims[band], lo=float(blocks.vgrid[0]),
                            hi=float(blocks.vgrid[-1]))
            v = None if lp is None else lp[0]
        inside = None if w is None else (v is not None and w[0] <= v <= w[1])
        steps.append(Step(band, start, code, True, True, kind, d_min, d_max, v, inside))
        if w is None or inside:
            return Search(t, w, tuple(steps), len(steps) - 1, band, v)
    return Search(t, w, tuple(steps), None, None, None)


# ------------------------------------------------------------------------------- the lock margin
@dataclass(frozen=True)
class RefMargin:
    """One reference's margin: the band that the search locks (None: none inside the held
    window), the lock point that the margin is measured from (the chosen one, or for a reference
    locked by no band the nearest rejected one, of band `of_band`), the signed margin (V) and the
    edge it is measured to ("bottom" or "top", at edge_v)."""
    t_ref: float
    band: int | None
    of_band: int
    vctrl: float
    margin_v: float
    edge: str
    edge_v: float


@dataclass(frozen=True)
class Margin:
    """The lock margin (the module's docstring, The lock margin; lock_margin): the least signed
    margin (margin_v, V) at reference t_ref, to edge ("bottom" or "top", at edge_v), of the lock
    point of band of_band, which the search takes there (band; None: no band locks inside the
    held window there); the held window; each reference's row (rows, at the periods given) and
    the rows either side of each band change (switches); the references of rows that each band
    takes (per_band) and those that no band locks inside the held window (unlocked); the least
    margin at the periods given alone (periods_margin_v at periods_t_ref)."""
    margin_v: float
    t_ref: float
    edge: str
    edge_v: float
    of_band: int
    band: int | None
    window: tuple[float, float]
    rows: tuple[RefMargin, ...]
    switches: tuple[RefMargin, ...]
    per_band: dict[int, int]
    unlocked: tuple[float, ...]
    periods_margin_v: float
    periods_t_ref: float

    @property
    def margin_mv(self) -> float:
        return 1e3 * self.margin_v


def _to_edges(v: float, window: tuple[float, float]) -> tuple[float, str, float]:
    """(signed margin, edge, edge's VCTRL) of lock point v: min(v - lo, hi - v), the bottom on a
    tie; negative (minus the distance outside) for a v outside the window."""
    lo, hi = window
    if v - lo <= hi - v:
        return v - lo, "bottom", lo
    return hi - v, "top", hi


def reference_margin(blocks, t_ref: float, trims: dict[int, int], comp: int = 1) -> RefMargin:
    """The signed margin at one reference (the held window of blocks.held_window(), the logic's
    trims); raises SearchError where no figure can be given (the module's docstring)."""
    if getattr(blocks, "vwin", None) is None:
        raise SearchError("the record has no window detector thresholds (vwin): the held window "
                          "and so the lock margin can't be given")
    w = held_window(blocks)
    s = search(blocks, t_ref, window=w, trims=trims, comp=comp)
    if s.band is not None:
        m, edge, ev = _to_edges(s.vctrl, hold_window(blocks))
        return RefMargin(s.t_ref, s.band, s.band, s.vctrl, m, edge, ev)
    cands = [st for st in s.steps if st.started and st.kind == "reaches" and st.vctrl is not None]
    if not cands:
        raise SearchError(f"{1e-6 / s.t_ref:.2f} MHz: the search locks no band inside the held window "
                          f"{w[0]:.4f}..{w[1]:.4f} V and no band that it starts has a lock point on the "
                          f"measured table, so the lock margin has no figure there ({s.reason()})")
    rows = []
    for st in cands:
        m, edge, ev = _to_edges(st.vctrl, w)
        rows.append(RefMargin(s.t_ref, None, st.band, st.vctrl, m, edge, ev))
    return max(rows, key=lambda r: r.margin_v)      # the nearest: the least negative


SWITCH_TOL = 1e-16            # s: a band switch between two periods is bisected to this


def _least(rows) -> RefMargin:
    """The row of least margin; on an exact tie the longer period (the lower reference)."""
    return min(rows, key=lambda r: (r.margin_v, -r.t_ref))


def _key(r: RefMargin) -> tuple:
    return (r.band, r.of_band)


def lock_margin(blocks, periods, trims: dict[int, int], comp: int = 1, refine: bool = True) -> Margin:
    """The lock margin over the reference periods `periods` (s, any order): the least signed
    margin (reference_margin) over the range that they span, with its reference, edge and band.

    Within a run of references over which the search takes one band (or, locking none, measures
    from one band's rejected lock point), the lock point moves monotonically with the period (the
    line's delay falls with VCTRL), so the margin, min(V - lo, hi - V) or minus the distance
    outside, is least at one of the run's ends. So the figure is the least over the rows at
    `periods` and, with refine, over the two rows either side of each change of band between two
    adjacent periods, found by bisection to SWITCH_TOL (a change and a change back between two
    adjacent periods is not seen). periods_margin_v and periods_t_ref give the least at `periods`
    alone; per_band and unlocked count the rows at `periods`. On an exact tie the lower reference.
    Raises SearchError for an empty or garbled list of periods, a record without window
    thresholds, or a reference (of `periods` or met in the bisection) at which no figure can be
    given."""
    try:
        ts = [float(t) for t in periods]
    except (TypeError, ValueError):
        raise SearchError(f"periods {periods!r} are not numbers") from None
    if not ts:
        raise SearchError("no reference periods")
    rows = tuple(reference_margin(blocks, _check_period(t), trims, comp) for t in ts)
    at_periods = _least(rows)
    extra: list[RefMargin] = []
    if refine:
        srt = sorted(rows, key=lambda r: r.t_ref)
        for a, b in zip(srt, srt[1:]):
            if _key(a) == _key(b):
                continue
            while b.t_ref - a.t_ref > SWITCH_TOL:
                mid = reference_margin(blocks, 0.5 * (a.t_ref + b.t_ref), trims, comp)
                if _key(mid) == _key(a):
                    a = mid
                else:
                    b = mid
            extra += [a, b]
    worst = _least(rows + tuple(extra))
    per_band = {b: sum(1 for r in rows if r.band == b) for b in (0, 1, 2, 3)}
    unlocked = tuple(r.t_ref for r in rows if r.band is None)
    return Margin(worst.margin_v, worst.t_ref, worst.edge, worst.edge_v, worst.of_band, worst.band,
                  held_window(blocks), rows, tuple(extra), per_band, unlocked,
                  at_periods.margin_v, at_periods.t_ref)
