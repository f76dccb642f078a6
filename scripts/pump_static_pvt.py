#!/usr/bin/env python3
"""The pump bench's static deck alone, with trim codes 0 and 7 in the code 4 sweep's steps, for
the pump's static window over process, temperature and supply (a design reading, not a sign-off).

    python3 scripts/pump_static_pvt.py      (bench pump_static of scripts/vwin_pvt.toml;
                                              make vwin-pvt-static-sim)

The pump bench (benches/pump_bench.py) sweeps trim code 4 over VCTRL_LO .. VCTRL_HI = 0.50 ..
1.20 V in 70 mV steps, but codes 0 and 7 at 0.50, 0.85 and 1.20 V only: too coarse to place the
ends of a range in which a code's current holds. This bench runs the pump bench's own static deck
(odtap.pump: benches/pump.sp's common and static sections, the line cut to its bias chain, and
the .control section's common and static parts) with two changes to its control text, each
checked to apply exactly once:
  - `let vstep = 0.35` (codes 0 and 7) becomes `let vstep = 0.07`, the code 4 sweep's step;
  - `foreach comp 1 0` becomes `foreach comp 1`: COMP = 1 only, the compensated pump.
So it writes st_c1_k<code>_<up|dn>.txt for codes 0, 4 and 7, 11 points each, in
$SIGNOFF_DIR/static, which scripts/vwin_pvt.py reads and checks against the pump bench's own
tables at the points that both hold (the same deck, each point solved from scratch by gmin
stepping, so they must agree). It prints the points written for each code ("points_code<k> =
N"). A nominal run only: a mismatch sample's header stops it. A failed simulation, a missing
table or a change that does not apply makes it exit non-zero.
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as ms  # noqa: E402
from odtap import pump  # noqa: E402
from odtap.blocks import BenchError, _static_net, env, run_decks  # noqa: E402

CODES = (0, 4, 7)
EDITS = (("let vstep = 0.35", "let vstep = 0.07"), ("foreach comp 1 0", "foreach comp 1"))


def static_control(static: str) -> str:
    """The static part of pump.sp's .control section with EDITS applied, each exactly once."""
    for old, new in EDITS:
        n = static.count(old)
        if n != 1:
            raise BenchError(f"benches/pump.sp's static control holds '{old}' {n} times, once expected")
        static = static.replace(old, new)
    return static


def deck(e: dict) -> str:
    ctl = pump.controls(pump.PUMP_SP.read_text())
    net = _static_net(e, cut=True)
    st = static_control(ctl["static"])
    pump.check_alters(st, net, "static")
    return pump._deck(e, "odtap pump static sweeps, codes 0 4 7 in 70 mV steps, COMP = 1 "
                         "(scripts/pump_static_pvt.py, from benches/pump.sp)",
                      net + "\n.control\n" + ctl["common"] + "\n" + st)


def main() -> int:
    e = env()
    sample, _ = pump.header_mode(Path(e["SIGNOFF_HEADER"]).read_text())
    if sample:
        raise BenchError("a mismatch sample: this bench reads the nominal pump only")
    files = [f"st_c1_k{k}_{s}.txt" for k in CODES for s in ("up", "dn")]
    folders = run_decks(e, {"static": deck(e)}, {"static": files})
    for k in CODES:
        n = {s: ms.read_wrdata(folders["static"] / f"st_c1_k{k}_{s}.txt") for s in ("up", "dn")}
        sizes = {len(next(iter(w.values()))) for w in n.values()}
        if len(sizes) != 1:
            raise BenchError(f"code {k}: the source and sink sweeps have other lengths")
        print(f"points_code{k} = {sizes.pop()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError) as exc:
        print(f"pump_static_pvt: {exc}", file=sys.stderr)
        sys.exit(1)
