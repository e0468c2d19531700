"""The agreement of the two views (the requirements' proof: fc within 10 %, THD within 3 dB, max SNR within
1.5 dB), held on the system view a product team is handed (ocfilter.model.Block.from_params at the block's
pins, ocfilter.agreement) against the transistor view at tt and the judge's extreme and noise points, each bar
decided against spec/unmet.yaml (a miss is a listed row with its value); the case c-views-agreement
(tests/fixtures); and the gate's own cases: a missing or garbled figure is an error, never a pass."""
import copy
import json
import math
from pathlib import Path

import pytest
import yaml

from ocfilter import agreement as ag
from ocfilter import corners, params, points, spec, spice, unmet

COND, FIGS = spec.load()
P = params.load()
CODE_F, CODE_Z = spec.setting(COND, P)
CASE = Path(__file__).resolve().parent / "fixtures" / "c-views-agreement" / "case.yaml"


# ---- the bars, decided on the judge's measurement ---------------------------------------------------------

@pytest.fixture(scope="module")
def judged(judge_values):
    """(items, the system view's max-SNR searches): the system view at every point where the judge measured the
    transistor, the same figures and codes."""
    tr = ag.transistor_from_judge(judge_values, COND)
    model, snr = ag.system_figures(ag.wants_like(tr, COND), P, COND)
    return ag.compare(model, tr), snr


def test_the_compared_points_and_codes_are_the_judges():
    # tt, both extreme points (fc at codes 0, the 1 kHz code and 31; THD at 1 x I_X) and both noise points
    # (max SNR): the points of the spec's conditions, nothing else
    jp = ag.judge_points(COND)
    want = {points.nominal(COND).name: ("fc", "thd", "snr")}
    want.update({x.name: ("fc", "thd") for x in points.extremes(COND)})
    want.update({x.name: ("snr",) for x in points.noise_worst(COND)})
    assert {k: v[1] for k, v in jp.items()} == want
    assert ag.BARS == {"fc": 0.10, "thd": 3.0, "snr": 1.5}


@pytest.mark.spice
@pytest.mark.parametrize("figure", sorted(ag.BARS))
def test_the_system_view_agrees_with_the_transistor_view(judged, figure):
    items, _ = judged
    mine = [it for it in items if it.figure == figure]
    n_pts = sum(figure in figs for _, figs in ag.judge_points(COND).values())
    assert len({it.point for it in mine}) == n_pts  # every point, none dropped
    if figure == "fc":
        assert {it.code for it in mine} == {0, CODE_F, 2 ** P.i_f_bits - 1}
    ok, text = ag.verdict(items, figure)
    unmet.decide(ag.REQUIREMENT[figure], ok, text)


@pytest.mark.spice
def test_the_system_view_is_fed_by_the_pins_not_by_a_transistor_run(judged):
    # the system view's fc moves with the reference at its pin and the kit's MIM corner only: at the extreme
    # points its fc is the tt value x (I_REF(T) / I_REF) / (n U_T(T) / n U_T) / c_ratio, whatever the transistor did
    from ocfilter.benches import mim
    items, _ = judged
    tt = {it.code: it.model for it in items if it.figure == "fc" and it.point == points.nominal(COND).name}
    ratio = mim.c_ratio([x.corner for x in points.extremes(COND)], P)
    for x in points.extremes(COND):
        law = P.i_ref_at(x.temp_c) / P.i_ref_a / ((x.temp_c + 273.15) / params.T_NOM_K) / ratio[x.corner]
        for it in (i for i in items if i.figure == "fc" and i.point == x.name):
            assert it.model == pytest.approx(tt[it.code] * law, rel=0.01), it


# ---- the case c-views-agreement ---------------------------------------------------------------------------

def _case():
    return yaml.safe_load(CASE.read_text())


def _case_transistor(case):
    return {points.nominal(COND).name: {"fc": {int(c): float(v) for c, v in case["fc_hz_transistor"].items()},
                                        "thd": float(case["thd_pct_1x"]["transistor"]),
                                        "snr": float(case["snr_max_db"]["transistor"])}}


def test_the_case_is_of_this_design_and_these_conditions():
    case = _case()
    pt = case["point"]
    assert (pt["corner"], float(pt["temperature_c"]), float(pt["supply_v"])) == (
        "tt", float(COND["temperature_c"]["typical"]), float(COND["supply_v"]["typical"]))
    assert pt["i_z_code"] == CODE_Z
    assert case["bars"] == {"fc_rel": ag.BARS["fc"], "thd_db": ag.BARS["thd"], "snr_max_db": ag.BARS["snr"]}
    # its transistor values are this design's: the committed corner run's tt point (reports/corners.json, held
    # to this design_id by tests/test_judge.py) within the case's rounding; else re-measure the case
    data = json.loads(corners.FIGURES.read_text())
    assert data["design_id"] == spice.design_id(P)
    tt = next(x["figures"] for x in data["points"] if x["point"]["corner"] == "tt" and x["point"]["temp_c"] == 27.0)
    tr = _case_transistor(case)[points.nominal(COND).name]
    assert tr["fc"][0] == pytest.approx(tt["fc_code0_hz"], rel=5e-3), "the case holds another design's fc"
    assert tr["fc"][2 ** P.i_f_bits - 1] == pytest.approx(tt["fc_code31_hz"], rel=5e-3)
    assert tr["thd"] == pytest.approx(tt["thd_pct"], rel=0.02)
    assert tr["snr"] == pytest.approx(tt["snr_max_db"], abs=0.1)


@pytest.mark.spice  # the kit's MIM deck gives the system view its capacitor ratio
def test_case_views_agreement_each_miss_is_a_listed_row():
    """The case's transistor values against the system view run now on the landed parameter file: each bar it
    misses is a row of spec/unmet.yaml (the rows are decided on the judge's own run above)."""
    case = _case()
    tr = _case_transistor(case)
    model, _ = ag.system_figures(ag.wants_like(tr, COND), P, COND, label="case c-views-agreement")
    items = ag.compare(model, tr)
    assert len(items) == 5
    listed = {r["requirement"] for r in unmet.requirement_rows(unmet.load())}
    for fig in ag.BARS:
        ok, text = ag.verdict(items, fig)
        print(f"{fig}: {'agrees' if ok else 'misses'}: {text}")
        if not ok:
            assert ag.REQUIREMENT[fig] in listed, f"{fig} misses its bar ({text}) and is not in spec/unmet.yaml"
    # printed beside what the case saw of the system view (not held: the view may get better)
    seen = dict(case["fc_hz_standalone_model_seen"], thd=case["thd_pct_1x"]["standalone_model_seen"],
                snr=case["snr_max_db"]["standalone_model_seen"])
    for it in items:
        print(f"{it.text()} (the case saw {seen[it.code if it.figure == 'fc' else it.figure]})")


# ---- the gate's own cases ----------------------------------------------------------------------------------

def _pair():
    tr = {"a": {"fc": {0: 100.0, 31: 5000.0}, "thd": 0.05, "snr": 59.0}, "b": {"snr": 58.0}}
    return copy.deepcopy(tr), copy.deepcopy(tr)


def test_compare_refuses_a_missing_or_garbled_figure():
    m, t = _pair()
    assert all(it.ok for it in ag.compare(m, t)) and len(ag.compare(m, t)) == 5
    cases = []
    x, y = _pair(); del x["b"]; cases.append((x, y, "different points"))
    x, y = _pair(); del y["a"]["thd"]; cases.append((x, y, "different figures"))
    x, y = _pair(); del x["a"]["fc"][31]; cases.append((x, y, "different I_F codes"))
    x, y = _pair(); y["a"]["fc"] = {}; x["a"]["fc"] = {}; cases.append((x, y, "different I_F codes"))
    x, y = _pair(); y["a"]["thd"] = float("nan"); cases.append((x, y, "not a finite number"))
    x, y = _pair(); x["b"]["snr"] = None; cases.append((x, y, "not a finite number"))
    x, y = _pair(); x["a"]["fc"][0] = "100"; cases.append((x, y, "not a finite number"))
    x, y = _pair(); y["a"]["fc"][0] = 0.0; cases.append((x, y, "must be positive"))
    x, y = _pair(); x["a"]["thd"] = -0.05; cases.append((x, y, "must be positive"))
    x, y = _pair(); x["a"]["nokit"] = 1.0; y["a"]["nokit"] = 1.0; cases.append((x, y, "known"))
    cases.append(({}, {}, "different points"))
    for x, y, match in cases:
        with pytest.raises(ag.AgreementError, match=match):
            ag.compare(x, y)
    with pytest.raises(ag.AgreementError, match="no thd item"):
        ag.verdict(ag.compare({"b": {"snr": 1.0}}, {"b": {"snr": 1.0}}), "thd")


def test_a_figure_the_judge_did_not_measure_is_an_error():
    jp = ag.judge_points(COND)
    values = {}
    for name, (_, figs) in jp.items():
        col = {}
        if "fc" in figs:
            col["fc_hz_by_code"] = [{0: 150.0, CODE_F: 900.0, 31: 4800.0}, name]
        if "thd" in figs:
            col["thd_pct"] = [0.05, name]
        if "snr" in figs:
            col["snr_max_db"] = [59.0, name]
        values[name] = col
    tr = ag.transistor_from_judge(values, COND)
    assert set(tr) == set(jp) and tr[points.nominal(COND).name]["fc"][31] == 4800.0
    # the judge's JSON has the codes as strings: read back the same
    again = ag.transistor_from_judge(json.loads(json.dumps(values)), COND)
    assert again == tr
    for name, (_, figs) in jp.items():
        for key in ("fc_hz_by_code", "thd_pct", "snr_max_db"):
            if key not in values[name]:
                continue
            bad = copy.deepcopy(values)
            del bad[name][key]
            with pytest.raises(ag.AgreementError, match=key):
                ag.transistor_from_judge(bad, COND)
        bad = copy.deepcopy(values)
        del bad[name]
        with pytest.raises(ag.AgreementError, match="measured nothing"):
            ag.transistor_from_judge(bad, COND)
    with pytest.raises(ag.AgreementError, match="not points"):
        ag.wants_like({"nokit_27C_1.2V": {"snr": 1.0}}, COND)


def test_each_error_has_the_sign_and_scale_of_its_bar():
    # the system view over the transistor: fc relative, THD 20 log10 of the ratio, SNR the difference in dB
    it = ag.Item("fc", "a", 0, 110.0, 100.0)
    assert it.error == pytest.approx(0.10) and ag.Item("fc", "a", 0, 100.0, 110.0).error == pytest.approx(-1 / 11)
    assert ag.Item("thd", "a", None, 0.2, 0.1).error == pytest.approx(20 * math.log10(2))
    assert ag.Item("snr", "a", None, 59.0, 60.0).error == pytest.approx(-1.0)
    # a factor of 2 in fc or THD, a swapped sign, min for max: each fails its bar
    assert not ag.Item("fc", "a", 0, 200.0, 100.0).ok and not ag.Item("fc", "a", 0, 50.0, 100.0).ok
    assert not ag.Item("thd", "a", None, 0.2, 0.1).ok and not ag.Item("thd", "a", None, 0.1, 0.2).ok
    assert not ag.Item("snr", "a", None, 57.0, 59.0).ok and not ag.Item("snr", "a", None, 61.0, 59.0).ok
