"""The main job runs end to end and its datasheet carries every figure of the spec."""
import re

import pytest

from ocfilter import datasheet, spec

pytestmark = pytest.mark.spice  # the main job runs the transistor view at tt


def test_main_job_writes_every_spec_figure_and_plot(tmp_path):
    out = tmp_path / "ds"
    datasheet.main(["--out", str(out)])
    text = (out / "ocfilter.md").read_text()
    _, figs = spec.load()
    for name in figs:
        row = [ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")]
        assert len(row) == 1, name
    # the behavioural column holds a number for every figure it can measure
    for name in ("fc_code0_hz", "fc_code31_hz", "dc_gain_db", "thd_pct", "snr_max_db", "dr_idle_db"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
        assert re.search(r"\d", row.split("|")[4]), row
    # the transistor TT column measures the noise figures too (benches.noise)
    for name in ("snr_max_db", "dr_idle_db"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
        assert re.search(r"\d", row.split("|")[5]), row
    # the post-layout column (the drawn DAC): DNL/INL from its R+C extraction; area only from the layout of the
    # whole block, so while the top cell is not drawn its cell holds no number and the margin is no pass
    header = next(ln for ln in text.splitlines() if ln.startswith("| Figure |")).split("|")
    col = header.index(" Post-layout worst ")
    for name in ("dac_dnl_lsb", "dac_inl_lsb"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")).split("|")
        assert re.search(r"\d", row[col]), row
    from ocfilter import unmet
    from ocfilter.signoff import area
    assert not unmet.built(unmet.load_catalogue()[area.LAYOUT_REQUIREMENT])  # the landed design: no top cell
    row = next(ln for ln in text.splitlines() if ln.startswith("| `area_mm2` |")).split("|")
    assert row[col].strip() == "not measured", row
    assert row[-2].strip().startswith("not measured (a row of `spec/unmet.yaml`); estimate "), row
    assert "- Area, post-layout: not measured: no layout of the top cell ocfilter" in text
    for name in ("dac_dnl_lsb", "dac_inl_lsb"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")).split("|")
        assert figs[name].passes(float(row[col].split()[0])), row
    assert "![layout of ocf_dac](layout_ocf_dac.png)" in text
    # the agreement section holds the system view (the Behavioural column) against the transistor at tt, item by
    # item, with the bars' requirements named; the extracted view is a section of its own
    sec = text.split("## Agreement of the system view and the transistor view")[1].split("### The extracted view")[0]
    beh = {name: next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")).split("|")[4].strip()
           for name in ("fc_code0_hz", "thd_pct", "snr_max_db")}
    rows = [ln for ln in sec.splitlines() if ln.startswith("| ") and "tt_27C_1.2V" in ln]
    assert len(rows) == 5, rows  # fc at three codes, THD, max SNR
    assert all(r in sec for r in ("views_agree_fc", "views_agree_thd", "views_agree_snr"))
    snr_row = next(r for r in rows if r.startswith("| max SNR"))
    assert float(snr_row.split("|")[3].split()[0]) == pytest.approx(float(beh["snr_max_db"].split()[0]), abs=0.051)
    for png in ("bode", "fc_vs_code", "thd_vs_amplitude", "snr_vs_input", "iz_tradeoff", "layout_ocf_dac"):
        assert (out / f"{png}.png").stat().st_size > 5000
    assert not (tmp_path / "ds.tmp").exists()


def test_a_figure_is_not_judged_unless_every_condition_was_measured_for_this_design(tmp_path, monkeypatch):
    """The main job gives no margin that its run did not measure over all the spec's conditions: the
    carried full runs count only for the design they measured and only if they cover every condition."""
    import json
    from ocfilter import corners, mc, params, points, spice
    from ocfilter.mc import block as mc_block
    p = params.load()
    _, figs = spec.load()
    for mod, name in ((corners, "corners.json"), (mc_block, "mc_block.json"), (mc, "mc_dac.json")):
        monkeypatch.setattr(mod, "FIGURES", tmp_path / name)
    runs = datasheet.carried(p)  # nothing carried: no full run in this (fresh) folder
    assert all(d is None for d, _ in runs.values())
    for name, fig in figs.items():
        why = datasheet.not_judged(fig, runs)
        assert (why is None) == (name == "area_mm2"), (name, why)
    assert "make corners" in datasheet.not_judged(figs["fc_code0_hz"], runs)
    assert "make mc" in datasheet.not_judged(figs["dac_dnl_lsb"], runs)
    # a run of another design is not carried forward
    cond, _ = spec.load()
    pts = [{"point": {"corner": pt.corner, "temp_c": pt.temp_c, "vdd_v": pt.vdd_v}, "figures": {}}
           for pt in points.corner_points(cond)]
    (tmp_path / "corners.json").write_text(json.dumps({"design_id": "nokit", "codes": [], "points": pts}))
    assert "another design" in datasheet.carried(p)["corners"][1]
    # this design, every point, but no run named (command, design, commit, date)
    (tmp_path / "corners.json").write_text(json.dumps({"design_id": spice.design_id(p), "codes": [], "points": pts}))
    assert "names no run" in datasheet.carried(p)["corners"][1]
    from ocfilter import provenance
    st = provenance.stamp("make corners", p)
    # this design, but a point of the spec missing
    (tmp_path / "corners.json").write_text(json.dumps({"design_id": spice.design_id(p), "run": st, "codes": [],
                                                       "points": pts[:-1]}))
    assert "lacks 1 of the spec's points" in datasheet.carried(p)["corners"][1]
    # this design over every point: the corner conditions are covered (Monte Carlo still missing)
    (tmp_path / "corners.json").write_text(json.dumps({"design_id": spice.design_id(p), "run": st, "codes": [],
                                                       "points": pts}))
    runs = datasheet.carried(p)
    assert runs["corners"][0] is not None
    assert datasheet.not_judged(figs["fc_step"], runs) is None  # corners, supply, temperature only
    assert "make mc" in datasheet.not_judged(figs["fc_code0_hz"], runs)


def test_the_committed_full_runs_are_of_the_committed_design():
    """reports/corners.json, mc_block.json, mc_dac.json: the runs the datasheet carries forward measured the
    design in ocfilter/params.toml over every condition of the spec (else: make corners mc)."""
    from ocfilter import params
    runs = datasheet.carried(params.load())
    assert {k: why for k, (d, why) in runs.items() if d is None} == {}
