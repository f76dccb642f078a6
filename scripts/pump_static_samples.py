#!/usr/bin/env python3
"""The pump bench's static deck alone over many mismatch seeds, with the line whole and cut.

    python3 scripts/pump_static_samples.py SAMPLE_FOLDER OUT FIRST LAST

SAMPLE_FOLDER is a folder of one pump bench sample (`signoff sim signoff/odtap.toml pump --corner
tt --samples N`): its header.spice and cells.spice are used, the header's `.option seed` set to
each seed FIRST..LAST in turn. For each seed two decks run (odtap.blocks.run_decks, two at a time,
in OUT/s<seed>_whole and OUT/s<seed>_cut): benches/pump.sp's static instance with the .control
section's static part (odtap.pump), with its whole extracted line and with the line cut to its
bias chain. The whole line's deck holds the one deck's static instance first in the same order,
so it draws the one deck's values for those devices; the cut deck is the command bench's. It
prints, for each seed and deck, the code 4 currents at VCTRL_LOCK and
mismatch_comp_pct and mismatch_fallback_pct (as benches/pump_post.py defines them), then the mean
and standard deviation of each over the seeds. A design-method check, not a sign-off bench.
"""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import pump  # noqa: E402
from odtap.blocks import _static_net, run_decks  # noqa: E402


def main() -> int:
    src, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    first, last = int(sys.argv[3]), int(sys.argv[4])
    head = (src / "header.spice").read_text()
    if len(re.findall(r"^\.option seed=\d+\s*$", head, re.M)) != 1 or not pump.header_mode(head)[0]:
        raise SystemExit(f"{src}/header.spice is not one mismatch sample's header")
    spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
    pp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pp)
    ctl = pump.controls(pump.PUMP_SP.read_text())
    out.mkdir(parents=True, exist_ok=True)
    decks, outs = {}, {}
    for s in range(first, last + 1):
        h = out / f"header_s{s}.spice"
        h.write_text(re.sub(r"^\.option seed=\d+\s*$", f".option seed={s}", head, flags=re.M))
        e = dict(SIGNOFF_HEADER=str(h), SIGNOFF_NETLIST=str(src / "cells.spice"), vdd=1.8)
        for kind, cut in (("whole", False), ("cut", True)):
            decks[f"s{s}_{kind}"] = (f"odtap pump static deck, seed {s}, line {kind}\n.include {h}\n"
                                     f".include {src / 'cells.spice'}\n{_static_net(e, cut)}\n"
                                     f".control\n{ctl['common']}\n{ctl['static']}\n.endc\n.end\n")
            outs[f"s{s}_{kind}"] = [f"st_c{c}_k4_{d}.txt" for c in (1, 0) for d in ("up", "dn")]
    folders = run_decks(dict(dir=out, jobs=2), decks, outs)
    res = {"whole": [], "cut": []}
    for s in range(first, last + 1):
        for kind in res:
            f = folders[f"s{s}_{kind}"]
            iu, idn = pp.lock_current(f, 1, "up"), pp.lock_current(f, 1, "dn")
            iu0, idn0 = pp.lock_current(f, 0, "up"), pp.lock_current(f, 0, "dn")
            row = (iu * 1e6, idn * 1e6, idn0 * 1e6, 100 * (idn - iu) / iu, 100 * (idn0 - iu0) / iu0)
            res[kind].append(row)
            print(f"seed {s} {kind}: iup_ua = {row[0]:.6g} idn_ua = {row[1]:.6g} "
                  f"idn_fallback_ua = {row[2]:.6g} mismatch_comp_pct = {row[3]:.6g} "
                  f"mismatch_fallback_pct = {row[4]:.6g}")
    names = ("iup_ua", "idn_ua", "idn_fallback_ua", "mismatch_comp_pct", "mismatch_fallback_pct")
    for kind, rows in res.items():
        a = np.array(rows)
        print(f"{kind} ({a.shape[0]} seeds): " + ", ".join(
            f"{n} mean {a[:, i].mean():.4g} sd {a[:, i].std(ddof=1):.4g}" for i, n in enumerate(names)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
