"""Layout check of the unit-cell array on the GDS (KLayout Python), independent of the generator's own
bookkeeping: the expected grid comes from the parameter file (ocfilter.layout.dac.plan), the drawn one
from the shapes.

  * guard ring closed: with the p-tap shapes taken away, no path of free area leads from outside the
    layout to any gate of the array;
  * dummies on every side: the gates (poly AND diff) inside the ring form (R+2) rows and (C+2) columns,
    every row holding C+2 gates and every column R+2 -- one full dummy row / column beyond the R x C
    active grid on each side;
  * every unit cell the same size: each of those gates measures L x W of params.toml.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ocfilter import params as _params
from ocfilter.layout import dac

DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
TOL_UM = 0.001


@dataclass
class LayoutCheck:
    failures: list[str] = field(default_factory=list)
    rows: list[int] = field(default_factory=list)      # gates per drawn row, bottom first
    cols: list[int] = field(default_factory=list)      # gates per drawn column, left first
    expected: tuple[int, int] = (0, 0)                 # (rows, cols) including the dummy ring
    sizes: dict[str, int] = field(default_factory=dict)  # "L x W" -> gates

    @property
    def ok(self) -> bool:
        return not self.failures


def _cluster(values: list[float], tol: float) -> list[float]:
    out: list[float] = []
    for v in sorted(values):
        if not out or v - out[-1] > tol:
            out.append(v)
    return out


def check(gds: Path, cell: str = dac.CELL, p: _params.Params | None = None) -> LayoutCheck:
    import klayout.db as kdb
    p = p or _params.load()
    pl = dac.plan(p)
    res = LayoutCheck(expected=(pl.rows + 2, pl.cols + 2))
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        res.failures.append(f"{gds}: no cell {cell}")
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
    odd = {k: v for k, v in res.sizes.items() if k != want}
    if odd:
        res.failures.append(f"unit cells not all L x W = {want} um: {odd}")
    return res
