"""Tests of the model's agreement with the transistor loop (odtap/agreement.py, the loop bench's
reference step): loop.sp's step settings, the loop's edge pairing by reference cycle, the settling
check before the step, and the scoring of the model and its variants. Inputs are synthetic with
known answers, or the cases in tests/cases."""
from pathlib import Path

import numpy as np
import pytest

from odtap import agreement as ag
from odtap import blocks as bl
from odtap import loopdeck as ld
from odtap import measure as ms
from odtap import model as md
from odtap import presets

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
T = 5e-9


def test_loop_deck_sets_its_parameters_and_step_zero_is_the_bench(tmp_path):
    e = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice")}
    text, params = ld.loop_deck(e, dict(ncyc=90, vinit=0.7123, step_ps=300, step_cycle=45))
    # loop.sp's own settings: plain numbers; its step starts after the longest count that the loop
    # bench runs at any corner (the presets)
    counts = [params["ncyc"]] + [p.ncyc for p in presets.PRESETS]
    print("cycle counts:", counts)
    assert params["step_ps"] == 0 and all(params["step_cycle"] > n for n in counts)
    assert ".param ncyc=90\n" in text and ".param vinit=0.7123\n" in text
    assert ".param step_ps=300\n" in text and ".param step_cycle=45\n" in text
    assert ".param band = 2\n" in text            # a setting not given keeps loop.sp's own line
    assert ".subckt odtap_core" in text and ".include circuits/odtap_core.spice" not in text
    assert text.count("\n.end\n") == 1
    assert "\ntran 6.25p $&tstop 0 6.25p\n" in text

def test_cycle_errors_pair_by_reference_cycle():
    k = np.arange(0, 40)
    p0 = ag.T_REF0 + k * T + 0.3e-9
    p0[20:] += 0.3e-9                          # a 300 ps reference step from cycle 20 on
    e_true = np.where(k == 20, -0.3e-9, 2e-12)
    p8 = (p0 + e_true)[1:]                     # no P8 edge before the first comparison
    k_of, ref_k = ag.cycle_errors(p0, p8, T)
    assert np.array_equal(ref_k, k)
    assert k_of[20] == pytest.approx(-0.3e-9)
    assert k_of[19] == pytest.approx(2e-12) and k_of[21] == pytest.approx(2e-12)
    assert 0 not in k_of
    with pytest.raises((ag.BenchError, ms.MeasureError)):
        ag.cycle_errors(np.delete(p0, 10), p8, T)    # a lost P0 edge

def step_kernel_record(b):
    """The measured tt blocks with cell 0's table (a tenth of the line) and realistic step
    kernels (the scale of the tt figures in the note "Model agreement")."""
    import dataclasses
    k = dict(line=[0.49, 0.42, 0.07, 0.02], cell0=[0.05, 0.6, 0.3, 0.05],
             pattern=[2.8e-12, -4.2e-12, -1.2e-12], pattern_step=ag.STEP, pump_share=0.63,
             pump_tau=3.5e-9, band=1, trim=3, vctrl=0.8158, dv=bl.KERN_DV)
    return dataclasses.replace(b, delay0={x: 0.1 * b.delay[x] for x in md.BANDS}, step_kernels=k)


def test_step_figures_score_the_model_and_its_variants():
    import dataclasses
    b = step_kernel_record(dataclasses.replace(md.Blocks.from_json(CASES / "blocks_tt.json"),
                                               bias_tau=2.2e-9))
    trim = md.band_trims()[1]
    v0 = md.lock_point(b, 1, T, 1, trim)[0]
    # the transistor response stood in for by the model with the kernels itself: zero for it,
    # and each variant without a part scores higher
    r = md.step_response(b, 1, trim, T, ag.STEP, 31, vctrl=v0)
    out, data = ag.step_figures(b, 1, trim, T, r, np.zeros(10), v0)
    print({k: round(out[k], 3) for k in ("step_error_pct", "step_error_pattern_pct", "step_error_line_pct",
                                         "step_error_lag_pct", "step_error_nolag_pct", "first_gap_nolag_pct")})
    assert out["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["first_gap_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["step_error_nolag_pct"] > 20 and out["step_error_lag_pct"] > 20
    assert out["step_error_line_pct"] > out["step_error_pattern_pct"] > 1
    assert out["model_first_ps"] == pytest.approx(r[1] * 1e12)
    assert out["bias_tau_ns"] == pytest.approx(2.2)
    assert out["kernel_h0"] == pytest.approx(0.49) and out["kernel_p1_ps"] == pytest.approx(-4.2)
    assert out["bw_loop_nolag_mhz"] == pytest.approx(out["bw_formula_mhz"], rel=0.01)
    assert len(data["r_model_nolag"]) == len(data["r_tr"]) == len(data["r_model"]) == 31
    with pytest.raises(ag.BenchError):
        ag.step_figures(dataclasses.replace(b, step_kernels=None), 1, trim, T, r, np.zeros(10), v0)
    with pytest.raises(ag.BenchError):
        ag.step_figures(dataclasses.replace(b, bias_tau=None), 1, trim, T, r, np.zeros(10), v0)

def test_pre_step_slope_known_answer():
    n = np.arange(10)
    assert ag.pre_slope(1e-12 + 0.05e-12 * n) == pytest.approx(0.05e-12)
    assert ag.pre_slope(3e-12 - 0.01e-12 * n) == pytest.approx(-0.01e-12)
    # a drift of 0.05 ps a cycle is over the bound, 0.01 ps under it, either sign
    assert abs(ag.pre_slope(0.05e-12 * n)) > ag.PRE_SLOPE_MAX > abs(ag.pre_slope(-0.01e-12 * n))
    with pytest.raises(ag.BenchError):
        ag.pre_slope(np.array([1e-12, np.nan, 0, 0]))
    with pytest.raises(ag.BenchError):
        ag.pre_slope(np.array([1e-12, 0]))


# ---- the comparison on a loop run's waveforms (odtap.agreement.compare) --------------------------
VDD = 1.8


def _clock(t, rise, tr=40e-12):
    """A clock whose rising VDD/2 crossings are `rise`, high for 2 ns after each."""
    v = np.zeros_like(t)
    for r in rise:
        for x, lo, hi in ((r, 0.0, VDD), (r + 2e-9, VDD, 0.0)):
            after = t >= x - tr / 2
            v[after] = lo + (hi - lo) * np.clip((t[after] - (x - tr / 2)) / tr, 0.0, 1.0)
    return v


def write_loop_run(path, errors, step_cycle, ncyc, d0=0.3e-9):
    """benches/loop.sp's loop.txt for a loop whose comparison at the P0 edge of reference cycle n
    reads errors[n] (P8 launched one cycle before), REF stepped by ag.STEP from cycle step_cycle on."""
    t = np.arange(0.0, ncyc * T + 1e-12, 5e-12)
    k = np.arange(ncyc)
    p0 = ag.T_REF0 + k * T + d0 + np.where(k >= step_cycle, ag.STEP, 0.0)
    p8 = p0[1:] + np.asarray(errors)[1:ncyc]
    p8 = p8[p8 < t[-1] - 0.5e-9]
    cols = {"v(p0)": _clock(t, p0[p0 < t[-1] - 0.5e-9]), "v(p8)": _clock(t, p8),
            "v(vctrl)": np.full_like(t, 0.97)}
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in np.column_stack([t] + list(cols.values()))]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def kernel_blocks():
    import dataclasses
    b = step_kernel_record(dataclasses.replace(md.Blocks.from_json(CASES / "blocks_tt.json"),
                                               bias_tau=2.2e-9))
    return b, md.band_trims()[1]


def test_compare_scores_a_loop_that_answers_as_the_model(tmp_path, kernel_blocks):
    """A transistor loop that answers the step exactly as the model does scores 0 %; one at 1.5
    times the model's amplitude scores 33 %; one that drifts by 0.05 ps a cycle before the step, or
    a run that follows the step for fewer than 3 model time constants, gives no figure."""
    b, trim = kernel_blocks
    v0 = md.lock_point(b, 1, T, 1, trim)[0]
    step_cycle, ncyc = 30, 62
    r = md.step_response(b, 1, trim, T, ag.STEP, ncyc - step_cycle, vctrl=v0)
    spe = 2.0e-12
    errors = np.full(ncyc, spe)
    errors[step_cycle:] += r
    e = dict(vdd=VDD, dir=tmp_path, SIGNOFF_CORNER="tt")
    write_loop_run(tmp_path / "loop.txt", errors, step_cycle, ncyc)
    out, data = ag.compare(e, b, 1, trim, T, step_cycle, ncyc, tmp_path / "loop.txt")
    print({k: round(out[k], 3) for k in ("step_error_pct", "tau_tr_ns", "tau_model_ns", "pre_pp_ps")})
    assert out["step_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert out["pre_pp_ps"] == pytest.approx(0.0, abs=0.05) and out["post_cycles"] == ncyc - 1 - step_cycle
    assert len(data["r_tr"]) == ncyc - 1 - step_cycle
    # the transistor loop's answer 1.5 times the model's, with the same time constant: the gap,
    # half the model's peak, is a third of the transistors' peak
    big = np.full(ncyc, spe)
    big[step_cycle:] += 1.5 * r
    write_loop_run(tmp_path / "loop.txt", big, step_cycle, ncyc)
    out, _ = ag.compare(e, b, 1, trim, T, step_cycle, ncyc, tmp_path / "loop.txt")
    assert out["step_error_pct"] == pytest.approx(100 / 3, abs=1.0)
    # a drift before the step
    drift = errors + 0.05e-12 * np.arange(ncyc)
    write_loop_run(tmp_path / "loop.txt", drift, step_cycle, ncyc)
    with pytest.raises(ag.BenchError, match="not settled before the step"):
        ag.compare(e, b, 1, trim, T, step_cycle, ncyc, tmp_path / "loop.txt")
    # too few cycles after the step for the model's time constant (about 8.6 cycles here)
    short = step_cycle + 20
    write_loop_run(tmp_path / "loop.txt", errors[:short], step_cycle, short)
    with pytest.raises(ag.BenchError, match="raise the preset's post cycles"):
        ag.compare(e, b, 1, trim, T, step_cycle, short, tmp_path / "loop.txt")
