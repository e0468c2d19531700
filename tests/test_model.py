"""Behavioural view: the figures Release 1 asks of it, each against the hand analysis or the seeds."""
import math

import numpy as np
import pytest

from ocfilter import hand, params
from ocfilter.model import Block, characterise as ch, simulate

P = params.load()
F0 = 250.0
BAND = (20.0, 20e3)


def blk(code_f=5, **kw):
    return Block.from_params(P, i_f_code=code_f, **kw)


@pytest.mark.parametrize("code", [0, 5, 31])
def test_fc_follows_the_hand_cutoff_law(code):
    # the model carries EKV loop devices; the hand law uses n at I_Z: they must agree within 2 %
    fc_hand = hand.cutoff_hz(P.i_f(code), P.c_int_f, P.n_loop)
    assert ch.fc_hz(blk(code)) == pytest.approx(fc_hand, rel=0.02)


def test_fc_scales_linearly_with_i_f():
    assert ch.fc_hz(blk(31)) / ch.fc_hz(blk(0)) == pytest.approx(32, rel=0.01)


def test_dc_gain_is_unity():
    assert abs(ch.dc_gain_db(blk())) < 0.01


def test_thd_at_1x_within_the_seed_class_ab_integrator_and_growing():
    thd = ch.thd_pct(blk(), np.array([1.0, 10.0, 100.0]) * P.i_x_a, F0)
    # Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 6: 0.12 % at a peak equal to the quiescent current
    assert thd[0] < 0.12
    # the moderate-inversion mechanism is in the model: distortion grows with amplitude
    assert thd[0] < thd[1] < thd[2]
    assert thd[1] > 0.1  # 10x: tenths of a percent, as in Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 7 (2 % bipolar)


def test_snr_rises_20_db_per_decade_then_saturates_near_the_max_snr_limit():
    amps = np.array([0.1, 0.3, 100.0, 300.0, 1000.0]) * P.i_x_a
    # mean of 3 noise seeds: one record scatters by +-0.5 dB
    snr = np.mean([ch.snr_db(blk(), amps, F0, BAND, seed=s) for s in (1, 2, 3)], axis=0)
    slope_lo = (snr[1] - snr[0]) / math.log10(3)
    assert slope_lo == pytest.approx(20, abs=1.5)  # "Translinear filters: dynamic range and maximal SNR", Fig. 7, small signals
    # saturation: over a decade of input (100x..1000x I_X) the SNR moves by less than 3 dB, where the
    # small-signal regime would gain 20 dB
    assert np.ptp(snr[2:]) < 3
    # "Translinear filters: dynamic range and maximal SNR", eq. (4) with V_T = n*U_T. Within 4 dB: eq. (4) assumes the two constant-current loop
    # devices carry I_F; here the divider currents are I_F*i_in/I_cosh, and in unity feedback at
    # f0 = fc/4 the error current i_in is a fraction of the output, which lowers e2 (a few dB).
    limit = hand.max_snr_db(P.c_int_f, P.n_loop * hand.ut_v())
    assert np.max(snr[2:]) == pytest.approx(limit, abs=4)


def test_idle_noise_matches_the_hand_estimate():
    b = blk()
    h = hand.idle_noise_rms(i_f=b.i_f, i_x=b.i_x, i_z=b.i_z, c=b.c, vt=P.n_loop * hand.ut_v(),
                            noise_excess=b.noise_excess, band=BAND)
    # 4 records of 0.1 s, ~2000 bins each: the power estimate scatters by ~1 %
    assert ch.idle_noise_rms(b, BAND) == pytest.approx(h, rel=0.05)


def test_iz_experiment_e2_falls_e3_rises_as_i_z_falls():
    codes = (0, 5, 15)
    blocks = [blk(i_z_code=z) for z in codes]
    kw = dict(amp=10 * P.i_x_a, f0=F0, power=(0.1 * P.i_x_a) ** 2, band=BAND)
    e2 = ch.iz_sweep(blocks, source="e2", **kw)
    e3 = ch.iz_sweep(blocks, source="e3", **kw)
    assert e2[0] < e2[1] < e2[2]
    assert e3[0] > e3[1] > e3[2]


def test_simulate_refuses_bad_requests():
    b = blk()
    with pytest.raises(ValueError, match="unknown noise source"):
        simulate(b, np.zeros(10), b.tau / 40, noise={"e6": "white"})
    with pytest.raises(ValueError, match="only on the extracted view"):
        simulate(b, np.zeros(10), b.tau / 40, noise={"e5": "white"})
    with pytest.raises(ValueError, match="too coarse"):
        simulate(b, np.zeros(10), b.tau)


def test_first_order_phase_at_the_cutoff():
    b = blk()
    f, h = ch.ac_response(b, [ch.fc_hz(b)])
    assert np.degrees(np.angle(h[0])) == pytest.approx(-45, abs=3)


def _ideal_characteristic(b: Block, v_span=4.0, i_span=12.0, points=33, sheared=False, lag_q=0.0):
    """Tables of the ideal translinear integrator (exponential loop, ideal splitter and dividers):
    i_c = I_F (i_in - 2 I_Z sinh(v/V_T)) / (2 I_Z cosh(v/V_T)), i_out = 2 I_Z sinh(v/V_T).
    sheared: the second axis is the error d = i_in - s(v) (+-i_span I_X) from the trajectory s(v) =
    2 I_Z sinh(v/V_T), where i_c = 0 (what benches.block.characteristic extracts). lag_q: with the divider A
    mirror's current i_ma = I_F i_a/I_cosh (i_a of the geometric-mean splitter, ocfilter.model's docstring)."""
    from ocfilter.model import Characteristic

    v = b.vt * np.linspace(-v_span, v_span, points)
    axis = b.i_x * np.linspace(-i_span, i_span, points)
    vv, aa = np.meshgrid(v, axis, indexing="ij")
    s, c = 2 * b.i_z * np.sinh(vv / b.vt), 2 * b.i_z * np.cosh(vv / b.vt)
    err = aa if sheared else aa - s
    i_ma = b.i_f * (err + np.sqrt(err * err + 4 * b.i_x * b.i_x)) / 2 / c
    return Characteristic(v, axis, b.i_f * err / c, s, i_ma=i_ma if lag_q else None, lag_q=lag_q,
                          shear=s[:, 0] if sheared else None)


def _ideal_i_c(b: Block, v, i_in):
    return b.i_f * (i_in - 2 * b.i_z * np.sinh(v / b.vt)) / (2 * b.i_z * np.cosh(v / b.vt))


def test_extracted_view_of_the_ideal_integrator_is_the_ideal_first_order_low_pass():
    # the machinery the transistor's characteristic runs through: on ideal tables it must give the
    # hand cutoff law and no distortion (what is left is interpolation and integration error)
    b = blk(5)
    e = b.with_(char=_ideal_characteristic(b))
    assert e.tau == pytest.approx(b.tau, rel=1e-3)
    assert ch.fc_hz(e) == pytest.approx(b.fc_hz, rel=0.01)
    assert abs(ch.dc_gain_db(e)) < 0.01
    assert ch.thd_pct(e, [P.i_x_a], F0)[0] < 0.005


def test_extracted_view_refuses_inputs_outside_its_tables():
    b = blk(5)
    e = b.with_(char=_ideal_characteristic(b, i_span=2.0))
    with pytest.raises(ValueError, match="outside the extracted characteristic"):
        ch.thd_pct(e, [10 * P.i_x_a], F0)


def test_mirror_lag_on_the_ideal_integrator_adds_its_charge_to_the_capacitor():
    # a mirror current i_ma = I exp(v/V_T) has d ln(i_ma)/dv = 1/V_T and no input term: its gate charge
    # lag_q*d(ln i_ma)/dt = (lag_q/V_T) dv/dt is then a capacitor lag_q/V_T in parallel with C, so the
    # simulated fc must fall by 1/(1 + lag_q/(C V_T)); the lag must not touch the DC gain
    from ocfilter.model import Characteristic

    b = blk(5)
    ideal = _ideal_characteristic(b)
    i_ma = b.i_f * np.exp(ideal.v[:, None] / b.vt) * np.ones_like(ideal.i_c_tab)
    q = 0.2 * b.c * b.vt  # +20 % of C
    e = b.with_(char=Characteristic(ideal.v, ideal.i_in, ideal.i_c_tab, ideal.i_out_tab, i_ma=i_ma, lag_q=q))
    assert ch.fc_hz(e) == pytest.approx(b.fc_hz / 1.2, rel=0.01)
    assert abs(ch.dc_gain_db(e)) < 0.01
    assert ch.fc_hz(e.with_(char=e.char.without_lag())) == pytest.approx(b.fc_hz, rel=0.01)


def test_mirror_lag_needs_its_current_table():
    from ocfilter.model import Characteristic

    ideal = _ideal_characteristic(blk(5))
    with pytest.raises(ValueError, match="mirror current table"):
        Characteristic(ideal.v, ideal.i_in, ideal.i_c_tab, ideal.i_out_tab, lag_q=1e-15)


@pytest.mark.parametrize("source", ["e1", "e2", "e4", "e5"])
def test_calibrated_device_noise_gives_its_idle_output_power(source):
    # the extracted view's device noise is sized from the idle output power of each group (.noise on the
    # transistor) over the view's own small-signal gain (idle_gain); a transient of the view with that
    # noise alone must give the power back. On ideal tables; 4 records of 0.1 s: ~1 % statistical spread
    from ocfilter.model import calibrated_noise

    b = blk(5)
    e = b.with_(char=_ideal_characteristic(b))
    power = (10e-12) ** 2
    e = e.with_(dev_noise=calibrated_noise(e, [(source, "const", power)], BAND))
    got = ch.idle_noise_rms(e, BAND)
    assert got == pytest.approx(10e-12, rel=0.05)


def test_device_noise_follows_its_law_with_the_signal():
    # shot noise of a class-AB current grows with the signal: a group at the output (e4) whose PSD follows
    # I2 (the output copy E1O) gives ~I0(2.1) = 2.5 x the idle power under an 8 x I_X tone (v swings
    # +-asinh(4) V_T), a constant one the idle power
    from ocfilter.model import calibrated_noise

    b = blk(5)
    e = b.with_(char=_ideal_characteristic(b))
    amp = 8 * P.i_x_a
    snr = {}
    for law in ("const", "i2"):
        en = e.with_(dev_noise=calibrated_noise(e, [("e4", law, (10e-12) ** 2)], BAND))
        snr[law] = ch.snr_db(en, [amp], F0, BAND, noise={"e4": "white"})[0]
    sig_db = 20 * math.log10(amp / math.hypot(1, F0 / e.fc_hz) / math.sqrt(2) / 10e-12)
    assert snr["const"] == pytest.approx(sig_db, abs=0.7)
    assert snr["i2"] < snr["const"] - 2.5


# The sheared grid (benches.block.characteristic): tables on (v, i_in - s(v)) around the DC trajectory s(v).
# The same analytic law on a sheared and on a rectangular grid must be the same view.
LAG = 0.1  # lag_q in C*V_T: large enough that its non-linear term sets the 1x THD, as on the transistor


def test_sheared_characteristic_is_the_rectangular_one():
    b = blk(5)
    rect, shear = (_ideal_characteristic(b, i_span=span, sheared=s, lag_q=LAG * b.c * b.vt)
                   for span, s in ((12.0, False), (8.0, True)))
    # i_c inside both grids against the law (values up to 3 I_F; the splines' own error is ~2e-4 I_F)
    v = b.vt * np.linspace(-2.5, 2.5, 41)[:, None]
    i_in = np.clip(2 * b.i_z * np.sinh(v / b.vt) + b.i_x * np.linspace(-6, 6, 13)[None, :], -11 * b.i_x, 11 * b.i_x)
    vv = np.broadcast_to(v, i_in.shape)
    law = _ideal_i_c(b, vv, i_in)
    for e in (rect, shear):
        assert np.max(np.abs(e.i_c(vv, i_in) - law)) < 5e-4 * b.i_f
    # small-signal slopes at the quiescent point: -I_F/V_T, I_F/(2 I_Z), 2 I_Z/V_T, 0 (on the sheared grid
    # d i_c/dv = 0 at fixed error: all of it comes from the chain rule's -(d i_c/d err) s'(0))
    exact = (-b.i_f / b.vt, b.i_f / (2 * b.i_z), 2 * b.i_z / b.vt)
    for e in (rect, shear):
        a, bb, c, d = e.small_signal()
        assert (a, bb, c) == pytest.approx(exact, rel=1e-3)
        assert abs(d) < 1e-6
    assert abs(shear._ic.ev(0.0, 0.0, dx=1)) < 1e-6 * abs(exact[0])
    # the dynamics: fc and THD at 1x and 10x I_X, with the mirror lag and without it (the shear kept)
    er, es = b.with_(char=rect), b.with_(char=shear)
    assert ch.fc_hz(es) == pytest.approx(ch.fc_hz(er), rel=1e-3)
    thd_r, thd_s = (ch.thd_pct(e, [P.i_x_a, 10 * P.i_x_a], F0) for e in (er, es))
    assert thd_r[0] > 0.02  # the lag's distortion is there to compare (the static law alone has none)
    assert thd_s == pytest.approx(thd_r, rel=0.01)
    static = shear.without_lag()
    assert np.array_equal(static.shear, shear.shear) and static.lag_q == 0
    assert ch.fc_hz(b.with_(char=static)) == pytest.approx(ch.fc_hz(b.with_(char=rect.without_lag())), rel=1e-3)


def test_sheared_view_refuses_points_off_its_band():
    b = blk(5)
    e = _ideal_characteristic(b, i_span=2.0, sheared=True)
    s3 = 2 * b.i_z * math.sinh(3.0)  # ~20 I_X: beyond a +-2 I_X rectangle, on the band at v = 3 V_T
    assert e.i_c(3 * b.vt, s3 + 1.5 * b.i_x) == pytest.approx(_ideal_i_c(b, 3 * b.vt, s3 + 1.5 * b.i_x), rel=1e-3)
    for v, i_in in ((3 * b.vt, s3 + 2.5 * b.i_x), (3 * b.vt, s3 - 2.5 * b.i_x), (0.0, s3), (4.5 * b.vt, s3)):
        with pytest.raises(ValueError, match="outside the extracted characteristic"):
            e.i_c(v, i_in)
    # in a run: a 10x tone at 250 Hz asks for an error of ~2.4 I_X
    with pytest.raises(ValueError, match="outside the extracted characteristic"):
        ch.thd_pct(b.with_(char=e), [10 * P.i_x_a], F0)
    with pytest.raises(ValueError, match="one finite input per state"):
        type(e)(e.v, e.i_in, e.i_c_tab, e.i_out_tab, shear=e.shear[1:])


def test_sheared_mirror_lag_takes_the_chain_rule():
    # C dv/dt = i_c - lag_q (L_v dv/dt + L_i di/dt) with L = ln i_ma at a fixed input (L_i at a fixed state):
    # both from central finite differences of the analytic law, against the view's dv_dt on sheared tables
    b = blk(5)
    q = 0.5 * b.c * b.vt
    e = _ideal_characteristic(b, i_span=8.0, sheared=True, lag_q=q)
    vt, ix = b.vt, b.i_x

    def ln_ma(v, i_in):
        err = i_in - 2 * b.i_z * np.sinh(v / vt)
        return np.log(b.i_f * (err + np.sqrt(err * err + 4 * ix * ix)) / 2 / (2 * b.i_z * np.cosh(v / vt)))

    di_dt = 2 * math.pi * 1e3 * 5 * ix
    for v, off in ((1.5 * vt, 2 * ix), (-2.0 * vt, -3 * ix), (0.7 * vt, -1 * ix)):
        i_in = 2 * b.i_z * math.sinh(v / vt) + off
        hv, hi = 1e-4 * vt, 1e-4 * ix
        l_v = (ln_ma(v + hv, i_in) - ln_ma(v - hv, i_in)) / (2 * hv)
        l_i = (ln_ma(v, i_in + hi) - ln_ma(v, i_in - hi)) / (2 * hi)
        i_c = _ideal_i_c(b, v, i_in)
        want = (i_c - q * l_i * di_dt) / (b.c + q * l_v)
        got = float(e.dv_dt(np.array([v]), np.array([i_in]), di_dt, b.c)[0])
        assert got == pytest.approx(want, rel=2e-3)
        # the check can tell: the slope at a fixed error instead (no -l_d s' term) is far off
        s_prime = 2 * b.i_z * math.cosh(v / vt) / vt
        wrong = (i_c - q * l_i * di_dt) / (b.c + q * (l_v + l_i * s_prime))
        assert abs(wrong / want - 1) > 0.05
