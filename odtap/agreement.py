"""The model against the transistor loop on a reference phase step (the loop bench's step).

benches/loop_bench.py runs the corner's closed transistor loop (benches/loop.sp) from its preset
start: the settling, the 20 judged cycles, then a reference delay step of STEP = 300 ps on REF's
edges from reference cycle step_cycle on (the cycle after the judged ones), and the cycles of its
response. While the loop deck runs, the same bench measures, in the same run and at the same
corner, the blocks that the model's step needs (measure_step_blocks): odtap.blocks.measure_blocks
in its "agreement" plan (the line's four band decks, the pump's COMP = 1 tables at the logic's
reset codes, the detector's reset time, the loop capacitance over VCTRL, the reset level and the
window detector), then the five short decks of the step kernels at the step's operating point (the
preset's band and trim, VCTRL at the model's lock point there; odtap.blocks "step kernels"). No
figure comes from another bench's run. compare() then runs the model's step from its own lock
point (odtap.model.step_response) and scores it against the transistor loop's (step_figures).

The transistor response: the phase error t(P8) - t(P0) of each comparison, by the reference cycle
of its P0 edge (cycle_errors), from 10 cycles before the step on, minus the mean of those 10; the
loop must be settled there: under PRE_PP_MAX peak to peak and a least-squares slope under
PRE_SLOPE_MAX a cycle either way (a drift of 0.1 ps a cycle left in the response moves tau_tr by
about 7 %, this bound by about 1.4 %), or the comparison fails. The model's response: the run
with the step minus the same run without it (odtap.model.step_response).

The figures (step_figures; the row reads step_error_pct):
  step_error_pct   odtap.model.step_error_pct: the larger of |tau_model / tau_tr - 1| and the
                   largest gap between the two responses from the first cycle after the step on
                   (the step's own cycle, where both detectors see the step, left out) as a share
                   of the transistor response's peak over those cycles, in %. The model is
                   odtap.model's with the step kernels measured in this run (every part: the line
                   kernel with cell 0, the pattern term, the pump's split)
  step_error<v>_pct, tau_model<v>_ns, tau_err<v>_pct, gap<v>_pct, first_gap<v>_pct,
  model<v>_first_ps, model<v>_peak_ps   the same figures of each model variant (MODEL_VARIANTS;
                   <v> empty: the row's model): _pattern without the pump's split, _line the line
                   kernel alone, _lag the earlier model with the bias lag and no kernels, _nolag
                   the first-order loop; first_gap: the gap in the first cycle after the step
  tau_tr_ns, tau_model_ns   time constants of the decay after the step (odtap.model.tau_1e: from
                   each response's peak after the step cycle to 1/e of it)
  tau_fit_tr_ns, tau_fit_model_ns, decay_tr, decay_model   for the reader: a fit of ln|response|
                   from the transistor response's peak on while it keeps its sign above the noise
                   floor (three times the pre-step peak to peak, at least 0.3 ps), the same cycles
                   for both; it moves with the floor, which is why it is not the row's
  gap_pct, gap_step_pct, vctrl_step_v, vctrl_model_v, fit_from_cycle, fit_cycles, pre_pp_ps,
  pre_slope_ps_per_cycle, step_cycle, loop_cycles, post_cycles, post_taus   for the reader
  kernel_h<k>, kernel_h0_<k>, kernel_p<k>_ps, kernel_pump_share, kernel_pump_tau_ns   the kernels
                   the model took; bias_tau_ns, lag_abar, lag_beta, bw_loop_lag_mhz,
                   bw_loop_nolag_mhz, bw_formula_mhz: the lag and the linearised loop there
  spe_comp_kernels_ps   for the reader: the model's static error with the kernels (a closed run
                   of 600 cycles at the step's band and trim): the kernels leave it as it is
  search_band_200  for the reader: the band of the static search (odtap.search, the logic's order
                   and window check) on this run's blocks at 200 MHz, beside the preset's band
  and, for the reader, the block decks' own figures (benches/model_bench.py's docstring, "Block
  measurements") and the step-kernel decks' (kern_H<k>, kern_H0_<k>, kern_final_ps,
  kern_final_table_ps, pattern_<k>_ps, pattern_line_<j>_ps, pattern_cell0_<j>_ps,
  pump_split_share, pump_split_tau_ns, pump_split_end_mv, pump_split_final_mv, kern_win_lo_ps,
  kern_win_hi_ps: odtap/blocks.py, section "step kernels").
The responses and the kernels go to $SIGNOFF_DIR/step.json (scripts/model_plots.py's step plot).
"""
from __future__ import annotations

import dataclasses
import json
import math

import numpy as np

from odtap import blocks as bl
from odtap import measure as ms
from odtap import model as md
from odtap import search as srch
from odtap.blocks import BenchError, git_commit

STEP = 300e-12                    # s, the reference delay step
T_REF0 = 1e-9                     # s, loop.sp's first REF rise (reference cycle k rises at T_REF0 + k T)
PRE_CYCLES = 10                   # cycles before the step: the response's baseline and the settling check
PRE_PP_MAX = 2e-12                # s: the transistor loop's error over those cycles, peak to peak
PRE_SLOPE_MAX = 0.02e-12          # s a cycle: ... and its least-squares slope there
POST_TAUS = 3.0                   # the response is followed for at least this many model time constants
#                                   (the presets' post cycles give 3.5 and a tenth more on the model
#                                   bench's blocks of 3e78275)
MODEL_VARIANTS = (                # the model's step responses scored (name, Loop keywords)
    ("", {}),                                          # the step kernels, every part: the row's
    ("_pattern", dict(parts=("line", "pattern"))),     # for the reader: without the pump's split
    ("_line", dict(parts=("line",))),                  # ... the line kernel (and cell 0) alone
    ("_lag", dict(parts=())),                          # ... the bias lag (Blocks.bias_tau) instead
    ("_nolag", dict(parts=(), bias_tau=0.0)),          # ... the first-order loop
)


def measure_step_blocks(e: dict, band: int, trim: int, T: float) -> tuple[md.Blocks, dict]:
    """The blocks that the model's step needs, measured in this run (module docstring): the
    Blocks record with its step kernels (also written to $SIGNOFF_DIR/blocks_step.json) and the
    measurement's figures for the reader."""
    blocks, info = bl.measure_blocks(e, "agreement")
    lp = md.lock_point(blocks, band, T, 1, trim)
    if lp is None:
        raise BenchError(f"the model: band {band} with trim {trim} does not lock {T * 1e9:.2f} ns in "
                         "the window on this run's blocks")
    v0 = lp[0]
    folders = bl.step_kernel_folders(e, blocks, band, trim, v0, STEP)
    kern, kinfo = bl.step_kernels(e, folders, blocks, band, trim, v0, STEP)
    try:
        blocks = dataclasses.replace(blocks, step_kernels=kern)
    except md.ModelError as exc:
        raise BenchError(f"step kernels: {exc}") from None
    blocks.to_json(e["dir"] / "blocks_step.json")
    info = {**info, **kinfo}
    try:
        found = srch.search(blocks, T, window=blocks.held_window(), trims=md.band_trims())
        if found.band is not None:
            info["search_band_200"] = found.band
    except md.ModelError:
        pass
    return blocks, info


def model_tau_cycles(blocks: md.Blocks, band: int, trim: int, v0: float) -> float:
    """The model's time constant at its lock point v0, in cycles: -1 / ln(1 - g)."""
    g = md.loop_gain(blocks, band, v0, 1, trim)
    if not 0 < g < 1:
        raise BenchError(f"loop gain g = {g:.4g} a cycle: not a first-order loop's")
    return -1 / math.log(1 - g)


def compare(e: dict, blocks: md.Blocks, band: int, trim: int, T: float, step_cycle: int,
            ncyc: int, loop_txt) -> tuple[dict, dict]:
    """The transistor loop's response in loop_txt (benches/loop.sp's wrdata, with the step from
    reference cycle step_cycle on, ncyc cycles in all) against the model's: the figures and the
    record for step.json."""
    w = ms.read_wrdata(loop_txt)
    t = ms.column(w, "time")
    if t[-1] < 0.99 * ncyc * T:
        raise BenchError(f"the loop run stopped at {t[-1]:.4e} s")
    vdd = e["vdd"]
    p0 = ms.crossings(t, ms.column(w, "v(p0)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    p8 = ms.crossings(t, ms.column(w, "v(p8)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    k_of, ref_k = cycle_errors(p0, p8, T)
    ks = np.arange(step_cycle - PRE_CYCLES, ncyc - 1)
    if any(k not in k_of for k in ks):
        raise BenchError("the loop run lacks a paired P8 edge in the cycles around the step")
    e_tr = np.array([k_of[k] for k in ks])
    pre = e_tr[:PRE_CYCLES]
    slope = pre_slope(pre)
    if np.ptp(pre) > PRE_PP_MAX or abs(slope) > PRE_SLOPE_MAX:
        (e["dir"] / "step.json").write_text(json.dumps(dict(e_tr=e_tr.tolist(), step_cycle=step_cycle,
                                                            failed=True)) + "\n")
        raise BenchError(f"the transistor loop is not settled before the step: over the {PRE_CYCLES} "
                         f"cycles before it {np.ptp(pre) * 1e12:.3f} ps peak to peak (at most "
                         f"{PRE_PP_MAX * 1e12:g}) and a slope of {slope * 1e12:+.4f} ps a cycle (at most "
                         f"{PRE_SLOPE_MAX * 1e12:g} either way)")
    r_tr = e_tr[PRE_CYCLES:] - pre.mean()
    lp = md.lock_point(blocks, band, T, 1, trim)
    if lp is None:
        raise BenchError(f"band {band} does not lock {T * 1e9:.2f} ns in the window (model)")
    v0 = lp[0]
    tau_c = model_tau_cycles(blocks, band, trim, v0)
    post = ncyc - 1 - step_cycle
    if post < POST_TAUS * tau_c:
        raise BenchError(f"the run follows the step for {post} cycles, under {POST_TAUS:g} of the "
                         f"model's time constants ({tau_c:.2f} cycles): raise the preset's post cycles")
    j_prev = int(np.flatnonzero(ref_k == step_cycle - 1)[0])
    v_tr = float(ms.sample_once_a_cycle(t, ms.column(w, "v(vctrl)"), np.array([p0[j_prev] + T / 2]))[0])
    out, data = step_figures(blocks, band, trim, T, r_tr, pre, v0)
    out.update(vctrl_step_v=v_tr, step_cycle=step_cycle, loop_cycles=ncyc, post_cycles=post,
               post_taus=post / tau_c, pre_pp_ps=float(np.ptp(pre)) * 1e12,
               pre_slope_ps_per_cycle=slope * 1e12,
               spe_comp_kernels_ps=md.closed_spe(blocks, band, T, 1, trim)[0] * 1e12)
    data.update(run=str(e["dir"]), commit=git_commit(), corner=e["SIGNOFF_CORNER"], step_cycle=step_cycle,
                vctrl_tr=v_tr, figures=out)
    return out, data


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


