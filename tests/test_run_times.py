"""The README's run times are the runs' own records (ocfilter/run_times.py, ocfilter/provenance.py): every time
it states is a row of its run-times table held to the run line of the row's record (command, design, commit, day,
workers, cores and the wall time within the precision written), and a time written anywhere else fails. Case
c-readme-run-time (tests/fixtures/c-readme-run-time/case.yaml): the quick start's "~4 min on 6 cores, ~8 on 2"
and the start-up bench's "~1 min on 5 cores" against the runs the case measured. Every case here reads text and
small files: the whole module ends in seconds."""
import os
from pathlib import Path

import pytest
import yaml

from ocfilter import provenance, run_times, spice

REPO = Path(__file__).resolve().parents[1]
CASE = yaml.safe_load((REPO / "tests/fixtures/c-readme-run-time/case.yaml").read_text())
DID = spice.design_id()
HEAD = run_times.TABLE_HEAD + "\n|---|---|---|---|---|\n"


def _record(tmp_path, name="rec.md", command="make datasheet", wall_s=583, workers=6, cores=6, design_id=DID,
            commit="132467bce1b1", date="2026-12-22 05:00 UTC") -> str:
    st = {"command": command, "design_id": design_id, "commit": commit, "date": date, "wall_s": wall_s,
          "workers": workers, "cores": cores}
    (tmp_path / name).write_text(f"# a record\n\n{provenance.line(st)}\n\nbody\n")
    return name


def _row(command="make datasheet", wall="583 s (9.7 min)", workers=6, cores=6, design_id=DID, commit="132467b",
         day="2026-12-22", record="rec.md") -> str:
    return (f"| `{command}` | {wall} | {workers} workers on {cores} cores | design `{design_id}`, commit "
            f"`{commit}`, {day} | `{record}` |\n")


def _problems(tmp_path, rows: str, before: str = "text\n") -> list[str]:
    return run_times.problems(before + HEAD + rows, DID, tmp_path)


# ---- the committed README and Makefile --------------------------------------------------------------------

def test_the_readme_states_run_times_only_as_rows_its_records_bear_out():
    text = (REPO / "README.md").read_text()
    assert run_times.problems(text, DID) == []
    rows, _ = run_times.table(text)
    # the quick start's two commands and the case's start-up bench have their times
    assert {"make datasheet", ".ci/run", "make startup"} <= {r.command for r in rows}
    # the test command's time is a passing CI run's, inside the bound
    ci = (REPO / next(r.record for r in rows if r.command == ".ci/run")).read_text()
    assert "`make test` exited 0;" in ci and ci.rstrip().endswith("verdict: met.")
    # every row is this design's and a committed run's
    assert all(r.design_id == DID for r in rows)


def test_the_makefiles_help_states_no_run_time():
    assert run_times.problems((REPO / "Makefile").read_text(), DID) == []


def test_every_report_but_the_studys_records_its_wall_time():
    """A report whose run line lost its wall time could not hold a README row; reports/opt.md is the optuna
    study's, written from its stored trials (its run line is the report's writing, not the study's runs)."""
    for path in sorted((REPO / "reports").glob("*.md")):
        if path.name == "opt.md":
            continue
        rec = provenance.read_line(path.read_text(), path.name)
        assert rec["wall_s"] is not None and rec["workers"] and rec["cores"], path.name
    assert provenance.read_line((REPO / "datasheet/ocfilter.md").read_text())["wall_s"] is not None


# ---- the case ------------------------------------------------------------------------------------------------

def test_the_cases_claim_is_a_time_nothing_holds():
    claim = CASE["claim"]["text"]
    probs = run_times.problems(f"```sh\n{claim}\n```\n", DID)
    assert len(probs) == 1 and "outside the run-times table (~4 min)" in probs[0], probs


def _case_runs():
    """The case's runs as (claimed row, record): the quick start's ~4 min on 6 cores against the committed
    datasheet's 504 s on 8, its ~8 min on 2 against the 1528 s the main job printed on 2, and the start-up
    bench's ~1 min on 5 against its 161 s on 5."""
    ds = next(m for m in CASE["measured"] if m["command"] == "make install datasheet")
    own = next(m for m in CASE["measured"] if m["command"] == "make datasheet")
    su = next(m for m in CASE["measured"] if m["command"] == "make startup")
    assert "1528 s" in ds["datasheet_line"] and "504 s on 8 cores" in own["text"] and su["seconds_total"] == 161
    return [(dict(wall="~4 min", workers=6, cores=6), dict(wall_s=504, workers=8, cores=8)),
            (dict(wall="~8 min", workers=2, cores=2), dict(wall_s=1528, workers=2, cores=2)),
            (dict(command="make startup", wall="~1 min", workers=5, cores=5),
             dict(command="make startup", wall_s=su["seconds_total"], workers=5, cores=5))]


@pytest.mark.parametrize("claimed,measured", _case_runs(), ids=["4min-6cores", "8min-2cores", "startup"])
def test_the_cases_times_fail_against_their_runs_and_the_measured_ones_pass(tmp_path, claimed, measured):
    rec = _record(tmp_path, **measured)
    probs = _problems(tmp_path, _row(record=rec, commit="132467b", **claimed))
    assert any(f"says {claimed['wall']}" in p and f"recorded {measured['wall_s']} s" in p for p in probs), probs
    if measured["cores"] != claimed["cores"]:
        assert any("workers on" in p and f"ran {measured['workers']} workers" in p for p in probs), probs
    told = {**claimed, "wall": f"{measured['wall_s']} s ({measured['wall_s'] / 60:.1f} min)",
            "workers": measured["workers"], "cores": measured["cores"]}
    assert _problems(tmp_path, _row(record=rec, **told)) == []


# ---- the wall time: just inside and just past, on each side, for each precision -------------------------------

@pytest.mark.parametrize("wall,recorded,ok", [
    ("583 s", 583, True), ("583 s", 584, False), ("583 s", 582, False),
    ("9.7 min", 585, True), ("9.7 min", 586, False), ("9.7 min", 579, True), ("9.7 min", 578, False),
    ("~10 min", 630, True), ("~10 min", 631, False), ("~10 min", 570, True), ("~10 min", 569, False),
    ("1.5 h", 5580, True), ("1.5 h", 5219, False), ("0 s", 0, True), ("1 s", 0, False),
    ("583 s (9.7 min)", 583, True), ("583 s (~4 min)", 583, False), ("~4 min (583 s)", 583, False)])
def test_the_wall_time_holds_within_the_precision_written_and_no_further(tmp_path, wall, recorded, ok):
    rec = _record(tmp_path, wall_s=recorded)
    probs = _problems(tmp_path, _row(wall=wall, record=rec))
    assert (probs == []) == ok, probs


def test_one_row_of_several_past_its_record_fails_alone_on_either_side(tmp_path):
    recs = [_record(tmp_path, f"r{k}.md", command=f"make t{k}", wall_s=100 * (k + 1)) for k in range(3)]
    good = [_row(command=f"make t{k}", wall=f"{100 * (k + 1)} s", record=r) for k, r in enumerate(recs)]
    assert _problems(tmp_path, "".join(good)) == []
    for k in range(3):
        for off in (-2, +2):
            rows = list(good)
            rows[k] = _row(command=f"make t{k}", wall=f"{100 * (k + 1) + off} s", record=recs[k])
            probs = _problems(tmp_path, "".join(rows))
            assert len(probs) == 1 and f"`make t{k}`" in probs[0] and f"says {100 * (k + 1) + off} s" in probs[0]


# ---- every other term of a row, each alone ------------------------------------------------------------------

@pytest.mark.parametrize("row,record,expect", [
    ({}, {}, None),
    ({"command": "make corners"}, {}, "is a run of `make datasheet`"),
    ({"design_id": "000000000000"}, {}, "says design 000000000000"),
    ({"design_id": "000000000000"}, {"design_id": "000000000000"}, "not this design"),
    ({"commit": "52e6969"}, {}, "says commit 52e6969"),
    ({}, {"commit": "132467bce1b1+modified"}, "modified code"),
    ({"day": "2026-12-21"}, {}, "says 2026-12-21"),
    ({"workers": 5}, {}, "says 5 workers on 6 cores"),
    ({"cores": 2}, {}, "says 6 workers on 2 cores"),
    ({"wall": "fast"}, {}, "states no time"),
    ({"command": "make datasheet` (`~4 min"}, {}, "outside its wall-time cell (~4 min)"),
], ids=["control", "command", "design", "another-design", "commit", "modified", "day", "workers", "cores",
        "no-time", "time-in-another-cell"])
def test_each_term_of_a_row_fails_alone(tmp_path, row, record, expect):
    rec = _record(tmp_path, **record)
    probs = _problems(tmp_path, _row(record=rec, **row))
    if expect is None:
        assert probs == []
    else:
        assert len(probs) == 1 and expect in probs[0], probs


@pytest.mark.parametrize("damage,expect", [
    ("missing", "does not exist"),
    ("no run line", "no run line"),
    ("garbled", "cannot be read"),
    ("no wall time", "records no wall time"),
    ("garbled wall", "cannot be read"),
])
def test_a_record_that_is_missing_or_garbled_fails_the_row(tmp_path, damage, expect):
    rec = _record(tmp_path)
    text = (tmp_path / rec).read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("Run: "))
    if damage == "missing":
        (tmp_path / rec).unlink()
    elif damage == "no run line":
        (tmp_path / rec).write_text(text.replace(line, ""))
    elif damage == "garbled":
        (tmp_path / rec).write_text(text.replace(line, line.replace(" · design ", " design ")))
    elif damage == "no wall time":
        (tmp_path / rec).write_text(text.replace(line, line.split(" · wall")[0]))
    else:
        (tmp_path / rec).write_text(text.replace(line, line.replace("wall 583 s", "wall 583.0 s")))
    probs = _problems(tmp_path, _row(record=rec))
    assert len(probs) == 1 and expect in probs[0], probs


@pytest.mark.parametrize("rows,expect", [
    ("", "has no rows"),
    ("| `make x` | 1 s | 1 workers on 1 cores | design |\n", "needs 5 cells"),
    (_row(command="make x").replace("`make x`", "make x"), "the command in backticks"),
    (_row().replace("6 workers on 6 cores", "6 cores"), "workers on"),
    (_row().replace(f"design `{DID}`", "design"), "the run's design"),
    (_row().replace("commit `132467b`", "commit"), "the run's commit"),
    (_row().replace("2026-12-22", "today"), "the run's date"),
    (_row().replace("`rec.md`", "rec.md"), "the record's path"),
])
def test_a_row_that_cannot_be_read_fails(tmp_path, rows, expect):
    _record(tmp_path)
    probs = _problems(tmp_path, rows)
    assert len(probs) == 1 and expect in probs[0], probs


def test_a_table_without_its_separator_or_a_second_table_fails(tmp_path):
    _record(tmp_path)
    probs = run_times.problems(run_times.TABLE_HEAD + "\n" + _row(), DID, tmp_path)
    assert len(probs) == 1 and "no separator row" in probs[0]
    probs = _problems(tmp_path, _row() + "\n" + HEAD + _row())
    assert len(probs) == 1 and "a second run-times table" in probs[0]


# ---- a time anywhere else ---------------------------------------------------------------------------------

@pytest.mark.parametrize("text,found", [
    ("make startup (19 points in ~1 min on 5 cores)", "~1 min"), ("draw 2 s, both DRC decks", "2 s"),
    ("a 30-min run", "30-min"), ("took 1.5 hours", "1.5 hours"), ("in 40 minutes", "40 minutes"),
    ("`make corners` (75.0 min on 6 cores)", "75.0 min"), ("ends in 12 seconds.", "12 seconds"),
    ("20 ms after power-up", None), ("ramped in 100 µs", None), ("30 seeds, 5 mV", None), ("1.6 cores", None),
])
def test_a_time_outside_the_table_fails_and_a_circuit_time_does_not(tmp_path, text, found):
    _record(tmp_path)
    probs = _problems(tmp_path, _row(), before=f"{text}\n")
    if found is None:
        assert probs == []
    else:
        assert len(probs) == 1 and f"line 1: a run time outside the run-times table ({found})" in probs[0], probs
    # the same words after the table are caught as well
    probs = _problems(tmp_path, _row() + f"\n{text}\n")
    assert (probs == []) == (found is None), probs


# ---- the record itself: provenance.done and read_line -------------------------------------------------------

def test_a_finished_run_records_its_wall_time_workers_and_cores(monkeypatch):
    monkeypatch.setenv("OCFILTER_JOBS", "3")
    st = provenance.stamp("make nokit")
    st = provenance.done({**st, "started": st["started"] - 583.4})  # a run that started 583.4 s ago
    assert 583.4 <= st["wall_s"] < 584 and st["workers"] == 3
    assert st["cores"] == len(os.sched_getaffinity(0))
    rec = provenance.read_line(provenance.line(st))
    assert (rec["wall_s"], rec["workers"], rec["cores"]) == (round(st["wall_s"]), 3, st["cores"])
    assert provenance.done(provenance.stamp("make nokit"), wall_s=2400)["wall_s"] == 2400  # .ci/run's own clock
    one = provenance.line({**st, "wall_s": 583.4, "workers": 1, "cores": 1})
    assert one.endswith("wall 583 s, 1 worker on 1 core") and provenance.read_line(one)["workers"] == 1


def test_a_run_without_a_start_or_with_a_negative_time_records_none():
    st = provenance.stamp("make nokit")
    with pytest.raises(provenance.ProvenanceError, match="without its start"):
        provenance.done({k: v for k, v in st.items() if k != "started"})
    with pytest.raises(provenance.ProvenanceError, match="no time"):
        provenance.done(st, wall_s=-1.0)
