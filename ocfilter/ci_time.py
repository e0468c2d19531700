"""The CI time bound: `.ci/run` on a clean clone, 2 cores, ends within LIMIT_S (developers' guide, How work gets
done: "inside 60 minutes on 2 cores").

`.ci/run` reads the clock (`date +%s`) before `make install` and after `make test` and hands both readings to
this gate, which decides requirement ci_time (spec/requirements.yaml) against the one list, as every deciding
test does (unmet.decide): a run past the bound fails CI unless it is a row of spec/unmet.yaml, printed there and
here with its time; a listed row on a run inside the bound fails too. A reading that is missing, not a whole
number of seconds, or runs backwards is no time, and no time is a failure, never a pass."""
from __future__ import annotations

import argparse
import os
import re
import sys

from ocfilter import unmet

LIMIT_S = 3600
REQUIREMENT = "ci_time"


class ClockError(ValueError):
    """A clock reading of .ci/run is missing or garbled."""


def elapsed(start: str | None, end: str | None) -> int:
    """Seconds from start to end, both as `date +%s` prints them (a whole number of seconds since the epoch)."""
    for what, v in (("start", start), ("end", end)):
        if v is None or not re.fullmatch(r"\d+", str(v).strip()):
            raise ClockError(f"the CI clock's {what} reading is {v!r}, not a whole number of seconds "
                             "(`date +%s`): no time was measured")
    s = int(end) - int(start)
    if s < 0:
        raise ClockError(f"the CI clock ran backwards (start {start}, end {end}): no time was measured")
    return s


def gate(seconds: int, cores: int | None = None, rows: list[dict] | None = None) -> str:
    """The verdict on one CI run's wall time: 'met' or 'missed (listed)'; raises AssertionError on an unlisted
    run past LIMIT_S and on a listed row when the run is inside it (unmet.decide)."""
    if isinstance(seconds, bool) or not isinstance(seconds, int) or seconds < 0:
        raise ClockError(f"the CI time {seconds!r} is not a number of seconds: no time was measured")
    on = f" on {cores} cores" if cores else ""
    text = f".ci/run took {seconds} s ({seconds / 60:.1f} min){on}, limit {LIMIT_S} s"
    return unmet.decide(REQUIREMENT, seconds <= LIMIT_S, text, rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The CI time bound: .ci/run's wall time against LIMIT_S.")
    ap.add_argument("--start", help="`date +%%s` before make install")
    ap.add_argument("--end", help="`date +%%s` after make test")
    args = ap.parse_args(argv)
    cores = len(os.sched_getaffinity(0))
    try:
        s = elapsed(args.start, args.end)
        verdict = gate(s, cores)
    except (ClockError, AssertionError, unmet.UnmetError) as exc:
        print(f"CI time: FAIL: {exc}", file=sys.stderr)
        return 1
    print(f"CI time: .ci/run took {s} s ({s / 60:.1f} min) on {cores} cores, limit {LIMIT_S} s: {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
