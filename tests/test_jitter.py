"""odtap/jitter.py's sums against answers worked by hand, and its readers against bad input.

Every comparison is relative with no absolute floor (approx() below): pytest.approx's default
absolute tolerance of 1e-12 would pass any value in seconds within a picosecond of the answer."""
from pathlib import Path

import numpy as np
import pytest

from odtap import jitter as jt

CASES = Path(__file__).parent / "cases"
F_REF = 200e6


def approx(x, rel=1e-6):
    return pytest.approx(x, rel=rel, abs=0)


def white_noise(s):
    f = np.logspace(3, 9, 61)
    return jt.Noise(f, np.full_like(f, s))


def zeros(f):
    z = np.zeros_like(f)
    return (z, z)


def test_white_stage_gives_its_variance():
    # Gamma = 1e4 s/C (10 ps/fC) over 300 ps, a white current of 1e-22 A^2/Hz: G1 = 3e-6 s/A,
    # G2 = 1e8 * 3e-10 = 3e-2, the variance a cycle (S/2) G2 = 1.5e-24 s^2; spread over
    # 0..f_ref/2, the band 10 kHz..100 MHz holds all of it but the part under 10 kHz
    tau = np.linspace(0, 300e-12, 11)
    g1, g2 = jt.isf_integrals(tau, np.full(11, 1e4))
    assert g1 == approx(3e-6, rel=1e-9)
    assert g2 == approx(3e-2, rel=1e-9)
    f = jt.grid()
    s = jt.stage_psd(f, white_noise(1e-22), g1, g2, F_REF)
    share = (jt.F_HI - jt.F_LO) / (F_REF / 2)
    assert np.trapezoid(s, f) == approx(1.5e-24 * share)
    assert np.trapezoid(s, f) != approx(2 * 1.5e-24 * share, rel=0.1)


def test_flicker_part_is_g1_squared():
    f = np.logspace(3, 9, 61)
    s = 1e-22 + 1e-15 / f                                   # white floor + 1/f
    n = jt.Noise(f, s)
    assert n.white == approx(s[-1])
    fg = np.array([1e4, 1e5, 1e6])
    fl, wh = jt.stage_psd(fg, n, 50.0, 1e14, F_REF, parts=True)
    assert fl == approx(50.0 ** 2 * (1e-15 / fg + 1e-22 - s[-1]))
    assert wh == approx(np.full(3, s[-1] * 1e14 / F_REF))


def test_twice_the_charge_halves_gamma():
    tau = np.array([0.0, 1e-11, 2e-11])
    shift = np.array([1e-12, 2e-12, 1e-12])
    _, g1 = jt.isf(tau, shift, 1e-15)
    _, g2 = jt.isf(tau, shift, 2e-15)
    assert g2 == approx(g1 / 2)
    assert g1[1] == approx(2e3)                             # 2 ps / 1 fC = 2e3 s/C


def test_isf_rejects_missing_shift_and_bad_charge():
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0, 1e-11]), np.array([1e-12, np.nan]), 1e-15)
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0, 1e-11]), np.array([1e-12, 1e-12]), 0.0)
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0]), np.array([1e-12]), 1e-15)


def test_pairs_give_gamma_and_cancel():
    # a known Gamma (6 ps/0.5 fC at the peak), read with +q and -q: Gamma back exactly, and a
    # small numerical floor (0.1 ps either way) passes the cancel test
    tau = np.linspace(-300e-12, 100e-12, 8)
    gam = 1.2e4 * np.exp(-((tau + 50e-12) / 120e-12) ** 2)
    q = 0.5e-15
    floor = 0.1e-12 * np.cos(np.arange(8))
    t, g, cancel = jt.isf_pairs(tau, gam * q + floor, -gam * q + floor, q)
    assert g == approx(gam)
    assert cancel == approx(np.max(np.abs(2 * floor)) / np.max(np.abs(2 * gam * q)))
    assert cancel < 0.05


def test_pairs_reject_a_sign_independent_echo():
    # the launch earlier by 8 % of the shift whatever the kick's sign (the old reading's
    # numerical error): |s(+q) + s(-q)| is 8 % of s(+q) - s(-q), the reader refuses it
    tau = np.linspace(-300e-12, 100e-12, 8)
    gam = 1.2e4 * np.exp(-((tau + 50e-12) / 120e-12) ** 2)
    q = 0.5e-15
    echo = -0.08 * np.abs(gam * q)
    with pytest.raises(jt.JitterError, match="do not cancel"):
        jt.isf_pairs(tau, gam * q + echo, -gam * q + echo, q)
    # an echo of 3 % lies inside the tolerance and passes: both sides reached
    small = -0.03 * np.abs(gam * q)
    t, g, cancel = jt.isf_pairs(tau, gam * q + small, -gam * q + small, q)
    assert cancel == approx(0.03)
    assert g == approx(gam)


def test_pairs_reject_bad_input():
    tau = np.array([0.0, 1e-11, 2e-11])
    with pytest.raises(jt.JitterError):
        jt.isf_pairs(tau, np.array([1e-12, np.nan, 1e-12]), -np.ones(3) * 1e-12, 1e-15)
    with pytest.raises(jt.JitterError):
        jt.isf_pairs(tau, np.ones(3) * 1e-12, -np.ones(2) * 1e-12, 1e-15)
    with pytest.raises(jt.JitterError, match="moved nothing"):
        jt.isf_pairs(tau, np.zeros(3), np.zeros(3), 1e-15)


def test_loop_shapes_line_and_pump():
    f = np.array([1e3, 50e6])
    g = 0.1
    h = jt.loop_h(f, g, F_REF)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-3)        # well inside the bandwidth
    assert abs(h[1]) < 0.2                                  # far outside it
    w = jt.tap_weights(7, h)
    # at P8's neighbour tap 7, (k+1)/8 = 1: line noise of cell 1 high-passed, the pump low-passed
    assert w["cell1"][0] == pytest.approx(0.0, abs=1e-5)
    assert w["pump"][0] == pytest.approx(1.0, abs=1e-3)
    assert w["bias"][0] == pytest.approx(0.0, abs=1e-5)
    # tap 1: cell 5 is after it, gets -(2/8) of the correction
    w1 = jt.tap_weights(1, h)
    assert w1["cell5"][0] == approx((2 / 8) ** 2, rel=1e-3)
    with pytest.raises(jt.JitterError):
        jt.loop_h(f, 2.5, F_REF)


def test_coherent_weights_against_the_mean_of_powers():
    # far above the loop (H -> 0): the mean of the four taps' powers over the coherent weight is
    # 5 / 3.75 = 1.333 for the line; 1.2 for the bias lines and the pump (inside the loop for
    # the pump, H -> 1); 4 for the combiner's white noise
    h_out = jt.loop_h(np.array([90e6]), 1e-5, F_REF)
    h_in = jt.loop_h(np.array([1.0]), 0.2, F_REF)
    w_out, w_in = jt.clk_weights(h_out), jt.clk_weights(h_in)
    mp_out = [jt.tap_weights(k, h_out) for k in jt.RISE_TAPS]
    mp_in = [jt.tap_weights(k, h_in) for k in jt.RISE_TAPS]
    mean_line = np.mean([sum(w[f"cell{i}"] for i in range(9)) for w in mp_out])
    assert w_out["line"][0] == approx(3.75, rel=1e-4)
    assert mean_line / w_out["line"][0] == approx(4 / 3, rel=1e-4)
    assert np.mean([w["bias"] for w in mp_out]) / w_out["bias"][0] == approx(1.2, rel=1e-4)
    assert np.mean([w["pump"] for w in mp_in]) / w_in["pump"][0] == approx(1.2, rel=1e-4)
    assert w_out["edge_white"][0] == approx(0.25)
    assert w_out["edge_slow"][0] == approx(1.0)
    # inside the loop the line's weight is 1.875 (worked by hand: cell 0 1, cells 1..8 0.875)
    assert w_in["line"][0] == approx(1.875, rel=1e-4)


def test_combine_edge_noise_is_averaged_over_four_edges():
    # only the combiner's white noise, every CLKOUT edge its own sigma: the cycle's mean phase
    # has sigma / 2; its flicker part is common to the four edges and passes whole
    f = jt.grid()
    z = np.zeros_like(f)
    sigma = 1e-12
    edge = (z, np.full_like(f, 2 * sigma ** 2 / F_REF))
    r = jt.combine(jt.Sources(f=f, cell=zeros(f), bias=zeros(f), pump=zeros(f), edge=edge), 0.1, F_REF)
    share = (jt.F_HI - jt.F_LO) / (F_REF / 2)
    assert r.rj == approx(sigma / 2 * np.sqrt(share), rel=1e-6)
    assert r.rj_group["comb"] == approx(sigma / 2 * np.sqrt(share), rel=1e-6)
    assert r.rj_group["line"] == 0
    assert r.flicker_share == 0
    slow = (np.full_like(f, 2 * sigma ** 2 / F_REF), z)
    r2 = jt.combine(jt.Sources(f=f, cell=zeros(f), bias=zeros(f), pump=zeros(f), edge=slow), 0.1, F_REF)
    assert r2.rj == approx(sigma * np.sqrt(share), rel=1e-6)
    assert r2.flicker_share == approx(1.0)


def test_combine_white_cells():
    # white cell noise, loop far slower than f_ref: 3.75 cells' variance at CLKOUT's mean phase
    # (the mean of the taps' powers, 5, overstates it by 4/3)
    f = jt.grid(4001)
    sigma = 0.5e-12
    cell = (np.zeros_like(f), np.full_like(f, 2 * sigma ** 2 / F_REF))
    r = jt.combine(jt.Sources(f=f, cell=cell, bias=zeros(f), pump=zeros(f), edge=zeros(f)), 1e-4, F_REF)
    assert r.rj == approx(np.sqrt(3.75) * sigma, rel=2e-3)
    assert r.rj != approx(np.sqrt(5) * sigma, rel=0.05)


@pytest.mark.parametrize("g", [0.05, 0.3, 1.0, 1.6])
def test_pump_share_through_the_loop_is_g_over_2_minus_g(g):
    # a white t_eq of sigma a cycle: the mean phase's variance (5/8)^2 sigma^2 g / (2 - g) over
    # 0..f_ref/2, less what lies under 10 kHz (|H| = 1 there: (5/8)^2 2 sigma^2 1e4 / f_ref)
    f = jt.grid(20001)
    sigma = 1e-12
    pump = (np.zeros_like(f), np.full_like(f, 2 * sigma ** 2 / F_REF))
    r = jt.combine(jt.Sources(f=f, cell=zeros(f), bias=zeros(f), pump=pump, edge=zeros(f)), g, F_REF)
    want = (5 / 8) ** 2 * sigma ** 2 * (g / (2 - g) - 2 * jt.F_LO / F_REF)
    assert r.rj_group["pump"] ** 2 == approx(want, rel=2e-3)
    assert r.rj_group["pump"] ** 2 != approx((5 / 8) ** 2 * sigma ** 2 * g / 2, rel=0.02)


def test_band_top_at_150_mhz():
    assert jt.band_top(200e6) == approx(100e6)
    assert jt.band_top(150e6) == approx(75e6)
    f = jt.grid(f_hi=75e6)
    assert f[-1] == approx(75e6)
    z = np.zeros_like(f)
    sigma = 1e-12
    edge = (z, np.full_like(f, 2 * sigma ** 2 / 150e6))
    r = jt.combine(jt.Sources(f=f, cell=zeros(f), bias=zeros(f), pump=zeros(f), edge=edge), 0.1, 150e6,
                   f_hi=75e6)
    assert r.rj == approx(sigma / 2 * np.sqrt((75e6 - jt.F_LO) / 75e6), rel=1e-6)
    with pytest.raises(jt.JitterError):
        jt.combine(jt.Sources(f=f, cell=zeros(f), bias=zeros(f), pump=zeros(f), edge=edge), 0.1, 150e6)


def test_phase_noise():
    # 1e-30 s^2/Hz at 800 MHz: (2 pi 8e8)^2 * 1e-30 / 2 = 1.263e-11 -> -108.99 dBc/Hz
    assert jt.phase_noise_dbc(np.array([1e-30]), 800e6)[0] == pytest.approx(-108.985, abs=0.01)


def test_bias_delay_noise_cross_term():
    # fully correlated VBN = VBP (the difference has no noise): S_D = (a + b)^2 S
    s = 1e-14
    n = white_noise(s)
    tiny = white_noise(1e-40)
    f = jt.grid(11)
    fl, wh = jt.bias_delay_noise(n, n, tiny, 2e-8, 1e-8, f)
    assert (fl + wh) == approx(np.full(11, (3e-8) ** 2 * s))


def test_noise_table_reads_the_good_case():
    f, s = jt.read_noise_table(CASES / "jitter_noise_good.txt")
    assert f[0] == approx(1e3) and f[-1] == approx(1e9)
    assert s[0] == approx((4.0e-11) ** 2)


@pytest.mark.parametrize("case", ["jitter_noise_truncated.txt", "jitter_noise_nan.txt",
                                  "jitter_noise_garbled.txt", "jitter_noise_missing.txt"])
def test_noise_table_rejects_bad_cases(case):
    with pytest.raises(jt.JitterError):
        jt.read_noise_table(CASES / case)


def test_flicker_corner():
    f = np.logspace(3, 9, 61)
    n = jt.Noise(f, 1e-22 + 1e-22 * 1e6 / f)          # 1/f equal to the floor at 1 MHz
    # S <= 2 S_w(1 GHz) from just above 1 MHz on
    assert 1e6 <= n.corner() <= 1.3e6
