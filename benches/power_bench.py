#!/usr/bin/env python3
"""The power bench: each block's supply power in the locked loop (odtap/power.py).

    python3 benches/power_bench.py          (signoff bench "power", one corner a run)

One deck, made by odtap/power.py from benches/loop.sp's text and odtap_core's subcircuit with each
block on a supply source of its own (the loop bench's harness, drive and loads; the drawn line's
extracted netlist and the other blocks' schematics through $SIGNOFF_HEADER and $SIGNOFF_NETLIST),
a closed loop in the corner's preset band and trim started at the loop's lock point (odtap/presets.py,
by the corner's conditions), run for power.NCYC reference cycles; it prints:

  power_<block>_mw    each block's mean supply power over the last power.NAVG cycles: bias,
                      line, pfd, pump, comb, obuf, vwin, tapsamp, and taploads (the tap-load
                      inverters and dummies of odtap_core, on the core's own source)
  power_total_mw      their sum: the loop bench's power_mw, from the same circuit
  lock_dev_ps         the largest |D - T| of the averaged cycles' launches (D = t(P8) - t(P0) of
                      one edge): how near one period the run stayed
  vctrl_drift_mv      VCTRL's change over the averaged cycles

No row reads these: `make power-blocks` runs the bench at every corner and scripts/power_table.py
records the figures in docs/power_blocks.md for the datasheet. A failed simulation, a missing or
garbled waveform, or a run that is not locked (lock_dev_ps over LOCK_DEV_MAX) exits non-zero.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import loopdeck as ld  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap import presets as ps  # noqa: E402
from odtap import power as pw  # noqa: E402
from odtap.blocks import BenchError, core_subckt, deck, env, git_commit, run_decks  # noqa: E402

LOCK_DEV_MAX = 20e-12     # s: a launch further than this from one period is not a locked loop


def main() -> int:
    e = env()
    commit = git_commit()
    # the loop's band, trim and lock point at the corner, by its conditions (odtap/presets.py)
    try:
        pre = ps.from_env()
        loop = ld.set_params(ld.LOOP_SP.read_text(), dict(band=pre.band, trimcode=pre.trim))
    except (ps.PresetError, ld.LoopDeckError) as exc:
        raise BenchError(str(exc)) from None
    if pre.provisional:
        print(f"power_bench: the preset at {pre.conditions()} is provisional: {pre.chosen}", file=sys.stderr)
    body = pw.power_deck(loop, pw.split_core(core_subckt()), pre.vlock)
    title = "odtap power bench: the loop bench's deck with each block on its own supply (odtap/power.py)"
    folders = run_decks(e, {"power": deck(e, title, body)}, {"power": ["power.txt", "power.param"]})
    f = folders["power"]
    par = ms.read_keyvals(f / "power.param", ("tref", "cycles"))
    tref, cycles = par["tref"], int(round(par["cycles"]))
    w = ms.read_wrdata(f / "power.txt")
    watts = pw.block_powers(w, tref, cycles, e["vdd"])
    t = ms.column(w, "time")
    half = e["vdd"] / 2
    p0 = ms.crossings(t, ms.column(w, "v(p0)"), half, "rise", hysteresis=0.1 * e["vdd"])
    p8 = ms.crossings(t, ms.column(w, "v(p8)"), half, "rise", hysteresis=0.1 * e["vdd"])
    delays = ms.track_edges(p0, p8, tref)
    t0 = (cycles - pw.NAVG) * tref
    judged = delays[p0[:len(delays)] >= t0 - tref]
    if len(judged) < pw.NAVG - 2:
        raise BenchError(f"{len(judged)} tracked launches in the averaged cycles, "
                         f"fewer than {pw.NAVG - 2}")
    dev = float(np.max(np.abs(judged - tref)))
    vc = ms.column(w, "v(vctrl)")
    drift = float(np.interp(t[-1], t, vc) - np.interp(t0, t, vc))
    out = {f"power_{n}_mw": v * 1e3 for n, v in watts.items()}
    out["power_total_mw"] = sum(watts.values()) * 1e3
    out["lock_dev_ps"] = dev * 1e12
    out["vctrl_drift_mv"] = drift * 1e3
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if dev > LOCK_DEV_MAX:
        raise BenchError(f"lock_dev_ps = {dev * 1e12:.3g}: the loop left one period "
                         f"(more than {LOCK_DEV_MAX * 1e12:.0f} ps): the powers are not the locked loop's")
    # the record that scripts/power_table.py reads: written only for a run that passed
    (e["dir"] / "power.json").write_text(json.dumps(
        dict(corner=e["SIGNOFF_CORNER"], commit=commit, figures=out), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError, pw.PowerError) as exc:
        print(f"power_bench: {exc}", file=sys.stderr)
        sys.exit(1)
