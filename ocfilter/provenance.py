"""Which run made a result: the command, the design (ocfilter.spice.design_id:
the rendered netlist, every value of the parameter file and I_REF at the pin), the commit
of the code and the date. Every report under reports/, every result file the datasheet reads and the datasheet
itself carry it; a result of another design is refused where it would be used (check)."""
from __future__ import annotations

import datetime
import subprocess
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
    """{command, design_id, commit, date} of a run now."""
    from ocfilter import spice
    return {"command": command, "design_id": spice.design_id(p), "commit": commit(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def line(st: dict) -> str:
    """The run line a Markdown report starts with."""
    for k in ("command", "design_id", "commit", "date"):
        if not st.get(k):
            raise ProvenanceError(f"run stamp without {k}: {st!r}")
    return f"Run: `{st['command']}` · design `{st['design_id']}` · commit `{st['commit']}` · {st['date']}"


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
