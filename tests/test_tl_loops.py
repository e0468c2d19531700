"""The translinear-loop bench's analysis (ocfilter.benches.tl_loops) on synthetic waveforms: no ngspice."""
import math

import numpy as np
import pytest

from ocfilter.benches import tl_loops as tl

F0 = 250.0
N = 6 * 256
DT = 6 / F0 / N
T = np.arange(N) * DT
W0 = 2 * math.pi * F0
I_X, I_Z, I_F = 2e-9, 2e-9, 2e-9
R, Q = 8, 8
W_C = 2 * math.pi * 1000.0
V_T = 0.033


def ideal_currents(amp=10 * I_X):
    """Every relation exact: a one-pole closed loop at W_C, the splitter, sinh/cosh, K and divider laws."""
    i_in = amp * np.sin(W0 * T)
    h = 1 / (1 + 1j * W0 / W_C)
    i_out = amp * abs(h) * np.sin(W0 * T + np.angle(h))
    x = i_in - i_out
    i_a = (x + np.sqrt(x ** 2 + 4 * I_X ** 2)) / 2  # Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 splitter
    i_b = i_a - x
    u = np.arcsinh(i_out / (2 * I_Z))  # Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (33)
    i2, i3 = I_Z * np.exp(u), I_Z * np.exp(-u)
    one = np.ones_like(T)
    lc = i2 + i3
    kb = R * I_F * I_X / lc
    c = dict(s1a=I_X * one, s2a=I_X * one, lx=I_X * one, s1b=i_a, s2b=i_b, e1a=Q * I_Z * one, e2a=Q * I_Z * one,
             e1c=i2, e1f=i2, e1o=i2, e2c=i3, e2f=i3, e2o=i3, lc=lc, mcd=lc, mco=lc, ka=I_F * one, kb=kb, mid=kb,
             d1a=kb, d2a=kb, d1b=kb / R * i_a / I_X, d2b=kb / R * i_b / I_X, mkd=i_b + i3, mko=i_b + i3,
             mod=i3, moo=i3)
    c["mpd"] = c["mpo"] = c["d1b"]
    nodes = dict(p=0.6 + V_T * u, vr=0.45 * one, lift=0.2 * one)  # the capacitor holds p - lift
    return c, nodes, i_in


def test_exact_translinear_products_give_zero_deviation():
    c, _, _ = ideal_currents()
    for name, ratio in tl.laws(c, R, Q).items():
        s = tl.law_stats(ratio, DT, F0)
        assert s.mean == pytest.approx(1.0, rel=1e-12), name
        assert s.ptp_pct < 1e-9 and s.h2_pct < 1e-9 and s.h3_pct < 1e-9, name


def test_known_second_harmonic_error_is_reported_as_such():
    s = tl.law_stats(1 + 0.01 * np.cos(2 * W0 * T), DT, F0)
    assert s.h2_pct == pytest.approx(1.0, rel=1e-9)
    assert s.h3_pct < 1e-9
    assert s.ptp_pct == pytest.approx(2.0, rel=1e-3)


def test_exact_laws_contribute_nothing():
    c, nodes, _ = ideal_currents()
    fund = 1e-8
    for name, e in tl.errors(c, R, Q, nodes, DT, W_C).items():
        h2, h3 = tl.output_harmonics(e, DT, F0, W_C, fund)
        assert abs(h2) < 1e-9 and abs(h3) < 1e-9, name


def test_splitter_product_error_alone_reaches_no_capacitor_current():
    # a different class-AB split (i_a*i_b != I_X^2) with the same difference: the dividers follow it
    c, nodes, _ = ideal_currents()
    x = c["s1b"] - c["s2b"]
    i_a = (x + np.sqrt(x ** 2 + 4 * I_X ** 2 * (1 + 0.5 * np.tanh(x / I_X) ** 2))) / 2
    c.update(s1b=i_a, s2b=i_a - x, d1b=c["kb"] / R * i_a / I_X, d2b=c["kb"] / R * (i_a - x) / I_X)
    c["mpo"] = c["d1b"]
    c["mko"] = c["mkd"] = c["s2b"] + c["e2f"]
    assert tl.law_stats(tl.laws(c, R, Q)["splitter S1/S2"], DT, F0).ptp_pct > 10
    for name, e in tl.errors(c, R, Q, nodes, DT, W_C).items():
        assert np.max(np.abs(e)) < 1e-6 * I_X, name


def test_divider_error_on_one_half_is_referred_through_the_loop():
    # D1 reads 1 % high on i_a only: the static imbalance of the halves, e = 0.005*(i_a + i_b) after the
    # pair's common gain error is removed -- an even-order error
    c, nodes, _ = ideal_currents()
    c["d1b"] = c["d1b"] * 1.01
    c["mpo"] = c["d1b"]
    e = tl.errors(c, R, Q, nodes, DT, W_C)
    s = c["s1b"] + c["s2b"]
    np.testing.assert_allclose(e["dividers D1/D2"], 0.005 * s, rtol=1e-9, atol=1e-24)
    fund = 1e-8
    h2, _ = tl.output_harmonics(e["dividers D1/D2"], DT, F0, W_C, fund)
    expect = abs(1 / (1 + 2j * W0 / W_C)) * abs(tl.measure.tone(0.005 * s, DT, 2 * F0)) / fund
    assert abs(h2) == pytest.approx(expect, rel=1e-9)


def test_sinh_product_error_is_the_derivative_term():
    # a product error P = I_Z^2 (1 + d cos 2wt) on the F copies: e = I_out/2 dlnP/dt / w_c
    c, nodes, _ = ideal_currents()
    d = 0.02
    g = np.sqrt(1 + d * np.cos(2 * W0 * T))
    c["e1f"], c["e2f"] = c["e1f"] * g, c["e2f"] * g
    e = tl.errors(c, R, Q, nodes, DT, W_C)["sinh E1/E2 (F copies)"]
    i_out = c["e1f"] - c["e2f"]
    dlnp = -2 * W0 * d * np.sin(2 * W0 * T) / (1 + d * np.cos(2 * W0 * T))
    np.testing.assert_allclose(e, i_out / 2 * dlnp / W_C, atol=1e-6 * I_X)


def test_vr_moving_on_lift_is_its_own_row():
    # LR's back-gate: vr - lift = 0.19 x lift; the E cells' law holds on p - vr, the capacitor holds p - lift
    c, nodes, _ = ideal_currents()
    d_lift = 0.005 * np.cos(2 * W0 * T)
    nodes["lift"] = nodes["lift"] + d_lift
    nodes["vr"] = nodes["vr"] + 1.19 * d_lift
    nodes["p"] = nodes["p"] + 1.19 * d_lift
    e = tl.errors(c, R, Q, nodes, DT, W_C)
    assert np.max(np.abs(e["exponent w(p - vr) (E cells)"])) < 1e-6 * I_X
    i_cosh = c["e1f"] + c["e2f"]
    expect = -i_cosh / V_T * (0.19 * -2 * W0 * 0.005 * np.sin(2 * W0 * T)) / W_C
    np.testing.assert_allclose(e["vr against lift (LR back-gate)"], expect, atol=1e-6 * I_X)


def test_spectral_derivative_of_a_sine():
    np.testing.assert_allclose(tl.spectral_derivative(np.sin(3 * W0 * T), DT), 3 * W0 * np.cos(3 * W0 * T),
                               atol=1e-9 * 3 * W0)


def test_loop_corner_from_the_fundamental():
    _, _, i_in = ideal_currents()
    c, _, _ = ideal_currents()
    w_c = tl.loop_corner(i_in, c["e1f"] - c["e2f"], DT, F0)
    assert w_c.real == pytest.approx(W_C, rel=1e-9) and abs(w_c.imag) < 1e-6 * W_C


def test_ranking_picks_the_bigger_error():
    rows = tl.rank({"small": (0.001 + 0j, 0.0005j), "big": (0.0, 0.004 + 0j), "mid": (0.002, 0.002)})
    assert [r[0] for r in rows] == ["big", "mid", "small"]
    assert rows[0][3] == pytest.approx(0.4)


def test_min_vds_finds_the_peak():
    amp = 1.0
    i_in = amp * np.sin(W0 * T)
    vds = 0.3 - 0.1 * np.sin(W0 * T)  # smallest at the positive peak
    v, at = tl.min_vds(vds, i_in, amp)
    assert v == pytest.approx(0.2, abs=1e-4) and at == pytest.approx(1.0, abs=1e-3)


def test_mirror_lag_of_a_first_order_copy():
    # a copy that lags its input by tau = 10 us (first order, small w*tau): out = in(t - tau)
    i_in = I_X * (3 + 2 * np.sin(W0 * T))
    tau = 10e-6
    i_out = I_X * (3 + 2 * np.sin(W0 * (T - tau)))
    assert tl.mirror_lag(i_out, i_in, DT) == pytest.approx(tau, rel=0.02)
