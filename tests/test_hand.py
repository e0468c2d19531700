"""Hand analysis (ocfilter.hand) against the seeds and against direct integration."""
import math

import numpy as np
import pytest

from ocfilter import hand


def test_max_snr_10pf_26mv_is_62_1_db():
    # "Translinear filters: dynamic range and maximal SNR", eq. (4) and Fig. 7: 62.1 dB for C = 10 pF, V_T = 26 mV
    assert hand.max_snr_db(10e-12, 26e-3) == pytest.approx(62.1, abs=0.05)


def test_c_min_inverts_max_snr():
    c = hand.c_min_for_snr(57.0, 1.33 * hand.ut_v())
    assert hand.max_snr_db(c, 1.33 * hand.ut_v()) == pytest.approx(57.0, abs=1e-9)


CASES = [
    ("exp", 3e-9, 1e-9, 1.5), ("exp", 1e-9, 5e-9, 1.05), ("exp", 2e-8, 1e-9, 4.0),
    ("sinh", 3e-9, 1e-9, None), ("sinh", 1e-7, 2e-9, None), ("sinh", 1e-10, 5e-9, None),
    ("quad", 3e-9, 1e-9, 1.7), ("quad", 1e-9, 5e-9, 1.01), ("quad", 5e-8, 1e-9, 3.0),
    ("lin", 3e-9, 1e-9, None), ("lin", 1e-7, 3e-8, None),
]


@pytest.mark.parametrize("tc,a,i_ref,alpha", CASES)
def test_table1_closed_forms_match_quadrature_of_eq30(tc, a, i_ref, alpha):
    closed = hand.noise_factors(tc, A=a, i_ref=i_ref, alpha=alpha)
    # V_ref and w0 are arbitrary: Table 1 is written without them, the quadrature divides them out
    numeric = hand.noise_factors_quadrature(tc, A=a, i_ref=i_ref, alpha=alpha, v_ref=0.0347, w0=2 * math.pi * 250)
    assert closed[0] == pytest.approx(numeric[0], rel=1e-7)
    assert closed[1] == pytest.approx(numeric[1], rel=1e-6)


def test_noise_factors_reject_bad_input():
    with pytest.raises(ValueError, match="unknown transconductor"):
        hand.noise_factors("tanh", A=1, i_ref=1)
    with pytest.raises(ValueError, match="alpha > 1"):
        hand.noise_factors("exp", A=1, i_ref=1, alpha=0.9)


def test_cutoff_law_on_the_seed_audio_filter():
    # Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Sec. 4: C = 100 pF, T = 293 K, fc = 1.6 kHz -> "I_F must equal 26 nA" (bipolar: n = 1)
    i_f = hand.i_f_for_cutoff(1.6e3, 100e-12, 1.0, temp_c=293 - 273.15)
    assert i_f == pytest.approx(26e-9, rel=0.03)
    assert hand.cutoff_hz(i_f, 100e-12, 1.0, temp_c=293 - 273.15) == pytest.approx(1.6e3, rel=1e-12)


def test_cutoff_scales_with_n_and_ut():
    assert hand.cutoff_hz(1e-9, 1e-11, 1.3, ut=0.026) == pytest.approx(1e-9 / (2 * math.pi * 1.3 * 0.026 * 1e-11))


IZ = dict(a=20e-9, f0_hz=250.0, c=10e-12, vt=0.0345, i_f=2.16e-9, s_i2=1e-24, s_i3=1e-24)


def test_e2_falls_and_e3_rises_as_i_z_falls():
    iz = np.geomspace(0.1e-9, 100e-9, 40)
    p2, p3 = hand.iz_tradeoff(iz, **IZ)
    assert np.all(np.diff(p2) > 0)  # e2 noise grows with I_Z (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 9)
    assert np.all(np.diff(p3) < 0)  # e3 noise falls with I_Z (Fig. 10)


def test_optimum_i_z_is_the_minimum_of_e2_plus_e3():
    opt = hand.optimum_i_z(**IZ)
    iz = np.geomspace(0.01e-9, 1e-6, 4001)
    p2, p3 = hand.iz_tradeoff(iz, **IZ)
    grid_best = iz[np.argmin(p2 + p3)]
    assert opt == pytest.approx(grid_best, rel=0.01)
    # an interior optimum, not a search bound: both neighbours a factor 3 away are worse
    t = lambda i: sum(x[0] for x in hand.iz_tradeoff(i, **IZ))  # noqa: E731
    assert 1e-11 < opt < 1e-6
    assert t(opt / 3) > 1.02 * t(opt) and t(opt * 3) > 1.02 * t(opt)
