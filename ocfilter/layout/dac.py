"""ocf_dac drawn from Python-written Magic Tcl: the one unit-cell array (reference, I_F, I_Z, I_X cells),
its dummies and p-tap guard ring, and the bank of steering switches and code-bit inverters beneath it.

Every device is the kit's generator (`magic::gencell sky130::...`) at the sizes of params.toml; the only
geometry typed here is the kit's design rules (comments name them) and the arrangement.

Unit-cell array (row 0 at the bottom, column 0 at the left; R x C active cells, one full ring of dummy
cells around it, then the guard ring):
  * Common centroid: every group of 2^k cells (and the reference's and I_X's cells) is point-symmetric
    about the array centre -- cell (r, c) and cell (R-1-r, C-1-c) belong to the same group -- so a linear
    gradient of V_T or oxide in any direction cancels within each group. The four 1-cell groups (I_F's
    always-on cell and bit 0, I_Z's likewise) cannot be symmetric alone: each DAC's two 1-cell groups sit
    on one diagonal pair of the four centre cells, so each pair is symmetric and the odd cell is at most
    half a pitch from the centre. The largest groups are spread over every row (2 cells of the MSB, 1 of
    each 8-cell group per row) and every column.
  * plan() builds the arrangement from the cell counts of params.toml (nothing typed twice) and checks
    every even group's centroid; the drawn grid is printed in reports/layout.md.
Routing (no router): each row's sources reach a metal1 VSS bar under the row through their stripes; each
drain reaches a metal2 track over the row (one track per drain net present in the row) by a via; the
gates reach a metal2 gate track over the gate contacts. One metal3 vertical per net over the array joins
that net's tracks and runs down past the guard ring to its steering switches (or up to the iref pin).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ocfilter import params as _params
from ocfilter.layout import magic

CELL = "ocf_dac"

COLS = 8             # active columns: the 5-bit MSB (16 cells) puts two cells in every row of 8
# ---- design rules of the kit used for the routing (sky130 periphery rules, um) ----------------------
M1_SPACE, M2_SPACE = magic.M1_SPACE, magic.M2_SPACE   # m1.2, m2.2
M3_WIDTH = 0.30      # m3.1
M3_SPACE = 0.30      # m3.2
DIFF_SPACE = 0.27    # difftap.3
POLY_SPACE = 0.21    # poly.2
VIA1, VIA1_PAD = magic.VIA1, magic.VIA1_PAD   # via1 with its enclosure, and its metal pad (magic.Writer.via1)
VIA2 = 0.28          # via2 0.20 + 2 x 0.04 (via2.4)
M3_PAD = 0.38        # via2 0.20 + 2 x 0.085: met3 enclosure on two adjacent sides (KLayout via2.5)
V2_M2 = 0.39         # metal2 under a via2 along x: 0.20 + 2 x 0.085 (via2.4a), on grid
TRACK = 0.28         # metal2 track width: takes a via2 (0.04 enclosure) as well as a via1
NWELL_DIFF = 0.34    # nwell.5 / difftap.8: nwell to n-diffusion outside it
NWELL_ENC = 0.18     # difftap.8: nwell enclosure of p-diffusion
POLY_TAP = 0.055     # poly.5: poly to tap
POLYCONT_TAP = 0.235  # licon.14 + psdm.5a: poly contact to p+ tap (also covers li.3, 0.17, of their li)
TAP_H = 0.41         # a tap strip with one row of licons: 0.17 + 2 x 0.12 enclosure (licon.7)
RING_W = 0.6         # guard-ring width (psubdiff with one row of contacts, li and metal1 over it)
RING_GAP = 0.4       # device edge to ring (tap to diffusion 0.27 + margin)


class PlanError(ValueError):
    """The layout's arrangement does not fit the parameter file."""


def _groups(p: _params.Params) -> dict[str, int]:
    """Cells per group, from the parameter file (the template's instances: REF, U<dac>on, U<dac><k>, UX)."""
    g = {"ref": p.ref_units, "x": p.i_x_units, "fon": 1, "zon": 1}
    g.update({f"f{k}": 2 ** k for k in range(p.i_f_bits)})
    g.update({f"z{k}": 2 ** k for k in range(p.i_z_bits)})
    return g


def drain_net(group: str) -> str:
    """Net of a cell's drain: the reference diode's is iref, the others the node above their switch."""
    return "iref" if group == "ref" else f"n{group}"


def template_name(group: str) -> str:
    return {"ref": "REF", "x": "UX"}.get(group, f"U{group}")


@dataclass
class Plan:
    rows: int
    cols: int
    cells: dict[tuple[int, int], str]   # (r, c) of the active grid -> group, or "-" (dummy)

    def group_cells(self) -> dict[str, list[tuple[int, int]]]:
        out: dict[str, list[tuple[int, int]]] = {}
        for rc, g in sorted(self.cells.items()):
            out.setdefault(g, []).append(rc)
        return out

    def centroid(self, group: str) -> tuple[float, float]:
        cs = self.group_cells()[group]
        return (sum(r for r, _ in cs) / len(cs), sum(c for _, c in cs) / len(cs))

    def row_nets(self, r: int) -> set[str]:
        return {g for (rr, _), g in self.cells.items() if rr == r and g != "-"}

    def text(self) -> list[str]:
        """The grid, top row first, as a designer reads the layout."""
        return [" ".join(f"{self.cells[(r, c)]:>4}" for c in range(self.cols)) for r in reversed(range(self.rows))]


def plan(p: _params.Params, max_nets_per_row: int = 7, cols: int = COLS) -> Plan:
    """The common-centroid arrangement of the unit cells, from the parameter file's cell counts.

    Positions come in point-symmetric pairs (r, c) / (R-1-r, C-1-c). Groups of an odd cell count (each
    DAC's always-on cell and bit 0) are paired with the other odd group of the same DAC and take the pairs
    nearest the centre; then the groups, largest first, take pairs one at a time, each pair chosen to
    spread the group over rows and columns (fewest cells of the group already in those rows/columns) and
    to keep every row within the drain tracks a unit cell can hold; what is left is dummy cells."""
    want = _groups(p)
    total = sum(want.values())
    rows = 2 * -(-total // (2 * cols))
    free = [((r, c), (rows - 1 - r, cols - 1 - c)) for r in range(rows // 2) for c in range(cols)]
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    free.sort(key=lambda pr: (abs(pr[0][0] - centre[0]) + abs(pr[0][1] - centre[1]), pr[0]))
    cells: dict[tuple[int, int], str] = {}
    odd = [g for g in want if want[g] % 2]
    odd_pairs = []
    for dac in ("f", "z", "r", "x"):
        mine = [g for g in odd if g[0] == dac]
        while len(mine) >= 2:
            odd_pairs.append((mine.pop(0), mine.pop(0)))
        odd = [g for g in odd if g not in [x for pr in odd_pairs for x in pr]]
    while odd:
        odd_pairs.append((odd.pop(0), odd.pop(0) if odd else "-"))
    for a, b in odd_pairs:
        pa, pb = free.pop(0)
        cells[pa], cells[pb] = a, b
    row_n: dict[tuple[str, int], int] = {}
    col_n: dict[tuple[str, int], int] = {}

    def nets(r):
        return {g for (rr, _), g in cells.items() if rr == r and g != "-"}

    for g in sorted(want, key=lambda g: (-(want[g] // 2), g)):
        for _ in range(want[g] // 2):
            def cost(pr):
                (r1, c1), (r2, c2) = pr
                new = sum(1 for r in {r1, r2} if g not in nets(r) and len(nets(r)) >= max_nets_per_row)
                return (new, row_n.get((g, r1), 0) + row_n.get((g, r2), 0),
                        col_n.get((g, c1), 0) + col_n.get((g, c2), 0), free.index(pr))
            best = min(free, key=cost)
            if cost(best)[0]:
                raise PlanError(f"the unit cells cannot be placed with at most {max_nets_per_row} drain nets "
                                f"per row (group {g})")
            free.remove(best)
            for r, c in best:
                cells[(r, c)] = g
                row_n[(g, r)] = row_n.get((g, r), 0) + 1
                col_n[(g, c)] = col_n.get((g, c), 0) + 1
    for pa, pb in free:
        cells[pa] = cells[pb] = "-"
    pl = Plan(rows, cols, cells)
    for g, cs in pl.group_cells().items():
        n_want = want.get(g)
        if g != "-" and len(cs) != n_want:
            raise PlanError(f"internal: group {g} placed {len(cs)} cells of {n_want}")
        if g != "-" and want[g] % 2 == 0 and pl.centroid(g) != centre:
            raise PlanError(f"internal: group {g} is not centred: {pl.centroid(g)} against {centre}")
    return pl


# ---- geometry -----------------------------------------------------------------------------------------

def _up(v: float, grid: float = 0.005) -> float:
    import math
    return round(math.ceil(v / grid - 1e-6) * grid, 3)


class Drawn(magic.Drawn):
    """What draw() made: files, bounding box and the planned grid (read by the layout check)."""


class _Writer(magic.Writer):
    def __init__(self, p: _params.Params, devs: dict, pl: Plan):
        super().__init__(f"{CELL}: unit-cell array, dummies, guard ring, switch bank")
        self.p, self.devs, self.pl = p, devs, pl
        self.unit = devs[("nfet_01v8", p.unit_w_um, p.unit_l_um, 1, 0)]
        self.n_inst = 0

    # -- primitives (R, via1, label: magic.Writer) --
    def via2(self, x, y):
        h = VIA2 / 2
        self.R("metal2", x - V2_M2 / 2, y - TRACK / 2, x + V2_M2 / 2, y + TRACK / 2)
        self.R("metal3", x - M3_PAD / 2, y - M3_PAD / 2, x + M3_PAD / 2, y + M3_PAD / 2)
        self.R("via2", x - h, y - h, x + h, y + h)

    def place(self, dev: magic.Device, name: str, cx: float, cy: float):
        """Put the generated device with its origin (centre) at (cx, cy)."""
        b = dev.bbox
        self.t.box(cx + b[0], cy + b[1], cx + b[0], cy + b[1])
        self.t(dev.gencell(name))
        self.n_inst += 1


def device_specs(p: _params.Params) -> list[tuple]:
    return [("nfet_01v8", p.unit_w_um, p.unit_l_um, 1, 0),
             ("nfet_01v8_lvt", p.switch_w_um, p.switch_l_um, 1, 0),
             ("nfet_01v8_lvt", p.switch_w_um, p.switch_l_um, 0, 1),
             ("nfet_01v8", p.switch_w_um, 0.15, 1, 0),
             ("pfet_01v8", p.switch_w_um, 0.15, 1, 0)]


def draw(folder: Path, p: _params.Params | None = None) -> Drawn:
    """Draw ocf_dac into an emptied folder (a stale .mag would be painted over): .mag, .gds, plan.json.

    The Tcl carries comment lines that name what the lines after them draw (`# cell r,c group`,
    `# dummy r,c`, `# wiring r,c group`, `# guard ring`, `# track r net`, `# end of drawing`); Magic
    ignores them, and tests anchor their planted faults (tests/cases/faults/) on them."""
    p = p or _params.load()
    folder = magic.fresh(folder)
    devs = magic.measure(device_specs(p), folder / "devices")
    unit = devs[("nfet_01v8", p.unit_w_um, p.unit_l_um, 1, 0)]
    pl = plan(p, max_nets_per_row=len(_track_slots(unit)))
    w = _Writer(p, devs, pl)
    magic.begin(w.t, CELL)
    geo = _draw_array(w)
    _draw_switches(w, geo)
    bbox = magic.finish(w.t, folder, CELL)
    return Drawn.save(folder, CELL, bbox, geo)


def _row_levels(u: magic.Device):
    """(tap strip, its contact row, metal1 VSS bar, gate track y) of a row, from the unit device."""
    ch, gt = u.channel, u.gate_top
    tap = (ch[1] - DIFF_SPACE - TAP_H, ch[1] - DIFF_SPACE)
    tap_c = ((tap[0] + tap[1]) / 2 - 0.085, (tap[0] + tap[1]) / 2 + 0.085)
    bar = (tap_c[0] - 0.03, ch[1] - M1_SPACE)
    return tap, tap_c, bar, (gt[1] + gt[3]) / 2


def _track_slots(u: magic.Device) -> list[float]:
    """y of the metal2 drain tracks over a unit cell: between the gate track and the VSS bar, each via's
    metal1 pad on the drain stripe kept clear of the gate contact and of the bar."""
    _, _, bar, gate_y = _row_levels(u)
    y = min(u.gate_top[1] - M1_SPACE - VIA1_PAD / 2, gate_y - TRACK - M2_SPACE)
    slots = []
    while y - VIA1_PAD / 2 >= bar[1] + M1_SPACE - 1e-9:
        slots.append(round(y, 3))
        y -= TRACK + M2_SPACE
    return slots


def _draw_array(w: _Writer) -> dict:
    p, pl, u = w.p, w.pl, w.unit
    R = w.R
    ch, src, drn = u.channel, u.src, u.drn
    # vertical structure of a row (row centre = device origin)
    # p-tap strip under every row (latch-up: every n-diffusion within 15 um of a tap, LU.2), its contacts
    # and the metal1 VSS bar over it that the source stripes reach
    tap, tap_c, bar, gate_y = _row_levels(u)                       # gate_y: metal2 gate track over the contacts
    slots = _track_slots(u)
    # row pitch: metal1 (this row's gate via pad vs the next row's bar), poly ends, diffusion
    q = _up(max(gate_y + VIA1 / 2 + M1_SPACE - bar[0], u.bbox[3] + POLY_TAP - tap[0],
                u.polycont_top + POLYCONT_TAP - tap[0],
                2 * u.bbox[3] + POLY_SPACE, ch[3] - ch[1] + DIFF_SPACE))
    # column pitch: diffusion, and a drain via pad against the next cell's source stripe
    sd = (drn[0] + drn[2]) / 2
    pp = _up(max(u.bbox[2] - u.bbox[0] + DIFF_SPACE, sd + VIA1 / 2 + M1_SPACE - src[0]))
    rows, cols = pl.rows, pl.cols
    # tracks: each row's drain nets in a fixed order (iref first, then I_F, I_Z, I_X)
    order = ["ref", "fon"] + [f"f{k}" for k in range(p.i_f_bits)] + ["zon"] + \
            [f"z{k}" for k in range(p.i_z_bits)] + ["x"]
    row_tracks: dict[int, dict[str, float]] = {}
    for r in range(rows):
        nets = [g for g in order if g in {pl.cells[(r, c)] for c in range(cols)}]
        if len(nets) > len(slots):
            raise PlanError(f"row {r} needs {len(nets)} drain tracks, the unit cell (W = {p.unit_w_um}) "
                            f"holds {len(slots)}")
        row_tracks[r] = {drain_net(g): slots[k] for k, g in enumerate(nets)}

    # -- devices: active cells and the dummy ring (rows -1 and R, columns -1 and C) --
    dummies = [(r, c) for r in range(-1, rows + 1) for c in range(-1, cols + 1)
               if not (0 <= r < rows and 0 <= c < cols)]
    dummies += [rc for rc, g in pl.cells.items() if g == "-"]
    count: dict[str, int] = {}
    placed = []  # (r, c) in drawing order: the active cells, then the dummies
    for (r, c), g in sorted(pl.cells.items()):
        if g == "-":
            continue
        count[g] = count.get(g, 0) + 1
        w.t(f"# cell {r},{c} {g}")
        w.place(u, f"X{template_name(g)}_{count[g]}", c * pp, r * q)
        placed.append((r, c))
    for k, (r, c) in enumerate(sorted(dummies)):
        w.t(f"# dummy {r},{c}")
        w.place(u, f"XDUMMY_{k + 1}", c * pp, r * q)
        placed.append((r, c))

    # -- guard ring (psubdiff + contacts + li + metal1) around everything above --
    y_rows = list(range(-1, rows + 1))
    ring_in = (-pp + u.bbox[0] - RING_GAP, -q + tap[0] - RING_GAP,
               cols * pp + u.bbox[2] + RING_GAP, rows * q + u.bbox[3] + RING_GAP)
    w.t("# guard ring")
    ring = _ring(w, ring_in)

    # -- per cell: source to the VSS bar, drain to its track, gate to the gate track; dummies tied --
    s, d, g = u.src, u.drn, u.gate_top
    for r, c in placed:
        cx, cy = c * pp, r * q
        active = 0 <= r < rows and 0 <= c < cols and pl.cells[(r, c)] != "-"
        w.t(f"# wiring {r},{c} {pl.cells[(r, c)] if active else 'dummy'}")
        R("metal1", cx + s[0], cy + bar[1] - 0.01, cx + s[2], cy + s[1] + 0.01)
        if not active:
            # dummy: gate, source and drain joined by a metal1 band over the top of the device
            R("metal1", cx + s[0], cy + s[3] - 0.2, cx + d[2], cy + g[3])
            continue
        ty = row_tracks[r][drain_net(pl.cells[(r, c)])]
        w.via1(cx + (d[0] + d[2]) / 2, cy + ty, m1="v", m2="h")   # drain to its track
        w.via1(cx, cy + gate_y, m1="h", m2="h")                    # gate to the gate track
    # VSS bars: every row, from ring to ring (metal1 joins the ring's metal1)
    for r in y_rows:
        xa, xb = ring["in"][0] - 0.01, ring["in"][2] + 0.01
        R("psubdiff", xa, r * q + tap[0], xb, r * q + tap[1])
        R("locali", xa, r * q + tap[0], xb, r * q + tap[1])
        R("psubdiffcont", xa + 0.2, r * q + tap_c[0], xb - 0.2, r * q + tap_c[1])
        R("mcon", xa + 0.2, r * q + tap_c[0], xb - 0.2, r * q + tap_c[1])
        R("metal1", xa, r * q + bar[0], xb, r * q + bar[1])

    return {"cell": CELL, "rows": rows, "cols": cols, "pitch_x_um": pp, "pitch_y_um": q,
            "unit_w_um": p.unit_w_um, "unit_l_um": p.unit_l_um,
            "cells": {f"{r},{c}": g for (r, c), g in sorted(pl.cells.items())},
            "dummies": [f"{r},{c}" for r, c in sorted(dummies)],
            "row_tracks": {str(r): v for r, v in row_tracks.items()}, "slots": slots, "gate_y": gate_y,
            "bar": bar, "tap": tap, "ring_inner": ring["in"], "ring_outer": ring["out"], "order": order,
            "drain_x": {f"{r},{c}": c * pp + (drn[0] + drn[2]) / 2 for r, c in placed}}


def _ring(w: _Writer, inner) -> dict:
    x1, y1, x2, y2 = inner
    o = (x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W)
    inset = (RING_W - 0.17) / 2
    for layer, e, width in (("psubdiff", 0, RING_W), ("locali", 0, RING_W), ("metal1", 0, RING_W),
                            ("psubdiffcont", inset, 0.17), ("mcon", inset, 0.17)):
        a = (o[0] + e, o[1] + e, o[2] - e, o[3] - e)
        w.R(layer, a[0], a[1], a[2], a[1] + width)
        w.R(layer, a[0], a[3] - width, a[2], a[3])
        w.R(layer, a[0], a[1], a[0] + width, a[3])
        w.R(layer, a[2] - width, a[1], a[2], a[3])
    return {"in": inner, "out": o}


def _draw_switches(w: _Writer, geo: dict):
    """The steering switches and bit inverters, one bit cell per net in a row under the guard ring, the
    rails, the metal2 tracks of the array and the metal3 verticals that join each net's tracks to its bit
    cell (iref's runs up to the pin at the top).

    A bit cell, left to right on one diffusion row (x from the S switch's centre):
      S  (nfet_01v8_lvt, gate contact on top): line <- S -> n      gate = bit k  (or vdd: always-on, I_X)
      D  (same, gate contact at the bottom):    n <- D -> vdd      gate = bit k inverted
      IN (nfet_01v8, L 0.15) and IP (pfet_01v8, L 0.15, own n-well and n-tap): the bit's inverter.
    metal1: S/D bridge (n), top bar (bit: gates of S, IN, IP), bottom bar (inverted bit: D's gate, IN/IP
    drains). metal2: vdd rail above, the three line rails below, short jumpers. metal3: n up to the array,
    bit down to its pin, S's line down to its rail. A p-tap strip (vss) runs under the row.
    """
    p, t, R = w.p, w.t, w.R
    ds, dd = w.devs[("nfet_01v8_lvt", p.switch_w_um, p.switch_l_um, 1, 0)], \
        w.devs[("nfet_01v8_lvt", p.switch_w_um, p.switch_l_um, 0, 1)]
    dn, dp = w.devs[("nfet_01v8", p.switch_w_um, 0.15, 1, 0)], w.devs[("pfet_01v8", p.switch_w_um, 0.15, 1, 0)]

    def mid(r, k):
        return (r[k] + r[k + 2]) / 2

    # local x of the devices (S at 0) from the diffusion and well rules
    x_d = _up(max(ds.bbox[2] + DIFF_SPACE - dd.bbox[0], 1.7))
    x_n = x_d / 2                                                   # bridge: n's via stack
    x_vdd_d = x_d + mid(dd.drn, 0)                                  # D's drain jumper to the vdd rail
    # bit's via stack on the top bar: its metal3 clear of n's, its metal2 clear of D's vdd jumper
    lo, hi = x_n + M3_PAD + M3_SPACE, x_vdd_d - VIA1 / 2 - M2_SPACE - V2_M2 / 2
    if hi < lo - 1e-9:
        raise PlanError("switch bank: no room between n's and the bit's metal3 (switch sizes?)")
    x_bit = _up((lo + hi) / 2)
    diff_n, diff_p = dn.channel[2] + 0.29, dp.channel[2] + 0.29      # the generators' diffusion half widths
    x_in = _up(x_d + dd.bbox[2] + DIFF_SPACE + diff_n)
    nw_left = x_in + diff_n + NWELL_DIFF
    x_ip = _up(nw_left + NWELL_ENC + diff_p)
    x_tap = x_ip + diff_p + 0.3 + 0.3                               # n-tap (0.6 square) right of IP
    nw_right = x_tap + 0.3 + NWELL_ENC
    pitch = _up(nw_right + NWELL_DIFF + (-ds.bbox[0]) + 0.2)

    # vertical plan of the bank (y from the diffusion row's centre line)
    half_w = (ds.channel[3] - ds.channel[1]) / 2
    y_top_bar = (half_w + 0.16, half_w + 0.39)                      # over the top gate contacts
    y_bot_bar = (-half_w - 0.39, -half_w - 0.16)
    y_vdd = (y_top_bar[1] + 0.2 + M2_SPACE, y_top_bar[1] + 0.6 + M2_SPACE)
    y_tap = (-half_w - 1.34, -half_w - 0.74)                        # p-tap strip (vss)
    y_lines = {}
    y = y_tap[0] - 0.12
    for ln in ("if_line", "iz_line", "ix_line"):
        y_lines[ln] = (y - TRACK, y)
        y -= TRACK + M2_SPACE
    y_pin = y - 0.2

    ring_out = geo["ring_outer"]
    nets = [g for g in geo["order"] if g != "ref"]
    width = pitch * len(nets)
    x0 = (ring_out[0] + ring_out[2]) / 2 - width / 2 + (-ds.bbox[0])
    y0 = _up(ring_out[1] - 0.8 - y_vdd[1])
    xl, xr = ring_out[0], ring_out[2]
    x_iref = x0 + width - pitch + x_n + 2.0                        # right of the last bit cell's n

    # rails: vdd (metal2), p-tap strip (vss), lines (metal2)
    R("metal2", xl, y0 + y_vdd[0], xr, y0 + y_vdd[1])
    for layer, e in (("psubdiff", 0), ("locali", 0), ("metal1", 0), ("psubdiffcont", 0.215), ("mcon", 0.215)):
        R(layer, xl + e, y0 + y_tap[0] + e, xr - e, y0 + y_tap[1] - e)
    for ln, (a, b) in y_lines.items():
        R("metal2", xl, y0 + a, xr, y0 + b)
    # the strip's vss up to the guard ring at both ends (metal1 over the vdd rail's metal2)
    for xa in (xl, xr - 0.6):
        R("metal1", xa, y0 + y_tap[0], xa + 0.6, ring_out[1] + 0.3)

    x_of = {}
    for k, g in enumerate(nets):
        xs = x0 + k * pitch
        x_of[drain_net(g)] = xs + x_n
        line = {"f": "if_line", "z": "iz_line", "x": "ix_line"}[g[0]]
        bit = g if g not in ("fon", "zon", "x") else None
        _bit_cell(w, g, bit, line, xs, y0, ds, dd, dn, dp, x_d, x_n, x_bit, x_in, x_ip, x_tap,
                  nw_left, nw_right, y_top_bar, y_bot_bar, y_vdd, y_tap, y_lines, y_pin)
    x_of["iref"] = x_iref

    # array tracks and the metal3 verticals
    pp, q = geo["pitch_x_um"], geo["pitch_y_um"]
    top_y, low_y = {}, {}
    for r, tracks in geo["row_tracks"].items():
        r = int(r)
        cy = r * q
        for net, ty in tracks.items():
            xs = [geo["drain_x"][f"{r},{c}"] for c in range(geo["cols"])
                  if drain_net(geo["cells"][f"{r},{c}"]) == net and geo["cells"][f"{r},{c}"] != "-"]
            xs.append(x_of[net])
            t(f"# track {r} {net}")
            R("metal2", min(xs) - 0.2, cy + ty - TRACK / 2, max(xs) + 0.2, cy + ty + TRACK / 2)
            w.via2(x_of[net], cy + ty)
            top_y[net] = max(top_y.get(net, -1e9), cy + ty)
            low_y[net] = min(low_y.get(net, 1e9), cy + ty)
        # gate track: every active cell's gate, out to iref's vertical
        gx = [c * pp for c in range(geo["cols"]) if geo["cells"][f"{r},{c}"] != "-"] + [x_iref]
        gy = cy + geo["gate_y"]
        R("metal2", min(gx) - 0.2, gy - TRACK / 2, max(gx) + 0.2, gy + TRACK / 2)
        w.via2(x_iref, gy)
        low_y["iref"] = min(low_y.get("iref", 1e9), gy)
    for net, x in x_of.items():
        if net == "iref":  # from its lowest track up to the pin at the top edge
            R("metal3", x - M3_PAD / 2, low_y[net] - M3_PAD / 2, x + M3_PAD / 2, ring_out[3] + 0.5)
        else:              # from its bit cell's via stack up to its highest track
            R("metal3", x - M3_PAD / 2, y0 - M3_PAD / 2, x + M3_PAD / 2, top_y[net] + M3_PAD / 2)

    # pins, in the template's order: iref f0.. z0.. if_line iz_line ix_line vdd vss
    idx = 1
    ytop = ring_out[3] + 0.5
    w.label("iref", "metal3", x_iref - M3_PAD / 2, ytop - 0.5, x_iref + M3_PAD / 2, ytop, idx)
    idx += 1
    for dac, bits in (("f", p.i_f_bits), ("z", p.i_z_bits)):
        for k in range(bits):
            xb = x_of[f"n{dac}{k}"] - x_n + x_bit
            w.label(f"{dac}{k}", "metal3", xb - M3_PAD / 2, y0 + y_pin, xb + M3_PAD / 2, y0 + y_pin + 0.5, idx)
            idx += 1
    for ln, (a, b) in y_lines.items():
        w.label(ln, "metal2", xr - 0.5, y0 + a, xr, y0 + b, idx)
        idx += 1
    w.label("vdd", "metal2", xr - 0.5, y0 + y_vdd[0], xr, y0 + y_vdd[1], idx, use="power")
    idx += 1
    w.label("vss", "metal1", ring_out[0], (ring_out[1] + ring_out[3]) / 2, ring_out[0] + RING_W,
            (ring_out[1] + ring_out[3]) / 2 + 0.5, idx, use="ground")
    geo.update({"x_of": x_of, "bank_pitch_um": pitch, "bank_y0": y0})


def _bit_cell(w, g, bit, line, xs, y0, ds, dd, dn, dp, x_d, x_n, x_bit, x_in, x_ip, x_tap,
              nw_left, nw_right, y_top_bar, y_bot_bar, y_vdd, y_tap, y_lines, y_pin):
    R = w.R

    def at(dev, x):  # origin that puts the device's channel centre on the row line
        return xs + x, y0 - (dev.channel[1] + dev.channel[3]) / 2

    sx, sy = at(ds, 0.0)
    w.place(ds, f"XS{g if g != 'x' else 'X'}", sx, sy)
    hw = (ds.channel[3] - ds.channel[1]) / 2
    row = (y0 - hw, y0 + hw)
    # S's source stripe (line): via1 + via2, metal3 down to its line rail
    xsl = sx + (ds.src[0] + ds.src[2]) / 2
    w.via1(xsl, y0, m1="v", m2="h")
    w.via2(xsl, y0)
    yl = y0 + (y_lines[line][0] + y_lines[line][1]) / 2
    R("metal3", xsl - M3_PAD / 2, yl - M3_PAD / 2, xsl + M3_PAD / 2, y0 + M3_PAD / 2)
    w.via2(xsl, yl)
    # n: via stack on S's drain stripe (always-on) or on the S/D bridge
    xn = xs + x_n
    if bit is None:
        R("metal1", sx + ds.drn[0], row[0], xn + VIA1 / 2, row[1])
        w.via1(xn, y0, m1="v", m2="h")
        w.via2(xn, y0)
        # gate to vdd: via1 on the top contact, metal2 up to the rail
        gy = sy + (ds.gate_top[1] + ds.gate_top[3]) / 2
        w.via1(sx, gy, m1="h", m2="v")
        R("metal2", sx - VIA1 / 2, gy, sx + VIA1 / 2, y0 + y_vdd[0] + 0.01)
        return
    dx, dy = at(dd, x_d)
    w.place(dd, f"XD{g}", dx, dy)
    R("metal1", sx + ds.drn[0], row[0], dx + dd.src[2], row[1])        # S/D bridge = n
    w.via1(xn, y0, m1="v", m2="h")
    w.via2(xn, y0)
    # D's drain to vdd
    xdv = dx + (dd.drn[0] + dd.drn[2]) / 2
    w.via1(xdv, y0, m1="v", m2="v")
    R("metal2", xdv - VIA1 / 2, y0, xdv + VIA1 / 2, y0 + y_vdd[0] + 0.01)
    # inverter
    nx_, ny_ = at(dn, x_in)
    w.place(dn, f"XIN{g}", nx_, ny_)
    px_, py_ = at(dp, x_ip)
    w.place(dp, f"XIP{g}", px_, py_)
    # top bar (bit): S, IN and IP gate contacts
    R("metal1", sx + ds.gate_top[0], y0 + y_top_bar[0], px_ + dp.gate_top[2], y0 + y_top_bar[1])
    for dev, ox, oy in ((ds, sx, sy), (dn, nx_, ny_), (dp, px_, py_)):
        gt = dev.gate_top
        R("metal1", ox + gt[0], min(oy + gt[1], y0 + y_top_bar[0]), ox + gt[2], max(oy + gt[3], y0 + y_top_bar[1]))
    xb = xs + x_bit
    yb = y0 + (y_top_bar[0] + y_top_bar[1]) / 2
    w.via1(xb, yb, m1="h", m2="h")
    w.via2(xb, yb)
    R("metal3", xb - M3_PAD / 2, y0 + y_pin, xb + M3_PAD / 2, yb + M3_PAD / 2)
    # bottom bar (inverted bit): D's bottom gate contact to IN's drain; IN's drain to IP's source
    gb = dd.gate_bot
    R("metal1", dx + gb[0], dy + gb[1], dx + gb[2], dy + gb[3])
    xin_d = nx_ + dn.drn[2]
    R("metal1", dx + gb[0], y0 + y_bot_bar[0], xin_d, y0 + y_bot_bar[1])
    R("metal1", nx_ + dn.drn[0], y0 + y_bot_bar[0], xin_d, row[1])
    R("metal1", nx_ + dn.drn[0], row[0], px_ + dp.src[2], row[1])
    # IN's source to the p-tap strip (metal2 jumper over the bottom bar)
    xis = nx_ + (dn.src[0] + dn.src[2]) / 2
    yt = y0 + (y_tap[0] + y_tap[1]) / 2
    w.via1(xis, y0, m1="v", m2="v")
    w.via1(xis, yt, m1="v", m2="v")
    R("metal2", xis - VIA1 / 2, yt, xis + VIA1 / 2, y0)
    # n-well with its tap; IP's drain and the tap to the vdd rail
    R("nwell", xs + nw_left, y0 - 0.75, xs + nw_right, y0 + y_vdd[1] - 0.2)
    xt = xs + x_tap
    for layer, e in (("nsubdiff", 0.3), ("locali", 0.3), ("metal1", 0.3), ("nsubdiffcont", 0.085), ("mcon", 0.085)):
        R(layer, xt - e, y0 - e, xt + e, y0 + e)
    R("metal1", px_ + dp.drn[0], row[0], xt, row[1])
    w.via1(xt, y0, m1="v", m2="v")
    R("metal2", xt - VIA1 / 2, y0, xt + VIA1 / 2, y0 + y_vdd[0] + 0.01)


def lvs_reference(rendered: str, p: _params.Params, n_dummies: int) -> str:
    """The schematic view LVS compares with: the rendered ocf_dac subcircuit (text holding it) plus the
    layout's dummy unit cells (every terminal on vss), sized from the same parameters."""
    end = f".ends {CELL}"
    if rendered.count(end) != 1:
        raise PlanError(f"the rendered schematic has no single '{end}' line")
    dummies = (f"* dummy unit cells of the layout (gate, source, drain and body on vss)\n"
               f"XDUMMY vss vss vss vss sky130_fd_pr__nfet_01v8 W={p.unit_w_um} L={p.unit_l_um} m={n_dummies}\n")
    return rendered.replace(end, dummies + end)
