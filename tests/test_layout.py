"""The DAC's physical sign-off path (issue: layout -> DRC -> LVS -> layout check -> extraction -> post-layout
DNL/INL), each gate with a case just past its limit: planted faults (patch files of tests/cases/faults,
applied by tests/faults.py to copies of the drawn layout's Tcl under pytest's tmp folders, never the sources),
changed copies of the rendered schematic, and recorded tool outputs in tests/cases/."""
import re
from pathlib import Path

import pytest
import yaml

from ocfilter import mc, params, signoff as so, spec, spice
from ocfilter.benches import dac as dac_bench
from ocfilter.layout import dac, magic
from ocfilter.opt import area
from ocfilter.signoff import drc, layout_check, lvs

import faults  # tests/faults.py: planted layout faults as patches on copies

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
    assert k.proven == drc.KLAYOUT_PROOF and k.total == 0, k.rules  # every group proven run, each pass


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
    dac_est = sum(hand.device_area_um2(w, l) * n for w, l, n in area.netlist_devices(P, only=("ocf_dac",)).transistors) * 1e-6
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

def _lvs_against(drawn, text: str):
    """LVS of the drawn layout against a copy of the rendered ocf_dac text (a planted schematic fault), with
    the layout's dummies added as run_lvs adds them."""
    return so.lvs_against(drawn, dac.lvs_reference(text, P, len(drawn.plan["dummies"])))

# Every fault is a patch file of tests/cases/faults (its first lines say what it does), applied by
# tests/faults.py to a copy of the Tcl that drew `drawn`, then drawn by Magic in a folder of its own. The list
# is fixed; each entry's values come from this design's parameter file and plan (and, for the metal1 shape,
# from the kit's DRC deck), so every entry applies to whatever design params.toml describes.

MSB = f"f{P.i_f_bits - 1}"                     # the MSB group of I_F
F0_CELL = f"X{dac.template_name('f0')}_1"      # I_F bit 0's one unit cell
NARROW = 0.8                                   # fault a: the MSB's channels at W x 0.8
SHORT = 0.9                                    # fault f: one unit's channel at L x 0.9
PLAN = dac.plan(P)
R, C = PLAN.rows, PLAN.cols


def _near_ring(gap_um: float) -> dict:
    """metal1_near_ring.patch's values: the gap, and the via1 (as Magic draws it) and its metal2 pad of the
    layout generator (magic.VIA1, magic.VIA1_PAD)."""
    return {"gap_um": f"{gap_um:.3f}", "via_um": f"{magic.VIA1:.3f}", "pad_um": f"{magic.VIA1_PAD:.3f}"}


FAULTS = {  # name: (patch file, values of its @placeholders@: a dict, or a function that returns one)
    "a_msb_narrow": ("narrow_channel.patch", {"cells": rf"X{dac.template_name(MSB)}_\d+", "keep": NARROW}),
    "one_cell_narrow": ("narrow_channel.patch", {"cells": F0_CELL, "keep": NARROW}),
    "f_one_cell_short": ("short_channel.patch", {"cell": F0_CELL, "keep": SHORT}),
    "no_top_dummy_row": ("drop_dummies.patch", {"where": rf"{R},-?\d+"}),
    "no_bottom_dummy_row": ("drop_dummies.patch", {"where": r"-1,-?\d+"}),
    "no_left_dummy_column": ("drop_dummies.patch", {"where": r"-?\d+,-1"}),
    "no_right_dummy_column": ("drop_dummies.patch", {"where": rf"-?\d+,{C}"}),
    "no_one_dummy": ("drop_dummies.patch", {"where": f"{R},{C // 2}"}),
    "ring_cut": ("ring_cut.patch", {"row": 0}),
    "c_open_drain": ("open_drain.patch", {"group": MSB}),
    "d_short_tracks": ("short_tracks.patch", {}),
    "e_metal1_below_rule": ("metal1_near_ring.patch", lambda: _near_ring(faults.spacing_rule_um("m1") - 0.005)),
    "e_metal1_at_rule": ("metal1_near_ring.patch", lambda: _near_ring(faults.spacing_rule_um("m1"))),
}


@pytest.fixture(scope="module")
def planted(drawn, tmp_path_factory):
    """planted(name): the copy of `drawn` with FAULTS[name] applied, drawn once per module on first use."""
    root = tmp_path_factory.mktemp("faults")
    built = {}

    def get(name):
        if name not in built:
            patch, values = FAULTS[name]
            built[name] = faults.build(drawn, patch, root / name, **(values() if callable(values) else values))
        return built[name]
    return get


def _items(res: layout_check.LayoutCheck) -> list[str]:
    """Which items of the layout check failed, in the check's order."""
    kinds = {"guard ring open": "ring", "rows of the array": "rows", "columns of the array": "columns",
             "unit cells not all": "sizes", "switch bank": "switches"}
    return [next((v for k, v in kinds.items() if f.startswith(k)), f) for f in res.failures]


def test_a_fault_patch_refuses_a_missing_anchor_and_plants_only_what_it_says(drawn, tmp_path):
    tcl = (drawn.folder / "ocf_dac.tcl").read_text()
    with pytest.raises(faults.PatchError, match="anchor not found"):
        faults.apply(tcl, faults.FAULTS / "open_drain.patch", group="nogroup")
    with pytest.raises(faults.PatchError, match="anchor must match exactly one line, it matched 0"):
        faults.apply(tcl.replace("# end of drawing\n", ""), faults.FAULTS / "short_tracks.patch")
    with pytest.raises(faults.PatchError, match="no value for @where@"):
        faults.apply(tcl, faults.FAULTS / "drop_dummies.patch")
    with pytest.raises(faults.PatchError, match="anchor not found"):  # build() raises before Magic runs
        faults.build(drawn, "drop_dummies.patch", tmp_path / "none", where="99,99")
    assert not (tmp_path / "none" / "ocf_dac.mag").exists()
    for patch in {p for p, _ in FAULTS.values()}:
        assert (faults.FAULTS / patch).read_text().startswith("# DELIBERATE TEST BUG"), patch
    # the top-row patch removes exactly that row's C + 2 dummy placements and nothing else
    top = faults.apply(tcl, faults.FAULTS / "drop_dummies.patch", **FAULTS["no_top_dummy_row"][1])
    assert tcl.count("magic::gencell") - top.count("magic::gencell") == C + 2
    assert f"# dummy {R}," not in top and f"# dummy {R - 1}," in top


@pytest.mark.spice
def test_fault_a_msb_unit_width_fails_schematic_and_post_layout_dnl_and_lvs_when_only_in_layout(planted, tmp_path):
    msb = f"U{MSB}"
    w_bad = round(P.unit_w_um * NARROW, 3)
    text = spice.render("dac.spice.j2", p=P)
    line = re.search(rf"^X{msb} .*$", text, re.MULTILINE).group(0)
    bad = text.replace(line, line.replace(f"W={P.unit_w_um}", f"W={w_bad}"))
    assert bad != text
    (tmp_path / "sch").mkdir()
    sch = tmp_path / "sch" / "ocf_dac_msb.spice"
    sch.write_text(bad)
    r_sch = dac_bench.linearity("tt", 27.0, 1.2, folder=tmp_path / "sch", p=P, dac_netlist=sch)
    assert not FIGS["dac_dnl_lsb"].passes(r_sch.worst("i_f", "dnl"))
    drawn = planted("a_msb_narrow")
    rc = so.run_pex(drawn)["rc"]
    r_pl = dac_bench.linearity("tt", 27.0, 1.2, folder=tmp_path / "pl", p=P, dac_netlist=rc.netlist)
    assert not FIGS["dac_dnl_lsb"].passes(r_pl.worst("i_f", "dnl"))
    assert r_pl.worst("i_f", "dnl") == pytest.approx(r_sch.worst("i_f", "dnl"), abs=0.05)
    lv = so.run_lvs(drawn, P)  # the layout has it, the schematic does not
    assert not lv.clean and lv.reasons == ["property errors"]
    assert _lvs_against(drawn, bad).clean  # both have it: LVS alone cannot see a sizing error
    res = layout_check.check(drawn.gds, p=P)
    assert _items(res) == ["sizes"] and f"{P.unit_l_um:.3f} x {w_bad:.3f}" in res.sizes


# what the layout check reports for each planted fault: the failed items, and the gates per row / column
# (bottom row first, left column first; -1 and R / C are the dummy rows / columns)
FULL_ROWS, FULL_COLS = [C + 2] * (R + 2), [R + 2] * (C + 2)
LAYOUT_CHECK_FAULTS = {
    # a whole dummy row gone: R + 1 rows are found, and every column holds R + 1 gates of R + 2, so the
    # columns item fails too -- each column really is one dummy short
    "no_top_dummy_row": (["rows", "columns"], [C + 2] * (R + 1), [R + 1] * (C + 2)),
    "no_bottom_dummy_row": (["rows", "columns"], [C + 2] * (R + 1), [R + 1] * (C + 2)),
    "no_left_dummy_column": (["rows", "columns"], [C + 1] * (R + 2), [R + 2] * (C + 1)),
    "no_right_dummy_column": (["rows", "columns"], [C + 1] * (R + 2), [R + 2] * (C + 1)),
    # one dummy gone (top row, column C // 2): its row and its column are one gate short, the others full
    "no_one_dummy": (["rows", "columns"], [C + 2] * (R + 1) + [C + 1],
                     [R + 2] * (C // 2 + 1) + [R + 1] + [R + 2] * (C - C // 2)),
    "ring_cut": (["ring"], FULL_ROWS, FULL_COLS),
    "one_cell_narrow": (["sizes"], FULL_ROWS, FULL_COLS),
    "f_one_cell_short": (["sizes"], FULL_ROWS, FULL_COLS),
}


@pytest.mark.parametrize("name", list(LAYOUT_CHECK_FAULTS))
def test_each_layout_check_fault_fails_its_own_item_and_passes_the_others(planted, name):
    items, rows, cols = LAYOUT_CHECK_FAULTS[name]
    res = layout_check.check(planted(name).gds, p=P)
    assert _items(res) == items, res.failures
    assert (res.rows, res.cols) == (rows, cols)
    if "sizes" in items:  # exactly one cell at another size, W or L
        odd = {k: n for k, n in res.sizes.items() if k != f"{P.unit_l_um:.3f} x {P.unit_w_um:.3f}"}
        want = f"{P.unit_l_um:.3f} x {P.unit_w_um * NARROW:.3f}" if "narrow" in name else \
            f"{P.unit_l_um * SHORT:.3f} x {P.unit_w_um:.3f}"
        assert odd == {want: 1}
    if "ring" in items:
        assert re.match(r"guard ring open: \d+ array gate", res.failures[0])


def test_fault_c_open_drain_fails_lvs(planted):
    res = so.run_lvs(planted("c_open_drain"), P)
    assert not res.clean and "no unique match" in res.reasons


def test_fault_d_metal_short_fails_lvs(planted):
    res = so.run_lvs(planted("d_short_tracks"), P)
    assert not res.clean and "no unique match" in res.reasons


def test_fault_e_metal1_just_below_the_spacing_rule_fails_both_drc_decks_and_at_the_rule_passes(planted):
    rule = faults.spacing_rule_um("m1")
    assert rule == dac.M1_SPACE  # the generator routes with the same rule (its m1.2)
    m, k = so.run_drc(planted("e_metal1_below_rule"))  # rule - 0.005 um
    assert not m.clean and all("(met1.2)" in r for r in m.rules), m.rules
    assert not k.clean and k.rules == {"m1.2 [seal off]": 1, "m1.2 [seal on]": 1}, k.rules
    m, k = so.run_drc(planted("e_metal1_at_rule"))     # exactly the rule
    assert m.total == 0 and k.total == 0, (m.rules, k.rules)


# The off-grid group of the kit's KLayout deck, on boxes added to a COPY of the drawn GDS (tests/faults.py
# build_gds): the case c-offgrid (tests/fixtures) gives the layer, the place and the size that is 1 nm off the
# 5 nm grid. Its box alone is also floating metal (the deck's m1.x, run since issue 42), so the off-grid cases
# are via stacks (via_stack.patch: metal 1, via1, metal 2, each metal touching the cut) with one metal's edge
# off the grid: the case's box as the stack's metal 1, the other side (1 nm short), the other edge (height) and
# the other layer (metal 2), each failing on its layer's off-grid rule alone, and the on-grid stack as the
# clean control. The case's bare box is run as well: it fails on both its off-grid and its floating-metal rule.
OFFGRID = yaml.safe_load((Path(__file__).parent / "fixtures" / "c-offgrid" / "case.yaml").read_text())
GRID_UM = 0.005


def _stack(lo_wh=None, hi_wh=None) -> dict:
    c = OFFGRID["patch"]
    return faults.via_stack("m1", c["offset_from_bbox_um"]["x_from_left"], c["offset_from_bbox_um"]["y_above_top"],
                            lo_wh, hi_wh)


def _bare() -> dict:
    c = OFFGRID["patch"]
    return faults.floating_box("/".join(map(str, c["layer"])), c["offset_from_bbox_um"]["x_from_left"],
                               c["offset_from_bbox_um"]["y_above_top"], c["size_um"]["w"], c["size_um"]["h"])


CASE_WH = (OFFGRID["patch"]["size_um"]["w"], OFFGRID["patch"]["size_um"]["h"])
GDS_FAULTS = {  # name: (patch, its values, the rules the kit deck must report in each pass: {} = clean)
    "case_m1_1nm_wide": ("via_stack.patch", _stack(lo_wh=CASE_WH), {"m1_OFFGRID"}),
    "m1_1nm_narrow": ("via_stack.patch", _stack(lo_wh=(0.999, 1.0)), {"m1_OFFGRID"}),
    "m1_1nm_tall": ("via_stack.patch", _stack(lo_wh=(1.0, 1.001)), {"m1_OFFGRID"}),
    "m2_1nm_wide": ("via_stack.patch", _stack(hi_wh=(1.001, 1.0)), {"m2_OFFGRID"}),
    "on_grid": ("via_stack.patch", _stack(), set()),
    "case_bare_box": ("floating_box.patch", _bare(), {"m1_OFFGRID", "m1.x"}),
}


def test_the_offgrid_case_is_the_fixtures_and_its_box_is_one_nm_off_the_grid():
    c = OFFGRID["patch"]
    assert c["layer"] == [68, 20] and OFFGRID["expected_offgrid_markers"] == {"m1_OFFGRID": ">= 1"}
    assert faults.METAL["m1"] == "68/20" and faults.STACK["m1"][2] == "m2"
    w, h = c["size_um"]["w"], c["size_um"]["h"]
    off = [round(v * 1000) % round(GRID_UM * 1000) for v in (w, h)]
    assert sorted(off) == [0, 1], (w, h)      # one edge 1 nm past the grid, the other on it
    for name, (_, v, want) in GDS_FAULTS.items():
        nm = [round(float(x) * 1000) % 5 for k, x in v.items() if k.endswith("_um")]
        assert (sum(nm) > 0) == any(r.endswith("_OFFGRID") for r in want), (name, nm)
    # the stack's metal 1 is the case's box: same layer, corner and size
    s, b = GDS_FAULTS["case_m1_1nm_wide"][1], _bare()
    assert (s["lo"], s["x_um"], s["y_um"], s["lo_w_um"], s["lo_h_um"]) == (b["layer"], b["x_um"], b["y_um"],
                                                                          b["w_um"], b["h_um"])


@pytest.mark.parametrize("name", list(GDS_FAULTS))
def test_fault_g_a_box_off_the_grid_fails_the_klayout_deck_on_its_layer_alone(drawn, tmp_path, name):
    patch, values, want = GDS_FAULTS[name]
    # the drawn cell's corners are on the grid, so the box's edges are off it exactly where the patch says
    assert all(abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6 for v in drawn.bbox_um), drawn.bbox_um
    gds = faults.build_gds(drawn.gds, dac.CELL, patch, tmp_path / "gds", **values)
    res = drc.run_klayout(gds, dac.CELL, tmp_path / "gds")
    assert res.proven == drc.KLAYOUT_PROOF
    assert {r.rsplit(" [", 1)[0] for r in res.rules} == want, (name, res.rules)
    assert {r.rsplit(" [", 1)[1] for r in res.rules} == ({"seal off]", "seal on]"} if want else set())
    if want:  # the case: 2 markers were seen (the box's two off-grid vertices); at least one is required
        assert all(n >= 1 for n in res.rules.values()) and not res.clean
    else:
        assert res.clean


def test_a_gds_patch_refuses_a_value_off_the_database_unit_and_text_patches(drawn, tmp_path):
    with pytest.raises(faults.PatchError, match="not a whole number of database units"):
        faults.build_gds(drawn.gds, dac.CELL, "floating_box.patch", tmp_path / "x", **{**_bare(), "w_um": "1.0005"})
    with pytest.raises(faults.PatchError, match="a box operation is 'L/D X Y W H'"):
        faults.build_gds(drawn.gds, dac.CELL, "floating_box.patch", tmp_path / "x", **{**_bare(), "w_um": "wide"})
    with pytest.raises(faults.PatchError, match="a text patch"):
        faults.build_gds(drawn.gds, dac.CELL, "ring_cut.patch", tmp_path / "x", row=0)
    with pytest.raises(faults.PatchError, match="a GDS patch"):
        faults.apply("text", faults.FAULTS / "via_stack.patch", **_stack())
    with pytest.raises(faults.PatchError, match="no cell 'nokit_cell'"):
        faults.build_gds(drawn.gds, "nokit_cell", "floating_box.patch", tmp_path / "x", **_bare())


def test_magic_rounds_an_off_grid_box_to_its_grid(tmp_path):
    """Why the off-grid fault is planted in the GDS: the same box drawn through Magic (as the layout's Tcl
    draws, box values in um) comes out on the grid in the GDS Magic writes."""
    import klayout.db as kdb
    t = magic.Tcl("off-grid probe")
    t("load ogprobe -silent")
    t("box values 0um 0um 1.001um 1um")
    t("paint metal1")
    t("writeall force ogprobe")
    t("gds write ogprobe.gds")
    t("quit -noprompt")
    magic.run(t.write(tmp_path / "draw.tcl"), tmp_path)
    ly = kdb.Layout()
    ly.read(str(tmp_path / "ogprobe.gds"))
    boxes = [s.box for s in ly.cell("ogprobe").shapes(ly.layer(68, 20)).each()]
    assert [(b.width() * ly.dbu, b.height() * ly.dbu) for b in boxes] == [pytest.approx((1.0, 1.0))], boxes


def test_fault_f_unit_length_in_layout_only_fails_lvs_on_the_property(planted):
    drawn = planted("f_one_cell_short")
    res = so.run_lvs(drawn, P)
    assert not res.clean and res.reasons == ["property errors"]
    assert _items(layout_check.check(drawn.gds, p=P)) == ["sizes"]


# ---- LVS on the schematic side: the unchanged drawing against a changed copy of the rendered subcircuit ----

def netgen_mos_tolerance(device: str) -> dict[str, float]:
    """{property: tolerance} that the kit's netgen setup file sets for a MOSFET kind: the block of
    `lappend devices ...` that lists it and the `tolerance {w ..} {l ..}` lines of its foreach (both circuits,
    which must agree)."""
    text = lvs.setup_file().read_text()
    for block in re.split(r"^set devices \{\}\s*$", text, flags=re.MULTILINE)[1:]:
        if device in re.findall(r"^lappend devices (\S+)", block, re.MULTILINE):
            lines = re.findall(r'^\s*property "-circuit[12] \$dev" tolerance (.*)$', block, re.MULTILINE)
            tols = [{k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", ln)} for ln in lines]
            assert len(tols) == 2 and tols[0] == tols[1] and {"w", "l"} <= set(tols[0]), lines
            return tols[0]
    raise AssertionError(f"{device}: no tolerance in {lvs.setup_file()}")


def _resized(text: str, inst: str, prop: str, factor: float) -> str:
    line = re.search(rf"^{inst} .*$", text, re.MULTILINE).group(0)
    old = float(re.search(rf"\b{prop}=(\S+)", line).group(1))
    new = re.sub(rf"\b{prop}=\S+", f"{prop}={old * factor:.6g}", line, count=1)
    assert new != line
    return text.replace(line, new)


def test_lvs_fails_on_a_size_just_past_the_setup_tolerance(drawn):
    # XSf0, I_F bit 0's steering switch (nfet_01v8_lvt): no other device shares its terminals (if_line, f0,
    # nf0), so netgen merges it with nothing and compares its own W and L
    inst, kind = "XSf0", "sky130_fd_pr__nfet_01v8_lvt"
    text = spice.render("dac.spice.j2", p=P)
    assert re.search(rf"^{inst} \S+ \S+ \S+ \S+ {kind} ", text, re.MULTILINE)
    tol = netgen_mos_tolerance(kind)                      # relative: 0.01 = 1 % in the kit's setup today
    for prop, sign in (("W", +1), ("L", -1)):
        past = _lvs_against(drawn, _resized(text, inst, prop, 1 + sign * 1.5 * tol[prop.lower()]))
        assert not past.clean and past.reasons == ["property errors"], (prop, past.reasons)
        inside = _lvs_against(drawn, _resized(text, inst, prop, 1 + sign * 0.5 * tol[prop.lower()]))
        assert inside.clean, (prop, inside.reasons)
    # the layout is the committed drawing: DRC and the layout check pass on it (test_drc_is_clean_in_both_full_decks,
    # test_layout_check_finds_the_planned_grid_ring_and_unit_size), so LVS alone fails here
    assert layout_check.check(drawn.gds, p=P).ok


def test_lvs_fails_on_two_ports_swapped(drawn):
    text = spice.render("dac.spice.j2", p=P)
    head = re.search(r"^\.subckt ocf_dac (.*)$", text, re.MULTILINE)
    for a, b in (("f0", "f1"), ("if_line", "f3")):
        ports = head.group(1).split()
        i, j = ports.index(a), ports.index(b)
        ports[i], ports[j] = ports[j], ports[i]
        res = _lvs_against(drawn, text.replace(head.group(0), ".subckt ocf_dac " + " ".join(ports)))
        assert not res.clean and any(r.startswith("port order") for r in res.reasons), (a, b, res.reasons)
        # netgen matches the pins by name: the port-order check alone catches it
        assert [r for r in res.reasons if not r.startswith("port order")] == [], (a, b, res.reasons)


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
    res = make_cases.drc_cases(tmp_path, klayout_only=True, names=("clean", "one_error"))  # at_rule: test_signoff_gates
    assert res["clean"].clean and res["clean"].proven == drc.KLAYOUT_PROOF
    one = res["one_error"]   # one marker in each pass
    assert one.total == 2 and not one.clean and one.rules == {"m1.2 [seal off]": 1, "m1.2 [seal on]": 1}
    for ps in drc.KLAYOUT_PASSES:
        report, _ = drc.pass_files(tmp_path / "one_error", "gatecase", ps)
        assert drc.parse_lyrdb(report, "gatecase").rules == {"m1.2": 1}
        with pytest.raises(drc.DrcError, match="not 'ocf_dac'"):
            drc.parse_lyrdb(report, "ocf_dac")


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
