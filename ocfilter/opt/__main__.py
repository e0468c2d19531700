"""make opt: run (or continue) the area study within a budget, write its report, and write the best feasible
design to the parameter file."""
from __future__ import annotations

import argparse
import sys


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocfilter.opt", description=__doc__)
    ap.add_argument("--trials", type=int, default=None, help="number of trials to add in this run")
    ap.add_argument("--jobs-per-trial", type=int, default=2, help="ngspice jobs per trial (trials at once = "
                    "cores // this)")
    ap.add_argument("--seed", type=int, default=1, help="TPE sampler seed")
    ap.add_argument("--report-only", action="store_true", help="write the report from the stored study, "
                    "run no trial")
    ap.add_argument("--no-write", action="store_true", help="do not write the best feasible design to "
                    "ocfilter/params.toml")
    a = ap.parse_args(argv)
    from ocfilter.opt import report, study
    try:
        if a.report_only:
            st = study.open_study(a.seed, create=False)
        else:
            st = study.run(a.trials, a.jobs_per_trial, a.seed)
    except (ValueError, FileNotFoundError) as exc:
        ap.error(str(exc))
    report.write(st)
    if not a.no_write:
        report.adopt(st)


if __name__ == "__main__":
    sys.exit(main())
