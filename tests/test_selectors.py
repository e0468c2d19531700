"""Every worst / least / greatest value the project judges or reports, on hand-made unequal inputs in both orders.

Each selector is given inputs where the right one and its mirror images pick different elements: the worst
first and last; for a selection by magnitude, a negative worst beating a smaller positive value and a positive
worst beating a smaller negative one (so min for max, a dropped abs, or a sign flip each change the answer);
for a selection by a spec figure's margin, figures with an upper limit, a lower limit and both. The expected
values are written out by hand, never computed with the selector under test (a margin or a table's order is
from spec.Figure.margin / scale, themselves tested first). Pure Python, no simulation."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ocfilter import corners, datasheet, judge, mc, params, signoff, spec
from ocfilter.benches import dac, iz_sweep, noise, startup
from ocfilter.mc import block as mc_block
from ocfilter.opt import evaluate
from ocfilter.points import Point

P = params.load()
COND, FIGS = spec.load()
TOP = 2 ** P.i_f_bits - 1
MID = spec.setting(COND, P)[0]  # the 1 kHz code: the middle one of the three codes the judge and the block MC run
STAMP = {"command": "pytest tests/test_selectors.py", "design_id": "test", "commit": "test", "date": "test"}

# (values, the signed value of largest magnitude): negative worst first / last, positive worst first / last
SIGNED = [
    ([-0.4, 0.1, 0.3], -0.4),
    ([0.1, 0.3, -0.4], -0.4),
    ([0.4, -0.1, -0.3], 0.4),
    ([-0.1, -0.3, 0.4], 0.4),
]
SIGNED_IDS = ["neg-first", "neg-last", "pos-first", "pos-last"]


# ---------------------------------------------------------------------------------------- helpers
def lin(dnl, inl=(0.0,)) -> dac.DacLin:
    return dac.DacLin([0.0, 1e-9], list(dnl), list(inl), 1e-9, True)


def run(seed, if_dnl=0.0, iz_dnl=0.0, if_inl=0.0, iz_inl=0.0) -> dac.Run:
    return dac.Run(seed, lin([if_dnl], [if_inl]), lin([iz_dnl], [iz_inl]), 1e-9)


def result(corner, temp_c, vdd_v, runs, seeds=(), v_drop=dac.V_DROP) -> dac.Result:
    return dac.Result(corner, temp_c, vdd_v, v_drop, list(seeds), runs)


def fc_row(code, step_pct, gain_db):
    """One fc bench row whose fc is step_pct off the design's law at that code."""
    return {"code_f": code, "fc_hz": P.fc_law_hz(code) * (1 + step_pct / 100), "dc_gain_db": gain_db}


def block_res(steps, gains, thd, i_sup, dr=None, snr=None, codes=(0, MID, TOP)) -> dict:
    r = {"fc": [fc_row(c, s, g) for c, s, g in zip(codes, steps, gains)],
         "thd_pct": {"1.0": thd, "10.0": 10 * thd, "100.0": 100 * thd}, "i_supply_a": i_sup}
    if dr is not None:
        r["noise"] = {"dr_idle_db": dr, "snr_max_db": snr}
    return r


PT = {"A": Point("tt", 27.0, 1.2), "B": Point("ss_caphigh", -40.0, 1.1), "C": Point("ff_caplow", 85.0, 1.3)}
AT = {"A": "tt 27 °C 1.2 V", "B": "ss_caphigh -40 °C 1.1 V", "C": "ff_caplow 85 °C 1.3 V"}


def three_points(s: int) -> dict:
    """Three points (or dies) with each figure's worst written out below (s = +1 / -1 flips the two-sided ones).
    Steps (%) and DC gains (dB) at codes 0, MID, TOP; THD 1x (%); supply (A); DR, SNR (dB)."""
    return {
        "A": block_res((0, -12 * s, 2), (-0.1 * s, 0.05 * s, 0.0), 0.2, 1.5e-6, 70.0, 58.0),
        "B": block_res((-5, 10 * s, -6), (0.02 * s, 0.01 * s, 0.1 * s), 0.3, 1.0e-6, 66.0, 60.0),
        "C": block_res((5, 3 * s, 0), (0.2 * s, 0.0, -0.3 * s), 0.1, 1.2e-6, 68.0, 57.5),
    }


def worst_of_three(s: int) -> dict:
    """{figure: (point, value)}: the worst of three_points(s), by hand."""
    return {
        "fc_code0_hz": ("C", P.fc_law_hz(0) * 1.05),     # upper limit: the highest (+5 %)
        "fc_code31_hz": ("B", P.fc_law_hz(TOP) * 0.94),  # lower limit: the lowest (-6 %)
        "fc_step": ("A", -12.0 * s),                     # +-15 %: A -12s beats B +10s and C +5
        "dc_gain_db": ("C", -0.3 * s),                   # +-0.5 dB: C -0.3s beats A -0.1s and B +0.1s
        "thd_pct": ("B", 0.3),                           # upper limit: the largest
        "i_supply_a": ("A", 1.5e-6),                     # upper limit: the largest
        "dr_idle_db": ("B", 66.0),                       # lower limit: the smallest
        "snr_max_db": ("C", 57.5),                       # lower limit: the smallest
    }


# orders of the three points: each point is first in one of them and last in another
ORDERS_ALL = ("ABC", "CBA", "BAC", "CAB")


# ---------------------------------------------------------------------------------------- spec.Figure
def test_margin_is_the_nearer_limit_on_either_side():
    f = FIGS["fc_step"]  # -15 .. +15 %
    assert f.margin(-14.0) == pytest.approx(1.0) and f.margin(14.0) == pytest.approx(1.0)
    assert f.margin(-16.0) == pytest.approx(-1.0) and f.margin(16.0) == pytest.approx(-1.0)
    assert FIGS["thd_pct"].margin(0.25) == pytest.approx(0.75)        # upper limit only
    assert FIGS["snr_max_db"].margin(60.0) == pytest.approx(3.0)      # lower limit only


@pytest.mark.parametrize("lo, hi, scale", [(-2.0, 1.0, 2.0), (-1.0, 2.0, 2.0), (None, 0.02, 0.02), (57, None, 57)])
def test_scale_is_the_limit_of_largest_magnitude(lo, hi, scale):
    f = spec.Figure("x", "x", "u", lo, None, hi, "b", "x")
    assert f.scale == pytest.approx(scale)


@pytest.mark.parametrize("name", ["fc_step", "dc_gain_db", "dac_dnl_lsb", "dac_inl_lsb"])
def test_figures_chosen_by_magnitude_have_limits_symmetric_about_zero(name):
    # corners.figures (fc_step, dc_gain_db) and the DAC selectors pick the largest |value|: that is the value of
    # least margin only while the limits are -x..+x; an asymmetric limit would need selection by margin
    f = FIGS[name]
    assert f.minimum is not None and f.maximum is not None and f.minimum == -f.maximum


# ---------------------------------------------------------------------------------------- params
def test_the_1khz_code_is_the_nearest_on_the_law():
    l3, l4 = P.fc_law_hz(3), P.fc_law_hz(4)
    assert P.code_nearest_fc(l3 + 0.4 * (l4 - l3)) == 3
    assert P.code_nearest_fc(l3 + 0.6 * (l4 - l3)) == 4
    assert P.code_nearest_fc(P.fc_law_hz(0) * 0.5) == 0
    assert P.code_nearest_fc(P.fc_law_hz(TOP) * 2) == TOP


# ---------------------------------------------------------------------------------------- benches.dac
@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_daclin_worst_dnl_and_inl(vals, want):
    d = lin(vals, [x * 2 for x in vals])
    assert d.dnl_worst == want
    assert d.inl_worst == 2 * want


@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_result_worst_over_runs_of_one_dac(vals, want):
    # the other DAC carries a larger value at every seed: it must not leak into this DAC's worst
    r = result("mc", 27.0, 1.2, [run(k + 1, if_dnl=v, iz_dnl=0.9, if_inl=v / 2, iz_inl=-0.9)
                                 for k, v in enumerate(vals)], seeds=range(1, 4))
    assert r.worst("i_f", "dnl") == want
    assert r.worst("i_f", "inl") == want / 2
    assert r.worst("i_z", "dnl") == 0.9 and r.worst("i_z", "inl") == -0.9


# (i_f per seed, i_z per seed, (value, DAC, seed) of the worst)
OF_DACS = [
    ([-0.4, 0.1], [0.3, 0.2], (-0.4, "i_f", 1)),   # negative worst, first DAC, first seed
    ([0.1, 0.2], [0.3, -0.4], (-0.4, "i_z", 2)),   # negative worst, last DAC, last seed
    ([0.4, -0.1], [-0.3, 0.2], (0.4, "i_f", 1)),   # positive worst first
    ([-0.1, 0.2], [-0.3, 0.4], (0.4, "i_z", 2)),   # positive worst last
]


@pytest.mark.parametrize("i_f, i_z, want", OF_DACS, ids=SIGNED_IDS)
def test_result_worst_of_dacs(i_f, i_z, want):
    r = result("mc", 27.0, 1.2, [run(s, if_dnl=a, iz_dnl=b, if_inl=2 * a, iz_inl=2 * b)
                                 for s, a, b in zip((1, 2), i_f, i_z)], seeds=(1, 2))
    assert r.worst_of_dacs("dnl") == want
    assert r.worst_of_dacs("inl") == (2 * want[0],) + want[1:]


# ---------------------------------------------------------------------------------------- corners.figures
@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_figures_fc_step_and_dc_gain_by_largest_magnitude(vals, want):
    res = block_res([30 * v for v in vals], vals, 0.1, 1e-6)
    f = corners.figures(res, P)
    assert f["fc_step"] == pytest.approx(30 * want)
    assert f["dc_gain_db"] == want
    assert f["fc_code0_hz"] == pytest.approx(P.fc_law_hz(0) * (1 + 30 * vals[0] / 100))
    assert f["fc_code31_hz"] == pytest.approx(P.fc_law_hz(TOP) * (1 + 30 * vals[2] / 100))


# ---------------------------------------------------------------------------------------- corners.write_table
def _rows(text: str, section: str) -> dict:
    """{figure: cells} of the Markdown table under the heading `section`."""
    body = text.split(section, 1)[1].split("\n## ", 1)[0]
    out = {}
    for ln in body.splitlines():
        m = re.match(r"^\| `(\w+)` \|(.*)\|$", ln)
        if m:
            out[m.group(1)] = [c.strip() for c in m.group(2).split("|")]
    return out


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_corner_table_worst_point_per_figure(tmp_path, order, s):
    pts = three_points(s)
    results = []
    for k in order:
        results.append(dict(pts[k], point={"corner": PT[k].corner, "temp_c": PT[k].temp_c, "vdd_v": PT[k].vdd_v,
                                           "seed": None}))
    path = tmp_path / "corners.md"
    corners.write_table(results, P, FIGS, path, list(P.i_f_codes), STAMP)
    rows = _rows(path.read_text(), "## Worst case per figure")
    want = worst_of_three(s)
    assert set(rows) == set(want)
    # worst relative margin first: the hand-made worst values' margins over each figure's scale, ascending
    rel = {n: FIGS[n].margin(v) / FIGS[n].scale for n, (_, v) in want.items()}
    assert list(rows) == sorted(rel, key=rel.get)
    for name, (k, v) in want.items():
        fig = FIGS[name]
        _limit, value, at, margin, _status = rows[name]
        assert at == AT[k], (name, order, rows[name])
        assert value.split()[0] == corners.fmt_value(v, fig.unit).split()[0], (name, order, rows[name])
        assert margin == corners.fmt_value(fig.margin(v), fig.unit), (name, order, rows[name])


# ---------------------------------------------------------------------------------------- mc.block
SEEDS = {"A": 3, "B": 8, "C": 11}


def _dies(order, s):
    pts = three_points(s)
    dies = []
    for k in order:
        d = {kk: v for kk, v in pts[k].items() if kk != "noise"}  # the block MC measures no noise
        dies.append(dict(d, seed=SEEDS[k]))
    return dies


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_block_mc_summary_worst_die_per_figure(order, s):
    out = mc_block.summary(_dies(order, s), FIGS, P)
    want = {k: v for k, v in worst_of_three(s).items() if k not in ("dr_idle_db", "snr_max_db")}
    assert set(out) == set(want)
    for name, (k, v) in want.items():
        assert out[name]["worst"] == pytest.approx(v), (name, order)
        assert out[name]["seed"] == SEEDS[k], (name, order)


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_block_mc_report_worst_die_per_figure_worst_margin_first(tmp_path, order, s):
    path = tmp_path / "mc_block.md"
    mc_block.write_report(path, _dies(order, s), FIGS, P, STAMP)
    rows = _rows(path.read_text(), "| Figure | Limit | Worst of runs |")
    want = {k: v for k, v in worst_of_three(s).items() if k not in ("dr_idle_db", "snr_max_db")}
    assert set(rows) == set(want)
    for name, (k, v) in want.items():
        _limit, worst, seed, *_ = rows[name]
        assert float(worst) == pytest.approx(v, rel=1e-3) and int(seed) == SEEDS[k], (name, order, rows[name])
    rel = {n: FIGS[n].margin(v) / FIGS[n].scale for n, (_, v) in want.items()}
    assert list(rows) == sorted(rel, key=rel.get)


@pytest.mark.parametrize("s", [1, -1])
def test_block_mc_report_every_die_dc_gain_is_its_largest_magnitude(tmp_path, s):
    path = tmp_path / "mc_block.md"
    mc_block.write_report(path, _dies("ABC", s), FIGS, P, STAMP)
    text = path.read_text().split("## Every die", 1)[1]
    got = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells and cells[0].isdigit():
            got[int(cells[0])] = float(cells[4])
    # per die by hand: A (-0.1s, 0.05s, 0) -> -0.1s (worst first); B (0.02s, 0.01s, 0.1s) -> 0.1s (last);
    # C (0.2s, 0, -0.3s) -> -0.3s (last, beating a smaller value of the other sign)
    assert got == {3: pytest.approx(-0.1 * s), 8: pytest.approx(0.1 * s), 11: pytest.approx(-0.3 * s)}


# ---------------------------------------------------------------------------------------- mc (DAC)
@pytest.mark.parametrize("rev", [False, True], ids=["worst-first", "worst-last"])
@pytest.mark.parametrize("s", [1, -1])
def test_dac_mc_summarise(rev, s):
    mc_runs = [run(1, if_dnl=-0.3 * s, iz_dnl=0.05), run(2, if_dnl=0.2 * s, iz_dnl=0.06),
               run(3, if_dnl=0.1 * s, iz_dnl=-0.04)]
    corner_res = [result("tt", 27.0, 1.2, [run(0, if_dnl=0.01, iz_inl=0.02)]),  # nominal: always first
                  result("ss", -40.0, 1.1, [run(0, if_dnl=-0.25 * s, iz_inl=0.1 * s)]),
                  result("ff", 85.0, 1.3, [run(0, if_dnl=0.2 * s, iz_inl=-0.15 * s)]),
                  result("tt", -40.0, 1.3, [run(0, if_dnl=0.05 * s, iz_inl=0.12 * s)])]
    if rev:
        mc_runs.reverse()
        corner_res[1:] = corner_res[:0:-1]
    mc_res = result("mc", 27.0, 1.2, mc_runs, seeds=[r.seed for r in mc_runs])
    drops = [result("tt", 27.0, 1.2, [run(0, if_dnl=0.07)], v_drop=0.3),
             result("tt", 27.0, 1.2, [run(0, if_dnl=-0.08)], v_drop=0.6)]
    out = mc.summarise(mc_res, corner_res, drops)
    e = out["i_f_dnl"]
    assert e["mc_worst"] == -0.3 * s
    assert e["mc_mean_abs"] == pytest.approx(0.2)
    assert e["nominal"] == 0.01
    assert e["corner_worst"] == -0.25 * s and e["corner_at"] == "ss -40 °C 1.1 V"
    assert e["drops"] == {"0.3": 0.07, "0.6": -0.08}
    z = out["i_z_inl"]
    assert z["corner_worst"] == -0.15 * s and z["corner_at"] == "ff 85 °C 1.3 V"
    assert out["i_z_dnl"]["mc_worst"] == 0.06


# ---------------------------------------------------------------------------------------- signoff
@pytest.mark.parametrize("rev", [False, True], ids=["worst-first", "worst-last"])
@pytest.mark.parametrize("s", [1, -1])
def test_signoff_dnl_summary(rev, s):
    # DNL worst at the first point / seed, INL worst at the last (reversed: the other way round)
    pts = [result("ss", -40.0, 1.1, [run(0, if_dnl=0.05 * s, iz_dnl=-0.35 * s, if_inl=-0.2 * s)]),
           result("tt", 27.0, 1.2, [run(0, if_dnl=0.1 * s, iz_dnl=-0.05 * s, if_inl=0.25 * s)]),
           result("ff", 85.0, 1.3, [run(0, if_dnl=0.3 * s, iz_dnl=0.02 * s, iz_inl=-0.3 * s)])]
    mc_runs = [run(4, iz_dnl=-0.45 * s, if_inl=0.5 * s), run(7, if_dnl=0.4 * s, iz_inl=0.55 * s),
               run(9, if_dnl=-0.2 * s, if_inl=-0.6 * s)]
    if rev:
        pts.reverse()
        mc_runs.reverse()
    out = signoff.dnl_summary({"points": pts, "mc": result("mc", 27.0, 1.2, mc_runs, [r.seed for r in mc_runs])})
    assert out["dnl_points"] == (-0.35 * s, "i_z DAC, ss -40 °C 1.1 V")
    assert out["inl_points"] == (-0.3 * s, "i_z DAC, ff 85 °C 1.3 V")
    assert out["dnl_mc"] == (-0.45 * s, "i_z DAC, seed 4")
    assert out["inl_mc"] == (-0.6 * s, "i_f DAC, seed 9")


# ---------------------------------------------------------------------------------------- datasheet
@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_datasheet_worst(vals, want):
    assert datasheet.worst(vals) == want


def _dac_summary(key: str, vals: dict) -> dict:
    """The DAC run's summary (mc.summarise) with only `key` set per DAC/figure: {"i_f_dnl": (value, at)}."""
    return {f"{d}_{w}": {key: vals[f"{d}_{w}"][0], "corner_at": vals[f"{d}_{w}"][1]}
            for d in dac.DACS for w in ("dnl", "inl")}


# per DAC (i_f first, i_z last): negative worst in i_f (dnl), positive worst in i_z (inl); s flips both
def _dac_vals(s):
    return {"i_f_dnl": (-0.4 * s, "ss -40 °C 1.1 V"), "i_z_dnl": (0.3 * s, "ff 85 °C 1.3 V"),
            "i_f_inl": (-0.3 * s, "ff 85 °C 1.3 V"), "i_z_inl": (0.6 * s, "ss -40 °C 1.3 V")}


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_datasheet_worst_corner(order, s):
    pts = three_points(s)
    figs_of = {k: corners.figures(pts[k], P) for k in pts}
    data = {"points": [{"point": {"corner": PT[k].corner, "temp_c": PT[k].temp_c, "vdd_v": PT[k].vdd_v},
                        "figures": figs_of[k]} for k in order]}
    runs = {"corners": (data, ""), "mc_dac": ({"summary": _dac_summary("corner_worst", _dac_vals(s))}, "")}
    val, at, n = datasheet.worst_corner(P, runs)
    assert n == 3
    for name, (k, v) in worst_of_three(s).items():
        assert val[name] == pytest.approx(v), (name, order)
        assert at[name] == AT[k], (name, order)
    assert (val["dac_dnl_lsb"], at["dac_dnl_lsb"]) == (-0.4 * s, "i_f DAC, ss -40 °C 1.1 V")
    assert (val["dac_inl_lsb"], at["dac_inl_lsb"]) == (0.6 * s, "i_z DAC, ss -40 °C 1.3 V")


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_datasheet_monte_carlo(order, s):
    dies = [{"seed": d["seed"], "figures": corners.figures(d, P)} for d in _dies(order, s)]
    runs = {"mc_block": ({"dies": dies}, ""), "mc_dac": ({"summary": _dac_summary("mc_worst", _dac_vals(s))}, "")}
    val, at, n = datasheet.monte_carlo(P, runs)
    assert n == 3
    want = {k: v for k, v in worst_of_three(s).items() if k not in ("dr_idle_db", "snr_max_db")}
    for name, (k, v) in want.items():
        assert val[name] == pytest.approx(v), (name, order)
        assert at[name] == f"seed {SEEDS[k]}", (name, order)
    assert (val["dac_dnl_lsb"], at["dac_dnl_lsb"]) == (-0.4 * s, "i_f DAC")
    assert (val["dac_inl_lsb"], at["dac_inl_lsb"]) == (0.6 * s, "i_z DAC")


@pytest.mark.parametrize("s", [1, -1])
def test_datasheet_post_layout_column(s):
    # dnl: the points' negative worst beats the MC's smaller positive (first); inl: the MC's (last) wins
    summ = {"dnl_points": (-0.4 * s, "i_z DAC, ss -40 °C 1.1 V"), "dnl_mc": (0.3 * s, "i_f DAC, seed 4"),
            "inl_points": (0.2 * s, "i_f DAC, tt 27 °C 1.2 V"), "inl_mc": (-0.7 * s, "i_z DAC, seed 9")}
    col, at = datasheet.post_layout_dac(summ)
    assert col == {"dac_dnl_lsb": -0.4 * s, "dac_inl_lsb": -0.7 * s}
    assert at == {"dac_dnl_lsb": "i_z DAC, ss -40 °C 1.1 V", "dac_inl_lsb": "i_z DAC, seed 9"}


@pytest.mark.parametrize("values, want", [
    ([-12.0, None, 10.0, 3.0], 3.0),    # fc_step: -12 % (3 % from -15 %) worst, first
    ([3.0, 10.0, None, -12.0], 3.0),    # ... last
    ([12.0, -10.0, None, 1.0], 3.0),    # +12 % worst first
    ([None, 1.0, -10.0, 12.0], 3.0),    # ... last
    ([None, None, None, None], None),   # nothing measured: no margin
])
def test_datasheet_judged_margin_is_the_smallest(values, want):
    got = datasheet.worst_margin(FIGS["fc_step"], values)
    assert got == (None if want is None else pytest.approx(want))


def test_datasheet_judged_margin_one_sided():
    assert datasheet.worst_margin(FIGS["snr_max_db"], [57.5, 60.0, 70.0]) == pytest.approx(0.5)
    assert datasheet.worst_margin(FIGS["snr_max_db"], [70.0, 60.0, 56.0]) == pytest.approx(-1.0)
    assert datasheet.worst_margin(FIGS["thd_pct"], [0.9, 0.2, None]) == pytest.approx(0.1)
    assert datasheet.worst_margin(FIGS["thd_pct"], [None, 0.2, 0.95]) == pytest.approx(0.05)


def _agreement(errs_pct):
    """(cases, model fc) whose transistor fc is errs_pct off the model's, at codes 0, MID, TOP of three points."""
    codes = (0, MID, TOP)
    cases = [({"corner": PT[k].corner, "temp_c": PT[k].temp_c, "vdd_v": PT[k].vdd_v},
              {"code_f": c, "fc_hz": P.fc_law_hz(c)}) for k, c in zip("ABC", codes)]
    model = [x["fc_hz"] / (1 + e / 100) for (_, x), e in zip(cases, errs_pct)]
    return cases, model


@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_datasheet_largest_fc_error_over_corners(vals, want):
    cases, model = _agreement([10 * v for v in vals])
    e, code, where = datasheet.largest_fc_error(cases, model)
    k = vals.index(want)
    assert e == pytest.approx(10 * want)
    assert code == (0, MID, TOP)[k] and where == AT["ABC"[k]]


@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_datasheet_agreement_line_reports_the_largest_fc_error(monkeypatch, vals, want):
    monkeypatch.setattr(datasheet, "worst_corner_fc_agreement", lambda: None)  # no corner run read
    codes = (0, MID, TOP)
    fc = [{"code_f": c, "fc_hz": P.fc_law_hz(c)} for c in codes]
    tr_res = {"fc": fc, "thd_pct": {"1.0": 0.1, "10.0": 1.0},
              "agree": {"fc_model_hz": [r["fc_hz"] / (1 + 10 * v / 100) for r, v in zip(fc, vals)],
                        "thd_amps": [1.0, 10.0], "thd_extracted_pct": [0.1, 1.0], "fc_extracted_hz": 1000.0,
                        "code_f": MID, "lag_q": 1e-15}}
    text = "\n".join(datasheet.extracted_lines(tr_res))
    m = re.search(r"worst ([+-]\d+\.\d) % at code (\d+)", text)
    assert m, text
    assert float(m.group(1)) == pytest.approx(10 * want)
    assert int(m.group(2)) == codes[vals.index(want)]


# ---------------------------------------------------------------------------------------- judge
def _judge_row(cells, name):
    cols = judge.columns(COND)
    text = judge.table(cells, COND, FIGS)
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
    c = [x.strip() for x in row.strip("|").split("|")]
    return c[3 + len(cols)], c[4 + len(cols)]  # worst (where), margin


@pytest.mark.parametrize("name, values, worst_at", [
    # fc_step (+-15 %) at tt and the two extreme columns: negative / positive worst, first / last
    ("fc_step", (-12.0, 10.0, 3.0), 0), ("fc_step", (3.0, 10.0, -12.0), 2),
    ("fc_step", (12.0, -10.0, -3.0), 0), ("fc_step", (-3.0, -10.0, 12.0), 2),
    # snr_max_db (>= 57 dB) at tt and the two noise columns: the smallest
    ("snr_max_db", (57.5, 60.0, 58.0), 0), ("snr_max_db", (60.0, 58.0, 57.5), 2),
    # thd_pct (<= 1 %) at tt, the extremes and MC: the largest
    ("thd_pct", (0.9, 0.2, 0.3, 0.1), 0), ("thd_pct", (0.1, 0.3, 0.2, 0.9), 3),
])
def test_judge_table_worst_column(name, values, worst_at):
    fig = FIGS[name]
    cols = [c for c in judge.columns(COND) if judge.applies(fig, c)]
    assert len(cols) == len(values)
    cells = [judge.Cell(name, c.key, v, f"at {c.key}", fig.margin(v), False) for c, v in zip(cols, values)]
    worst, margin = _judge_row(cells, name)
    v = values[worst_at]
    assert worst == f"{corners.fmt_value(v, fig.unit)} (at {cols[worst_at].key})"
    assert margin == f"{corners.fmt_value(fig.margin(v), fig.unit)} {fig.unit}"


# ---------------------------------------------------------------------------------------- startup
@pytest.mark.parametrize("offsets, want", [
    ({"lift": -3e-3, "vcn": 2e-3}, ("lift", -3e-3)),        # negative worst, first watched node
    ({"vcn": 2e-3, "if_line": -3e-3}, ("if_line", -3e-3)),  # ... last watched node
    ({"lift": 3e-3, "p": -2e-3}, ("lift", 3e-3)),           # positive worst first
    ({"vr": -2e-3, "if_line": 3e-3}, ("if_line", 3e-3)),    # ... last
])
def test_startup_worst_node(offsets, want):
    assert startup.WATCH[0] == "lift" and startup.WATCH[-1] == "if_line"
    target = {n: 0.4 + 0.01 * k for k, n in enumerate(startup.WATCH)}
    final = {n: target[n] + offsets.get(n, 1e-4) for n in startup.WATCH}
    r = startup.Startup(Point("tt", 27.0, 1.2), Path("deck.cir"), final, {n: 0.0 for n in startup.WATCH},
                        target, 1e-6, 1e-6)
    n, dv = r.worst_node()
    assert n == want[0] and dv == pytest.approx(want[1], abs=1e-9)


# ---------------------------------------------------------------------------------------- noise
@pytest.mark.parametrize("snr, want", [
    ((math.nan, 55.0, 50.0, 53.0), (55.0, 0.5)),   # largest at the first signal run
    ((math.nan, 50.0, 53.0, 55.0), (55.0, 2.0)),   # ... at the last
    ((math.nan, 50.0, 56.0, 53.0), (56.0, 1.0)),   # in the middle
])
def test_noise_snr_max_skips_the_idle_run_and_takes_the_largest(snr, want):
    amps = (0.0, 0.5, 1.0, 2.0)
    got = noise.snr_max(amps, np.array(snr))
    assert got == want


# ---------------------------------------------------------------------------------------- iz_sweep
@pytest.mark.parametrize("e2, e3, want", [
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0], 4),  # least total at the first code
    ([4.0, 3.0, 2.0, 1.0], [4.0, 3.0, 2.0, 1.0], 7),  # ... at the last
    # e2 alone is least at code 7 and e3 alone at code 4: the total (hypot) is least at code 5
    ([4.0, 2.0, 1.5, 1.0], [0.5, 1.0, 2.5, 3.0], 5),
])
def test_iz_sweep_optimum_is_the_code_of_least_total_noise(e2, e3, want):
    codes = [4, 5, 6, 7]  # codes are not indices: the code is returned, not its position
    r = iz_sweep.IzSweep(Point("tt", 27.0, 1.2), codes, np.array([P.i_z(z) for z in codes]),
                         np.array(e2) * 1e-12, np.array(e3) * 1e-12)
    assert r.optimum_code == want


# ---------------------------------------------------------------------------------------- opt.evaluate
@pytest.mark.parametrize("name, values, worst_at", [
    ("fc_step", (-12.0, 10.0, 3.0), 0), ("fc_step", (3.0, 10.0, -12.0), 2),
    ("fc_step", (12.0, -10.0, -3.0), 0), ("fc_step", (-3.0, -10.0, 12.0), 2),
    ("dc_gain_db", (-0.3, 0.2, 0.1), 0), ("dc_gain_db", (-0.1, -0.2, 0.3), 2),
    ("snr_max_db", (57.5, 60.0, 58.0), 0), ("snr_max_db", (60.0, 58.0, 57.5), 2),
    ("thd_pct", (0.9, 0.2, 0.3), 0), ("thd_pct", (0.1, 0.3, 0.9), 2),
])
def test_opt_figures_add_keeps_the_smallest_margin(name, values, worst_at):
    f = evaluate.Figures(FIGS)
    for k, v in enumerate(values):
        f.add(name, v, f"p{k}")
    assert f.worst[name] == (values[worst_at], f"p{worst_at}")


@pytest.mark.parametrize("order", ORDERS_ALL)
@pytest.mark.parametrize("s", [1, -1])
def test_opt_figures_add_point(order, s):
    pts = three_points(s)
    f = evaluate.Figures(FIGS)
    for k in order:
        f.add_point(pts[k], P, PT[k].name)
    for name, (k, v) in worst_of_three(s).items():
        assert f.worst[name][0] == pytest.approx(v), (name, order)
        assert f.worst[name][1] == PT[k].name, (name, order)


# ---------------------------------------------------------------------------------------- the views' agreement
@pytest.mark.parametrize("figure", ["fc", "thd", "snr"])
@pytest.mark.parametrize("vals, want", SIGNED, ids=SIGNED_IDS)
def test_agreement_worst_is_the_item_furthest_from_agreement(figure, vals, want):
    # errors of vals (relative, for fc) or 10 x vals (dB, for THD and SNR) at three points, the worst past its
    # bar: the worst is the one of largest magnitude, with its sign and its point
    from ocfilter import agreement as ag
    model, tr = {}, {}
    for k, v in zip("ABC", vals):
        t = {"fc": 1000.0, "thd": 0.1, "snr": 59.0}[figure]
        m = {"fc": t * (1 + v), "thd": t * 10 ** (v / 2), "snr": t + v * 10}[figure]
        tr[k] = {figure: {MID: t} if figure == "fc" else t}
        model[k] = {figure: {MID: m} if figure == "fc" else m}
    w = ag.worst(ag.compare(model, tr), figure)
    k = "ABC"[vals.index(want)]
    assert w.point == k
    assert w.error == pytest.approx({"fc": want, "thd": 10 * want, "snr": 10 * want}[figure])
    ok, text = ag.verdict(ag.compare(model, tr), figure)
    assert not ok and text.startswith(f"worst {w.text()}")
