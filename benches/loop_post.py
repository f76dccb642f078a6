"""Post script of the loop bench: turns benches/loop.sp's waveforms into the loop's figures.

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR set to the
run folder; reads $SIGNOFF_DIR/loop.txt (wrdata: time, v(p0), v(p8), v(vctrl), v(clkout),
i_core) and $SIGNOFF_DIR/loop.param (tref, cycles), and
$SIGNOFF_VDD. Figures, one line each (defined in
benches/loop.sp's header): locked, spe_ps, duty_pct, power_mw, ref_spur_dbc, and for the reader
init_error_ps, pp_error_ps, dv_cycle_mv, vctrl_lock_v, f_out_mhz.
Any missing file, short waveform or unparsed line raises, so the bench fails rather than passes.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from odtap import measure as m  # noqa: E402

LAST = 20  # reference cycles judged at the end of the run


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    par = m.read_keyvals(run / "loop.param", ("tref", "cycles"))
    tref = par["tref"]
    if "SIGNOFF_VDD" not in os.environ:
        raise m.MeasureError("SIGNOFF_VDD is not set: the corner's supply is unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = m.read_wrdata(run / "loop.txt")
    t = m.column(w, "time")
    expected_end = par["cycles"] * tref
    if t[-1] < 0.99 * expected_end:
        raise m.MeasureError(f"the run stopped at {t[-1]:.4e} s, before its {expected_end:.4e} s")
    half = vdd / 2
    p0 = m.crossings(t, m.column(w, "v(p0)"), half, "rise", hysteresis=0.1 * vdd)
    p8 = m.crossings(t, m.column(w, "v(p8)"), half, "rise", hysteresis=0.1 * vdd)
    when, errs = m.phase_errors(p0, p8, tref)
    if errs.size < LAST + 2:
        raise m.MeasureError(f"only {errs.size} paired P8 edges")
    last = errs[-LAST:]
    # VCTRL once a cycle, half a period after each of the last P0 edges (away from pump pulses)
    p0_last = p0[p0 < t[-1] - tref / 2][-(LAST + 1):]
    vc = m.sample_once_a_cycle(t, m.column(w, "v(vctrl)"), p0_last + tref / 2)
    locked = m.is_locked(last, vc)
    clk = m.column(w, "v(clkout)")
    duty = m.duty_cycle(t, clk, half, last=4 * LAST)
    t1 = p0_last[-1] + tref / 2
    t0 = t1 - LAST * tref
    pwr = m.power(t, m.column(w, "i_core"), vdd, t0, t1)
    spur = m.spur_dbc(t[t <= t1], clk[t <= t1], 1.0 / tref, multiple=4, cycles=16)
    rises = m.crossings(t, clk, half, "rise")
    rises = rises[rises > t0]
    if rises.size < 3:
        raise m.MeasureError("CLKOUT has fewer than three rising edges in the last cycles")
    f_out = (rises.size - 1) / (rises[-1] - rises[0])
    print(f"locked = {locked}")
    print(f"spe_ps = {np.mean(last) * 1e12:.3f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"power_mw = {pwr * 1e3:.4f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    # the first edge crosses a line at rest (slower than the rest): the second shows the preset error
    print(f"init_error_ps = {errs[1] * 1e12:.1f}")
    print(f"pp_error_ps = {(last.max() - last.min()) * 1e12:.3f}")
    print(f"dv_cycle_mv = {np.max(np.abs(np.diff(vc))) * 1e3:.4f}")
    print(f"vctrl_lock_v = {vc[-1]:.4f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except m.MeasureError as exc:
        print(f"loop_post: {exc}", file=sys.stderr)
        sys.exit(1)
