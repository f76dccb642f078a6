"""Tests of the sampled model (odtap/model.py) on synthetic Blocks with known answers, and of the
agreement's figures (decay fit, time constant, step error)."""
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from odtap import model as md

T = 5e-9
VG = np.round(np.arange(0.30, 1.80 + 1e-9, 0.01), 4)
KDL = 3e-9          # s/V: linear line, D = D0 - KDL * V
I0 = 40e-6
C = 1.6e-12
TRST = 150e-12


def linear_blocks(iup=I0, idn=I0, idn_fallback=None, d_at_085=T, grid=VG, **kw):
    """Bands b: D(V) = d_at_085 * (1 + 0.3 b) - KDL (V - 0.85); constant pump currents."""
    delay = {b: d_at_085 * (1 + 0.3 * b) - KDL * (grid - 0.85) for b in md.BANDS}
    up = {(c, k): np.full(grid.size, iup * (4 + k) / 8) for c in (0, 1) for k in md.CODES}
    dn = {}
    for c in (0, 1):
        for k in md.CODES:
            i = idn if c == 1 or idn_fallback is None else idn_fallback
            dn[(c, k)] = np.full(grid.size, i * (4 + k) / 8)
    args = dict(corner="test", vdd=1.8, vgrid=grid, delay=delay, iup=up, idn=dn, t_rst=TRST,
                c_loop=C, v_reset=1.8)
    args.update(kw)
    return md.Blocks(**args)


def test_per_cycle_factor_is_one_minus_g():
    b = linear_blocks()
    g_expected = I0 * KDL / C              # trim 4: (4 + 4) / 8 * I0
    assert md.loop_gain(b, 0, 0.85, 1, 4) == pytest.approx(g_expected, rel=1e-6)
    loop = md.Loop(b, T, vctrl=0.85 + 0.005)      # D = T - 40 ps: e < 0
    ctl = md.Controls(band=0, trim=4)
    e = [loop.step(ctl).phase_error for _ in range(8)]
    ratios = np.array(e[1:]) / np.array(e[:-1])
    assert np.allclose(ratios, 1 - g_expected, rtol=1e-9)
    assert e[0] == pytest.approx(-KDL * 0.005, rel=1e-9)
    # positive error too, and trim 0 halves the current and so g
    loop = md.Loop(b, T, vctrl=0.85 - 0.005)
    e = [loop.step(md.Controls(band=0, trim=0)).phase_error for _ in range(5)]
    assert np.allclose(np.array(e[1:]) / np.array(e[:-1]), 1 - g_expected / 2, rtol=1e-9)


def test_bandwidth_formula():
    g = 0.12
    assert md.bandwidth(g, T) == pytest.approx(-math.log(0.88) / (2 * math.pi * T))
    assert md.bandwidth(g, 2 * T) == pytest.approx(md.bandwidth(g, T) / 2)
    for bad in (0.0, 1.0, -0.1, 1.5):
        with pytest.raises(md.ModelError):
            md.bandwidth(bad, T)


@pytest.mark.parametrize("idn_over_iup", [1.05, 0.95])
def test_static_error_sign_and_size(idn_over_iup):
    b = linear_blocks(idn=I0 * idn_over_iup)
    if idn_over_iup > 1:
        expect = TRST * (idn_over_iup - 1)                   # P8 late: UP wider
    else:
        expect = TRST * (idn_over_iup - 1) / idn_over_iup    # P8 early: DN wider
    assert md.static_error(I0, I0 * idn_over_iup, TRST) == pytest.approx(expect)
    assert (expect > 0) == (idn_over_iup > 1)
    v, spe = md.lock_point(b, 0, T, 1, 4)
    assert spe == pytest.approx(expect, rel=1e-9)
    # the closed-loop model settles on the same error
    loop = md.Loop(b, T, vctrl=v + 0.01)
    e = [loop.step(md.Controls(band=0, trim=4)).phase_error for _ in range(400)]
    assert e[-1] == pytest.approx(expect, rel=1e-6)


def test_comp_settings_use_their_own_tables():
    b = linear_blocks(idn=I0, idn_fallback=I0 * 1.10)
    _, spe1 = md.lock_point(b, 0, T, 1, 4)
    _, spe0 = md.lock_point(b, 0, T, 0, 4)
    assert spe1 == pytest.approx(0.0, abs=1e-18)
    assert spe0 == pytest.approx(TRST * 0.10, rel=1e-9)
    loop = md.Loop(b, T, vctrl=0.86)
    e = [loop.step(md.Controls(band=0, trim=4, comp=0)).phase_error for _ in range(400)]
    assert e[-1] == pytest.approx(TRST * 0.10, rel=1e-6)


@pytest.mark.parametrize("d,code", [(T, 12), (2 * T, 10), (0.6 * T, 8), (0.55 * T, 0), (0.9 * T, 12),
                                    (1.1 * T, 12), (0.75 * T, 8)])
def test_tap_codes(d, code):
    assert md.tap_code(d, T) == code


def test_tap_code_bits_are_taps_1_3_5_7():
    # D = 0.7 T: P1 at 0.0875 T (low), P3 0.2625 T (low), P5 0.4375 T (low), P7 0.6125 T (high)
    assert md.tap_code(0.7 * T, T) == 0b1000
    # D = 1.5 T: P1 0.1875 (0), P3 0.5625 (1), P5 0.9375 (1), P7 1.3125 -> 0.3125 (0)
    assert md.tap_code(1.5 * T, T) == 0b0110


def test_harmonic_lock_is_representable():
    """A line started near two periods with the detector on locks at D = 2T (e = D - 2T)."""
    b = linear_blocks(d_at_085=2 * T)
    loop = md.Loop(b, T, vctrl=0.85 + 0.01)
    ctl = md.Controls(band=0, trim=4)
    for _ in range(300):
        c = loop.step(ctl)
    assert loop.k == 2
    assert c.delay == pytest.approx(2 * T, abs=1e-13)
    assert c.samples == 10


def test_large_error_saturates_and_slips():
    """A line much too slow after PFDEN: the error saturates at T - t_rst and the pairing slips."""
    b = linear_blocks()
    loop = md.Loop(b, T, vctrl=0.85)
    loop.step(md.Controls(pfd_en=0))
    # jump the reference period down so that D = 1.98 T' (P8 far late: e > T' - t_rst)
    loop.t_ref = T / 1.98
    loop.k = 1
    c = loop.step(md.Controls(band=0, trim=4))
    assert loop.saturated == 1
    assert loop.k == 2
    w_up, w_dn, sat = md.pulse_widths(c.phase_error, TRST, loop.t_ref)
    assert sat and w_up - w_dn == pytest.approx(loop.t_ref - TRST)


def test_startup_from_reset_dn_first_and_locks():
    b = linear_blocks()
    seq = md.Sequencer(band=0, trim=4)
    cycles, loop = md.run_startup(b, 5.6e-9, seq, 800)
    assert all(c.vctrl == pytest.approx(1.8) for c in cycles[:seq.reset_cycles])
    first = cycles[seq.reset_cycles + 1]
    assert first.phase_error < 0                    # P8 first: DN
    assert cycles[-1].samples == 12
    assert abs(cycles[-1].phase_error) < 1e-12
    assert seq.locked_at is not None


def test_pfd_off_holds_vctrl():
    b = linear_blocks()
    loop = md.Loop(b, T, vctrl=0.7)
    for _ in range(5):
        c = loop.step(md.Controls(pfd_en=0))
    assert c.vctrl == 0.7


def test_phase_step_gives_one_cycle_of_error():
    b = linear_blocks()
    v, _ = md.lock_point(b, 0, T, 1, 4)
    loop = md.Loop(b, T, vctrl=v)
    loop.k = 1
    ctl = md.Controls(band=0, trim=4)
    loop.phase_step(100e-12)
    e = [loop.step(ctl).phase_error for _ in range(6)]
    g = I0 * KDL / C
    assert e[0] == pytest.approx(-100e-12, abs=1e-15)
    assert e[1] == pytest.approx(g * 100e-12, rel=1e-6)
    assert e[2] == pytest.approx(g * (1 - g) * 100e-12, rel=1e-6)


def test_table_not_spanning_the_window_raises():
    with pytest.raises(md.ModelError):
        linear_blocks(grid=np.round(np.arange(0.55, 1.8, 0.01), 4))
    with pytest.raises(md.ModelError):
        linear_blocks(grid=np.round(np.arange(0.3, 1.15, 0.01), 4))


def test_non_monotonic_or_negative_tables_raise():
    b = linear_blocks()
    d = dict(b.delay)
    d[2] = d[2].copy()
    d[2][50] = d[2][49] + 1e-12
    with pytest.raises(md.ModelError):
        dataclasses.replace(b, delay=d)
    up = dict(b.iup)
    up[(1, 3)] = up[(1, 3)].copy()
    up[(1, 3)][60] = -1e-6
    with pytest.raises(md.ModelError):
        dataclasses.replace(b, iup=up)


def test_json_round_trip_and_bad_files(tmp_path):
    b = linear_blocks()
    p = tmp_path / "blocks.json"
    b.to_json(p)
    b2 = md.Blocks.from_json(p)
    assert b2.corner == "test" and b2.t_rst == TRST and np.array_equal(b2.delay[3], b.delay[3])
    assert b2.iup[(0, 7)][0] == b.iup[(0, 7)][0]
    text = p.read_text()
    (tmp_path / "trunc.json").write_text(text[: len(text) // 2])
    with pytest.raises(md.ModelError):
        md.Blocks.from_json(tmp_path / "trunc.json")
    (tmp_path / "garbled.json").write_text(text.replace('"t_rst"', '"t_rsx"'))
    with pytest.raises(md.ModelError):
        md.Blocks.from_json(tmp_path / "garbled.json")
    doc = json.loads(text)
    del doc["idn"]["1,5"]
    (tmp_path / "missing.json").write_text(json.dumps(doc))
    with pytest.raises(md.ModelError):
        md.Blocks.from_json(tmp_path / "missing.json")
    doc = json.loads(text)
    doc["delay"]["1"] = doc["delay"]["1"][:-3]
    (tmp_path / "short.json").write_text(json.dumps(doc))
    with pytest.raises(md.ModelError):
        md.Blocks.from_json(tmp_path / "short.json")
    with pytest.raises(md.ModelError):
        md.Blocks.from_json(tmp_path / "absent.json")


def test_a_subset_of_codes_is_accepted_and_a_missing_code_raises(tmp_path):
    b = linear_blocks()
    keep = {(1, 2), (1, 7), (0, 7)}
    sub = dataclasses.replace(b, iup={k: v for k, v in b.iup.items() if k in keep},
                              idn={k: v for k, v in b.idn.items() if k in keep})
    assert sub.codes(1) == (2, 7) and sub.codes(0) == (7,)
    assert sub.currents(1, 7, 0.85) == b.currents(1, 7, 0.85)
    for comp, code in ((1, 4), (0, 2)):          # not measured: no fallback to another code
        with pytest.raises(md.ModelError):
            sub.currents(comp, code, 0.85)
    with pytest.raises(md.ModelError):
        md.lock_point(sub, 0, T, 1, 4)
    p = tmp_path / "sub.json"
    sub.to_json(p)
    back = md.Blocks.from_json(p)
    assert sorted(back.iup) == sorted(keep) and back.codes(0) == (7,)
    # iup and idn must hold the same pairs, COMP = 1 must be there, codes are 0..7
    with pytest.raises(md.ModelError):
        dataclasses.replace(sub, idn={k: v for k, v in sub.idn.items() if k != (1, 2)})
    with pytest.raises(md.ModelError):
        dataclasses.replace(sub, iup={(0, 7): b.iup[(0, 7)]}, idn={(0, 7): b.idn[(0, 7)]})
    with pytest.raises(md.ModelError):
        dataclasses.replace(sub, iup={(1, 8): b.iup[(1, 7)]}, idn={(1, 8): b.idn[(1, 7)]})
    with pytest.raises(md.ModelError):
        dataclasses.replace(sub, iup={}, idn={})


def test_band_trims_from_rtl(tmp_path):
    a = tmp_path / "a.sv"
    a.write_text("module x;\n  localparam logic [2:0] TRIM_RESET [4] = '{3'd5, 3'd4, 3'd6, 3'd7};"
                 " // trim table: band 0..3\nendmodule\n")
    assert md.band_trims(a) == {0: 5, 1: 4, 2: 6, 3: 7}
    b = tmp_path / "b.sv"
    b.write_text("".join(f"localparam logic [2:0] TRIM_RESET_B{k} = 3'd{k + 2};\n" for k in range(4)))
    assert md.band_trims(b) == {0: 2, 1: 3, 2: 4, 3: 5}
    c = tmp_path / "c.sv"
    c.write_text("module x; endmodule\n")
    with pytest.raises(md.ModelError):
        md.band_trims(c)
    with pytest.raises(md.ModelError):
        md.band_trims(tmp_path / "absent.sv")


# --------------------------------------------------------------------------- agreement figures
def test_decay_fit_known_factor():
    n = np.arange(30)
    assert md.decay_per_cycle(25e-12 * 0.88 ** n, 0.3e-12) == pytest.approx(0.88, rel=1e-9)
    assert md.decay_per_cycle(-25e-12 * 0.95 ** n, 0.3e-12) == pytest.approx(0.95, rel=1e-9)
    # a factor of 2 in the time constant is a different factor
    a2 = math.exp(math.log(0.88) / 2)
    assert md.decay_per_cycle(25e-12 * a2 ** n, 0.3e-12) == pytest.approx(a2, rel=1e-9)
    assert md.tau_from_decay(a2, T) == pytest.approx(2 * md.tau_from_decay(0.88, T), rel=1e-9)


def test_decay_fit_refuses_non_decay():
    with pytest.raises(md.ModelError):
        md.decay_per_cycle(np.full(10, 1e-12), 0.1e-12)
    with pytest.raises(md.ModelError):
        md.decay_per_cycle(np.array([1e-12, 0.0, 0.0]), 0.1e-12)
    with pytest.raises(md.ModelError):
        md.decay_per_cycle(np.array([1e-12, np.nan, 0.5e-12]), 0.1e-12)


def test_step_error_figure():
    n = np.arange(40)
    step = 100e-12
    # index 0 is the step's own cycle (the detector sees the step itself), then the response
    r_tr = np.concatenate(([-step], 12e-12 * 0.88 ** n))
    # identical responses: zero
    assert md.step_error_pct(5e-9, 5e-9, r_tr, r_tr) == pytest.approx(0.0)
    # tau off by a factor of 2 (and the response is the same): 100 %
    assert md.step_error_pct(5e-9, 10e-9, r_tr, r_tr) == pytest.approx(100.0)
    assert md.step_error_pct(10e-9, 5e-9, r_tr, r_tr) == pytest.approx(50.0)
    # a gap of 3 ps on the transistor response's 12 ps peak beats a 10 % time constant error: 25 %
    r_md = r_tr.copy()
    r_md[3] += 3e-12
    assert md.response_gap_pct(r_tr, r_md) == pytest.approx(25.0)
    assert md.step_error_pct(5e-9, 5.5e-9, r_tr, r_md) == pytest.approx(25.0)
    # the share is of the transistor response's peak, whichever side is larger
    assert md.step_error_pct(5e-9, 5.5e-9, -r_tr, -r_md) == pytest.approx(25.0)
    assert md.response_gap_pct(2 * r_tr, r_tr) == pytest.approx(50.0)
    assert md.response_gap_pct(r_tr, 2 * r_tr) == pytest.approx(100.0)
    # the step's own cycle does not count: a gap there alone scores zero
    r_md = r_tr.copy()
    r_md[0] = 0.0
    assert md.step_error_pct(5e-9, 5e-9, r_tr, r_md) == pytest.approx(0.0)
    # the earlier definition (a share of the step, over every cycle) on the 3 ps gap: 10 %
    r_md = r_tr.copy()
    r_md[3] += 3e-12
    assert md.step_error_step_share_pct(5e-9, 5.5e-9, r_tr, r_md, step) == pytest.approx(10.0)
    with pytest.raises(md.ModelError):
        md.step_error_pct(5e-9, 5e-9, r_tr, r_tr[:-1])
    with pytest.raises(md.ModelError):
        md.step_error_pct(0.0, 5e-9, r_tr, r_tr)
    with pytest.raises(md.ModelError):
        md.step_error_pct(5e-9, 5e-9, r_tr[:1], r_tr[:1])        # no cycle after the step
    with pytest.raises(md.ModelError):
        md.response_gap_pct(np.array([-step, 0.0, 0.0]), np.array([-step, 1e-12, 0.0]))
    with pytest.raises(md.ModelError):
        md.step_error_step_share_pct(5e-9, 5e-9, r_tr, r_tr, 0.0)


STEP_CASES = Path(__file__).resolve().parent / "cases" / "step_models_tt.json"


def _step_cases() -> dict:
    return json.loads(STEP_CASES.read_text())


def test_step_cases_are_the_generators():
    """tests/cases/step_models_tt.json is what its generator makes from blocks_tt.json with the
    model as it is (rerun tests/cases/make_step_cases.py when either changes)."""
    sys.path.insert(0, str(STEP_CASES.parent))
    import make_step_cases
    made = make_step_cases.build()
    stored = _step_cases()
    assert set(made["cases"]) == set(stored["cases"])
    for name, c in stored["cases"].items():
        np.testing.assert_allclose(c["response"], made["cases"][name]["response"], rtol=1e-9,
                                   atol=1e-18, err_msg=f"{name}: rerun tests/cases/make_step_cases.py")


def test_step_cases_reach_their_states():
    d = _step_cases()
    c = d["cases"]
    right = np.array(c["right"]["response"])
    for name, x in c.items():
        r = np.array(x["response"])
        print(f"{name}: step cycle {r[0] * 1e12:.1f} ps, first {r[1] * 1e12:.2f} ps, "
              f"peak {x['peak'] * 1e12:.2f} ps, tau {x['tau'] * 1e9:.1f} ns, g {x['loop_gain']:.4f}")
        # every case sees the step itself in the step's cycle
        assert r[0] == pytest.approx(-d["step"], rel=1e-9)
    # the right model answers in the first cycle after the step with g of the step, less the
    # share that the line's bias lag holds back (1 - abar; abar 0 in a record without the lag)
    blocks = md.Blocks.from_json(STEP_CASES.parent / "blocks_tt.json")
    abar = 0.0
    if blocks.bias_tau:
        abar, _ = md.lag_weights(blocks, d["band"], d["vctrl"], d["t_ref"], blocks.bias_tau)
    assert right[1] == pytest.approx(c["right"]["loop_gain"] * (1 - abar) * d["step"], rel=0.02)
    assert c["right"]["peak"] == pytest.approx(right[1:].max())
    half = np.array(c["half_amplitude"]["response"])
    np.testing.assert_allclose(half[1:], 0.5 * right[1:], rtol=1e-12)
    late = np.array(c["two_cycles_late"]["response"])
    assert late[1] == 0 and late[2] == 0
    np.testing.assert_allclose(late[3:], right[1:-2], rtol=1e-12)
    assert c["gain_25pct_low"]["loop_gain"] / c["right"]["loop_gain"] == pytest.approx(0.75, rel=1e-3)
    assert c["right_gain_2pct"]["loop_gain"] / c["right"]["loop_gain"] == pytest.approx(1.02, rel=1e-3)


@pytest.mark.parametrize("name", ["half_amplitude", "two_cycles_late", "gain_25pct_low"])
def test_wrong_models_fail_the_agreement(name):
    """Scored against the right model's own response taken as the truth, each wrong model scores
    over the specification's 20 %, by the gap alone (the time constant of the first two is the
    right one's)."""
    c = _step_cases()["cases"]
    t, w = c["right"], c[name]
    score = md.step_error_pct(t["tau"], w["tau"], t["response"], w["response"])
    gap = md.response_gap_pct(t["response"], w["response"])
    old = md.step_error_step_share_pct(t["tau"], w["tau"], t["response"], w["response"],
                                       _step_cases()["step"])
    print(f"{name}: step_error {score:.1f} % (gap {gap:.1f} %), earlier definition {old:.1f} %")
    assert score > 20 and gap > 20
    if name != "gain_25pct_low":
        # the earlier definition (a share of the step) let these two pass
        assert old < 20


@pytest.mark.parametrize("name,most", [("right", 1e-9), ("right_gain_2pct", 5.0)])
def test_right_models_score_low(name, most):
    c = _step_cases()["cases"]
    t, r = c["right"], c[name]
    score = md.step_error_pct(t["tau"], r["tau"], t["response"], r["response"])
    print(f"{name}: step_error {score:.2f} %")
    assert score <= most


def test_decay_window_starts_at_the_peak():
    # a response that answers two cycles late, then decays: the window starts at its peak
    r = np.concatenate(([-5e-12, 20e-12], 30e-12 * 0.87 ** np.arange(30)))
    i0, i1 = md.decay_window(r, 1e-12)
    assert i0 == 2
    assert abs(r[i1 - 1]) > 1e-12 >= abs(r[i1]) if i1 < r.size else True
    assert md.decay_per_cycle(r[i0:i1], 1e-12) == pytest.approx(0.87, rel=1e-9)
    # negative responses too, and too short a decay fails
    i0, i1 = md.decay_window(-r, 1e-12)
    assert i0 == 2
    with pytest.raises(md.ModelError):
        md.decay_window(np.array([0.0, 3e-12, 2e-12, 0.5e-12]), 1e-12)


def test_tau_1e_of_an_exponential_and_of_a_late_peak():
    a = 0.887
    r = 30e-12 * a ** np.arange(40)
    assert md.tau_1e(r, T) == pytest.approx(-T / math.log(a), rel=2e-3)
    # the same decay after two cycles of delay: the same time constant; a factor of 2 is caught
    late = np.concatenate(([-10e-12, 15e-12], r))
    assert md.tau_1e(late, T) == pytest.approx(md.tau_1e(r, T), rel=1e-9)
    a2 = math.exp(math.log(a) / 2)
    assert md.tau_1e(30e-12 * a2 ** np.arange(60), T) == pytest.approx(2 * md.tau_1e(r, T), rel=5e-3)
    # negative responses, and one that never falls to 1/e
    assert md.tau_1e(-r, T) == pytest.approx(md.tau_1e(r, T))
    with pytest.raises(md.ModelError):
        md.tau_1e(np.array([1e-12, 0.9e-12, 0.8e-12, 0.7e-12]), T)


def test_capacitance_over_vctrl_sets_the_gain_and_round_trips(tmp_path):
    """c_vctrl (the loop capacitance over the grid) sets loop_gain where it is given; without it
    c_loop stands everywhere; a wrong table is refused."""
    cv = C * (1 + 0.2 * (VG - 0.85))                 # 20 % a volt
    b = linear_blocks(c_vctrl=cv)
    for v in (0.6, 0.85, 1.1):
        assert b.capacitance(v) == pytest.approx(C * (1 + 0.2 * (v - 0.85)), rel=1e-9)
        assert md.loop_gain(b, 0, v, 1, 4) == pytest.approx(I0 * KDL / b.capacitance(v), rel=1e-6)
    assert md.loop_gain(b, 0, 1.1, 1, 4) < md.loop_gain(linear_blocks(), 0, 1.1, 1, 4)
    assert linear_blocks().capacitance(1.1) == C
    assert b.capacitance(5.0) == pytest.approx(cv[-1])             # held at the grid's end
    p = tmp_path / "b.json"
    b.to_json(p)
    back = md.Blocks.from_json(p)
    assert np.array_equal(back.c_vctrl, b.c_vctrl)
    linear_blocks().to_json(p)
    assert md.Blocks.from_json(p).c_vctrl is None
    for bad in (cv[:-1], -cv, cv * np.nan):
        with pytest.raises(md.ModelError):
            linear_blocks(c_vctrl=bad)


def _lock_trace(b, t_ref, n_hold=8, n_run=150):
    """Rows as odtap/cosim_lock.py writes them: VRST for n_hold clk cycles, then the detector on."""
    loop = md.Loop(b, t_ref)
    rows = []
    for n in range(n_hold + n_run):
        ctl = md.Controls(band=0, trim=4, comp=1, vrst=int(n < n_hold), pfd_en=int(n > n_hold))
        loop.step(ctl)
        c = loop.step(ctl)
        rows.append([n, 0, 4, ctl.vrst, ctl.pfd_en, c.samples, c.phase_error, c.vctrl])
    return rows


def test_replay_of_a_lock_record_and_the_settling_time():
    b = linear_blocks(d_at_085=4.2e-9)
    rows = _lock_trace(b, T)
    errs, samp, m0 = md.replay_lock(b, T, rows, 1, 600)
    assert m0 == 2 * len(rows) and errs.size == m0 + 600
    # the replay is the trace's run: every second reference cycle is a row's
    assert np.allclose(errs[1:m0:2], [r[6] for r in rows], rtol=0, atol=1e-18)
    ts = md.settle_time(errs, T, 2e-12, 100)
    m = round(ts / T) - 1                              # the last cycle outside 2 ps
    assert abs(errs[m]) > 2e-12 and np.all(np.abs(errs[m + 1:]) <= 2e-12)
    # a trace of other controls (a wrong COMP, a wrong band) or a decimated one is refused
    with pytest.raises(md.ModelError, match="departs"):
        md.replay_lock(b, T, [r[:1] + [1] + r[2:] for r in rows], 1, 10)
    with pytest.raises(md.ModelError, match="decimated"):
        md.replay_lock(b, T, rows[::2], 1, 10)
    with pytest.raises(md.ModelError):
        md.replay_lock(b, T, [], 1, 10)


def test_settling_time_known_answer_and_refusals():
    e = np.array([30e-12, -10e-12, 5e-12, 2.5e-12, 1e-12, -1.5e-12] + [0.5e-12] * 20)
    assert md.settle_time(e, T, 2e-12, 10) == pytest.approx(4 * T)   # cycle 3 is the last out
    assert md.settle_time(np.zeros(20), T, 2e-12, 10) == 0.0
    late = e.copy()
    late[-3] = 3e-12                                   # leaves the band near the end: not settled
    with pytest.raises(md.ModelError):
        md.settle_time(late, T, 2e-12, 10)
    with pytest.raises(md.ModelError):
        md.settle_time(e[:5], T, 2e-12, 10)


# --- the line's bias lag (Loop with bias_tau)
def test_no_lag_is_the_first_order_loop():
    b = linear_blocks()
    v, _ = md.lock_point(b, 0, T, 1, 4)
    r0 = md.step_response(b, 0, 4, T, 100e-12, 12, vctrl=v)
    r1 = md.step_response(dataclasses.replace(b, bias_tau=None), 0, 4, T, 100e-12, 12, vctrl=v)
    r2 = md.step_response(dataclasses.replace(b, bias_tau=2e-9), 0, 4, T, 100e-12, 12, vctrl=v,
                          bias_tau=0.0)
    g = I0 * KDL / C
    np.testing.assert_allclose(r0[1:], 100e-12 * g * (1 - g) ** np.arange(11), rtol=1e-6)
    np.testing.assert_array_equal(r0, r1)
    np.testing.assert_array_equal(r0, r2)


def test_edge_delay_cell_by_cell():
    b = dataclasses.replace(linear_blocks(), bias_tau=2e-9)
    loop = md.Loop(b, T, vctrl=0.85)
    assert loop.bias_tau == 2e-9
    # a bias at rest: the table's delay
    assert loop.edge_delay(0, 0.85, 0.85) == pytest.approx(b.line_delay(0, 0.85), rel=1e-12)
    # a linear line, the bias 10 mV short of VCTRL at the launch: each cell at the bias at the
    # middle of its crossing, so the edge sees the step less mean(exp(-s_j / tau)) of it
    d = loop.edge_delay(0, 0.84, 0.85)
    s = np.cumsum(np.full(8, T / 8)) - T / 16
    abar = np.mean(np.exp(-s / 2e-9))
    assert d - b.line_delay(0, 0.85) == pytest.approx(KDL * 0.01 * abar, rel=0.02)
    ab, beta = md.lag_weights(b, 0, 0.85, T, 2e-9)
    assert ab == pytest.approx(abar, rel=1e-9) and beta == pytest.approx(math.exp(-T / 2e-9))


def test_lag_delays_the_answer_and_keeps_the_lock():
    b = dataclasses.replace(linear_blocks(), bias_tau=2e-9)
    v, spe = md.lock_point(b, 0, T, 1, 4)
    g = I0 * KDL / C
    ab, _ = md.lag_weights(b, 0, v, T, 2e-9)
    r_nl = md.step_response(b, 0, 4, T, 100e-12, 40, vctrl=v, bias_tau=0.0)
    r = md.step_response(b, 0, 4, T, 100e-12, 40, vctrl=v)
    print(f"first cycle after the step: {r[1] * 1e12:.3f} ps with the lag, {r_nl[1] * 1e12:.3f} without")
    # the first edge after the pump's charge moves by (1 - abar) of the no-lag answer, the next
    # one more than the no-lag one's (the rest of the bias's move arrives)
    assert r[1] == pytest.approx((1 - ab) * r_nl[1], rel=0.01)
    assert r[2] > r_nl[2]
    # the same static error and VCTRL from a start 10 mV off, and the response dies out
    loop = md.Loop(b, T, vctrl=v + 0.01)
    for _ in range(400):
        c = loop.step(md.Controls(band=0, trim=4))
    assert c.phase_error == pytest.approx(spe, abs=1e-15)
    assert c.vctrl == pytest.approx(v, abs=1e-9)
    assert abs(r[-1]) < 0.1 * r.max()
    # the linearised loop's transfer is 1 at DC; the lag widens its -3 dB point a little
    bw0, bw = md.closed_loop_bw(g, T), md.closed_loop_bw(g, T, ab, math.exp(-T / 2e-9))
    assert bw0 == pytest.approx(md.bandwidth(g, T), rel=0.01)
    assert bw0 < bw < 1.2 * bw0


def test_a_model_without_the_lag_fails_against_one_with_it():
    """The agreement catches a missing lag: the model without it, scored against the model with
    a 3 ns bias lag on the measured tt blocks taken as the truth, scores over 20 %."""
    b = dataclasses.replace(md.Blocks.from_json(Path(__file__).parent / "cases" / "blocks_tt.json"),
                            bias_tau=3e-9)
    trim = md.band_trims()[1]
    r = md.step_response(b, 1, trim, T, 300e-12, 31)
    r_nl = md.step_response(b, 1, trim, T, 300e-12, 31, bias_tau=0.0)
    score = md.step_error_pct(md.tau_1e(r[1:], T), md.tau_1e(r_nl[1:], T), r, r_nl)
    print(f"no lag against a 3 ns lag: {score:.1f} % (first cycle {r_nl[1] * 1e12:.1f} against "
          f"{r[1] * 1e12:.1f} ps)")
    assert score > 20


def test_bias_tau_in_the_record(tmp_path):
    b = dataclasses.replace(linear_blocks(), bias_tau=2.2e-9)
    b.to_json(tmp_path / "b.json")
    assert md.Blocks.from_json(tmp_path / "b.json").bias_tau == 2.2e-9
    doc = json.loads((tmp_path / "b.json").read_text())
    del doc["bias_tau"]                    # a record from before the lag was measured
    assert md.Blocks.from_dict(doc).bias_tau is None
    for bad in (-1e-9, 0.0, 100e-9, float("nan")):
        doc["bias_tau"] = bad
        with pytest.raises(md.ModelError):
            md.Blocks.from_dict(doc)
    with pytest.raises(md.ModelError):
        md.Loop(b, T, bias_tau=-1e-9)


def test_closed_loop_bw_refuses_an_unstable_loop():
    # a large gain with most of the line's answer left to the next cycle: the linearised loop
    # rings up (the product of its two poles is 1.4)
    with pytest.raises(md.ModelError):
        md.closed_loop_bw(1.8, T, 0.8, 0.05)
    with pytest.raises(md.ModelError):
        md.closed_loop_bw(2.5, T)


# ---- the window detector (Blocks.vwin, Loop's LO and HI states) -----------------------------------
VWIN = dict(lo_fall=0.546, lo_rise=0.556, hi_fall=1.141, hi_rise=1.151)


@pytest.mark.parametrize("bad", [
    dict(VWIN, lo_rise=0.540),                 # LO's hysteresis negative
    dict(VWIN, hi_rise=1.130),                 # HI's hysteresis negative
    dict(VWIN, hi_fall=0.550),                 # HI's window under LO's
    dict(VWIN, hi_rise=1.9),                   # over VDD
    {k: v for k, v in VWIN.items() if k != "hi_fall"},
    dict(VWIN, lo_fall=float("nan")),
    dict(VWIN, lo_fall="0.5"),
])
def test_window_thresholds_that_are_not_a_detector_fail(bad):
    with pytest.raises(md.ModelError):
        linear_blocks(vwin=bad)


def test_window_detector_hysteresis_and_held_window():
    b = linear_blocks(vwin=VWIN)
    assert b.held_window() == (0.546, 1.141)
    assert linear_blocks(vwin=dict(lo_fall=0.40, lo_rise=0.41, hi_fall=1.30, hi_rise=1.31)).held_window() \
        == (md.VCTRL_LO, md.VCTRL_HI)
    loop = md.Loop(b, T, vctrl=1.8)
    assert (loop.win_hi, loop.win_lo) == (1, 0)          # VRST's level: HI
    seq = [(1.145, 2), (1.140, 0), (1.150, 0), (1.152, 2), (1.142, 2), (0.85, 0), (0.550, 0),
           (0.545, 1), (0.555, 1), (0.557, 0)]
    for v, want in seq:
        loop.vctrl = v
        assert loop.window_update() == want, v
    with pytest.raises(md.ModelError, match="no window detector"):
        linear_blocks().held_window()


def test_cycles_carry_the_window_bits():
    """A start from VRST's level: HI high until VCTRL falls under hi_fall, then both low at the
    lock point (0.85 V); a record without thresholds gives None."""
    b = linear_blocks(vwin=VWIN)
    ctl = md.Controls(band=0, trim=4)
    cyc, _ = md.run_startup(b, T, lambda n, last: md.Controls(band=0, trim=4, vrst=int(n < 4),
                                                              pfd_en=int(n > 4)), 3000)
    wins = [c.win for c in cyc]
    assert wins[0] == 2 and wins[-1] == 0
    first_clear = wins.index(0)
    assert all(w == 2 for w in wins[:first_clear])
    assert cyc[first_clear].vctrl < VWIN["hi_fall"] <= cyc[first_clear - 1].vctrl
    assert md.Loop(linear_blocks(), T).step(ctl).win is None


def test_window_thresholds_survive_the_record(tmp_path):
    linear_blocks(vwin=VWIN).to_json(tmp_path / "b.json")
    assert md.Blocks.from_json(tmp_path / "b.json").vwin == VWIN
    linear_blocks().to_json(tmp_path / "n.json")
    assert md.Blocks.from_json(tmp_path / "n.json").vwin is None


# --- the step kernels (Blocks.step_kernels: the line kernel with cell 0, the pattern term and the
# pump's charge split; "The first cycles after a reference step" in odtap/model.py)
D0_FRAC = 0.1        # cell 0's table in the tests: a tenth of the eight cells' delay


def kernel_blocks(b=None, **kern):
    """A record with cell 0's table and step kernels; kern overrides the neutral kernel (a line
    kernel of [1, 0, 0], no pattern, the whole charge in the pulse: the first-order loop)."""
    b = linear_blocks() if b is None else b
    k = dict(line=[1.0, 0.0, 0.0], cell0=[1.0, 0.0, 0.0], pattern=[0.0, 0.0, 0.0],
             pattern_step=300e-12, pump_share=1.0, pump_tau=0.0)
    k.update(kern)
    return dataclasses.replace(b, delay0={x: D0_FRAC * b.delay[x] for x in md.BANDS}, step_kernels=k)


def test_a_kernel_of_one_is_the_first_order_model():
    """A line kernel of [1, 0, 0] (and cell 0's the same), no pattern and the whole charge in the
    pulse give the first-order model (no lag) to the last bit, on the measured tt blocks."""
    b = md.Blocks.from_json(Path(__file__).parent / "cases" / "blocks_tt.json")
    trim = md.band_trims()[1]
    r0 = md.step_response(b, 1, trim, T, 300e-12, 40, bias_tau=0.0)
    bk = kernel_blocks(b)
    r1 = md.step_response(bk, 1, trim, T, 300e-12, 40)
    assert md.Loop(bk, T).parts == frozenset(md.KERNEL_PARTS)
    print(f"first cycles: {np.round(r1[:4] * 1e12, 3)} ps")
    np.testing.assert_allclose(r1, r0, rtol=0, atol=1e-16)
    # and the model with its bias lag is not that (the kernel replaces the lag)
    assert abs(md.step_response(b, 1, trim, T, 300e-12, 40)[1] - r0[1]) > 5e-12


def test_line_kernel_sums_over_past_steps():
    """Dtot[n] = Dtot_s(V) - sum_j (1 - H[j]) dDtot[n - j]: with h = [0.5, 0.3, 0.2] an edge
    launched with a VCTRL step takes 0.5 of its final change, the next 0.8, then all; cell 0 of
    the next edge (h0 = [0.1, 0.6, 0.3]) 0.7, then all; two steps add."""
    b = kernel_blocks(line=[0.5, 0.3, 0.2], cell0=[0.1, 0.6, 0.3])
    loop = md.Loop(b, T, vctrl=0.85)
    loop.kernel_start(0, 0.85)
    dt0, d00 = loop.dtot, loop.d0_next
    full_t = loop.dtot_static(0, 0.84) - dt0        # a 10 mV step down: slower
    full_0 = b.cell0_delay(0, 0.84) - d00
    assert full_t == pytest.approx(KDL * 0.01 * (1 + D0_FRAC)) and full_0 == pytest.approx(KDL * 0.01 * D0_FRAC)
    seen = []
    for u in (-0.01, 0.0, 0.0, 0.0):
        loop.kernel_advance(0, u)
        seen.append(((loop.dtot - dt0) / full_t, (loop.d0_next - d00) / full_0))
    print("shares of the final change (edge, next cell 0):", np.round(seen, 4).tolist())
    np.testing.assert_allclose(seen, [(0.5, 0.7), (0.8, 1.0), (1.0, 1.0), (1.0, 1.0)], atol=1e-9)
    # a second step of the opposite sign one edge later: the sums of both
    loop.kernel_start(0, 0.85)
    loop.kernel_advance(0, -0.01)
    loop.kernel_advance(0, +0.01)
    assert (loop.dtot - dt0) / full_t == pytest.approx(0.8 - 0.5, abs=1e-9)
    loop.kernel_advance(0, 0.0)
    assert (loop.dtot - dt0) / full_t == pytest.approx(1.0 - 0.8, abs=1e-9)
    loop.kernel_advance(0, 0.0)
    assert (loop.dtot - dt0) / full_t == pytest.approx(0.0, abs=1e-9)


def test_cell0_on_both_sides_of_the_error():
    """e[n+1] = Dtot[n] - d0[n+1] - T: a slow cell 0 on the next edge makes the detector see less
    than the eight cells' move. With the line kernel at once (h = [1]) and cell 0 of the next edge
    at once too, the first edge after the step sees D's move only (cell 0 cancels); with cell 0's
    move arriving one edge late (h0 = [0, 0, 1]), the first edge sees D's and cell 0's own."""
    g = I0 * KDL / C
    b = linear_blocks()
    v, _ = md.lock_point(b, 0, T, 1, 4)
    r_fo = md.step_response(b, 0, 4, T, 100e-12, 6, vctrl=v, bias_tau=0.0)
    r_now = md.step_response(kernel_blocks(b), 0, 4, T, 100e-12, 6, vctrl=v, parts=("line",))
    np.testing.assert_allclose(r_now, r_fo, rtol=0, atol=1e-16)
    bl = kernel_blocks(b, cell0=[0.0, 0.0, 1.0])
    r_late = md.step_response(bl, 0, 4, T, 100e-12, 6, vctrl=v, parts=("line",))
    print(f"first cycle: {r_fo[1] * 1e12:.3f} ps (cell 0 at once), {r_late[1] * 1e12:.3f} ps (one edge late)")
    # the step's charge moves D by g * 100 ps; cell 0 of the next edge has not moved yet, so the
    # detector sees D's and cell 0's own move: (1 + D0_FRAC) of it
    assert r_fo[1] == pytest.approx(100e-12 * g, rel=1e-6)
    assert r_late[1] == pytest.approx(100e-12 * g * (1 + D0_FRAC), rel=1e-6)


def test_pattern_term_in_the_steps_cycles():
    """The pattern term adds p[k] to the comparisons k = 0, 1, 2 from the reference step's own on
    (with the detector off, nothing else moves); a step of another size raises."""
    p = [2.8e-12, -4.2e-12, -1.2e-12]
    b = kernel_blocks(pattern=p)
    off = md.Controls(band=0, trim=4, pfd_en=0)

    def run(parts, step=300e-12):
        loop = md.Loop(b, T, vctrl=0.85, parts=parts)
        out = []
        for i in range(6):
            if i == 1:
                loop.phase_step(step)
            out.append(loop.step(off).phase_error)
        return np.array(out)
    d = run(("line", "pattern")) - run(("line",))
    print("pattern seen:", np.round(d * 1e12, 4))
    np.testing.assert_allclose(d, [0, *p, 0, 0], atol=1e-18)
    with pytest.raises(md.ModelError):
        run(("line", "pattern"), step=100e-12)
    # the wrong sign is caught: the answer is not its mirror
    assert not np.allclose(d, -np.array([0, *p, 0, 0]), atol=1e-13)


def test_pump_split_delivers_the_rest_late():
    """One pulse of charge q with the pump's split (share s, time constant tau): VCTRL moves by
    s q / C in the pulse, and by the next comparisons q / C (1 - (1 - s) beta^(n+1)), beta =
    exp(-T / tau); in all q / C, as the first-order model puts it in the pulse. The line kernel's
    VCTRL reaches VCTRL once the charge is in."""
    s, tau = 0.63, 3.5e-9
    b = kernel_blocks(pump_share=s, pump_tau=tau)
    v0 = 0.85
    loop = md.Loop(b, T, vctrl=v0, parts=("pump",))
    loop.k = 1
    loop.phase_step(300e-12)                            # a 300 ps error (DN) in it
    c = loop.step(md.Controls(band=0, trim=4))          # one comparison with the detector on
    iup = I0 * (4 + 4) / 8
    q = iup * (TRST + max(c.phase_error, 0)) - iup * (TRST + max(-c.phase_error, 0))
    beta = math.exp(-T / tau)
    got = [c.vctrl]
    for _ in range(5):
        got.append(loop.step(md.Controls(band=0, trim=4, pfd_en=0)).vctrl)
    want = [v0 + q / C * (1 - (1 - s) * beta ** (n + 1)) for n in range(6)]
    print(f"q/C {q / C * 1e3:.4f} mV; VCTRL - v0 (mV):", np.round((np.array(got) - v0) * 1e3, 5))
    assert abs(q / C) > 1e-3
    np.testing.assert_allclose(got, want, rtol=0, atol=1e-12)
    for _ in range(40):
        loop.step(md.Controls(band=0, trim=4, pfd_en=0))
    assert loop.vctrl == pytest.approx(v0 + q / C, abs=1e-12)
    assert loop.kv == pytest.approx(loop.vctrl, abs=1e-12)


def test_kernels_keep_the_lock_point_and_the_static_error():
    """At a steady VCTRL each state reduces to the first-order model: from a start 10 mV off, the
    model with realistic kernels settles to the same static error and VCTRL (closed_spe's run),
    on the measured tt blocks."""
    b = md.Blocks.from_json(Path(__file__).parent / "cases" / "blocks_tt.json")
    trim = md.band_trims()[1]
    bk = kernel_blocks(b, line=[0.49, 0.42, 0.07, 0.02], cell0=[0.05, 0.6, 0.3, 0.05],
                       pattern=[2.8e-12, -4.2e-12, -1.2e-12], pump_share=0.63, pump_tau=3.5e-9)
    v, spe = md.lock_point(bk, 1, T, 1, trim)
    assert (v, spe) == md.lock_point(b, 1, T, 1, trim)
    out = {}
    for name, blk, kw in (("first-order", b, dict(bias_tau=0.0)), ("kernels", bk, {})):
        loop = md.Loop(blk, T, vctrl=v + 0.01, **kw)
        errs = [loop.step(md.Controls(band=1, trim=trim)).phase_error for _ in range(600)]
        out[name] = (np.mean(errs[-20:]), loop.vctrl, np.ptp(errs[-20:]))
    print({k: (x[0] * 1e12, x[1], x[2] * 1e12) for k, x in out.items()})
    assert out["kernels"][0] == pytest.approx(spe, abs=1e-16)
    assert out["kernels"][0] == pytest.approx(out["first-order"][0], abs=1e-16)
    assert out["kernels"][1] == pytest.approx(v, abs=1e-9)
    assert out["kernels"][2] < 1e-16


def test_kernels_in_the_record_and_refusals(tmp_path):
    b = kernel_blocks(line=[0.5, 0.4, 0.1], pump_share=0.6, pump_tau=3e-9)
    b.to_json(tmp_path / "b.json")
    r = md.Blocks.from_json(tmp_path / "b.json")
    assert r.step_kernels["line"] == [0.5, 0.4, 0.1] and r.step_kernels["pump_tau"] == 3e-9
    np.testing.assert_array_equal(r.delay0[2], b.delay0[2])
    doc = json.loads((tmp_path / "b.json").read_text())
    for key, bad in (("line", [0.5, 0.2]), ("line", []), ("pattern", [1e-9]), ("pump_share", 0.0),
                     ("pump_tau", -1e-9), ("pattern_step", 0.0), ("cell0", ["x"]), ("pump_share", None)):
        d = json.loads(json.dumps(doc))
        d["step_kernels"][key] = bad
        with pytest.raises(md.ModelError):
            md.Blocks.from_dict(d)
    d = json.loads(json.dumps(doc))
    del d["step_kernels"]["pattern"]
    with pytest.raises(md.ModelError):
        md.Blocks.from_dict(d)
    d = json.loads(json.dumps(doc))
    del d["delay0"]                       # kernels without cell 0's table
    with pytest.raises(md.ModelError):
        md.Blocks.from_dict(d)
    # a record without kernels: the parts can't be asked for
    with pytest.raises(md.ModelError):
        md.Loop(linear_blocks(), T, parts=("line",))
    with pytest.raises(md.ModelError):
        md.Loop(b, T, parts=("bias",))


def test_a_model_without_the_kernels_fails_against_one_with_them():
    """The agreement catches each missing state: scored against the model with realistic kernels
    on the measured tt blocks, taken as the truth, the first-order model and the line kernel
    alone score over 20 %."""
    b = md.Blocks.from_json(Path(__file__).parent / "cases" / "blocks_tt.json")
    trim = md.band_trims()[1]
    bk = kernel_blocks(b, line=[0.3, 0.5, 0.15, 0.05], cell0=[0.05, 0.6, 0.3, 0.05],
                       pattern=[2.8e-12, -6e-12, -2e-12], pump_share=0.6, pump_tau=3.5e-9)
    r = md.step_response(bk, 1, trim, T, 300e-12, 40)
    tau = md.tau_1e(r[1:], T)
    scores = {}
    for name, kw in (("first-order", dict(parts=(), bias_tau=0.0)), ("line", dict(parts=("line",))),
                     ("all", {})):
        rm = md.step_response(bk, 1, trim, T, 300e-12, 40, **kw)
        scores[name] = md.step_error_pct(tau, md.tau_1e(rm[1:], T), r, rm)
    print(scores)
    assert scores["all"] == pytest.approx(0.0, abs=1e-9)
    assert scores["first-order"] > 20 and scores["line"] > 20


def test_closed_spe_is_the_lock_point_static_error_and_fails_off_the_table():
    """odtap.model.closed_spe (the model bench's spe_* rows, the loop bench's spe_comp_kernels_ps):
    the closed run settles on the closed-form static error at the measured tt blocks, and a period
    that the band does not lock raises."""
    b = md.Blocks.from_json(Path(__file__).resolve().parent / "cases" / "blocks_tt.json")
    trim = md.band_trims()[2]
    spe, formula, clamped = md.closed_spe(b, 2, 5e-9, 1, trim)
    print(f"spe {spe * 1e12:.4f} ps, formula {formula * 1e12:.4f} ps, clamped {clamped}")
    assert spe == pytest.approx(formula, abs=0.05e-12) and clamped == 0
    with pytest.raises(md.ModelError, match="does not reach"):
        md.closed_spe(b, 2, 50e-9, 1, trim)
