"""spice.run's gates on tiny decks that need no kit (a resistor on a source; ngspice only): a clean deck returns,
and each way a run can fail -- a non-zero exit with no error line, a time-out, an error line with exit 0, a
netlist line ngspice drops (exit 0), no waveform where one is wanted, no ngspice on PATH -- raises
SimulationError, never returns. harness.read_values' gates on the files a deck prints: a good file reads; a
missing file, a garbled line, a value that is not finite and a name printed twice with two values raise."""
import time
from pathlib import Path

import pytest

from ocfilter import spice
from ocfilter.benches import harness

CIRCUIT = "* tiny deck: 1 V across 1 kOhm\nV1 a 0 DC 1\nR1 a 0 1k\n"


def tiny(tmp_path: Path, name: str, control: str | None, netlist: str = CIRCUIT) -> Path:
    """A deck of its own folder under tmp_path: the circuit, then control as a .control block (None: none)."""
    folder = tmp_path / name
    folder.mkdir()
    deck = folder / f"{name}.cir"
    deck.write_text(netlist + (f".control\n{control}\n.endc\n" if control is not None else "") + ".end\n")
    return deck


def fail_lines(log: Path) -> list[str]:
    return [ln for ln in log.read_text(errors="replace").splitlines() if spice._FAIL.search(ln)]


def test_a_clean_deck_runs_and_its_printed_values_read(tmp_path):
    d = tiny(tmp_path, "clean", "op\nprint v(a) i(v1) > vals.txt")
    (raw, log), = spice.run([d], want_raw=False, timeout=60)
    assert log.is_file() and log.suffix == ".log" and fail_lines(log) == []
    vals = harness.read_values(d.parent / "vals.txt")
    assert vals == {"v(a)": pytest.approx(1.0, rel=1e-9), "i(v1)": pytest.approx(-1e-3, rel=1e-9)}


def test_a_clean_deck_with_a_waveform_returns_it(tmp_path):
    d = tiny(tmp_path, "tran", None, CIRCUIT + ".tran 1u 10u\n")
    (raw, log), = spice.run([d], want_raw=True, timeout=60)
    assert raw.is_file() and raw.stat().st_size > 0
    wave = spice.read_raw(raw).get_trace("v(a)").get_wave()
    assert len(wave) > 1 and all(abs(v - 1.0) < 1e-9 for v in wave)


def test_a_non_zero_exit_with_no_error_line_raises(tmp_path):
    # ngspice 45 exits with the status `quit` is given (checked: `quit 3` in batch mode exits 3)
    d = tiny(tmp_path, "quit1", "op\nprint v(a)\nquit 1")
    with pytest.raises(spice.SimulationError, match="exited with status 1"):
        spice.run([d], want_raw=False, timeout=60)
    logs = list(d.parent.glob("*.fail")) + list(d.parent.glob("quit1_*.log"))
    assert logs and all(fail_lines(x) == [] for x in logs)  # only the exit status told the failure


def test_a_run_past_its_timeout_raises(tmp_path):
    d = tiny(tmp_path, "loop", "let k = 0\nwhile k < 1e12\n  let k = k + 1\nend")
    t0 = time.monotonic()
    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.run([d], want_raw=False, timeout=2)
    assert time.monotonic() - t0 < 60


def test_an_error_line_with_exit_status_zero_raises(tmp_path):
    # ngspice reports an unknown device in `alter` with an "Error:" line and goes on to exit 0
    d = tiny(tmp_path, "alter", "op\nalter r9 = 5\nprint v(a)")
    with pytest.raises(spice.SimulationError, match="Error: no such device or model name r9"):
        spice.run([d], want_raw=False, timeout=60)


@pytest.mark.parametrize("line", ["R2 a 0", "C1 a 0", "L1 a 0"])
def test_a_netlist_line_ngspice_drops_raises(tmp_path, line):
    # ngspice 45 warns "... is not a valid resistor instance line, ignored!" and exits 0 without the element
    d = tiny(tmp_path, "dropped", "op\nprint v(a)", CIRCUIT + line + "\n")
    with pytest.raises(spice.SimulationError, match="instance line, ignored"):
        spice.run([d], want_raw=False, timeout=60)


def test_no_waveform_where_one_is_wanted_raises(tmp_path):
    d = tiny(tmp_path, "nowave", "op\nprint v(a)")
    with pytest.raises(spice.SimulationError, match="wrote no waveform"):
        spice.run([d], want_raw=True, timeout=60)
    (raw, log), = spice.run([d], want_raw=False, timeout=60)  # the same deck is clean when none is wanted
    assert fail_lines(log) == []


def test_no_ngspice_on_path_raises_naming_ngspice(tmp_path, monkeypatch):
    d = tiny(tmp_path, "nopath", "op\nprint v(a)")
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run([d], want_raw=False, timeout=60)
    assert not list(d.parent.glob("*.log"))  # nothing ran


def test_the_task_and_log_checks_refuse_what_is_not_a_finished_run(tmp_path):
    d = tmp_path / "x.cir"
    log = tmp_path / "x.log"
    log.write_text("No. of Data Rows : 1\n")
    spice._check_task(d, 0, log)  # exit 0 with a .log: finished
    spice._check_log(d, log, None, want_raw=False)
    for retcode in (None, 1, -2, -9):
        with pytest.raises(spice.SimulationError):
            spice._check_task(d, retcode, log)
    with pytest.raises(spice.SimulationError, match=r"\.fail"):
        spice._check_task(d, 0, tmp_path / "x.fail")
    with pytest.raises(spice.SimulationError, match="no log"):
        spice._check_log(d, tmp_path / "none.log", None, want_raw=False)
    empty_raw = tmp_path / "x.raw"
    empty_raw.write_text("")
    with pytest.raises(spice.SimulationError, match="no waveform"):
        spice._check_log(d, log, empty_raw, want_raw=True)
    for line in ("Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix",
                 "ERROR: fatal error in ngspice, exit(1)", "source stepping failed", "no convergence in op"):
        log.write_text(f"No. of Data Rows : 1\n{line}\n")
        with pytest.raises(spice.SimulationError, match="ngspice failed"):
            spice._check_log(d, log, None, want_raw=False)


# ---- harness.read_values -------------------------------------------------------------------------------------

def test_a_good_values_file_reads(tmp_path):
    f = tmp_path / "v.txt"
    f.write_text("v(x1.vcn) = 9.99926331e-01\n\nI(VDD) = -1.0868e-07\nv(x1.vcn) = 9.99926331e-01\n")
    assert harness.read_values(f) == {"v(x1.vcn)": 0.999926331, "i(vdd)": -1.0868e-07}  # names lower-cased


@pytest.mark.parametrize("text,match", [
    ("v(a) = 1.0\nv(b) 2.0\n", "unparsable line"),                  # no '='
    ("v(a) = 1.0\nv(b) = 2.0.1\n", "unparsable line"),              # not a number
    ("v(a) = 1.0 V\n", "unparsable line"),                           # a word after the number
    ("v(a) = nan\n", "unparsable line"),
    ("v(a) = inf\n", "unparsable line"),
    ("v(a) = -inf\n", "unparsable line"),
    ("v(a) = 1.0\nV(A) = 1.5\n", "printed twice"),                   # one name, two values
], ids=["no_equals", "garbled_number", "trailing_word", "nan", "inf", "minus_inf", "twice"])
def test_a_damaged_values_file_raises(tmp_path, text, match):
    f = tmp_path / "v.txt"
    f.write_text(text)
    with pytest.raises(spice.SimulationError, match=match):
        harness.read_values(f)


def test_a_missing_values_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no values file"):
        harness.read_values(tmp_path / "none.txt")


@pytest.mark.parametrize("control,match", [("op\nprint v(nonode) > vals.txt", "is not available"),
                                           ("op\nwrdata", "too few args")])
def test_a_control_line_that_prints_nothing_raises(tmp_path, control, match):
    # ngspice 45 warns and exits 0: the values or the response would be missing, read later as not measured
    d = tiny(tmp_path, "quiet", control)
    with pytest.raises(spice.SimulationError, match=match):
        spice.run([d], want_raw=False, timeout=60)


# ---- the op-finder (issue 23): one deck per copy, merged per group; a copy that fails is an error ---------------

def _fake_opfind(fail: set, calls: list):
    """A stand-in for harness._opfind: every copy's nodeset names its I_F code; a copy whose code is in fail
    raises as ngspice's failed op does."""
    def opfind(folder, point, jobs, p):
        calls.append([(tag, [c.code_f]) for tag, c in jobs])
        out = []
        for tag, c in jobs:
            if c.code_f in fail:
                raise spice.SimulationError(f"ngspice failed on deck opfind_{tag}.cir: Warning: source stepping failed")
            out.append(f"v(x1.p)={c.code_f}")
        return out
    return opfind


def test_the_op_finder_runs_one_deck_per_copy_and_numbers_each_group_1_to_n(monkeypatch):
    from ocfilter import params
    from ocfilter.points import Point
    p = params.load()
    pt = Point("mc", 27.0, 1.2, seed=101)
    calls: list = []
    monkeypatch.setattr(harness, "_OP_CACHE", {})  # the fake solutions never reach the process's cache
    monkeypatch.setattr(harness, "_opfind", _fake_opfind(set(), calls))
    groups = [[harness.Copy(c, 5) for c in (0, 5, 31)], [harness.Copy(c, 5) for c in (7, 9)]]
    nodesets = harness.find_ops(Path("."), pt, groups, p)
    # one call, five single-copy jobs (each its own deck), merged back in the groups' order
    assert len(calls) == 1 and [cs for _, cs in calls[0]] == [[0], [5], [31], [7], [9]]
    assert nodesets == ["v(x1.p)=0 v(x2.p)=5 v(x3.p)=31", "v(x1.p)=7 v(x2.p)=9"]
    # each copy's solution is cached as copy 1: a later bench at this point finds it without a deck
    calls.clear()
    assert harness.find_ops(Path("."), pt, [[groups[0][2]], [groups[1][0]]], p) == ["v(x1.p)=31", "v(x1.p)=7"]
    assert calls == []
    # a group with one copy solved and one not: only the new one gets a deck
    assert harness.find_ops(Path("."), pt, [[groups[0][1], harness.Copy(12, 5)]], p) == ["v(x1.p)=5 v(x2.p)=12"]
    assert [[cs for _, cs in c] for c in calls] == [[[12]]]


def test_the_op_finder_fails_when_one_copy_fails(monkeypatch):
    from ocfilter import params
    from ocfilter.points import Point
    calls: list = []
    monkeypatch.setattr(harness, "_OP_CACHE", {})
    monkeypatch.setattr(harness, "_opfind", _fake_opfind({5}, calls))
    with pytest.raises(spice.SimulationError, match="source stepping failed"):
        harness.find_ops(Path("."), Point("mc", 27.0, 1.2, seed=110), [[harness.Copy(c, 5) for c in (0, 5, 31)]],
                         params.load())


def test_the_thd_bench_runs_once_per_process_for_the_same_arguments(monkeypatch, tmp_path):
    """block.thd keeps its result per (point, peaks, tone, codes, parameters, periods, settling): the noise bench's
    THD search at tt, asked for by the main job, the judge and tests/test_noise.py, runs its decks once. Any
    argument changed runs a deck of its own; the caller's list is a copy (changing it leaves the kept result)."""
    import numpy as np
    from ocfilter import params
    from ocfilter.benches import block
    from ocfilter.points import Point
    p = params.load()
    f0, settle, periods, ppp = 250.0, 4e-3, 6, 256
    runs: list = []
    ends: list = []  # the last tone's end: each fake record runs to it

    def tone(folder, point, amps_rel, f0_, code_f, code_z, p_, periods_, settle_s):
        n = periods_ * ppp  # the copies stand for their input peaks, so each deck's record can be told apart
        ends.append(settle_s + periods_ / f0_)
        return block.Tone(list(amps_rel), "", list(amps_rel), settle_s, ends[-1], n, (periods_ / f0_) / n)

    copies: dict = {}

    def deck(folder, name, point, copies_, control, p_, **kw):
        copies[tmp_path / name] = list(copies_)
        return tmp_path / name

    def run(decks, want_raw=True):  # wrdata's record: (t, i) per copy, a 2nd harmonic of (peak) % each
        runs.append(list(decks))
        t = np.linspace(0.0, ends[-1], 8000)
        for d in decks:
            cols = []
            for a in copies[d]:
                cols += [t, np.sin(2 * np.pi * f0 * t) + a * 1e-2 * np.sin(4 * np.pi * f0 * t)]
            np.savetxt(d.with_suffix(".dat"), np.column_stack(cols))
        return [(None, d.with_suffix(".log")) for d in decks]

    monkeypatch.setattr(block, "_THD_CACHE", {})  # the fake records never reach the process's cache
    monkeypatch.setattr(block, "tone", tone)
    monkeypatch.setattr(block, "_folder", lambda bench, point: tmp_path)
    monkeypatch.setattr(block.h, "deck", deck)
    monkeypatch.setattr(block.h, "check_converged", lambda log, d: None)
    monkeypatch.setattr(block.spice, "run", run)
    tt = Point("tt", 27.0, 1.2)
    first = block.thd(tt, (1.0, 2.0), f0, 5, 5, p)
    assert len(runs) == 1 and first == pytest.approx([1.0, 2.0], rel=1e-2)
    first[0] = -1.0
    assert block.thd(tt, [1, 2], f0, 5, 5, p) == pytest.approx([1.0, 2.0], rel=1e-2) and len(runs) == 1
    for other in (dict(point=Point("ss", -40.0, 1.1)), dict(amps_rel=(1.0,)), dict(f0=500.0), dict(code_f=6),
                  dict(code_z=6), dict(p=p.replace(mim_m=p.mim_m + 1)), dict(periods=8), dict(settle_s=5e-3)):
        args = dict(point=tt, amps_rel=(1.0, 2.0), f0=f0, code_f=5, code_z=5, p=p) | other
        n = len(runs)
        block.thd(**args)
        assert len(runs) == n + 1, other
    # more peaks than THD_GROUP: decks of THD_GROUP copies run together (one spice.run), each THD read back to
    # its own peak in the caller's order, whatever the order of the peaks
    for amps in ((0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5), (4.5, 0.5, 4.0, 1.0, 3.5, 1.5, 3.0, 2.0, 2.5)):
        got = block.thd(tt, amps, f0, 5, 5, p)
        assert [len(copies[d]) for d in runs[-1]] == [block.THD_GROUP, block.THD_GROUP, 1]
        assert got == pytest.approx(list(amps), rel=1e-2)


def _wrdata_lines(n_vectors=2, t_end=1e-3, n=11):
    """A wrdata file of n_vectors linearized vectors from 0 to t_end: (t, value) per vector."""
    import numpy as np
    t = np.linspace(0.0, t_end, n)
    return [" ".join(f"{x:.8e}" for k in range(n_vectors) for x in (ti, (k + 1) * ti)) for ti in t]


@pytest.mark.parametrize("damage,match", [
    (lambda ls: [], "empty"),
    (lambda ls: ls[:-1], "stopped at"),                               # one step short of t_end
    (lambda ls: [" ".join(x.split()[:-2]) for x in ls], "columns"),   # the second vector's pair missing
    (lambda ls: ls[:-1] + [ls[-1][:len(ls[-1]) // 2]], "columns"),    # the last row cut mid-way
    (lambda ls: ls[:3] + [ls[3].replace("e", "x", 1)] + ls[4:], "not a number"),
    (lambda ls: ls[:3] + [ls[3].replace(ls[3].split()[1], "nan", 1)] + ls[4:], "not finite"),
], ids=["empty", "one_step_short", "a_vector_missing", "last_row_cut", "garbled", "nan"])
def test_a_damaged_transient_data_file_is_an_error_naming_its_deck(tmp_path, damage, match):
    """harness.read_wrdata, the reader of every transient bench's data file (THD, translinear loops, device
    noise, I_Z experiment, power-up): the good file reads whole, each damage is an error naming file and deck."""
    good = tmp_path / "good.dat"
    good.write_text("\n".join(_wrdata_lines()) + "\n")
    raw = harness.read_wrdata(good, "d.cir", 2, 1e-3, "the test transient")
    assert raw.shape == (11, 4) and raw[-1, 0] == pytest.approx(1e-3) and raw[-1, 3] == pytest.approx(2e-3)
    bad = tmp_path / "bad.dat"
    bad.write_text("\n".join(damage(_wrdata_lines())) + "\n")
    with pytest.raises(spice.SimulationError, match=match) as e:
        harness.read_wrdata(bad, "d.cir", 2, 1e-3, "the test transient")
    assert "bad.dat" in str(e.value) and "d.cir" in str(e.value)
    with pytest.raises(spice.SimulationError, match="wrote no data file"):
        harness.read_wrdata(tmp_path / "none.dat", "d.cir", 2, 1e-3, "the test transient")


@pytest.mark.parametrize("group", [0, 2])
@pytest.mark.parametrize("damage,match", [
    ("none", "wrote no data file"), ("short", "stopped at"), ("columns", "columns")])
def test_one_thd_deck_with_a_damaged_data_file_fails_the_bench_naming_it(monkeypatch, tmp_path, group, damage,
                                                                          match):
    """The THD search in decks of THD_GROUP: the other decks' files good, one deck's file missing, cut short or
    a copy's columns missing is an error naming that deck, never a THD read from what is left."""
    import numpy as np
    from ocfilter import params
    from ocfilter.benches import block
    from ocfilter.points import Point
    f0, settle, periods = 250.0, 4e-3, 6
    t_end = settle + periods / f0

    def tone(folder, point, amps_rel, f0_, code_f, code_z, p_, periods_, settle_s):
        n = periods_ * 256
        return block.Tone(list(amps_rel), "", list(amps_rel), settle_s, t_end, n, (periods_ / f0_) / n)

    copies: dict = {}

    def deck(folder, name, point, copies_, control, p_, **kw):
        copies[tmp_path / name] = len(copies_)
        return tmp_path / name

    def run(decks, want_raw=True):
        for g, d in enumerate(decks):
            t = np.linspace(0.0, t_end if (g != group or damage != "short") else t_end / 2, 4000)
            cols = [c for _ in range(copies[d]) for c in (t, np.sin(2 * np.pi * f0 * t))]
            if g == group and damage == "columns":
                cols = cols[:-1]  # the last copy's values missing
            if g != group or damage != "none":
                np.savetxt(d.with_suffix(".dat"), np.column_stack(cols))
        return [(None, d.with_suffix(".log")) for d in decks]

    monkeypatch.setattr(block, "_THD_CACHE", {})
    monkeypatch.setattr(block, "tone", tone)
    monkeypatch.setattr(block, "_folder", lambda bench, point: tmp_path)
    monkeypatch.setattr(block.h, "deck", deck)
    monkeypatch.setattr(block.h, "check_converged", lambda log, d: None)
    monkeypatch.setattr(block.spice, "run", run)
    amps = tuple(0.5 * k for k in range(1, 2 * block.THD_GROUP + 2))  # 3 decks: 4, 4, 1 copies
    with pytest.raises(spice.SimulationError, match=match) as e:
        block.thd(Point("tt", 27.0, 1.2), amps, f0, 5, 5, params.load(), periods=periods, settle_s=settle)
    assert f"_g{group}.cir" in str(e.value)


def test_the_op_report_runs_once_per_process_for_the_same_arguments(monkeypatch):
    """block.op_report keeps its result per (point, codes, parameters); any of them changed runs again, and each
    caller's table is its own (a row changed by one caller is not what the next one reads)."""
    from ocfilter import params
    from ocfilter.benches import block
    from ocfilter.points import Point
    p = params.load()
    runs: list = []

    def fake(point, code_f, code_z, p_):
        runs.append((point, code_f, code_z, p_))
        return 1e-7 * (1 + len(runs)), [dict(device="M1", id_a=1e-9 * len(runs))]

    monkeypatch.setattr(block, "_OP_REPORTS", {})  # the fake reports never reach the process's cache
    monkeypatch.setattr(block, "_op_report", fake)
    tt = Point("tt", 27.0, 1.2)
    i_sup, table = block.op_report(tt, 5, 5, p)
    assert len(runs) == 1 and i_sup == pytest.approx(2e-7) and table == [dict(device="M1", id_a=1e-9)]
    table[0]["id_a"] = -1.0
    assert block.op_report(tt, 5, 5, p) == (pytest.approx(2e-7), [dict(device="M1", id_a=1e-9)]) and len(runs) == 1
    for args in ((Point("ss", -40.0, 1.1), 5, 5, p), (tt, 6, 5, p), (tt, 5, 6, p),
                 (tt, 5, 5, p.replace(mim_m=p.mim_m + 1))):
        n = len(runs)
        block.op_report(*args)
        assert len(runs) == n + 1, args
