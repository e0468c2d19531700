"""DRC with the kit's full decks: Magic's drc(full) style (on the top cell in place and on a flattened copy,
so rules between cells are judged in context) and KLayout's sky130A_mr.drc with its front-end, back-end
and off-grid groups switched on (without feol/beol that deck checks nothing: "SKY130 toolchain facts for the log-domain filter", §8).

A verdict is clean only with zero markers in BOTH decks and proof that the deck saw the layout: the style
in force is drc(full), the top cell has its subcells (a cell that fails to load is a placeholder whose
DRC reads 0), and KLayout's report was written for the named top cell.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ocfilter import spice
from ocfilter.layout import magic


class DrcError(RuntimeError):
    """A DRC run failed or its output does not prove that the layout was checked."""


@dataclass
class DrcResult:
    deck: str
    rules: dict[str, int] = field(default_factory=dict)   # rule -> markers

    @property
    def total(self) -> int:
        return sum(self.rules.values())

    @property
    def clean(self) -> bool:
        return self.total == 0


def klayout_deck() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A (e.g. /opt/pdk)")
    deck = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise spice.PdkError(f"KLayout DRC deck of the kit not found at {deck}")
    return deck


# ---- Magic ------------------------------------------------------------------------------------------

def magic_script(cell: str) -> str:
    return f"""# Magic full DRC of {cell}: the top cell in place, then a flattened copy
drc euclidean on
drc style drc(full)
load {cell}
puts "DRC_STYLE [drc list style]"
puts "DRC_CHILDREN [llength [cellname list children {cell}]]"
select top cell
expand
drc check
drc catchup
foreach {{rule boxes}} [drc listall why] {{ puts "DRC_TOP [llength $boxes] :: $rule" ; puts "DRC_AT [lindex $boxes 0]" }}
flatten {cell}_drcflat
load {cell}_drcflat
select top cell
drc check
drc catchup
foreach {{rule boxes}} [drc listall why] {{ puts "DRC_FLAT [llength $boxes] :: $rule" }}
puts "DRC_DONE"
quit -noprompt
"""


_NUM = r"-?\d+(?:\.\d+)?"
# every line the script prints starts with DRC_<kind>; each kind has one form
_MAGIC_LINE = {
    "STYLE": re.compile(r"^DRC_STYLE (\S.*)$"),
    "CHILDREN": re.compile(r"^DRC_CHILDREN (\d+)$"),
    "TOP": re.compile(r"^DRC_TOP (\d+) :: (\S.*)$"),
    "AT": re.compile(rf"^DRC_AT {_NUM} {_NUM} {_NUM} {_NUM}$"),
    "FLAT": re.compile(r"^DRC_FLAT (\d+) :: (\S.*)$"),
    "DONE": re.compile(r"^DRC_DONE$"),
}


def parse_magic(out: str, where: str = "Magic DRC") -> DrcResult:
    """Counts per rule from the script's output (top-cell and flattened markers added up). Every line that
    starts with DRC_ is parsed; one that does not have its kind's form (a garbled count, a missing ' :: ',
    an unknown kind) raises DrcError naming the line. Raises DrcError unless the output proves a
    full-style check of a loaded cell that has subcells, run to its end (DRC_STYLE, DRC_CHILDREN and
    DRC_DONE once each)."""
    if re.search(r"couldn't be read|Failure to read", out):
        raise DrcError(f"{where}: a cell failed to load")
    res = DrcResult("magic drc(full)")
    seen: dict[str, list[re.Match]] = {}
    for line in out.splitlines():
        if not line.startswith("DRC_"):
            continue
        line = line.rstrip()
        kind = line[4:].split(" ", 1)[0]
        form = _MAGIC_LINE.get(kind)
        m = form.match(line) if form else None
        if m is None:
            raise DrcError(f"{where}: cannot parse the line {line!r}" +
                           ("" if form else f" (unknown kind DRC_{kind})"))
        seen.setdefault(kind, []).append(m)
        if kind in ("TOP", "FLAT"):
            key = f"{m.group(2).strip()} [{kind.lower()}]"
            res.rules[key] = res.rules.get(key, 0) + int(m.group(1))
    for kind in ("STYLE", "CHILDREN", "DONE"):
        if len(seen.get(kind, [])) > 1:
            raise DrcError(f"{where}: DRC_{kind} printed {len(seen[kind])} times (one run per output expected)")
    style = seen.get("STYLE", [None])[0]
    if not style or "drc(full)" not in style.group(1):
        raise DrcError(f"{where}: the drc(full) style was not in force (got {style.group(1) if style else 'none'})")
    kids = seen.get("CHILDREN", [None])[0]
    if not kids or int(kids.group(1)) == 0:
        raise DrcError(f"{where}: the top cell has no subcells (not loaded?): a 0 from it would mean nothing")
    if "DONE" not in seen:
        raise DrcError(f"{where}: the check did not finish")
    return res


def run_magic(folder: Path, cell: str) -> DrcResult:
    script = Path(folder) / f"drc_{cell}.tcl"
    script.write_text(magic_script(cell))
    out = magic.run(script, folder)
    return parse_magic(out, f"Magic DRC of {cell} ({script})")


# ---- KLayout ----------------------------------------------------------------------------------------

def parse_lyrdb(report: Path, cell: str) -> DrcResult:
    import klayout.rdb as rdb
    if not Path(report).is_file():
        raise DrcError(f"KLayout DRC wrote no report at {report}")
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(report))
    except RuntimeError as exc:
        raise DrcError(f"KLayout DRC report {report} cannot be read: {exc}") from exc
    if db.top_cell_name != cell:
        raise DrcError(f"KLayout DRC report {report} is for cell {db.top_cell_name!r}, not {cell!r}")
    res = DrcResult("klayout sky130A_mr.drc (feol, beol, offgrid)")
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        res.rules[cat] = res.rules.get(cat, 0) + 1
    return res


def run_klayout(gds: Path, cell: str, folder: Path, threads: int = 1) -> DrcResult:
    report = Path(folder) / f"{cell}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    if shutil.which("klayout") is None:
        raise DrcError(f"klayout not found on PATH: the KLayout DRC of {gds} cannot run")
    cmd = ["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report.resolve()}", "-rd", "feol=true",
           "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "floating_met=false", "-rd", "seal=false",
           "-rd", f"thr={threads}"]
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = Path(folder) / f"{cell}_klayout_drc.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise DrcError(f"KLayout DRC failed on {gds} (exit {proc.returncode}, log {log})")
    if "FEOL section" not in proc.stdout or "BEOL section" not in proc.stdout:
        raise DrcError(f"KLayout DRC of {gds} did not run its FEOL and BEOL sections (log {log})")
    return parse_lyrdb(report, cell)


def run(gds: Path, cell: str, folder: Path, threads: int = 1) -> tuple[DrcResult, DrcResult]:
    """Both decks on the layout in folder (the .mag beside the .gds)."""
    return run_magic(folder, cell), run_klayout(gds, cell, folder, threads)
