"""The area line (spec/ocfilter.yaml, area_mm2) is measured only as the bounding box of the DRC/LVS-clean layout
of the whole block (ocfilter/signoff/area.py). While the top cell is not drawn it is "not measured": a row of
spec/unmet.yaml printed with the estimate beside it and what the estimate assumes, never a pass. The case
c-area-not-measured (tests/fixtures), then the bench's gate (each term of "clean" just past and just inside) and
the judge's handling of a value that is not a measurement (garbled, listed, not listed)."""
import sys
import types
from pathlib import Path

import pytest
import yaml

from ocfilter import corners, judge, params, signoff, spec
from ocfilter import unmet as unmet_list
from ocfilter.layout import magic
from ocfilter.opt import area as area_model
from ocfilter.signoff import area, drc, lvs

COND, FIGS = spec.load()
P = params.load()
TT = judge.columns(COND)[0].key
AREA = {"area_mm2": FIGS["area_mm2"]}
CASE = Path(__file__).resolve().parent / "fixtures" / "c-area-not-measured" / "case.yaml"


# ---- the case c-area-not-measured: the landed design, no layout of the top cell ------------------------------

@pytest.fixture(scope="module")
def area_now():
    """The judge's area_mm2 of the landed design (ocfilter.opt.area.line_value; the estimate draws the DAC and the filter
    array in Magic, ~15 s)."""
    return area_model.line_value(P)


@pytest.mark.layout
def test_case_area_not_measured_is_a_listed_row_never_a_pass(area_now):
    case = yaml.safe_load(CASE.read_text())
    assert case["expected"]["area_mm2_verdict_without_top_layout"] == "not measured (unmet list)"
    assert not unmet_list.built(unmet_list.load_catalogue()[area.LAYOUT_REQUIREMENT]), \
        "the top cell is drawn now: this case is of a design without it"
    v, _where = area_now
    nm = judge.not_measured(v)
    assert nm is not None, f"area_mm2 is given as {v!r} while the top cell has no layout"
    assert nm["not_measured"].startswith("no layout of the top cell ocfilter")
    # the estimate beside it is the area model's, and what it assumes is said with its numbers
    assert nm["estimate"] == pytest.approx(area_model.block_area_mm2(P), rel=1e-12)
    assert "assumed drawn over the core's devices" in nm["assumes"]
    assert "assumed to pack at the drawn DAC's" in nm["assumes"]
    rows = judge.load_unmet()
    cells, problems = judge.judge({TT: {"area_mm2": area_now}}, COND, AREA, rows)
    assert [(c.figure, c.column, c.status) for c in cells] == [("area_mm2", TT, "not measured (listed)")]
    assert not [x for x in problems if x.startswith("area_mm2")], problems
    # the judge's table: no value, no worst, no margin, no pass
    row = next(ln for ln in judge.table(cells, COND, FIGS).splitlines() if ln.startswith("| `area_mm2` |"))
    assert row.endswith("| — | — | not measured (listed) |"), row
    assert f"not measured (estimate {judge.estimate_text(nm, 'mm^2')})" in row, row
    assert "pass" not in row
    # the printed list: the row with the reason, the estimate and its assumptions
    line = next(ln for ln in judge.unmet_text(rows, cells, FIGS).splitlines()
                if ln.startswith(f"- area_mm2 at {TT}:"))
    assert f"now not measured: {nm['not_measured']}; estimate {judge.estimate_text(nm, 'mm^2')}, " \
           f"{nm['assumes']}" in line, line
    # the row taken out of the list: the one problem
    _, problems = judge.judge({TT: {"area_mm2": area_now}}, COND, AREA,
                              [r for r in rows if r.get("figure") != "area_mm2"])
    mine = [x for x in problems if x.startswith("area_mm2")]
    assert len(mine) == 1 and mine[0].startswith(f"area_mm2 at {TT}: not measured: no layout of the top cell") \
        and mine[0].endswith("not in spec/unmet.yaml"), problems


def test_the_top_cells_layout_is_the_requirement_the_bench_draws_by():
    """The bench draws the top cell by draw() and checks it against lvs_reference() of ocfilter/layout/ocfilter.py:
    the requirement layout_top is built only when both are there."""
    ev = unmet_list.load_catalogue()[area.LAYOUT_REQUIREMENT]["evidence"]
    assert sorted(ev) == ["ocfilter/layout/ocfilter.py::draw", "ocfilter/layout/ocfilter.py::lvs_reference"]
    assert area.TOP == "ocfilter"
    assert "layout (bounding box)" == FIGS["area_mm2"].bench


# ---- a layout file that is there but cannot be drawn: an error, never a pass ----------------------------------

def _root_with_top(tmp_path: Path) -> Path:
    f = tmp_path / "ocfilter" / "layout" / "ocfilter.py"
    f.parent.mkdir(parents=True)
    f.write_text("def draw(folder, p):\n    pass\n\n\ndef lvs_reference(rendered):\n    pass\n")
    return tmp_path


def test_a_top_cell_built_but_not_importable_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delitem(sys.modules, "ocfilter.layout.ocfilter", raising=False)
    with pytest.raises(area.AreaError, match="built but could not be drawn: ModuleNotFoundError"):
        area.measure(P, root=_root_with_top(tmp_path))


def test_a_top_cell_that_does_not_draw_is_an_error(tmp_path, monkeypatch):
    mod = types.ModuleType("ocfilter.layout.ocfilter")

    def draw(folder, p):
        raise RuntimeError("planted: the top cell does not draw")
    mod.draw, mod.lvs_reference = draw, lambda rendered: rendered
    monkeypatch.setitem(sys.modules, "ocfilter.layout.ocfilter", mod)
    with pytest.raises(area.AreaError, match="planted: the top cell does not draw"):
        area.measure(P, root=_root_with_top(tmp_path))
    with pytest.raises(area.AreaError):
        area_model.line_value(P, root=_root_with_top(tmp_path / "again"))


# ---- the bench's gate: the bounding box only of the clean top cell -------------------------------------------

def _checked(cell="ocfilter", magic_n=0, klayout_n=0, lvs_clean=True, bbox=(0.0, 0.0, 100.0, 120.0),
             klayout_proven=None):
    d = magic.Drawn(Path("/nowhere"), Path(f"/nowhere/{cell}.mag"), Path(f"/nowhere/{cell}.gds"), bbox)
    return signoff.CellCheck(d, drc.DrcResult("magic", {"planted.rule": magic_n} if magic_n else {}),
                             drc.DrcResult("klayout", {"planted_rule": klayout_n} if klayout_n else {},
                                           dict(drc.KLAYOUT_PROOF) if klayout_proven is None else klayout_proven),
                             lvs.LvsResult(lvs_clean, [] if lvs_clean else ["planted: nets differ"]), [])


def test_the_clean_top_cell_gives_its_bounding_box():
    a = area.from_check(_checked(bbox=(-10.0, 5.0, 90.0, 125.0)))
    assert a == pytest.approx(100.0 * 120.0 * 1e-6)   # mm^2, from the box, not the estimate
    assert not isinstance(a, area.NotMeasured)


@pytest.mark.parametrize("term,kw,named", [
    ("cell", {"cell": "ocf_dac"}, "not the top cell"),
    ("magic", {"magic_n": 1}, "Magic drc(full) reports 1 errors"),
    ("klayout", {"klayout_n": 1}, "KLayout sky130A_mr.drc reports 1 markers"),
    ("lvs", {"lvs_clean": False}, "LVS is not clean (planted: nets differ)"),
    # a KLayout count of 0 from a run that did not prove one group of one pass is not clean (the floating-metal
    # group of the seal-off pass; the seal group of the seal-on pass)
    ("klayout_proven", {"klayout_proven": {**drc.KLAYOUT_PROOF, "seal off": ("feol", "beol", "offgrid")}},
     "no proof that (pass: group) seal off: floating_met ran"),
    ("klayout_proven", {"klayout_proven": {**drc.KLAYOUT_PROOF, "seal on": drc.KLAYOUT_PROOF["seal on"][:-1]}},
     "no proof that (pass: group) seal on: seal ran"),
])
def test_one_term_of_clean_past_is_not_measured_and_names_it(term, kw, named):
    got = area.from_check(_checked(**kw))
    assert isinstance(got, area.NotMeasured), term
    assert named in got.reason
    others = {"cell": "not the top cell", "magic": "Magic", "klayout": "KLayout sky130A_mr.drc reports",
              "klayout_proven": "no proof that", "lvs": "LVS"}
    assert [t for t, w in others.items() if t != term and w in got.reason] == []
    # just inside: the same cell with that term clean is measured
    assert area.from_check(_checked()) == pytest.approx(0.012)


def test_a_top_cell_without_area_is_an_error():
    with pytest.raises(area.AreaError, match="has no area"):
        area.from_check(_checked(bbox=(0.0, 0.0, 0.0, 120.0)))


# ---- the judge on a value that is not a measurement ----------------------------------------------------------

GOOD = {"not_measured": "planted: no layout", "estimate": 0.0123, "assumes": "planted assumptions"}


def _row(fig="area_mm2", point=TT):
    return {"figure": fig, "point": point, "measured": "not measured", "reason": "planted", "plan": "none"}


def _reqs():
    return unmet_list.requirement_rows(judge.load_unmet())


@pytest.mark.parametrize("garble", [
    lambda v: {k: x for k, x in v.items() if k != "estimate"},       # no estimate
    lambda v: {**v, "extra": 1},                                     # a key more
    lambda v: {**v, "not_measured": ""},                             # no reason
    lambda v: {**v, "assumes": "  "},                                # no assumptions
    lambda v: {**v, "estimate": float("nan")},
    lambda v: {**v, "estimate": float("inf")},
    lambda v: {**v, "estimate": True},
    lambda v: {**v, "estimate": "0.0123"},
    lambda v: {**v, "estimate": None},
    lambda v: {},
], ids=["no_estimate", "extra_key", "no_reason", "no_assumptions", "nan", "inf", "bool", "text", "none", "empty"])
def test_a_garbled_not_measured_value_is_a_problem_never_a_cell(garble):
    v = garble(dict(GOOD))
    assert judge.not_measured(v) is None
    if set(v) == unmet_list.NOT_MEASURED_KEYS:  # nor can the product make one
        with pytest.raises(unmet_list.UnmetError, match="needs a reason, a finite estimate"):
            unmet_list.not_measured_value(v["not_measured"], v["estimate"], v["assumes"])
    for rows in ([], [_row()]):
        cells, problems = judge.judge({TT: {"area_mm2": [v, "planted"]}}, COND, AREA, rows + _reqs())
        assert cells == []
        assert any(x.startswith(f"area_mm2 at {TT}: ") and "neither a number nor" in x for x in problems), problems


def _inside(fig) -> float:
    lo, hi = fig.minimum, fig.maximum
    return (lo + hi) / 2 if lo is not None and hi is not None else lo + 1.0 if lo is not None else hi - 1e-3 * abs(hi)


@pytest.mark.parametrize("name", ["area_mm2", "fc_code0_hz", "thd_pct"])
def test_a_figure_not_measured_is_listed_or_a_problem(name):
    """Not measured at tt, inside its limits at every other column where it is judged: the one cell."""
    fig = {name: FIGS[name]}
    values = {c.key: {name: [_inside(FIGS[name]), c.key]} for c in judge.columns(COND) if judge.applies(FIGS[name], c)}
    values[TT] = {name: [dict(GOOD), "planted"]}
    assert FIGS[name].passes(_inside(FIGS[name]))
    cells, problems = judge.judge(values, COND, fig, [_row(name)] + _reqs())
    assert sorted(c.status for c in cells) == ["not measured (listed)"] + ["pass"] * (len(values) - 1)
    assert not [x for x in problems if not x.startswith("requirement")], problems
    cells, problems = judge.judge(values, COND, fig, _reqs())
    assert sorted(c.status for c in cells) == ["NOT MEASURED, NOT LISTED"] + ["pass"] * (len(values) - 1)
    assert [x for x in problems if not x.startswith("requirement")] == [
        f"{name} at {TT}: not measured: planted: no layout; estimate "
        f"{judge.estimate_text(GOOD, FIGS[name].unit)}, planted assumptions -- and is not in spec/unmet.yaml"]


def test_the_table_takes_its_worst_from_what_was_measured_only():
    """fc at code 0 not measured at tt, measured elsewhere: the worst and the margin are of the measured cells
    (either order of the two measured values), the verdict says what is not measured."""
    name, fig = "fc_code0_hz", FIGS["fc_code0_hz"]
    cols = [c for c in judge.columns(COND) if judge.applies(fig, c)]
    others = [c for c in cols if c.key != TT][:2]
    lim = fig.maximum
    for a, b in ((lim - 5.0, lim - 1.0), (lim - 1.0, lim - 5.0)):
        values = {TT: {name: [dict(GOOD), "planted"]}, others[0].key: {name: [a, "first"]},
                  others[1].key: {name: [b, "second"]}}
        cells, _ = judge.judge(values, COND, {name: fig}, [_row(name)] + _reqs())
        row = next(ln for ln in judge.table(cells, COND, FIGS).splitlines() if ln.startswith(f"| `{name}` |"))
        worst = "first" if a > b else "second"
        assert f"({worst})" in row and row.endswith("| not measured (listed) |"), row
        assert row.split("|")[-3].strip() == f"{corners.fmt_value(fig.margin(max(a, b)), fig.unit)} {fig.unit}", row
