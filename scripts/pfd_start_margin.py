"""The detector's enable retiming against the logic's band starts: the margins of the blank.

odtap_pfd takes EN on P0's rising edge and counts no P8 edge for a blanking time after it
(circuits/odtap_pfd.spice, Enable). A band that the search starts is parked at its minimum delay
d_min (VRST), so P8's edges lag P0's by d_min mod T: the first P8 edge after the P0 edge that took
EN comes that lag after it. The start is right when
  - d_min < T (the band starts under one period): the lag is d_min, and P8's edge must come after
    the master is armed again (the pfd bench's en_arm_ps) to be counted first (DN first, the
    delay grows to one period). Margin: lag - en_arm.
  - d_min >= T (a band parked just over one period, "over" in odtap.search): the lag is d_min - T,
    and P8's edge must come before enb falls (the pfd bench's en_delay_ps) so that it is not
    counted: the next P0 edge is counted first (UP first), the line stays at its minimum delay
    with HI high, and the band fails (rtl/odtap_ctrl.sv's header, Search order). Counted instead,
    it would pull the line towards 2 T. Margin: en_delay - lag.

For each corner (tests/cases/blocks_<corner>.json, the model bench's measured blocks, as
scripts/search_order.py reads them) and each reference from F_LO to F_HI MHz in 1 MHz steps, the
search as the logic walks it (odtap.search.search with the held window and the logic's trims) gives
the bands started; for each (band, start code) this prints d_min's range, the lag's range over the
references at which it is started, and the least margin with its reference.

    python3 scripts/pfd_start_margin.py CORNER:EN_DELAY_PS:EN_ARM_PS ... [--f F_LO F_HI]

EN_DELAY_PS and EN_ARM_PS are the pfd bench's figures at that corner (`signoff sim
signoff/odtap.toml pfd --corner C`). A corner with no case file, a garbled argument or a search
that fails raises; every margin under zero is printed as FAIL and the script exits 1.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odtap.model import Blocks, band_trims  # noqa: E402
from odtap.search import search  # noqa: E402


class MarginError(RuntimeError):
    pass


def parse_blank(arg: str) -> tuple[str, float, float]:
    parts = arg.split(":")
    if len(parts) != 3:
        raise MarginError(f"{arg!r}: CORNER:EN_DELAY_PS:EN_ARM_PS expected")
    try:
        delay, arm = float(parts[1]) * 1e-12, float(parts[2]) * 1e-12
    except ValueError:
        raise MarginError(f"{arg!r}: the delays are not numbers") from None
    if not (math.isfinite(delay) and math.isfinite(arm) and 0 < delay <= arm):
        raise MarginError(f"{arg!r}: 0 < en_delay <= en_arm expected")
    return parts[0], delay, arm


def start_margin(d_min: float, t_ref: float, en_delay: float, en_arm: float) -> tuple[float, str, float]:
    """(lag of P8 behind the retiming P0 edge, the side: 'counted' or 'blanked', margin) in s."""
    if d_min <= 0 or t_ref <= 0:
        raise MarginError("a positive delay and period are needed")
    if d_min < t_ref:
        return d_min, "counted", d_min - en_arm
    lag = math.fmod(d_min, t_ref)
    return lag, "blanked", en_delay - lag


def corner_margins(blocks, en_delay: float, en_arm: float, f_lo: int, f_hi: int, trims) -> dict:
    """{(band, start code, side): [min d_min, max d_min, min lag, max lag, least margin, its MHz]}"""
    win = blocks.held_window()
    rows: dict = {}
    for f in range(f_lo, f_hi + 1):
        t = 1e-6 / f
        s = search(blocks, t, window=win, trims=trims)
        for st in s.started:
            lag, side, m = start_margin(st.d_min, t, en_delay, en_arm)
            key = (st.band, st.start, side)
            r = rows.setdefault(key, [st.d_min, st.d_min, lag, lag, m, f])
            r[0], r[1] = min(r[0], st.d_min), max(r[1], st.d_min)
            r[2], r[3] = min(r[2], lag), max(r[3], lag)
            if m < r[4]:
                r[4], r[5] = m, f
    return rows


def main(argv: list[str]) -> int:
    f_lo, f_hi = 150, 200
    if "--f" in argv:
        i = argv.index("--f")
        f_lo, f_hi = int(argv[i + 1]), int(argv[i + 2])
        argv = argv[:i] + argv[i + 3:]
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    bad = 0
    trims = band_trims()
    for arg in argv:
        corner, en_delay, en_arm = parse_blank(arg)
        path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
        if not path.is_file():
            raise MarginError(f"no {path}")
        b = Blocks.from_json(path)
        print(f"== {corner} (blocks from {b.meta.get('commit', '?')}): en_delay {1e9 * en_delay:.3f} ns, "
              f"en_arm {1e9 * en_arm:.3f} ns")
        rows = corner_margins(b, en_delay, en_arm, f_lo, f_hi, trims)
        for (band, start, side), (d0, d1, l0, l1, m, f) in sorted(rows.items()):
            flag = "" if m > 0 else "  FAIL"
            bad += m <= 0
            print(f"  band {band:02b} from {start:04b}: d_min {1e9 * d0:.3f}..{1e9 * d1:.3f} ns, P8 "
                  f"{1e9 * l0:.3f}..{1e9 * l1:.3f} ns after the retiming P0 edge ({side}); least "
                  f"margin {1e9 * m:.3f} ns at {f} MHz{flag}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MarginError as exc:
        print(f"pfd_start_margin: ERROR: {exc}", file=sys.stderr)
        sys.exit(1)
