"""The run times the README states, held to the runs' own records.

A run time a document states is one measured on this design, naming its run, and it is the wall time that run
recorded (provenance.done: the run line of its report ends with `wall N s, W workers on C cores`). So the README
states run times in one table only, its run-times table (TABLE_HEAD), one row per record:

    | command | wall time | workers on cores | run | record |
    | `make datasheet` | 583 s (9.7 min) | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `datasheet/ocfilter.md` |

and each row is held to the run line of its record: the same command, design (and that design is this one),
commit (a prefix of the record's; never a run of modified code) and day, the same workers and cores, and every
duration in the wall-time cell equal to the recorded wall time within the precision it is written to (583 s:
±0.5 s; 9.7 min: ±3 s; ~10 min: ±30 s) and the record's own rounding to the second (583 s holds 583 and no other
second; 9.7 min holds 579 to 585 s). Any duration written anywhere else in the document (a number with s, min,
h, ...) is a run time nothing holds, and fails: a time drifts from the truth unnoticed only where nothing reads
it. Circuit times (ms, µs, ns) are not run times. The same holds for the Makefile's help (tests/test_run_times.py).
problems() returns every failure as a sentence naming the line; an empty list is the pass."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ocfilter import provenance

REPO = Path(__file__).resolve().parents[1]
TABLE_HEAD = "| command | wall time | workers on cores | run | record |"
_UNITS = {"s": 1, "sec": 1, "secs": 1, "second": 1, "seconds": 1, "min": 60, "mins": 60, "minute": 60,
          "minutes": 60, "h": 3600, "hr": 3600, "hrs": 3600, "hour": 3600, "hours": 3600}
# a number and a unit of wall time (a hyphen too: "30-min run"); not ms/µs/ns, which are the circuit's times
DURATION = re.compile(r"(?<![\w.])(~\s*)?(\d+(?:\.\d+)?)(?:\s*|-)(" + "|".join(sorted(_UNITS, key=len, reverse=True))
                      + r")(?![\w])")
_CORES = re.compile(r"^(\d+) workers? on (\d+) cores?$")
_DESIGN = re.compile(r"design `([0-9a-f]{12})`")
_COMMIT = re.compile(r"commit `([0-9a-f]{7,12})`")
_DAY = re.compile(r"(?<!\d)(\d{4}-\d\d-\d\d)(?!\d)")
_CODE = re.compile(r"^`([^`]+)`")


@dataclass(frozen=True)
class Row:
    line: int  # 1-based line of the document
    command: str
    wall: str  # the cell as written
    workers: int
    cores: int
    design_id: str
    commit: str
    day: str
    record: str  # path relative to the repository
    rest: str = ""  # the row's other cells, where no time may stand


class RunTimeError(ValueError):
    """A run-times table that cannot be read."""


def durations(text: str) -> list[tuple[str, float, float]]:
    """Every duration written in text: (as written, seconds, the precision it is written to in seconds: half a
    unit of its last digit)."""
    out = []
    for m in DURATION.finditer(text):
        num, unit = m.group(2), _UNITS[m.group(3)]
        decimals = len(num.split(".")[1]) if "." in num else 0
        out.append((m.group(0), float(num) * unit, 0.5 * 10 ** -decimals * unit))
    return out


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def table(text: str) -> tuple[list[Row], set[int]]:
    """The run-times table: its rows, and the document lines (1-based) it covers. A document without the table
    has none (no rows); a row that cannot be read is an error naming its line."""
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if ln.strip() == TABLE_HEAD]
    if not heads:
        return [], set()
    if len(heads) > 1:
        raise RunTimeError(f"line {heads[1] + 1}: a second run-times table (one table holds every run time)")
    k0 = heads[0]
    if k0 + 1 >= len(lines) or not re.fullmatch(r"\|(\s*-+\s*\|){5}", lines[k0 + 1].strip()):
        raise RunTimeError(f"line {k0 + 2}: the run-times table has no separator row under its head")
    rows, covered, k = [], {k0 + 1, k0 + 2}, k0 + 2
    while k < len(lines) and lines[k].strip().startswith("|"):
        n = k + 1
        covered.add(n)
        c = _cells(lines[k])
        if len(c) != 5:
            raise RunTimeError(f"line {n}: a run-times row needs 5 cells, not {len(c)}")
        cmd, cores, design, commit, day, rec = (_CODE.match(c[0]), _CORES.match(c[2]), _DESIGN.search(c[3]),
                                                 _COMMIT.search(c[3]), _DAY.search(c[3]), _CODE.fullmatch(c[4]))
        for what, m in (("the command in backticks", cmd), ("'W workers on C cores'", cores),
                        ("the run's design `<12 hex>`", design), ("the run's commit `<hex>`", commit),
                        ("the run's date YYYY-MM-DD", day), ("the record's path in backticks", rec)):
            if not m:
                raise RunTimeError(f"line {n}: a run-times row without {what}: {lines[k].strip()!r}")
        rows.append(Row(n, cmd.group(1), c[1], int(cores.group(1)), int(cores.group(2)), design.group(1),
                        commit.group(1), day.group(1), rec.group(1), " | ".join([c[0], *c[2:]])))
        k += 1
    if not rows:
        raise RunTimeError(f"line {k0 + 1}: the run-times table has no rows")
    return rows, covered


def row_problems(row: Row, design_id: str, repo: Path = REPO) -> list[str]:
    """Why one row is not its record's run: [] when it is."""
    where = f"line {row.line} (`{row.command}`)"
    path = repo / row.record
    if not path.is_file():
        return [f"{where}: its record {row.record} does not exist"]
    try:
        rec = provenance.read_line(path.read_text(), row.record)
    except provenance.ProvenanceError as exc:
        return [f"{where}: {exc}"]
    if rec["wall_s"] is None:
        return [f"{where}: the run line of {row.record} records no wall time"]
    out = [f"{where}: a run time outside its wall-time cell ({', '.join(d[0] for d in found)})"
           for found in [durations(row.rest)] if found]
    if rec["command"] != row.command:
        out.append(f"{where}: {row.record} is a run of `{rec['command']}`")
    if rec["design_id"] != row.design_id:
        out.append(f"{where}: says design {row.design_id}, {row.record} measured {rec['design_id']}")
    if rec["design_id"] != design_id:
        out.append(f"{where}: {row.record} measured design {rec['design_id']}, not this design ({design_id})")
    if rec["commit"].endswith("+modified"):
        out.append(f"{where}: {row.record} is a run of modified code ({rec['commit']}), no commit names it")
    if not rec["commit"].startswith(row.commit):
        out.append(f"{where}: says commit {row.commit}, {row.record} ran at {rec['commit']}")
    if rec["date"][:10] != row.day:
        out.append(f"{where}: says {row.day}, {row.record} ran on {rec['date'][:10]}")
    if (rec["workers"], rec["cores"]) != (row.workers, row.cores):
        out.append(f"{where}: says {row.workers} workers on {row.cores} cores, {row.record} ran "
                   f"{rec['workers']} workers on {rec['cores']} cores")
    said = durations(row.wall)
    if not said:
        out.append(f"{where}: its wall-time cell {row.wall!r} states no time")
    for text, seconds, precision in said:
        # the two intervals (as written, and the record's own rounding to the second) must overlap
        if abs(seconds - rec["wall_s"]) >= precision + 0.5:
            ratio = f"; {seconds / rec['wall_s']:.2f} x" if rec["wall_s"] else ""
            out.append(f"{where}: says {text}, {row.record} recorded {rec['wall_s']} s "
                       f"({rec['wall_s'] / 60:.1f} min{ratio})")
    return out


def problems(text: str, design_id: str, repo: Path = REPO) -> list[str]:
    """Every run time of a document that is not its run's record: a duration outside the run-times table, and
    each row of the table its record does not bear out. [] is the pass."""
    try:
        rows, covered = table(text)
    except RunTimeError as exc:
        return [str(exc)]
    out = [f"line {n}: a run time outside the run-times table ({', '.join(d[0] for d in found)}), held to no "
           f"run's record: {ln.strip()[:120]!r}"
           for n, ln in enumerate(text.splitlines(), 1) if n not in covered and (found := durations(ln))]
    for row in rows:
        out += row_problems(row, design_id, repo)
    return out

