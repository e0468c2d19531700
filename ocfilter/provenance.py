"""Which run made a result: the command, the design (ocfilter.spice.design_id:
the rendered netlist, every value of the parameter file and I_REF at the pin), the commit
of the code and the date; and, once the run is done (done), its wall time, the workers it ran and the cores it
had. Every report under reports/, every result file the datasheet reads and the datasheet itself carry it; a
result of another design is refused where it would be used (check). The run line is the one record of a run's
time: the README's run times are held to it (ocfilter.run_times)."""
from __future__ import annotations

import datetime
import re
import subprocess
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
# the folders whose state decides what a run computed: a run on a tree with local changes there says so
CODE = ("ocfilter", "spec", "Makefile", "pyproject.toml")


class ProvenanceError(ValueError):
    """A result file carries no run stamp, or the stamp of another design."""


def commit() -> str:
    """The commit the code was at, with '+modified' when the code folders differ from it; 'unknown' when this is
    not a git work tree (an installed copy)."""
    try:
        head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, timeout=30)
        if head.returncode != 0:
            return "unknown (not a git work tree)"
        dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--", *CODE], capture_output=True,
                               text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git not available)"
    return head.stdout.strip() + ("+modified" if dirty.stdout.strip() else "")


def stamp(command: str, p=None) -> dict:
    """{command, design_id, commit, date, started} of a run starting now (started: seconds since the epoch, the
    origin of the wall time done records)."""
    from ocfilter import spice
    return {"command": command, "design_id": spice.design_id(p), "commit": commit(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "started": time.time()}


def done(st: dict, wall_s: float | None = None) -> dict:
    """The stamp of a finished run: its wall time (from the stamp's start to now, unless the run measured its own,
    e.g. .ci/run's clock), the workers it was given (OCFILTER_JOBS) and the cores it could run on (its CPU
    affinity: a run pinned to 2 cores of 8 says 2)."""
    from ocfilter import parallel
    if wall_s is None:
        if not isinstance(st.get("started"), (int, float)):
            raise ProvenanceError(f"run stamp without its start: {st!r}")
        wall_s = time.time() - st["started"]
    if not wall_s >= 0:
        raise ProvenanceError(f"a run's wall time of {wall_s!r} s is no time")
    return {**st, "wall_s": round(float(wall_s), 1), "workers": parallel.cores(), "cores": parallel.affinity()}


def line(st: dict) -> str:
    """The run line a Markdown report starts with; a finished run's (done) ends with its wall time."""
    for k in ("command", "design_id", "commit", "date"):
        if not st.get(k):
            raise ProvenanceError(f"run stamp without {k}: {st!r}")
    out = f"Run: `{st['command']}` · design `{st['design_id']}` · commit `{st['commit']}` · {st['date']}"
    if "wall_s" in st:
        w, c = st["workers"], st["cores"]
        out += f" · wall {st['wall_s']:.0f} s, {w} worker{'s' * (w != 1)} on {c} core{'s' * (c != 1)}"
    return out


RUN_LINE = re.compile(r"^Run: `(?P<command>[^`]+)` · design `(?P<design_id>[0-9a-f]{12})` · "
                      r"commit `(?P<commit>[0-9a-f]{7,12}(?:\+modified)?)` · (?P<date>\d{4}-\d\d-\d\d(?: \d\d:\d\d UTC)?)"
                      r"(?: · wall (?P<wall_s>\d+) s, (?P<workers>\d+) workers? on (?P<cores>\d+) cores?)?$")


def read_line(text: str, what: str = "report") -> dict:
    """The run line of a report read back: {command, design_id, commit, date, and wall_s, workers, cores when the
    run recorded its time (else None)}. A text with no line starting 'Run: ', or one this cannot parse, is an
    error naming what, never a run without a time."""
    lines = [ln for ln in text.splitlines() if ln.startswith("Run: ")]
    if not lines:
        raise ProvenanceError(f"{what}: no run line")
    m = RUN_LINE.match(lines[0].rstrip())
    if not m:
        raise ProvenanceError(f"{what}: its run line cannot be read: {lines[0]!r}")
    out = m.groupdict()
    for k in ("wall_s", "workers", "cores"):
        out[k] = None if out[k] is None else int(out[k])
    return out


def check(data, p=None, what: str = "result") -> str | None:
    """Why a result dict may not be used for the design p (None if it may): no stamp, or another design."""
    from ocfilter import spice
    if not isinstance(data, dict):
        return f"{what} is not a result file"
    st = data.get("run")
    did = data.get("design_id") or (st or {}).get("design_id")
    if not did:
        return f"{what} names no design (no run stamp)"
    this = spice.design_id(p)
    if did != this:
        return f"{what} measured another design ({did}; this one is {this})"
    return None
