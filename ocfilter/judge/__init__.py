"""The judge (`make check`, and CI through tests/test_judge.py), a room of its own above the corner run
and Monte Carlo (it reads both, neither reads it): every figure of spec/ocfilter.yaml measured
by the short form of its bench at typical and at the points where its worst case lies, plus a short
fixed-seed Monte Carlo, held against its limit -- and against spec/unmet.yaml, the ONE list of what is not yet
met or not yet built (ocfilter/unmet.py). A miss, or a figure its bench cannot measure yet, that is not on
the list fails; a listed row that now passes fails (the list stays true); so do a requirement that is built
but listed and one not built and not listed.

Columns (ocfilter.points; every point from the spec's conditions):
  tt            typical: every figure (area too: the bounding box of the DRC/LVS-clean top cell,
                ocfilter.signoff.area; while the block is not drawn it is "not measured", a row of the list
                with the estimate beside it)
  extremes      ss with the largest MIM, cold, low supply / ff with the smallest MIM, hot, high supply: fc,
                fc_step, DC gain, THD, supply current, DAC DNL/INL (the worst points of every corner run)
  noise_worst   where DR and max SNR are worst in the 55-point corner run (both with the large MIM): DR, SNR
  mc            MC_SEEDS dies of the whole block (fc, DC gain, THD at 1x I_X, supply) and all the spec's
                seeds of the DAC (DNL/INL): a figure is judged here only if the spec holds it over Monte Carlo
Short forms, with their measured effect against the full corner-run bench at the same points (issue 22's
corner run on design 6d9a9cd5be13, fc read under the pass band; not re-measured on issue 23's design, whose
worst cases tests/test_judge.py holds against its own corner run): fc at I_F codes 0, 5, 31
instead of all 32 -- fc at those codes identical; fc_step over the three codes 7.945 / -23.38 / 27.52 % against
the same over 32 (tt / ss+cap_high -40 C 1.1 V / ff+cap_low 85 C 1.3 V: the worst codes are the end codes); DC gain over three codes -0.03197 / 0.1118 /
0.01932 dB against -0.03197 / 0.1118 / 0.01932 dB. THD at 1 x I_X alone: 0.06305 / 0.2072 / 0.1275 % against
0.06309 / 0.2070 / 0.1273 % in the deck with 10x and 100x. The noise benches exactly as the corner run runs
them (the same DR and SNR to the last digit: 61.94 / 58.36 / 58.67 dB and 54.28 / 52.73 / 52.84 dB). Monte Carlo: 3 of the 30 dies, chosen to include the
worst die of every figure the spec holds over Monte Carlo in issue 23's 30-die run (design 622603784029): fc
code 0: seed 27, fc code 31: 28 -- the slowest die, since the restored line is a minimum --, THD and DC gain: 14
(reports/mc_block.json, a test holds it), so the MC column's worst is the 30-die run's.
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from ocfilter import corners, params, points, provenance, spec, spice
from ocfilter import unmet as unmet_list
from ocfilter.unmet import UnmetError  # noqa: F401  (the judge's callers catch it by this name)
from ocfilter.points import Point

REPO = Path(__file__).resolve().parents[2]
UNMET = unmet_list.UNMET
OUT = spice.BUILD / "check"
# A handful of the spec's 30 seeds: the worst dies of the last 30-seed run of the whole block
# (reports/mc_block.json, design 01117e7e1e3a; 622603784029 in the netlist-only id before issue 31):
# 27 (fc code 0 highest), 28 (fc code 31 lowest), 14 (THD, DC gain).
MC_SEEDS = (14, 27, 28)


@dataclass(frozen=True)
class Column:
    key: str                  # the name a row of spec/unmet.yaml uses
    kind: str                 # nominal | extreme | noise | mc
    point: Point | None

    @property
    def label(self) -> str:
        if self.point is None:
            return "MC"
        fet, cap = spice.split_corner(self.point.corner)
        return f"{fet}{'' if cap == 'nom' else ' cap_' + cap} {self.point.temp_c:g} °C {self.point.vdd_v:g} V"


def columns(cond: dict) -> list[Column]:
    cols = [Column(points.nominal(cond).name, "nominal", points.nominal(cond))]
    cols += [Column(pt.name, "extreme", pt) for pt in points.extremes(cond)]
    cols += [Column(pt.name, "noise", pt) for pt in points.noise_worst(cond)]
    return cols + [Column("mc", "mc", None)]


# figures each kind of column measures (a figure is judged where it is measured and the spec holds it)
MEASURES = {
    "nominal": ("fc_code0_hz", "fc_code31_hz", "fc_step", "dc_gain_db", "thd_pct", "snr_max_db", "dr_idle_db",
                "dac_dnl_lsb", "dac_inl_lsb", "i_supply_a", "area_mm2"),
    "extreme": ("fc_code0_hz", "fc_code31_hz", "fc_step", "dc_gain_db", "thd_pct", "dac_dnl_lsb", "dac_inl_lsb",
                "i_supply_a"),
    "noise": ("snr_max_db", "dr_idle_db"),
    "mc": ("fc_code0_hz", "fc_code31_hz", "fc_step", "dc_gain_db", "thd_pct", "dac_dnl_lsb", "dac_inl_lsb",
           "i_supply_a"),
}


def applies(fig: spec.Figure, col: Column) -> bool:
    """Is the figure judged in this column: measured there and held by the spec over its kind of condition."""
    if fig.name not in MEASURES[col.kind]:
        return False
    if col.kind == "mc":
        return "monte_carlo" in fig.over
    if col.kind == "nominal":
        return True
    return "corners" in fig.over


def short_codes(p: params.Params, cond: dict) -> list[int]:
    return sorted({0, spec.setting(cond, p)[0], 2 ** p.i_f_bits - 1})


def measure(cond: dict, p: params.Params | None = None, seeds=MC_SEEDS, log=print) -> dict:
    """{column key: {figure: [value, where]}} by the short forms, in this process (the benches spread their
    decks over the cores; the Monte Carlo dies run in the one process pool)."""
    from ocfilter import parallel
    from ocfilter.benches import dac, noise
    from ocfilter.mc import block as mc_block
    from ocfilter.opt import area as area_model
    p = p or params.load()
    codes = short_codes(p, cond)
    out: dict = {}
    t0 = time.time()
    for col in columns(cond):
        vals: dict = {}
        if col.kind in ("nominal", "extreme"):
            r = corners.block_point(col.point, codes, p, cond, thd_amps=(1.0,))
            for k, v in corners.figures(r, p).items():
                vals[k] = [v, col.key]
            # fc at every short-form code, for the views' agreement (ocfilter.agreement); not a figure of the spec
            vals["fc_hz_by_code"] = [{x["code_f"]: x["fc_hz"] for x in r["fc"]}, col.key]
            lin = dac.linearity(col.point.corner, col.point.temp_c, col.point.vdd_v, p=p)
            for k, what in (("dac_dnl_lsb", "dnl"), ("dac_inl_lsb", "inl")):
                v, d, _ = lin.worst_of_dacs(what)
                vals[k] = [v, f"{col.key} {d} DAC"]
        if col.kind in ("nominal", "noise"):
            s = noise.summary(noise.at_point(col.point, p, snr_fracs=(1.0,)))
            vals["dr_idle_db"] = [s["dr_idle_db"], col.key]
            vals["snr_max_db"] = [s["snr_max_db"], col.key]
        if col.kind == "nominal":
            vals["area_mm2"] = area_model.line_value(p, REPO)
        if col.kind == "mc":
            _, figs = spec.load()
            dies = parallel.pmap(mc_block.run_seed, [(s, p, cond) for s in seeds], "judge mc")
            for k, e in mc_block.summary(dies, figs, p).items():
                vals[k] = [e["worst"], f"seed {e['seed']}"]
            lin = dac.linearity("mc", float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"]),
                                seeds=points.spec_seeds(cond), p=p)
            for k, what in (("dac_dnl_lsb", "dnl"), ("dac_inl_lsb", "inl")):
                v, d, seed = lin.worst_of_dacs(what)
                vals[k] = [v, f"seed {seed} {d} DAC"]
        out[col.key] = vals
        log(f"[judge] {col.key} measured ({time.time() - t0:.0f} s)")
    return out


# ---- the unmet list ---------------------------------------------------------------------------------------

def load_unmet(path: Path = UNMET, cond: dict | None = None, figs: dict | None = None) -> list[dict]:
    """Every row of the list (figure rows and requirement rows), each validated; figure rows must name a judge
    column."""
    cond, figs = (cond, figs) if cond and figs else spec.load()
    return unmet_list.load(path, figs, {c.key for c in columns(cond)})


# ---- verdict ------------------------------------------------------------------------------------------

not_measured = unmet_list.not_measured   # a bench's value for a figure it cannot measure yet (ocfilter/unmet.py)


def estimate_text(v: dict, unit: str) -> str:
    return corners.fmt_value(float(v["estimate"]), unit) + ("" if unit == "A" else f" {unit}")


def not_measured_text(v: dict, unit: str) -> str:
    """How a figure that is not measured is printed: why, then the estimate and what it assumes."""
    return f"not measured: {v['not_measured']}; estimate {estimate_text(v, unit)}, {v['assumes']}"


@dataclass
class Cell:
    figure: str
    column: str
    value: float              # nan when not measured
    where: str
    margin: float             # nan when not measured
    listed: bool
    missing: dict | None = None   # the bench's "not measured" value (not_measured), never judged a pass

    @property
    def measured(self) -> bool:
        return self.missing is None

    @property
    def status(self) -> str:
        if not self.measured:
            return "not measured (listed)" if self.listed else "NOT MEASURED, NOT LISTED"
        if self.margin >= 0:
            return "LISTED BUT PASSES" if self.listed else "pass"
        return "missed (listed)" if self.listed else "MISSED, NOT LISTED"


def judge(values: dict, cond: dict, figs: dict, unmet: list[dict]) -> tuple[list[Cell], list[str]]:
    """Every (figure, column) judged, and the problems that fail CI: a figure not measured where the spec
    holds it, a miss not on the list, a listed row that passes or that names nothing judged."""
    listed = {(r["figure"], r["point"]) for r in unmet_list.figure_rows(unmet)}
    cells, problems = [], []
    judged = set()
    for name, fig in figs.items():
        for col in columns(cond):
            if not applies(fig, col):
                continue
            got = values.get(col.key, {}).get(name)
            if got is None:
                problems.append(f"{name} was not measured at {col.key}")
                continue
            v, where = got
            if isinstance(v, dict):  # a bench that could not measure: a row of the list, never a pass
                if not_measured(v) is None:
                    problems.append(f"{name} at {col.key}: {v!r} is neither a number nor a bench's 'not measured' "
                                    f"value: not judged")
                    continue
                c = Cell(name, col.key, math.nan, where, math.nan, (name, col.key) in listed, v)
                cells.append(c)
                judged.add((name, col.key))
                if not c.listed:
                    problems.append(f"{name} at {col.key}: {not_measured_text(v, fig.unit)} -- and is not in "
                                    f"spec/unmet.yaml")
                continue
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                problems.append(f"{name} at {col.key}: {v!r} is not a finite number: not judged")
                continue
            c = Cell(name, col.key, float(v), where, fig.margin(float(v)), (name, col.key) in listed)
            cells.append(c)
            judged.add((name, col.key))
            if c.status == "MISSED, NOT LISTED":
                problems.append(f"{name} at {col.key}: {v:.5g} {fig.unit} misses {fig.limit_text()} and is not in "
                                f"spec/unmet.yaml")
            elif c.status == "LISTED BUT PASSES":
                problems.append(f"{name} at {col.key}: {v:.5g} {fig.unit} now passes {fig.limit_text()}: take its "
                                f"row out of spec/unmet.yaml")
    for f_, pt in sorted(listed - judged):
        problems.append(f"spec/unmet.yaml lists {f_} at {pt}, which the judge does not judge")
    problems += unmet_list.requirement_problems(unmet)
    return cells, problems


def table(cells: list[Cell], cond: dict, figs: dict) -> str:
    """ONE table: figure, the specification table's figure (or that the line is the project's), the limit, the
    value at each column, the worst, its margin and the verdict."""
    cols = columns(cond)
    by = {(c.figure, c.column): c for c in cells}
    head = ["figure", "specification table", "spec limit"] + [c.label for c in cols] + ["worst", "margin", "verdict"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    order = sorted(figs, key=lambda n: min((by[(n, c.key)].margin / figs[n].scale for c in cols
                                            if (n, c.key) in by and by[(n, c.key)].measured), default=0.0))
    for n in order:
        fig = figs[n]
        mine = [by[(n, c.key)] for c in cols if (n, c.key) in by]
        if not mine:
            continue
        measured = [c for c in mine if c.measured]
        lim = fig.limit_text()
        vals = []
        for c in cols:
            cell = by.get((n, c.key))
            vals.append("—" if cell is None else
                        f"not measured (estimate {estimate_text(cell.missing, fig.unit)})"
                        if not cell.measured else
                        corners.fmt_value(cell.value, fig.unit) + ("" if cell.margin >= 0 else " ✗"))
        statuses = {c.status for c in mine}
        verdict = next((s for s in ("MISSED, NOT LISTED", "NOT MEASURED, NOT LISTED", "LISTED BUT PASSES",
                                    "missed (listed)", "not measured (listed)") if s in statuses), "pass")
        if measured:
            worst = min(measured, key=lambda c: c.margin)
            wtxt = (f"{corners.fmt_value(worst.value, fig.unit)} ({worst.where}) | "
                    f"{corners.fmt_value(worst.margin, fig.unit)}{'' if fig.unit == 'A' else ' ' + fig.unit}")
        else:  # nothing measured: no worst and no margin (an estimate is neither)
            wtxt = "— | —"
        lines.append(f"| `{n}` | {fig.origin} | {lim} | " + " | ".join(vals) + f" | {wtxt} | {verdict} |")
    proj = [f"`{n}`: {figs[n].project}" for n in figs if figs[n].project]
    return "\n".join(lines + ([""] + ["Lines of the project (not of the specification table): " + "; ".join(proj)]
                               if proj else []))


def unmet_text(unmet: list[dict], cells: list[Cell], figs: dict) -> str:
    """The list with today's value beside each figure row (a figure not measured: why, its estimate and what the
    estimate assumes)."""
    return unmet_list.text(unmet, {(c.figure, c.column): c.value if c.measured else
                                   not_measured_text(c.missing, figs[c.figure].unit) for c in cells})


def write(values: dict, cond: dict, figs: dict, unmet: list[dict], folder: Path = OUT,
          command: str = "make check") -> tuple[str, list[str]]:
    cells, problems = judge(values, cond, figs, unmet)
    text = "\n".join(["# The judge: every spec figure at typical, the extreme points and Monte Carlo", "",
                      provenance.line(provenance.stamp(command)), "",
                      table(cells, cond, figs), "", unmet_text(unmet, cells, figs), "",
                      "Problems: " + ("none" if not problems else ""), *[f"- {x}" for x in problems], ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "judge.md").write_text(text)
    (folder / "judge.json").write_text(json.dumps({"values": values, "problems": problems}, indent=1))
    return text, problems


def main(argv=None) -> int:
    cond, figs = spec.load()
    unmet = load_unmet(UNMET, cond, figs)
    values = measure(cond)
    text, problems = write(values, cond, figs, unmet)
    print(text)
    return 1 if problems else 0

