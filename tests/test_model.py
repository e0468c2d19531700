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
    # seed 000 Fig. 6: 0.12 % at a peak equal to the quiescent current
    assert thd[0] < 0.12
    # the moderate-inversion mechanism is in the model: distortion grows with amplitude
    assert thd[0] < thd[1] < thd[2]
    assert thd[1] > 0.1  # 10x: tenths of a percent, as in seed 000 Fig. 7 (2 % bipolar)


def test_snr_rises_20_db_per_decade_then_saturates_near_the_max_snr_limit():
    amps = np.array([0.1, 0.3, 100.0, 300.0, 1000.0]) * P.i_x_a
    # mean of 3 noise seeds: one record scatters by +-0.5 dB
    snr = np.mean([ch.snr_db(blk(), amps, F0, BAND, seed=s) for s in (1, 2, 3)], axis=0)
    slope_lo = (snr[1] - snr[0]) / math.log10(3)
    assert slope_lo == pytest.approx(20, abs=1.5)  # seed 001 Fig. 7, small signals
    # saturation: over a decade of input (100x..1000x I_X) the SNR moves by less than 3 dB, where the
    # small-signal regime would gain 20 dB
    assert np.ptp(snr[2:]) < 3
    # seed 001 eq. (4) with V_T = n*U_T. Within 4 dB: eq. (4) assumes the two constant-current loop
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


def _ideal_characteristic(b: Block, v_span=4.0, i_span=12.0, points=33):
    """Tables of the ideal translinear integrator (exponential loop, ideal splitter and dividers):
    i_c = I_F (i_in - 2 I_Z sinh(v/V_T)) / (2 I_Z cosh(v/V_T)), i_out = 2 I_Z sinh(v/V_T)."""
    from ocfilter.model import Characteristic

    v = b.vt * np.linspace(-v_span, v_span, points)
    i_in = b.i_x * np.linspace(-i_span, i_span, points)
    vv, ii = np.meshgrid(v, i_in, indexing="ij")
    s, c = 2 * b.i_z * np.sinh(vv / b.vt), 2 * b.i_z * np.cosh(vv / b.vt)
    return Characteristic(v, i_in, b.i_f * (ii - s) / c, s)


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
