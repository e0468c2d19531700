"""The CI time bound: `.ci/run` on a clean clone, 2 cores, ends within LIMIT_S (developers' guide, How work gets
done: "inside 60 minutes on 2 cores").

`.ci/run` reads the clock (`date +%s`) before `make install` and after `make test` and hands both readings to
this gate, which decides requirement ci_time (spec/requirements.yaml) against the one list, as every deciding
test does (unmet.decide): a run past the bound fails CI unless it is a row of spec/unmet.yaml, printed there and
here with its time; a listed row on a run inside the bound fails too. A reading that is missing, not a whole
number of seconds, or runs backwards is no time, and no time is a failure, never a pass.

A measured time is also written as the run's record (--record: reports/ci_time.md from .ci/run), a run line
(ocfilter.provenance) whose wall time is this one, with `make test`'s exit status and the verdict: the README's
time for `make install test` is held to it (ocfilter.run_times)."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ocfilter import parallel, provenance, unmet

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


def write_record(path: Path, seconds: int, tests_rc: str, verdict: str) -> None:
    """The CI run's record: its run line (wall time = seconds), `make test`'s exit status and the verdict."""
    st = provenance.done(provenance.stamp(".ci/run"), wall_s=seconds)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join([
        "# CI time", "", provenance.line(st), "",
        "Written by `.ci/run` (`python -m ocfilter.ci_time`): the clock read (`date +%s`) before `make install` and "
        f"after `make test`; `make test` exited {tests_rc}; the CI time bound's verdict: {verdict}.", ""]))
    tmp.replace(path)  # nothing half-written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The CI time bound: .ci/run's wall time against LIMIT_S.")
    ap.add_argument("--start", help="`date +%%s` before make install")
    ap.add_argument("--end", help="`date +%%s` after make test")
    ap.add_argument("--tests", default="unknown", help="make test's exit status (for the record)")
    ap.add_argument("--record", type=Path, help="write the run's record here (a run line with its wall time)")
    args = ap.parse_args(argv)
    cores = parallel.affinity()
    try:
        s = elapsed(args.start, args.end)
    except ClockError as exc:
        print(f"CI time: FAIL: {exc}", file=sys.stderr)
        return 1
    try:
        verdict = gate(s, cores)
        rc = 0
    except (AssertionError, unmet.UnmetError) as exc:
        verdict, rc = f"FAIL: {exc}", 1
    text = f"CI time: .ci/run took {s} s ({s / 60:.1f} min) on {cores} cores, limit {LIMIT_S} s: {verdict}"
    if args.record:
        try:
            write_record(args.record, s, args.tests, verdict)
        except Exception as exc:  # a run that cannot record its time fails, naming why
            print(f"CI time: FAIL: the record {args.record} could not be written: {exc}", file=sys.stderr)
            rc = 1
    print(text, file=sys.stderr if rc else sys.stdout)
    return rc


if __name__ == "__main__":
    sys.exit(main())
