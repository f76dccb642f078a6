#!/usr/bin/env python3
"""The model and agreement benches: block measurements at one corner, then the sampled model.

    python3 benches/model_bench.py model       (signoff bench "model")
    python3 benches/model_bench.py agreement   (signoff bench "agreement")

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
         deck pump_c0 (COMP = 0, the same codes) runs in mode model only, whose spe_fallback_ps
         is its only reader; the agreement measures no COMP = 0 table
         (odtap.blocks.pump_plan). MODEL_BENCH_ALL_CODES=1 measures all eight codes at both
         COMPs in either mode (a design run; make model-cases, whose records the logic bench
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
                          and 0, the band's trim (spe_fallback_ps in mode model only: the
                          agreement measures no COMP = 0 tables): the mean phase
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

Agreement (mode agreement, after the above): benches/loop.sp, the corner's whole transistor loop
(odtap_core), with its parameters set by this script: the band and trim that the logic locks at
loop.sp's reference period (rtl/odtap_ctrl.sv run in cocotb against the model with this run's
blocks, as for lock_time_us; the loop's operating point at this corner, printed as band and trim),
VCTRL preset (vinit) to the model's lock point for that band and trim, a delay step of step_ps = 300 ps on REF's edges from
reference cycle step_cycle on (n_pre cycles, enough by the model's decay a = 1 - g for the drift
of a 40 ps start error, 40 ps g a^n, to fall under the settling check's 0.02 ps a cycle below,
and at least N_PRE_MIN = 88 for the transistor loop's slower state, which the model lacks: 88 at
every corner with the blocks of the runs at 9f82ccf, at most 100), and n_post cycles after it
(3.5 model time constants, 24..80).
The transistor loop must be settled before the step: its phase error over the 10 cycles before
it varies by under 2 ps peak to peak and its least-squares slope there is under 0.02 ps a cycle
either way (PRE_SLOPE_MAX; the response's baseline is those cycles' mean, and a drift of 0.1 ps a
cycle left in it moves tau_tr by about 7 %, this bound by about 1.4 %), or the bench fails (its
errors then go to step.json); printed as pre_pp_ps and pre_slope_ps_per_cycle.
The step kernels (odtap/blocks.py, section "step kernels"; odtap.model's "The first cycles after a
reference step"): before the loop run, five short block decks at the step's operating point (the
logic's band and trim, VCTRL at the model's lock point), in this run: pump_base, pump_err
(benches/pump.sp's PFD-driven copy, VCTRL free on odtap_cloop, the step's trim, COMP = 1; one
phase error of step_ps, or none), run first, then kern_base, kern_vstep, kern_refstep
(benches/line.sp's netlist, REF running; VCTRL stepped by -4 mV in the window of the pump's net
current, measured on pump_err (odtap.blocks.pump_window): from DN's rise to UP's rise at the
detector's outputs in the error's cycle, from its REF edge, which stands for P0's edge, printed
as kern_win_lo_ps and kern_win_hi_ps; or REF stepped by step_ps as loop.sp does; or neither, the
reference). Their figures, printed:
kern_H<k>, kern_H0_<k> (the share of the final change that edge k takes, REF -> P8 and cell 0),
kern_final_ps and kern_final_table_ps (the final change against the line tables'),
pattern_<k>_ps (k = 0..3; 0..2 are the model's), pattern_line_<j>_ps and pattern_cell0_<j>_ps
(each edge's own moves), pump_split_share, pump_split_tau_ns, pump_split_end_mv,
pump_split_final_mv. The record with them is $SIGNOFF_DIR/blocks_step.json (blocks.json stays what
the logic ran against). Cost at tt (the decks of 9f82ccf on the tt model bench run's header and
netlist, 2 at once, all five in one batch then): 42 / 46 / 36 s of CPU for the three line decks
(55 ns each) and 74 s for each pump deck (31 ns), 272 s in all. Run as two batches, the pump's
then the line's (`signoff sim signoff/odtap.toml agreement --corner tt` at 5f381f7): 70 s of CPU
for each pump deck, 52 / 50 / 50 s for the line decks, 292 s in all, in about 76 s and then 106 s
of wall time.
The loop run's maximum time step is 12.5 ps (loop.sp's is 6.25 ps; the line's delay at 12.5 ps
lies within 0.16 % of its delay at 6.25 ps, see the line decks above), which halves its time.
The model runs the same step from its own lock point (the transistor loop settles at another
VCTRL, by the offset of the line bench's table against the running loop: vctrl_step_v and
vctrl_model_v); each response is the phase error minus its own run without the step
(transistor: the mean of the 10 cycles before the step; model: the same model run without the
step).
  step_error_pct   odtap.model.step_error_pct: the larger of |tau_model / tau_tr - 1| and the
                   largest gap between the two responses from the first cycle after the step on
                   (the step's own cycle, where both detectors see the step, left out) as a
                   share of the transistor response's peak over those cycles, in %. The model is
                   odtap.model's with the step kernels measured in this run (every part: the
                   line kernel with cell 0, the pattern term, the pump's split)
  step_error<v>_pct, tau_model<v>_ns, tau_err<v>_pct, gap<v>_pct, first_gap<v>_pct,
  model<v>_first_ps, model<v>_peak_ps   the same figures of each model variant (MODEL_VARIANTS;
                   <v> empty: the row's model): _pattern without the pump's split, _line the line
                   kernel alone, _lag the earlier model with the bias lag (Blocks.bias_tau, the
                   line decks' VBP and VBN behind the ramp: odtap.blocks.line_bias_lag, printed
                   as bias_tau_ps with each band's b<b>_bias_lag_p_ps, b<b>_bias_lag_n_ps) and
                   no kernels, _nolag the first-order loop (Loop(bias_tau=0)); first_gap: the
                   gap in the first cycle after the step alone
  kernel_h<k>, kernel_h0_<k>, kernel_p<k>_ps, kernel_pump_share, kernel_pump_tau_ns   the
                   kernels the model took
  spe_comp_kernels_ps   for the reader: spe_comp_ps's closed run with the step kernels, at the
                   step's band and trim (the kernels leave the static error as it is)
  tr_first_ps, model_first_ps   the responses in the first cycle after the step
  bias_tau_ns, lag_abar, lag_beta   the lag and its linearised weights at the step's operating
                   point (odtap.model.lag_weights)
  bw_loop_lag_mhz, bw_loop_nolag_mhz, bw_formula_mhz   for the reader: the linearised loop's
                   -3 dB point at the step's operating point with and without the lag
                   (odtap.model.closed_loop_bw) and the bandwidth rows' formula there
                   (odtap.model.bandwidth, which neither the lag nor the kernels move)
  step_error_old_pct, step_error_nolag_old_pct   for the reader: the figure's earlier
                   definition on the same responses (odtap.model.step_error_step_share_pct: the
                   gap over every cycle from the step's own on, as a share of the step), which
                   wrong models passed
  tau_tr_ns, tau_model_ns   time constants of the decay after the step (odtap.model.tau_1e:
                   from each response's peak after the step cycle to where it has fallen to 1/e
                   of the peak; the transistor loop's delay answers a cycle or two late, so its
                   response peaks at the third or fourth cycle, the model's at the first)
  tau_fit_tr_ns, tau_fit_model_ns, decay_tr, decay_model   for the reader: a fit of
                   ln|response| (odtap.model.decay_per_cycle) from the transistor response's peak
                   on while it keeps its sign above the noise floor, the same cycles for both;
                   the transistor's tail falls faster than an exponential, so this figure moves
                   with the floor (50.8 % and 67.2 % at tt on two runs whose responses differ by
                   under 0.2 ps, with floors of 1 ps and 0.3 ps), which is why it is not the
                   row's
  gap_pct          for the reader: the gap part of step_error_pct (odtap.model.response_gap_pct)
  gap_step_pct, tau_err_pct, vctrl_step_v, vctrl_model_v, fit_from_cycle   for the reader
                   (gap_step_pct: the largest gap over every cycle as a share of the step)
The step responses (r_tr, and r_model<v> for each model variant) and the kernels go to
$SIGNOFF_DIR/step.json (for scripts/model_plots.py).
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as ms  # noqa: E402
from odtap import model as md  # noqa: E402
from odtap import blocks as bl  # noqa: E402
from odtap import loopdeck as ld  # noqa: E402
from odtap import search as srch  # noqa: E402
from odtap.blocks import (BenchError, env, git_commit, measure_blocks,  # noqa: E402
                          run_decks)

T_DEFAULT = 5e-9                  # s, the 200 MHz reference of spe_* and lock_time_us
PERIODS = np.linspace(5.0e-9, 4 / 600e6, 36)
BW_LO, BW_HI = 1.5e6, 5e6         # the specification's bandwidth window (for b<b>_trim_fit only)
STEP = 300e-12                    # s, the agreement's reference delay step
PRE_ERR = 40e-12                  # s: the start error assumed (the model's lock point against the
#                                   transistor loop's): at ss_hot the run at 9f82ccf still drifted
#                                   by 0.045 ps a cycle at cycle 49 (50 cycles before the step), the
#                                   settling of a start error of about 36 ps at the model's decay
POST_TAUS = 3.5                   # time constants followed after the step
N_PRE_MIN = 88                    # cycles before the step at least: the transistor loop has a slower
                                  # state than the model's (at ff_cold its error still rose 2.3 ps over
                                  # cycles 19 to 28 of a 29-cycle start; with odtap_vcdl's bias
                                  # decoupling, in band 11, it fell 2.4 ps over cycles 29 to 38 of a
                                  # 39-cycle start, and settled within 0.1 ps from cycle 34 on). At tt
                                  # (the run at 9f82ccf, 50 cycles) it still rose by 0.062 to 0.047 ps
                                  # a cycle over cycles 40 to 49, falling by 0.966 a cycle (a time
                                  # constant of 29 cycles, against the loop's 9.6): under the settling
                                  # check's 0.02 ps a cycle from about cycle 75 on, 0.014 at cycle 84
N_PRE_MAX = 100
LOCK_MHZ = (150, 175, 200)        # reference frequencies of the lock time (the specification's range)
SETTLE_TOL = 2e-12                # s, settle_<MHz>_us: the phase error stays within this
SETTLE_AFTER = 2000               # reference cycles the model runs on after the logic's lock
SETTLE_HOLD = 200                 # ... of which the last must all lie within SETTLE_TOL
LOOP_MAXSTEP = 12.5e-12           # s, the agreement's loop run (loop.sp: 6.25 ps; see odtap.blocks.LINE_MAXSTEP)
PRE_PP_MAX = 2e-12                # s: the transistor loop's error over the 10 cycles before the step
PRE_SLOPE_MAX = 0.02e-12          # s a cycle: ... and its least-squares slope there (a drift of
#                                   0.1 ps a cycle left in the response moves tau_tr by about 7 %,
#                                   this bound by about 1.4 %)
LOOP_COST = 1500                  # s of CPU, the loop run at tt (run_decks' order only)
MODEL_VARIANTS = (                # the model's step responses scored (name, Loop keywords)
    ("", {}),                                          # the step kernels, every part: the row's
    ("_pattern", dict(parts=("line", "pattern"))),     # for the reader: without the pump's split
    ("_line", dict(parts=("line",))),                  # ... the line kernel (and cell 0) alone
    ("_lag", dict(parts=())),                          # ... the bias lag (Blocks.bias_tau) instead
    ("_nolag", dict(parts=(), bias_tau=0.0)),          # ... the first-order loop
)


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


def closed_spe(blocks: md.Blocks, band: int, T: float, comp: int, trim: int) -> tuple[float, float, int]:
    lp = md.lock_point(blocks, band, T, comp, trim)
    if lp is None:
        raise BenchError(f"band {band} does not reach {T * 1e9:.2f} ns in the window")
    loop = md.Loop(blocks, T, vctrl=lp[0] + 0.01)      # 10 mV off its lock point
    errs = [loop.step(md.Controls(band=band, trim=trim, comp=comp)).phase_error for _ in range(600)]
    last = np.array(errs[-20:])
    if np.ptp(last) > 0.1e-12:
        raise BenchError(f"the model does not settle at band {band}, comp {comp} (pp {np.ptp(last):.3g} s)")
    return float(last.mean()), lp[1], loop.clamped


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
    """The model's figures. In mode "agreement" the blocks hold no COMP = 0 tables (unless
    MODEL_BENCH_ALL_CODES=1), so spe_fallback_ps and spe_fallback_formula_ps, the model mode's
    rows, are not given there; in mode "model" a missing table is an error."""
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
        if comp == 0 and mode == "agreement" and tb not in blocks.codes(0):
            print("model_bench: spe_fallback_ps: the agreement measures no COMP = 0 tables (the "
                  "model bench's row reads them)", file=sys.stderr)
            continue
        spe, formula, cl = closed_spe(blocks, ob, T_DEFAULT, comp, tb)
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


# ------------------------------------------------------------------------------- agreement
T_REF0 = 1e-9     # s, loop.sp's first REF rise (reference cycle k rises at T_REF0 + k T)


def cycle_errors(p0: np.ndarray, p8: np.ndarray, T: float) -> tuple[dict[int, float], np.ndarray]:
    """The loop's phase error t(P8) - t(P0) by reference cycle: {k: error} for the P0 edge of
    cycle k (the first P0 rise after REF's k-th rise; P0 lags REF by under half a period, a
    reference step included), each P8 edge paired with the P0 edge nearest it; and each P0
    edge's cycle number."""
    when, errs = ms.phase_errors(p0, p8, T)
    ref_k = np.round((np.asarray(p0) - T_REF0) / T - 0.45).astype(int)
    if np.any(np.diff(ref_k) != 1):
        raise BenchError("P0's edges do not come one a reference cycle")
    k_of = {}
    for tf, er in zip(when, errs):
        j = int(np.argmin(np.abs(p0 - tf)))
        k_of[int(ref_k[j])] = float(er)
    return k_of, ref_k


def loop_deck(e: dict, values: dict) -> tuple[str, dict]:
    """benches/loop.sp with its .param lines set, its odtap_core include replaced by the header,
    the netlist and odtap_core's own subcircuit, at the agreement's maximum step
    (odtap.loopdeck.loop_deck, which the loop bench shares); and loop.sp's own settings."""
    try:
        return ld.loop_deck(e, values, maxstep=LOOP_MAXSTEP)
    except ld.LoopDeckError as exc:
        raise BenchError(str(exc)) from None


def logic_band(e: dict, T: float) -> tuple[int, int]:
    """The band and trim that the logic locks at period T (logic_lock): the loop's operating point
    at this corner, where the step is taken (loop.sp's preset band 01 is not the logic's choice at
    every corner)."""
    rec = logic_lock(e, T, "agreement")
    if rec.get("band") is None or rec.get("trim") is None:
        raise BenchError("agreement: the logic's lock record names no band or trim")
    return int(rec["band"]), int(rec["trim"])


def agreement(e: dict, blocks: md.Blocks) -> tuple[dict, dict]:
    text = (ROOT / "benches" / "loop.sp").read_text()
    base = {}
    for name in ("tref",):
        m = re.search(rf"^\.param {name} = (\S+)$", text, re.M)
        if not m:
            raise BenchError(f"benches/loop.sp: no '.param {name} = ...' line")
        base[name] = m.group(1)
    T = float(base["tref"].rstrip("n")) * 1e-9 if base["tref"].endswith("n") else float(base["tref"])
    band, trim = logic_band(e, T)
    lp = md.lock_point(blocks, band, T, 1, trim)
    if lp is None:
        raise BenchError(f"the logic's band {band} does not lock {T * 1e9:.2f} ns in the window (model)")
    g = md.loop_gain(blocks, band, lp[0], 1, trim)
    a = 1 - g
    # counts from the model's decay a = 1 - g a cycle: the start error (PRE_ERR) drifts by
    # PRE_ERR g a^n in cycle n, which must fall under PRE_SLOPE_MAX before the step (the settling
    # check), and the response is followed for POST_TAUS time constants
    n_pre = pre_cycles(g)
    n_post = int(np.clip(math.ceil(POST_TAUS / -math.log(a)), 24, 80))
    ncyc = n_pre + n_post
    text_deck, _ = loop_deck(e, dict(ncyc=ncyc, band=band, trimcode=trim, vinit=lp[0],
                                     step_ps=STEP * 1e12, step_cycle=n_pre))
    # the step kernels: five short block decks at this operating point, before the loop run
    # (so that a kernel that can't be measured fails the bench before the long run)
    kfold = bl.step_kernel_folders(e, blocks, band, trim, lp[0], STEP)
    kern, kinfo = bl.step_kernels(e, kfold, blocks, band, trim, lp[0], STEP)
    try:
        blocks = dataclasses.replace(blocks, step_kernels=kern)
    except md.ModelError as exc:
        raise BenchError(f"step kernels: {exc}") from None
    blocks.to_json(e["dir"] / "blocks_step.json")
    for k, v in kinfo.items():
        print(f"{k} = {v:.6g}")
    folders = run_decks(e, {"loop_step": text_deck}, {"loop_step": ["loop.txt", "loop.param"]},
                        cost={"loop_step": LOOP_COST})
    f = folders["loop_step"]
    w = ms.read_wrdata(f / "loop.txt")
    t = ms.column(w, "time")
    if t[-1] < 0.99 * ncyc * T:
        raise BenchError(f"the loop run stopped at {t[-1]:.4e} s")
    vdd = e["vdd"]
    p0 = ms.crossings(t, ms.column(w, "v(p0)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    p8 = ms.crossings(t, ms.column(w, "v(p8)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    k_of, ref_k = cycle_errors(p0, p8, T)
    ks = np.arange(n_pre - 10, ncyc - 1)
    if any(k not in k_of for k in ks):
        raise BenchError("the loop run lacks a paired P8 edge in the cycles around the step")
    e_tr = np.array([k_of[k] for k in ks])
    pre = e_tr[:10]
    slope = pre_slope(pre)
    if np.ptp(pre) > PRE_PP_MAX or abs(slope) > PRE_SLOPE_MAX:
        (e["dir"] / "step.json").write_text(json.dumps(dict(e_tr=e_tr.tolist(), n_pre=n_pre, failed=True)) + "\n")
        raise BenchError(f"the transistor loop is not settled before the step: over the 10 cycles "
                         f"before it {np.ptp(pre) * 1e12:.3f} ps peak to peak (at most "
                         f"{PRE_PP_MAX * 1e12:g}) and a slope of {slope * 1e12:+.4f} ps a cycle (at most "
                         f"{PRE_SLOPE_MAX * 1e12:g} either way)")
    r_tr = e_tr[10:] - pre.mean()
    # the transistor loop's VCTRL half a period after P0 of cycle n_pre-1 (for the reader: the
    # model's own lock point, where the model starts, lies apart from it by the line table's
    # offset against the running loop)
    j_prev = int(np.flatnonzero(ref_k == n_pre - 1)[0])
    v_tr = float(ms.sample_once_a_cycle(t, ms.column(w, "v(vctrl)"), np.array([p0[j_prev] + T / 2]))[0])
    out, data = step_figures(blocks, band, trim, T, r_tr, pre, lp[0])
    # for the reader: the static error of the model with the step kernels (the same closed run as
    # spe_comp_ps): at a steady VCTRL the kernels reduce to the first-order model
    spe_k, _, _ = closed_spe(blocks, band, T, 1, trim)
    out.update(vctrl_step_v=v_tr, step_cycle=n_pre, loop_cycles=ncyc, pre_pp_ps=float(np.ptp(pre)) * 1e12,
               pre_slope_ps_per_cycle=slope * 1e12, spe_comp_kernels_ps=spe_k * 1e12)
    data.update(run=str(e["dir"]), commit=git_commit(), corner=e["SIGNOFF_CORNER"], step_cycle=n_pre,
                vctrl_tr=v_tr, figures=out)
    return out, data


def pre_cycles(g: float) -> int:
    """Cycles before the step: the first n at which the drift of a start error PRE_ERR at the
    model's decay a = 1 - g, PRE_ERR g a^n a cycle, lies under PRE_SLOPE_MAX, and at least
    N_PRE_MIN (the transistor loop's slower state), at most N_PRE_MAX."""
    if not 0 < g < 1:
        raise BenchError(f"loop gain g = {g:.4g} a cycle: not a first-order loop's")
    n = math.ceil(math.log(PRE_SLOPE_MAX / (PRE_ERR * g)) / math.log(1 - g))
    return int(np.clip(n, N_PRE_MIN, N_PRE_MAX))


def pre_slope(pre: np.ndarray) -> float:
    """The least-squares slope (s a cycle) of the transistor loop's errors before the step."""
    pre = np.asarray(pre, dtype=float)
    if pre.size < 3 or not np.all(np.isfinite(pre)):
        raise BenchError("the errors before the step are fewer than 3 or not finite")
    return float(np.polyfit(np.arange(pre.size), pre, 1)[0])


def step_figures(blocks: md.Blocks, band: int, trim: int, T: float, r_tr: np.ndarray,
                 pre: np.ndarray, v0: float) -> tuple[dict, dict]:
    """The agreement's figures: the model's step responses (MODEL_VARIANTS: with the step
    kernels, the row's, and for the reader without some of their parts, with the earlier bias
    lag and as the first-order loop) against the transistor response r_tr (index 0 the step's
    cycle; pre: the transistor loop's errors over the 10 cycles before the step)."""
    if blocks.step_kernels is None:
        raise BenchError("the blocks record has no step kernels (step_kernels): the model can't be run")
    if blocks.bias_tau is None:
        raise BenchError("the blocks record has no bias lag (bias_tau): the reader's lag model can't be run")
    resp = {name: md.step_response(blocks, band, trim, T, STEP, r_tr.size, vctrl=v0, **kw)
            for name, kw in MODEL_VARIANTS}
    r_md = resp[""]
    floor = max(3 * float(np.ptp(pre)), 0.3e-12)
    # the decay is fitted from the transistor response's peak after the step cycle on, while it
    # keeps its sign above the floor; the model over the same cycles
    i0, i1 = md.decay_window(r_tr[1:], floor)
    post_tr, post_md = r_tr[1 + i0:1 + i1], r_md[1 + i0:1 + i1]
    n_fit = i1 - i0
    a_tr = md.decay_per_cycle(post_tr, floor)
    a_md = md.decay_per_cycle(post_md, 0.0)
    # the time constants: from each response's peak after the step cycle to 1/e of it
    tau_tr = md.tau_1e(r_tr[1:], T)
    g = md.loop_gain(blocks, band, v0, 1, trim)
    abar, beta = md.lag_weights(blocks, band, v0, T, blocks.bias_tau)
    out = {}
    for name, _ in MODEL_VARIANTS:
        r = resp[name]
        tau = md.tau_1e(r[1:], T)
        out[f"step_error{name}_pct"] = md.step_error_pct(tau_tr, tau, r_tr, r)
        out[f"tau_model{name}_ns"] = tau * 1e9
        out[f"tau_err{name}_pct"] = 100 * abs(tau / tau_tr - 1)
        out[f"gap{name}_pct"] = md.response_gap_pct(r_tr, r)
        out[f"first_gap{name}_pct"] = 100 * abs(r[1] - r_tr[1]) / float(np.max(np.abs(r_tr[1:])))
        out[f"model{name}_first_ps"] = r[1] * 1e12
        out[f"model{name}_peak_ps"] = float(r[1:].max()) * 1e12
    k = blocks.step_kernels
    out.update(step_error_old_pct=md.step_error_step_share_pct(tau_tr, out["tau_model_ns"] * 1e-9, r_tr, r_md, STEP),
               step_error_nolag_old_pct=md.step_error_step_share_pct(
                   tau_tr, out["tau_model_nolag_ns"] * 1e-9, r_tr, resp["_nolag"], STEP),
               tau_tr_ns=tau_tr * 1e9,
               tau_fit_tr_ns=md.tau_from_decay(a_tr, T) * 1e9,
               tau_fit_model_ns=md.tau_from_decay(a_md, T) * 1e9, decay_tr=a_tr,
               decay_model=a_md,
               gap_step_pct=100 * float(np.max(np.abs(r_md - r_tr))) / STEP,
               vctrl_model_v=v0, fit_cycles=n_fit, fit_from_cycle=1 + i0, step_ps_used=STEP * 1e12,
               tr_first_ps=r_tr[1] * 1e12, tr_peak_ps=float(r_tr[1:].max()) * 1e12,
               bias_tau_ns=blocks.bias_tau * 1e9, lag_abar=abar, lag_beta=beta,
               bw_loop_lag_mhz=md.closed_loop_bw(g, T, abar, beta) / 1e6,
               bw_loop_nolag_mhz=md.closed_loop_bw(g, T) / 1e6,
               bw_formula_mhz=md.bandwidth(g, T) / 1e6, band=band, trim=trim,
               kernel_pump_share=k["pump_share"], kernel_pump_tau_ns=k["pump_tau"] * 1e9)
    for j, x in enumerate(k["line"]):
        out[f"kernel_h{j}"] = x
    for j, x in enumerate(k["cell0"]):
        out[f"kernel_h0_{j}"] = x
    for j, x in enumerate(k["pattern"]):
        out[f"kernel_p{j}_ps"] = x * 1e12
    data = dict(t_ref=T, band=band, trim=trim, step=STEP, vctrl0=v0, bias_tau=blocks.bias_tau,
                step_kernels=k, r_tr=r_tr.tolist(), e_pre=pre.tolist(),
                **{f"r_model{name}": resp[name].tolist() for name, _ in MODEL_VARIANTS})
    return out, data


# ------------------------------------------------------------------------------- main
def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agreement"):
        print("usage: model_bench.py model|agreement", file=sys.stderr)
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
    if mode == "model":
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
    else:
        out, data = agreement(e, blocks)
        (e["dir"] / "step.json").write_text(json.dumps(data) + "\n")
        for k, v in out.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ms.MeasureError, md.ModelError) as exc:    # BenchError, CosimError
        print(f"model_bench: {exc}", file=sys.stderr)
        sys.exit(1)
