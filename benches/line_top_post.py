#!/usr/bin/env python3
"""Figures of the line at the top of the VCTRL window (benches/line_top.sp), from the runs that
the deck writes.

The deck runs odtap_vcdl once per band (B1:B0 = 00, 01, 10, 11) and VCTRL level, VCTRL held at
VCTRL_HI (the window's top; six reference edges) and at VCTRL_HI - 50 mV (three edges), and
writes REF, P0..P8, VCTRL and the line's supply into $SIGNOFF_DIR/line_top_b<band>_<hi|lo>.txt.
This script:

1. checks that each run held VCTRL where its name says (VCTRL_HI, or 50 mV lower);
2. finds every rising crossing of VDD/2 on P0..P8 (odtap.measure.crossings) and follows each
   rising edge of P0 tap by tap to P8 (odtap.blocks.follow, the line bench's edge following);
   each edge that the run launches must cross the whole line; D = t(P8) - t(P0) of each;
3. at VCTRL_HI takes the first edge after the first whose next edge's delay lies within
   SETTLE_TOL (0.1 ps) of its own (the line has settled), and fails if there is none; at the
   lower level takes the third edge;
4. fails unless every band's D at the lower level is longer than at VCTRL_HI (the delay falls
   with VCTRL at the top of the window, so D at VCTRL_HI is the band's least in the window; the
   deck's header gives the line bench's tables that show the fall over the whole window);
5. prints f_high_mhz = 4 / (least D of the four bands at VCTRL_HI) and, for the reader, each band's
   d_b<b>_top_ns, d_b<b>_below_ns, edge_b<b> and settle_b<b>_ps.

A missing file, a lost edge, an edge that does not reach P8, no settled edge, or a delay that does
not fall with VCTRL stops the script with a non-zero exit. Every figure is defined in the deck's
header.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap.blocks import follow  # noqa: E402
from odtap.measure import MeasureError, column, crossings, read_wrdata  # noqa: E402
from odtap.model import VCTRL_HI  # noqa: E402

BANDS = (0, 1, 2, 3)
V_BELOW = 0.05           # V, the second level lies this far under VCTRL_HI
LEVELS = {"hi": VCTRL_HI, "lo": VCTRL_HI - V_BELOW}
EDGES = {"hi": 6, "lo": 3}   # rising reference edges a run launches (REF rises at 3, 8, 13, ... ns)
LO_EDGE = 2              # the lower level's edge (from 0): the third
SETTLE_TOL = 0.1e-12     # s, a settled edge's next edge's delay lies this close to its own
V_TOL = 1e-4             # V, VCTRL as written against the level the run's name gives
TAPS = [f"p{k}" for k in range(9)]


def edge_delays(t: np.ndarray, taps: list[np.ndarray], vdd: float, edges: int) -> np.ndarray:
    """P0 -> P8 delay of each of the first `edges` rising edges of P0, in launch order; each must
    cross the whole line."""
    lvl, hys = vdd / 2, 0.05 * vdd
    rise = [crossings(t, v, lvl, "rise", hys) for v in taps]
    paths = follow(rise, skip_first=0)[:edges]
    full = [p for p in paths if p.size == len(taps)]
    if len(full) < edges:
        raise MeasureError(f"{len(full)} of the first {edges} edges crossed the whole line")
    return np.array([p[-1] - p[0] for p in full])


def settled_delay(d: np.ndarray) -> tuple[float, int, float]:
    """(delay, index from 0, |next edge's delay - it|) of the first edge after the first whose
    next edge's delay lies within SETTLE_TOL of its own; none such raises."""
    if d.size < 3:
        raise MeasureError(f"{d.size} edge delays; the settling check needs at least 3")
    for k in range(1, d.size - 1):
        dev = abs(float(d[k + 1] - d[k]))
        if dev <= SETTLE_TOL:
            return float(d[k]), k, dev
    steps = ", ".join(f"{x * 1e12:+.3f}" for x in np.diff(d))
    raise MeasureError(f"no edge is settled: the delay moves by {steps} ps from edge to edge "
                       f"(a settled edge's next lies within {SETTLE_TOL * 1e12:.1f} ps)")


def run_delays(path: Path, v_expected: float, edges: int) -> np.ndarray:
    """Every edge's delay in one run's file, after checking the VCTRL it held."""
    w = read_wrdata(path)
    t = column(w, "time")
    vc = column(w, "v(vc)")
    if np.max(np.abs(vc - v_expected)) > V_TOL:
        raise MeasureError(f"{path.name}: VCTRL spans {vc.min():.4f}..{vc.max():.4f} V, "
                           f"not {v_expected:.3f} V")
    vdd = float(np.mean(column(w, "v(vddl)")))
    return edge_delays(t, [column(w, f"v({n})") for n in TAPS], vdd, edges)


def top_figures(delays: dict[int, dict[str, np.ndarray]]) -> dict[str, float]:
    """The figures from {band: {"hi": edge delays at VCTRL_HI, "lo": at the lower level}}; no
    settled edge at VCTRL_HI, or a band whose delay does not fall from the lower level to
    VCTRL_HI, raises."""
    if sorted(delays) != list(BANDS):
        raise MeasureError(f"bands {sorted(delays)}, not {list(BANDS)}")
    out = {}
    tops = []
    for b in BANDS:
        try:
            d_hi, k, dev = settled_delay(np.asarray(delays[b]["hi"]))
        except MeasureError as exc:
            raise MeasureError(f"band {b} at VCTRL_HI: {exc}") from None
        lo = np.asarray(delays[b]["lo"])
        if lo.size <= LO_EDGE:
            raise MeasureError(f"band {b}: {lo.size} edges at {LEVELS['lo']:.2f} V")
        d_lo = float(lo[LO_EDGE])
        if not (d_hi > 0 and d_lo > d_hi):
            raise MeasureError(f"band {b}: D = {d_lo * 1e9:.4f} ns at {LEVELS['lo']:.2f} V is not "
                               f"longer than {d_hi * 1e9:.4f} ns at VCTRL_HI = {VCTRL_HI:.2f} V")
        tops.append(d_hi)
        out[f"d_b{b}_top_ns"] = d_hi * 1e9
        out[f"d_b{b}_below_ns"] = d_lo * 1e9
        out[f"edge_b{b}"] = k + 1
        out[f"settle_b{b}_ps"] = dev * 1e12
    out["f_high_mhz"] = 4 / min(tops) / 1e6
    return out


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    delays: dict[int, dict[str, np.ndarray]] = {}
    for b in BANDS:
        delays[b] = {}
        for name, v in LEVELS.items():
            try:
                delays[b][name] = run_delays(run / f"line_top_b{b}_{name}.txt", v, EDGES[name])
            except MeasureError as exc:
                print(f"line_top_post: band {b}, {name}: {exc}", file=sys.stderr)
                return 1
            print(f"line_top_post: band {b}, {name}: edge delays "
                  + " ".join(f"{x * 1e9:.5f}" for x in delays[b][name]) + " ns", file=sys.stderr)
    try:
        fig = top_figures(delays)
    except MeasureError as exc:
        print(f"line_top_post: {exc}", file=sys.stderr)
        return 1
    print(f"f_high_mhz = {fig['f_high_mhz']:.2f}")
    for b in BANDS:
        print(f"d_b{b}_top_ns = {fig[f'd_b{b}_top_ns']:.4f}")
        print(f"d_b{b}_below_ns = {fig[f'd_b{b}_below_ns']:.4f}")
        print(f"edge_b{b} = {fig[f'edge_b{b}']}")
        print(f"settle_b{b}_ps = {fig[f'settle_b{b}_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
