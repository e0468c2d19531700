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

Second measurement (SECOND): at every column where it judges the idle-noise DR and the max SNR, the judge measures
both again with decks and analyses of their own (ocfilter.benches.noise_second: its own THD search with ngspice's
fourier, the input's rms from the simulator, its own .noise, its own device-noise transient and SNR estimator) and
holds its figures, and the THD-limited input and idle noise they are built from, to that within
noise_second.TERMS' tolerances; a term that disagrees, or that cannot be compared, is a problem like a missed limit.
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import asdict, dataclass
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


# the figures the second measurement holds (benches.noise_second), and the terms of the noise bench's run they are
# built from that it holds too: the THD-limited input, the idle noise (.noise) and the idle transient's noise
SECOND = ("dr_idle_db", "snr_max_db")
DR_TERMS = ("a_max_rel", "idle_noise_a", "idle_tran_a")


def short_codes(p: params.Params, cond: dict) -> list[int]:
    return sorted({0, spec.setting(cond, p)[0], 2 ** p.i_f_bits - 1})


def measure(cond: dict, p: params.Params | None = None, seeds=MC_SEEDS, log=print) -> dict:
    """{column key: {figure: [value, where]}} by the short forms, in this process (the benches spread their
    decks over the cores; the Monte Carlo dies run in the one process pool)."""
    from ocfilter import parallel
    from ocfilter.benches import dac, noise, noise_second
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
            # what the two are built from, and the second measurement they are held to (second_opinion)
            vals["dr_terms"] = [{k: s[k] for k in DR_TERMS}, col.key]
            vals["second"] = [asdict(noise_second.measure(col.point, p)), col.key]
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


def second_opinion(values: dict, cond: dict, figs: dict):
    """(rows, problems): at every column where the judge judges a figure of SECOND, each term of its run against
    the second measurement there (noise_second.compare); a term apart by more than its tolerance, or one that
    cannot be compared (no second measurement, a missing or garbled value), is a problem."""
    from ocfilter.benches import noise_second
    rows, problems = [], []
    for col in columns(cond):
        if not any(applies(figs[n], col) for n in SECOND if n in figs):
            continue
        vals = values.get(col.key, {})
        judged = {n: vals[n][0] for n in SECOND if isinstance(vals.get(n), list) and vals[n]}
        terms = vals.get("dr_terms")
        judged.update(terms[0] if isinstance(terms, list) and terms and isinstance(terms[0], dict) else {})
        second = vals.get("second")
        second = second[0] if isinstance(second, list) and second and isinstance(second[0], dict) else None
        for r in noise_second.compare(col.key, judged, second):
            rows.append(r)
            if r.why:
                problems.append(f"{r.term} at {col.key}: not compared with the second measurement: {r.why}")
            elif not r.ok:
                problems.append(f"{r.term} at {col.key}: {_term_value(r.term, r.judged)} against the second "
                                f"measurement's {_term_value(r.term, r.second)}: {r.diff_db:+.2f} dB apart, more "
                                f"than the {r.tol_db:.2f} dB allowed")
    return rows, problems


TERM_LABELS = {"dr_idle_db": "idle-noise DR", "snr_max_db": "max SNR", "a_max_rel": "THD-limited input",
               "idle_noise_a": "idle noise (.noise)",
               "idle_tran_a": "idle noise, device-noise transient (second: .noise)"}


def _term_value(term: str, v: float) -> str:
    if term.endswith("_db"):
        return f"{v:.2f} dB"
    return f"{v:.4g} x I_X" if term == "a_max_rel" else f"{v * 1e12:.2f} pA rms"


def second_table(rows) -> str:
    """The second measurement beside the judge's run, one row per term and column."""
    lines = ["Second measurement of the idle-noise DR and the max SNR (`ocfilter.benches.noise_second`: own decks "
             "and analyses), against the judge's run:", "",
             "| column | term | judged | second | apart (dB) | allowed (dB) | verdict |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.why:
            lines.append(f"| {r.point} | {TERM_LABELS[r.term]} | — | — | — | {r.tol_db:.2f} | NOT COMPARED: {r.why} |")
        else:
            lines.append(f"| {r.point} | {TERM_LABELS[r.term]} | {_term_value(r.term, r.judged)} | "
                         f"{_term_value(r.term, r.second)} | {r.diff_db:+.2f} | {r.tol_db:.2f} | "
                         f"{'agree' if r.ok else 'DISAGREE'} |")
    return "\n".join(lines)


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
    rows, disagree = second_opinion(values, cond, figs)
    problems = problems + disagree
    text = "\n".join(["# The judge: every spec figure at typical, the extreme points and Monte Carlo", "",
                      provenance.line(provenance.stamp(command)), "",
                      table(cells, cond, figs), "", second_table(rows), "", unmet_text(unmet, cells, figs), "",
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

