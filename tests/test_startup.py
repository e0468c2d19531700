"""Start-up from power-up (benches.startup): the block reaches its intended operating point from 0 V at the
cold slow corner, a block held off that state (a planted fault: a patch applied to a copy of the rendered deck)
is reported as not started, the verdict's gates, and a missing or damaged data file is an error."""
import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ocfilter import spice
from ocfilter.benches import startup
from ocfilter.points import Point

import faults  # tests/faults.py: the one reader of the planted-fault patches

FAULTS = Path(__file__).parent / "cases" / "faults"

COLD_SLOW = Point("ss", -40.0, 1.1)  # least headroom and the slowest (PTAT, 22 % low) bias: the worst to start
TARGET = {n: 0.5 for n in startup.WATCH}


@pytest.mark.spice
def test_the_block_starts_from_power_up_at_the_cold_slow_corner(tmp_path):
    r = startup.run(COLD_SLOW)
    assert r.ok, r.failures
    assert abs(r.final["vcn"] - r.target["vcn"]) < startup.V_TOL_V and r.final["vcn"] > 0.5  # not collapsed
    assert r.i_supply_a == pytest.approx(r.i_supply_op_a, rel=startup.I_TOL)
    # the time budget the bench's docstring states: the run lasts at least SETTLE_MARGIN x the slowest settling
    slowest, t_s = settled_s(startup.read_data(r.data, r.deck))
    assert within_budget(t_s), (slowest, t_s)
    # the recorded file itself, cut short or with one number garbled, is an error (not a verdict)
    lines = r.data.read_text().splitlines()
    assert len(lines) == round(startup.T_END_S / startup.TSTEP_S) + 1 and len(lines[0].split()) == startup.N_COLS
    ctx = startup.Context(r.point, r.deck, r.data.name, r.target, r.i_supply_op_a)
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(spice.SimulationError, match="stopped at"):
        startup.evaluate(cut, ctx)
    garbled = tmp_path / "garbled.dat"
    k = len(lines) - 3
    garbled.write_text("\n".join(lines[:k] + [lines[k].replace("e-", "x-", 1)] + lines[k + 1:]) + "\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        startup.evaluate(garbled, ctx)


SETTLE_MARGIN = 2.0  # the power-up run lasts at least this many times its slowest node's settling


def settled_s(raw: np.ndarray) -> tuple[str, float]:
    """The watched node that settles last in a recorded power-up (read_data's columns) and when: the last time
    it is more than V_TOL_V from its end value (0 for a node that never is)."""
    t, out = raw[:, 0], []
    for k, n in enumerate(startup.WATCH):
        v = raw[:, 2 * k + 1]
        off = np.nonzero(np.abs(v - v[-1]) > startup.V_TOL_V)[0]
        out.append((float(t[off[-1] + 1]) if len(off) else 0.0, n))
    t_s, n = max(out)
    return n, t_s


def within_budget(t_s: float) -> bool:
    """A recorded settling inside the run's budget: some node moved (a run that never leaves its end value is not
    a power-up) and T_END_S is at least SETTLE_MARGIN x its settling."""
    return 0 < t_s and startup.T_END_S >= SETTLE_MARGIN * t_s


def _power_up(settle: dict) -> np.ndarray:
    """A recorded power-up on the bench's grid: each node of settle {node: s} off its end by 0.1 V until then, the
    rest at their end value from the start."""
    t = np.arange(int(round(startup.T_END_S / startup.TSTEP_S)) + 1) * startup.TSTEP_S
    raw = np.zeros((len(t), startup.N_COLS))
    raw[:, 0::2] = t[:, None]
    for k, n in enumerate(startup.WATCH):
        raw[:, 2 * k + 1] = 0.5 + np.where(t < settle.get(n, 0.0), 0.1 if k % 2 else -0.1, 0.0)
    return raw


@pytest.mark.parametrize("order", [("lift", "vr"), ("vr", "lift")])
def test_the_slowest_settling_is_the_latest_node_in_either_order(order):
    """Two nodes settle at 3 ms and 7 ms (the rest at once): the later one is reported, whichever column it has."""
    early, late = order
    n, t_s = settled_s(_power_up({early: 3e-3, late: 7e-3}))
    assert n == late and t_s == pytest.approx(7e-3, abs=2 * startup.TSTEP_S)


@pytest.mark.parametrize("node", ["iz_line", "p"])
def test_a_settling_just_past_the_budget_fails_and_just_inside_passes(node):
    edge = startup.T_END_S / SETTLE_MARGIN
    assert within_budget(settled_s(_power_up({node: edge - 3 * startup.TSTEP_S, "vr": 1e-3}))[1])
    assert not within_budget(settled_s(_power_up({node: edge + 3 * startup.TSTEP_S, "vr": 1e-3}))[1])
    assert not within_budget(settled_s(_power_up({}))[1])  # nothing moved: not a power-up


def apply_patch(text: str, patch: Path) -> str:
    """A fault patch of tests/cases/faults applied to a deck's text by the one patch reader (tests/faults.py)."""
    return faults.apply(text, patch)


def copy_deck(deck: Path, dest: Path) -> Path:
    """The deck, the files it .include-s (beside it) and its .spiceinit, copied to dest; nothing else (no data
    file of an earlier run)."""
    dest.mkdir(parents=True, exist_ok=True)
    names = [".spiceinit"] + re.findall(r"^\.include\s+(\S+)\s*$", deck.read_text(), re.MULTILINE)
    for n in names:
        assert not Path(n).is_absolute() and (deck.parent / n).is_file(), n
        shutil.copy2(deck.parent / n, dest / n)
    shutil.copy2(deck, dest / deck.name)
    return dest / deck.name


def test_a_patch_whose_anchor_is_missing_or_ambiguous_is_refused(tmp_path):
    deck = "* a deck\nX1 vdd 0 in1 out1 iref1 f1_0 z1_0 ocfilter\n.end\n"
    assert "IFAULT x1.vcn 0 DC 20n\n" in apply_patch(deck, FAULTS / "startup_vcn_pulled.patch")
    with pytest.raises(faults.PatchError, match="matched 0"):
        apply_patch(deck.replace("X1 vdd", "X9 vdd"), FAULTS / "startup_vcn_pulled.patch")
    with pytest.raises(faults.PatchError, match="matched 2"):
        apply_patch(deck + "X1 vdd 0 in1 out1 iref1 f1_1 z1_1 ocfilter\n", FAULTS / "startup_vcn_pulled.patch")
    bad = tmp_path / "bad.patch"
    bad.write_text("# DELIBERATE TEST BUG\nIFAULT x1.vcn 0 DC 20n\n")
    with pytest.raises(faults.PatchError, match="must be a '#' comment"):
        apply_patch(deck, bad)
    bad.write_text("# a patch that does not say what it is\n@@ after: X1 .*\n+IFAULT x1.vcn 0 DC 20n\n")
    with pytest.raises(faults.PatchError, match="DELIBERATE TEST BUG"):
        apply_patch(deck, bad)
    assert FAULTS.joinpath("startup_vcn_pulled.patch").read_text().startswith("# DELIBERATE TEST BUG")


@pytest.mark.spice
def test_a_block_held_off_its_state_is_not_reported_started(tmp_path):
    # planted fault: tests/cases/faults/startup_vcn_pulled.patch (20 nA drawn from the cascode-gate line, ~13.5 x
    # the 1.478 nA its replica carries at this point, block.op_report) on a copy of the rendered deck
    deck, ctx = startup.prepare(COLD_SLOW)
    bad = copy_deck(deck, tmp_path)
    bad.write_text(apply_patch(bad.read_text(), FAULTS / "startup_vcn_pulled.patch"))
    assert "IFAULT x1.vcn 0 DC 20n" not in deck.read_text()  # the product's deck is untouched
    assert not (tmp_path / ctx.data).exists()
    spice.run([bad], want_raw=False)
    r = startup.evaluate(tmp_path / ctx.data, dataclasses.replace(ctx, deck=bad))
    assert not r.ok
    assert any(f.startswith("vcn ends at") for f in r.failures), r.failures


@pytest.mark.parametrize("node", ["vcn", "lift", "p"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_node_just_past_its_tolerance_fails_and_just_inside_passes(node, sign):
    drift = {n: 0.0 for n in startup.WATCH}
    inside = dict(TARGET, **{node: 0.5 + sign * 0.98 * startup.V_TOL_V})
    past = dict(TARGET, **{node: 0.5 + sign * 1.02 * startup.V_TOL_V})
    assert startup.verdict(inside, drift, TARGET, 1e-7, 1e-7) == []
    assert len(startup.verdict(past, drift, TARGET, 1e-7, 1e-7)) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_current_and_drift_gates(sign):
    drift = {n: 0.0 for n in startup.WATCH}
    assert startup.verdict(TARGET, drift, TARGET, 1e-7 * (1 + sign * 0.98 * startup.I_TOL), 1e-7) == []
    assert startup.verdict(TARGET, drift, TARGET, 1e-7 * (1 + sign * 1.02 * startup.I_TOL), 1e-7)
    moving = dict(drift, vr=1.02 * startup.V_DRIFT_V)
    assert startup.verdict(TARGET, moving, TARGET, 1e-7, 1e-7) == [
        f"vr still moves {1.02 * startup.V_DRIFT_V * 1e3:.2f} mV in the last {startup.SETTLE_WINDOW_S * 1e3:g} ms"]
    assert startup.verdict(TARGET, dict(drift, vr=0.98 * startup.V_DRIFT_V), TARGET, 1e-7, 1e-7) == []
    missing = {k: v for k, v in TARGET.items() if k != "lift"}
    assert startup.verdict(missing, drift, TARGET, 1e-7, 1e-7) == ["node lift not recorded"]


# ---- the recorded data: a file in the deck's wrdata form (" %.8e" columns, (time, value) per vector) -----------

N_ROWS = round(startup.T_END_S / startup.TSTEP_S) + 1
I_OP = 1.0e-7


@pytest.fixture(scope="module")
def good_lines(tmp_path_factory):
    """A power-up that started: every watched node at its target, the supply at the .op, on the deck's grid."""
    t = np.arange(N_ROWS) * startup.TSTEP_S
    cols = []
    for n in startup.WATCH:
        cols += [t, np.full(N_ROWS, TARGET[n])]
    cols += [t, np.full(N_ROWS, -I_OP)]  # i(vdd): the source's current, negative when it supplies
    path = tmp_path_factory.mktemp("startup") / "good.dat"
    np.savetxt(path, np.column_stack(cols), fmt="% .8e", delimiter=" ")
    return path.read_text().splitlines()


def _ctx(name: str) -> startup.Context:
    return startup.Context(COLD_SLOW, Path("synthetic.cir"), name, dict(TARGET), I_OP)


def test_a_good_recorded_power_up_is_judged_started(tmp_path, good_lines):
    (tmp_path / "d.dat").write_text("\n".join(good_lines) + "\n")
    r = startup.evaluate(tmp_path / "d.dat", _ctx("d.dat"))
    assert r.ok, r.failures
    assert r.final == TARGET and r.i_supply_a == pytest.approx(I_OP, rel=1e-9)


def _drop_row(lines):
    return lines[:N_ROWS // 2] + lines[N_ROWS // 2 + 1:]


def _garble(lines):
    k = N_ROWS - 5
    toks = lines[k].split()
    toks[9] = "0.5000O000e+00"  # a letter O for a zero
    return lines[:k] + [" ".join(toks)] + lines[k + 1:]


def _nan(lines):
    k = N_ROWS - 1
    toks = lines[k].split()
    toks[3] = "nan"
    return lines[:k] + [" ".join(toks)]


def _shift_time(lines):
    k = N_ROWS - 1
    toks = lines[k].split()
    toks[2] = f"{float(toks[2]) - startup.TSTEP_S:.8e}"  # the second vector's time column off by a step
    return lines[:k] + [" ".join(toks)]


@pytest.mark.parametrize("damage,match", [
    (lambda ls: [], "empty"),
    (lambda ls: ls[:N_ROWS - 1], "stopped at"),                       # stopped one step before T_END_S
    (lambda ls: ls[:N_ROWS // 2], "stopped at"),
    (_drop_row, "rows"),                                              # a row lost inside
    (lambda ls: ls + [ls[-1]], "rows"),                               # a row twice
    (_garble, "not a number"),
    (_nan, "not finite"),
    (lambda ls: [" ".join(x.split()[:-2]) for x in ls], "columns"),   # the supply current's columns missing
    (lambda ls: ls[:-1] + [ls[-1][:len(ls[-1]) // 2]], "columns"),    # the last row cut mid-way
    (_shift_time, "time columns differ"),
], ids=["empty", "one_step_short", "half", "row_lost", "row_twice", "garbled", "nan", "no_supply_columns",
        "last_row_cut", "time_columns_differ"])
def test_a_damaged_data_file_is_an_error_never_a_verdict(tmp_path, good_lines, damage, match):
    path = tmp_path / "d.dat"
    path.write_text("\n".join(damage(list(good_lines))) + "\n")
    with pytest.raises(spice.SimulationError, match=match):
        startup.evaluate(path, _ctx("d.dat"))


def test_no_data_file_is_an_error(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no data file"):
        startup.evaluate(tmp_path / "none.dat", _ctx("none.dat"))


def test_the_bench_has_no_fault_switch():
    import inspect
    for fn in (startup.prepare, startup.evaluate, startup.run):
        assert not any("extra" in n or "fault" in n for n in inspect.signature(fn).parameters), fn
