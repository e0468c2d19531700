"""Corner run of the transistor view: every process corner, supply and temperature the spec names, in
parallel, with a Markdown corner table (reports/corners.md) of each figure's worst case and margin."""
from __future__ import annotations

import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ocfilter import params, parallel, provenance, spec, spice
from ocfilter.benches import block
from ocfilter.benches.harness import Point

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "corners.md"
# the figures of every point of the last full run, with the design they belong to: committed, so the main job
# on a fresh clone carries them forward (only for the same design_id)
FIGURES = REPO / "reports" / "corners.json"
THD_AMPS = (1.0, 10.0, 100.0)  # x I_X: the spec point (1x) and the 10x, 100x of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 6-8


def nominal(cond: dict) -> Point:
    return Point("tt", float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"]))


def points(cond: dict, mim: bool = True) -> list[Point]:
    """tt at nominal, then every FET corner paired with every MIM corner of the spec (mim=False: the kit's
    own FET sections only, for a circuit without a MIM) at the supply extremes and the three spec
    temperatures."""
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    pts = [nominal(cond)]
    for fet in cond["corners"]:
        for cap in (cond["mim_corners"] if mim else ["nom"]):
            for v in (sup["minimum"], sup["maximum"]):
                for t in (tmp["minimum"], tmp["typical"], tmp["maximum"]):
                    pts.append(Point(spice.corner_name(fet, cap), float(t), float(v)))
    return pts


def _need(cond: dict) -> None:
    """The extreme and noise points are named in the spec's own corners: refuse a spec without them."""
    if not {"tt", "ss", "ff"} <= set(cond["corners"]) or not {"nom", "low", "high"} <= set(cond["mim_corners"]):
        from ocfilter.spec import SpecError
        raise SpecError(f"the extreme points need tt, ss and ff among the spec's corners and nom, low, high among "
                        f"its MIM corners; it has {cond['corners']} and {cond['mim_corners']}")


def extremes(cond: dict, mim: bool = True) -> list[Point]:
    """The two points that bound fc, fc_step, DC gain, THD and the supply current in every corner run so far
    (reports/corners.md): slow FETs with the largest MIM, cold, at the low supply (fc lowest, least
    headroom); fast FETs with the smallest MIM, hot, at the high supply (fc highest, most leakage).
    mim=False: the same FET corners with the nominal MIM (a circuit without one, or a view that holds the
    nominal C)."""
    _need(cond)
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    return [Point(spice.corner_name("ss", "high" if mim else "nom"), float(tmp["minimum"]), float(sup["minimum"])),
            Point(spice.corner_name("ff", "low" if mim else "nom"), float(tmp["maximum"]), float(sup["maximum"]))]


def noise_worst(cond: dict) -> list[Point]:
    """Where the idle-noise DR and the max SNR are worst in the corner run (reports/corners.md, 55 points with
    the MIM corners): both on ss with the large MIM, cold, at the high supply (58.36 / 52.73 dB with issue 14's
    quiet bias); and tt with the large MIM, cold, at the low supply (58.67 / 52.84 dB; the SNR's worst point
    before issue 14). The large MIM lowers fc by 11 %, and the THD-limited input with it (the small MIM's
    points are 0.5-1 dB better); every cold point is 2-3 dB under the 27 C ones."""
    _need(cond)
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    return [Point(spice.corner_name("ss", "high"), float(tmp["minimum"]), float(sup["maximum"])),
            Point(spice.corner_name("tt", "high"), float(tmp["minimum"]), float(sup["minimum"]))]


def block_point(point: Point, codes, p: params.Params, cond: dict, thd_amps=THD_AMPS) -> dict:
    """fc and DC gain at the codes, THD at thd_amps x I_X and supply current at one point: the input of
    figures() (the corner run and the optimiser's stages share it)."""
    code_f, code_z = spec.setting(cond, p)
    fc = block.fc_dc(point, codes, code_z, p)
    thd = block.thd(point, thd_amps, float(cond["test_tone_hz"]), code_f, code_z, p)
    i_sup, _table = block.op_report(point, code_f, code_z, p)
    return {"point": asdict(point), "fc": [asdict(r) for r in fc], "thd_pct": dict(zip(map(str, thd_amps), thd)),
            "i_supply_a": i_sup}


def run_point(args):
    """All benches at one point; returns a plain dict (picklable, JSON-able)."""
    point, codes, p, cond = args
    from ocfilter.benches import noise
    out = block_point(point, codes, p, cond)
    out["noise"] = noise.summary(noise.at_point(point, p, snr_fracs=(1.0,)))  # max SNR at the THD-limited input
    return out


def figures(res: dict, p: params.Params) -> dict:
    """Spec figures from one point's results (those this bench measures)."""
    fc = {r["code_f"]: r for r in res["fc"]}
    out = {}
    if 0 in fc:
        out["fc_code0_hz"] = fc[0]["fc_hz"]
    top = 2 ** p.i_f_bits - 1
    if top in fc:
        out["fc_code31_hz"] = fc[top]["fc_hz"]
    steps = [(r["fc_hz"] / p.fc_law_hz(c) - 1) * 100 for c, r in fc.items()]
    out["fc_step"] = max(steps, key=abs)
    out["dc_gain_db"] = max((r["dc_gain_db"] for r in fc.values()), key=abs)
    out["thd_pct"] = res["thd_pct"]["1.0"]
    out["i_supply_a"] = res["i_supply_a"]
    if "noise" in res:  # noise benches (benches.noise.at_point)
        out["dr_idle_db"] = res["noise"]["dr_idle_db"]
        out["snr_max_db"] = res["noise"]["snr_max_db"]
    return out


def run(codes=None, pts: list[Point] | None = None, report: Path | None = REPORT):
    p = params.load()
    cond, figs = spec.load()
    codes = list(p.i_f_codes) if codes is None else list(codes)
    pts = pts or points(cond)
    t0 = time.time()
    st = provenance.stamp("make corners" + ("" if codes == list(p.i_f_codes) else f" (codes {codes})"), p)
    results = parallel.pmap(run_point, [(pt, codes, p, cond) for pt in pts], "corners")
    wall = time.time() - t0
    out_dir = spice.BUILD / "corners"
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "corners.json").write_text(json.dumps({"run": st, "points": results}, indent=1))
    if report:
        write_table(results, p, figs, wall, report, codes, st)
        write_figures(FIGURES, results, p, codes, st)
    return results


def write_figures(path: Path, results: list[dict], p: params.Params, codes, st: dict) -> None:
    data = {"design_id": st["design_id"], "run": st, "codes": list(codes),
            "points": [{"point": r["point"], "figures": figures(r, p)} for r in results]}
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)


def _codes_text(codes):
    if codes == list(range(codes[0], codes[-1] + 1)):
        return f"{codes[0]}..{codes[-1]} (all {len(codes)})"
    return ", ".join(map(str, codes)) + " (fc_step over these codes only)"


def fmt_value(v, unit):
    """A figure's value as the corner table and the judge print it."""
    if unit == "A":
        return f"{v * 1e9:.1f} nA"
    if unit == "mm^2":
        return f"{v:.5f}"
    return f"{v:.4g}"


def write_table(results, p, figs, wall, path: Path, codes, st: dict):
    rows = [(r, figures(r, p)) for r in results]
    names = [k for k in figs if k in rows[0][1]]
    lines = ["# Corner run — transistor view", "", provenance.line(st), "",
             f"Generated by `make corners` (`python -m ocfilter.corners`): {len(results)} points "
             f"(FET corner tt/ss/ff × MIM corner nom/low/high × supply × temperature of `spec/ocfilter.yaml`, plus tt nominal), I_F codes "
             f"{_codes_text(codes)}, THD at {', '.join(f'{a:g}' for a in THD_AMPS)} × I_X. "
             f"Wall time {wall / 60:.1f} min on {parallel.cores()} cores. I_REF is PTAT at its pin.", "",
             "## Worst case per figure (worst margin first)", "",
             "| Figure | Limit | Worst value | At | Margin | Status |", "|---|---|---|---|---|---|"]
    worst = []
    for n in names:
        fig = figs[n]
        cand = [(fig.margin(f[n]), f[n], r["point"]) for r, f in rows]
        m, v, pt = min(cand, key=lambda x: x[0])
        worst.append((m / fig.scale, n, fig, m, v, pt))
    for _, n, fig, m, v, pt in sorted(worst, key=lambda x: x[0]):
        at = f"{pt['corner']} {pt['temp_c']:g} °C {pt['vdd_v']:g} V"
        lines.append(f"| `{n}` | {fig.limit_text()} | {fmt_value(v, fig.unit)} {fig.unit if fig.unit != 'A' else ''} | {at} "
                     f"| {fmt_value(m, fig.unit)} | {'pass' if m >= 0 else '**MISSED**'} |")
    lines += ["", "## Every point", "",
              "| corner | T (°C) | VDD (V) | " + " | ".join(f"`{n}`" for n in names) + " | THD 10× (%) | THD 100× (%) |",
              "|---|---|---|" + "---|" * (len(names) + 2)]
    for r, f in rows:
        pt = r["point"]
        lines.append(f"| {pt['corner']} | {pt['temp_c']:g} | {pt['vdd_v']:g} | " +
                     " | ".join(fmt_value(f[n], figs[n].unit) for n in names) +
                     f" | {r['thd_pct']['10.0']:.3g} | {r['thd_pct']['100.0']:.3g} |")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="Corner run of the transistor view.")
    ap.add_argument("--codes", default="all", help="'all' or comma-separated I_F codes")
    args = ap.parse_args(argv)
    p = params.load()
    codes = None if args.codes == "all" else [int(c) for c in args.codes.split(",")]
    if codes is not None:
        for c in codes:
            p.i_f(c)
    run(codes)
    print(f"corner table written to {REPORT}", file=sys.stderr)


if __name__ == "__main__":
    main()
