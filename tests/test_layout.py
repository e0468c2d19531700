"""The DAC's physical sign-off path (issue: layout -> DRC -> LVS -> layout check -> extraction -> post-layout
DNL/INL), each gate with a case just past its limit: planted faults drawn on copies under pytest's tmp
folders (never the sources) and recorded tool outputs in tests/cases/."""
import re
from pathlib import Path

import pytest

from ocfilter import mc, params, signoff as so, spec, spice
from ocfilter.benches import dac as dac_bench
from ocfilter.layout import dac, magic
from ocfilter.opt import area
from ocfilter.signoff import drc, layout_check, lvs

CASES = Path(__file__).parent / "cases"
P = params.load()
COND, FIGS = spec.load()

pytestmark = pytest.mark.layout


# ---- the arrangement (pure Python) --------------------------------------------------------------------

def test_plan_is_common_centroid_and_holds_every_cell_of_the_parameter_file():
    pl = dac.plan(P)
    groups = pl.group_cells()
    want = {"ref": P.ref_units, "x": P.i_x_units, "fon": 1, "zon": 1,
            **{f"f{k}": 2 ** k for k in range(P.i_f_bits)}, **{f"z{k}": 2 ** k for k in range(P.i_z_bits)}}
    assert {g: len(c) for g, c in groups.items() if g != "-"} == want
    centre = ((pl.rows - 1) / 2, (pl.cols - 1) / 2)
    for g, cs in groups.items():
        if g != "-" and len(cs) % 2 == 0:
            assert pl.centroid(g) == centre, g
            assert all(pl.cells[(pl.rows - 1 - r, pl.cols - 1 - c)] == g for r, c in cs), g
    # each DAC's two 1-cell groups on one diagonal pair of the four centre cells
    for a, b in (("fon", "f0"), ("zon", "z0")):
        (ra, ca), = groups[a]
        (rb, cb), = groups[b]
        assert (ra + rb, ca + cb) == (pl.rows - 1, pl.cols - 1)
        assert {ra, rb} == {pl.rows // 2 - 1, pl.rows // 2} and {ca, cb} == {pl.cols // 2 - 1, pl.cols // 2}
    # the MSB spread over every row
    assert sorted({r for r, _ in groups[f"f{P.i_f_bits - 1}"]}) == list(range(pl.rows))


def test_plan_follows_the_parameter_file_and_refuses_what_cannot_be_routed():
    assert len(dac.plan(P.replace(i_x_units=12)).group_cells()["x"]) == 12
    with pytest.raises(dac.PlanError, match="at most 2 drain nets per row"):
        dac.plan(P, max_nets_per_row=2)


# ---- the committed design through the whole path --------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return so.layout(tmp_path_factory.mktemp("layout"), P)


def test_drc_is_clean_in_both_full_decks(drawn):
    m, k = so.run_drc(drawn)
    assert m.deck.startswith("magic drc(full)") and m.total == 0, m.rules
    assert "feol" in k.deck and "beol" in k.deck and k.total == 0, k.rules


def test_lvs_is_a_unique_match_with_pins_and_no_property_errors(drawn):
    res = so.run_lvs(drawn, P)
    assert res.clean, res.reasons
    assert res.devices[0] == res.devices[1] and res.nets[0] == res.nets[1]
    net = (drawn.folder / "ocf_dac_lvs.spice").read_text()
    # every pin of the rendered subcircuit, in its order, is a port of the extracted layout
    rendered = spice.render("dac.spice.j2", p=P)
    pins = re.search(r"^\.subckt ocf_dac (.*)$", rendered, re.MULTILINE).group(1).split()
    assert re.search(r"^\.subckt ocf_dac_lvs (.*)$", net, re.MULTILINE).group(1).split() == pins


def test_layout_check_finds_the_planned_grid_ring_and_unit_size(drawn):
    pl = dac.plan(P)
    res = layout_check.check(drawn.gds, p=P)
    assert res.ok, res.failures
    assert res.rows == [pl.cols + 2] * (pl.rows + 2) and res.cols == [pl.rows + 2] * (pl.cols + 2)
    assert res.sizes == {f"{P.unit_l_um:.3f} x {P.unit_w_um:.3f}": (pl.rows + 2) * (pl.cols + 2)}


def test_area_counts_the_drawn_dac_by_its_bounding_box(drawn):
    x1, y1, x2, y2 = drawn.bbox_um
    assert area.dac_layout_mm2(P) == pytest.approx((x2 - x1) * (y2 - y1) * 1e-6)
    assert area.block_area_mm2(P) == pytest.approx(area.dac_layout_mm2(P) + area.estimate_mm2(P, skip=("ocf_dac",)))
    # the drawn DAC is smaller than its hand estimate (the estimate's halo and routing factor; no MIM over it)
    from ocfilter import hand
    dac_est = sum(hand.device_area_um2(w, l) * n for w, l, n in area.netlist_devices(P)[0]) * 1e-6 - \
        area.parts_mm2(P, skip=("ocf_dac",))[1]
    assert area.dac_layout_mm2(P) < dac_est


@pytest.fixture(scope="module")
def extracted(drawn):
    return so.run_pex(drawn)


def test_extraction_writes_c_and_rc_netlists_of_every_device(extracted, drawn):
    n = drawn.plan["rows"] * drawn.plan["cols"] + len(drawn.plan["dummies"]) - \
        sum(1 for g in drawn.plan["cells"].values() if g == "-")
    c, rc = extracted["c"], extracted["rc"]
    assert c.resistors == 0 and c.capacitors > 100
    assert rc.resistors > 100 and rc.capacitors > 100
    assert c.devices == rc.devices >= n  # every unit cell and dummy, plus the switch bank
    assert "build" in str(c.netlist) or "pytest" in str(c.netlist)


def test_post_layout_points_and_seeds_are_the_specs():
    pts = so.post_layout_points(COND)
    t, v = COND["temperature_c"], COND["supply_v"]
    assert [(x.corner, x.temp_c, x.vdd_v) for x in pts] == [
        ("tt", t["typical"], v["typical"]), ("ss", t["minimum"], v["minimum"]), ("ff", t["maximum"], v["maximum"])]
    assert set(COND["corners"]) >= {"tt", "ss", "ff"}
    assert mc.spec_seeds(COND) == list(range(1, 31)) and COND["monte_carlo"]["runs"] == 30
    with pytest.raises(spec.SpecError, match="need tt, ss and ff"):
        so.post_layout_points(COND | {"corners": ["tt", "nokit"]})


@pytest.mark.spice
def test_post_layout_dnl_and_inl_meet_the_spec_at_three_points_and_30_seeds(extracted, tmp_path):
    res = so.post_layout_dnl(extracted["rc"].netlist, folder=tmp_path, p=P)
    assert [r.corner for r in res["points"]] == ["tt", "ss", "ff"] and len(res["mc"].runs) == 30
    for r in res["points"] + [res["mc"]]:
        for d in dac_bench.DACS:
            assert FIGS["dac_dnl_lsb"].passes(r.worst(d, "dnl")), (r.corner, d)
            assert FIGS["dac_inl_lsb"].passes(r.worst(d, "inl")), (r.corner, d)
            assert all(getattr(x, d).monotonic for x in r.runs)
    # the extracted netlist, not the rendered one, was simulated; at tt it agrees with the schematic
    assert all(str(extracted["rc"].netlist.resolve()) in Path(dk).read_text()
               for dk in tmp_path.glob("dac_*.cir"))
    sch = dac_bench.linearity("tt", 27.0, 1.2, folder=tmp_path / "sch", p=P)
    assert res["points"][0].runs[0].i_f.lsb_a == pytest.approx(sch.runs[0].i_f.lsb_a, rel=1e-3)


@pytest.mark.spice
def test_mismatch_reaches_the_extracted_devices(extracted, tmp_path):
    a = dac_bench.linearity("mc", 27.0, 1.2, seeds=[1, 2], n_decks=1, folder=tmp_path / "a", p=P,
                            dac_netlist=extracted["rc"].netlist)
    b = dac_bench.linearity("mc", 27.0, 1.2, seeds=[1], folder=tmp_path / "b", p=P,
                            dac_netlist=extracted["rc"].netlist)
    s1, s2 = a.runs[0].i_f.currents, a.runs[1].i_f.currents
    assert b.runs[0].i_f.currents == s1                    # one seed repeats exactly
    assert max(abs(x / y - 1) for x, y in zip(s1, s2)) > 1e-3  # two seeds differ


# ---- planted faults, each caught by its check ----------------------------------------------------------

def _faulty(tmp_path, **kw):
    return so.layout(tmp_path / "faulty", P, dac.Fault(**kw))


@pytest.mark.spice
def test_fault_a_msb_unit_width_fails_schematic_and_post_layout_dnl_and_lvs_when_only_in_layout(tmp_path):
    msb = f"Uf{P.i_f_bits - 1}"
    w_bad = round(P.unit_w_um * 0.8, 3)
    text = spice.render("dac.spice.j2", p=P)
    line = re.search(rf"^X{msb} .*$", text, re.MULTILINE).group(0)
    bad = text.replace(line, line.replace(f"W={P.unit_w_um}", f"W={w_bad}"))
    assert bad != text
    (tmp_path / "sch").mkdir()
    sch = tmp_path / "sch" / "ocf_dac_msb.spice"
    sch.write_text(bad)
    r_sch = dac_bench.linearity("tt", 27.0, 1.2, folder=tmp_path / "sch", p=P, dac_netlist=sch)
    assert not FIGS["dac_dnl_lsb"].passes(r_sch.worst("i_f", "dnl"))
    drawn = _faulty(tmp_path, msb_w_um=w_bad)
    rc = so.run_pex(drawn)["rc"]
    r_pl = dac_bench.linearity("tt", 27.0, 1.2, folder=tmp_path / "pl", p=P, dac_netlist=rc.netlist)
    assert not FIGS["dac_dnl_lsb"].passes(r_pl.worst("i_f", "dnl"))
    assert r_pl.worst("i_f", "dnl") == pytest.approx(r_sch.worst("i_f", "dnl"), abs=0.05)
    lv = so.run_lvs(drawn, P)  # the layout has it, the schematic does not
    assert not lv.clean and "property errors" in lv.reasons
    assert so.run_lvs(drawn, P, schematic=bad).clean  # both have it: LVS alone cannot see a sizing error


def test_fault_b_missing_dummy_row_fails_the_layout_check(tmp_path):
    res = layout_check.check(_faulty(tmp_path, drop_dummy_row=True).gds, p=P)
    assert not res.ok and any(f.startswith("rows of the array") for f in res.failures)


def test_guard_ring_cut_fails_the_layout_check(tmp_path):
    res = layout_check.check(_faulty(tmp_path, ring_gap=True).gds, p=P)
    assert not res.ok and any(f.startswith("guard ring open") for f in res.failures)


def test_fault_c_open_drain_fails_lvs(tmp_path):
    res = so.run_lvs(_faulty(tmp_path, open_drain=True), P)
    assert not res.clean and "no unique match" in res.reasons


def test_fault_d_metal_short_fails_lvs(tmp_path):
    res = so.run_lvs(_faulty(tmp_path, short_tracks=True), P)
    assert not res.clean and "no unique match" in res.reasons


def test_fault_e_metal1_gap_below_rule_fails_both_drc_decks(tmp_path):
    m, k = so.run_drc(_faulty(tmp_path, m1_gap_um=0.10))
    assert not m.clean and any("met1.2" in r for r in m.rules)
    assert not k.clean and set(k.rules) == {"m1.2"}


def test_fault_f_unit_length_in_layout_only_fails_lvs_on_the_property(tmp_path):
    drawn = _faulty(tmp_path, single_l_um=P.unit_l_um - 0.5)
    res = so.run_lvs(drawn, P)
    assert not res.clean and res.reasons == ["property errors"]
    assert not layout_check.check(drawn.gds, p=P).ok


# ---- gates on recorded tool outputs (tests/cases, regenerated by tests/cases/make_cases.py) ---------------

def test_magic_drc_gate_clean_zero_and_one_marker():
    clean = (CASES / "magic_drc_clean.out").read_text()
    assert drc.parse_magic(clean).clean
    one = drc.parse_magic((CASES / "magic_drc_one_error.out").read_text())
    assert not one.clean and set(one.rules) == {"Metal1 spacing < 0.14um (met1.2) [top]",
                                               "Metal1 spacing < 0.14um (met1.2) [flat]"}
    # exactly one marker is a failure
    single = drc.parse_magic(clean.replace("DRC_DONE", "DRC_FLAT 1 :: Metal1 spacing < 0.14um (met1.2)\nDRC_DONE"))
    assert single.total == 1 and not single.clean


def test_magic_drc_gate_refuses_an_output_that_proves_nothing():
    clean = (CASES / "magic_drc_clean.out").read_text()
    with pytest.raises(drc.DrcError, match="no subcells"):
        drc.parse_magic(clean.replace("DRC_CHILDREN 1", "DRC_CHILDREN 0"))
    with pytest.raises(drc.DrcError, match="drc\\(full\\)"):
        drc.parse_magic(clean.replace("DRC_STYLE drc(full)", "DRC_STYLE drc(fast)"))
    with pytest.raises(drc.DrcError, match="failed to load"):
        drc.parse_magic(clean + "\nCell sky130_fd_pr__x couldn't be read\n")
    with pytest.raises(drc.DrcError, match="did not finish"):
        drc.parse_magic(clean.replace("DRC_DONE", ""))


def test_klayout_drc_gate_clean_zero_and_one_marker(tmp_path):
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(make_cases)
    reports = make_cases.drc_cases(tmp_path, klayout_only=True)  # the cells of the recorded Magic outputs
    assert drc.parse_lyrdb(reports["clean"], "gatecase").clean
    one = drc.parse_lyrdb(reports["one_error"], "gatecase")
    assert one.total == 1 and not one.clean and one.rules == {"m1.2": 1}
    with pytest.raises(drc.DrcError, match="not 'ocf_dac'"):
        drc.parse_lyrdb(reports["clean"], "ocf_dac")


def test_lvs_gate_clean_property_only_and_empty_cell():
    assert lvs.verdict((CASES / "netgen_clean.out").read_text()).clean
    prop = (CASES / "netgen_property_only.out").read_text()
    assert "Final result: Circuits match uniquely." in prop  # netgen's own verdict says match ...
    res = lvs.verdict(prop)
    assert not res.clean and res.reasons == ["property errors"]  # ... ours does not
    empty = (CASES / "netgen_empty_cell.out").read_text()
    assert "Final result: Circuits match uniquely." in empty
    res = lvs.verdict(empty)
    assert not res.clean and all(r.startswith("black box or empty cell: Cell gate_sub") for r in res.reasons)
    # a kit primitive black-boxed is normal, one of ours is not
    assert lvs.verdict((CASES / "netgen_clean.out").read_text() +
                       "\ncell sky130_fd_pr__nfet_01v8 is a placeholder, treated as a black box.").clean
    assert not lvs.verdict((CASES / "netgen_clean.out").read_text() +
                           "\ncell ocf_sub is a placeholder, treated as a black box.").clean


@pytest.mark.parametrize("fig,limit", [("dac_dnl_lsb", 0.5), ("dac_inl_lsb", 1.0)])
def test_dnl_inl_spec_gate_just_inside_passes_just_past_fails(fig, limit):
    f = FIGS[fig]
    assert (f.minimum, f.maximum) == (-limit, limit)
    for sign in (-1, 1):
        assert f.passes(sign * (limit - 1e-3))
        assert not f.passes(sign * (limit + 1e-3))


def test_missing_kit_and_bad_requests_are_named(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="kind must be 'c' or 'rc'"):
        so.pex.extract(tmp_path, "ocf_dac", "r")
    with pytest.raises(ValueError, match="no file with a subcircuit ocf_dac"):
        dac_bench.prepare("tt", 27, 1.2, folder=tmp_path, dac_netlist=tmp_path / "none.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.PdkError, match="Magic start-up file"):
        magic.magicrc()
    with pytest.raises(spice.PdkError, match="KLayout DRC deck"):
        drc.klayout_deck()
    with pytest.raises(spice.PdkError, match="netgen setup"):
        lvs.setup_file()


def test_a_cell_that_does_not_load_is_an_error_not_a_zero(tmp_path):
    (tmp_path / "ghost.mag").write_text("magic\ntech sky130A\nmagscale 1 2\n<< checkpaint >>\nuse missing_cell  X1\n"
                                        "transform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n")
    with pytest.raises((magic.LayoutError, drc.DrcError)):
        drc.run_magic(tmp_path, "ghost")
