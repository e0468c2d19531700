"""The area optimiser (ocfilter.opt): search space, area, staged evaluation, constraints, study and report."""
import math
import re

import pytest

from ocfilter import hand, params, spec, spice
from ocfilter.opt import area, evaluate, report, space, study

P = params.load()
FIGS = spec.load()[1]


def test_the_committed_design_is_a_point_of_the_search_space():
    v = space.values_of(P)
    assert set(v) == set(space.NAMES)
    assert space.design(v, P) == P  # trial 0 of every study is exactly the hand-sized design


def test_a_design_point_keeps_fc_with_c_and_snaps_sizes_to_the_grid():
    v = space.values_of(P) | {"mim_m": 2 * P.mim_m, "nfet_w_um": 7.123456}
    p = space.design(v, P)
    assert p.i_unit_a / p.c_int_f == pytest.approx(P.i_unit_a / P.c_int_f, rel=1e-3)  # I_unit follows C
    assert p.i_unit_a == pytest.approx(2 * P.i_unit_a, rel=1e-3)
    assert p.nfet_w_um == 7.12
    assert p.unit_w_um == P.unit_w_um  # untouched variables keep the file's values


def test_bad_design_points_are_refused_by_name():
    v = space.values_of(P)
    with pytest.raises(space.SpaceError, match="nfet_l_um = 9.0 is outside"):
        space.design(v | {"nfet_l_um": 9.0}, P)
    with pytest.raises(space.SpaceError, match="missing.*ik_ratio"):
        space.design({k: x for k, x in v.items() if k != "ik_ratio"}, P)
    with pytest.raises(space.SpaceError, match="unknown.*c_pf"):
        space.design(v | {"c_pf": 3.0}, P)


def test_parameter_file_written_by_the_optimiser_loads_back_with_its_comments(tmp_path):
    q = space.design(space.values_of(P) | {"mim_m": 7, "nfet_w_um": 8.0, "i_x_units": 17}, P)
    f = params.dump(q, tmp_path / "p.toml")
    assert params.load(f) == q
    text = f.read_text()
    assert "the ONE place that holds sizes" in text and "nfet_w_um = 8.0" in text and "i_x_units = 17" in text


def _device_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if re.match(r"^X\S+ .*sky130_fd_pr__\S+ W=\S+ L=\S+", ln)]


def test_area_counts_every_device_and_tells_transistors_mos_capacitors_and_mims_apart():
    text = spice.render("ocfilter.spice.j2", p=P)
    lines = _device_lines(text)
    d = area.netlist_devices(P)
    assert len(d.transistors) + len(d.moscaps) + len(d.mims) == len(lines)  # every device, once
    # the MOS capacitors are the bias filters (dev.filt: XCF<name>), each filt_<name>_m x core_m fingers of W x L
    filt = [ln for ln in lines if ln.startswith("XCF")]
    assert filt and len(d.moscaps) == len(filt)
    counts = [getattr(P, f"filt_{ln.split()[0][3:].lower()}_m") * P.core_m for ln in filt]
    assert d.moscaps == [(P.filt_w_um, P.filt_l_um, float(n)) for n in counts]
    assert d.moscap_gate_um2 == pytest.approx(sum(counts) * P.filt_w_um * P.filt_l_um)
    # transistors: every other FET line; MIM: the integrating C and the compensation caps (core_m each)
    mims = [ln for ln in lines if "cap_mim" in ln]
    assert len(d.transistors) == len(lines) - len(filt) - len(mims)
    n_comp = sum(1 for ln in mims if ln.startswith("XCC"))
    c_comp = n_comp * P.core_m * params.MIM_F_PER_UM2 * (P.comp_mim_w_um + 0.15) ** 2
    assert d.c_mim == pytest.approx(P.c_int_f + c_comp, rel=1e-9)
    # skip leaves out a subcircuit's devices: the DAC's are transistors only
    s = area.netlist_devices(P, skip=area.DRAWN)
    assert s.moscaps == d.moscaps and s.c_mim == d.c_mim and 0 < len(s.transistors) < len(d.transistors)


def test_netlist_devices_read_a_fractional_m_exactly_and_a_mos_capacitor_is_not_a_transistor():
    text = "\n".join([
        ".subckt blk x y vdd vss",
        "XM1 x y vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0 ad=0.58 m=2.5 mult=2.5",   # transistor, m 2.5
        "XC1 x vdd x x sky130_fd_pr__pfet_01v8 W=10.0 L=10.0 m=1.5 mult=1.5",           # MOS capacitor
        "XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0",                      # dummy: one net, a transistor
        "XM2 x y x vdd sky130_fd_pr__pfet_01v8 W=1.0 L=2.0 m=3",                        # diode: bulk elsewhere
        "XK1 x vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 m=2.5",
        ".ends blk", ""])
    d = area.devices_of(text)
    assert d.transistors == [(2.0, 4.0, 2.5), (1.0, 1.0, 1.0), (1.0, 2.0, 3.0)]
    assert d.moscaps == [(10.0, 10.0, 1.5)] and d.mims == [(5.0, 5.0, 2.5)]
    assert d.c_mim == pytest.approx(params.MIM_F_PER_UM2 * 5.15 ** 2 * 2.5, rel=1e-12)
    assert area.devices_of(text, skip=("blk",)) == area.Devices([], 0.0, [], [])
    with pytest.raises(ValueError, match="cannot read m="):
        area.devices_of(text.replace("m=3", "m=three"))


def test_area_is_the_dac_beside_and_mim_over_transistors_plus_the_drawn_filter_array():
    a = area.block_area_mm2(P)
    assert 0.015 < a < 0.03
    b = area.breakdown(P)
    assert {k: v.how for k, v in b.items()} == {
        "dac": "drawn", "filter_array": "drawn", "transistors": "estimated", "mim": "estimated",
        "devices": "estimated + drawn", "rest": "estimated + drawn", "footprint": "drawn + estimated",
        "halo_check": "estimated"}
    mim, trans, filt = area.parts_mm2(P, skip=area.DRAWN)
    assert (b["mim"].mm2, b["transistors"].mm2, b["filter_array"].mm2) == (mim, trans, filt)
    assert b["dac"].mm2 == area.dac_layout_mm2(P)
    # MIM over devices: the rest counts the larger of the two, never their sum; the DAC beside it
    assert b["rest"].mm2 == max(mim, trans + filt)
    assert a == b["footprint"].mm2 == pytest.approx(area.dac_layout_mm2(P) + max(mim, trans + filt))
    assert a < area.dac_layout_mm2(P) + mim + trans + filt
    # the MOS capacitors count at the drawn array's density: today's are exactly the array's devices, so
    # their part is the array's box (n-wells and guard rings inside it)
    box, gate = area.filter_array(P)
    assert gate == pytest.approx(area.netlist_devices(P).moscap_gate_um2)
    assert filt == pytest.approx(box * 1e-6) and box > gate
    # ... not the transistors' halo estimate of the same devices (the drawn array is the denser of the two)
    halo = sum(hand.device_area_um2(w, l) * m for w, l, m in area.netlist_devices(P).moscaps) * 1e-6
    assert filt < halo
    # the transistors at the drawn DAC's own density: gate area x (DAC box / DAC gate area) ...
    d = area.netlist_devices(P, skip=area.DRAWN)
    dac_gate = area.gate_um2(area.netlist_devices(P, only=("ocf_dac",)).transistors)
    assert 1000 < dac_gate < area.gate_um2(area.netlist_devices(P).transistors)
    assert trans == pytest.approx(area.gate_um2(d.transistors) * area.dac_layout_mm2(P) * 1e6 / dac_gate * 1e-6)
    # ... and the hand halo rule, kept as a cross-check, over-counts the drawn DAC itself (so it is not used)
    dac_halo = sum(hand.device_area_um2(w, l) * m for w, l, m in area.netlist_devices(P, only=("ocf_dac",)).transistors)
    assert dac_halo * 1e-6 > 1.3 * area.dac_layout_mm2(P)
    assert b["halo_check"].mm2 > trans


def _mim_cells_where_the_mim_takes_over(p):
    """The largest mim_m whose MIM part stays below the devices (transistors + filter array) of p."""
    mim, trans, filt = area.parts_mm2(p, skip=area.DRAWN)
    per_cell = area.parts_mm2(p.replace(mim_m=p.mim_m + 1), skip=area.DRAWN)[0] - mim
    other = mim - p.mim_m * per_cell                          # the compensation caps
    return math.floor((trans + filt - other) / per_cell)


def test_area_follows_the_larger_part_and_the_least_mim_that_sets_it():
    k = _mim_cells_where_the_mim_takes_over(P)
    below, above = P.replace(mim_m=k), P.replace(mim_m=k + 1)
    dac = area.dac_layout_mm2(P)
    for p, mim_larger in ((below, False), (above, True)):
        mim, trans, filt = area.parts_mm2(p, skip=area.DRAWN)
        assert (mim > trans + filt) == mim_larger, (p.mim_m, mim, trans + filt)
        assert area.block_area_mm2(p) == pytest.approx(dac + (mim if mim_larger else trans + filt))
    # monotonic in the larger part, deaf to the smaller one
    big_mim, small_mim = P.replace(mim_m=k + 2), P.replace(mim_m=max(1, k - 2))
    shorter = {"mirror_l_um": P.mirror_l_um / 2}
    assert area.block_area_mm2(big_mim.replace(mim_m=k + 3)) > area.block_area_mm2(big_mim)
    assert area.block_area_mm2(big_mim.replace(**shorter)) == pytest.approx(area.block_area_mm2(big_mim))
    assert area.block_area_mm2(small_mim.replace(**shorter)) < area.block_area_mm2(small_mim)
    more = {k: getattr(P, k) + 1 for k in ("filt_z_m", "filt_r_m", "filt_x_m")}
    assert area.block_area_mm2(small_mim.replace(**more)) > area.block_area_mm2(small_mim)
    assert area.block_area_mm2(small_mim.replace(mim_m=small_mim.mim_m + 1)) == \
        pytest.approx(area.block_area_mm2(small_mim))
    # the DAC beside counts whatever the rest is (its box shrinks with the unit cell; the transistors' estimate
    # follows the drawn DAC's box per gate area, which a shorter cell raises)
    assert area.dac_layout_mm2(P.replace(unit_l_um=P.unit_l_um / 2)) < area.dac_layout_mm2(P)
    assert area.dac_density(P.replace(unit_l_um=P.unit_l_um / 2)) > area.dac_density(P)


def test_hand_area_stacks_the_mim_over_the_devices():
    devs = [(2.0, 4.0, 10)]
    one = hand.device_area_um2(2.0, 4.0) * 10 * 1e-6
    for c in (1e-12, 100e-12):
        mim = c / params.MIM_F_PER_UM2 * hand.AREA_OVERHEAD_MIM * 1e-6
        assert hand.area_parts_mm2(c=c, devices=devs) == pytest.approx((mim, one))
        assert hand.area_estimate_mm2(c=c, devices=devs) == pytest.approx(max(mim, one))


def _result(passed, figures, stopped=None, reason="", error=None):
    return {"area_mm2": figures["area_mm2"]["value"], "passed": list(passed), "stopped": stopped, "reason": reason,
            "error": error, "figures": figures, "feasible": list(passed) == list(evaluate.STAGES) and
            all(FIGS[k].passes(v["value"]) for k, v in figures.items())}


def test_constraints_are_feasible_only_when_every_stage_passed_and_every_figure_is_in():
    names = study.constraint_names(FIGS)
    good = {"area_mm2": {"value": 0.015, "where": "estimate"}, "thd_pct": {"value": 0.5, "where": "tt"},
            "fc_code0_hz": {"value": 90.0, "where": "tt"}}
    c = dict(zip(names, study.constraints_of(_result(evaluate.STAGES, good), FIGS)))
    assert all(v <= 0 for v in c.values())
    assert c["thd_pct"] == pytest.approx(-0.5)  # -margin/|limit|: 0.5 % under 1 %
    assert c["fc_code0_hz"] == pytest.approx(-10 / 100)  # 10 Hz under the 100 Hz maximum
    assert c["snr_max_db"] == 0.0  # not measured: neutral, the stage count carries it
    early = dict(zip(names, study.constraints_of(_result(["nominal"], good, "extremes", "missed: x"), FIGS)))
    assert early["stages_not_passed"] == len(evaluate.STAGES) - 1
    bad = dict(good, thd_pct={"value": 1.5, "where": "ss"})
    assert dict(zip(names, study.constraints_of(_result(evaluate.STAGES, bad), FIGS)))["thd_pct"] == pytest.approx(0.5)


def test_figures_keep_the_worst_case_and_refuse_a_missing_number():
    f = evaluate.Figures(FIGS)
    f.add("fc_code0_hz", 70.0, "tt")
    f.add("fc_code0_hz", 95.0, "ff")  # 5 Hz under the 100 Hz maximum: worse than 30 (and 50) Hz
    f.add("fc_code0_hz", 50.0, "ss")
    assert f.worst["fc_code0_hz"] == (95.0, "ff")
    f.add("fc_code31_hz", 5200.0, "tt")
    f.add("fc_code31_hz", 5050.0, "ss")  # 50 Hz over the 5 kHz minimum
    f.add("fc_code31_hz", 6000.0, "ff")
    assert f.worst["fc_code31_hz"] == (5050.0, "ss")
    f.add("area_mm2", 0.03, "estimate")
    assert f.failing() == []  # area gates only the expensive stages
    assert f.failing(but=()) == ["area_mm2"]
    with pytest.raises(spice.SimulationError, match="thd_pct at ss.*not a measured number"):
        f.add("thd_pct", math.nan, "ss")


def test_no_expensive_stage_over_the_area_limit():
    big = P.replace(mim_m=40, i_unit_a=4 * P.i_unit_a)
    r = evaluate.evaluate(big, stages=("mc", "corners"))
    assert r["stopped"] == "mc" and "over its limit" in r["reason"] and r["passed"] == []
    with pytest.raises(ValueError, match="unknown stage 'dc'"):
        evaluate.evaluate(P, stages=("dc",))


def test_a_design_the_dac_generator_cannot_draw_is_infeasible_with_the_reason():
    r = evaluate.evaluate(P.replace(unit_w_um=1.0), stages=("nominal",))  # no simulation runs
    assert r["passed"] == [] and not r["feasible"] and r["reason"].startswith("layout:")
    assert "drain nets per row" in r["reason"] and r["figures"]["area_mm2"]["where"].startswith("estimate")


def test_study_needs_a_budget_of_trials():
    with pytest.raises(ValueError, match="budget: a number of trials"):
        study.run()
    with pytest.raises(ValueError, match="trials must be >= 1"):
        study.run(trials=0)
    with pytest.raises(ValueError, match="trials must be >= 1"):
        study.run(trials=2.5)
    with pytest.raises(TypeError):
        study.run(trials=2, minutes=30)  # no time budget: the same count asks the same trials anywhere


@pytest.mark.spice
def test_study_runs_the_hand_design_first_persists_and_resumes(tmp_path, monkeypatch):
    """A two-trial study of the nominal stage in its own storage: trial 0 is the committed design and measures
    what the transistor benches measure; a second run continues the same study; the report is written."""
    monkeypatch.setenv("OCFILTER_JOBS", "2")
    db = tmp_path / "study.db"
    st = study.run(trials=2, jobs_per_trial=1, path=db, stages=("nominal",))
    trials = study.evaluated(st)
    assert db.is_file() and len(trials) == 2
    t0 = next(t for t in trials if t.number == 0)
    assert space.design(dict(t0.params), P) == P
    res = t0.user_attrs["result"]
    assert res["area_mm2"] == pytest.approx(area.block_area_mm2(P))
    # the benches' figures of the committed design at tt: code 0 on the design's law within fc_step's 15 %
    assert res["figures"]["fc_code0_hz"]["value"] == pytest.approx(P.fc_law_hz(0), rel=0.15)
    assert res["figures"]["thd_pct"]["value"] < 1.0
    assert abs(res["figures"]["dac_dnl_lsb"]["value"]) < 0.5
    assert "30 MC seeds" in res["figures"]["dac_dnl_lsb"]["where"] or "tt" in res["figures"]["dac_dnl_lsb"]["where"]
    # the restored fc range (code 0 <= 100 Hz) stops today's design at its first stage (a row of spec/unmet.yaml)
    assert res["passed"] == [] and res["stopped"] == "nominal" and "fc_code0_hz" in res["reason"]
    assert not res["feasible"]
    assert t0.constraints["stages_not_passed"] > 0
    # the area constraint follows the area line (the drawn DAC brought the block to 0.0199 mm^2)
    assert (t0.constraints["area_mm2"] <= 0) == FIGS["area_mm2"].passes(res["area_mm2"])
    # resume: the same study grows
    st2 = study.run(trials=1, jobs_per_trial=1, path=db, stages=("nominal",))
    assert len(study.evaluated(st2)) == 3
    assert study.best_feasible(st2) is None
    s = report.write(st2, tmp_path / "opt.md", tmp_path / "opt.json", tmp_path / "opt.png", storage=db)
    text = (tmp_path / "opt.md").read_text()
    assert "No feasible design" in text and s["n_trials"] == 3 and (tmp_path / "opt.png").stat().st_size > 1000
    assert report.adopt(st2) is None  # nothing feasible: the parameter file is not touched
    assert params.load() == P


@pytest.mark.spice
def test_adopting_a_design_refits_the_loop_device_constants_the_file_holds():
    """adopt() writes n_wi, I_spec and noise_excess refitted for the design's loop geometry: for the committed
    geometry the refit gives back the committed constants (the tolerances of tests/test_benches.py)."""
    q = report.refit_constants(P.replace(n_wi=1.5, i_spec_a=1e-6, noise_excess=3.0))
    assert q.n_wi == pytest.approx(P.n_wi, rel=0.01)
    assert q.i_spec_a == pytest.approx(P.i_spec_a, rel=0.05)
    assert q.noise_excess == pytest.approx(P.noise_excess, rel=0.05)
    wide = report.refit_constants(P.replace(nfet_w_um=8.0, nfet_l_um=1.0))
    ratio = 8.0 / (P.nfet_w_um / P.nfet_l_um)  # x4 from today's 4/2 (x16 from the 2/4 before issue 14)
    # I_spec ~ W/L by the square law, less by short-channel effects (measured x3.5 from 4/2)
    assert ratio / 2 * P.i_spec_a < wide.i_spec_a < ratio * P.i_spec_a * 1.05


def test_datasheet_reports_the_last_study_or_that_there_was_none(tmp_path):
    from ocfilter import datasheet
    assert "No `make opt` study" in "\n".join(datasheet.opt_lines(tmp_path / "none.json", tmp_path))
    row = {"trial": 7, "area_mm2": 0.018, "stopped": "noise", "reason": "missed: dr_idle_db"}
    from ocfilter import provenance
    s = {"n_trials": 9, "study": "ocfilter-area", "start": {"area_mm2": 0.0221}, "best_feasible": None,
         "best_by_stage": {"nominal": row, "extremes": row, "noise": None, "mc": None, "corners": None},
         "run": provenance.stamp("make opt")}
    (tmp_path / "opt.json").write_text(__import__("json").dumps(s))
    text = "\n".join(datasheet.opt_lines(tmp_path / "opt.json", tmp_path))
    assert "No feasible design was found" in text
    assert "| extremes | 7 | 0.01800 | -18.6 % | noise: missed: dr_idle_db |" in text
    # a study of another design, or one that names none, is not reported as this design's
    for run in ({**s["run"], "design_id": "000000000000"}, None):
        (tmp_path / "opt.json").write_text(__import__("json").dumps({**s, "run": run, "stale": "Stale: old."}))
        text = "\n".join(datasheet.opt_lines(tmp_path / "opt.json", tmp_path))
        assert "Not of this design" in text and "Stale: old." in text and "| extremes |" not in text


def test_a_crashed_evaluation_stops_the_study_and_is_marked_failed(tmp_path, monkeypatch):
    def crash(number, *a, **k):
        raise RuntimeError(f"trial {number}: the evaluation crashed")
    monkeypatch.setattr(study, "_evaluate_in_subprocess", crash)
    monkeypatch.setenv("OCFILTER_JOBS", "1")
    with pytest.raises(RuntimeError, match="trial 0: the evaluation crashed"):
        study.run(trials=5, path=tmp_path / "study.db")
    st = study.open_study(path=tmp_path / "study.db", create=False)
    asked = [t for t in st.trials if t.state.name != "WAITING"]
    assert [t.state.name for t in asked] == ["FAIL"]  # no further trial was started
