"""The band search's order judged on the measured line: what each order of the first pass takes.

Reads tests/cases/blocks_<corner>.json (the model bench's measured blocks, `make model-cases`)
and prints, for each corner:
  - each band's minimum delay (VRST, v_reset) and longest delay (the table's bottom), its range
    (longest over minimum), and its delays at the pump's window's ends (VCTRL_HI, VCTRL_LO) over
    its minimum; the ratio of adjacent bands' minimum delays; the four bands' parked codes (at
    their minimum delays) over the references;
  - for the references from F_LO to F_HI MHz in 1 MHz steps, for each order below and each of
    its two walks, the band it takes at each reference (as runs of references), the range of the
    VCTRL at which the bands taken lock (odtap.model.lock_point, with the band's trim from the
    RTL) and of the model's loop bandwidth there (odtap.model.loop_gain, bandwidth; COMP = 1) over
    the locks inside the window (the held window in the walk with the window check, the pump's
    window VCTRL_LO to VCTRL_HI with the tap samples alone), and the count of references at fault:
    no band taken (FAIL), a band taken pinned at its longest delay inside the one-period window
    (0.8 T to T, taken as lock by the four samples alone), or a lock outside the pump's window
    (the samples alone); a reference at which a band was started from a minimum delay over one
    period before the band taken is marked ("a start over T before"), not counted as a fault;
    with the window check, the count of bands started and rejected by it;

  - for the chosen order, the logic's walk of its steps at each reference (walk()): the bands
    parked before the step that locks (each band parked at most twice: at its first start check,
    and again at the step of its own code) and the bands started that did not lock, with the
    cycles of the logic's clock that these cost before the locking band's own start check
    (rtl/odtap_ctrl.sv's header, Timing: a parking rejected 25, a band started and failed 153);
  - the detector's reset time t_rst, and the references at which a band parked at 1100 would be
    started from a minimum delay between T and T + t_rst (the first comparison slips a period:
    the line stays at its minimum delay with the one-period code, taken as lock), for any order;
  - the window detector's thresholds from the case (LO and HI, falling and rising VCTRL) and the
    held window that they give.

Each order is walked twice: with the logic's window check (the held window of the window
detector's measured thresholds, odtap.model.Blocks.held_window: a band started whose lock point
lies outside it, or that ends pinned at its longest delay, is rejected and the walk goes on; the
chosen order's walk is this one), and with the tap samples alone (the logic before the window
check), for comparison.

This is a static walk on the tables, not a run of the logic (the logic bench runs the RTL); the
walk is odtap/search.py's (odtap.search.search), the one description of the search outside the
RTL, which the logic bench's scenarios and the model bench's lock margin use too.

What it gives (`python3 scripts/search_order.py` and `python3 scripts/search_order.py 140 240` at
the commit that brought this text, on tests/cases/blocks_<corner>.json from `make model-cases` at
3e78275 (the line with its floor current, the larger loop capacitor, the window detector with a
30 mV HI hysteresis): the blocks' schematics with the drawn line extracted, the model; the held
windows 0.5617 to 1.1212 V at tt, 0.5637 to 1.1253 V at ss_hot, 0.5636 to 1.1246 V at ff_cold,
0.5577 to 1.1148 V at ss_cold, 0.5930 to 1.1833 V at ff_hot), the chosen order with the window
check from 150 to 200 MHz:
  tt       150-186 MHz band 11, 187-200 band 10 (VCTRL at lock 0.85 to 1.05 V, bandwidth 2.85 to
           3.71 MHz); 0 or 1 band parked before the one that locks (0 to 25 cycles of the logic's
           clock)
  ss_hot   150-156 MHz band 10, 157-200 band 01 (0.78 to 1.06 V, 2.37 to 2.92 MHz); 1 to 4 parked
           (25 to 100 cycles)
  ff_cold  150-200 MHz band 11 (0.69 to 0.87 V, 2.38 to 4.32 MHz); 4 or 0 parked (0 to 100)
  ss_cold  150-189 MHz band 01, 190-200 band 00 (0.85 to 1.11 V, 2.53 to 3.38 MHz); 2 to 6 parked
           (50 to 406 cycles): from 190 MHz band 01, started from 1100, reaches one period over
           the held window's top (1.12 to 1.21 V) and is rejected, band 10 is started from a
           minimum delay over one period and fails, and band 00 locks from 1000
  ff_hot   150-200 MHz band 11 (0.66 to 0.85 V, 3.15 to 4.47 MHz); 4 or 0 parked (0 to 100)
every lock inside the held window and no band pinned; the window check rejects a band at ss_cold
alone (one at each reference from 190 to 200 MHz, 11 in all). The tap samples alone take the same
bands at tt, ss_hot, ff_cold and ff_hot; at ss_cold they take band 01 from 150 to 200 MHz, over the
held window from 190 MHz and over the pump's window (1.2 V) at 199 and 200 MHz. From 140 to
240 MHz: tt 140-186 band 11, 187-207 band 10, 208-240 band 01; ss_hot 140-156 band 10, 157-206
band 01, 207-240 band 00 (at 207-209 after band 01 is rejected over the window and band 10 is
started over one period); ff_cold 140-240 band 11; ss_cold 140-147 band 10, 148-189 band 01,
190-235 band 00 and no lock from 236 MHz (band 00, started from 1100, reaches one period only over
the held window, at 1.12 to 1.16 V, and band 01 starts over one period: the tap samples alone took
band 00 there); ff_hot 140-235 band 11, 236-240 band 10. Of the other orders from 150 to 200 MHz,
slowest-1000-all takes the same bands with the window as with the samples alone at every corner;
fastest-first differs only at ss_hot (at 150 MHz the window rejects band 00's lock point under its
bottom, 0.560 V, and band 01 locks; then band 00 from 151 MHz, bandwidth down to 1.55 MHz; the
samples alone took band 00 at 150 MHz, at 1.51 MHz), and 1100-first at tt, ss_hot and ss_cold (4,
10 and 26 starts rejected by the window; the samples alone took locks up to 1.15, 1.19 and 1.23 V,
at six references at ss_cold over the pump's window).
A band is started at the step of its parked code; a band started locks when its range reaches T
from under it (minimum delay under T, longest over T) and, with the window check, its lock point
lies inside the held window; it is rejected when its longest delay lies under 0.8 T (the code never
turns 1100) or when its minimum delay lies over T (the model's start grows it towards 2 T), and
when its longest delay lies between 0.8 T and T it is pinned: taken as locked by the tap samples
alone, rejected by the window check. Usage: python3 scripts/search_order.py [F_LO F_HI]
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap.model import VCTRL_HI, VCTRL_LO, Blocks, band_trims, bandwidth, loop_gain, tap_code  # noqa: E402
from odtap.search import SEARCH_STEPS, band_range, search  # noqa: E402  (the search, one description)

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
L, O, S = 0b1000, 0b1100, 0b0000
SECOND = ((3, S), (2, S), (1, S), (0, S))
ORDERS = {
    # the first pass that rtl/odtap_ctrl.sv's header argues: bands 11, 10, 01 at 1000 slowest
    # first, then 1100 fastest first, then band 00 at 1000
    "chosen": SEARCH_STEPS,
    # the first pass fastest first, at 1000 or 1100
    "fastest-first": tuple((b, c) for b in (0, 1, 2, 3) for c in (L, O)) + SECOND,
    # the first pass slowest first at 1000 (band 00 too), then 1100 fastest first
    "slowest-1000-all": ((3, L), (2, L), (1, L), (0, L), (0, O), (1, O), (2, O), (3, O)) + SECOND,
    # the first pass 1100 fastest first, then 1000 slowest first
    "1100-first": ((0, O), (1, O), (2, O), (3, O), (3, L), (2, L), (1, L), (0, L)) + SECOND,
}


def outcome(b: Blocks, t: float, order, trims, window=None) -> tuple[str, int | None, float | None, int]:
    """('lock', band, vctrl, rejected), ('pinned', band, longest / T, rejected), ('fail', None,
    None, rejected); a band started from a minimum delay over T is noted in the first field
    ('lock+over' etc.). window (lo, hi): the held window (Blocks.held_window): a band started
    whose lock point lies outside it, or that ends pinned at its longest delay short of T (VCTRL
    under the window, LO high), is rejected by the logic's window check and the walk goes on;
    `rejected` counts those bands. window None: the tap samples alone (a pinned band is taken).
    The walk is odtap.search.search's (the lock point with the band's trim)."""
    s = search(b, t, window=window, trims=trims, order=order, take_pinned=window is None)
    over = "+over" if s.over else ""
    if s.band is None:
        return ("fail" + over, None, None, s.rejected)
    if s.lock_step.kind == "pinned":
        return ("pinned" + over, s.band, s.lock_step.d_max / t, s.rejected)
    return ("lock" + over, s.band, s.vctrl, s.rejected)


PARK_CYC = 25            # HOLD + BAND + REL + the step's end stage, in cycles of the logic's clock
START_FAIL_CYC = 153     # PARK_CYC - 1 + SETTLE_CYC + 1: a band started that does not lock


def walk(b: Blocks, t: float, order, window=None, trims=None) -> tuple[int, int, int | None]:
    """The logic's walk of `order` at period t: (parkings before the locking band's own parking,
    bands started that did not lock, the band that locks or None). A band is parked at its first
    start check (which records its code) and again only at the step of its code; a step whose
    band showed another code is passed over without parking. With the held window (window, and
    the trims for the lock point), a band started whose lock point lies outside it fails
    (odtap.search.search: Search.parks, Search.failed)."""
    s = search(b, t, window=window, trims=trims, order=order)
    return s.parks, s.failed, s.band


def runs(items):
    """[(f, label)] -> 'f1-f2 label' spans."""
    out, start, prev, last = [], None, None, None
    for f, lab in items:
        if lab != prev:
            if prev is not None:
                out.append(f"{start}-{last} {prev}")
            start, prev = f, lab
        last = f
    if prev is not None:
        out.append(f"{start}-{last} {prev}")
    return out


def main(argv) -> int:
    f_lo, f_hi = (int(argv[0]), int(argv[1])) if len(argv) == 2 else (150, 200)
    trims = band_trims()
    for c in CORNERS:
        b = Blocks.from_json(ROOT / "tests" / "cases" / f"blocks_{c}.json")
        print(f"== {c} (blocks from {b.meta.get('commit', '?')})")
        mins = []
        for band in range(4):
            d_min, d_max = band_range(b, band)
            mins.append(d_min)
            print(f"  band {band:02b}: minimum {1e9 * d_min:.3f} ns, longest {1e9 * d_max:.3f} ns "
                  f"(range {d_max / d_min:.2f}); at {VCTRL_HI} V {b.line_delay(band, VCTRL_HI) / d_min:.3f}, "
                  f"at {VCTRL_LO} V {b.line_delay(band, VCTRL_LO) / d_min:.3f} x the minimum")
        print("  adjacent minimum delays: " + ", ".join(f"{mins[k + 1] / mins[k]:.3f}" for k in range(3))
              + f"; slowest over fastest {mins[3] / mins[0]:.3f}")
        parked = [(f, " ".join(f"{tap_code(band_range(b, k)[0], 1e-6 / f):04b}" for k in range(4)))
                  for f in range(f_lo, f_hi + 1)]
        print("  parked codes of bands 00 01 10 11: " + "; ".join(runs(parked)))
        print(f"  detector reset time t_rst {1e12 * b.t_rst:.0f} ps ({100 * b.t_rst * f_hi * 1e6:.1f} % of "
              f"the period at {f_hi} MHz, {100 * b.t_rst * f_lo * 1e6:.1f} % at {f_lo} MHz)")
        slips = [f for f in range(f_lo, f_hi + 1) for band in range(4)
                 if tap_code(band_range(b, band)[0], 1e-6 / f) == O
                 and 1e-6 / f < band_range(b, band)[0] < 1e-6 / f + b.t_rst]
        print("  a band parked at 1100 with its minimum delay between T and T + t_rst at: "
              + (", ".join(f"{f}" for f in sorted(set(slips))) + " MHz" if slips else "no reference"))
        win = b.held_window()
        print(f"  window detector thresholds (the model bench's own deck of odtap_vwin): LO "
              f"{b.vwin['lo_fall']:.4f} / {b.vwin['lo_rise']:.4f} V, HI {b.vwin['hi_fall']:.4f} / "
              f"{b.vwin['hi_rise']:.4f} V (falling / rising VCTRL); held window {win[0]:.4f} to "
              f"{win[1]:.4f} V")
        walks = [(f, walk(b, 1e-6 / f, SEARCH_STEPS, win, trims)) for f in range(f_lo, f_hi + 1)]
        wl = [(f, f"{p} parked, {n} started and failed" if band is not None else "FAIL")
              for f, (p, n, band) in walks]
        cyc = [p * PARK_CYC + n * (START_FAIL_CYC - PARK_CYC) for f, (p, n, band) in walks if band is not None]
        print("  the chosen order's walk before the locking band (with the window): " + "; ".join(runs(wl))
              + (f"; {min(cyc)} to {max(cyc)} cycles of the logic's clock" if cyc else ""))
        for name, order in ORDERS.items():
            for label, w in (("window", win), ("samples alone", None)):
                items, vs, bws, faults, rej = [], [], [], [], 0
                for f in range(f_lo, f_hi + 1):
                    kind, band, x, r = outcome(b, 1e-6 / f, order, trims, w)
                    rej += r
                    if kind.startswith("lock"):
                        vs.append(x)
                        inside = (w[0] <= x <= w[1]) if w else (VCTRL_LO <= x <= VCTRL_HI)
                        if inside:
                            bws.append(bandwidth(loop_gain(b, band, x, 1, trims[band]), 1e-6 / f))
                        lab = f"band {band:02b}" + ("" if inside else " outside the window")
                        if not inside:
                            faults.append(f)
                    elif kind.startswith("pinned"):
                        lab = f"band {band:02b} PINNED"
                        faults.append(f)
                    else:
                        lab = "FAIL"
                        faults.append(f)
                    if "+over" in kind:
                        lab += " (a start over T before)"
                    items.append((f, lab))
                vr = f"VCTRL {min(vs):.2f} to {max(vs):.2f} V" if vs else "no lock"
                if bws:
                    vr += f", bandwidth {min(bws) / 1e6:.2f} to {max(bws) / 1e6:.2f} MHz inside the window"
                extra = f"; {rej} bands started and rejected by the window" if w else ""
                print(f"  {name:17s} {label:13s} {f_lo}-{f_hi} MHz: {'; '.join(runs(items))}; {vr}; "
                      f"{len(faults)} of {f_hi - f_lo + 1} references at fault{extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
