"""The kit deck's floating-metal and seal-ring groups in the DRC step (case c-floating-metal, tests/fixtures).

A piece of metal that touches no contact or via is reported by the deck's floating-metal rules m1.x .. m5.x;
the DRC step runs that group in both of its passes (ocfilter.signoff.drc.KLAYOUT_PASSES), so such a piece fails
on every drawn cell: ocf_dac, ocf_filtcap and ocf_mimover, each drawn once per module at the parameter file's
sizes. Planted on COPIES of their GDS (tests/faults.py build_gds; the patches' first lines say they are
deliberate test bugs): the case's floating metal-1 and metal-2 boxes on each cell and metal 3, 4 and 5 on
ocf_dac, each failing on its layer's rule alone, in both passes; the clean control just inside, a via stack on
every pair of metals (each box touches a cut); a metal-2 box drawn by a patched copy of the DAC's own Tcl inside
its bounding box. And why two passes: a ring-shaped licon fails only the seal-off pass (with the seal group on,
the deck takes ring cuts out of licon.1 and has no ring rule for licon), a ring-shaped via1 in a moduleCut area
only the seal-on pass (its via.3_b)."""
from pathlib import Path

import pytest
import yaml

from ocfilter import params
from ocfilter import signoff as so
from ocfilter.layout import filtcap, mimover
from ocfilter.signoff import drc

import faults  # tests/faults.py: planted faults as patches on copies

pytestmark = pytest.mark.layout
P = params.load()
CASE = yaml.safe_load((Path(__file__).parent / "fixtures" / "c-floating-metal" / "case.yaml").read_text())
CELLS = ("ocf_dac", "ocf_filtcap", "ocf_mimover")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("floating")
    return {"ocf_dac": so.layout(root / "ocf_dac", P), "ocf_filtcap": filtcap.draw(root / "ocf_filtcap", P),
            "ocf_mimover": mimover.draw(root / "ocf_mimover", P)}


def _layer(name: str) -> list[int]:
    return [int(v) for v in faults.METAL[name].split("/")]


def _box(layer: str, size_um: float = 1.0) -> dict[str, str]:
    """floating_box.patch's values: the case's box (x 0, 2 um above the cell's top edge) on metal `layer`."""
    return faults.floating_box(faults.METAL[layer], 0.0, 2.0, size_um, size_um)


def test_the_case_is_the_fixtures_and_its_boxes_are_the_ones_planted_here():
    assert set(CASE["cells"]) <= set(CELLS) and set(CASE["also_clean_with_every_switch_on"]) <= set(CELLS)
    plants = {c["name"]: c for c in CASE["plant"]}
    assert set(plants) == {"floating_m1", "floating_m2", "none"}
    for name in ("floating_m1", "floating_m2"):
        c, layer = plants[name], name.split("_")[1]
        assert c["layer"] == _layer(layer) and c["expect"] == f"fail: {layer}.x"
        assert c["box_um"] == {"x": 0.0, "y": "top + 2.0", "w": 1.0, "h": 1.0}
        v = _box(layer)
        assert (float(v["x_um"]), float(v["y_um"]), float(v["w_um"]), float(v["h_um"])) == (0.0, 2.0, 1.0, 1.0)
    assert plants["none"]["expect"] == "pass"


# every drawn cell with the case's metal-1 and metal-2 boxes; metal 3, 4, 5 on ocf_dac (metal 5 at 2 um: its
# width and area rules m5.1 1.6 um, m5.4 4 um2 would fire on a 1 um box)
FLOATING = [(c, m, 1.0) for c in CELLS for m in ("m1", "m2")] + [("ocf_dac", m, 1.0) for m in ("m3", "m4")] + [
    ("ocf_dac", "m5", 2.0)]


@pytest.mark.parametrize("cell,layer,size", FLOATING, ids=[f"{c}-{m}" for c, m, _ in FLOATING])
def test_a_floating_metal_box_fails_the_drc_step_on_its_layer_alone_in_both_passes(drawn, tmp_path, cell, layer,
                                                                                   size):
    gds = faults.build_gds(drawn[cell].gds, cell, "floating_box.patch", tmp_path / "gds", **_box(layer, size))
    res = drc.run_klayout(gds, cell, tmp_path / "gds")
    assert res.proven == drc.KLAYOUT_PROOF
    assert res.rules == {f"{layer}.x [seal off]": 1, f"{layer}.x [seal on]": 1}, res.rules
    assert not res.clean


@pytest.mark.parametrize("cell", CELLS)
def test_a_via_stack_on_every_pair_of_metals_is_clean_and_the_seal_on_pass_writes_every_rule_of_the_deck(
        drawn, tmp_path, cell):
    """Just inside: the same boxes, each touching a cut (m1-via-m2, m2-via2-m3, m3-via3-m4, m4-via4-m5, side by
    side 2 um above the cell), are no floating metal; the seal-on pass's report holds every rule category the
    kit's deck writes, the seal-off pass's all but the seal group's own."""
    gds = drawn[cell].gds
    for i, lower in enumerate(faults.STACK):
        gds = faults.build_gds(gds, cell, "via_stack.patch", tmp_path / f"s{i}", **faults.via_stack(lower, 4.0 * i, 2.0))
    res = drc.run_klayout(gds, cell, gds.parent)
    assert res.clean and res.proven == drc.KLAYOUT_PROOF, res.rules
    import klayout.rdb as rdb
    every = {c for c, _ in drc._deck_outputs(drc.klayout_deck())}
    seal = drc.deck_groups(drc.klayout_deck())["seal"]
    for ps, want in (("seal on", every), ("seal off", every - seal)):
        db = rdb.ReportDatabase("drc")
        db.load(str(drc.pass_files(gds.parent, cell, ps)[0]))
        cats = {c.name() for c in db.each_category()}
        assert want <= cats and not (every - want) & cats, (ps, sorted(want - cats))


# A metal-2 box painted by a patched copy of the DAC's own Tcl inside its bounding box, clear of all other
# metal 2 (the spot): the step must fail on m2.x there too.
INSIDE_UM = (-12.265, -6.88, -11.265, -5.88)


def test_a_floating_metal2_box_drawn_inside_the_dac_fails_the_drc_step(drawn, tmp_path):
    import klayout.db as kdb
    d = drawn["ocf_dac"]
    x1, y1, x2, y2 = INSIDE_UM
    bx1, by1, bx2, by2 = d.bbox_um
    assert bx1 < x1 < x2 < bx2 and by1 < y1 < y2 < by2, d.bbox_um
    bad = faults.build(d, "metal2_box_inside.patch", tmp_path / "inside",
                       **{"x1_um": f"{x1:.3f}", "y1_um": f"{y1:.3f}", "x2_um": f"{x2:.3f}", "y2_um": f"{y2:.3f}"})

    def metal2(gds):
        ly = kdb.Layout()
        ly.read(str(gds))
        reg = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(69, 20)))
        return reg.merged(), ly.dbu
    before, dbu = metal2(d.gds)
    after, _ = metal2(bad.gds)
    added = after - before
    box = kdb.Region(kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    assert (added ^ box).is_empty(), "the patch drew something else than the box"
    # clear of all other metal 2 by more than the spacing rule m2.2: the box alone is wrong, as floating metal
    assert before.interacting(box.sized(round(faults.spacing_rule_um("m2") / dbu))).is_empty()
    res = drc.run_klayout(bad.gds, d.cell, bad.folder)
    assert res.proven == drc.KLAYOUT_PROOF
    assert res.rules == {"m2.x [seal off]": 1, "m2.x [seal on]": 1}, res.rules


# Why two passes: each ring-shaped cut below fails one pass and passes the other (ring_cut_box.patch: a licon
# ring; ring_via_modulecut.patch: a via1 ring under metal 1 and 2 in a moduleCut area), 2 um above ocf_dac
RINGS = {  # name: (patch, cut layer or None, the rules the step must report)
    "licon": ("ring_cut_box.patch", "66/44", 0.17, {"licon.1 [seal off]": 1}),
    "via1_in_modulecut": ("ring_via_modulecut.patch", None, 0.2, {"via.3_b [seal on]": 1}),
}


def _ring_values(cut, t: float, w: float = 2.0, x: float = 0.0, y: float = 2.0) -> dict[str, str]:
    v = {"x_um": x, "y_um": y, "w_um": w, "t_um": t, "xr_um": x + w - t, "yt_um": y + w - t, "ys_um": y + t,
         "side_um": w - 2 * t}
    if cut is None:   # the metals 0.2 um and the moduleCut area 0.5 um past the ring on every side
        v.update({"mx_um": x - 0.2, "my_um": y - 0.2, "mw_um": w + 0.4, "ax_um": x - 0.5, "ay_um": y - 0.5,
                  "aw_um": w + 1.0})
    return {k: f"{val:.3f}" for k, val in v.items()} | ({"cut": cut} if cut else {})


@pytest.mark.parametrize("name", list(RINGS))
def test_a_ring_shaped_cut_fails_exactly_one_pass_so_both_run(drawn, tmp_path, name):
    patch, cut, t, want = RINGS[name]
    d = drawn["ocf_dac"]
    gds = faults.build_gds(d.gds, d.cell, patch, tmp_path / "ring", **_ring_values(cut, t))
    res = drc.run_klayout(gds, d.cell, gds.parent)
    assert res.proven == drc.KLAYOUT_PROOF
    assert res.rules == want, res.rules
