"""The judge on removed or garbled input (pure Python, no simulation): a figure's measurement taken out of one
column is a problem, never a pass; a garbled measurement is a problem or an error; the spec file and the unmet
list missing or garbled raise. The values are built by hand: every figure at every column where the spec holds
it, each inside its limits."""
import copy

import pytest
import yaml

from ocfilter import judge, spec
from ocfilter import unmet as unmet_list

COND, FIGS = spec.load()
COLUMNS = judge.columns(COND)
REQS = unmet_list.requirement_rows(judge.load_unmet())  # the requirement rows: no figure row, so nothing is listed


def inside(fig: spec.Figure) -> float:
    """A value inside the figure's limits (its typical where that passes)."""
    if fig.typical is not None and fig.passes(fig.typical):
        return float(fig.typical)
    if fig.minimum is not None and fig.maximum is not None:
        return (fig.minimum + fig.maximum) / 2
    if fig.minimum is not None:
        return fig.minimum + 0.1 * max(abs(fig.minimum), 1.0)
    return fig.maximum - 0.1 * max(abs(fig.maximum), 1.0)


def all_passing() -> dict:
    vals = {c.key: {n: [inside(f), c.key] for n, f in FIGS.items() if judge.applies(f, c)} for c in COLUMNS}
    assert all(FIGS[n].passes(v[0]) for col in vals.values() for n, v in col.items())
    return vals


def figure_problems(values: dict) -> tuple[list, list[str]]:
    cells, problems = judge.judge(values, COND, FIGS, REQS)
    return cells, [p for p in problems if not p.startswith("requirement")]


CASES = [(c.key, n) for c in COLUMNS for n, f in FIGS.items() if judge.applies(f, c)]


def test_every_figure_measured_inside_its_limits_gives_no_figure_problem():
    cells, problems = figure_problems(all_passing())
    assert problems == []
    assert {(c.figure, c.column) for c in cells} == set((n, k) for k, n in CASES)
    assert all(c.status == "pass" for c in cells)
    assert {c.kind for c in COLUMNS} == {"nominal", "extreme", "noise", "mc"}  # every kind of column is exercised


@pytest.mark.parametrize("column,name", CASES, ids=[f"{n}@{k}" for k, n in CASES])
def test_a_measurement_removed_from_one_column_is_a_problem_never_a_pass(column, name):
    vals = all_passing()
    del vals[column][name]
    cells, problems = figure_problems(vals)
    assert problems == [f"{name} was not measured at {column}"]
    assert (name, column) not in {(c.figure, c.column) for c in cells}


def test_a_column_removed_whole_is_a_problem_for_each_of_its_figures():
    for col in COLUMNS:
        vals = all_passing()
        del vals[col.key]
        _, problems = figure_problems(vals)
        want = {f"{n} was not measured at {col.key}" for n, f in FIGS.items() if judge.applies(f, col)}
        assert want and set(problems) == want, col.key


@pytest.mark.parametrize("garble", [
    lambda v: [float("nan"), v[1]],   # not a number
    lambda v: [None, v[1]],           # no value
    lambda v: ["abc", v[1]],          # not a number at all
    lambda v: [v[0]],                 # the value without where it was measured
    lambda v: None,                   # the entry itself null
], ids=["nan", "none", "text", "no_where", "null_entry"])
def test_a_garbled_measurement_is_a_problem_or_an_error_never_a_pass(garble):
    for column, name in CASES:
        vals = all_passing()
        vals[column][name] = garble(vals[column][name])
        try:
            cells, problems = figure_problems(vals)
        except (spec.SpecError, ValueError, TypeError):
            continue
        assert problems, (name, column)
        assert (name, column) not in {(c.figure, c.column) for c in cells if c.status == "pass"}, (name, column)


# ---- the spec file ----------------------------------------------------------------------------------------

def _spec_data() -> dict:
    return yaml.safe_load(spec.SPEC_FILE.read_text())


def _without_figures(d):
    d["figures"] = {}
    return d


def _figures_a_list(d):
    d["figures"] = list(d["figures"])
    return d


def _conditions_a_list(d):
    d["conditions"] = [1]
    return d


def _limit(key, value, fig="thd_pct"):
    def f(d):
        d["figures"][fig]["spec"][key] = value
        return d
    return f


def _drop(key, fig="thd_pct"):
    def f(d):
        del d["figures"][fig][key]
        return d
    return f


def _crossed(d):
    d["figures"]["dc_gain_db"]["spec"].update(minimum=0.5, maximum=-0.5)
    return d


def _over_text(d):
    d["figures"]["thd_pct"]["conditions"]["over"] = "corners"
    return d


@pytest.mark.parametrize("edit,match", [
    (_without_figures, "at least one figure"),
    (_figures_a_list, "'figures' must be a mapping"),
    (_conditions_a_list, "'conditions' must be a mapping"),
    (_limit("maximum", "one"), "must be a finite number"),
    (_limit("maximum", float("nan")), "must be a finite number"),
    (_limit("maximum", float("inf")), "must be a finite number"),
    (_limit("maximum", True), "must be a finite number"),
    (_limit("maximum", None), "has no limit"),
    (_drop("spec"), "lacks 'spec'"),
    (_drop("unit"), "lacks 'unit'"),
    (_crossed, "above maximum"),
    (_over_text, "over must be a list"),
], ids=["no_figures", "figures_list", "conditions_list", "limit_text", "limit_nan", "limit_inf", "limit_bool",
        "no_limit", "no_spec", "no_unit", "min_above_max", "over_text"])
def test_a_garbled_spec_file_raises_spec_error(tmp_path, edit, match):
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(edit(_spec_data())))
    with pytest.raises(spec.SpecError, match=match):
        spec.load(path)


def test_the_spec_file_missing_cut_or_not_yaml_raises_spec_error(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "none.yaml")
    path = tmp_path / "spec.yaml"
    text = spec.SPEC_FILE.read_text()
    for garbled, match in ((text[:len(text) // 2], "lacks|malformed|needs"),   # cut in the middle
                           ("figures: [\n", "malformed YAML"),
                           ("just some words\n", "needs top-level"),
                           ("", "needs top-level")):
        path.write_text(garbled)
        with pytest.raises(spec.SpecError, match=match):
            spec.load(path)
    path.write_bytes(b"\xff\xfe\x00 not text \x80")
    with pytest.raises(spec.SpecError, match="unreadable"):
        spec.load(path)
    path.write_text(yaml.safe_dump(_spec_data()))  # the same data written back loads: the gates refuse only damage
    assert spec.load(path)[1].keys() == FIGS.keys()


# ---- the unmet list -----------------------------------------------------------------------------------------

def test_the_unmet_list_missing_or_garbled_raises(tmp_path):
    with pytest.raises(judge.UnmetError, match="missing"):
        judge.load_unmet(tmp_path / "none.yaml")
    path = tmp_path / "unmet.yaml"
    text = unmet_list.UNMET.read_text()
    for garbled, match in (("", "top-level 'unmet' list"),
                           ("unmet: [\n", "malformed"),
                           ("- a\n- b\n", "top-level 'unmet' list"),
                           ("unmet:\n- 3\n", "must have exactly"),
                           ("unmet:\n- {figure: thd_pct, point: tt_27C_1.2V, measured: 1, reason: r}\n", "must have exactly")):
        path.write_text(garbled)
        with pytest.raises(judge.UnmetError, match=match):
            judge.load_unmet(path)
    # a row cut off in the middle: the list's own text cut inside its first figure row
    cut = text[:text.index("reason:", text.index("- figure:"))]
    path.write_text(cut)
    with pytest.raises(judge.UnmetError):
        judge.load_unmet(path)
    path.write_bytes(b"\xff\xfe\x00 not text \x80")
    with pytest.raises(ValueError):  # UnicodeDecodeError today, not UnmetError (ocfilter/unmet.py _yaml)
        judge.load_unmet(path)
    path.write_text(text)  # the list itself, copied, loads
    assert judge.load_unmet(path) == judge.load_unmet()


@pytest.mark.parametrize("bad", [float("inf"), float("-inf"), float("nan"), True, False, "0.5", None, [1.0]])
@pytest.mark.parametrize("name", ["fc_code31_hz", "fc_code0_hz", "thd_pct"])
def test_a_value_that_is_not_a_finite_number_is_a_problem_never_a_pass(name, bad):
    """+inf would pass a minimum-only figure and -inf a maximum-only one, True read as 1 and "0.5" as 0.5:
    each must be a problem, never a judged cell."""
    col = judge.columns(COND)[0]
    cells, problems = judge.judge({col.key: {name: [bad, col.key]}}, COND, {name: FIGS[name]}, [])
    assert not [c for c in cells if c.figure == name and c.column == col.key]
    assert any(p.startswith(f"{name} at {col.key}: ") and "not a finite number" in p for p in problems), problems
