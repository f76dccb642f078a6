"""odtap/jitter.py's sums against answers worked by hand, and its readers against bad input."""
from pathlib import Path

import numpy as np
import pytest

from odtap import jitter as jt

CASES = Path(__file__).parent / "cases"
F_REF = 200e6


def white_noise(s):
    f = np.logspace(3, 9, 61)
    return jt.Noise(f, np.full_like(f, s))


def test_white_stage_gives_its_variance():
    # Gamma = 1e4 s/C (10 ps/fC) over 300 ps, a white current of 1e-22 A^2/Hz: G1 = 3e-6 s/A,
    # G2 = 1e8 * 3e-10 = 3e-2, the variance a cycle (S/2) G2 = 1.5e-24 s^2; spread over
    # 0..f_ref/2, the band 10 kHz..100 MHz holds all of it but the part under 10 kHz
    tau = np.linspace(0, 300e-12, 11)
    g1, g2 = jt.isf_integrals(tau, np.full(11, 1e4))
    assert g1 == pytest.approx(3e-6, rel=1e-9)
    assert g2 == pytest.approx(3e-2, rel=1e-9)
    f = jt.grid()
    s = jt.stage_psd(f, white_noise(1e-22), g1, g2, F_REF)
    share = (jt.F_HI - jt.F_LO) / (F_REF / 2)
    assert np.trapezoid(s, f) == pytest.approx(1.5e-24 * share, rel=1e-6)


def test_flicker_part_is_g1_squared():
    f = np.logspace(3, 9, 61)
    s = 1e-22 + 1e-15 / f                                   # white floor + 1/f
    n = jt.Noise(f, s)
    assert n.white == pytest.approx(s[-1])
    fg = np.array([1e4, 1e5, 1e6])
    fl, wh = jt.stage_psd(fg, n, 50.0, 1e14, F_REF, parts=True)
    assert fl == pytest.approx(50.0 ** 2 * (1e-15 / fg + 1e-22 - s[-1]), rel=1e-6)
    assert wh == pytest.approx(np.full(3, s[-1] * 1e14 / F_REF))


def test_twice_the_charge_halves_gamma():
    tau = np.array([0.0, 1e-11, 2e-11])
    shift = np.array([1e-12, 2e-12, 1e-12])
    _, g1 = jt.isf(tau, shift, 1e-15)
    _, g2 = jt.isf(tau, shift, 2e-15)
    assert g2 == pytest.approx(g1 / 2)
    assert g1[1] == pytest.approx(2e3)                      # 2 ps / 1 fC = 2e3 s/C


def test_isf_rejects_missing_shift_and_bad_charge():
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0, 1e-11]), np.array([1e-12, np.nan]), 1e-15)
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0, 1e-11]), np.array([1e-12, 1e-12]), 0.0)
    with pytest.raises(jt.JitterError):
        jt.isf(np.array([0.0]), np.array([1e-12]), 1e-15)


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
    assert w1["cell5"][0] == pytest.approx((2 / 8) ** 2, rel=1e-3)
    with pytest.raises(jt.JitterError):
        jt.loop_h(f, 2.5, F_REF)


def test_combine_edge_noise_is_unfiltered():
    # only the combiner's white noise: every CLKOUT edge its own sigma; rj is that sigma
    f = jt.grid()
    z = np.zeros_like(f)
    sigma = 1e-12
    edge = (z, np.full_like(f, 2 * sigma ** 2 / F_REF))
    r = jt.combine(jt.Sources(f=f, cell=(z, z), bias=(z, z), pump=(z, z), edge=edge), 0.1, F_REF)
    assert r.rj == pytest.approx(sigma, rel=1e-3)
    assert r.rj_group["comb"] == pytest.approx(sigma, rel=1e-3)
    assert r.rj_group["line"] == 0
    assert r.flicker_share == 0


def test_combine_white_cells():
    # white cell noise, loop far slower than f_ref: tap k has k+1 cells' variance (cells 0..k),
    # less the loop's small share; mean over taps 1,3,5,7 of (k+1) = 5 cells
    f = jt.grid(4001)
    z = np.zeros_like(f)
    sigma = 0.5e-12
    cell = (z, np.full_like(f, 2 * sigma ** 2 / F_REF))
    r = jt.combine(jt.Sources(f=f, cell=cell, bias=(z, z), pump=(z, z), edge=(z, z)), 1e-3, F_REF)
    assert r.rj == pytest.approx(np.sqrt(5) * sigma, rel=0.01)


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
    assert (fl + wh) == pytest.approx(np.full(11, (3e-8) ** 2 * s), rel=1e-6)


def test_noise_table_reads_the_good_case():
    f, s = jt.read_noise_table(CASES / "jitter_noise_good.txt")
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e9)
    assert s[0] == pytest.approx((4.0e-11) ** 2, rel=1e-6)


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
