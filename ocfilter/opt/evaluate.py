"""One design point against the whole fixed specification, on the transistor benches, cheap stages first.

  nominal   tt 27 C 1.2 V: fc at I_F codes 0 / 5 / 31 (fc_step over them), DC gain, THD at 1 x I_X,
            supply current; both DACs' DNL/INL at tt and over the spec's 30 Monte Carlo seeds
  extremes  the two corners that bound every one of those figures in the corner runs so far (ss -40 C 1.1 V:
            lowest fc, worst DC gain and THD; ff 85 C 1.3 V: highest fc, largest supply current)
  noise     idle-noise DR at tt and the worst noise corners of the last corner run (ss -40 C 1.3 V,
            tt -40 C 1.1 V); only if every DR passes, the max SNR with the signal present at the same points
  mc        the whole block over the spec's 30 Monte Carlo dies (fc, DC gain, THD, supply), in batches of
            `jobs` dies, stopping at the first batch with a failing die
  corners   every corner point of the spec (19) with all 32 I_F codes, THD at 1 x I_X, supply current,
            and the DACs at every corner point

A stage runs only if every earlier one passed (the expensive stages mc and corners, moreover, only if the
area is within its limit: a larger block cannot be feasible). A design is feasible when all five pass.
Run as a subprocess per trial (`python -m ocfilter.opt.evaluate PARAMS_TOML OUT_JSON`) with its own
OCFILTER_BUILD, so parallel trials never share a deck folder or an in-process cache. A failed or
non-converging simulation is recorded as the trial's error (with the deck's path), never as a number.
"""
from __future__ import annotations

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from ocfilter import parallel, params, points, spec, spice
from ocfilter.benches import block, dac
from ocfilter.points import Point
from ocfilter.layout.dac import PlanError
from ocfilter.opt.area import block_area_mm2, hand_estimate_mm2

STAGES = ("nominal", "extremes", "noise", "mc", "corners")
EXPENSIVE = ("mc", "corners")
# THD search for the DR: the optimiser's designs reach 1 % THD anywhere from ~3 to ~40 x I_X, wider than
# the 1..16 grid of benches.noise for the committed design; 10 geometric points (ratio 1.6)
THD_GRID = tuple(float(x) for x in np.round(np.geomspace(1.0, 64.0, 10), 3))
# trials of studies run before the budget became a trial count carry this reason (kept, not taught to TPE)
BUDGET_REASON = "budget: the study's time ran out before this stage"


def _nominal(cond) -> Point:
    return points.nominal(cond)


def extreme_points(cond) -> list[Point]:
    return points.extremes(cond)


def noise_points(cond) -> list[Point]:
    return [points.nominal(cond)] + points.noise_worst(cond)


def _where(pt: Point) -> str:
    return pt.name if pt.seed is None else f"MC seed {pt.seed}"


class Figures:
    """The worst value of every spec figure seen so far, with where it was measured."""

    def __init__(self, figs: dict):
        self.figs = figs
        self.worst: dict[str, tuple[float, str]] = {}

    def add(self, name: str, value: float, where: str) -> None:
        if value is None or not math.isfinite(value):
            raise spice.SimulationError(f"{name} at {where} is {value!r}: not a measured number")
        old = self.worst.get(name)
        if old is None or self.figs[name].margin(value) < self.figs[name].margin(old[0]):
            self.worst[name] = (float(value), where)

    def add_point(self, res: dict, p: params.Params, where: str) -> None:
        from ocfilter.corners import figures
        for k, v in figures(res, p).items():
            self.add(k, v, where)

    def failing(self, but=("area_mm2",)) -> list[str]:
        """Figures measured outside their limits (area aside: it gates only the expensive stages)."""
        return [k for k, (v, _) in self.worst.items() if k not in but and not self.figs[k].passes(v)]


def _block_point(args) -> dict:
    """corners.block_point at THD 1 x I_X only (the spec's point), for a process pool."""
    pt, codes, p, cond = args
    from ocfilter.corners import block_point
    return block_point(pt, codes, p, cond, thd_amps=(1.0,))


def _dac(figs: Figures, pt_args: list[tuple], p: params.Params) -> None:
    """DNL/INL of both DACs at each (corner, temp, vdd, seeds) in one parallel ngspice run."""
    folder = spice.BUILD / "opt_dac"
    jobs = [dac.prepare(c, t, v, seeds, n_decks=parallel.cores() if seeds else 1, folder=folder, p=p)
            for c, t, v, seeds in pt_args]
    spice.run([d for j in jobs for d in j.decks], want_raw=False)
    for (c, t, v, seeds), j in zip(pt_args, jobs):
        r = dac.collect(j, p)
        where = f"{c}_{t:g}C_{v:g}V" + (f" ({len(seeds)} MC seeds)" if seeds else "")
        for d in dac.DACS:
            figs.add("dac_dnl_lsb", r.worst(d, "dnl"), f"{d} DAC, {where}")
            figs.add("dac_inl_lsb", r.worst(d, "inl"), f"{d} DAC, {where}")


def stage_nominal(figs: Figures, p, cond) -> None:
    from ocfilter.points import spec_seeds
    pt = _nominal(cond)
    top = 2 ** p.i_f_bits - 1
    figs.add_point(_block_point((pt, [0, spec.setting(cond, p)[0], top], p, cond)), p, pt.name)
    _dac(figs, [(pt.corner, pt.temp_c, pt.vdd_v, None), ("mc", pt.temp_c, pt.vdd_v, spec_seeds(cond))], p)


def stage_extremes(figs: Figures, p, cond) -> None:
    top = 2 ** p.i_f_bits - 1
    pts = extreme_points(cond)
    res = parallel.pmap(_block_point, [(pt, [0, spec.setting(cond, p)[0], top], p, cond) for pt in pts],
                        "extremes")
    for pt, r in zip(pts, res):
        figs.add_point(r, p, pt.name)


def _dr(args):
    from ocfilter.benches import noise
    pt, p = args
    r = noise.dr_at(pt, p, THD_GRID)
    return r["dr_db"], r["a_max"] / r["i_x"]


def _snr(args):
    from ocfilter.benches import noise
    pt, p = args
    return noise.at_point(pt, p, snr_fracs=(1.0,), grid=THD_GRID)["snr_max_db"]


def stage_noise(figs: Figures, p, cond) -> None:
    pts = noise_points(cond)
    for pt, (dr, _a) in zip(pts, parallel.pmap(_dr, [(pt, p) for pt in pts], "noise DR")):
        figs.add("dr_idle_db", dr, pt.name)
    if figs.failing():  # the SNR with the signal present cannot exceed the idle DR: not worth its transients
        return
    for pt, snr in zip(pts, parallel.pmap(_snr, [(pt, p) for pt in pts], "noise SNR")):
        figs.add("snr_max_db", snr, pt.name)


def stage_mc(figs: Figures, p, cond) -> None:
    from ocfilter.points import spec_seeds
    from ocfilter.mc.block import run_seed
    seeds = spec_seeds(cond)
    batch = parallel.cores()
    for k in range(0, len(seeds), batch):
        part = seeds[k:k + batch]
        for r in parallel.pmap(run_seed, [(s, p, cond) for s in part], f"mc {part[0]}..{part[-1]}"):
            figs.add_point(r, p, f"MC seed {r['seed']}")
        if figs.failing():
            return


def stage_corners(figs: Figures, p, cond) -> None:
    pts = points.corner_points(cond)
    codes = list(p.i_f_codes)
    for pt, r in zip(pts, parallel.pmap(_block_point, [(pt, codes, p, cond) for pt in pts], "corners")):
        figs.add_point(r, p, pt.name)
    _dac(figs, [(pt.corner, pt.temp_c, pt.vdd_v, None) for pt in pts], p)


_RUN = {"nominal": stage_nominal, "extremes": stage_extremes, "noise": stage_noise, "mc": stage_mc,
        "corners": stage_corners}


def evaluate(p: params.Params, stages=STAGES) -> dict:
    """Every stage in order until one fails. Returns a
    JSON-able dict: area, the worst value and place of every figure measured, the stages passed, the stage
    that failed and why (failing figures, or the simulation error naming its deck)."""
    cond, spec_figs = spec.load()
    for s in stages:
        if s not in STAGES:
            raise ValueError(f"unknown stage {s!r}; stages are {', '.join(STAGES)}")
    figs = Figures(spec_figs)
    try:
        area, where = block_area_mm2(p), "layout + estimate"
    except PlanError as exc:  # the DAC generator cannot draw this point: infeasible, with the reason
        area = hand_estimate_mm2(p)
        figs.add("area_mm2", area, "estimate (hand rule; DAC not drawable)")
        return {"area_mm2": area, "passed": [], "stopped": stages[0] if stages else None,
                "reason": f"layout: {exc}", "error": None, "wall_s": {}, "feasible": False,
                "figures": {k: {"value": v, "where": w} for k, (v, w) in figs.worst.items()}}
    figs.add("area_mm2", area, where)
    out = {"area_mm2": area, "passed": [], "stopped": None, "reason": "", "error": None, "wall_s": {}}
    for s in stages:
        if s in EXPENSIVE and not spec_figs["area_mm2"].passes(area):
            out.update(stopped=s, reason=f"area {area:.4g} mm^2 is over its limit: no expensive stage")
            break
        t0 = time.time()
        try:
            _RUN[s](figs, p, cond)
        except spice.SimulationError as exc:
            out["wall_s"][s] = time.time() - t0
            out.update(stopped=s, reason="simulation error", error=str(exc))
            break
        out["wall_s"][s] = time.time() - t0
        bad = figs.failing()
        if bad:
            out.update(stopped=s, reason="missed: " + ", ".join(sorted(bad)))
            break
        out["passed"].append(s)
    out["figures"] = {k: {"value": v, "where": w} for k, (v, w) in figs.worst.items()}
    out["feasible"] = out["passed"] == list(STAGES) and not figs.failing(but=())
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="Evaluate one design point (parameter file) against the spec.")
    ap.add_argument("params_file")
    ap.add_argument("out_json")
    ap.add_argument("--stages", default=",".join(STAGES), help="comma-separated, in order")
    a = ap.parse_args(argv)
    p = params.load(a.params_file)
    res = evaluate(p, [s for s in a.stages.split(",") if s])
    tmp = Path(a.out_json + ".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(a.out_json)
    print(f"stages passed: {res['passed']}; stopped at {res['stopped']}: {res['reason']}", file=sys.stderr)


if __name__ == "__main__":
    main()
