"""ocf_filtcap drawn from Python-written Magic Tcl: the bias references' noise filters (templates/_devices.j2
`filt`: XCFZ, XCFR, XCFX of ocf_bias), pfet_01v8 accumulation capacitors, as one compact array.

What is drawn comes from the rendered netlist (ocfilter.spice.j2 at the given parameters): every XCF<name>
line of ocf_bias is one filter -- gate on its high node, drain, source and bulk on its low node, n = m
fingers of W x L (m = filt_<name>_m x core_m; a filter whose count is 0 has no line and is not drawn, and
its nets are then not pins). The filters share W and L; each has its own finger count. Nothing of the design
is typed here; the only numbers are the kit's design rules (comments name them).

The array is a grid of `cols` finger columns. A filter of n fingers is drawn as q rows of c fingers (c <=
cols, q = n // c), in blocks of at most mmax rows, each one call of the kit's generator (`magic::gencell
sky130::sky130_fd_pr__pfet_01v8`, nf c x m rows; instances XCF<name>, XCF<name>_2, ...), and, when c does not
divide n, one more row of the r = n - q c fingers left (nf r x m 1, instance XCF<name>_row) above or below
them. mmax keeps the latch-up rule LU.3 (every p-diffusion within LU_REACH of an n-tap contact, as Magic
grows the taps' reach in x and y; Pitch.tap_reach): the taps are the guard ring only, so a block wider than a
few fingers may have few rows (at W = L = 10 um the law allows any number of rows up to 3 fingers wide and 2
rows from 4 fingers; Magic's LU.3 passes 3 x 5, 4 x 2 and flags 4 x 3). The generator shares
the source/drain diffusion between fingers (doverlap 1) and the poly-contact row between rows (poverlap 1),
and draws the n-well and an n-tap guard ring (the bulk) with metal1 on its top and bottom sides (viagt /
viagb).

The blocks are stacked bottom to top, each starting at a finger column of the grid (so their finger and
source/drain columns line up). Blocks on one low node (a filter's blocks; R and X on lift) share the n-well:
each overlaps the one below on a shared guard-ring side (same net), and of two such neighbours one spans the
other's columns; when their widths differ the narrower one's shared side is drawn bare (no tap contacts, no
metal1: bare_sides) and the wider one's contacts serve both. A block on another low node (Z on iz_line)
starts a well of its own, the n-well spacing (nwell.2a) above. plan() reads the generator's size law from
three small probes (Pitch), tries every cols and, per filter, its lowest splits, and keeps the smallest box
(its aspect at most ASPECT_MAX when any plan allows it) that can be wired (below); the order of the filters
(those on one low node kept together) and where a row of r goes only decide whether it can be wired, not the
box.

Wiring (metal1 and metal2 only, so the MIM, whose bottom plate is metal3, may be drawn over the array):
  * gate: metal1 bridges join the fingers' poly-contact bars along every poly row (the poly of a finger
    runs through all its rows). Each filter takes its gate out on ONE metal2 line at a finger column of its
    own (its "spine"), with a via1 on a poly-contact bar of each of its blocks at that column: the bottom
    filter down from its bottom rows to the bottom edge, every other filter up from its top rows to the top
    edge, crossing the blocks above it on metal2 over their gates (never over their source/drain columns).
    The up-going filters' spines are on distinct columns; a block is placed so that its filter's spine
    column is one of its fingers.
  * source/drain and bulk: a via1 on every source/drain stripe, one metal2 vertical per source/drain
    column from the guard ring's bottom side to its top side (a via1 on each): source, drain and n-well are
    one net, the filter's low node.
  * pins (labels and ports, in PORTS order, only the nets of the drawn filters: ports()): the bottom filter's
    gate and low node at the bottom edge, the others' gates and the top filter's low node at the top edge,
    all on metal2 inside the n-wells' box.
"""
from __future__ import annotations

import functools
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ocfilter import params as _params
from ocfilter import spice
from ocfilter.layout import magic

CELL = "ocf_filtcap"
SUBCKT = "ocf_bias"          # the subcircuit whose XCF<name> lines are the filters
PORTS = ("vdd", "iz_line", "vr", "vx", "lift")   # the pins, in this order, of the nets the drawn filters use
KIND = "pfet_01v8"
ASPECT_MAX = 2.0             # plan(): the box's longer side over its shorter, when some plan allows it
SPLITS_PER_FILTER = 4        # plan(): the splits of each filter tried per column count, best heights first

# ---- design rules of the kit used for the wiring (sky130 periphery rules, um) ----------------------------
M1_SPACE, M2_SPACE = magic.M1_SPACE, magic.M2_SPACE   # m1.2, m2.2
NWELL_SPACE = 1.27   # nwell.2a: n-wells on different nets
VIA1, VIA1_PAD = magic.VIA1, magic.VIA1_PAD   # via1 with its enclosure, and its metal pad (magic.Writer.via1)
M2_W = 0.26          # metal2 wires: a via1 with its 0.055 enclosure (m2.4) across them

_FILT = re.compile(r"^XCF(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$")

Rect = tuple[float, float, float, float]


class PlanError(ValueError):
    """The filters of the rendered netlist cannot be drawn by this generator."""


@dataclass(frozen=True)
class Filter:
    name: str        # Z, R, X (instance XCF<name>)
    gate: str        # high node
    low: str         # drain = source = bulk
    w: float
    l: float
    n: int           # fingers (m of the netlist line)
    line: str        # the rendered instance line


def filters(rendered: str) -> list[Filter]:
    """The XCF<name> lines of ocf_bias in the rendered block netlist, in their order. Raises PlanError
    unless each is a pfet_01v8 with drain, source and bulk on one net, an integer m, and nets among PORTS."""
    out, inside = [], None
    for ln in rendered.splitlines():
        if ln.startswith(".subckt "):
            inside = ln.split()[1]
        elif ln.startswith(".ends"):
            inside = None
        if inside != SUBCKT:
            continue
        m = _FILT.match(ln)
        if not m:
            continue
        name, d, g, s, b, kind, w, l, rest = m.groups()
        if kind != KIND:
            raise PlanError(f"XCF{name} is a {kind}, the array draws {KIND}")
        if not d == s == b:
            raise PlanError(f"XCF{name}: drain, source and bulk are {d}, {s}, {b}: not a MOS capacitor")
        mm = re.search(r"\bm=(\S+)", rest)
        n = float(mm.group(1)) if mm else 1.0
        if n != int(n) or n < 1:
            raise PlanError(f"XCF{name}: m = {n} is not a whole number of fingers")
        for net in (g, d):
            if net not in PORTS:
                raise PlanError(f"XCF{name}: net {net} is not a pin of {CELL} {PORTS}")
        out.append(Filter(name, g, d, float(w), float(l), int(n), ln.strip()))
    if not out:
        raise PlanError(f"the rendered netlist has no XCF* line in {SUBCKT} (filt_*_m all 0?): nothing to draw")
    return out


def ports(fs: list[Filter]) -> list[str]:
    """The pins of the array drawn for filters fs: the nets of PORTS that a filter uses, in PORTS order."""
    nets = {f.gate for f in fs} | {f.low for f in fs}
    return [n for n in PORTS if n in nets]


def lvs_reference(rendered: str) -> str:
    """The schematic LVS compares ocf_filtcap with: a subcircuit with the pins of ports() holding the rendered
    netlist's XCF* lines as they are (their nets are the pins' names already)."""
    fs = filters(rendered)
    return "\n".join([f"* {CELL}: the bias filters of the rendered {SUBCKT} (ocfilter.layout.filtcap.lvs_reference)",
                      f".subckt {CELL} {' '.join(ports(fs))}", *[f.line for f in fs], f".ends {CELL}", ""])


# ---- the generated blocks ---------------------------------------------------------------------------------

def gencell(f: Filter, nf: int, m: int, name: str, top: bool = True, bot: bool = True) -> str:
    """The kit generator's call for filter f as nf fingers x m rows, guard ring with metal1 top and bottom.
    top / bot False: that side of the guard ring without its tap contacts and metal1 (gtc / gbc 0, viagt /
    viagb 0; its diffusion and li stay), for a block whose side lies on a wider block's side (the wider
    one's contacts serve both; two cells' contact rows that only partly coincide would break the rules)."""
    return (f"magic::gencell sky130::sky130_fd_pr__{KIND} {name} w {magic.f(f.w)} l {magic.f(f.l)} nf {nf} m {m} "
            f"guard 1 poverlap 1 doverlap 1 topc 1 botc 1 full_metal 1 viagt {100 if top else 0} "
            f"viagb {100 if bot else 0} viagl 0 viagr 0 gtc {int(top)} gbc {int(bot)}")


@dataclass(frozen=True)
class Block:
    """One generated nf x m device, in its cell's coordinates (origin: its centre), read from the .mag."""
    nf: int
    m: int
    bbox: Rect
    channels: tuple[Rect, ...]
    sd: tuple[Rect, ...]          # metal1 on each source/drain stripe
    bars: tuple[Rect, ...]        # metal1 on each finger's poly contact, every poly row
    ring_bot: Rect                # metal1 on the guard ring's bottom side
    ring_top: Rect
    fixed: Rect                   # the cell's FIXED_BBOX: Magic places the cell by it (the ring's centre lines)
    pdiff: tuple[Rect, ...] = ()  # p-diffusion (pdiff, pdiffc): the source/drain stripes
    taps: tuple[Rect, ...] = ()   # the n-tap contact regions (nsubdiffcont) of the guard ring

    @property
    def gate_um2(self) -> float:
        return sum((c[2] - c[0]) * (c[3] - c[1]) for c in self.channels)

    @property
    def fingers(self) -> list[float]:
        """x of each finger's centre, left to right."""
        return sorted({round((c[0] + c[2]) / 2, 4) for c in self.channels})

    @property
    def sd_x(self) -> list[float]:
        return sorted({round((r[0] + r[2]) / 2, 4) for r in self.sd})

    @property
    def ring_bot_y(self) -> float:
        """y of the centre line of the guard ring's bottom side (its metal1)."""
        return round((self.ring_bot[1] + self.ring_bot[3]) / 2, 4)

    @property
    def ring_top_y(self) -> float:
        return round((self.ring_top[1] + self.ring_top[3]) / 2, 4)

    @property
    def rows_y(self) -> list[float]:
        """y of each poly row (the bars' centres), bottom to top."""
        return sorted({round((r[1] + r[3]) / 2, 4) for r in self.bars})


def _block(nf: int, m: int, layers: dict, fixed: Rect) -> Block:
    chans = tuple(sorted(layers.get("pmos", [])))
    if len(chans) != nf * m:
        raise magic.LayoutError(f"generated {KIND} nf {nf} m {m}: {len(chans)} channels, not {nf * m}")
    m1 = magic.components(layers.get("metal1", []) + layers.get("viali", []))
    sd = tuple(sorted(r for r in m1 if any(magic.overlaps(r, c) for c in layers.get("pdiffc", []))))
    bars = tuple(sorted(r for r in m1 if any(magic.overlaps(r, c) for c in layers.get("polycont", []))))
    ring = [r for r in m1 if any(magic.overlaps(r, c) for c in layers.get("nsubdiffcont", []))]
    if len(sd) != (nf + 1) * m or len(bars) != nf * (m + 1) or len(ring) != 2:
        raise magic.LayoutError(f"generated {KIND} nf {nf} m {m}: {len(sd)} source/drain stripes, {len(bars)} "
                                f"gate bars, {len(ring)} guard-ring metal1 sides: not the planned device")
    ring.sort(key=lambda r: r[1])
    return Block(nf, m, magic.hull(r for rs in layers.values() for r in rs), chans, sd, bars, ring[0], ring[1], fixed,
                 tuple(sorted(layers.get("pdiff", []) + layers.get("pdiffc", []))),
                 tuple(sorted(layers.get("nsubdiffcont", []))))


def probe(f: Filter, shapes: list[tuple[int, int]], folder: Path) -> dict[tuple[int, int], Block]:
    """Generate filter f's device at each (nf, m) once in an empty folder and read back its geometry."""
    mags = magic.probe([gencell(f, nf, m, "XP") for nf, m in shapes], folder, "filter capacitor")
    return {shape: _block(*shape, magic.parse_mag(mag), magic.fixed_bbox(mag)) for shape, mag in zip(shapes, mags)}


# ---- the arrangement --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pitch:
    """The generator's size law at one W x L, read from probes (pitch_of): a block of nf fingers x m rows
    has a bounding box (its n-well) w0 + nf px wide and h0 + m py high, centred on its cell's origin, and two
    blocks on one n-well stacked with their guard-ring sides coinciding overlap by `shared` (the n-well's
    reach past the ring side's centre line, at the top of the lower block plus at the bottom of the upper).
    For the latch-up rule: the guard ring's tap contacts start `tap_in` inside the box on every side, and a
    block's p-diffusion is a stripe `sd_half` either side of each source/drain column, `row_half` either
    side of each row's centre (rows py apart)."""
    px: float
    py: float
    w0: float
    h0: float
    shared: float
    tap_in: float = 0.0
    sd_half: float = 0.0
    row_half: float = 0.0

    def width(self, nf: int) -> float:
        return self.w0 + nf * self.px

    def height(self, m: int) -> float:
        return self.h0 + m * self.py

    def tap_reach(self, nf: int, m: int) -> float:
        """The largest distance (the larger of dx and dy, as Magic grows the taps' reach) from a point of the
        block's p-diffusion to the nearest of its guard ring's tap contacts: min(the stripe point nearest the
        centre to the side contacts, the row point nearest the centre to the top and bottom ones). The
        source/drain columns sit at (k - nf / 2) px, k = 0..nf, the rows at (j - (m - 1) / 2) py."""
        dx = self.width(nf) / 2 - self.tap_in - _nearest0(0.0 if nf % 2 == 0 else self.px / 2, self.sd_half)
        dy = self.height(m) / 2 - self.tap_in - _nearest0(0.0 if m % 2 == 1 else self.py / 2, self.row_half)
        return min(dx, dy)

    def rows_max(self, nf: int, limit: int) -> int:
        """The most rows (up to limit) a block of nf fingers may have under the latch-up rule (0: none; the
        reach does not fall as rows are added)."""
        if self.tap_reach(nf, limit) <= LU_REACH + 1e-9:
            return limit
        m = 0
        while self.tap_reach(nf, m + 1) <= LU_REACH + 1e-9:
            m += 1
        return m


def _nearest0(c: float, half: float) -> float:
    """|y| of the point of [c - half, c + half] nearest 0."""
    return 0.0 if abs(c) <= half else abs(c) - half


PITCH_SHAPES = ((1, 1), (2, 1), (1, 2))


def pitch_of(blocks: dict[tuple[int, int], Block]) -> Pitch:
    """The size law from the probed blocks of PITCH_SHAPES."""
    b11, b21, b12 = (blocks[s] for s in PITCH_SHAPES)
    wd = lambda b: b.bbox[2] - b.bbox[0]                                  # noqa: E731
    ht = lambda b: b.bbox[3] - b.bbox[1]                                  # noqa: E731
    px, py = wd(b21) - wd(b11), ht(b12) - ht(b11)
    shared = (b11.bbox[3] - b11.ring_top_y) + (b11.ring_bot_y - b11.bbox[1])
    if not b11.taps or not b11.pdiff:
        raise magic.LayoutError(f"generated {KIND} nf 1 m 1: no tap contact or p-diffusion read")
    # how far inside the box each side's tap contacts end (their inner edge), the largest of the sides
    tap_in = max(min(b11.bbox[2] - t[0], t[2] - b11.bbox[0], b11.bbox[3] - t[1], t[3] - b11.bbox[1]) for t in b11.taps)
    pd = magic.hull(b11.pdiff)
    sd_half = max(abs(pd[0]), abs(pd[2])) - max(abs(x) for x in b11.sd_x)
    row_half = max(abs(pd[1]), abs(pd[3]))
    return Pitch(round(px, 4), round(py, 4), round(wd(b11) - px, 4), round(ht(b11) - py, 4), round(shared, 4),
                 round(tap_in, 4), round(sd_half, 4), round(row_half, 4))


LU_REACH = 15.0      # LU.3: p-diffusion within 15 um of an n-tap (Magic: the taps' reach grown 15 um in x and y)


def check_pitch(pitch: Pitch, blocks: dict[tuple[int, int], Block]):
    """The probed blocks have the sizes the law gives (LayoutError if the generator draws otherwise: the plan
    would then not be the smallest), their source/drain columns px apart."""
    for (nf, m), b in blocks.items():
        got = (b.bbox[2] - b.bbox[0], b.bbox[3] - b.bbox[1])
        if abs(got[0] - pitch.width(nf)) > 2e-3 or abs(got[1] - pitch.height(m)) > 2e-3 or \
                any(abs(v - u - pitch.px) > 2e-3 for u, v in zip(b.sd_x, b.sd_x[1:])):
            raise magic.LayoutError(f"generated {KIND} nf {nf} m {m}: {got[0]:.3f} x {got[1]:.3f} um, the probes' "
                                    f"law says {pitch.width(nf):.3f} x {pitch.height(m):.3f} (pitch {pitch.px})")


@dataclass(frozen=True)
class Split:
    """A filter of n fingers as q rows of c fingers, in blocks of at most mmax rows (the latch-up rule), and,
    when c does not divide n, one more row of the r = n - q c fingers left (a block of its own); all on the
    filter's n-well, each block sharing a guard-ring side with the next."""
    c: int
    q: int
    r: int
    mmax: int

    @property
    def rows(self) -> list[int]:
        """Rows of each block of c fingers."""
        return [self.mmax] * (self.q // self.mmax) + ([self.q % self.mmax] if self.q % self.mmax else [])

    def height(self, pitch: Pitch) -> float:
        hs = [pitch.height(m) for m in self.rows] + ([pitch.height(1)] if self.r else [])
        return sum(hs) - (len(hs) - 1) * pitch.shared


def splits(n: int, cols: int, pitch: Pitch) -> list[Split]:
    """Every split of n fingers with rows of at most cols fingers whose blocks keep the latch-up rule, the
    lowest first (then fewer blocks, then the wider)."""
    return [s for s in _splits(n, pitch) if s.c <= cols]


@functools.lru_cache(maxsize=256)
def _splits(n: int, pitch: Pitch) -> tuple[Split, ...]:
    out = []
    for c in range(1, n + 1):
        mmax = pitch.rows_max(c, n // c)
        if mmax and (n % c == 0 or pitch.rows_max(n % c, 1)):
            out.append(Split(c, n // c, n % c, mmax))
    return tuple(sorted(out, key=lambda s: (round(s.height(pitch), 4), len(s.rows) + (s.r > 0), -s.c)))


@dataclass(frozen=True)
class Piece:
    """One block of the plan: filter f's nf x m fingers, its first finger on column col of the grid."""
    f: Filter
    inst: str        # XCF<name> (its first block of c), XCF<name>_<k> (the k-th), XCF<name>_row (the row of r)
    nf: int
    m: int
    col: int

    @property
    def cols(self) -> range:
        return range(self.col, self.col + self.nf)


@dataclass
class Plan:
    cols: int                     # finger columns of the grid
    pieces: list[Piece]           # bottom to top
    spine: dict[str, int]         # filter name -> finger column of its gate line
    width: float                  # the box by the size law (um)
    height: float

    @property
    def area_um2(self) -> float:
        return self.width * self.height

    @property
    def order(self) -> list[Filter]:
        """The filters bottom to top (the first one's gate leaves at the bottom edge)."""
        out = []
        for pc in self.pieces:
            if pc.f not in out:
                out.append(pc.f)
        return out

    @property
    def shapes(self) -> list[tuple[int, int]]:
        return sorted({(pc.nf, pc.m) for pc in self.pieces})


def _nest(a: Piece, b: Piece) -> bool:
    """One block's columns hold the other's (blocks sharing a guard-ring side)."""
    return (a.col <= b.col and b.cols[-1] <= a.cols[-1]) or (b.col <= a.col and a.cols[-1] <= b.cols[-1])


def orders(fs: list[Filter]) -> list[list[Filter]]:
    """The stacking orders that keep the filters of one low node together, the netlist's order first."""
    groups: dict[str, list[Filter]] = {}
    for f in fs:
        groups.setdefault(f.low, []).append(f)
    out = []
    for gs in itertools.permutations(groups.values()):
        for inner in itertools.product(*(itertools.permutations(g) for g in gs)):
            o = [f for g in inner for f in g]
            if o not in out:
                out.append(o)
    return out


def arrange(order: list[Filter], split: dict[str, Split], cols: int) -> tuple[list[Piece], dict[str, int]] | None:
    """Blocks and spine columns for the filters stacked in order, each split as given, on a grid of cols
    columns; None if they cannot be wired: the up-going spines (every filter but the first) on distinct
    columns, each filter's blocks holding its spine column, blocks sharing a guard-ring side nesting.
    Tried first: every block at column 0, the spines on the lowest free columns, a row of r on top."""
    k = len(order)
    spine: dict[str, int] = {}

    def rec(i: int, pieces: list[Piece]):
        if i == k:
            return list(pieces)
        f, sp = order[i], split[order[i].name]
        for o in range(0, min(cols - sp.c, k - 1) + 1):
            for s in range(o, min(o + sp.c, o + k)):
                if i > 0 and s in [spine[g.name] for g in order[1:i]]:
                    continue
                main = [Piece(f, f"XCF{f.name}" + (f"_{j + 1}" if j else ""), sp.c, m, o)
                        for j, m in enumerate(sp.rows)]
                opts = [main]
                if sp.r:
                    rows = [Piece(f, f"XCF{f.name}_row", sp.r, 1, rc)
                            for rc in range(max(o, s - sp.r + 1), min(o + sp.c - sp.r, s) + 1)]
                    opts = [main + [rw] for rw in rows] + [[rw] + main for rw in rows]
                for new in opts:
                    if pieces and pieces[-1].f.low == f.low and not _nest(pieces[-1], new[0]):
                        continue
                    spine[f.name] = s
                    got = rec(i + 1, pieces + new)
                    if got:
                        return got
                    del spine[f.name]
        return None

    got = rec(0, [])
    return (got, dict(spine)) if got else None


def plan(fs: list[Filter], pitch: Pitch) -> Plan:
    """The smallest box over every column count and each filter's best splits (aspect at most ASPECT_MAX if
    any plan allows it) that arrange() can wire."""
    if len({(f.w, f.l) for f in fs}) != 1:
        raise PlanError("the filters are not all of one W x L: the array's columns would not line up")
    if len({f.gate for f in fs}) != len(fs) or {f.gate for f in fs} & {f.low for f in fs}:
        raise PlanError(f"gates {[f.gate for f in fs]}, low nodes {[f.low for f in fs]}: each filter needs a "
                        "gate net of its own, none of them a low node")
    lows = {f.low for f in fs}
    if len(lows) > 2:
        raise PlanError(f"low nodes {sorted(lows)}: the pins reach two wells (bottom and top) at most")
    n_shared = len(fs) - len(lows)                                    # filter-to-filter shared ring sides
    cands = []
    for cols in range(1, max(max(f.n for f in fs), len(fs)) + 1):
        opts = [splits(f.n, cols, pitch)[:SPLITS_PER_FILTER] for f in fs]
        combos = sorted(itertools.product(*opts), key=lambda c: round(sum(s.height(pitch) for s in c), 4))
        for combo in combos:
            split = {f.name: s for f, s in zip(fs, combo)}
            for order in orders(fs):
                got = arrange(order, split, cols)
                if got:
                    break
            if not got:
                continue
            pieces, spine = got
            width = pitch.width(max(pc.cols[-1] for pc in pieces) + 1)
            height = (sum(s.height(pitch) for s in combo) - n_shared * pitch.shared
                      + (len(lows) - 1) * NWELL_SPACE)
            cands.append(Plan(cols, pieces, spine, round(width, 4), round(height, 4)))
            break
    if not cands:
        raise PlanError(f"no arrangement of the filters {[(f.name, f.n) for f in fs]} can be wired")
    ok = [c for c in cands if max(c.width, c.height) / min(c.width, c.height) <= ASPECT_MAX] or cands
    return min(ok, key=lambda c: (round(c.area_um2, 3), c.cols))


def place(pl: Plan, blocks: dict[tuple[int, int], Block], pitch: Pitch) -> tuple[list[tuple[float, float]], Rect]:
    """Each piece's block centre (bottom to top) and the box (the blocks' hull): finger column j at x
    (j - (cols - 1) / 2) px; a block on the low node of the one below shares its guard-ring side, one on
    another low node starts NWELL_SPACE above the one below."""
    xs, out = [], []
    for i, pc in enumerate(pl.pieces):
        b = blocks[(pc.nf, pc.m)]
        cx = (pc.col - (pl.cols - 1) / 2) * pitch.px - b.fingers[0]
        if i == 0:
            cy = 0.0
        else:
            pb, (_, py) = blocks[(pl.pieces[i - 1].nf, pl.pieces[i - 1].m)], out[-1]
            if pl.pieces[i - 1].f.low == pc.f.low:
                cy = py + pb.ring_top_y - b.ring_bot_y                    # ring sides coincide
            else:
                cy = py + pb.bbox[3] + NWELL_SPACE - b.bbox[1]
        out.append((round(cx, 4), round(cy, 4)))
        xs.append(tuple(round(v, 4) for v in (cx + b.bbox[0], cy + b.bbox[1], cx + b.bbox[2], cy + b.bbox[3])))
    return out, magic.hull(xs)


# ---- drawing ----------------------------------------------------------------------------------------------

class Drawn(magic.Drawn):
    """What draw() made: files, bounding box, gate area and the plan (read by the tests and the area model)."""

    @property
    def gate_um2(self) -> float:
        """The drawn channels' area (um^2), the sum over the blocks of the plan."""
        return self.plan["gate_um2"]


def check_clearances(b: Block):
    """The wiring's assumptions about the generated device, checked (PlanError if the kit draws otherwise):
    bridges and gate-bar vias clear of the source/drain stripes' ends, ring vias clear of the outer bars."""
    rows = b.rows_y
    bar_h = {round((r[1] + r[3]) / 2, 4): (r[3] - r[1]) / 2 for r in b.bars}
    for y in rows:
        ends = [s for s in b.sd]
        gap = min(min(abs(s[1] - y), abs(s[3] - y)) for s in ends)
        if gap - max(bar_h[y], VIA1 / 2) < M1_SPACE - 1e-6:
            raise PlanError(f"poly row at y {y}: a gate via pad would sit within {M1_SPACE} um of a "
                            "source/drain stripe")
    for ring, bar_y in ((b.ring_bot, rows[0]), (b.ring_top, rows[-1])):
        ry = (ring[1] + ring[3]) / 2
        if abs(ry - bar_y) - VIA1 / 2 - bar_h[bar_y] < M1_SPACE - 1e-6:
            raise PlanError("guard-ring via pad too near the outer gate bar")


def wire_block(w: magic.Writer, b: Block, cy: float, name: str, cx: float = 0.0):
    """The wiring of one placed block (centre (cx, cy)) on metal1 and metal2: the gate bars bridged along
    every poly row; a via1 on every source/drain stripe and one metal2 vertical per source/drain column from
    the guard ring's bottom side to its top side (a via1 on each), so source, drain and n-well are one net."""
    t = w.t
    ring_y = (b.ring_bot_y, b.ring_top_y)
    t(f"# bridges {name}")
    for y in b.rows_y:
        row = sorted(r for r in b.bars if round((r[1] + r[3]) / 2, 4) == y)
        for a, c in zip(row, row[1:]):
            w.R("metal1", cx + a[2], cy + a[1], cx + c[0], cy + a[3])
    t(f"# source-drain {name}")
    for s in b.sd:
        w.via1(cx + (s[0] + s[2]) / 2, cy + (s[1] + s[3]) / 2, m1="v", m2="v")
    for x in b.sd_x:
        w.via1(cx + x, cy + ring_y[0], m1="h", m2="v")
        w.via1(cx + x, cy + ring_y[1], m1="h", m2="v")
        w.R("metal2", cx + x - M2_W / 2, cy + ring_y[0] - VIA1_PAD / 2, cx + x + M2_W / 2,
            cy + ring_y[1] + VIA1_PAD / 2)


def bare_sides(pieces: list[Piece]) -> set[tuple[int, str]]:
    """(index, "top" / "bot") of the guard-ring sides drawn without tap contacts and metal1: of two blocks on
    one low node that share a side, the narrower one's (the wider one's side holds it); blocks of one width
    share identical sides and keep both."""
    out = set()
    for i, (a, b) in enumerate(zip(pieces, pieces[1:])):
        if a.f.low == b.f.low and a.cols != b.cols:
            out.add((i + 1, "bot") if b.nf < a.nf else (i, "top"))
    return out


_PITCH: dict[tuple[str, float, float], Pitch] = {}     # the size law per (kind, W, L), probed once per process


def pitch_for(f: Filter, folder: Path) -> Pitch:
    """The generator's size law at f's W x L: PITCH_SHAPES probed in folder (once per process and W x L)."""
    key = (KIND, f.w, f.l)
    if key not in _PITCH:
        _PITCH[key] = pitch_of(probe(f, list(PITCH_SHAPES), folder))
    return _PITCH[key]


def draw(folder: Path, p: _params.Params | None = None) -> Drawn:
    """Draw ocf_filtcap into an emptied folder: .mag, .gds, plan.json.

    The Tcl carries comment lines that name what the lines after them draw (`# block <instance>`,
    `# bridges <instance>`, `# source-drain <instance>`, `# gate exit <filter>` (the via1 where its gate line
    starts, then the line), `# gate via <filter>` (a via1 on each of its other blocks), `# pin <net>`,
    `# end of drawing`); Magic ignores them, and tests anchor their planted faults
    (tests/cases/faults/filtcap_*.patch) on them."""
    p = p or _params.load()
    folder = magic.fresh(folder)
    fs = filters(spice.render("ocfilter.spice.j2", p=p))
    pitch = pitch_for(fs[0], folder / "devices" / "pitch")
    pl = plan(fs, pitch)
    blocks = probe(fs[0], pl.shapes, folder / "devices")
    check_pitch(pitch, blocks)
    for b in blocks.values():
        check_clearances(b)
    centres, box = place(pl, blocks, pitch)
    if abs((box[2] - box[0]) - pl.width) > 2e-3 or abs((box[3] - box[1]) - pl.height) > 2e-3:
        raise magic.LayoutError(f"placed box {box} is not the planned {pl.width} x {pl.height} um")
    w = magic.Writer(f"{CELL}: the bias filters' MOS capacitors")
    t = w.t
    magic.begin(t, CELL)
    fingers = [round((j - (pl.cols - 1) / 2) * pitch.px, 4) for j in range(pl.cols)]
    sd_x = [round(x - pitch.px / 2, 4) for x in fingers] + [round(fingers[-1] + pitch.px / 2, 4)]
    bare = bare_sides(pl.pieces)
    for i, (pc, (cx, cy)) in enumerate(zip(pl.pieces, centres)):
        b = blocks[(pc.nf, pc.m)]
        t(f"# block {pc.inst[3:]}")
        t.box(cx + b.fixed[0], cy + b.fixed[1], cx + b.fixed[0], cy + b.fixed[1])   # Magic places by FIXED_BBOX
        t(gencell(pc.f, pc.nf, pc.m, pc.inst, top=(i, "top") not in bare, bot=(i, "bot") not in bare))
        wire_block(w, b, cy, pc.inst[3:], cx)
    # gates: one metal2 line per filter at its spine column, a via1 on the bottom (down) or top (up) poly row
    # of each of its blocks; the line from the via farthest from its edge to the edge
    order = pl.order
    exits, spine_x = {}, {}
    for i, f in enumerate(order):
        x = fingers[pl.spine[f.name]]
        vias = []
        for pc, (cx, cy) in zip(pl.pieces, centres):
            if pc.f is f:
                b = blocks[(pc.nf, pc.m)]
                if pl.spine[f.name] not in pc.cols:
                    raise PlanError(f"block {pc.inst} does not hold its gate line's column {pl.spine[f.name]}")
                vias.append(round(cy + (b.rows_y[0] if i == 0 else b.rows_y[-1]), 4))
        vias.sort(reverse=(i == 0))          # the via where the line starts first
        to = box[1] if i == 0 else box[3]
        t(f"# gate exit {f.name}")
        w.via1(x, vias[0], m1="h", m2="v")
        w.R("metal2", x - M2_W / 2, min(vias[0], to), x + M2_W / 2, max(vias[0], to))
        for y in vias[1:]:
            t(f"# gate via {f.name}")
            w.via1(x, y, m1="h", m2="v")
        exits[f.gate] = (x, to)
        spine_x[f.name] = x
    # low nodes: the bottom block's on its first source/drain column down to the bottom edge, the top
    # block's up to the top edge
    (bot, (_, cyb)), (top, (_, cyt)) = (pl.pieces[0], centres[0]), (pl.pieces[-1], centres[-1])
    lows = {bot.f.low: (sd_x[bot.col], cyb + blocks[(bot.nf, bot.m)].ring_bot_y, box[1]),
            top.f.low: (sd_x[top.col], cyt + blocks[(top.nf, top.m)].ring_top_y, box[3])}
    pins = ports(fs)
    if set(lows) | set(exits) != set(pins):
        raise PlanError(f"the filters' nets {sorted(set(lows) | set(exits))} are not the pins {pins}")
    for k, net in enumerate(pins, 1):
        t(f"# pin {net}")
        if net in exits:
            x, to = exits[net]
        else:
            x, y0, to = lows[net]
            w.R("metal2", x - M2_W / 2, min(y0, to), x + M2_W / 2, max(y0, to))
        y1, y2 = (to, to + 0.5) if to == box[1] else (to - 0.5, to)
        w.label(net, "metal2", x - M2_W / 2, y1, x + M2_W / 2, y2, k, use="power" if net == "vdd" else "signal")
    bbox = magic.finish(t, folder, CELL)
    gate = sum(blocks[(pc.nf, pc.m)].gate_um2 for pc in pl.pieces)
    pieces = []
    for pc, (cx, cy) in zip(pl.pieces, centres):
        b = blocks[(pc.nf, pc.m)]
        pieces.append({"filter": pc.f.name, "inst": pc.inst, "nf": pc.nf, "m": pc.m, "col": pc.col,
                       "gate_um2": b.gate_um2,
                       "channels": [[round(cx + c[0], 4), round(cy + c[1], 4), round(cx + c[2], 4),
                                     round(cy + c[3], 4)] for c in b.channels]})
    geo = {"filters": [f.__dict__ for f in fs], "order": [f.name for f in order],
           "ports": pins, "cols": pl.cols, "pitch": pitch.__dict__, "pieces": pieces, "spine_x": spine_x,
           "fingers_x": fingers, "sd_x": sd_x, "planned_box": list(box), "gate_um2": gate}
    return Drawn.save(folder, CELL, bbox, geo)
