"""Magic in batch, driven by Tcl that Python writes: the script writer, the runner (a failed run or a cell
that does not load is an error naming the script), the .mag reader, and the geometry of the kit's
generated devices measured from the generator itself (so routing follows the sizes of params.toml).

Facts used ("SKY130 toolchain facts for the log-domain filter", §5, §8): `magic -dnull -noconsole -rcfile <kit magicrc>`;
`box values` takes "um" on each number; `writeall force` (no argument) saves the generated subcells, and a
"couldn't be read" line means the cell on disk is a placeholder whose DRC would read 0.

A drawn cell (ocf_dac, ocf_filtcap, ocf_mimover) goes through the same frame: fresh() empties its folder,
begin() opens the cell in the script, finish() ends the script (saves the .mag and its subcells, writes the
.gds), runs Magic and reads the top cell's bounding box; Drawn.save() writes plan.json and names the files.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ocfilter import spice


class LayoutError(RuntimeError):
    """Magic failed, a cell did not load, or the drawn geometry is not what the generator planned."""


# lines of Magic's output that mean the run is not to be trusted
_FAIL = re.compile(r"couldn't be read|Failure to read|Error parsing|invalid command name|"
                   r"^Error|can't read|Cell .* not found|Unknown layer|is not a valid",
                   re.IGNORECASE | re.MULTILINE)


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise spice.PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A (e.g. /opt/pdk)")
    rc = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise spice.PdkError(f"Magic start-up file of the kit not found at {rc} (check $PDK_ROOT and $PDK)")
    return rc


def run(script: Path, cwd: Path) -> str:
    """Run one Tcl script in batch Magic in cwd; return its output (also written beside it as .log).
    Raises LayoutError naming the script on a non-zero exit or an error line, or naming magic if it is not
    on PATH."""
    script = Path(script).resolve()
    if shutil.which("magic") is None:
        raise LayoutError(f"magic not found on PATH: cannot run {script}")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                          cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    script.with_suffix(".log").write_text(out)
    bad = [m.group(0) for m in _FAIL.finditer(out)]
    if proc.returncode != 0 or bad:
        raise LayoutError(f"Magic failed on {script}: {bad[0] if bad else f'exit {proc.returncode}'} "
                          f"(log: {script.with_suffix('.log')})")
    return out


def f(v: float) -> str:
    """A coordinate in um on the 5 nm manufacturing grid."""
    g = round(v / 0.005) * 0.005
    s = f"{g:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("", "-0") else s


class Tcl:
    """A Magic Tcl script under construction (coordinates in um)."""

    def __init__(self, header: str):
        self.lines = [f"# {header}", "# written by ocfilter.layout -- do not edit; regenerate with make layout"]

    def __call__(self, line: str):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        self(f"box values {f(min(x1, x2))}um {f(min(y1, y2))}um {f(max(x1, x2))}um {f(max(y1, y2))}um")

    def rect(self, layer: str, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self(f"paint {layer}")

    def erase(self, layer: str, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self(f"erase {layer}")

    def write(self, path: Path) -> Path:
        path.write_text("\n".join(self.lines) + "\n")
        return path


VIA1 = 0.26          # via1 0.15 + 2 x 0.055 enclosure (Magic draws the contact with its enclosure)
VIA1_PAD = 0.32      # 0.15 + 2 x 0.085: the enclosure on one pair of opposite sides (via.5a / m2.5)
M1_SPACE = 0.14      # m1.2
M2_SPACE = 0.14      # m2.2


class Writer:
    """Paint on a Tcl script (self.t): rectangles, a via1 with its metal pads, a port."""

    def __init__(self, header: str):
        self.t = Tcl(header)

    def R(self, layer, x1, y1, x2, y2):
        self.t.rect(layer, x1, y1, x2, y2)

    def via1(self, x, y, m1: str, m2: str):
        """A via1 with the 0.085 enclosure of each metal along the named direction (h: along x)."""
        h, e = VIA1 / 2, VIA1_PAD / 2
        self.R("metal1", *((x - e, y - h, x + e, y + h) if m1 == "h" else (x - h, y - e, x + h, y + e)))
        self.R("metal2", *((x - e, y - h, x + e, y + h) if m2 == "h" else (x - h, y - e, x + h, y + e)))
        self.R("via1", x - h, y - h, x + h, y + h)

    def label(self, name: str, layer: str, x1, y1, x2, y2, index: int, use: str = "signal"):
        """A port: a patch of paint in this cell (a label on a child's paint makes no port) and its label."""
        self.R(layer, x1, y1, x2, y2)
        self.t(f"label {name} c {layer}")
        self.t(f"port make {index}")
        self.t(f"port {name} class inout")
        self.t(f"port {name} use {use}")


# ---- the frame of a drawn cell --------------------------------------------------------------------

@dataclass
class Drawn:
    """What a cell's draw() made: files, bounding box (um) and the plan (written beside them as plan.json)."""
    folder: Path
    mag: Path
    gds: Path
    bbox_um: tuple[float, float, float, float]
    plan: dict = field(default_factory=dict)

    @property
    def area_um2(self) -> float:
        x1, y1, x2, y2 = self.bbox_um
        return (x2 - x1) * (y2 - y1)

    @property
    def cell(self) -> str:
        """The top cell's name (its files are <cell>.mag and <cell>.gds)."""
        return self.mag.stem

    @classmethod
    def save(cls, folder: Path, cell: str, bbox: tuple, plan: dict):
        """Write plan.json (the plan and the bounding box) into folder and name the cell's .mag and .gds there."""
        (folder / "plan.json").write_text(json.dumps({"bbox_um": list(bbox), **plan}, indent=1))
        return cls(folder, folder / f"{cell}.mag", folder / f"{cell}.gds", bbox, plan)


def fresh(folder: Path) -> Path:
    """The folder a cell is drawn into, made if missing, its .mag and .gds removed (a stale .mag would be
    painted over)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.mag")) + list(folder.glob("*.gds")):
        old.unlink()
    return folder


def begin(t: Tcl, cell: str) -> None:
    """The script's first drawing lines: open the cell, coordinates on the internal grid."""
    t(f"load {cell} -silent")
    t("snap internal")


def finish(t: Tcl, folder: Path, cell: str) -> tuple[float, float, float, float]:
    """End the drawing (`# end of drawing`), save the cell and its generated subcells, write <cell>.gds; run
    the script (<cell>.tcl in folder) in Magic and return the top cell's bounding box in um."""
    t("# end of drawing")
    t("select top cell")
    t('puts "BBOX_UM [box values]"')
    t("writeall force")
    t(f"gds write {cell}.gds")
    t("quit -noprompt")
    return bbox_reported(run(t.write(folder / f"{cell}.tcl"), folder), folder / f"{cell}.tcl")


def bbox_reported(out: str, script: Path) -> tuple[float, float, float, float]:
    """The top cell's bounding box (um) that a script ended by finish() printed (`BBOX_UM`, in Magic's
    internal units of 0.005 um); LayoutError naming the script if it printed none."""
    m = re.search(r"^BBOX_UM (\S+) (\S+) (\S+) (\S+)", out, re.MULTILINE)
    if not m:
        raise LayoutError(f"Magic did not report the bounding box ({script}, log {Path(script).with_suffix('.log')})")
    return tuple(round(int(v) * 0.005, 3) for v in m.groups())


# ---- the kit's generated devices ------------------------------------------------------------------

Rect = tuple[float, float, float, float]


def parse_mag(path: Path) -> dict[str, list[Rect]]:
    """Paint of one .mag file by layer, in um (magscale honoured; checkpaint and labels skipped)."""
    scale = 0.01
    layers: dict[str, list[Rect]] = {}
    cur = None
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("magscale"):
            a, b = ln.split()[1:3]
            scale = 0.01 * int(a) / int(b)
        elif ln.startswith("<< "):
            cur = ln[3:-3].strip()
        elif ln.startswith("rect ") and cur and cur != "checkpaint":
            x1, y1, x2, y2 = (int(v) * scale for v in ln.split()[1:5])
            layers.setdefault(cur, []).append((x1, y1, x2, y2))
        elif ln.startswith("use ") or ln.startswith("<< labels"):
            cur = None
    return layers


def hull(rects) -> Rect:
    rects = list(rects)
    if not rects:
        raise LayoutError("no shapes to bound")
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def overlaps(a: Rect, b: Rect) -> bool:
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def components(rects: list[Rect]) -> list[Rect]:
    """Hulls of the connected groups of tiles (tiles that overlap or share a stretch of edge)."""
    parent = list(range(len(rects)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def touch(a, b):
        e = 1e-6
        ox = min(a[2], b[2]) - max(a[0], b[0])
        oy = min(a[3], b[3]) - max(a[1], b[1])
        return (ox > e and oy > -e) or (oy > e and ox > -e)

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if touch(rects[i], rects[j]):
                parent[root(i)] = root(j)
    groups: dict[int, list[Rect]] = {}
    for i, r in enumerate(rects):
        groups.setdefault(root(i), []).append(r)
    return [hull(g) for g in groups.values()]


def fixed_bbox(mag: Path) -> Rect:
    """The FIXED_BBOX property of a generated cell, in um (magscale honoured): Magic places the cell by it."""
    text = Path(mag).read_text()
    sc = re.search(r"^magscale (\d+) (\d+)$", text, re.MULTILINE)
    fb = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.MULTILINE)
    if not sc or not fb:
        raise LayoutError(f"{mag}: no magscale or FIXED_BBOX line (the generator's cell?)")
    unit = 0.01 * int(sc.group(1)) / int(sc.group(2))
    return tuple(round(int(v) * unit, 4) for v in fb.groups())


def probe(calls: list[str], folder: Path, what: str) -> list[Path]:
    """Run each kit generator call (`magic::gencell ... XP ...`) once, each in its own probe cell, in one
    Magic run in an emptied folder; the generated cell's .mag of each, in order. LayoutError naming `what`
    and the log if a call drew no cell."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    tcl = Tcl(f"{what} geometry probe")
    for k, call in enumerate(calls):
        tcl(f"load probe{k} -silent")
        tcl("box 0 0 0 0")
        tcl(call)
        tcl(f"puts \"PROBE {k} [lindex [cellname list children probe{k}] 0]\"")
    tcl("writeall force")
    tcl("quit -noprompt")
    out = run(tcl.write(folder / "probe.tcl"), folder)
    got = dict(re.findall(r"^PROBE (\d+) (\S+)$", out, re.MULTILINE))
    missing = [calls[k] for k in range(len(calls)) if str(k) not in got]
    if missing:
        raise LayoutError(f"{what} probe: the generator drew no cell for {missing[0]!r} (log {folder / 'probe.log'})")
    return [folder / f"{got[str(k)]}.mag" for k in range(len(calls))]


@dataclass(frozen=True)
class Device:
    """What a device generator call draws, in the generated cell's coordinates (origin: device centre).
    The left diffusion stripe is called the source, the right one the drain (a MOSFET is symmetric)."""
    kind: str            # e.g. nfet_01v8
    w: float
    l: float
    topc: int
    botc: int
    bbox: Rect
    channel: Rect
    src: Rect            # met1 stripe on the left diffusion
    drn: Rect            # met1 stripe on the right diffusion
    gate_top: Rect | None
    gate_bot: Rect | None
    polycont_top: float | None = None   # top edge of the top gate's poly contact (licon.14 / li.3 spacing)

    @property
    def key(self) -> str:
        return f"{self.kind}_w{f(self.w)}_l{f(self.l)}_t{self.topc}b{self.botc}"

    def gencell(self, name: str) -> str:
        return (f"magic::gencell sky130::sky130_fd_pr__{self.kind} {name} w {f(self.w)} l {f(self.l)} "
                f"nf 1 m 1 guard 0 topc {self.topc} botc {self.botc}")


_CHANNEL = ("nmos", "nmoslvt", "pmos", "pmoslvt", "pmoshvt")


def _device_from_mag(kind, w, l, topc, botc, layers) -> Device:
    chan = hull(r for k in _CHANNEL for r in layers.get(k, []))
    bbox = hull(r for rs in layers.values() for r in rs)
    top, bot, src, drn = [], [], [], []
    for r in layers.get("metal1", []):
        if r[1] >= chan[3] - 1e-9:
            top.append(r)
        elif r[3] <= chan[1] + 1e-9:
            bot.append(r)
        elif r[2] <= chan[0] + 1e-9:
            src.append(r)
        elif r[0] >= chan[2] - 1e-9:
            drn.append(r)
    if not src or not drn:
        raise LayoutError(f"generated {kind} W={w} L={l}: no metal1 on its diffusion stripes")
    if bool(top) != bool(topc) or bool(bot) != bool(botc):
        raise LayoutError(f"generated {kind} W={w} L={l}: gate contacts are not where topc/botc asked")
    pcs = [r[3] for r in layers.get("polycont", []) if r[1] >= chan[3]]
    return Device(kind, w, l, topc, botc, bbox, chan, hull(src), hull(drn),
                  hull(top) if top else None, hull(bot) if bot else None, max(pcs) if pcs else None)


def measure(specs: list[tuple[str, float, float, int, int]], folder: Path) -> dict[tuple, Device]:
    """Generate each (kind, W, L, topc, botc) once in an empty folder and read back its geometry."""
    mags = probe([Device(*spec, *(None,) * 7).gencell("XP") for spec in specs], folder, "device")
    return {spec: _device_from_mag(*spec, parse_mag(mag)) for spec, mag in zip(specs, mags)}
