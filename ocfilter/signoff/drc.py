"""DRC with the kit's full decks: Magic's drc(full) style (on the top cell in place and on a flattened copy,
so rules between cells are judged in context) and KLayout's sky130A_mr.drc with every rule group switched on
(front end, back end, off-grid, floating metal, seal ring; without feol/beol that deck checks nothing: "SKY130
toolchain facts for the log-domain filter", §8), in two passes, the seal-ring group off and on (KLAYOUT_PASSES
says why). The deck's sram_exclude is left at its default: it only exempts cells named sky130_sram_*kbyte_*
from some implant and well rules. The deck has no floating-metal rule for local interconnect (li1): a
1 x 1 um li1 box alone 2 um above ocf_dac passes it (both passes, run 2026-12-21); the kit's Magic tech file
has none either (it has antenna rules, which this step does not run), so nothing here catches a floating li1
piece.

A verdict is clean only with zero markers in BOTH decks and proof that the deck saw the layout: the style
in force is drc(full), the top cell has its subcells (a cell that fails to load is a placeholder whose
DRC reads 0), and each KLayout pass wrote its report for the named top cell in a run that executed the groups
of KLAYOUT_PROOF and no other (rule categories of each group's own in the report, and its section named in the
log where the deck logs one).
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
    proven: dict[str, tuple[str, ...]] = field(default_factory=dict)   # KLayout: pass -> groups proven run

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

# The kit deck's switches (-rd NAME=VALUE), one set per pass. Every rule group of the deck runs (density and
# fill are not in it: they wait for a finished tile). Floating metal (m1.x .. m5.x: a metal piece that touches
# no contact or via) is as wrong in a block as in a chip. The seal-ring switch trades one set of checks for
# another, so it runs both ways: on, the deck takes every ring-shaped cut out of its rectangle rules (licon.1,
# ct.1, via.1a, via2.1a, via3.1, via4.1) and judges it by the seal-ring rules instead (ring width, inside
# areaid.sl), which licon and via3 do not have, so a ring-shaped licon passes; off, every cut is judged as a
# rectangle and the seal-ring rules never run. A block has no seal ring: a ring-shaped cut fails one pass or both.
KLAYOUT_PASSES = {
    "seal off": {"feol": "true", "beol": "true", "offgrid": "true", "floating_met": "true", "seal": "false"},
    "seal on": {"feol": "true", "beol": "true", "offgrid": "true", "floating_met": "true", "seal": "true"},
}
# The deck's rule groups, each with the section its log names when it runs (the deck's log("FEOL section")
# ...), or None for a group the deck switches inside other sections with no log line of its own: its own rule
# categories in the report are then its whole proof.
KLAYOUT_GROUPS = {"feol": "FEOL", "beol": "BEOL", "offgrid": "OFFGRID-ANGLES", "floating_met": None, "seal": None}
# The groups each pass must prove it ran; every other group of KLAYOUT_GROUPS it must prove did not (the seal-off
# pass is there for its rectangle rules on ring-shaped cuts). Kept apart from the switches on purpose: a switch
# set wrong (false, 0, true, left out) is then caught by the proof instead of being followed by it.
KLAYOUT_PROOF = {"seal off": ("feol", "beol", "offgrid", "floating_met"), "seal on": tuple(KLAYOUT_GROUPS)}
_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"')
_IF_SWITCH = re.compile(r"^\s*if\s+([A-Z][A-Z0-9_]*)\s*$")
_OPENS = re.compile(r"^\s*(?:if|unless|case|while|until|def|begin|class|module)\b|\bdo\s*(?:\|[^|]*\|)?\s*$")
_ENDS = re.compile(r"^\s*end\b")
_ELSE = re.compile(r"^\s*(?:else|elsif)\b")


def _code(line: str) -> str:
    """A line of the deck (Ruby) without its comment: from the first # outside a string."""
    quote = None
    for i, ch in enumerate(line):
        if quote:
            if ch == quote:
                quote = None
        elif ch in "\"'":
            quote = ch
        elif ch == "#":
            return line[:i]
    return line


def _deck_outputs(deck: Path) -> list[tuple[str, tuple[str, ...]]]:
    """Every rule category the deck writes (.output("NAME", ...)), each with the switches whose `if SWITCH`
    branch it lies in, outermost first (an else branch does not count). DrcError if the deck's blocks do not
    close."""
    outs, stack = [], []   # stack: per open block, the switch it tests while in its `if` branch, else None
    for n, raw in enumerate(Path(deck).read_text().splitlines(), 1):
        line = _code(raw)
        if _ENDS.match(line):
            if not stack:
                raise DrcError(f"{deck}:{n}: an 'end' with no open block: the deck's rule groups cannot be read")
            stack.pop()
            continue
        if _ELSE.match(line):
            if not stack:
                raise DrcError(f"{deck}:{n}: an 'else' with no open block: the deck's rule groups cannot be read")
            stack[-1] = None
            continue
        active = tuple(s for s in stack if s)
        outs += [(cat, active) for cat in _OUTPUT.findall(line)]
        if _OPENS.search(line):
            m = _IF_SWITCH.match(line)
            stack.append(m.group(1) if m else None)
    if stack:
        raise DrcError(f"{deck}: {len(stack)} block(s) never closed: the deck's rule groups cannot be read")
    return outs


def deck_groups(deck: Path) -> dict[str, set[str]]:
    """{group of KLAYOUT_GROUPS: the rule categories only that group writes}, read from the deck's text: those
    whose innermost group switch is the group's (`if FEOL` ... `end`, met twice for FEOL, adds up; m1.x lies in
    `if FLOATING_MET` inside `if BEOL`, so it is floating_met's, not beol's) and that are written nowhere else.
    The deck writes a category into the report for every output it runs, markers or not, so a group that did
    not run leaves none of its own categories behind. DrcError for a group with none."""
    names = {g.upper() for g in KLAYOUT_GROUPS}
    inner = [(c, next((s for s in reversed(act) if s in names), None)) for c, act in _deck_outputs(deck)]
    found = {}
    for group in KLAYOUT_GROUPS:
        sw = group.upper()
        own = {c for c, g in inner if g == sw} - {c for c, g in inner if g != sw}
        if not own:
            raise DrcError(f"the deck {deck} has no rule category of its own under 'if {sw}': the run of its "
                           f"group {group} cannot be proven")
        found[group] = own
    return found


def groups_ran(log: str, categories: set[str], deck: Path, where: str, on=tuple(KLAYOUT_GROUPS)) -> tuple[str, ...]:
    """The groups `on`, each proven run by at least one of its own rule categories in the report and, for a group
    with a section, its section line in the log; every other group of KLAYOUT_GROUPS proven not run (none of
    either). DrcError naming every group without its proof (a switch set wrong, a truncated log, a report of
    another run, a deck whose groups cannot be found)."""
    own = deck_groups(deck)
    lines = {ln.strip() for ln in log.splitlines()}
    missing = []
    for group, sec in KLAYOUT_GROUPS.items():
        said = sec is not None and f"{sec} section" in lines
        left = sorted(own[group] & categories)
        if group in on:
            if sec is not None and not said:
                missing.append(f"{group}: the log does not name its '{sec} section'")
            elif not left:
                missing.append(f"{group}: the report holds none of its {len(own[group])} rule categories")
        elif said or left:
            missing.append(f"{group}: switched off, it ran (" +
                           (f"the log names its '{sec} section'" if said else f"the report holds {left[0]}") + ")")
    if missing:
        raise DrcError(f"{where} did not run the kit's full deck as set: " + "; ".join(missing))
    return tuple(g for g in KLAYOUT_GROUPS if g in on)


def klayout_unproven(res: DrcResult) -> list[str]:
    """'<pass>: <group>' for each group of KLAYOUT_PROOF that res does not show run in that pass (none for what
    run_klayout returns): a KLayout result without them is not a clean verdict of the full deck, whatever its
    count."""
    return [f"{ps}: {g}" for ps, gs in KLAYOUT_PROOF.items() for g in gs if g not in res.proven.get(ps, ())]


def proof_text(res: DrcResult) -> str:
    """What the KLayout result proves ran, per pass: 'seal off: feol, beol, ...; seal on: ...'."""
    return "; ".join(f"{ps}: {', '.join(gs)}" for ps, gs in res.proven.items()) or "nothing proven run"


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


def _markers(db) -> dict[str, int]:
    """Markers per rule category of a loaded KLayout report."""
    rules: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        rules[cat] = rules.get(cat, 0) + 1
    return rules


def parse_lyrdb(report: Path, cell: str) -> DrcResult:
    """Markers per rule of one KLayout report. It proves nothing about which groups ran (run_klayout does)."""
    return DrcResult("klayout sky130A_mr.drc", _markers(_report(report, cell)))


def klayout_command(gds: Path, cell: str, report: Path, switches: dict[str, str], threads: int = 1) -> list[str]:
    return (["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={Path(gds).resolve()}",
             "-rd", f"top_cell={cell}", "-rd", f"report={Path(report).resolve()}"] +
            [a for k, v in switches.items() for a in ("-rd", f"{k}={v}")] + ["-rd", f"thr={threads}"])


def pass_files(folder: Path, cell: str, ps: str) -> tuple[Path, Path]:
    """(report, log) of one pass of KLAYOUT_PASSES in folder."""
    tag = ps.replace(" ", "_")
    return Path(folder) / f"{cell}_klayout_{tag}.lyrdb", Path(folder) / f"{cell}_klayout_{tag}.log"


def run_klayout(gds: Path, cell: str, folder: Path, threads: int = 1) -> DrcResult:
    """The kit's deck on gds, once per pass of KLAYOUT_PASSES (side by side when OCFILTER_JOBS allows), each
    pass's report and log in folder (pass_files). The result holds every pass's markers, keyed
    '<rule> [<pass>]', and what each pass proved it ran (groups_ran against KLAYOUT_PROOF)."""
    if shutil.which("klayout") is None:
        raise DrcError(f"klayout not found on PATH: the KLayout DRC of {gds} cannot run")
    deck = klayout_deck()
    at_once = max(1, min(len(KLAYOUT_PASSES), spice.jobs()))
    thr = max(1, threads // at_once)
    passes = list(KLAYOUT_PASSES.items())
    for ps, _ in passes:
        for f in pass_files(folder, cell, ps):
            f.unlink(missing_ok=True)
    codes = {}
    for i in range(0, len(passes), at_once):
        procs = []
        for ps, switches in passes[i:i + at_once]:
            report, log = pass_files(folder, cell, ps)
            with open(log, "w") as out:
                procs.append((ps, subprocess.Popen(klayout_command(gds, cell, report, switches, thr), cwd=folder,
                                                   stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)))
        for ps, proc in procs:
            codes[ps] = proc.wait()
    res = DrcResult("klayout sky130A_mr.drc")
    for ps, _ in passes:
        report, log = pass_files(folder, cell, ps)
        if codes[ps] != 0:
            raise DrcError(f"KLayout DRC ({ps} pass) failed on {gds} (exit {codes[ps]}, log {log})")
        db = _report(report, cell)
        res.proven[ps] = groups_ran(log.read_text(), {c.name() for c in db.each_category()}, deck,
                                    f"KLayout DRC of {gds}, {ps} pass (log {log})", KLAYOUT_PROOF[ps])
        res.rules.update({f"{rule} [{ps}]": n for rule, n in _markers(db).items()})
    return res


def run(gds: Path, cell: str, folder: Path, threads: int = 1) -> tuple[DrcResult, DrcResult]:
    """Both decks on the layout in folder (the .mag beside the .gds)."""
    return run_magic(folder, cell), run_klayout(gds, cell, folder, threads)
