"""The judge: every figure of spec/ocfilter.yaml by the short form of its bench at typical, the extreme
points (with the MIM corners) and a short fixed-seed Monte Carlo, against its limit and the ONE list of unmet
figures (spec/unmet.yaml); its gates with cases just past and just inside every limit; and the one source of
the conditions every consumer uses."""
import copy
import itertools
import re
from pathlib import Path

import pytest

from ocfilter import corners, mc, params, points, signoff, spec, spice
from ocfilter import unmet as unmet_list
from ocfilter.benches import dac, harness
from ocfilter.opt import evaluate
from ocfilter import judge

COND, FIGS = spec.load()
P = params.load()
REPO = Path(__file__).resolve().parents[1]


# ---- the measurement and the list (CI's verdict on the whole table) ---------------------------------------

@pytest.fixture(scope="module")
def values(judge_values):
    return judge_values


@pytest.fixture(scope="module")
def unmet():
    return judge.load_unmet()


@pytest.mark.spice
def test_every_figure_is_judged_where_the_spec_holds_it_and_the_unmet_list_is_true(values, unmet):
    text, problems = judge.write(values, COND, FIGS, unmet, command="pytest tests/test_judge.py")
    assert problems == [], "\n".join(problems)
    # area: the top cell is not drawn, so the line is "not measured" (a listed row), never a pass on the estimate
    if not unmet_list.built(unmet_list.load_catalogue()["layout_top"]):
        assert judge.not_measured(values[points.nominal(COND).name]["area_mm2"][0]) is not None
    cells, _ = judge.judge(values, COND, FIGS, unmet)
    judged = {c.figure for c in cells}
    assert judged == set(FIGS)  # every line of the spec, none left out
    # each figure at every column where the spec holds it (typical, both extremes or noise points, MC)
    for name, fig in FIGS.items():
        want = {c.key for c in judge.columns(COND) if judge.applies(fig, c)}
        assert {c.column for c in cells if c.figure == name} == want, name
    for name, fig in FIGS.items():  # the table prints the specification table's figure beside the limit
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
        assert fig.origin in row and fig.limit_text() in row
    # the printed list holds both kinds of row: every figure row and every requirement row
    for r in unmet:
        assert (f"- {r['figure']} at {r['point']}:" if "figure" in r else f"- {r['requirement']}:") in text, r


@pytest.mark.spice
def test_deleting_any_row_of_the_unmet_list_fails(values, unmet):
    rows = unmet_list.figure_rows(unmet)
    assert rows, "no figure row: every figure is met (then this test has nothing to delete)"
    for row in rows:
        _, problems = judge.judge(values, COND, FIGS, [r for r in unmet if r is not row])
        assert any(p.startswith(f"{row['figure']} at {row['point']}") and "not in spec/unmet.yaml" in p
                   for p in problems), row


@pytest.mark.spice
def test_a_listed_row_that_now_passes_fails(values, unmet):
    row = unmet_list.figure_rows(unmet)[0]
    fig = FIGS[row["figure"]]
    good = copy.deepcopy(values)
    good[row["point"]][row["figure"]][0] = fig.typical if fig.typical is not None else (
        fig.minimum + 1.0 if fig.minimum is not None else fig.maximum - 1.0)
    _, problems = judge.judge(good, COND, FIGS, unmet)
    assert any("now passes" in p and p.startswith(f"{row['figure']} at {row['point']}") for p in problems)


# ---- gates with edge cases, parametrized over the spec file -------------------------------------------------

def _sides():
    for name, fig in FIGS.items():
        for side in ("minimum", "maximum"):
            if getattr(fig, side) is not None:
                yield name, side


@pytest.mark.parametrize("name,side", list(_sides()))
def test_each_limit_just_past_fails_and_just_inside_passes(name, side):
    fig = FIGS[name]
    limit = getattr(fig, side)
    eps = 1e-3 * max(abs(limit), 1.0)
    out = -eps if side == "minimum" else eps
    col = judge.columns(COND)[0]  # typical: every figure is judged there
    for value, ok in ((limit + out, False), (limit - out, True)):
        reqs = unmet_list.requirement_rows(judge.load_unmet())
        cells, problems = judge.judge({col.key: {name: [value, col.key]}}, COND, {name: fig}, reqs)
        mine = [c for c in cells if c.figure == name]
        assert mine[0].status == ("pass" if ok else "MISSED, NOT LISTED"), (name, side, value)
        assert any("misses" in p for p in problems) == (not ok)
        listed = [{"figure": name, "point": col.key, "measured": value, "reason": "r", "plan": "p"}]
        listed += unmet_list.requirement_rows(judge.load_unmet())  # the requirement rows are judged too
        _, problems = judge.judge({col.key: {name: [value, col.key]}}, COND, {name: fig}, listed)
        assert any("now passes" in p for p in problems) == ok  # a listed pass is a stale row
        assert not any(p.startswith("requirement") for p in problems)


def test_the_unmet_list_is_refused_when_malformed(tmp_path):
    bad = tmp_path / "unmet.yaml"
    for text, match in (("unmet: 3", "top-level 'unmet' list"),
                        ("unmet:\n- {figure: nokit, point: tt_27C_1.2V, measured: 1, reason: r, plan: p}", "no figure"),
                        ("unmet:\n- {figure: thd_pct, point: nowhere, measured: 1, reason: r, plan: p}", "not a judge column"),
                        ("unmet:\n- {figure: thd_pct, point: tt_27C_1.2V}", "exactly figure"),
                        ("unmet:\n- {requirement: nokit, what: w, source: s, plan: p}", "no requirement 'nokit'"),
                        ("unmet:\n- {requirement: view_lef, what: w, source: s}", "exactly figure"),
                        ("unmet:\n- {requirement: view_lef, what: '', source: s, plan: p}", "must be said"),
                        ("unmet:\n- {requirement: view_lef, what: w, source: s, plan: p}\n"
                         "- {requirement: view_lef, what: w, source: s, plan: p}", "listed twice"),
                        ("unmet: [", "malformed")):
        bad.write_text(text)
        with pytest.raises(judge.UnmetError, match=match):
            judge.load_unmet(bad)
    with pytest.raises(judge.UnmetError, match="missing"):
        judge.load_unmet(tmp_path / "none.yaml")


def test_nothing_is_skipped_or_expected_to_fail_but_through_the_unmet_list():
    words = ["pytest.mark." + "skip", "pytest." + "skip(", "skip" + "if", "x" + "fail", "importor" + "skip"]
    hits = []
    for path in list((REPO / "tests").rglob("*.py")) + list((REPO / "ocfilter").rglob("*.py")) + [REPO / "pyproject.toml"]:
        text = path.read_text()
        hits += [f"{path.relative_to(REPO)}: {w}" for w in words if w in text]
    assert hits == []


# ---- one source for the conditions -------------------------------------------------------------------------

def test_every_consumer_takes_its_conditions_from_the_spec():
    t, v = COND["temperature_c"], COND["supply_v"]
    # the corner run: every FET corner x MIM corner x supply extreme x temperature, plus tt nominal
    want = {(spice.corner_name(f, m), float(tt), float(vv)) for f, m, vv, tt in itertools.product(
        COND["corners"], COND["mim_corners"], (v["minimum"], v["maximum"]), (t["minimum"], t["typical"], t["maximum"]))}
    got = [(pt.corner, pt.temp_c, pt.vdd_v) for pt in points.corner_points(COND)]
    assert got[0] == ("tt", t["typical"], v["typical"]) and set(got[1:]) == want and len(got) == len(want) + 1
    assert set(COND["mim_corners"]) == {"nom", "low", "high"} and set(COND["corners"]) == {"tt", "ss", "ff"}
    # the extreme and noise points, the judge, the optimiser and the noise bench share them
    ext, nw = points.extremes(COND), points.noise_worst(COND)
    assert [(p.corner, p.temp_c, p.vdd_v) for p in ext] == [("ss_caphigh", t["minimum"], v["minimum"]),
                                                            ("ff_caplow", t["maximum"], v["maximum"])]
    assert [(p.corner, p.temp_c, p.vdd_v) for p in nw] == [("ff_caphigh", t["maximum"], v["maximum"]),
                                                           ("tt_caphigh", t["minimum"], v["minimum"])]
    assert [c.point for c in judge.columns(COND)] == [points.nominal(COND)] + ext + nw + [None]
    assert evaluate.extreme_points(COND) == ext and evaluate.noise_points(COND) == [points.nominal(COND)] + nw
    assert [(x.corner, x.temp_c, x.vdd_v) for x in signoff.post_layout_points(COND)] == [
        ("tt", t["typical"], v["typical"]), ("ss", t["minimum"], v["minimum"]), ("ff", t["maximum"], v["maximum"])]
    # Monte Carlo: section mc with mismatch on, the spec's seeds; the judge's handful is among them
    assert COND["monte_carlo"]["section"] == "mc" and mc.spec_seeds(COND) == list(range(1, 31))
    assert set(judge.MC_SEEDS) <= set(mc.spec_seeds(COND))
    # the PTAT reference at its pin, nominal at the typical temperature, in the block's and the DAC's decks
    assert "PTAT" in COND["reference"]
    for temp in (t["minimum"], t["maximum"]):
        assert P.i_ref_at(temp) == pytest.approx(P.i_ref_a * (temp + 273.15) / (t["typical"] + 273.15))
    job = dac.prepare("tt", float(t["maximum"]), 1.2, folder=Path("build") / "test_conditions", p=P)
    iref = float(re.search(r"^IREF vdd iref (\S+)$", job.decks[0].read_text(), re.MULTILINE).group(1))
    assert iref == pytest.approx(P.i_ref_at(t["maximum"]), rel=1e-5)
    mc_deck = dac.prepare("mc", 27.0, 1.2, seeds=[1], folder=Path("build") / "test_conditions", p=P).decks[0]
    assert ".param MC_MM_SWITCH=1" in mc_deck.read_text() and re.search(r"^\.lib .* mc$", mc_deck.read_text(), re.M)
    # test tone, noise band, THD amplitude and the 1 kHz setting
    assert float(COND["test_tone_hz"]) == 250 and list(COND["noise_band_hz"]) == [20, 20000]
    thd_cond = spec.load()[1]["thd_pct"]
    assert "1 x I_X" in str((__import__("yaml").safe_load(spec.SPEC_FILE.read_text()))["figures"]["thd_pct"]
                            ["conditions"]["input_peak"]) and thd_cond.maximum == 1.0
    assert judge.short_codes(P, COND) == [0, spec.setting(COND, P)[0], 2 ** P.i_f_bits - 1]
    # a MIM corner moves the capacitor: the composed sections load the kit's cap parameter files
    lib = spice.model_lib("ss_caphigh").read_text()
    sec = re.search(r"^\.lib ss_caphigh\n(.*?)^\.endl", lib, re.M | re.S).group(1)
    assert "parameters_fet_ss.spice" in sec and "parameters_cap_high.spice" in sec and "cap_nom" not in sec


def test_a_corner_outside_the_kit_is_refused_by_name():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        spice.check_corner("nokit")
    with pytest.raises(ValueError, match="unknown corner pair"):
        spice.corner_name("ss", "nokit")
    bad = dict(COND, mim_corners=["nom", "nokit"])
    path = Path("build") / "test_conditions" / "spec.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    data = __import__("yaml").safe_load(spec.SPEC_FILE.read_text())
    data["conditions"] = bad
    path.write_text(__import__("yaml").safe_dump(data))
    with pytest.raises(spec.SpecError, match="mim_corners"):
        spec.load(path)


def test_the_judge_sees_the_worst_case_of_the_committed_corner_run():
    """For every figure of the corner run, the worst over the judge's points (read from the same run) is the
    run's worst, to 1 % of the limit: the judge's few points stand for all 55 (reports/corners.json)."""
    import json
    data = json.loads(corners.FIGURES.read_text())
    by = {harness.Point(x["point"]["corner"], x["point"]["temp_c"], x["point"]["vdd_v"]).name: x["figures"]
          for x in data["points"]}
    assert data["design_id"] == spice.design_id(P)
    cols = [c for c in judge.columns(COND) if c.point is not None]
    for name, fig in FIGS.items():
        runs = [v[name] for v in by.values() if name in v]
        if not runs:
            continue
        worst = min(fig.margin(x) for x in runs)
        mine = min(fig.margin(by[c.key][name]) for c in cols if judge.applies(fig, c))
        assert mine - worst <= 0.01 * fig.scale, (name, worst, mine)


def test_the_judges_dies_hold_the_worst_die_of_every_monte_carlo_figure():
    import json
    from ocfilter.mc import block as mc_block
    data = json.loads(mc_block.FIGURES.read_text())
    assert data["design_id"] == spice.design_id(P) and data["seeds"] == mc.spec_seeds(COND)
    for name, fig in FIGS.items():
        if "monte_carlo" not in fig.over or name not in data["dies"][0]["figures"]:
            continue
        worst = min(data["dies"], key=lambda d: fig.margin(d["figures"][name]))
        assert worst["seed"] in judge.MC_SEEDS, (name, worst["seed"])


@pytest.mark.spice
def test_the_composed_mim_corners_move_the_capacitor_as_the_kits_own_ll_and_hh():
    from ocfilter.benches import mim
    r = mim.c_ratio(["ss", "ff", "ss_caphigh", "ff_caplow", "hh", "ll"], P)
    assert r["ss"] == pytest.approx(1.0, abs=1e-6) and r["ff"] == pytest.approx(1.0, abs=1e-6)  # FETs only
    assert r["ss_caphigh"] == pytest.approx(r["hh"], rel=1e-6) and 1.10 < r["hh"] < 1.15
    assert r["ff_caplow"] == pytest.approx(r["ll"], rel=1e-6) and 0.85 < r["ll"] < 0.90
