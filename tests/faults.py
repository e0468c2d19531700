"""Planted layout faults for the tests: a patch file (tests/cases/faults/*.patch) applied to a COPY of the
Magic Tcl that ocfilter.layout.dac.draw() wrote, then Magic run on the copy in a folder of its own (under
pytest's tmp folder), so the checks see a drawn .mag / .gds that differs from the design only by the patch.
Nothing here, and nothing in a patch, touches ocfilter/ or the committed design.

Patch file format (one operation after another; lines before the first "@@" are comments, and every patch
file says there that it is a deliberate test bug and what it does):

  @@ sub: REGEX     every match of REGEX (Python, MULTILINE; "\\n" in it spans lines) is replaced by the
                    "+" lines below it (joined by newlines; re.sub template: \\1, \\g<0>, ...); no "+"
                    lines deletes the match
  @@ sub1: REGEX    the same, the first match only
  @@ after: REGEX   REGEX must match exactly one whole line; the "+" lines are inserted after it
  @@ before: REGEX  the same, inserted before it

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
_OP = re.compile(r"^@@ (sub1?|after|before): (.+)$")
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


def spacing_rule_um(layer: str) -> float:
    """The spacing rule <layer>.2 (m1, m2) as the kit's KLayout deck checks it (its `.space(V, ...)`)."""
    deck = drc.klayout_deck()
    m = re.search(rf'\.space\(([0-9.]+)[^)]*\)\.output\("{layer}\.2"', deck.read_text())
    assert m, f"no {layer}.2 spacing rule found in {deck}"
    return float(m.group(1))
