"""The CI time bound (ocfilter/ci_time.py, requirement ci_time): .ci/run's wall time is judged against the
limit at the end of every CI run, just past and just inside, through the gate and through .ci/run itself (a copy
of it run with a stand-in `make` and a scripted clock, so each case ends in seconds); a missing or garbled time
fails. Case c-ci-time (tests/fixtures/c-ci-time/case.yaml)."""
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ocfilter import ci_time, unmet

REPO = Path(__file__).resolve().parents[1]
CASE = yaml.safe_load((REPO / "tests/fixtures/c-ci-time/case.yaml").read_text())
LISTED = any(r.get("requirement") == ci_time.REQUIREMENT for r in unmet.load())
ROW = [{"requirement": ci_time.REQUIREMENT, "what": "w", "source": "s", "plan": "p"}]


def test_the_limit_is_the_guides_hour():
    assert ci_time.LIMIT_S == CASE["limit_s"] == 3600
    body = unmet.load_catalogue()[ci_time.REQUIREMENT]
    assert body["decided_by"] == "ocfilter/ci_time.py::gate"
    assert "3600 s" in body["title"] and "2 cores" in body["title"]


@pytest.mark.parametrize("case", CASE["gate_cases"], ids=lambda c: str(c["seconds"]))
def test_the_cases_gate_verdicts(case):
    if case["seconds"] is None:
        with pytest.raises(ci_time.ClockError, match="no time was measured"):
            ci_time.gate(case["seconds"], rows=[])
    elif case["verdict"] == "pass":
        assert ci_time.gate(case["seconds"], 2, rows=[]) == "met"
    else:
        with pytest.raises(AssertionError, match=rf"took {case['seconds']} s .* limit 3600 s.*not in spec/unmet"):
            ci_time.gate(case["seconds"], 2, rows=[])


@pytest.mark.parametrize("run", CASE["measured"], ids=lambda r: r["commit"])
def test_the_cases_measured_runs_fail_unless_listed(run):
    with pytest.raises(AssertionError, match="not in spec/unmet.yaml"):
        ci_time.gate(run["seconds"], run["cores"], rows=[])
    assert ci_time.gate(run["seconds"], run["cores"], rows=ROW) == "missed (listed)"


def test_the_bound_itself_passes_and_a_listed_row_on_a_run_inside_it_fails():
    assert ci_time.gate(3600, 2, rows=[]) == "met"
    assert ci_time.gate(3601, 2, rows=ROW) == "missed (listed)"
    with pytest.raises(AssertionError, match="take its row out"):
        ci_time.gate(3599, 2, rows=ROW)


@pytest.mark.parametrize("start,end", [(None, "1000"), ("1000", None), ("", "1000"), ("1000", ""),
                                       ("1000", "Mon Dec 21"), ("1000", "4600.5"), ("1000", "-4600"),
                                       ("4601", "1000"), ("1e3", "4600")])
def test_a_missing_or_garbled_clock_reading_is_no_time(start, end):
    with pytest.raises(ci_time.ClockError, match="no time was measured"):
        ci_time.elapsed(start, end)


@pytest.mark.parametrize("seconds", [None, -1, 3599.5, "3599", True, float("nan")])
def test_a_time_that_is_not_whole_seconds_is_no_pass(seconds):
    with pytest.raises(ci_time.ClockError):
        ci_time.gate(seconds, 2, rows=[])


def test_the_elapsed_time_is_end_minus_start():
    assert ci_time.elapsed("1000", "4601") == 3601
    assert ci_time.elapsed(" 1000\n", "1000") == 0


# ---- through .ci/run: a copy of it with a stand-in make and a scripted clock ----------------------------------

def _exe(path: Path, text: str):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def _ci_run(tmp_path, readings: list[str], test_rc: int = 0, install_rc: int = 0):
    repo = tmp_path / "repo"
    (repo / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci/run", repo / ".ci/run")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (tmp_path / "clock").write_text("".join(f"{r}\n" for r in readings))
    # make: records its target, fails `make install` or `make test` when asked to
    _exe(bin_ / "make", f'#!/bin/sh\necho "$@" >> "{tmp_path}/made"\n[ "$1" = install ] && exit {install_rc}\n'
                        f'[ "$1" = test ] && exit {test_rc}\nexit 0\n')
    # date: prints the next scripted reading (nothing once they run out)
    _exe(bin_ / "date", f'#!/bin/sh\nn=$(cat "{tmp_path}/n" 2>/dev/null || echo 0)\n'
                        f'echo $((n + 1)) > "{tmp_path}/n"\nsed -n "$((n + 1))p" "{tmp_path}/clock"\n')
    env = dict(os.environ, PATH=f"{bin_}:{os.environ['PATH']}", PYTHON=sys.executable, PYTHONPATH=str(REPO),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
    r = subprocess.run(["bash", str(repo / ".ci/run")], env=env, capture_output=True, text=True, timeout=120)
    made = (tmp_path / "made").read_text().split() if (tmp_path / "made").exists() else []
    return r, made


@pytest.mark.parametrize("case", CASE["gate_cases"], ids=lambda c: str(c["seconds"]))
def test_ci_run_judges_its_own_time(tmp_path, case):
    s = case["seconds"]
    r, made = _ci_run(tmp_path, ["1000", str(1000 + s) if s is not None else "garbled"])
    assert made == ["install", "test"]
    if s is None:
        assert r.returncode != 0 and "no time was measured" in r.stderr, r.stderr
        return
    ok = (case["verdict"] == "pass") != LISTED  # a listed row turns both verdicts (unmet.decide)
    assert (r.returncode == 0) == ok, (r.stdout, r.stderr)
    assert f"took {s} s" in (r.stdout if ok else r.stderr)


def test_ci_run_fails_when_the_clock_gives_no_end_reading(tmp_path):
    r, made = _ci_run(tmp_path, ["1000"])
    assert made == ["install", "test"]
    assert r.returncode != 0 and "end reading is ''" in r.stderr, r.stderr


def test_ci_run_keeps_a_test_failure_and_still_says_its_time(tmp_path):
    r, _ = _ci_run(tmp_path, ["1000", "1100"], test_rc=3)
    assert r.returncode == 3
    assert ("took 100 s" in r.stdout) != LISTED


def test_ci_run_stops_on_a_failed_install_before_the_tests(tmp_path):
    r, made = _ci_run(tmp_path, ["1000", "1100"], install_rc=2)
    assert r.returncode == 2 and made == ["install"]


def test_ci_run_records_its_time_for_the_readme_and_writes_nothing_without_one(tmp_path):
    """.ci/run's record (reports/ci_time.md, what the README's time for `make install test` is held to): its run
    line carries the clock's time, and `make test`'s exit status is written beside it; no time, no record."""
    from ocfilter import provenance
    r, _ = _ci_run(tmp_path / "a", ["1000", "3400"], test_rc=3)
    text = (tmp_path / "a/repo/reports/ci_time.md").read_text()
    rec = provenance.read_line(text)
    assert rec["command"] == ".ci/run" and rec["wall_s"] == 2400 and rec["cores"] == len(os.sched_getaffinity(0))
    assert "`make test` exited 3" in text and r.returncode == (1 if LISTED else 3)
    r, _ = _ci_run(tmp_path / "b", ["1000", "garbled"])
    assert r.returncode != 0 and not (tmp_path / "b/repo/reports").exists()
