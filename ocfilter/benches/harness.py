"""Bench harness: N copies of the block in one deck (one library load, one process), pin sources only,
and a robust operating point.

Operating point. ngspice's Newton, gmin and source stepping do not find the DC point of this
integrator loop at the cold, low-supply corners (the capacitor node has no DC path, the loop gain is
~1e5, and every current is pA-nA). So every bench first runs an op-finder deck in which the
capacitor of each copy is replaced by a source (template flag op_break); the source values are
bisected in one ngspice session until each carries < OP_TOL of current, which is then an exact DC
solution of the closed block. The closed block is simulated with all node voltages of that solution
as .nodeset, and its own op must converge (checked: no 'source stepping failed' in the log).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocfilter import params, spice
from ocfilter.points import Point  # noqa: F401  (the benches' callers take it from here too)

OP_TOL_A = 1e-12  # residual current in the break source that counts as balanced
OP_STEPS = 26  # bisection steps
VBRK_RANGE = (0.05, 0.9)  # bracket for v(p) - v(lift)


@dataclass(frozen=True)
class Copy:
    code_f: int
    code_z: int
    input: str = "DC 0 AC 1"


def netlist(folder: Path, p: params.Params, op_break: bool = False, devnoise: dict | None = None) -> Path:
    """The block's netlist beside the deck; devnoise (noise bench only) adds each device's noise stream."""
    name = "ocfilter_opbrk.spice" if op_break else ("ocfilter_devnoise.spice" if devnoise else "ocfilter.spice")
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.render("ocfilter.spice.j2", p=p, op_break=op_break, devnoise=devnoise))
    return path


def deck(folder: Path, name: str, point: Point, copies: list[Copy], control: str, p: params.Params,
         *, op_break: bool = False, nodeset: str = "", vout: float | None = None, title: str = "",
         reltol: float = 1e-4, extra: str = "", devnoise: dict | None = None, ramp_s: float = 0.0) -> Path:
    spice.check_corner(point.corner)
    for c in copies:
        p.i_f(c.code_f), p.i_z(c.code_z)  # range checks with clear messages
    net = netlist(folder, p, op_break, devnoise)
    cps = [dict(f_bits=[(c.code_f >> b) & 1 for b in range(p.i_f_bits)],
                z_bits=[(c.code_z >> b) & 1 for b in range(p.i_z_bits)],
                input=c.input, iref=p.i_ref_at(point.temp_c)) for c in copies]
    text = spice.render("harness.cir.j2", p=p, title=title or name, corner=point.corner, seed=point.seed,
                        temp_c=point.temp_c,
                        vdd=point.vdd_v, vout=point.vdd_v / 2 if vout is None else vout, copies=cps,
                        netlist=net.name, subckt="ocfilter_opbrk" if op_break else "ocfilter",
                        nodeset=nodeset, control=control, reltol=reltol, extra=extra, ramp_s=ramp_s)
    return spice.write_deck(folder, name, text)


def _opfind_control(n: int, nodes_file: str) -> str:
    """Bisection of v(p) - v(lift) of every copy at once (one op per step for all copies). The balance
    current changes by ~60 nS x dv, so OP_STEPS halvings of the 0.85 V bracket (~13 nV) leave fA."""
    size = max(n, 2)  # a 1-element vector is a scalar in ngspice and cannot be indexed
    lines = [f"let lo = vector({size}) * 0 + {VBRK_RANGE[0]}", f"let hi = vector({size}) * 0 + {VBRK_RANGE[1]}",
             "let it = 0", f"while it < {OP_STEPS}", "  let mid = (lo + hi) / 2"]
    for k in range(n):
        lines += [f"  let m{k} = mid[{k}]", f"  alter v.x{k + 1}.vbrk dc = $&m{k}"]
    lines += ["  op"]
    for k in range(n):
        lines += [f"  if i(v.x{k + 1}.vbrk) > 0", f"    let lo[{k}] = mid[{k}]", "  else",
                  f"    let hi[{k}] = mid[{k}]", "  end"]
    lines += ["  let it = it + 1", "end", f"print all > {nodes_file}"]
    return "\n".join(lines)


_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(path: Path) -> dict[str, float]:
    """The `name = value` lines a deck printed to path. A missing file, a line of another form, a value that
    is not a finite number or a name printed twice with two values is an error naming the file (never a
    value left out, which a caller could read as 'not measured')."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"the deck wrote no values file {path}")
    out: dict[str, float] = {}
    for i, ln in enumerate(path.read_text().splitlines(), 1):
        if not ln.strip():
            continue
        m = _LINE.match(ln)
        try:
            v = float(m.group(2)) if m else math.nan
        except ValueError:
            v = math.nan
        if not m or not math.isfinite(v):
            raise spice.SimulationError(f"{path}:{i}: unparsable line {ln.strip()!r}")
        key = m.group(1).lower()
        if key in out and out[key] != v:
            raise spice.SimulationError(f"{path}:{i}: {key} printed twice ({out[key]} and {v})")
        out[key] = v
    return out


GROUP = 8  # copies per deck: a deck's op time grows faster than its copy count; groups run in parallel


def groups(items: list, size: int = GROUP) -> list[list]:
    return [items[i:i + size] for i in range(0, len(items), size)]


# Operating points already found in this process, per (point, parameters, I_F code, I_Z code), written
# for copy 1: fc_dc, thd and op_report at one point share the 1 kHz setting's op instead of finding it
# three times. Every copy's input is DC 0 at its op, so the setting alone names the solution.
_OP_CACHE: dict[tuple, str] = {}


def _cache_key(point: Point, p: params.Params, c: Copy) -> tuple:
    return (point, p, c.code_f, c.code_z)


def find_ops(folder: Path, point: Point, copy_groups: list[list[Copy]], p: params.Params) -> list[str]:
    """The op-finder for every copy of the groups, one deck per copy (in parallel); the .nodeset text per
    group, its copies numbered 1..n. One copy a deck: with the core scaled (issue 23) a deck of 8 copies took
    230 s and at some points failed gmin and source stepping where each copy alone converged in 6 s (tt 27 C
    1.2 V, design 622603784029). A copy that does not converge alone is an error naming its deck."""
    # only the copies not solved yet in this process get a deck (a setting another bench found is reused)
    jobs = [(f"{point.name}_g{g}_c{k}", c) for g, copies in enumerate(copy_groups) for k, c in enumerate(copies, 1)
            if _cache_key(point, p, c) not in _OP_CACHE]
    for (_, c), n in zip(jobs, _opfind(folder, point, jobs, p) if jobs else []):
        _OP_CACHE[_cache_key(point, p, c)] = n
    return [" ".join(renumber(_OP_CACHE[_cache_key(point, p, c)], 1, k) for k, c in enumerate(copies, 1))
            for copies in copy_groups]


def _opfind(folder: Path, point: Point, jobs: list[tuple[str, Copy]], p: params.Params) -> list[str]:
    """One op-finder deck per (tag, copy) job, run in parallel; the .nodeset text of each (its copy as 1)."""
    decks, files = [], []
    for tag, c in jobs:
        nodes_file = f"{tag}_nodes.txt"
        (folder / nodes_file).unlink(missing_ok=True)
        decks.append(deck(folder, f"opfind_{tag}.cir", point, [c], _opfind_control(1, nodes_file), p,
                          op_break=True, title="operating-point finder (capacitor replaced by a bisected source)"))
        files.append(folder / nodes_file)
    spice.run(decks, want_raw=False)
    keep = re.compile(r"^(x\d+\.[^#]+|in\d+|iref\d+)$")
    out = []
    for d, f in zip(decks, files):
        vals = read_values(f)
        key = "v.x1.vbrk#branch"
        if key not in vals:
            raise spice.SimulationError(f"op-finder gave no current for its copy in deck {d}")
        if abs(vals[key]) > OP_TOL_A:
            raise spice.SimulationError(f"op-finder did not balance its copy ({vals[key]:.3g} A left) in deck {d}")
        out.append(" ".join(f"v({n})={v:.9g}" for n, v in sorted(vals.items()) if keep.match(n)))
    return out


def find_op(folder: Path, point: Point, copies: list[Copy], p: params.Params) -> str:
    return find_ops(folder, point, [copies], p)[0]


def renumber(nodeset: str, src: int, dst: int) -> str:
    """The nodeset of copy `src` written for copy `dst` (same setting, other input)."""
    out = []
    for item in nodeset.split():
        m = re.match(r"v\((x|in|iref)(\d+)(\S*)\)=(\S+)$", item)
        if m and int(m.group(2)) == src:
            out.append(f"v({m.group(1)}{dst}{m.group(3)})={m.group(4)}")
    return " ".join(out)


def check_converged(log: Path, deck_path: Path) -> None:
    """The closed block's own op must converge from the nodeset (no fallback garbage)."""
    text = log.read_text(errors="replace")
    if "source stepping failed" in text or "Transient op started" in text:
        raise spice.SimulationError(f"closed-loop operating point did not converge in deck {deck_path} (log {log})")


def read_wrdata(path: Path, deck, n_vectors: int, t_end: float, what: str) -> np.ndarray:
    """A transient's data file as wrdata wrote it: a (time, value) pair of columns per vector, every row complete,
    every number finite, the time reaching t_end. Anything else (no file, no rows, a missing column, a garbled
    number, a run stopped early) is a SimulationError naming the file and the deck, never a waveform that
    np.interp would hold flat past its end."""
    path = Path(path)
    where = f"{path}" + (f" (deck {deck})" if deck else "")
    if not path.is_file():
        raise spice.SimulationError(f"{what} wrote no data file {where}")
    rows = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not rows:
        raise spice.SimulationError(f"the data file of {what} {where} is empty")
    n_cols = 2 * n_vectors
    for i, r in enumerate(rows, 1):
        if len(r) != n_cols:
            raise spice.SimulationError(f"{path}:{i}: {len(r)} columns, the deck writes {n_cols} (deck {deck})")
    try:
        raw = np.array(rows, dtype=float)
    except ValueError as exc:
        raise spice.SimulationError(f"the data file of {what} {where} holds a value that is not a number: "
                                    f"{exc}") from None
    if not np.all(np.isfinite(raw)):
        i = int(np.argwhere(~np.isfinite(raw))[0][0]) + 1
        raise spice.SimulationError(f"{path}:{i}: a value that is not finite (deck {deck})")
    if raw[-1, 0] < t_end * (1 - 1e-6):
        raise spice.SimulationError(f"{what} stopped at {raw[-1, 0]:.4g} s of {t_end:g} s in {where}")
    return raw


def device_nets(net_text: str) -> list[tuple[str, str, str, tuple[str, ...]]]:
    """(subckt instance, device name, model, nets) of every device of the top cell "ocfilter" (each block's X
    lines with a sky130 model, then the top cell's own), from the rendered netlist. nets are the device's
    terminals as the top cell names them: a block's port by the top's net bound to it, a block's own net as
    "<instance>.<net>". A missing top cell, an instance of no subckt or a port count that does not match is an
    error."""
    cells: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for ln in net_text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            cells[cur] = (w[2:], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0].startswith("X"):
            cells[cur][1].append(w)
    if "ocfilter" not in cells:
        raise ValueError("no top cell 'ocfilter' in the netlist")

    def model_at(w):
        return next((k for k, t in enumerate(w) if t.lower().startswith("sky130_fd_pr__")), None)

    out, own = [], []
    for w in cells["ocfilter"][1]:
        k = model_at(w)
        if k is not None:
            own.append(("", w[0][1:].lower(), w[k].lower(), tuple(w[1:k])))
            continue
        inst, sub, nodes = w[0][1:].lower(), w[-1], w[1:-1]
        if sub not in cells:
            raise ValueError(f"instance {w[0]}: no subckt {sub} in the netlist")
        ports = cells[sub][0]
        if len(ports) != len(nodes):
            raise ValueError(f"instance {w[0]}: {len(nodes)} nodes for the {len(ports)} ports of {sub}")
        bound = dict(zip(ports, nodes))
        for d in cells[sub][1]:
            k = model_at(d)
            if k is not None:
                nets = tuple(bound.get(n, f"{inst}.{n}") for n in d[1:k])
                out.append((inst, d[0][1:].lower(), d[k].lower(), nets))
    return out + own


def devices(net_text: str) -> list[tuple[str, str, str]]:
    """(subckt instance, device name, model) of every device of the top cell (device_nets without the nets)."""
    return [(inst, name, model) for inst, name, model, _ in device_nets(net_text)]


def dev_vector(copy: int, inst: str, name: str, model: str, param: str) -> str:
    path = f"x{copy}." + (f"x{inst}." if inst else "") + f"x{name}"
    prefix = "m" if "fet" in model else "c"
    return f"@{prefix}.{path}.m{model}[{param}]"
