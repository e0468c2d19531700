"""CI prints the judge's table (written by tests/test_judge.py in this run) and the list of unmet figures
at the end of every run."""
import time
from pathlib import Path

START = time.time()


def pytest_terminal_summary(terminalreporter):
    from ocfilter.signoff import judge
    tr = terminalreporter
    table = judge.OUT / "judge.md"
    tr.section("the judge: every spec figure (spec/ocfilter.yaml) against its limit")
    if table.is_file() and table.stat().st_mtime >= START:
        tr.write_line(table.read_text())
    else:
        tr.write_line("(the judge did not run in this session: tests/test_judge.py was not selected)")
        try:
            rows = judge.load_unmet()
            tr.write_line(f"Unmet figures (spec/unmet.yaml, {len(rows)} rows):")
            for r in rows:
                tr.write_line(f"- {r['figure']} at {r['point']}: {r['measured']}; {r['reason']} Plan: {r['plan']}")
        except Exception as exc:  # the judge's test fails on it; here only what can be shown is shown
            tr.write_line(f"spec/unmet.yaml: {exc}")
