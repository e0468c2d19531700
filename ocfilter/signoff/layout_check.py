"""Layout check of the unit-cell array on the GDS (KLayout Python), independent of the generator's own
bookkeeping: the expected grid comes from the parameter file (ocfilter.layout.dac.plan), the drawn one
from the shapes.

  * guard ring closed: with the p-tap shapes taken away, no path of free area leads from outside the
    layout to any gate of the array;
  * dummies on every side: the gates (poly AND diff) inside the ring form (R+2) rows and (C+2) columns,
    every row holding C+2 gates and every column R+2 -- one full dummy row / column beyond the R x C
    active grid on each side;
  * every unit cell the same size: each of those gates measures L x W of params.toml (within TOL_UM);
  * the switch bank (the gates outside the ring): each gate a rectangle of one of the planned devices --
    nfet_01v8_lvt (under the lvtn layer) switch_l_um x switch_w_um, and the inverters' nfet_01v8 and
    pfet_01v8 (in n-well) 0.15 x switch_w_um -- and as many of each as the plan's nets need: a steering
    switch S for every net but the reference's, a second switch D and an inverter for every code bit.

A GDS that is missing or cannot be read raises LayoutCheckError; one without the cell fails the check.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ocfilter import params as _params
from ocfilter.layout import dac

DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
NWELL, LVTN = (64, 20), (125, 44)
TOL_UM = 0.001          # a drawn gate's L or W may differ from the planned one by this much (GDS grid: 0.001)
INVERTER_L_UM = 0.15    # the code-bit inverters' L (templates/dac.spice.j2, layout/dac.py)


class LayoutCheckError(RuntimeError):
    """The layout check could not run: no GDS, or one KLayout cannot read."""


@dataclass
class LayoutCheck:
    failures: list[str] = field(default_factory=list)
    rows: list[int] = field(default_factory=list)      # gates per drawn row, bottom first
    cols: list[int] = field(default_factory=list)      # gates per drawn column, left first
    expected: tuple[int, int] = (0, 0)                 # (rows, cols) including the dummy ring
    sizes: dict[str, int] = field(default_factory=dict)  # "L x W" -> gates
    switches: dict[str, int] = field(default_factory=dict)  # "kind L x W" -> gates outside the ring
    switches_planned: dict[str, int] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.failures


def _cluster(values: list[float], tol: float) -> list[float]:
    out: list[float] = []
    for v in sorted(values):
        if not out or v - out[-1] > tol:
            out.append(v)
    return out


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= TOL_UM + 1e-9   # 1e-9: a difference of exactly TOL_UM passes whatever the float rounding


def planned_switches(p: _params.Params, pl: dac.Plan) -> dict[tuple[str, float, float], int]:
    """(kind, L, W) -> count of the switch bank's devices, from the plan's groups and the code bits of
    params.toml: S for every group but the reference; D, an nfet and a pfet for every code bit's group."""
    groups = [g for g in pl.group_cells() if g not in ("-", "ref")]
    bits = {f"f{k}" for k in range(p.i_f_bits)} | {f"z{k}" for k in range(p.i_z_bits)}
    n_bits = sum(1 for g in groups if g in bits)
    return {("nfet_01v8_lvt", p.switch_l_um, p.switch_w_um): len(groups) + n_bits,
            ("nfet_01v8", INVERTER_L_UM, p.switch_w_um): n_bits,
            ("pfet_01v8", INVERTER_L_UM, p.switch_w_um): n_bits}


def _size_key(kind: str, l_um: float, w_um: float) -> str:
    return f"{kind} {l_um:.3f} x {w_um:.3f}"


def check(gds: Path, cell: str = dac.CELL, p: _params.Params | None = None) -> LayoutCheck:
    import klayout.db as kdb
    p = p or _params.load()
    pl = dac.plan(p)
    res = LayoutCheck(expected=(pl.rows + 2, pl.cols + 2))
    if not Path(gds).is_file():
        raise LayoutCheckError(f"layout check: no GDS at {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise LayoutCheckError(f"layout check: KLayout cannot read {gds}: {exc}") from exc
    top = ly.cell(cell)
    if top is None:
        names = sorted(c.name for c in ly.each_cell())
        res.failures.append(f"{gds}: no cell {cell} (cells in the file: {names or 'none'})")
        return res
    dbu = ly.dbu

    def region(ld):
        li = ly.find_layer(*ld)
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))

    tap, gates = region(TAP).merged(), (region(POLY) & region(DIFF)).merged()
    if tap.is_empty():
        res.failures.append("no p-tap shapes: no guard ring")
        return res
    ring = max(tap.each(), key=lambda poly: poly.bbox().area())
    inside = kdb.Region(ring.bbox())  # the array: everything within the ring's extent
    array = gates & inside
    array_gates = [g for g in gates.each() if not (kdb.Region(g) & inside).is_empty()]
    if not array_gates:
        res.failures.append("no gates inside the guard ring")
        return res
    # ring closed: free area connected to the layout's outside must not reach an array gate
    frame = top.bbox().enlarged(int(2 / dbu), int(2 / dbu))
    free = (kdb.Region(frame) - tap).merged()
    corner = kdb.Point(frame.left + 1, frame.bottom + 1)
    outside = kdb.Region([poly for poly in free.each() if poly.inside(corner)])
    leaked = array.interacting(outside)
    if not leaked.is_empty():
        res.failures.append(f"guard ring open: {leaked.count()} array gate(s) reachable from outside the ring")
    # grid of the gates: rows by centre y, columns by centre x
    centres = [g.bbox().center() for g in array_gates]
    ys = _cluster([c.y * dbu for c in centres], 0.5)
    xs = _cluster([c.x * dbu for c in centres], 0.5)
    res.rows = [sum(1 for c in centres if abs(c.y * dbu - y) <= 0.5) for y in ys]
    res.cols = [sum(1 for c in centres if abs(c.x * dbu - x) <= 0.5) for x in xs]
    n_r, n_c = res.expected
    if len(ys) != n_r or any(n != n_c for n in res.rows):
        res.failures.append(f"rows of the array: {len(ys)} rows with {res.rows} gates, planned {n_r} rows of "
                            f"{n_c} (active {pl.rows} x {pl.cols} plus a dummy row on each side)")
    if len(xs) != n_c or any(n != n_r for n in res.cols):
        res.failures.append(f"columns of the array: {len(xs)} columns with {res.cols} gates, planned {n_c} "
                            f"columns of {n_r} (plus a dummy column on each side)")
    # every unit cell L x W (gate poly runs vertically: its x extent is L, its y extent W)
    for g in array_gates:
        b = g.bbox()
        key = f"{b.width() * dbu:.3f} x {b.height() * dbu:.3f}"
        res.sizes[key] = res.sizes.get(key, 0) + 1
    want = f"{p.unit_l_um:.3f} x {p.unit_w_um:.3f}"
    odd: dict[str, int] = {}
    for g in array_gates:
        b = g.bbox()
        if not (_same(b.width() * dbu, p.unit_l_um) and _same(b.height() * dbu, p.unit_w_um)):
            key = f"{b.width() * dbu:.3f} x {b.height() * dbu:.3f}"
            odd[key] = odd.get(key, 0) + 1
    if odd:
        res.failures.append(f"unit cells not all L x W = {want} um: {odd}")
    _check_switches(res, [g for g in gates.each() if (kdb.Region(g) & inside).is_empty()],
                    region(NWELL), region(LVTN), dbu, planned_switches(p, pl))
    return res


def _check_switches(res: LayoutCheck, outside: list, nwell, lvtn, dbu: float,
                    planned: dict[tuple[str, float, float], int]) -> None:
    """Every gate outside the ring a rectangle of a planned (kind, L, W), and the count of each as planned.
    The kind from the layers over the gate: in n-well a pfet, under lvtn an lvt device."""
    import klayout.db as kdb
    res.switches_planned = {_size_key(*k): n for k, n in planned.items()}
    got = {k: 0 for k in planned}
    odd: dict[str, int] = {}
    for g in outside:
        b = g.bbox()
        l_um, w_um = b.width() * dbu, b.height() * dbu
        r = kdb.Region(g)
        kind = ("pfet_01v8" if not r.interacting(nwell).is_empty() else "nfet_01v8") + \
            ("_lvt" if not r.interacting(lvtn).is_empty() else "")
        key = _size_key(kind, l_um, w_um)
        res.switches[key] = res.switches.get(key, 0) + 1
        if g.area() != b.area():
            res.failures.append(f"switch bank: the gate at ({b.center().x * dbu:.3f}, {b.center().y * dbu:.3f}) "
                                f"um is not a rectangle ({kind}, bounding box {l_um:.3f} x {w_um:.3f} um)")
            continue
        match = [k for k in planned if k[0] == kind and _same(l_um, k[1]) and _same(w_um, k[2])]
        if match:
            got[match[0]] += 1
        else:
            odd[key] = odd.get(key, 0) + 1
    if odd:
        res.failures.append(f"switch bank: gates of no planned size (kind L x W um: count): {odd}; planned "
                            f"{res.switches_planned}")
    short = {_size_key(*k): (got[k], n) for k, n in planned.items() if got[k] != n}
    if short:
        res.failures.append(f"switch bank: devices per size (drawn, planned): {short}")
