#!/usr/bin/env python3
"""The model bench: block measurements at one corner, then the sampled model.

    python3 benches/model_bench.py model       (signoff bench "model")

(The model's agreement with the transistor loop on a reference phase step is judged in the loop
bench's own run: benches/loop_bench.py and odtap/agreement.py, which measure the blocks there with
the same functions of odtap/blocks.py, in their "agreement" plan.)

signoff runs this once per corner from the project's root with SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, options, the kit's standard
cells) and SIGNOFF_NETLIST (the cells' netlists) set. Every deck below includes the header and
the netlist, runs in its own folder under $SIGNOFF_DIR, and at most MODEL_BENCH_JOBS (default 2,
at most 4) ngspice processes run at once, one thread each; a further deck starts only while the
machine runs fewer ngspice processes than it has cores (odtap.blocks.run_decks, as `make -l`
does; the longest decks start first; the results do not depend on the order). Any simulation that fails (non-zero
exit, an error in its log, a missing output) makes the script exit non-zero, as does any figure
that can't be measured.

Block measurements (both modes), at the corner, by odtap/blocks.py (measure_blocks; this script
only calls it; each deck's wall and CPU seconds go to the log and to model.json):
  line   one deck per band (B1:B0 = 0..3): the method of benches/line.sp (its netlist, read from
         that file: the line loaded as in the loop, REF through a kit buffer), with VCTRL held at
         VDD (VRST's level) for 13 ns (the edge launched at 8 ns crosses the whole line at VDD),
         ramped down at 30 mV/ns to line.sp's 1.30 V start and on at line.sp's 15 mV/ns to
         0.22 V, so one ramp covers VRST's VDD down to below the window; a DC sweep of VCTRL from
         0.30 V to VDD - 0.10 V in 10 mV steps (the part that is used) maps the bias nodes back
         to the VCTRL that the cells see. The hop curves and edges come from odtap/blocks.py's
         functions (follow, effective_vctrl, hop_curves; the line bench uses the same);
         D(V) = the sum of cells 1..8, P0 -> P8, rising edges. The table is the VCTRL range
         that every band's every hop was sampled over. Maximum time step 12.5 ps (line.sp:
         6.25 ps, whose D(V) of band 01 at tt lies within 0.16 %, 6 ps, of this one over the
         window); band 0's deck makes the DC map for all. The decks keep only the vectors they
         write (.save) and take option noopiter (every DC point of the line needs gmin stepping).
  pump   benches/pump.sp's static instance (its netlist up to its "dynamic copy" section, read
         from that file: the pump with its reference as the pump bench has it), DC sweeps of
         VCTRL from 0.3 V to VDD in equal steps of at most 0.1 V (monotone cubic between them),
         source current with UP on and sink current with DN on (options noopiter and klu: every
         point of this pump needs gmin stepping); below 0.3 V the tables hold the 0.3 V value.
         The trim codes are those of the logic's reset table (odtap.model.band_trims(), each
         once): the rows and the logic read no other. Deck pump_c1 sweeps them with COMP = 1;
         deck pump_c0 (COMP = 0, the same codes) is spe_fallback_ps's (the loop bench's step,
         odtap.blocks.pump_plan's "agreement" plan, measures no COMP = 0 table).
         MODEL_BENCH_ALL_CODES=1 measures all eight codes at both COMPs (a design run; make model-cases, whose records the logic bench
         drives at any trim and COMP). odtap.model.Blocks holds the measured pairs only and
         raises on any other. The static decks take the pump's reference (IREF) from the
         drawn line's bias chain alone (odtap.blocks.vcdl_dc_cut: $SIGNOFF_NETLIST's
         odtap_vcdl without every element that touches a cell's net; with REF low the cells
         carry no DC current, so in DC the cut is the line), which halves their time; two
         one-point decks (cutchk_full, cutchk_cut: code 4, COMP = 1, UP on, 0.85 V) solve the
         whole extracted line and the cut, and the bench fails unless the two source currents
         agree within 1e-6 (relative; printed as cut_check_rel).
         (The static sweeps leave the unpowered PFD-driven copy out: with it every DC point
         needed gmin stepping, five times slower.)
  t_rst  a third deck of the pump bench's PFD-driven copy alone: coincident REF and FB edges at
         200 MHz, COMP = 1, run for 12.5 ns; the mean UP and DN width of cycles 1 and 2
         (odtap.measure.pulse_widths) is the detector's reset time t_rst. It is measured once
         and used for COMP = 0 and for every reference period, since it depends on neither:
         at tt (this deck at 9ff5367 run by hand in ngspice with the header and netlist of
         `signoff sim signoff/odtap.toml model --corner tt` at 5b977d0, schematic blocks and
         the extracted line) the widths of a 50 ns run were
         213.792/213.795 ps (UP/DN) in cycles 2-4 with COMP = 1 and the same to 0.001 ps in
         cycles 6-9 with COMP = 0 (COMP falls at 28 ns), and a 150 MHz run gave 213.798/213.801 ps
         in cycles 2-3 (0.006 ps, 0.003 %, apart). Cycles 1-2 against the pump bench's cycles
         2-4 (the model bench's 25 ns runs at 5b977d0): 213.782 against 213.793 ps at tt,
         284.533 against 284.569 ps at ss_hot, 165.230 against 165.231 ps at ff_cold.
  cap    the loop capacitance, measured, not computed from the kit's density: the admittance at
         10 MHz of odtap_core's VCTRL held by an AC source (capacitor, line, pump and wire as the
         loop has them; band 01, code 4, COMP = 1, PFDEN = 0, REF low), C = Im(Y) / (2 pi f):
         c_loop at 0.85 V, and c_vctrl at every level of the pump sweep (0.3 V to VDD, one
         operating point and one AC point each, monotone cubic between, held at the ends) on
         the Blocks grid; the capacitor alone beside it (c_cloop), and its size read from
         $SIGNOFF_NETLIST for the reader. The model takes C(V) = c_vctrl (Blocks.capacitance)
         both in its loop gain (so the bandwidth rows), at the lock point, and in its
         cycle-by-cycle run (odtap.model.Loop.step), at each cycle's VCTRL; c_loop (0.85 V) is
         printed for the reader.
  vreset the operating point of odtap_core with VRST = 1, PFDEN = 0 and VCTRL free: v_reset.
  vwin   the window detector alone (odtap/blocks.py vwin_deck): benches/vwin.sp's own netlist
         (odtap_vwin with odtap_bias's IBCP, VCTRL a 1.7 pF node behind 1 MOhm, LO and HI into
         kit flip-flops) and its run 1 alone, VCTRL ramped from 0.30 V to 1.50 V and back with
         0.5 mV/us slow windows over the thresholds, 1 us maximum step; the four thresholds
         (lo_fall, lo_rise, hi_fall, hi_rise) by benches/vwin_post.py's definition (one edge a
         crossing, in a slow window, positive hysteresis; any miss fails the bench). Printed as
         vwin_<name>_v; the Blocks record holds them (Blocks.vwin).
  The pump's window VCTRL_LO..VCTRL_HI (0.50..1.20 V) is not measured: it is a design constant of
         odtap_cp's header, copied in odtap/model.py.
The measured Blocks go to $SIGNOFF_DIR/blocks.json (this run's record).

Model figures (both modes; odtap/model.py; trims per band from odtap.model.band_trims()):
  bw_min_mhz, bw_max_mhz  least and greatest loop bandwidth over every band's lock points for
                          reference periods 5.0 to 6.67 ns (36 periods 0.048 ns apart) that the
                          band reaches inside the held window, COMP = 1, with that band's trim.
                          The held window (vwin_held_lo_v..vwin_held_hi_v, Blocks.held_window) is
                          where the loop can hold a lock with the logic's window check: VCTRL
                          comes down from VRST's level (above the window), so HI clears at HI's
                          falling threshold and LO sets at LO's falling threshold; the window is
                          [lo_fall, hi_fall] as this run measured them, inside the pump's
                          0.50..1.20 V. A lock point between hi_fall and hi_rise keeps HI high
                          (reached from above) and the logic rejects it.
  b<b>_bw_min_mhz, b<b>_bw_max_mhz, b<b>_vlock_lo_v, b<b>_vlock_hi_v, b<b>_trim, b<b>_points
                          each band's range, its lock VCTRLs and how many periods it reaches
  b<b>_points_outside, b<b>_bw_outside_min_mhz, b<b>_bw_outside_max_mhz,
  b<b>_vlock_outside_lo_v, b<b>_vlock_outside_hi_v, b<b>_unstable_outside, b<b>_points_unreached
                          for the reader: of the 36 periods, those whose lock point lies outside
                          the held window but on the measured table (the window excludes them:
                          the logic rejects a band that settles there, under the band override
                          too; b<b>_points_excluded_in_pump_window counts those of them inside
                          0.50..1.20 V, and a line per band on stderr gives the counts), their
                          bandwidths and VCTRLs, how many of them
                          have a loop gain outside 0..1, and the periods the band does not reach
                          on the table at all; points_outside sums the bands. These points are
                          not in bw_min_mhz and bw_max_mhz.
  b<b>_trim_fit           for the reader: the trim code whose bandwidth range in that band lies
                          best inside 1.5..5 MHz (largest margin on the log scale), chosen among
                          the measured codes (the reset table's, or all eight with
                          MODEL_BENCH_ALL_CODES=1)
  spe_comp_ps, spe_fallback_ps   the model's static phase error at the operating band's
                          200 MHz lock point (operating_band: the band that the logic locks there,
                          run against the model; the loop bench's preset), COMP = 1
                          and 0, the band's trim: the mean phase
                          error of the model run closed for 600 cycles from that point (last 20);
                          spe_comp_formula_ps, spe_fallback_formula_ps the closed-form value
  lock_time_us            the worst of lock_time_150_us, lock_time_175_us and lock_time_200_us:
                          from reset release to the logic's `locked` flag, band search included,
                          at 150, 175 and 200 MHz: rtl/odtap_ctrl.sv in Icarus with cocotb
                          against the model (odtap/cosim.py, odtap/cosim_lock.py), built in
                          $SIGNOFF_DIR. When the RTL is missing, these figures are not
                          printed (so their rows fail) and the message says why; when it is there
                          and its build or run fails, or `locked` never rises, the script exits
                          non-zero.
  search_band_150, search_band_175, search_band_200   the band of the static search
                          (odtap/search.py: the logic's order, start check and window check on
                          this run's tables, with the logic's trims) at the lock time's
                          references; the bench fails unless it is the band that the logic's run
                          locks there (the same runs as lock_time_us)
  lock_margin_mv, lock_margin_ref_mhz, lock_margin_edge_v, lock_margin_at_top, lock_margin_band
                          mode model only, for the reader (no row reads it; the design aims for
                          20 mV or more): the lock margin (odtap.search.lock_margin), the least
                          distance from the lock point that the search chooses to the held
                          window's nearer edge, in mV, over the references of PERIODS (150 to
                          200 MHz) and either side of each change of band between two of them
                          (bisected), with its reference, the edge (its VCTRL; at_top 1 for the
                          top, 0 for the bottom) and the band. A signed figure: a reference that
                          no band locks inside the held window counts minus the distance outside
                          of the nearest lock point that the window rejected there, so the figure
                          is negative exactly when some reference locks none; where no band that
                          the search starts has a lock point on the table there is no figure and
                          the bench fails, before the logic's runs
  lock_margin_unlocked_refs, lock_margin_periods_mv, lock_margin_periods_ref_mhz, search_b<b>_refs
                          for the reader: of the 36 references, how many lock no band inside the
                          held window; the least margin at the 36 alone and its reference; how
                          many the search takes in band b
  settle_2ps_150_us, settle_2ps_175_us, settle_2ps_200_us   for the reader: from reset release
                          until the phase error stays within 2 ps. The lock record's trace
                          (one row a clk cycle, up to the lock flag) does not show the error
                          after the flag, so this is a model run of the same controls: the
                          trace's controls replayed in odtap.model.Loop (COMP = 1, the logic's
                          reset value), which must give the trace's every tap code, phase error
                          and VCTRL, then the locked controls held for 2000 more reference
                          cycles, of which the last 200 must lie within 2 ps and whose tap code
                          must stay at one period (odtap.model.replay_lock, settle_time)
  model_startup_us        for the reader: a model-only start-up with the small Python sequencer
                          of odtap/model.py (the operating band, its trim, 200 MHz): not the logic
  clamped_cycles          cycles of the model runs above that left the measured VCTRL range
  t_rst_ps, c_loop_pf, c_loop_min_pf, c_loop_max_pf, v_reset_v   the blocks, for the reader
                          (c_loop_min_pf, c_loop_max_pf: c_vctrl's range over the window)
"""
from __future__ import annotations

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as ms  # noqa: E402
from odtap import model as md  # noqa: E402
from odtap import search as srch  # noqa: E402
from odtap.blocks import BenchError, env, git_commit, measure_blocks  # noqa: E402

T_DEFAULT = 5e-9                  # s, the 200 MHz reference of spe_* and lock_time_us
PERIODS = np.linspace(5.0e-9, 4 / 600e6, 36)
BW_LO, BW_HI = 1.5e6, 5e6         # the specification's bandwidth window (for b<b>_trim_fit only)
LOCK_MHZ = (150, 175, 200)        # reference frequencies of the lock time (the specification's range)
SETTLE_TOL = 2e-12                # s, settle_<MHz>_us: the phase error stays within this
SETTLE_AFTER = 2000               # reference cycles the model runs on after the logic's lock
SETTLE_HOLD = 200                 # ... of which the last must all lie within SETTLE_TOL


def rtl_provenance() -> str:
    """Which rtl/odtap_ctrl.sv the lock time ran: as committed at HEAD, or its blob's hash when
    the file is not tracked or differs from HEAD."""
    rel = "rtl/odtap_ctrl.sv"
    try:
        blob = subprocess.run(["git", "hash-object", rel], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        head = subprocess.run(["git", "rev-parse", f"HEAD:{rel}"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{rel} (no git)"
    if head == blob:
        return f"{rel} as committed at {git_commit()}"
    return f"{rel} not as committed at HEAD (blob {blob[:10]})"


# ------------------------------------------------------------------------------- model figures
def held_window(blocks: md.Blocks) -> tuple[float, float]:
    """The VCTRL range of the lock points that the loop can hold: Blocks.held_window(), from the
    window detector's thresholds that this run measured (HI clears at hi_fall and LO sets at
    lo_fall as VCTRL comes down from VRST's level), inside the pump's VCTRL_LO..VCTRL_HI."""
    try:
        return blocks.held_window()
    except md.ModelError as exc:
        raise BenchError(f"bandwidth: {exc}") from None


def bandwidths(blocks: md.Blocks, trims: dict[int, int], comp: int = 1) -> dict:
    """For each band, [(T, VCTRL, bandwidth in Hz)] at every period of PERIODS whose lock point
    lies in the held window (held_window)."""
    lo, hi = held_window(blocks)
    out = {}
    for b in md.BANDS:
        pts = []
        for T in PERIODS:
            lp = md.lock_point(blocks, b, T, comp, trims[b], lo=lo, hi=hi)
            if lp is None:
                continue
            v = lp[0]
            g = md.loop_gain(blocks, b, v, comp, trims[b])
            pts.append((T, v, md.bandwidth(g, T)))
        out[b] = pts
    return out


def outside_points(blocks: md.Blocks, trims: dict[int, int], comp: int = 1) -> dict:
    """For each band, the reference periods (of PERIODS) that the band does not lock inside the
    held window (held_window) but does lock elsewhere on the measured table: the window excludes
    them (the logic rejects a band that settles there, under the band override too):
    [(T, VCTRL, bandwidth in Hz, or None where the loop gain is not in 0..1)]."""
    out = {}
    w_lo, w_hi = held_window(blocks)
    lo, hi = float(blocks.vgrid[0]), float(blocks.vgrid[-1])
    for b in md.BANDS:
        pts = []
        for T in PERIODS:
            if md.lock_point(blocks, b, T, comp, trims[b], lo=w_lo, hi=w_hi) is not None:
                continue
            lp = md.lock_point(blocks, b, T, comp, trims[b], lo=lo, hi=hi)
            if lp is None:
                continue
            v = lp[0]
            if w_lo <= v <= w_hi:
                raise BenchError(f"band {b} at {T * 1e9:.3f} ns: a lock point at {v:.3f} V inside the "
                                 "held window that the window's search did not find")
            g = md.loop_gain(blocks, b, v, comp, trims[b])
            pts.append((T, v, md.bandwidth(g, T) if 0 < g < 1 else None))
        out[b] = pts
    return out


def trim_fits(blocks: md.Blocks) -> dict[int, int]:
    """For each band that locks some period, the trim code, among the codes measured at COMP = 1
    (Blocks.codes(1): the logic's reset table's codes, or all eight in a run with
    MODEL_BENCH_ALL_CODES=1), whose bandwidths at the band's lock points lie best inside
    BW_LO..BW_HI (the largest margin on the log scale, which is negative when no code fits)."""
    codes = blocks.codes(1)
    by_code = {k: bandwidths(blocks, {b: k for b in md.BANDS}) for k in codes}
    out = {}
    for b in md.BANDS:
        margins = {}
        for k in codes:
            f = np.array([p[2] for p in by_code[k][b]])
            if f.size:
                margins[k] = min(math.log(f.min() / BW_LO), math.log(BW_HI / f.max()))
        if margins:
            out[b] = max(margins, key=margins.get)
    return out


def operating_band(e: dict, blocks: md.Blocks, trims: dict[int, int], T: float) -> int:
    """The band the loop runs in at period T: the band that the logic locks, run from reset
    against the model with this run's blocks (logic_lock; the loop bench presets the same band at
    each corner). Without the RTL, the slowest band whose window reaches one period, and a message
    says so. Raises when no band reaches T."""
    if (ROOT / "rtl" / "odtap_ctrl.sv").is_file():
        rec = logic_lock(e, T, "operating band")
        if rec.get("band") is None:
            raise BenchError("operating band: the logic's lock record names no band")
        return int(rec["band"])
    print("model_bench: operating band: rtl/odtap_ctrl.sv does not exist; the slowest band that "
          "reaches one period stands in", file=sys.stderr)
    for b in sorted(md.BANDS, reverse=True):
        if md.lock_point(blocks, b, T, 1, trims[b]) is not None:
            return b
    raise BenchError(f"no band reaches {T * 1e9:.2f} ns in the window")


def lock_margin_figures(blocks: md.Blocks, trims: dict[int, int]) -> dict:
    """The lock margin's figures (odtap.search.lock_margin over PERIODS, the held window, the
    logic's trims), with a line on stderr; BenchError where the figure can't be given."""
    try:
        m = srch.lock_margin(blocks, PERIODS, trims)
    except md.ModelError as exc:
        raise BenchError(f"lock margin: {exc}") from None
    out = {"lock_margin_mv": m.margin_mv, "lock_margin_ref_mhz": 1e-6 / m.t_ref,
           "lock_margin_edge_v": m.edge_v, "lock_margin_at_top": int(m.edge == "top"),
           "lock_margin_band": m.of_band, "lock_margin_unlocked_refs": len(m.unlocked),
           "lock_margin_periods_mv": 1e3 * m.periods_margin_v,
           "lock_margin_periods_ref_mhz": 1e-6 / m.periods_t_ref}
    for b in md.BANDS:
        out[f"search_b{b}_refs"] = m.per_band[b]
    whose = "the search's lock point" if m.band is not None else "the nearest rejected lock point"
    print(f"model_bench: lock margin: {m.margin_mv:.2f} mV at {1e-6 / m.t_ref:.3f} MHz, {whose} of "
          f"band {m.of_band:02b} to the held window's {m.edge} ({m.edge_v:.4f} V); at the "
          f"{len(m.rows)} periods alone {1e3 * m.periods_margin_v:.2f} mV at "
          f"{1e-6 / m.periods_t_ref:.2f} MHz; the search takes band "
          + ", ".join(f"{b:02b} at {m.per_band[b]}" for b in md.BANDS)
          + f" of the {len(m.rows)} references", file=sys.stderr)
    if m.unlocked:
        print(f"model_bench: lock margin: {len(m.unlocked)} of the {len(m.rows)} references lock no "
              "band inside the held window (" + ", ".join(f"{1e-6 / t:.1f}" for t in sorted(m.unlocked))
              + " MHz): the figure is negative, minus the nearest rejected lock point's distance "
              "outside the window", file=sys.stderr)
    return out


def search_cross_check(blocks: md.Blocks, T: float, rec: dict) -> int:
    """The static search's band at period T (odtap.search.search with the held window and the
    logic's trims), which must be the band that the logic's lock record names; BenchError
    otherwise."""
    try:
        found = srch.search(blocks, T, window=blocks.held_window(), trims=md.band_trims())
    except md.ModelError as exc:
        raise BenchError(f"search at {1e-6 / T:.0f} MHz: {exc}") from None
    logic = rec.get("band")
    if logic is None or found.band is None or int(logic) != found.band:
        static = "no band" if found.band is None else f"band {found.band:02b}"
        raise BenchError(f"search at {1e-6 / T:.0f} MHz: the static search (odtap.search) locks "
                         f"{static}, the logic (rtl/odtap_ctrl.sv against the model) "
                         + ("names no band" if logic is None else f"band {int(logic):02b}")
                         + (f" ({found.reason()})" if found.band is None else ""))
    return found.band


def model_figures(blocks: md.Blocks, e: dict, mode: str = "model") -> tuple[dict, dict]:
    """The model's figures (mode "model", the bench's one mode); a missing table is an error."""
    out, trace = {}, {}
    trims = md.band_trims()
    bw = bandwidths(blocks, trims)
    allf = [p[2] for b in md.BANDS for p in bw[b]]
    if not allf:
        raise BenchError("no band reaches any reference period from 5.0 to 6.67 ns in the window")
    out["bw_min_mhz"] = min(allf) / 1e6
    out["bw_max_mhz"] = max(allf) / 1e6
    w_lo, w_hi = held_window(blocks)
    out["vwin_held_lo_v"], out["vwin_held_hi_v"] = w_lo, w_hi
    for k in md.VWIN_KEYS:
        out[f"vwin_{k}_v"] = blocks.vwin[k]
    fits = trim_fits(blocks)
    outside = outside_points(blocks, trims)
    for b in md.BANDS:
        out[f"b{b}_trim"] = trims[b]
        out[f"b{b}_points"] = len(bw[b])
        if bw[b]:
            f = [p[2] for p in bw[b]]
            v = [p[1] for p in bw[b]]
            out[f"b{b}_bw_min_mhz"] = min(f) / 1e6
            out[f"b{b}_bw_max_mhz"] = max(f) / 1e6
            out[f"b{b}_vlock_lo_v"] = min(v)
            out[f"b{b}_vlock_hi_v"] = max(v)
        if b in fits:
            out[f"b{b}_trim_fit"] = fits[b]
        # the periods whose lock point lies outside the held window (not in the rows' set): the
        # window excludes them; of them, those inside the pump's own window 0.50..1.20 V
        out[f"b{b}_points_outside"] = len(outside[b])
        out[f"b{b}_points_excluded_in_pump_window"] = sum(
            1 for p in outside[b] if md.VCTRL_LO <= p[1] <= md.VCTRL_HI)
        print(f"model_bench: band {b}: {len(bw[b])} lock points in the held window "
              f"{w_lo:.4f}..{w_hi:.4f} V, {len(outside[b])} excluded by the window "
              f"({out[f'b{b}_points_excluded_in_pump_window']} of them inside the pump's "
              f"{md.VCTRL_LO:.2f}..{md.VCTRL_HI:.2f} V), {PERIODS.size - len(bw[b]) - len(outside[b])} "
              "not reached on the table", file=sys.stderr)
        out[f"b{b}_points_unreached"] = PERIODS.size - len(bw[b]) - len(outside[b])
        fo = [p[2] for p in outside[b] if p[2] is not None]
        if outside[b]:
            out[f"b{b}_vlock_outside_lo_v"] = min(p[1] for p in outside[b])
            out[f"b{b}_vlock_outside_hi_v"] = max(p[1] for p in outside[b])
            out[f"b{b}_unstable_outside"] = len(outside[b]) - len(fo)
        if fo:
            out[f"b{b}_bw_outside_min_mhz"] = min(fo) / 1e6
            out[f"b{b}_bw_outside_max_mhz"] = max(fo) / 1e6
    if mode == "model":
        out.update(lock_margin_figures(blocks, trims))
    clamped = 0
    ob = operating_band(e, blocks, trims, T_DEFAULT)
    tb = trims[ob]
    out["operating_band"] = ob
    for comp, nm in ((1, "comp"), (0, "fallback")):
        spe, formula, cl = md.closed_spe(blocks, ob, T_DEFAULT, comp, tb)
        out[f"spe_{nm}_ps"] = spe * 1e12
        out[f"spe_{nm}_formula_ps"] = formula * 1e12
        clamped += cl
    lp = md.lock_point(blocks, ob, T_DEFAULT, 1, tb)
    out["vlock_default_v"] = lp[0]
    out["g_default"] = md.loop_gain(blocks, ob, lp[0], 1, tb)
    # model-only start-up (the small Python sequencer, not the logic)
    seq = md.Sequencer(band=ob, trim=tb)
    cycles, loop = md.run_startup(blocks, T_DEFAULT, seq, 3000)
    clamped += loop.clamped
    if seq.locked_at is not None:
        out["model_startup_us"] = (seq.locked_at - seq.reset_cycles) * T_DEFAULT * 1e6
    trace["startup"] = dict(t_ref=T_DEFAULT, band=ob, trim=tb, reset_cycles=seq.reset_cycles,
                            locked_at=seq.locked_at,
                            e=[c.phase_error for c in cycles[:1500]], v=[c.vctrl for c in cycles[:1500]],
                            samples=[c.samples for c in cycles[:1500]])
    out["clamped_cycles"] = clamped
    out["t_rst_ps"] = blocks.t_rst * 1e12
    out["c_loop_pf"] = blocks.c_loop * 1e12
    out["points_outside"] = sum(len(outside[b]) for b in md.BANDS)
    out["v_reset_v"] = blocks.v_reset
    return out, trace


# ------------------------------------------------------------------------------- lock time (cosim)
def logic_lock(e: dict, T: float, what: str) -> dict:
    """The logic (rtl/odtap_ctrl.sv) run from reset in cocotb against the model with this run's
    measured blocks at period T, in $SIGNOFF_DIR/cosim_<MHz>: its record (lock_time_s, band,
    trim...). The bench fails when the RTL is missing or `locked` never rises."""
    from odtap import cosim
    rtl = ROOT / "rtl" / "odtap_ctrl.sv"
    if not rtl.is_file():
        raise BenchError(f"{what}: rtl/odtap_ctrl.sv does not exist, so the logic can't be run "
                         "against the model")
    cache = e.setdefault("logic_runs", {})
    if T not in cache:
        cache[T] = cosim.run_lock(e["dir"] / "blocks.json", T, e["dir"] / f"cosim_{round(1 / T / 1e6)}",
                                  rtl=rtl)
    rec = cache[T]
    if rec.get("lock_time_s") is None:
        raise BenchError(f"{what}: the logic's locked flag did not rise at {1 / T / 1e6:.0f} MHz "
                         f"({rec.get('reason', 'no reason given')})")
    return rec


def lock_period(mhz: int) -> float:
    """The reference period of `mhz` (200 MHz: T_DEFAULT, the operating band's run)."""
    return T_DEFAULT if mhz == 200 else 1 / (mhz * 1e6)


def lock_times(e: dict) -> dict:
    """lock_time_<MHz>_us from the logic's run against the model at 150, 175 and 200 MHz,
    lock_time_us the worst of them, and settle_2ps_<MHz>_us: the model run of the same controls
    (the record's trace replayed, and checked against it, then the locked controls held on)
    until its phase error stays within SETTLE_TOL; search_band_<MHz>, the static search's band,
    which must be the logic's (search_cross_check)."""
    blocks = md.Blocks.from_json(e["dir"] / "blocks.json")      # what the logic ran against
    out = {}
    for mhz in LOCK_MHZ:
        T = lock_period(mhz)
        rec = logic_lock(e, T, "lock_time")
        out[f"search_band_{mhz}"] = search_cross_check(blocks, T, rec)
        out[f"lock_time_{mhz}_us"] = rec["lock_time_s"] * 1e6
        comp = 1    # the logic's COMP is CTRL[3], reset 1, and the register port stays idle
        try:
            errs, samp, m0 = md.replay_lock(blocks, T, rec.get("trace") or [], comp, SETTLE_AFTER)
            if np.any(samp[m0:] != 12):
                raise BenchError(f"settle at {mhz} MHz: the tap code leaves one period after the "
                                 "logic's lock in the model run on")
            out[f"settle_2ps_{mhz}_us"] = md.settle_time(errs, T, SETTLE_TOL, SETTLE_HOLD) * 1e6
        except md.ModelError as exc:
            raise BenchError(f"settle at {mhz} MHz: {exc}") from None
    out["lock_time_us"] = max(out[f"lock_time_{mhz}_us"] for mhz in LOCK_MHZ)
    return out


# ------------------------------------------------------------------------------- main
def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] != "model":
        print("usage: model_bench.py model", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    git_commit()
    e = env()
    blocks, info = measure_blocks(e, mode)
    figs, trace = model_figures(blocks, e, mode)
    for k, v in info.items():
        if isinstance(v, float):
            print(f"{k} = {v:.6g}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    trace["commit"] = git_commit()
    trace["run"] = str(e["dir"])
    trace["deck_seconds"] = e.get("deck_seconds", {})       # name -> (wall, CPU) of each deck
    cpu = sum(c for _, c in trace["deck_seconds"].values())
    print(f"model_bench: block decks: {cpu:.0f} s of CPU in all", file=sys.stderr)
    (e["dir"] / "model.json").write_text(json.dumps(dict(figures=figs, **trace)) + "\n")
    if not (ROOT / "rtl" / "odtap_ctrl.sv").is_file():
        # the lock time's check can't run: its figures are not printed, so its rows fail,
        # and the figures above are still judged
        print("model_bench: lock_time: rtl/odtap_ctrl.sv does not exist, so the logic can't be "
              "run against the model: lock_time_us and lock_time_<MHz>_us are not given", file=sys.stderr)
    else:
        trace["rtl"] = rtl_provenance()
        print(f"model_bench: lock_time: the logic is {trace['rtl']}", file=sys.stderr)
        lt = lock_times(e)
        for k, v in lt.items():
            print(f"{k} = {v:.6g}")
        figs.update(lt)
        (e["dir"] / "model.json").write_text(json.dumps(dict(figures=figs, **trace)) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ms.MeasureError, md.ModelError) as exc:    # BenchError, CosimError
        print(f"model_bench: {exc}", file=sys.stderr)
        sys.exit(1)
