"""One failing item among many that pass, once for each side of each limit: the judge over its columns, the
DAC's DNL/INL over codes (and over seeds and corner points), the block's Monte Carlo summary over seeds and the
corner table over points. Each case plants ONE item just past a limit (by PAST = 1e-3 of the figure's scale)
with every other item inside by at least 2 % of the scale, and asserts that the check names that item and
fails; the same item just inside must pass. Pure Python on hand-built inputs shaped as the benches return them
(no simulation)."""
import re

import pytest

from ocfilter import corners, judge, mc, params, points, provenance, spec
from ocfilter import unmet as unmet_list
from ocfilter.benches import dac
from ocfilter.mc import block as mc_block

COND, FIGS = spec.load()
P = params.load()
COLS = judge.columns(COND)
PAST = 1e-3  # of the figure's scale: how far the planted item sits past (or inside) its limit
CODE_F = spec.setting(COND, P)[0]
TOP = 2 ** P.i_f_bits - 1
SEEDS = points.spec_seeds(COND)
PTS = points.corner_points(COND)


def _sides(names):
    return [(n, s) for n in names for s in ("minimum", "maximum") if getattr(FIGS[n], s) is not None]


def _edge(fig, side: str, past: bool) -> float:
    """The limit moved PAST x scale outward (past=True: fails) or inward (past=False: passes)."""
    d = PAST * fig.scale * (1 if past else -1)
    limit = getattr(fig, side)
    return limit - d if side == "minimum" else limit + d


# fc_code31_hz must stay within fc_step's +-15 % of the law (5333 Hz at code 31): keep its passing values near
ROOM = {"fc_code31_hz": 0.1}


def _ok(fig, j: int) -> float:
    """A passing value of the figure for item j, inside every limit by 0.2..0.6 of the scale (x ROOM)."""
    frac = (0.2 + 0.4 * ((j * 7) % 11) / 10) * ROOM.get(fig.name, 1.0)
    if fig.minimum is not None and fig.maximum is not None:
        half, mid = (fig.maximum - fig.minimum) / 2, (fig.maximum + fig.minimum) / 2
        return mid + (1 if j % 2 else -1) * half * (1 - frac)
    if fig.minimum is not None:
        return fig.minimum + fig.scale * frac
    return fig.maximum - fig.scale * frac


def _assert_passing_base():
    for n, fig in FIGS.items():
        for j in range(60):
            assert fig.margin(_ok(fig, j)) >= 0.02 * fig.scale * ROOM.get(n, 1.0) * 0.99, (n, j)


_assert_passing_base()


# ---- 1. the judge over its columns ----------------------------------------------------------------------

def _values(planted=None, value=None, drop=None) -> dict:
    """{column: {figure: [value, where]}} with a passing value in every cell where the judge judges it; the
    planted (figure, column) cell gets `value`; the `drop` cell is left out (not measured)."""
    out = {}
    for j, col in enumerate(COLS):
        out[col.key] = {}
        for i, (name, fig) in enumerate(FIGS.items()):
            if not judge.applies(fig, col) or (name, col.key) == drop:
                continue
            if (name, col.key) == planted:
                out[col.key][name] = [value, f"planted at {col.key}"]
            else:
                out[col.key][name] = [_ok(fig, i + 3 * j), col.key]
    return out


def _reqs() -> list[dict]:
    return unmet_list.requirement_rows(judge.load_unmet())


def _fig_problems(problems: list[str]) -> list[str]:
    # the requirement rows are the real list's (tests/test_judge.py holds them); here only the figures' problems
    return [p for p in problems if not p.startswith("requirement ")]


def _judge_cases():
    return [(n, s, c.key) for n, s in _sides(FIGS) for c in COLS if judge.applies(FIGS[n], c)]


@pytest.mark.parametrize("name,side,col", _judge_cases())
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_one_column_past_a_limit_is_the_one_problem(name, side, col, past):
    fig = FIGS[name]
    v = _edge(fig, side, past)
    values = _values((name, col), v)
    cells, problems = judge.judge(values, COND, FIGS, _reqs())
    probs = _fig_problems(problems)
    bad = [(c.figure, c.column) for c in cells if c.status != "pass"]
    if past:
        assert bad == [(name, col)]
        assert len(probs) == 1, probs
        assert probs[0].startswith(f"{name} at {col}: ") and f"misses {fig.limit_text()}" in probs[0] \
            and probs[0].endswith("and is not in spec/unmet.yaml"), probs[0]
    else:
        assert bad == [] and probs == [], probs
    # the table: the cross only in the planted column, the worst names it, the verdict
    text = judge.table(cells, COND, FIGS)
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
    cellv = [x.strip() for x in row.strip().strip("|").split("|")]
    per_col, (worst, _margin, verdict) = cellv[-3 - len(COLS):-3], cellv[-3:]
    crossed = [c.key for c, x in zip(COLS, per_col) if x.endswith("✗")]
    assert crossed == ([col] if past else [])
    assert f"(planted at {col})" in worst  # the planted item is the smallest margin either way
    assert verdict == ("MISSED, NOT LISTED" if past else "pass")


@pytest.mark.parametrize("name,side,col", _judge_cases())
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_listed_row_is_a_problem_only_when_it_passes(name, side, col, past):
    fig = FIGS[name]
    v = _edge(fig, side, past)
    row = {"figure": name, "point": col, "measured": f"{v:.6g}", "reason": "planted by the test", "plan": "none"}
    cells, problems = judge.judge(_values((name, col), v), COND, FIGS, [row] + _reqs())
    probs = _fig_problems(problems)
    mine = [c for c in cells if (c.figure, c.column) == (name, col)]
    assert mine[0].status == ("missed (listed)" if past else "LISTED BUT PASSES")
    if past:
        assert probs == []
    else:
        assert len(probs) == 1 and probs[0].startswith(f"{name} at {col}: ") \
            and f"now passes {fig.limit_text()}: take its row out of spec/unmet.yaml" in probs[0], probs


@pytest.mark.parametrize("name,col", [(n, c.key) for n in FIGS for c in COLS if judge.applies(FIGS[n], c)])
def test_judge_one_cell_not_measured_is_the_one_problem(name, col):
    cells, problems = judge.judge(_values(drop=(name, col)), COND, FIGS, _reqs())
    assert _fig_problems(problems) == [f"{name} was not measured at {col}"]
    assert (name, col) not in {(c.figure, c.column) for c in cells}
    assert all(c.status == "pass" for c in cells)


@pytest.mark.parametrize("name,col", [(n, c.key) for n in FIGS for c in COLS if not judge.applies(FIGS[n], c)])
def test_judge_a_listed_row_it_does_not_judge_is_the_one_problem(name, col):
    row = {"figure": name, "point": col, "measured": "1", "reason": "planted by the test", "plan": "none"}
    values = _values()
    values[col][name] = [_edge(FIGS[name], "maximum" if FIGS[name].maximum is not None else "minimum", True), col]
    _, problems = judge.judge(values, COND, FIGS, [row] + _reqs())
    assert _fig_problems(problems) == [f"spec/unmet.yaml lists {name} at {col}, which the judge does not judge"]


# ---- 2. DNL / INL over codes --------------------------------------------------------------------------

def _ideal(dac_name: str) -> list[float]:
    """Currents per code of an ideal DAC of the design's law (the bench's I_F / I_Z lines)."""
    law, bits = (P.i_f, P.i_f_bits) if dac_name == "i_f" else (P.i_z, P.i_z_bits)
    return [law(k) for k in range(2 ** bits)]


def _step(currents: list[float], k: int, dnl: float) -> list[float]:
    """The ideal currents with step k (code k-1 -> k) dnl LSB off and the other steps sharing -dnl, so the
    end points (and the LSB) stay: DNL is `dnl` at step k and -dnl/(top-1) elsewhere."""
    top, lsb = len(currents) - 1, (currents[-1] - currents[0]) / (len(currents) - 1)
    b = -dnl / (top - 1)
    return [i + lsb * (dnl * (j >= k) + b * (j - (j >= k))) for j, i in enumerate(currents)]


def _tent(currents: list[float], k: int, inl: float) -> list[float]:
    """The ideal currents with INL rising linearly to `inl` at code k and back to 0 at full scale."""
    top, lsb = len(currents) - 1, (currents[-1] - currents[0]) / (len(currents) - 1)
    return [i + lsb * inl * (j / k if j <= k else (top - j) / (top - k)) for j, i in enumerate(currents)]


@pytest.mark.parametrize("dac_name,k", [("i_f", 1), ("i_f", 17), ("i_f", 31), ("i_z", 1), ("i_z", 9), ("i_z", 15)])
@pytest.mark.parametrize("side", ["minimum", "maximum"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_code_step_past_dnl_is_the_worst_and_fails(dac_name, k, side, past):
    fig = FIGS["dac_dnl_lsb"]
    want = _edge(fig, side, past)
    lin = dac.endpoint(_step(_ideal(dac_name), k, want))
    assert lin.lsb_a == pytest.approx(P.i_unit_a, rel=1e-12) and lin.monotonic
    worst_at = max(range(len(lin.dnl)), key=lambda i: abs(lin.dnl[i])) + 1  # dnl[i] is step i+1
    assert worst_at == k and lin.dnl_worst == pytest.approx(want, rel=1e-9)
    assert fig.passes(lin.dnl_worst) == (not past)
    assert [s + 1 for s, x in enumerate(lin.dnl) if not fig.passes(x)] == ([k] if past else [])
    assert all(FIGS["dac_inl_lsb"].passes(x) for x in lin.inl)  # a single step moves INL by < 0.55 LSB


@pytest.mark.parametrize("dac_name,k", [("i_f", 1), ("i_f", 16), ("i_f", 30), ("i_z", 1), ("i_z", 7), ("i_z", 14)])
@pytest.mark.parametrize("side", ["minimum", "maximum"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_code_past_inl_is_the_worst_and_fails(dac_name, k, side, past):
    fig = FIGS["dac_inl_lsb"]
    want = _edge(fig, side, past)
    lin = dac.endpoint(_tent(_ideal(dac_name), k, want))
    assert lin.lsb_a == pytest.approx(P.i_unit_a, rel=1e-12)
    worst_at = max(range(len(lin.inl)), key=lambda i: abs(lin.inl[i]))
    assert worst_at == k and lin.inl_worst == pytest.approx(want, rel=1e-9)
    assert [c for c, x in enumerate(lin.inl) if not fig.passes(x)] == ([k] if past else [])
    assert fig.passes(lin.inl_worst) == (not past)


# ---- 2b/3. the DAC over seeds and corner points (mc.summarise, Result.worst_of_dacs) ---------------------

def _dac_run(seed: int, j: int, plant: dict | None = None) -> dac.Run:
    """One seed (or one corner point, seed 0): both DACs with one step at 0.2..0.4 LSB DNL (so INL at most
    0.4 LSB), or the planted {dac: (step, dnl)}."""
    plant = plant or {}
    dnl_ok = 0.2 + 0.2 * ((j * 7) % 11) / 10 * (1 if j % 2 else -1)
    lins = {}
    for d in dac.DACS:
        k, v = plant.get(d, (3 + j % 9, dnl_ok))
        lins[d] = dac.endpoint(_step(_ideal(d), k, v))
    return dac.Run(seed, lins["i_f"], lins["i_z"], P.i_x_a)


def _result(corner, temp_c, vdd_v, seeds, runs) -> dac.Result:
    return dac.Result(corner, temp_c, vdd_v, dac.V_DROP, seeds, runs)


@pytest.mark.parametrize("where", [0, 13, 29], ids=["first", "middle", "last"])
@pytest.mark.parametrize("dac_name", dac.DACS)
@pytest.mark.parametrize("side", ["minimum", "maximum"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_dac_one_seed_past_dnl_is_the_monte_carlo_worst(where, dac_name, side, past):
    fig = FIGS["dac_dnl_lsb"]
    want = _edge(fig, side, past)
    seed = SEEDS[where]
    runs = [_dac_run(s, j, {dac_name: (5, want)} if s == seed else None) for j, s in enumerate(SEEDS)]
    mc_res = _result("mc", 27.0, 1.2, SEEDS, runs)
    v, d, s = mc_res.worst_of_dacs("dnl")  # what the judge's MC column takes (value, DAC, seed)
    assert (d, s) == (dac_name, seed) and v == pytest.approx(want, rel=1e-9)
    assert fig.passes(v) == (not past)
    corner_res = [_result(pt.corner, pt.temp_c, pt.vdd_v, [], [_dac_run(0, j)])
                  for j, pt in enumerate(points.corner_points(COND, mim=False))]
    summ = mc.summarise(mc_res, corner_res, [])
    assert summ[f"{dac_name}_dnl"]["mc_worst"] == pytest.approx(want, rel=1e-9)
    assert fig.passes(summ[f"{dac_name}_dnl"]["mc_worst"]) == (not past)
    assert all(fig.passes(summ[k]["corner_worst"]) for k in summ if k.endswith("_dnl"))
    other = next(x for x in dac.DACS if x != dac_name)
    assert fig.passes(summ[f"{other}_dnl"]["mc_worst"])


@pytest.mark.parametrize("where", [0, 9, 18], ids=["first", "middle", "last"])
@pytest.mark.parametrize("side", ["minimum", "maximum"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_dac_one_corner_point_past_dnl_is_the_corner_worst(where, side, past):
    fig = FIGS["dac_dnl_lsb"]
    want = _edge(fig, side, past)
    pts = points.corner_points(COND, mim=False)
    corner_res = [_result(pt.corner, pt.temp_c, pt.vdd_v, [],
                          [_dac_run(0, j, {"i_z": (11, want)} if j == where else None)])
                  for j, pt in enumerate(pts)]
    mc_res = _result("mc", 27.0, 1.2, SEEDS, [_dac_run(s, j) for j, s in enumerate(SEEDS)])
    summ = mc.summarise(mc_res, corner_res, [])["i_z_dnl"]
    pt = pts[where]
    assert summ["corner_at"] == f"{pt.corner} {pt.temp_c:g} °C {pt.vdd_v:g} V"
    assert summ["corner_worst"] == pytest.approx(want, rel=1e-9) and fig.passes(summ["corner_worst"]) == (not past)
    assert fig.passes(summ["mc_worst"])


# ---- 3./4. the block's Monte Carlo over seeds and the corner table over points ---------------------------

BLOCK_FIGS = ["fc_code0_hz", "fc_code31_hz", "fc_step", "dc_gain_db", "thd_pct", "i_supply_a"]
NOISE_FIGS = ["dr_idle_db", "snr_max_db"]


def _block(j: int, codes) -> dict:
    """One die / point as the benches return it (run_seed, block_point + noise), every figure inside its
    limits (but fc_step where code 0 is swept: _codes)."""
    fc = []
    for i, c in enumerate(codes):
        if c == 0:
            hz = _ok(FIGS["fc_code0_hz"], j)      # below 100 Hz: 40 % or more under the law's 166.7 Hz
        elif c == TOP:
            hz = _ok(FIGS["fc_code31_hz"], j)     # 5100..5300 Hz: within fc_step of the law's 5333 Hz
        else:
            hz = P.fc_law_hz(c) * (1 + _ok(FIGS["fc_step"], j) / 100)
        fc.append({"code_f": c, "fc_hz": hz, "dc_gain_db": _ok(FIGS["dc_gain_db"], j + i) * (0.9 if i else 1)})
    return {"fc": fc, "thd_pct": {"1.0": _ok(FIGS["thd_pct"], j), "10.0": 2.0, "100.0": 20.0},
            "i_supply_a": _ok(FIGS["i_supply_a"], j),
            "noise": {"dr_idle_db": _ok(FIGS["dr_idle_db"], j), "snr_max_db": _ok(FIGS["snr_max_db"], j + 1)}}


def _plant(res: dict, name: str, v: float) -> None:
    fc = {r["code_f"]: r for r in res["fc"]}
    if name == "fc_code0_hz":
        fc[0]["fc_hz"] = v
    elif name == "fc_code31_hz":
        fc[TOP]["fc_hz"] = v
    elif name == "fc_step":
        fc[CODE_F]["fc_hz"] = P.fc_law_hz(CODE_F) * (1 + v / 100)
    elif name == "dc_gain_db":
        fc[CODE_F]["dc_gain_db"] = v
    elif name == "thd_pct":
        res["thd_pct"]["1.0"] = v
    elif name == "i_supply_a":
        res["i_supply_a"] = v
    else:
        res["noise"][name] = v
    assert corners.figures(res, P)[name] == pytest.approx(v, rel=1e-9)  # the planted value is what is judged


def _codes(name: str) -> list[int]:
    # code 0 only where fc_code0_hz is the figure planted: below 100 Hz it is 40 % under the law, so fc_step
    # misses wherever code 0 is swept (the two lines cannot both pass today: spec/unmet.yaml, issue 24)
    return [0, CODE_F, TOP] if name == "fc_code0_hz" else [CODE_F, TOP]


def _also_missed(name: str) -> set:
    return {"fc_step"} if name == "fc_code0_hz" else set()


@pytest.mark.parametrize("name,side", _sides(BLOCK_FIGS))
@pytest.mark.parametrize("where", [0, 13, 29], ids=["first", "middle", "last"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_block_monte_carlo_one_seed_past_is_the_summarys_worst(name, side, where, past):
    fig = FIGS[name]
    v = _edge(fig, side, past)
    dies = []
    for j, s in enumerate(SEEDS):
        die = _block(j, _codes(name))
        del die["noise"]  # run_seed measures no noise
        die["seed"] = s
        if j == where:
            _plant(die, name, v)
        dies.append(die)
    summ = mc_block.summary(dies, FIGS, P)
    assert summ[name]["seed"] == SEEDS[where] and summ[name]["worst"] == pytest.approx(v, rel=1e-9)
    assert fig.passes(summ[name]["worst"]) == (not past)
    missed = {k for k, e in summ.items() if not FIGS[k].passes(e["worst"])}
    assert missed == ({name} if past else set()) | _also_missed(name)


@pytest.fixture(scope="module")
def stamp():
    return provenance.stamp("pytest tests/test_one_item.py", P)


@pytest.mark.parametrize("name,side", _sides(BLOCK_FIGS + NOISE_FIGS))
@pytest.mark.parametrize("where", [0, 27, len(PTS) - 1], ids=["first", "middle", "last"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_corner_table_one_point_past_is_the_worst_row_and_missed(name, side, where, past, stamp, tmp_path):
    from dataclasses import asdict
    fig = FIGS[name]
    v = _edge(fig, side, past)
    results = []
    for j, pt in enumerate(PTS):
        r = _block(j, _codes(name))
        r["point"] = asdict(pt)
        if j == where:
            _plant(r, name, v)
        results.append(r)
    path = tmp_path / "corners.md"
    corners.write_table(results, P, FIGS, path, _codes(name), stamp)
    rows = {}
    for ln in path.read_text().split("## Every point")[0].splitlines():
        if m := re.match(r"^\| `(\w+)` \|", ln):
            rows[m.group(1)] = [x.strip() for x in ln.strip().strip("|").split("|")]
    assert set(rows) == set(BLOCK_FIGS + NOISE_FIGS) - (set() if 0 in _codes(name) else {"fc_code0_hz"})
    pt = PTS[where]
    _, _, worst, at, _, status = rows[name]
    assert at == f"{pt.corner} {pt.temp_c:g} °C {pt.vdd_v:g} V"
    shown = float(worst.split()[0]) * (1e-9 if fig.unit == "A" else 1.0)  # printed to 4 digits (nA for A)
    assert shown == pytest.approx(v, rel=1e-3)
    assert status == ("pass" if not past else "**MISSED**")
    missed = {n for n, cells in rows.items() if cells[5] == "**MISSED**"}
    assert missed == ({name} if past else set()) | _also_missed(name)


# ---- the views' agreement over points and codes (ocfilter.agreement) ----------------------------------------
def _agreement_base():
    """Transistor figures at three points (fc at three codes, THD, SNR) and a system view inside every bar by
    20..60 % of it, with alternating signs."""
    from ocfilter import agreement as ag
    tr, model, j = {}, {}, 0
    for name in ("A", "B", "C"):
        tr[name] = {"fc": {0: 180.0, CODE_F: 975.0, TOP: 4800.0}, "thd": 0.05, "snr": 59.0}
        model[name] = {"fc": {}}
        for c, f in tr[name]["fc"].items():
            frac = (0.2 + 0.4 * ((j * 7) % 11) / 10) * (1 if j % 2 else -1)
            model[name]["fc"][c] = f * (1 + frac * ag.BARS["fc"])
            j += 1
        frac = (0.2 + 0.4 * ((j * 7) % 11) / 10) * (1 if j % 2 else -1)
        model[name]["thd"] = 0.05 * 10 ** (frac * ag.BARS["thd"] / 20)
        model[name]["snr"] = 59.0 - frac * ag.BARS["snr"]
        j += 1
    return tr, model


@pytest.mark.parametrize("figure,where", [("fc", ("A", 0)), ("fc", ("B", CODE_F)), ("fc", ("C", TOP)),
                                          ("thd", ("A", None)), ("thd", ("C", None)),
                                          ("snr", ("B", None)), ("snr", ("C", None))])
@pytest.mark.parametrize("side", [1, -1], ids=["model-above", "model-below"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_agreement_one_item_past_its_bar_is_the_one_miss(figure, where, side, past):
    from ocfilter import agreement as ag
    tr, model = _agreement_base()
    name, code = where
    bar = ag.BARS[figure] * (1 + (PAST if past else -PAST)) * side
    if figure == "fc":
        model[name]["fc"][code] = tr[name]["fc"][code] * (1 + bar)
    elif figure == "thd":
        model[name]["thd"] = tr[name]["thd"] * 10 ** (bar / 20)
    else:
        model[name]["snr"] = tr[name]["snr"] + bar
    items = ag.compare(model, tr)
    assert all(it.ok for it in items if it.figure != figure or (it.point, it.code) != where)
    ok, text = ag.verdict(items, figure)
    assert ok == (not past), text
    w = ag.worst(items, figure)
    assert (w.point, w.code) == where and (w.error > 0) == (side > 0)
    assert all(ag.verdict(items, f)[0] for f in ag.BARS if f != figure)  # the other bars untouched
