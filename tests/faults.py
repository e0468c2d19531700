"""Planted layout faults for the tests: a patch file (tests/cases/faults/*.patch) applied to a COPY of the
Magic Tcl that ocfilter.layout.dac.draw() wrote, then Magic run on the copy in a folder of its own (under
pytest's tmp folder), so the checks see a drawn .mag / .gds that differs from the design only by the patch;
or (build_gds) a patch of boxes added with KLayout's Python module to a COPY of the drawn GDS, for what Magic
cannot draw (a shape off the manufacturing grid: Magic rounds a box drawn off its grid onto it,
tests/test_layout.py test_magic_rounds_an_off_grid_box_to_its_grid). The text
operations also apply to a copy of any other text a test plants a fault in (apply).
Nothing here, and nothing in a patch, touches ocfilter/ or the committed design.

Patch file format (one operation after another; lines before the first "@@" are comments, and every patch
file says there that it is a deliberate test bug and what it does):

  @@ sub: REGEX     every match of REGEX (Python, MULTILINE; "\\n" in it spans lines) is replaced by the
                    "+" lines below it (joined by newlines; re.sub template: \\1, \\g<0>, ...); no "+"
                    lines deletes the match
  @@ sub1: REGEX    the same, the first match only
  @@ after: REGEX   REGEX must match exactly one whole line; the "+" lines are inserted after it
  @@ before: REGEX  the same, inserted before it
  @@ box: L/D X Y W H  (GDS patches only, build_gds) a box on GDS layer L, datatype D, in the top cell: its
                    lower-left corner X um right of the cell's left edge and Y um above its top edge, W x H um;
                    each of X, Y, W, H a whole number of the GDS's database units (else PatchError: a value
                    is never rounded)

@NAME@ in a REGEX or a "+" line is replaced by the value the test passes for NAME (the design's own
values: group names, rows, a rule read from the kit). An operation whose REGEX finds nothing (or, for
after/before, not exactly one line), a placeholder without a value and a value that no placeholder uses all
raise PatchError: a patch never silently applies to nothing.
"""
from __future__ import annotations

import copy
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ocfilter.layout import magic
from ocfilter.signoff import drc

FAULTS = Path(__file__).parent / "cases" / "faults"
_OP = re.compile(r"^@@ (sub1?|after|before|box): (.+)$")
_NUM = r"(-?\d+(?:\.\d+)?)"
_BOX = re.compile(rf"^(\d+)/(\d+) {_NUM} {_NUM} {_NUM} {_NUM}$")
_HOLE = re.compile(r"@([A-Za-z_][A-Za-z0-9_]*)@")


class PatchError(ValueError):
    """A patch file is malformed, or one of its anchors is not in the text it is applied to."""


@dataclass
class Op:
    kind: str
    regex: str
    lines: list[str]


def read(path: Path) -> tuple[list[str], list[Op]]:
    """(comment lines before the first operation, operations) of a patch file."""
    head: list[str] = []
    ops: list[Op] = []
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        m = _OP.match(ln)
        if m:
            ops.append(Op(m.group(1), m.group(2), []))
        elif not ops:
            if ln.strip() and not ln.startswith("#"):
                raise PatchError(f"{path}:{n}: text before the first '@@' must be a '#' comment")
            head.append(ln)
        elif ln.startswith("+"):
            ops[-1].lines.append(ln[1:])
        elif ln.strip():
            raise PatchError(f"{path}:{n}: a line of an operation must start with '+'")
    if not ops:
        raise PatchError(f"{path}: no operation")
    if not head or "DELIBERATE TEST BUG" not in head[0]:
        raise PatchError(f"{path}: the first line must say it is a DELIBERATE TEST BUG")
    return head, ops


def _fill(text: str, values: dict[str, str], used: set[str], where: str) -> str:
    def one(m):
        if m.group(1) not in values:
            raise PatchError(f"{where}: no value for @{m.group(1)}@")
        used.add(m.group(1))
        return str(values[m.group(1)])
    return _HOLE.sub(one, text)


def apply(text: str, path: Path, **values) -> str:
    """The text with the patch file's operations applied, in order."""
    _, ops = read(path)
    if any(op.kind == "box" for op in ops):
        raise PatchError(f"{Path(path).name}: a GDS patch (box operations): apply it with build_gds")
    used: set[str] = set()
    for k, op in enumerate(ops, 1):
        where = f"{Path(path).name} operation {k} ({op.kind}: {op.regex})"
        rx = re.compile(_fill(op.regex, values, used, where), re.MULTILINE)
        body = _fill("\n".join(op.lines), values, used, where)
        if op.kind in ("sub", "sub1"):
            text, n = rx.subn(body, text, count=1 if op.kind == "sub1" else 0)
            if n == 0:
                raise PatchError(f"{where}: anchor not found")
        else:
            lines = text.split("\n")
            hits = [i for i, ln in enumerate(lines) if rx.fullmatch(ln)]
            if len(hits) != 1:
                raise PatchError(f"{where}: the anchor must match exactly one line, it matched {len(hits)}")
            i = hits[0] + (1 if op.kind == "after" else 0)
            lines[i:i] = body.split("\n")
            text = "\n".join(lines)
    unused = set(values) - used
    if unused:
        raise PatchError(f"{Path(path).name}: values given for no placeholder: {sorted(unused)}")
    return text


def load_copy(module, patch: str, folder: Path, monkeypatch, **values):
    """A copy of a product module (its source file) with a patch of tests/cases/faults applied, written to folder
    and loaded as a module of its own, in sys.modules for the calling test only (monkeypatch: a dataclass of the
    copy needs its module there); the product module itself is untouched."""
    import importlib.util
    import sys
    stem = f"{Path(module.__file__).stem}_{Path(patch).stem}" + "".join(f"_{v}" for v in values.values())
    path = Path(folder) / f"{stem}.py"
    path.write_text(apply(Path(module.__file__).read_text(), FAULTS / patch, **values))
    spec_ = importlib.util.spec_from_file_location(stem, path)
    mod = importlib.util.module_from_spec(spec_)
    monkeypatch.setitem(sys.modules, stem, mod)
    spec_.loader.exec_module(mod)
    return mod


def build(drawn: magic.Drawn, patch: str | Path, folder: Path, **values) -> magic.Drawn:
    """Copy drawn's Tcl into folder (emptied first), apply the patch (a file name under tests/cases/faults or
    a path), run Magic on the copy there and return what it drew (the same kind of Drawn, its bounding box as
    Magic reports it for the copy), with drawn's plan (a copy)."""
    path = Path(patch) if Path(patch).is_absolute() else FAULTS / patch
    cell = drawn.cell
    src = drawn.folder / f"{cell}.tcl"
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / src.name
    script.write_text(apply(src.read_text(), path, **values))
    bbox = magic.bbox_reported(magic.run(script, folder), script)
    for f in (folder / f"{cell}.mag", folder / f"{cell}.gds"):
        if not f.is_file():
            raise magic.LayoutError(f"Magic wrote no {f.name} for the patched copy ({script})")
    return type(drawn)(folder, folder / f"{cell}.mag", folder / f"{cell}.gds", bbox, copy.deepcopy(drawn.plan))


def build_gds(gds: Path, cell: str, patch: str | Path, folder: Path, **values) -> Path:
    """Copy gds into folder (emptied first) with the patch's boxes added to its top cell `cell` (a file name
    under tests/cases/faults or a path; box operations only); return the copy's path."""
    import klayout.db as kdb
    path = Path(patch) if Path(patch).is_absolute() else FAULTS / patch
    _, ops = read(path)
    if any(op.kind != "box" for op in ops):
        raise PatchError(f"{path.name}: a text patch: apply it with apply() or build()")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PatchError(f"{path.name}: no cell {cell!r} in {gds}")
    bbox = top.bbox()
    used: set[str] = set()
    for k, op in enumerate(ops, 1):
        where = f"{path.name} operation {k} (box: {op.regex})"
        m = _BOX.match(_fill(op.regex, values, used, where))
        if op.lines or m is None:
            raise PatchError(f"{where}: a box operation is 'L/D X Y W H' on one line, with no '+' lines")
        dbu = []
        for v in m.groups()[2:]:
            n = round(float(v) / ly.dbu)
            if abs(n * ly.dbu - float(v)) > 1e-9:
                raise PatchError(f"{where}: {v} um is not a whole number of database units ({ly.dbu} um)")
            dbu.append(n)
        x, y, w, h = dbu
        if w <= 0 or h <= 0:
            raise PatchError(f"{where}: a box needs a positive width and height")
        x0, y0 = bbox.left + x, bbox.top + y
        top.shapes(ly.layer(int(m.group(1)), int(m.group(2)))).insert(kdb.Box(x0, y0, x0 + w, y0 + h))
    unused = set(values) - used
    if unused:
        raise PatchError(f"{path.name}: values given for no placeholder: {sorted(unused)}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    out = folder / Path(gds).name
    ly.write(str(out))
    return out


def spacing_rule_um(layer: str) -> float:
    """The spacing rule <layer>.2 (m1, m2) as the kit's KLayout deck checks it (its `.space(V, ...)`)."""
    deck = drc.klayout_deck()
    m = re.search(rf'\.space\(([0-9.]+)[^)]*\)\.output\("{layer}\.2"', deck.read_text())
    assert m, f"no {layer}.2 spacing rule found in {deck}"
    return float(m.group(1))


# Metal and cut layers (GDS layer/datatype) of sky130 and, per lower metal, the stack onto the metal above: its
# cut's size and a box size whose enclosure of the centred cut meets both metals' rules (via.4a/5a ... via4's
# m5.3 0.31 um); the boxes of via_stack.patch are squares of that size unless a test says otherwise.
METAL = {"m1": "68/20", "m2": "69/20", "m3": "70/20", "m4": "71/20", "m5": "72/20"}
STACK = {  # lower metal: (cut layer, cut size um, upper metal, box um)
    "m1": ("68/44", 0.15, "m2", 1.0),
    "m2": ("69/44", 0.20, "m3", 1.0),
    "m3": ("70/44", 0.20, "m4", 1.0),
    "m4": ("71/44", 0.80, "m5", 2.0),
}


def floating_box(layer: str, x_um: float, y_um: float, w_um: float, h_um: float) -> dict[str, str]:
    """The values of floating_box.patch: one box on GDS layer `layer` ("L/D") at (x_um, y_um) from the top cell's
    left and top edges, w_um x h_um."""
    return {"layer": layer, "x_um": f"{x_um:.3f}", "y_um": f"{y_um:.3f}", "w_um": f"{w_um:.3f}", "h_um": f"{h_um:.3f}"}


def via_stack(lower: str, x_um: float, y_um: float, lo_wh=None, hi_wh=None) -> dict[str, str]:
    """The values of via_stack.patch for the stack from metal `lower` up (STACK), at (x_um, y_um) from the top
    cell's left and top edges; lo_wh / hi_wh override one metal's (w, h) in um (an off-grid edge)."""
    cut, c, upper, box = STACK[lower]
    (lw, lh), (hw, hh) = lo_wh or (box, box), hi_wh or (box, box)
    off = (box - c) / 2
    return {"lo": METAL[lower], "hi": METAL[upper], "cut": cut, "x_um": f"{x_um:.3f}", "y_um": f"{y_um:.3f}",
            "lo_w_um": f"{lw:.3f}", "lo_h_um": f"{lh:.3f}", "hi_w_um": f"{hw:.3f}", "hi_h_um": f"{hh:.3f}",
            "cut_um": f"{c:.3f}", "cut_x_um": f"{x_um + off:.3f}", "cut_y_um": f"{y_um + off:.3f}"}
