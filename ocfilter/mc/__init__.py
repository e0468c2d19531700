"""DAC Monte Carlo and corner run (spec figures dac_dnl_lsb, dac_inl_lsb): the spec's seeds in section mc
with mismatch on at tt conditions (27 C, 1.2 V), and every corner point of ocfilter.points.corner_points, all
decks run at once across the cores. Writes reports/mc.md, build/mc/dac.json and PNG plots in build/mc/."""
from __future__ import annotations

import json
import statistics
import sys
from pathlib import Path

from ocfilter import parallel, params, provenance, spec, spice
from ocfilter.benches import dac
from ocfilter import points

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "mc.md"
FIGURES = REPO / "reports" / "mc_dac.json"  # the DAC's worst DNL/INL over seeds and corners, with its design
OUT = spice.BUILD / "mc"
# line-drop sensitivity at tt nominal: the real line sits 0.31-0.51 V below VDD at tt (0.11-0.70 V over
# the corners), so the fixed-node bench is also run at both ends of that range (tt nominal only) and reported
DROPS = (0.30, 0.60)


def spec_seeds(cond: dict) -> list[int]:
    """The spec's seeds (ocfilter.points.spec_seeds), checked as the DAC bench takes them."""
    return dac.check_seeds(points.spec_seeds(cond))


def run(seeds: list[int] | None = None, report: Path | None = REPORT) -> dict:
    p = params.load()
    cond, figs = spec.load()
    seeds = spec_seeds(cond) if seeds is None else dac.check_seeds(seeds)
    t_nom, v_nom = float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"])
    folder = OUT / "decks"
    st = provenance.stamp("make mc" + ("" if seeds == spec_seeds(cond) else f" (seeds {seeds})"), p)
    mc_job = dac.prepare("mc", t_nom, v_nom, seeds, n_decks=parallel.cores(), folder=folder, p=p)
    pts = points.corner_points(cond, mim=False)  # the DAC has no MIM: its corners are the kit's FET sections
    corner_jobs = [dac.prepare(pt.corner, pt.temp_c, pt.vdd_v, folder=folder, p=p) for pt in pts]
    drop_jobs = [dac.prepare("tt", t_nom, v_nom, v_drop=d, folder=folder, p=p) for d in DROPS]
    jobs = [mc_job] + corner_jobs + drop_jobs
    # one spice.run over every deck (same folder): they share the cores, longest (MC) first
    spice.run([d for j in jobs for d in j.decks], want_raw=False, progress="mc")
    mc_res, *rest = [dac.collect(j, p) for j in jobs]
    corner_res, drop_res = rest[:len(corner_jobs)], rest[len(corner_jobs):]
    # post-layout: the same bench on the R+C extraction of the drawn ocf_dac (ocfilter.signoff)
    from ocfilter import signoff
    ext = signoff.run_pex(signoff.layout(p=p))
    post = signoff.post_layout_dnl(ext["rc"].netlist, seeds, p=p)
    st = provenance.done(st)  # the run line records the wall time of every deck and the post-layout run
    OUT.mkdir(parents=True, exist_ok=True)
    data = {"run": st, "design_id": st["design_id"], "seeds": seeds, "mc": mc_res.to_dict(),
            "corners": [r.to_dict() for r in corner_res], "drops": [r.to_dict() for r in drop_res],
            "post_layout": {"points": [r.to_dict() for r in post["points"]], "mc": post["mc"].to_dict()}}
    (OUT / "dac.json").write_text(json.dumps(data, indent=1))
    plots = plot(mc_res, OUT)
    summary = summarise(mc_res, corner_res, drop_res)
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1))  # read by the datasheet
    if report:
        write_report(report, summary, mc_res, corner_res, drop_res, figs, plots, p, post, st)
        FIGURES.write_text(json.dumps({"design_id": st["design_id"], "run": st, "seeds": seeds,
                                       "corners": [r.corner for r in corner_res],
                                       "summary": summary}, indent=1))
    return summary


def _stats(xs: list[float]) -> tuple[float, float]:
    return statistics.fmean(xs), (statistics.stdev(xs) if len(xs) > 1 else 0.0)


def summarise(mc_res: dac.Result, corner_res: list[dac.Result], drop_res: list[dac.Result]) -> dict:
    """Per DAC and figure: MC worst, mean and sigma of the per-seed worst |value|, and the worst corner."""
    out = {}
    for d in dac.DACS:
        for what in ("dnl", "inl"):
            per_seed = [abs(getattr(getattr(r, d), f"{what}_worst")) for r in mc_res.runs]
            mean, sd = _stats(per_seed)
            worst_c = max(corner_res, key=lambda r: abs(r.worst(d, what)))
            out[f"{d}_{what}"] = {
                "mc_worst": mc_res.worst(d, what), "mc_mean_abs": mean, "mc_sigma_abs": sd,
                "nominal": corner_res[0].worst(d, what),
                "corner_worst": worst_c.worst(d, what),
                "corner_at": f"{worst_c.corner} {worst_c.temp_c:g} °C {worst_c.vdd_v:g} V",
                "drops": {f"{r.v_drop:g}": r.worst(d, what) for r in drop_res},
                "monotonic_all": all(getattr(r, d).monotonic for res in [mc_res, *corner_res] for r in res.runs),
            }
    return out


def plot(mc_res: dac.Result, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axs = plt.subplots(2, 2, figsize=(11, 7), sharex="col")
    for col, d in enumerate(dac.DACS):
        for r in mc_res.runs:
            lin = getattr(r, d)
            axs[0, col].plot(range(1, len(lin.dnl) + 1), lin.dnl, lw=0.7, alpha=0.6)
            axs[1, col].plot(range(len(lin.inl)), lin.inl, lw=0.7, alpha=0.6)
        axs[0, col].set_title(f"{d.upper()} DAC, {len(mc_res.runs)} seeds (mc, MC_MM_SWITCH=1)")
        axs[0, col].set_ylabel("DNL (LSB)")
        axs[1, col].set_ylabel("INL (LSB, end-point)")
        axs[1, col].set_xlabel("code")
        for row, lim in ((0, 0.5), (1, 1.0)):
            for s in (-1, 1):
                axs[row, col].axhline(s * lim, color="r", ls="--", lw=0.8)
            axs[row, col].grid(alpha=0.3)
    fig.tight_layout()
    lin_png = folder / "dac_dnl_inl.png"
    fig.savefig(lin_png, dpi=110)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 4))
    for d in dac.DACS:
        ax.hist([abs(getattr(r, d).dnl_worst) for r in mc_res.runs], bins=12, alpha=0.6, label=d.upper())
    ax.axvline(0.5, color="r", ls="--", lw=0.8, label="spec 0.5 LSB")
    ax.set_xlabel("worst |DNL| per seed (LSB)")
    ax.set_ylabel("seeds")
    ax.legend()
    fig.tight_layout()
    hist_png = folder / "dac_dnl_hist.png"
    fig.savefig(hist_png, dpi=110)
    plt.close(fig)
    return [lin_png, hist_png]


def _rel(path: Path) -> str:
    try:
        return str(path.relative_to(REPO))
    except ValueError:
        return str(path)


def post_layout_lines(post: dict, mc_res: dac.Result, figs) -> list[str]:
    """The post-layout run beside the schematic's: per point, and the Monte Carlo distribution."""
    lim = {"dnl": figs["dac_dnl_lsb"], "inl": figs["dac_inl_lsb"]}
    lines = ["## Post-layout (R+C extraction of the drawn `ocf_dac`)", "",
             "The same bench with the layout's R+C netlist (`make pex`: Magic `extresist` on the flattened layout, "
             "`build/layout/ocf_dac_pex_rc.spice`) included in place of the rendered one. In the layout every unit "
             "cell is its own instance and draws its own mismatch (the schematic draws one per binary group, "
             "scaled by 1/√m): the seeds do not pair die for die, the distributions compare.", "",
             "| point | I_F DNL | I_F INL | I_Z DNL | I_Z INL | Status |", "|---|---|---|---|---|---|"]
    for r in post["points"]:
        vals = [r.worst(d, w) for d in dac.DACS for w in ("dnl", "inl")]
        ok = all(lim[w].passes(r.worst(d, w)) for d in dac.DACS for w in ("dnl", "inl"))
        lines.append(f"| {r.corner} {r.temp_c:g} °C {r.vdd_v:g} V | " + " | ".join(f"{v:+.3f}" for v in vals) +
                     f" | {'pass' if ok else '**MISSED**'} |")
    for name, res in (("post-layout", post["mc"]), ("schematic", mc_res)):
        ok = all(lim[w].passes(res.worst(d, w)) for d in dac.DACS for w in ("dnl", "inl"))
        lines.append(f"| MC worst of {len(res.runs)} seeds, {name} | " +
                     " | ".join(f"{res.worst(d, w):+.3f}" for d in dac.DACS for w in ("dnl", "inl")) +
                     f" | {'pass' if ok else '**MISSED**'} |")
    for name, res in (("post-layout", post["mc"]), ("schematic", mc_res)):
        cells = []
        for d in dac.DACS:
            for w in ("dnl", "inl"):
                m, sd = _stats([abs(getattr(getattr(r, d), f"{w}_worst")) for r in res.runs])
                cells.append(f"{m:.3f} ± {3 * sd:.3f}")
        lines.append(f"| MC mean ± 3σ of per-seed worst abs, {name} | " + " | ".join(cells) + " | |")
    return lines + [""]


def write_report(path: Path, s: dict, mc_res, corner_res, drop_res, figs, plots, p, post=None,
                 st: dict | None = None) -> None:
    lim = {"dnl": figs["dac_dnl_lsb"], "inl": figs["dac_inl_lsb"]}
    seeds = mc_res.seeds
    lines = ["# DAC linearity — Monte Carlo and corners", "", provenance.line(st or provenance.stamp("make mc", p)), "",
             "Generated by `python -m ocfilter.mc` (bench `ocfilter/benches/dac.py`). I_F (5-bit) and I_Z (4-bit) "
             "DACs of `ocf_dac`, every code; each line held at VDD − "
             f"{mc_res.v_drop:g} V (the pfet mirror diode's level at tt: 0.31–0.51 V below VDD), I_REF PTAT at "
             "its pin. DNL and INL in LSB against the end-point line (LSB = (I_top − I_0)/(2^bits − 1)).", "",
             f"Monte Carlo: section `mc`, `MC_MM_SWITCH=1`, {mc_res.temp_c:g} °C, {mc_res.vdd_v:g} V, "
             f"{len(seeds)} seeds ({_seed_text(seeds)}), `setseed` + `mc_source` per seed. "
             f"Corners: {len(corner_res)} points (tt nominal, tt/ss/ff × 1.1/1.3 V × −40/27/85 °C).", "",
             "| Figure | Limit | Nominal (tt 27 °C 1.2 V) | Worst corner | At | MC worst of "
             f"{len(seeds)} | MC mean ± 3σ of per-seed worst abs | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for d in dac.DACS:
        for what in ("dnl", "inl"):
            r, fig = s[f"{d}_{what}"], lim[what]
            m3 = r["mc_mean_abs"] + 3 * r["mc_sigma_abs"]
            ok = all(fig.passes(v) for v in (r["corner_worst"], r["mc_worst"])) and fig.passes(m3) \
                and r["monotonic_all"]
            lines.append(f"| {d.upper()} {what.upper()} | {fig.limit_text()} | {r['nominal']:+.3f} | "
                         f"{r['corner_worst']:+.3f} | {r['corner_at']} | {r['mc_worst']:+.3f} | "
                         f"{r['mc_mean_abs']:.3f} ± {3 * r['mc_sigma_abs']:.3f} (→ {m3:.3f}) | "
                         f"{'pass' if ok else '**MISSED**'} |")
    mono = all(s[k]["monotonic_all"] for k in s)
    lines += ["", f"Monotonic at every corner and seed: {'yes' if mono else '**no**'}. "
              f"Line-drop sensitivity at tt nominal (worst DNL / INL, I_F): " +
              ", ".join(f"{k} V: {s['i_f_dnl']['drops'][k]:+.3f} / {s['i_f_inl']['drops'][k]:+.3f}"
                        for k in s["i_f_dnl"]["drops"]) + ".", "",
              "## Every corner point (worst DNL / INL, LSB)", "",
              "| corner | T (°C) | VDD (V) | I_F LSB (nA) | I_F DNL | I_F INL | I_Z DNL | I_Z INL |",
              "|---|---|---|---|---|---|---|---|"]
    for r in corner_res:
        lines.append(f"| {r.corner} | {r.temp_c:g} | {r.vdd_v:g} | {r.runs[0].i_f.lsb_a * 1e9:.4f} | "
                     f"{r.worst('i_f', 'dnl'):+.3f} | {r.worst('i_f', 'inl'):+.3f} | "
                     f"{r.worst('i_z', 'dnl'):+.3f} | {r.worst('i_z', 'inl'):+.3f} |")
    if post:
        lines += [""] + post_layout_lines(post, mc_res, figs)
    lines += ["", "## Every seed (worst DNL / INL, LSB)", "",
              "| seed | I_F DNL | I_F INL | I_Z DNL | I_Z INL |", "|---|---|---|---|---|"]
    for r in mc_res.runs:
        lines.append(f"| {r.seed} | {r.i_f.dnl_worst:+.3f} | {r.i_f.inl_worst:+.3f} | "
                     f"{r.i_z.dnl_worst:+.3f} | {r.i_z.inl_worst:+.3f} |")
    lines += ["", "Plots (not committed): " + ", ".join(f"`{_rel(x)}`" for x in plots) +
              f"; results `{_rel(OUT / 'dac.json')}`.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _seed_text(seeds: list[int]) -> str:
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]}..{seeds[-1]}: " + ", ".join(map(str, seeds))
    return ", ".join(map(str, seeds))


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="DAC Monte Carlo + corner linearity run.")
    ap.add_argument("--runs", type=int, default=None,
                    help="use seeds 1..RUNS instead of the spec's list (quick checks; report not written)")
    args = ap.parse_args(argv)
    try:
        seeds = None if args.runs is None else dac.check_seeds(range(1, args.runs + 1))
    except ValueError as exc:
        ap.error(str(exc))
    s = run(seeds, report=REPORT if seeds is None else None)
    for k, v in s.items():
        print(f"{k}: nominal {v['nominal']:+.3f}, corner worst {v['corner_worst']:+.3f} ({v['corner_at']}), "
              f"MC worst {v['mc_worst']:+.3f}, mean|.| {v['mc_mean_abs']:.3f} ± 3σ {3 * v['mc_sigma_abs']:.3f}")
    if seeds is None:
        print(f"report written to {REPORT}", file=sys.stderr)


if __name__ == "__main__":
    main()
