"""The study's report (reports/opt.md, reports/opt.json, the area-margin plot datasheet/opt_tradeoff.png) and
adopting its best feasible design into the parameter file."""
from __future__ import annotations

import json
import math
from collections import Counter
from pathlib import Path

from ocfilter import params, spec
from ocfilter.opt import space, study as _study
from ocfilter.opt.area import SOURCE as AREA_SOURCE
from ocfilter.opt.evaluate import BUDGET_REASON, STAGES

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "opt.md"
SUMMARY = REPO / "reports" / "opt.json"
PLOT = REPO / "datasheet" / "opt_tradeoff.png"


def worst_margin(res: dict, figs: dict, but=("area_mm2",)) -> tuple[float, str]:
    """Smallest relative margin (margin / |limit|) over the figures the trial measured, and its figure."""
    rel = [(figs[k].margin(v["value"]) / figs[k].scale, k) for k, v in res["figures"].items() if k not in but]
    return min(rel)


def _stage_reached(res: dict) -> str:
    if res["reason"] == BUDGET_REASON:
        return "budget"
    return "feasible" if res["feasible"] else (res["stopped"] or "all stages run")


def _row(t, figs) -> dict:
    res = t.user_attrs["result"]
    m, k = worst_margin(res, figs)
    return {"trial": t.number, "area_mm2": res["area_mm2"], "passed": res["passed"], "stopped": res["stopped"],
            "reason": res["reason"], "error": _repo_relative(res["error"]), "feasible": res["feasible"],
            "worst_rel_margin": m, "worst_figure": k, "params": dict(t.params),
            "figures": res["figures"]}


def summarise(st, storage: Path = _study.STORAGE_FILE) -> dict:
    _, figs = spec.load()
    trials = _study.evaluated(st)
    if not trials:
        raise ValueError("the study has no evaluated trial yet")
    rows = [_row(t, figs) for t in trials]
    start = next((r for r in rows if r["trial"] == 0), None)
    best = _study.best_feasible(st)
    by_stage = {s: (_row(t, figs) if (t := _study.best_by_stage(st, s)) else None) for s in STAGES}
    reached = Counter(_stage_reached(r) for r in rows)
    first_miss = Counter(k for r in rows if not r["feasible"] and not r["error"]
                         for k in r["reason"].removeprefix("missed: ").split(", ") if r["reason"].startswith("missed"))
    times = [t.datetime_complete - t.datetime_start for t in trials if t.datetime_complete and t.datetime_start]
    return {"study": _study.STUDY_NAME, "storage": str(storage.relative_to(REPO) if storage.is_relative_to(REPO)
                                                       else storage),
            "n_trials": len(rows), "area_source": AREA_SOURCE,
            "trial_minutes_total": sum(x.total_seconds() for x in times) / 60,
            "span_minutes": (max(t.datetime_complete for t in trials) - min(t.datetime_start for t in trials))
            .total_seconds() / 60,
            "reached": dict(reached), "first_missed": dict(first_miss.most_common()),
            "errors": [(r["trial"], r["error"]) for r in rows if r["error"]],
            "start": start, "best_feasible": _row(best, figs) if best else None, "best_by_stage": by_stage,
            "rows": rows}


def _clip(pct: float) -> float:
    return max(-100.0, min(100.0, pct))


def plot(s: dict, path: Path = PLOT) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    _, figs = spec.load()
    area_max = figs["area_mm2"].maximum
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(11, 4.2))
    colours = {"nominal": "#bbbbbb", "extremes": "#e6a23c", "noise": "#409eff", "mc": "#9b59b6",
               "corners": "#2ecc71", "feasible": "#000000", "budget": "#dddddd"}
    names = {"feasible": "feasible", "budget": "cut short by the budget"}
    for stage, c in colours.items():
        rs = [r for r in s["rows"] if not r["error"] and _stage_reached(r) == stage]
        if rs:
            a1.scatter([r["area_mm2"] for r in rs], [_clip(100 * r["worst_rel_margin"]) for r in rs], s=14, c=c,
                       label=names.get(stage, f"stopped at {stage}"))
    errs = [r for r in s["rows"] if r["error"]]
    if errs:
        a1.scatter([r["area_mm2"] for r in errs], [_clip(100 * r["worst_rel_margin"]) for r in errs], marker="x",
                   s=30, c="#c0392b", label="simulation error (infeasible)")
    if s["start"]:
        a1.scatter([s["start"]["area_mm2"]], [_clip(100 * s["start"]["worst_rel_margin"])], marker="*", s=160,
                   c="red", label="hand-sized start (trial 0)")
    a1.axhline(0, color="k", lw=0.8)
    a1.axvline(area_max, color="r", ls="--", lw=0.8, label="area limit")
    a1.set_xlabel("block area (mm², ocfilter.opt.area)")
    a1.set_ylabel("worst margin of the measured figures (% of limit;\nbelow -100 % drawn at -100 %)")
    a1.set_ylim(-105, 100)
    a1.legend(fontsize=7)
    a1.set_title("every trial: area against its worst margin")
    noisy = [r for r in s["rows"] if "dr_idle_db" in r["figures"]]
    if noisy:
        a2.scatter([r["area_mm2"] for r in noisy], [r["figures"]["dr_idle_db"]["value"] for r in noisy], s=16,
                   c="#409eff", label="worst idle-noise DR (3 noise points)")
        snr = [r for r in noisy if "snr_max_db" in r["figures"]]
        if snr:
            a2.scatter([r["area_mm2"] for r in snr], [r["figures"]["snr_max_db"]["value"] for r in snr], s=16,
                       c="#e74c3c", marker="s", label="worst max SNR")
        a2.axhline(figs["dr_idle_db"].minimum, color="#409eff", ls="--", lw=0.8, label="DR limit")
        a2.axhline(figs["snr_max_db"].minimum, color="#e74c3c", ls="--", lw=0.8, label="SNR limit")
        a2.axvline(area_max, color="r", ls="--", lw=0.8)
        a2.legend(fontsize=7)
    a2.set_xlabel("block area (mm², ocfilter.opt.area)")
    a2.set_ylabel("dB")
    a2.set_title("designs that passed nominal and extremes: noise figures")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def _fmt(name: str, v: float, figs) -> str:
    if figs[name].unit == "A":
        return f"{v * 1e9:.1f} nA"
    return f"{v:.4g}"


def _design_text(r: dict) -> str:
    return ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in r["params"].items())


def _repo_relative(text):
    """A tool message with the repository's paths written relative to it (reports name no machine's paths)."""
    if not text:
        return text
    from ocfilter.spice import REPO
    return text.replace(str(REPO) + "/", "")


def write(st, report: Path = REPORT, summary: Path = SUMMARY, png: Path = PLOT,
          storage: Path = _study.STORAGE_FILE) -> dict:
    _, figs = spec.load()
    s = summarise(st, storage)
    png = plot(s, png)
    start, best = s["start"], s["best_feasible"]
    from ocfilter import provenance
    s["run"] = provenance.stamp("make opt")
    s["design_id"] = s["run"]["design_id"]
    L = ["# Area optimisation (Release 2c) — `make opt`", "", provenance.line(s["run"]), "",
         f"Generated by `python -m ocfilter.opt` from the optuna study `{s['study']}` "
         f"(SQLite storage `{s['storage']}`, resumable; `optuna trials --study-name {s['study']} --storage "
         f"sqlite:///{s['storage']}` lists it). {s['n_trials']} evaluated trials, {s['trial_minutes_total']:.0f} "
         f"trial-minutes over {s['span_minutes']:.0f} min of wall time. Objective: block area, "
         f"{'the hand estimate of the rendered netlist (ocfilter.opt.area: gate + 1.5 µm halo × 1.5 routing, MIM × 1.15)' if s['area_source'] == 'estimate' else s['area_source']}; "
         "constraints: every line of `spec/ocfilter.yaml` on the transistor benches, cheap stages first "
         "(`ocfilter/opt/evaluate.py`: nominal → extremes → noise → mc → corners; mc and corners only for "
         "designs within the area limit). A trial is feasible only if it passes all five.", "",
         "## Result", ""]
    if best:
        L += [f"**Best feasible design: trial {best['trial']}, {best['area_mm2']:.5f} mm²** "
              f"({'adopted into ocfilter/params.toml' if _is_adopted(best) else 'not yet adopted'})."]
    else:
        L += ["**No feasible design**: no trial passed every stage of the specification. The parameter file is "
              "left as it was (the hand-sized design, itself not feasible: see the datasheet)."]
    L += ["", "| stage reached | trials |", "|---|---|"]
    label = {"budget": "cut short by the budget (not taught to the sampler)"}
    for k in list(STAGES) + ["all stages run", "budget", "feasible"]:
        if k in s["reached"]:
            L.append(f"| {'stopped at ' + k if k in STAGES else label.get(k, k)} | {s['reached'][k]} |")
    L += ["", "Figures that stopped a trial (first failing stage; a trial can miss several):", "",
          "| figure | trials |", "|---|---|"]
    L += [f"| `{k}` | {n} |" for k, n in s["first_missed"].items()]
    if s["errors"]:
        L += ["", f"Simulation errors ({len(s['errors'])} trials, recorded as infeasible; decks kept under "
              "build/opt/trials/):", ""]
        L += [f"- trial {n}: {e}" for n, e in s["errors"][:20]]
    L += ["", "## Smallest design per stage passed, against the hand-sized start", "",
          "Each column is the smallest-area trial that passed every stage up to and including the named one "
          "(its later stages failed or did not run). Values are the worst over the conditions the trial's "
          "stages measured; '—' = not measured.", ""]
    cols = [("start (trial 0)", start)] + [(f"passed {k}", s["best_by_stage"][k]) for k in STAGES]
    cols = [(n, r) for n, r in cols if r is not None]
    L.append("| | " + " | ".join(f"{n}: trial {r['trial']}" for n, r in cols) + " |")
    L.append("|---|" + "---|" * len(cols))
    L.append("| area (mm²) | " + " | ".join(f"{r['area_mm2']:.5f}" for _, r in cols) + " |")
    if start:
        L.append("| area saved vs start | " + " | ".join(
            f"{100 * (1 - r['area_mm2'] / start['area_mm2']):+.1f} %" for _, r in cols) + " |")
    L.append("| stopped at | " + " | ".join((r["stopped"] or "—") + (f" ({r['reason']})" if r["stopped"] else "")
                                            for _, r in cols) + " |")
    for k, fig in figs.items():
        if k == "area_mm2":
            continue
        cells = []
        for _, r in cols:
            f = r["figures"].get(k)
            cells.append("—" if f is None else f"{_fmt(k, f['value'], figs)}" + ("" if fig.passes(f["value"]) else " ✗"))
        L.append(f"| `{k}` ({fig.limit_text()}) | " + " | ".join(cells) + " |")
    L.append("| design | " + " | ".join(_design_text(r) for _, r in cols) + " |")
    L += ["", "## Area–margin trade-off", "", f"![trade-off](../{png.relative_to(REPO)})" if png.is_relative_to(REPO)
          else f"![trade-off]({png})", "",
          "Left: every trial, area against the worst relative margin of the figures its stages measured (a trial "
          "stopped early measured fewer), coloured by the stage it stopped at. Right: the trials that reached the "
          "noise stage, their worst idle-noise DR (and max SNR where the DR passed) against area.", "",
          "## Search space (`ocfilter/opt/space.py`)", "", "| variable | range | start | why |", "|---|---|---|---|"]
    for v in space.VARS:
        sv = start["params"].get(v.name) if start else None
        L.append(f"| `{v.name}` | {v.low:g}–{v.high:g}{' (log)' if v.log else ''} | "
                 f"{'' if sv is None else f'{sv:.4g}'} | {v.why} |")
    L.append("")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(L))
    small = {k: v for k, v in s.items() if k != "rows"}
    summary.write_text(json.dumps(small, indent=1, default=str))
    print(f"[opt] report written to {report}", flush=True)
    return s


def _is_adopted(row: dict) -> bool:
    """Whether the parameter file is this design (its fitted device constants aside)."""
    cur = params.load()
    return space.design(row["params"], cur).replace(n_wi=cur.n_wi, i_spec_a=cur.i_spec_a,
                                                    noise_excess=cur.noise_excess) == cur


def refit_constants(p: params.Params) -> params.Params:
    """The loop device's fitted constants (EKV n and I_spec, noise excess) for p's loop geometry, from the
    same benches tests/test_benches.py holds the parameter file to."""
    from ocfilter.benches import nfet_wi
    n, i_spec = nfet_wi.fit_ekv(*nfet_wi.run(p=p))
    p = p.replace(n_wi=round(n, 4), i_spec_a=float(f"{i_spec:.3g}"))
    return p.replace(noise_excess=round(nfet_wi.noise_excess(p.i_z(), p=p), 3))


def adopt(st) -> params.Params | None:
    """Write the best feasible design into ocfilter/params.toml (with its loop device refitted), if there is
    one and it is smaller than the file's design. Returns what was written."""
    from ocfilter.opt.area import block_area_mm2
    t = _study.best_feasible(st)
    if t is None:
        print("[opt] no feasible design: ocfilter/params.toml left as it was", flush=True)
        return None
    cur = params.load()
    p = space.design(dict(t.params), cur)
    if block_area_mm2(p) >= block_area_mm2(cur):
        print(f"[opt] the best feasible design (trial {t.number}) is not smaller than the file's: left as it was")
        return None
    p = refit_constants(p)
    params.dump(p, params.PARAMS_FILE)
    print(f"[opt] trial {t.number} written to {params.PARAMS_FILE}: area {block_area_mm2(p):.5f} mm² "
          f"(was {block_area_mm2(cur):.5f}); it passed every stage (corners and 30 MC dies); "
          "run `make corners mc datasheet` to regenerate the full reports", flush=True)
    return p
