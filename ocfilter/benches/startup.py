"""Start-up: does the block reach its intended operating point from power-up?

A translinear block biased by its own loops can have a second, collapsed DC state (every mirror off, the
common nodes at the rail): the op-finder (harness.find_op) is handed the intended solution as a bracket, so it
never shows whether the circuit can reach it. This bench powers the block up as a chip does: every node at
0 V (`uic`: no operating point is computed, so ngspice's transient-op fallback cannot enter), then the supply,
I_REF (PTAT at its pin) and the code levels ramp from zero together over RAMP_S, and the transient runs for
T_END_S with no input. At the end each watched node (the bias references, the cascode gate, the log diodes'
common node, the capacitor's state) must sit within V_TOL_V of the op-finder's solution and the supply
current within I_TOL of the closed block's .op (block.op_report), and have stopped moving (the last
SETTLE_WINDOW_S drifts less than V_DRIFT_V).

Time scale: the bias references charge their filters (the MOS capacitors of block.filter_caps, tens of pF in
all, against nA bias currents; iz_line's, to vdd, starts at the supply and is pulled down by I_Z) and the
integrator settles with fc ~ 1 kHz. Measured as the last time a watched node is more than V_TOL_V from its end
value (startup.run at a2fef4d, design 01117e7e1e3a, 2026-12-21): 2.6 ms at tt 27 C 1.2 V (p; iz_line 2.3 ms),
7.6 ms at ss -40 C 1.1 V (p and in; iz_line 4.7 ms). T_END_S = 20 ms is ~2.6 x the slowest; tests/test_startup.py
holds it to at least 2 x on each run at the cold slow corner. The verdict's drift check, not this margin, is
what shows that a node has stopped.

run = prepare (the deck and its targets) + spice.run + evaluate (the recorded file judged by verdict); a test runs a
patched copy of prepare's deck and judges it with evaluate (the bench itself has no fault switch).

`python -m ocfilter.benches.startup` (make startup) runs every FET corner x supply x temperature of the spec
(nominal MIM: the capacitors set the time scale, not the states) and writes reports/startup.md.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocfilter import params, parallel, points, spec, spice
from ocfilter.benches import block
from ocfilter.benches import harness as h

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "startup.md"

RAMP_S = 100e-6  # supply ramp: a fast power-up (the bias loops must follow, not be handed a state)
T_END_S = 20e-3
SETTLE_WINDOW_S = 2e-3
# the nodes that tell the intended state from a collapsed one: the bias references, the cascode gate, the
# log diodes' common node, the capacitor's top plate (its state is p - lift), the input node k
WATCH = ("lift", "vr", "vx", "vc", "vcn", "p", "in", "iz_line", "ix_line", "if_line")
V_TOL_V = 5e-3  # ~0.2 U_T: a state that is not the intended one is off by hundreds of mV (vcn 1 V -> 0.02 V)
V_DRIFT_V = 1e-3
I_TOL = 0.02  # supply current against the .op, relative


@dataclass
class Startup:
    point: h.Point
    deck: Path
    final: dict  # node -> voltage at T_END_S
    drift: dict  # node -> |change| over the last SETTLE_WINDOW_S
    target: dict  # node -> the op-finder's voltage
    i_supply_a: float  # average over the last SETTLE_WINDOW_S
    i_supply_op_a: float
    failures: list = field(default_factory=list)
    data: Path | None = None  # the recorded transient (wrdata) it was judged on

    @property
    def ok(self) -> bool:
        return not self.failures

    def worst_node(self) -> tuple[str, float]:
        return max(((n, self.final[n] - self.target[n]) for n in WATCH), key=lambda kv: abs(kv[1]))


def verdict(final: dict, drift: dict, target: dict, i_sup: float, i_sup_op: float) -> list[str]:
    """What keeps a power-up from counting as started (empty: it started). Pure: tested on recorded numbers."""
    out = []
    for n in WATCH:
        if n not in final or n not in target:
            out.append(f"node {n} not recorded")
            continue
        if not (math.isfinite(final[n]) and abs(final[n] - target[n]) <= V_TOL_V):
            out.append(f"{n} ends at {final[n]:.4f} V, the intended state has {target[n]:.4f} V "
                       f"(tolerance {V_TOL_V * 1e3:g} mV)")
        elif drift[n] > V_DRIFT_V:
            out.append(f"{n} still moves {drift[n] * 1e3:.2f} mV in the last {SETTLE_WINDOW_S * 1e3:g} ms")
    if not (math.isfinite(i_sup) and abs(i_sup / i_sup_op - 1) <= I_TOL):
        out.append(f"supply current {i_sup * 1e9:.1f} nA against {i_sup_op * 1e9:.1f} nA at the op "
                   f"(tolerance {100 * I_TOL:g} %)")
    return out


@dataclass(frozen=True)
class Context:
    """What evaluate needs besides the recorded data: the point, the deck that wrote it, the file it writes
    (wrdata, in the deck's folder: ngspice runs there), the op-finder's node voltages and the .op supply current."""
    point: h.Point
    deck: Path
    data: str
    target: dict
    i_supply_op_a: float


# wrdata of the linearized vectors: per vector a (time, value) pair of columns, on the linearize grid
TSTEP_S = 1e-6
N_COLS = 2 * (len(WATCH) + 1)


def prepare(point: h.Point, p: params.Params | None = None, code_f: int | None = None,
            code_z: int | None = None) -> tuple[Path, Context]:
    """Render the power-up deck at one point (the spec's 1 kHz setting unless codes are given) beside the
    files it includes, with its targets: the op-finder's solution and the closed block's .op supply current
    (both simulated here). The deck's data file is removed first, so a run that writes none leaves none."""
    p = p or params.load()
    cond, _ = spec.load()
    set_f, set_z = spec.setting(cond, p)
    code_f = set_f if code_f is None else code_f
    code_z = set_z if code_z is None else code_z
    folder = spice.BUILD / "benches" / "startup" / point.name
    copy = h.Copy(code_f, code_z, "DC 0")
    target_set = h.find_op(folder, point, [copy], p)  # the intended state (the op-finder's exact solution)
    target = {m.group(1): float(m.group(2)) for m in re.finditer(r"v\(x1\.(\w+)\)=(\S+)", target_set)}
    target["in"] = float(re.search(r"v\(in1\)=(\S+)", target_set).group(1))
    i_sup_op, _table = block.op_report(point, code_f, code_z, p)
    data = f"startup_{point.name}.dat"
    nodes = " ".join("v(in1)" if n == "in" else f"v(x1.{n})" for n in WATCH)
    ctl = [f"tran {TSTEP_S:g} {T_END_S:.6g} 0 20u uic", f"linearize {nodes} i(vdd)", f"wrdata {data} {nodes} i(vdd)"]
    (folder / data).unlink(missing_ok=True)
    d = h.deck(folder, f"startup_{point.name}.cir", point, [copy], "\n".join(ctl), p, ramp_s=RAMP_S,
               title=f"power-up from 0 V: supply, I_REF and codes ramp in {RAMP_S * 1e6:g} us")
    return d, Context(point, d, data, {n: target[n] for n in WATCH if n in target}, i_sup_op)


def read_data(path: Path, deck: Path | None = None) -> np.ndarray:
    """The power-up transient as the deck's wrdata wrote it (harness.read_wrdata: N_COLS columns of numbers,
    every row complete and finite, the run reaching T_END_S), its time columns one grid from 0 to T_END_S in
    TSTEP_S steps. Anything else (a row lost or twice, the vectors' times apart) is a SimulationError naming
    the file."""
    where = f"{path}" + (f" (deck {deck})" if deck else "")
    raw = h.read_wrdata(path, deck, N_COLS // 2, T_END_S, "the power-up transient")
    t = raw[:, 0]
    n_want = int(round(T_END_S / TSTEP_S)) + 1
    if len(t) != n_want or not np.allclose(t, np.arange(n_want) * TSTEP_S, rtol=0, atol=1e-3 * TSTEP_S):
        raise spice.SimulationError(f"the power-up data file {where} has {len(t)} rows, not the {n_want} of a "
                                    f"{TSTEP_S:g} s grid from 0 to {T_END_S:g} s")
    if not np.array_equal(raw[:, 0::2], np.repeat(t[:, None], N_COLS // 2, axis=1)):
        raise spice.SimulationError(f"the power-up data file {where}: the vectors' time columns differ")
    return raw


def evaluate(data_file: Path, ctx: Context) -> Startup:
    """Judge a recorded power-up (read_data) against the context's targets: the verdict's failures."""
    raw = read_data(data_file, ctx.deck)
    t = raw[:, 0]
    cols = {n: raw[:, 2 * k + 1] for k, n in enumerate(WATCH)}
    i_vdd = -raw[:, 2 * len(WATCH) + 1]
    last = t >= T_END_S - SETTLE_WINDOW_S
    final = {n: float(v[-1]) for n, v in cols.items()}
    drift = {n: float(np.ptp(v[last])) for n, v in cols.items()}
    i_sup = float(np.mean(i_vdd[last]))
    r = Startup(ctx.point, ctx.deck, final, drift, dict(ctx.target), i_sup, ctx.i_supply_op_a)
    r.failures = verdict(final, drift, r.target, i_sup, ctx.i_supply_op_a)
    r.data = Path(data_file)
    return r


def run(point: h.Point, p: params.Params | None = None, code_f: int | None = None,
        code_z: int | None = None) -> Startup:
    """Power the block up at one point (the spec's 1 kHz setting unless codes are given): prepare, ngspice,
    evaluate."""
    d, ctx = prepare(point, p, code_f, code_z)
    spice.run([d], want_raw=False)
    return evaluate(d.parent / ctx.data, ctx)


def _run_point(args):
    pt, p = args
    return run(pt, p)


def write_report(res: list[Startup], path: Path = REPORT, st: dict | None = None) -> None:
    from ocfilter import provenance
    lines = ["# Start-up from power-up (`make startup`, `ocfilter.benches.startup`)", "",
             provenance.line(st or provenance.stamp("make startup")), "",
             f"Every node at 0 V (`uic`, no operating point), supply, I_REF (PTAT) and the code levels ramped from "
             f"zero in {RAMP_S * 1e6:g} µs, no input, {T_END_S * 1e3:g} ms; the 1 kHz setting. Started = every "
             f"watched node ({', '.join(WATCH)}) within {V_TOL_V * 1e3:g} mV of the op-finder's solution and moving "
             f"< {V_DRIFT_V * 1e3:g} mV over the last {SETTLE_WINDOW_S * 1e3:g} ms, supply current within "
             f"{100 * I_TOL:g} % of the .op.", "",
             "| point | started | worst node (end − intended, mV) | vcn end / intended (V) | lift end / intended (V) | "
             "supply end / .op (nA) |", "|---|---|---|---|---|---|"]
    for r in res:
        n, dv = r.worst_node()
        lines.append(f"| {r.point.name} | {'yes' if r.ok else '**NO**: ' + '; '.join(r.failures)} | {n} {dv * 1e3:+.2f} "
                     f"| {r.final['vcn']:.4f} / {r.target['vcn']:.4f} | {r.final['lift']:.4f} / {r.target['lift']:.4f} "
                     f"| {r.i_supply_a * 1e9:.1f} / {r.i_supply_op_a * 1e9:.1f} |")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    cond, _ = spec.load()
    p = params.load()
    from ocfilter import provenance
    st = provenance.stamp("make startup", p)
    res = parallel.pmap(_run_point, [(pt, p) for pt in points.corner_points(cond, mim=False)], "startup")
    write_report(res, st=provenance.done(st))  # the run line records the wall time of the points
    bad = [r for r in res if not r.ok]
    for r in res:
        print(f"{r.point.name}: {'started' if r.ok else 'NOT STARTED: ' + '; '.join(r.failures)}")
    print(f"-> {REPORT}")
    if bad:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
