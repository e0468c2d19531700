"""DRC with the kit's full decks: Magic's drc(full) style (on the top cell in place and on a flattened copy,
so rules between cells are judged in context) and KLayout's sky130A_mr.drc with its front-end, back-end
and off-grid groups switched on (without feol/beol that deck checks nothing: "SKY130 toolchain facts for the log-domain filter", §8).

A verdict is clean only with zero markers in BOTH decks and proof that the deck saw the layout: the style
in force is drc(full), the top cell has its subcells (a cell that fails to load is a placeholder whose
DRC reads 0), and KLayout's report was written for the named top cell by a run that executed each group of
KLAYOUT_GROUPS (the group's section named in the log and rule categories of its own in the report).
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
    groups: tuple[str, ...] = ()   # the KLayout deck's rule groups proven run (run_klayout); Magic: none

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

# The kit deck's switches as the sign-off run sets them (-rd NAME=VALUE): every rule group on but the
# chip-level ones (floating metal and the seal ring: a block, not a chip).
KLAYOUT_SWITCHES = {"feol": "true", "beol": "true", "offgrid": "true", "floating_met": "false", "seal": "false"}
# The groups a run must prove it ran, each with the section its log names when it runs (the deck's
# log("FEOL section") ...). Kept apart from the switches on purpose: a switch set wrong (false, 0, left out)
# is then caught by the proof instead of being followed by it.
KLAYOUT_GROUPS = {"feol": "FEOL", "beol": "BEOL", "offgrid": "OFFGRID-ANGLES"}
_SECTION = re.compile(r'^\s*log\(\s*"([^"]+) section"\s*\)\s*$', re.MULTILINE)
_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"')


def deck_sections(deck: Path) -> dict[str, set[str]]:
    """{section: the rule categories only that section writes}, read from the deck's text: a section runs from
    its log("<NAME> section") line to the next such line (a name met twice, as FEOL is, adds up). The deck
    writes a category into the report for every output it runs, markers or not, so a section that did not
    run leaves none of its own categories behind."""
    parts = _SECTION.split(Path(deck).read_text())
    found: dict[str, set[str]] = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        found.setdefault(name, set()).update(_OUTPUT.findall(body))
    return {name: cats - set().union(*(c for n, c in found.items() if n != name)) for name, cats in found.items()}


def groups_ran(log: str, categories: set[str], deck: Path, where: str) -> tuple[str, ...]:
    """The groups of KLAYOUT_GROUPS, each proven run by BOTH its section line in the log and at least one of its
    own rule categories in the report; DrcError naming every group without that proof (a switch off, a
    truncated log, a report of another run, a deck whose sections cannot be found)."""
    sections = deck_sections(deck)
    lines = {ln.strip() for ln in log.splitlines()}
    missing = []
    for group, sec in KLAYOUT_GROUPS.items():
        own = sections.get(sec)
        if not own:
            missing.append(f"{group}: the deck {deck} has no '{sec} section' with rules of its own")
        elif f"{sec} section" not in lines:
            missing.append(f"{group}: the log does not name its '{sec} section'")
        elif not own & categories:
            missing.append(f"{group}: the report holds none of the {len(own)} rule categories of its '{sec} section'")
    if missing:
        raise DrcError(f"{where} did not run every rule group of the full deck: " + "; ".join(missing))
    return tuple(KLAYOUT_GROUPS)


def klayout_unproven(res: DrcResult) -> list[str]:
    """The groups of KLAYOUT_GROUPS that res does not show run (none for what run_klayout returns): a KLayout
    result without them is not a clean verdict of the full deck, whatever its count."""
    return [g for g in KLAYOUT_GROUPS if g not in res.groups]


def _report(report: Path, cell: str):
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
    return db


def parse_lyrdb(report: Path, cell: str) -> DrcResult:
    """Markers per rule of a KLayout report. It proves nothing about which groups ran (run_klayout does)."""
    db = _report(report, cell)
    res = DrcResult("klayout sky130A_mr.drc")
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        res.rules[cat] = res.rules.get(cat, 0) + 1
    return res


def klayout_command(gds: Path, cell: str, report: Path, threads: int = 1) -> list[str]:
    return (["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={Path(gds).resolve()}",
             "-rd", f"top_cell={cell}", "-rd", f"report={Path(report).resolve()}"] +
            [a for k, v in KLAYOUT_SWITCHES.items() for a in ("-rd", f"{k}={v}")] + ["-rd", f"thr={threads}"])


def run_klayout(gds: Path, cell: str, folder: Path, threads: int = 1) -> DrcResult:
    report = Path(folder) / f"{cell}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    if shutil.which("klayout") is None:
        raise DrcError(f"klayout not found on PATH: the KLayout DRC of {gds} cannot run")
    proc = subprocess.run(klayout_command(gds, cell, report, threads), cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = Path(folder) / f"{cell}_klayout_drc.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise DrcError(f"KLayout DRC failed on {gds} (exit {proc.returncode}, log {log})")
    db = _report(report, cell)
    ran = groups_ran(proc.stdout, {c.name() for c in db.each_category()}, klayout_deck(),
                     f"KLayout DRC of {gds} (log {log})")
    res = parse_lyrdb(report, cell)
    res.groups = ran
    res.deck = f"klayout sky130A_mr.drc ({', '.join(ran)})"
    return res


def run(gds: Path, cell: str, folder: Path, threads: int = 1) -> tuple[DrcResult, DrcResult]:
    """Both decks on the layout in folder (the .mag beside the .gds)."""
    return run_magic(folder, cell), run_klayout(gds, cell, folder, threads)
