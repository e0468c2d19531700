"""CI prints the judge's table (written by tests/test_judge.py in this run) and the ONE list of what is not yet
met or not yet built (spec/unmet.yaml: figure rows and requirement rows) at the end of every run."""
import time
from pathlib import Path

import pytest

START = time.time()


@pytest.fixture(scope="session")
def judge_values():
    """The judge's measurement of the transistor view (judge.measure: tt, its extreme and noise points, its Monte
    Carlo), once per session: the judge's verdict (tests/test_judge.py) and the views' agreement
    (tests/test_views_agreement.py) read the same run."""
    from ocfilter import judge, params, spec
    return judge.measure(spec.load()[0], params.load())


@pytest.fixture(scope="session")
def tt_setting_op():
    """The op report (ocfilter.benches.block.op_report: supply current and every device's op) at tt, the spec's
    typical temperature and supply, at the spec's setting, once per session: the transistor tests
    (tests/test_transistor.py) and the hand supply count's check (tests/test_hand_supply.py) read the same run."""
    from ocfilter import params, spec
    from ocfilter.benches import block
    from ocfilter.points import Point
    cond, _ = spec.load()
    p = params.load()
    code_f, code_z = spec.setting(cond, p)
    tt = Point("tt", float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"]))
    return block.op_report(tt, code_f, code_z, p)


def pytest_terminal_summary(terminalreporter):
    from ocfilter import judge
    tr = terminalreporter
    table = judge.OUT / "judge.md"
    tr.section("the judge: every spec figure (spec/ocfilter.yaml) against its limit")
    if table.is_file() and table.stat().st_mtime >= START:
        tr.write_line(table.read_text())
    else:
        tr.write_line("(the judge did not run in this session: tests/test_judge.py was not selected)")
        try:
            from ocfilter import unmet
            tr.write_line(unmet.text(judge.load_unmet()))
        except Exception as exc:  # the judge's test fails on it; here only what can be shown is shown
            tr.write_line(f"spec/unmet.yaml: {exc}")
