"""Post script of the loop bench: turns benches/loop.sp's waveforms into the loop's figures.

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR set to the
run folder; reads $SIGNOFF_DIR/loop.txt (wrdata: time, v(p0), v(p8), v(vctrl), v(clkout),
i_core, v(wlo), v(whi)), $SIGNOFF_DIR/loopdiag.txt (the detector's inner clocks, UP, DN, taps P1..P7, the
combiner's output and REF, on the same time points), $SIGNOFF_DIR/loop.param (tref, cycles) and
$SIGNOFF_VDD. Edges are rising crossings of VDD/2.
P0 and P8 edges are tracked (odtap.measure.track_edges): the k-th P8 rising edge is the k-th P0
rising edge after it crossed the line (the first included), so a line settled at two periods
reads as two periods. Figures, one line each, over the last 20 reference cycles:
  locked              1 when the phase error varies by under 10 ps peak to peak, VCTRL (sampled
                      half a period after each P0 edge) moves under 1 mV from cycle to cycle, and
                      every line delay t(P8_k) - t(P0_k) lies within T/16 of one period; else 0
  line_delay_periods  mean line delay t(P8_k) - t(P0_k), in reference periods
  spe_ps              static phase error: mean of t(P8_k) - t(P0_(k+1)) at the detector's inputs
  period_dev_ps       CLKOUT's period (rising edge to rising edge at the buffer's load) farthest
                      from T/4, minus T/4, sign kept, over the last 80 output periods
  duty_pct            CLKOUT high time over period, last 80 output cycles
  power_mw            mean VDD power of odtap_core
  ref_spur_dbc        largest spur at f_out -+ f_ref against the carrier, last 16 cycles
and for the reader init_error_ps, pp_error_ps, dv_cycle_mv, vctrl_lock_v, f_out_mhz,
wlo_high_cycles and whi_high_cycles (of the judged cycles, those in which the window detector's
WLO or WHI reads high half a period after P0: 0 when the lock lies inside the window), and the
breakdown figures of breakdown() below (the detector's input paths, the pump's switch pulses,
the line's hops, CLKOUT's channels).
A run with a reference phase step (loop.param's step_ps not 0, from reference cycle step_cycle on:
the loop bench's) is judged on its waveforms up to step_cycle reference periods, before the step's
first REF edge (at 1 ns + step_cycle T): the same cycles, and the same figures, as a run that
ended there; the step's response is odtap/agreement.py's.
Any missing file, short waveform, unparsed line or edge that can't be followed raises, so the
bench fails rather than passes.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap import measure as m  # noqa: E402

LAST = 20  # reference cycles judged at the end of the run


def judged_end(param) -> float | None:
    """The time up to which a run is judged: step_cycle * tref when loop.param records a reference
    step (step_ps not 0, step_cycle under cycles), else None (the whole run). A record with one of
    step_cycle and step_ps and not the other raises."""
    text = Path(param).read_text()
    has = [("step_cycle =" in text), ("step_ps =" in text)]
    if not any(has):
        return None
    if not all(has):
        raise m.MeasureError(f"{param}: step_cycle and step_ps go together")
    par = m.read_keyvals(param, ("tref", "cycles", "step_cycle", "step_ps"))
    if par["step_ps"] == 0:
        return None
    if not 22 <= par["step_cycle"] < par["cycles"]:
        raise m.MeasureError(f"{param}: the step at cycle {par['step_cycle']:g} of {par['cycles']:g}")
    return par["step_cycle"] * par["tref"]


def cut_at(w: dict, t_end: float | None) -> dict:
    """The wrdata columns up to t_end (every column cut at the same time points)."""
    if t_end is None:
        return w
    t = m.column(w, "time")
    keep = t <= t_end
    return {k: np.asarray(v)[keep] for k, v in w.items()}


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    par = m.read_keyvals(run / "loop.param", ("tref", "cycles"))
    tref = par["tref"]
    if "SIGNOFF_VDD" not in os.environ:
        raise m.MeasureError("SIGNOFF_VDD is not set: the corner's supply is unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    cut = judged_end(run / "loop.param")
    w = cut_at(m.read_wrdata(run / "loop.txt"), cut)
    t = m.column(w, "time")
    expected_end = par["cycles"] * tref if cut is None else cut
    if t[-1] < 0.99 * expected_end:
        raise m.MeasureError(f"the run stopped at {t[-1]:.4e} s, before its {expected_end:.4e} s")
    half = vdd / 2
    p0 = m.crossings(t, m.column(w, "v(p0)"), half, "rise", hysteresis=0.1 * vdd)
    p8 = m.crossings(t, m.column(w, "v(p8)"), half, "rise", hysteresis=0.1 * vdd)
    delays = m.track_edges(p0, p8, tref, t_end=t[-1])
    when, errs = m.phase_errors(p0, p8, tref, t_end=t[-1])
    if errs.size < LAST + 2:
        raise m.MeasureError(f"only {errs.size} tracked P8 edges")
    last = errs[-LAST:]
    delays_last = delays[-LAST:]
    # VCTRL once a cycle, half a period after each of the last P0 edges (away from pump pulses)
    p0_last = p0[p0 < t[-1] - tref / 2][-(LAST + 1):]
    vc = m.sample_once_a_cycle(t, m.column(w, "v(vctrl)"), p0_last + tref / 2)
    locked = m.locked_one_period(last, vc, delays_last, tref)
    clk = m.column(w, "v(clkout)")
    duty = m.duty_cycle(t, clk, half, last=4 * LAST)
    t1 = p0_last[-1] + tref / 2
    t0 = t1 - LAST * tref
    pwr = m.power(t, m.column(w, "i_core"), vdd, t0, t1)
    spur = m.spur_dbc(t[t <= t1], clk[t <= t1], 1.0 / tref, multiple=4, cycles=16)
    rises_all = m.crossings(t, clk, half, "rise")
    rises = rises_all[rises_all > t0]
    if rises.size < 3:
        raise m.MeasureError("CLKOUT has fewer than three rising edges in the last cycles")
    f_out = (rises.size - 1) / (rises[-1] - rises[0])
    # CLKOUT's periods, rising edge to rising edge at the buffer's load, over the same 20 cycles
    dev = m.period_deviation(rises_all[rises_all <= t1], tref / 4, last=4 * LAST)
    print(f"locked = {locked}")
    print(f"line_delay_periods = {np.mean(delays_last) / tref:.4f}")
    print(f"spe_ps = {np.mean(last) * 1e12:.3f}")
    print(f"period_dev_ps = {dev * 1e12:.2f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"power_mw = {pwr * 1e3:.4f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    # the first edge crosses a line at rest (slower than the rest): the second shows the preset error
    print(f"init_error_ps = {errs[1] * 1e12:.1f}")
    print(f"pp_error_ps = {(last.max() - last.min()) * 1e12:.3f}")
    print(f"dv_cycle_mv = {np.max(np.abs(np.diff(vc))) * 1e3:.4f}")
    print(f"vctrl_lock_v = {vc[-1]:.4f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    for name in ("wlo", "whi"):
        level = m.sample_once_a_cycle(t, m.column(w, f"v({name})"), p0_last[1:] + tref / 2)
        print(f"{name}_high_cycles = {int(np.sum(level > half))}")
    for name, value in breakdown(run, t, half, vdd, p0, p8, errs.size, tref, rises_all,
                                 np.mean(delays_last)).items():
        print(f"{name} = {value:.2f}")
    return 0


def breakdown(run: Path, t, half: float, vdd: float, p0, p8, n_err: int, tref: float, clk_rise,
              line_delay: float) -> dict:
    """Reader figures, in ps, from loopdiag.txt over the judged cycles: where the phase error and
    CLKOUT's periods come from. Each judged tracked edge k (P8_k against P0_(k+1)) is followed
    into the detector (its input tap-load inverter and clock driver, ck_u and ck_d, then UP and DN)
    and along the line (P0_k -> P1 -> ... -> P8_k), and each odd tap into CLKOUT (the output
    buffer inverts, so CLKOUT rises on P1 P3 P5 P7):
      det_in_skew_ps   mean of (ck_d - P8_k) - (ck_u - P0_(k+1)): the detector's FB input path
                       later than its REF input path (loads and slopes of P8 and P0)
      det_ff_skew_ps   mean of (DN - ck_d) - (UP - ck_u): the flip-flops and output pairs
      updn_skew_ps     mean of DN - UP (rising edges at the pump's switches): the skew at which
                       the pump delivers no net charge; spe = updn - det_in - det_ff
      hop01_dev_ps     the P0 -> P1 hop minus the mean of the eight hops
      hop_dev_max_ps   the hop farthest from the mean of the eight, sign kept
      chan_spread_ps   CLKOUT's four channels (odd tap rise to CLKOUT rise): largest minus
                       smallest mean delay
      chan1_dev_ps     channel P1's delay minus the mean of the four
    A missing file or column, or an edge that can't be followed, raises.
    """
    d = cut_at(m.read_wrdata(run / "loopdiag.txt"), t[-1])
    td = m.column(d, "time")
    if td.shape != t.shape or np.any(td != t):
        raise m.MeasureError("loopdiag.txt and loop.txt do not share their time points")

    def rises(name):
        return m.crossings(t, m.column(d, name), half, "rise", hysteresis=0.1 * vdd)

    k = np.arange(n_err)[-LAST:]
    p8k, p0n = p8[k], p0[k + 1]
    ckd = m.next_edges(p8k, rises("v(xcore.xpfd.ck_d)"), tref / 4, "detector FB clock edges")
    cku = m.next_edges(p0n, rises("v(xcore.xpfd.ck_u)"), tref / 4, "detector REF clock edges")
    dn = m.next_edges(ckd, rises("v(xcore.dn)"), tref / 4, "DN edges")
    up = m.next_edges(cku, rises("v(xcore.up)"), tref / 4, "UP edges")
    taps = [p0[k]]
    hop = line_delay / 4  # twice a hop: a tap edge later than that is lost
    for j in range(1, 8):
        taps.append(m.next_edges(taps[-1], rises(f"v(xcore.p{j})"), hop, f"P{j} edges"))
    taps.append(m.next_edges(taps[-1], p8, hop, "P8 edges"))
    if np.any(np.abs(taps[-1] - p8k) > 1e-15):
        raise m.MeasureError("following the taps reached other P8 edges than the tracked ones")
    hops = np.mean(np.diff(np.asarray(taps), axis=0), axis=1)
    hop_dev = hops - hops.mean()
    chan = np.array([np.mean(m.next_edges(taps[j], clk_rise, tref / 4, "CLKOUT edges") - taps[j])
                     for j in (1, 3, 5, 7)])
    ps = 1e12
    return {
        "det_in_skew_ps": np.mean((ckd - p8k) - (cku - p0n)) * ps,
        "det_ff_skew_ps": np.mean((dn - ckd) - (up - cku)) * ps,
        "updn_skew_ps": np.mean(dn - up) * ps,
        "hop01_dev_ps": hop_dev[0] * ps,
        "hop_dev_max_ps": hop_dev[int(np.argmax(np.abs(hop_dev)))] * ps,
        "chan_spread_ps": (chan.max() - chan.min()) * ps,
        "chan1_dev_ps": (chan[0] - chan.mean()) * ps,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except m.MeasureError as exc:
        print(f"loop_post: {exc}", file=sys.stderr)
        sys.exit(1)
