"""Transistor view of the block (sky130A, ngspice): the checks CI can afford on 2 cores."""
import math

import pytest

from ocfilter import hand, params, points, spec, unmet
from ocfilter.benches import block
from ocfilter.points import Point
from ocfilter.model import Block, characterise as ch

pytestmark = pytest.mark.spice
P = params.load()
COND, FIGS = spec.load()
CODE_F, CODE_Z = spec.setting(COND, P)
TT = Point("tt", 27.0, 1.2)
# the second corner of the law's check on the transistor's own op: the least headroom and the slowest devices
SS_COLD = Point("ss", -40.0, 1.1)
# the third: the most leakage and the fastest devices (a requirement row while it misses)
FF_HOT = Point("ff", 85.0, 1.3)
CODES = (0, CODE_F, 15, 31)
EXTRACT_POINTS = (TT, SS_COLD)
THD_AMPS = (1.0, 10.0)


@pytest.fixture(scope="module")
def fc_by_point():
    return {pt: block.fc_dc(pt, CODES, CODE_Z) for pt in EXTRACT_POINTS + (FF_HOT,)}


def behavioural_fc(r, point):
    """The cutoff law on the transistor's own operating point (Block.from_op): n of the sinh-loop devices from
    their op (Id/(gm U_T)), U_T at the point's temperature, C of the MIM array, and the bias currents the DAC
    actually delivers. A model fed by the same run: it checks the law against the drawn loops (the K cell's
    tilt shows here), not the agreement of the views, which tests/test_views_agreement.py holds on the system
    view."""
    op = r.op
    return ch.fc_hz(Block.from_op(P, op, point.temp_c))


def test_fc_follows_the_law_on_its_own_op_within_10_percent_at_tt(fc_by_point):
    # issue 22's design: worst +7.3 % over the whole corner run (code 0, ff 85 C 1.3 V)
    for r in fc_by_point[TT]:
        assert r.fc_hz == pytest.approx(behavioural_fc(r, TT), rel=0.10), f"I_F code {r.code_f} at {TT.name}"


def test_fc_follows_the_law_on_its_own_op_at_ss_cold(fc_by_point):
    # the same 10 % bar at the cold, slow, low-supply point, decided against spec/unmet.yaml: issue 23's K cell
    # (KA/LC at W 16) leaves I_k under its law at the upper codes, which the view does not have (CI run of
    # b44e97c: code 15 -12.7 %, code 31 -18.3 %)
    errs = {r.code_f: (r.fc_hz / behavioural_fc(r, SS_COLD) - 1) * 100 for r in fc_by_point[SS_COLD]}
    # the lower codes, which the K cell's error leaves alone (code 0 +6.5 %, code 5 -6.3 %), keep the hard bar
    for c in (0, CODE_F):
        assert abs(errs[c]) <= 10, f"I_F code {c} at {SS_COLD.name}: {errs[c]:+.1f} %"
    worst = max(errs, key=lambda k: abs(errs[k]))
    unmet.decide("fc_op_model_ss_cold", all(abs(e) <= 10 for e in errs.values()),
                 f"worst {errs[worst]:+.1f} % at code {worst} ({', '.join(f'{k}: {e:+.1f} %' for k, e in errs.items())})")


def test_fc_follows_the_law_on_its_own_op_at_ff_hot(fc_by_point):
    # the case a past commit dropped instead of listing: decided here against spec/unmet.yaml (a listed miss
    # passes and is printed, an unlisted miss or a listed row that is met fails)
    errs = {r.code_f: (r.fc_hz / behavioural_fc(r, FF_HOT) - 1) * 100 for r in fc_by_point[FF_HOT]}
    worst = max(errs, key=lambda k: abs(errs[k]))
    unmet.decide("fc_op_model_ff_hot", all(abs(e) <= 10 for e in errs.values()),
                 f"worst {errs[worst]:+.1f} % at code {worst} ({', '.join(f'{k}: {e:+.1f} %' for k, e in errs.items())})")


def test_every_loop_device_has_4_ut_of_drain_voltage_at_ss_cold_low_supply():
    # the rule of the specification's rationale ("Headroom at 1.1 V") on the op at the 1 kHz setting
    _, table = block.op_report(SS_COLD, CODE_F, CODE_Z)
    ut = hand.ut_v(SS_COLD.temp_c)
    loop = _loop_devices(table)
    assert len(loop) >= 20
    low = sorted((r["vds_v"] / ut, r["device"]) for r in loop if r["vds_v"] <= 4 * ut)
    unmet.decide("loop_vds_cold_rest", not low, ", ".join(f"{d} {x:.2f} U_T" for x, d in low) or "all >= 4 U_T")


def test_every_loop_device_keeps_4_ut_over_the_signal_at_ss_cold_low_supply():
    # the same rule over the THD transient at the cold point's THD-limited input (tl_loops.AMP_LIMIT, the
    # figure of reports/noise.md): the smallest Vds of every loop device over whole periods
    from ocfilter.benches import tl_loops as tl
    amp = tl.AMP_LIMIT[tl.COLD]
    assert tl.COLD == SS_COLD
    res = tl.run_point((tl.COLD, (amp,), float(COND["test_tone_hz"]), CODE_F, CODE_Z, P))
    ut = hand.ut_v(SS_COLD.temp_c)
    geom = _geom()
    big = res.amps[0]
    assert big.amp_rel == amp
    loop = {dev: v for (_, dev), (v, _) in big.vds.items() if geom[dev][1:3] in LOOP_GEOMETRIES}
    assert len(loop) >= 8, sorted(big.vds)
    low = sorted((v / ut, d) for d, v in loop.items() if v <= 4 * ut)
    unmet.decide("loop_vds_cold_signal", not low,
                 f"at {amp:g} x I_X: " + (", ".join(f"{d.upper()} {x * ut * 1e3:.0f} mV" for x, d in low)
                                         or "all >= 4 U_T"))


def _spec_or_listed(name, value, column):
    """A figure the spec holds: it passes, or it misses as a listed row of spec/unmet.yaml at the judge's column
    (a listed miss does not fail CI; it is printed). The restored fc range misses at every point today."""
    if FIGS[name].passes(value):
        return
    rows = [r for r in unmet.figure_rows(unmet.load()) if (r["figure"], r["point"]) == (name, column)]
    assert rows, f"{name} = {value:.5g} misses {FIGS[name].limit_text()} and spec/unmet.yaml has no row at {column}"
    print(f"{name} = {value:.5g}: missed (listed at {column}: {rows[0]['measured']})")


def _lvt(table):
    return [r for r in table if r["model"] == "nfet_01v8_lvt" and r["block"] in ("split", "div", "sc", "bias")
            and r["device"] != "ll"]


def _geom():
    from ocfilter import spice
    from ocfilter.benches.noise import _geometry
    return _geometry(spice.render("ocfilter.spice.j2", p=P))


LOOP_GEOMETRIES = {(P.nfet_w_um, P.nfet_l_um), (P.kc_w_um, P.nfet_l_um)}  # the loop device, and the K cell's KA/LC


def _loop_devices(table):
    geom = _geom()
    return [r for r in _lvt(table) if geom[r["device"]][1:3] in LOOP_GEOMETRIES]


@pytest.fixture(scope="module", params=EXTRACT_POINTS, ids=lambda p: p.name)
def extracted(request):
    """Transistor THD and the extracted view: the behavioural dynamics on the transistor's own extracted
    characteristic at the same point (a check of the extraction; the views' agreement is held on the system
    view, tests/test_views_agreement.py)."""
    pt = request.param
    thd_tr = block.thd(pt, THD_AMPS, float(COND["test_tone_hz"]), CODE_F, CODE_Z)
    b = Block.from_params(P, i_f_code=CODE_F, i_z_code=CODE_Z, temp_c=pt.temp_c).with_(
        char=block.characteristic(pt, CODE_F, CODE_Z))
    thd_model = ch.thd_pct(b, [a * P.i_x_a for a in THD_AMPS], float(COND["test_tone_hz"]))
    return pt, thd_tr, b, thd_model


@pytest.mark.parametrize("k", range(len(THD_AMPS)), ids=[f"{a:g}x" for a in THD_AMPS])
def test_thd_of_the_extracted_view_within_3_db_of_the_transistor(extracted, k):
    # the extraction reproduces the transistor's THD (the 3 dB of the views' bar) at 1x and 10x I_X. Measured (4/2 loop devices, sheared characteristic), transistor vs
    # model: tt 0.063 vs 0.071 % (1x), 1.01 vs 0.85 % (10x); ss -40 C 1.1 V 0.193 vs 0.185 % (1x), 2.35 vs
    # 2.37 % (10x). Without the i_ma mirror's lag (model.Characteristic lag_q) the 1x point is 5.5-6.0 dB
    # apart: the lag must be in the model
    pt, thd_tr, b, thd_model = extracted
    db = 20 * math.log10(thd_model[k] / thd_tr[k])
    assert abs(db) < 3.0, f"{THD_AMPS[k]:g}x I_X at {pt.name}: model {thd_model[k]:.3g} %, transistor {thd_tr[k]:.3g} %"


def test_the_mirror_lag_is_what_brings_1x_thd_into_agreement(extracted):
    # the lag is a physical term taken from the op, not a fit: C_m n_p U_T of a W/L = 1/20 pfet pair at
    # nA is a few fC (0.05-0.3 pF x 1.3-1.7 x U_T); and the static view alone must miss the 1x bar by
    # more than the lagged one, else the term is not doing what the datasheet says it does
    pt, thd_tr, b, thd_model = extracted
    q = b.char.lag_q
    assert 0.05e-12 * 1.3 * 0.02 < q < 0.3e-12 * 1.7 * 0.026, f"lag_q {q:.3g} C at {pt.name}"
    static = ch.thd_pct(b.with_(char=b.char.without_lag()), [THD_AMPS[0] * P.i_x_a], float(COND["test_tone_hz"]))[0]
    assert abs(math.log10(static / thd_tr[0])) > abs(math.log10(thd_model[0] / thd_tr[0]))


def test_extracted_view_keeps_the_transistor_fc_and_dc_gain(extracted, fc_by_point):
    # the extracted characteristic is static; the dynamics are C alone. fc within 5 % (measured 1.1-1.3 %
    # high with the 4/2 loop devices), DC gain within 0.05 dB of the transistor's .ac
    pt, _, b, _ = extracted
    r = next(r for r in fc_by_point[pt] if r.code_f == CODE_F)
    assert ch.fc_hz(b) == pytest.approx(r.fc_hz, rel=0.05)
    assert ch.dc_gain_db(b) == pytest.approx(r.dc_gain_db, abs=0.05)


def test_fc_and_dc_gain_meet_the_spec_at_tt(fc_by_point):
    fc_tt = fc_by_point[TT]
    by = {r.code_f: r for r in fc_tt}
    _spec_or_listed("fc_code0_hz", by[0].fc_hz, TT.name)
    _spec_or_listed("fc_code31_hz", by[31].fc_hz, TT.name)
    for r in fc_tt:
        assert FIGS["dc_gain_db"].passes(r.dc_gain_db)
        step = (r.fc_hz / P.fc_law_hz(r.code_f) - 1) * 100
        assert FIGS["fc_step"].passes(step), r.code_f


def test_operating_point_found_and_fc_in_spec_at_ss_cold_low_supply(fc_by_point):
    # the hardest corner for ngspice's own op (the op-finder gives the closed loop its point) and the
    # one with least headroom: code 31 missed its limit there before the I_k mirror got 4 devices
    by = {r.code_f: r for r in fc_by_point[SS_COLD]}
    # with the nominal MIM this point is no judge column; the judge's ss point with the large MIM (the same
    # temperature and supply) lies below it at both codes, so a miss here must be listed there
    ext = points.extremes(COND)[0].name
    _spec_or_listed("fc_code31_hz", by[31].fc_hz, ext)
    _spec_or_listed("fc_code0_hz", by[0].fc_hz, ext)
    for r in by.values():
        assert FIGS["dc_gain_db"].passes(r.dc_gain_db)


def test_thd_at_the_quiescent_current_meets_the_spec(extracted):
    pt, (thd1, thd10), _, _ = extracted
    assert FIGS["thd_pct"].passes(thd1), pt.name
    assert thd1 < thd10  # distortion grows with amplitude: the measurement sees the signal


def test_supply_current_and_weak_inversion_at_tt(tt_setting_op):
    assert (TT.temp_c, TT.vdd_v) == (float(COND["temperature_c"]["typical"]), float(COND["supply_v"]["typical"]))
    i_sup, table = tt_setting_op  # block.op_report(TT, CODE_F, CODE_Z), shared with tests/test_hand_supply.py
    assert FIGS["i_supply_a"].passes(i_sup)
    ut = hand.ut_v(TT.temp_c)
    geom = _geom()
    lvt = _lvt(table)
    loop = _loop_devices(table)
    casc = [r for r in lvt if geom[r["device"]][1:3] == (P.casc_w_um, P.casc_l_um)]
    assert len(loop) >= 20 and len(casc) >= 15 and len(loop) + len(casc) == len(lvt)
    for r in lvt:
        assert 1.2 < r["n"] < 1.45, r  # weak inversion: n of the WI law, not the moderate-inversion rise
    for r in loop:
        assert r["vds_v"] > 4 * ut, r  # every exponential device saturated (Id within 2 % of Vds -> inf)
    # cascodes conduct at or above the triode edge: measured (issue 14) 1.65 U_T for the splitter's A-side
    # cascodes (their drain is the tail's gate, n U_T ln 2 above the vcn replica's tail), 1.78 U_T for D2C
    # into the capacitor node, 2.2-3.1 U_T for the other A-side cascodes and E1KF; the devices under them are
    # the loop devices above. (At ss -40 C 1.1 V the cascodes into the pfet diodes are dead: issue 15.)
    for r in casc:
        assert r["vds_v"] > 1.5 * ut, r


def test_monte_carlo_dies_are_repeatable_and_differ():
    # one die per seed (section mc, MC_MM_SWITCH=1, .option seed): the same seed gives the same die, another
    # seed another die; the run of all 30 is `make mc` (reports/mc_block.md)
    a = block.fc_dc(Point("mc", 27.0, 1.2, seed=1), [CODE_F], CODE_Z)[0]
    b = block.fc_dc(Point("mc", 27.0, 1.2, seed=1), [CODE_F], CODE_Z)[0]
    c = block.fc_dc(Point("mc", 27.0, 1.2, seed=2), [CODE_F], CODE_Z)[0]
    assert a.fc_hz == pytest.approx(b.fc_hz, rel=1e-6)
    assert a.dc_gain_db == pytest.approx(b.dc_gain_db, abs=1e-6)
    assert abs(a.fc_hz / c.fc_hz - 1) > 1e-3 or abs(a.dc_gain_db - c.dc_gain_db) > 1e-3


def test_monte_carlo_point_needs_corner_mc_and_a_seed():
    with pytest.raises(ValueError, match="seed"):
        Point("mc", 27.0, 1.2)
    with pytest.raises(ValueError, match="corner 'mc'"):
        Point("tt", 27.0, 1.2, seed=3)
    with pytest.raises(ValueError, match="positive"):
        Point("mc", 27.0, 1.2, seed=0)
