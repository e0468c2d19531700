"""The bias filters' MOS-capacitor array ocf_filtcap (ocfilter.layout.filtcap): drawn from the rendered netlist
at the parameter file's sizes and at an unequal set of finger counts (UNEQUAL), DRC clean in both full decks,
LVS clean against the rendered XCF* lines, each filter at its own count; a filter at 0 is not drawn and its
pins are not required; the latch-up law that bounds a block's rows agrees with Magic's LU.3; and two planted
faults (patch files tests/cases/faults/filtcap_*.patch applied by tests/faults.py's build() to a COPY of the
drawn Tcl under pytest's tmp folder, never the sources), each caught by its check.
Each array is drawn once per module (fixtures `drawn`, `unequal`). Last, the probe cell ocf_mimover
(ocfilter.layout.mimover): one MIM cell over MOS capacitors of the same kind, DRC and LVS clean (fixture
`mim`, drawn and checked once through ocfilter.signoff.check_cell), and the report `make filtcap` writes
(ocfilter.signoff.write_filtcap_report) on these two cells, with its exit status."""
import dataclasses
import re

import pytest

from ocfilter import params, provenance, spice
from ocfilter import signoff as so
from ocfilter.layout import filtcap, magic
from ocfilter.signoff import drc, lvs

import faults  # tests/faults.py: the patch format and apply()

P = params.load()
RENDERED = spice.render("ocfilter.spice.j2", p=P)
# an unequal set: every filter its own count, one of them odd per core_m and one a single finger per core_m
UNEQUAL = P.replace(filt_z_m=5, filt_r_m=2, filt_x_m=1)


def fingers(p: params.Params) -> dict[str, int]:
    """Fingers of each rendered filter (the template's filt: filt_<name>_m x core_m; none at 0)."""
    n = {name: getattr(p, f"filt_{name.lower()}_m") * p.core_m for name in ("Z", "R", "X")}
    return {k: v for k, v in n.items() if v}

pytestmark = pytest.mark.layout


# ---- what is drawn, from the rendered netlist (pure Python) ---------------------------------------------

def test_the_filters_are_the_rendered_xcf_lines_each_at_its_own_count():
    for p in (P, UNEQUAL):
        rendered = spice.render("ocfilter.spice.j2", p=p)
        fs = filtcap.filters(rendered)
        xcf = re.findall(r"^XCF(\S+) .*$", rendered, re.MULTILINE)
        assert [f.name for f in fs] == xcf and len(xcf) >= 2
        assert {f.name: f.n for f in fs} == fingers(p)
        for f in fs:
            assert (f.w, f.l) == (p.filt_w_um, p.filt_l_um)
            assert f.low != f.gate and {f.low, f.gate} <= set(filtcap.PORTS)
        ref = filtcap.lvs_reference(rendered)
        assert re.search(rf"^\.subckt {filtcap.CELL} {' '.join(filtcap.PORTS)}$", ref, re.MULTILINE)
        assert [ln for ln in ref.splitlines() if ln.startswith("XCF")] == \
            [ln.strip() for ln in rendered.splitlines() if ln.startswith("XCF")]   # the same device lines
    assert len(set(fingers(UNEQUAL).values())) == 3


def test_a_filter_at_zero_is_not_drawn_and_its_pins_are_not_required():
    rendered = spice.render("ocfilter.spice.j2", p=P.replace(filt_r_m=0))
    fs = filtcap.filters(rendered)
    assert [f.name for f in fs] == ["Z", "X"]
    assert filtcap.ports(fs) == ["vdd", "iz_line", "vx", "lift"]          # vr, R's gate, is no pin
    assert re.search(rf"^\.subckt {filtcap.CELL} vdd iz_line vx lift$", filtcap.lvs_reference(rendered), re.MULTILINE)
    fs = filtcap.filters(spice.render("ocfilter.spice.j2", p=P.replace(filt_z_m=0)))
    assert filtcap.ports(fs) == ["vr", "vx", "lift"]                      # Z's vdd and iz_line are no pins


def test_filters_refuse_what_is_not_a_mos_capacitor_array():
    line = re.search(r"^XCF(\S+) (\S+) (\S+) (\S+) (\S+) .*$", RENDERED, re.MULTILINE)
    d = line.group(2)
    opened = line.group(0).replace(f"XCF{line.group(1)} {d} ", f"XCF{line.group(1)} other ", 1)
    with pytest.raises(filtcap.PlanError, match="not a MOS capacitor"):
        filtcap.filters(RENDERED.replace(line.group(0), opened))
    half = re.sub(r"\bm=\S+", "m=2.5", line.group(0))
    with pytest.raises(filtcap.PlanError, match="not a whole number"):
        filtcap.filters(RENDERED.replace(line.group(0), half))
    with pytest.raises(filtcap.PlanError, match="nothing to draw"):
        filtcap.filters(spice.render("ocfilter.spice.j2", p=P.replace(filt_z_m=0, filt_r_m=0, filt_x_m=0)))


# ---- the drawn array ------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return filtcap.draw(tmp_path_factory.mktemp("filtcap"), P)


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    return filtcap.draw(tmp_path_factory.mktemp("filtcap_unequal"), UNEQUAL)


ARRAYS = {"drawn": P, "unequal": UNEQUAL}     # fixture name -> the parameters it is drawn at


def _reference(p: params.Params = P) -> str:
    return filtcap.lvs_reference(spice.render("ocfilter.spice.j2", p=p))


@pytest.fixture(scope="module")
def checked(request):
    """Each array of ARRAYS through both DRC decks and LVS (ocfilter.signoff.check_cell), once per module."""
    return {name: so.check_cell(request.getfixturevalue(name), _reference(p)) for name, p in ARRAYS.items()}


@pytest.mark.parametrize("array", list(ARRAYS))
def test_drc_is_clean_in_both_full_decks(array, checked):
    m, k = checked[array].magic_drc, checked[array].klayout_drc
    assert m.deck.startswith("magic drc(full)") and m.total == 0, m.rules
    assert k.proven == drc.KLAYOUT_PROOF and k.total == 0, k.rules  # every group proven run, each pass


@pytest.mark.parametrize("array", list(ARRAYS))
def test_lvs_is_a_unique_match_with_pins_and_no_property_errors_each_filter_at_its_count(array, request, checked):
    d, p = request.getfixturevalue(array), ARRAYS[array]
    fs = filtcap.filters(spice.render("ocfilter.spice.j2", p=p))
    res = checked[array].lvs
    assert res.clean, res.reasons
    assert res.devices == (len(fs), len(fs))       # netgen merges each filter's parallel fingers
    net = (d.folder / f"{filtcap.CELL}_lvs.spice").read_text()
    assert checked[array].ports == list(filtcap.PORTS)
    # every finger extracted at the parameter file's W and L, each filter (told by its gate net) at its count
    fingers_ = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8 .*\bw=(\S+) l=(\S+)", net, re.MULTILINE)
    assert {(float(w), float(l)) for *_, w, l in fingers_} == {(p.filt_w_um, p.filt_l_um)}
    by_gate = {f.gate: f for f in fs}
    assert {g: sum(1 for x in fingers_ if x[1] == g) for g in by_gate} == {g: f.n for g, f in by_gate.items()}
    assert all(dr == s_ == b == by_gate[g].low for dr, g, s_, b, *_ in fingers_)


@pytest.mark.parametrize("array", list(ARRAYS))
def test_array_box_gate_area_and_wells(array, request):
    import klayout.db as kdb
    d, p = request.getfixturevalue(array), ARRAYS[array]
    fs = filtcap.filters(spice.render("ocfilter.spice.j2", p=p))
    assert d.gate_um2 == pytest.approx(sum(fingers(p).values()) * p.filt_w_um * p.filt_l_um)
    assert d.gate_um2 == pytest.approx(sum(pc["nf"] * pc["m"] for pc in d.plan["pieces"]) * p.filt_w_um * p.filt_l_um)
    assert list(d.bbox_um) == pytest.approx(d.plan["planned_box"], abs=0.003)
    x1, y1, x2, y2 = d.bbox_um
    assert d.area_um2 > d.gate_um2
    # the plan's box law gives the drawn box Magic reports
    pl = filtcap.plan(fs, filtcap.Pitch(**d.plan["pitch"]))
    assert (pl.width, pl.height) == pytest.approx((x2 - x1, y2 - y1), abs=0.003)
    # one n-well per low node (R and X share lift's), all inside the box
    ly = kdb.Layout()
    ly.read(str(d.gds))
    top = ly.top_cell()
    wells = kdb.Region(top.begin_shapes_rec(ly.layer(64, 20))).merged()
    assert wells.count() == len({f.low for f in fs})
    # the box as KLayout reads the GDS: the one the area model counts
    bb = top.dbbox()
    assert (bb.left, bb.bottom, bb.right, bb.top) == pytest.approx((x1, y1, x2, y2))
    assert bb.width() * bb.height() == pytest.approx(d.area_um2, rel=1e-6)
    # every pin a labelled port of the top cell, numbered in PORTS order, on the box's bottom or top edge
    ports = re.findall(r"^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+) ",
                       d.mag.read_text(), re.MULTILINE)
    assert [(name, int(k)) for *_, name, k in ports] == [(n, k) for k, n in enumerate(filtcap.PORTS, 1)]
    for *xy, name, _ in ports:
        ya, yb = (int(v) * 0.005 for v in xy[1::2])
        assert ya == pytest.approx(y1) or yb == pytest.approx(y2), name


@pytest.mark.parametrize("array", list(ARRAYS))
def test_the_plan_keeps_each_count_the_latch_up_law_and_the_wiring_rules(array, request):
    d = request.getfixturevalue(array)
    pl, pitch = d.plan, filtcap.Pitch(**d.plan["pitch"])
    n = {f["name"]: f["n"] for f in pl["filters"]}
    pieces = pl["pieces"]
    assert {k: sum(pc["nf"] * pc["m"] for pc in pieces if pc["filter"] == k) for k in n} == n
    low = {f["name"]: f["low"] for f in pl["filters"]}
    for pc in pieces:
        assert pitch.tap_reach(pc["nf"], pc["m"]) <= filtcap.LU_REACH                  # LU.3 by the law
        assert 0 <= pc["col"] and pc["col"] + pc["nf"] <= pl["cols"]
    # the blocks of a filter are adjacent; neighbours on one low node nest (one holds the other's columns)
    assert [k for i, k in enumerate(pc["filter"] for pc in pieces) if i == 0 or pieces[i - 1]["filter"] != k] \
        == pl["order"]
    for a, b in zip(pieces, pieces[1:]):
        if low[a["filter"]] == low[b["filter"]]:
            sa, sb = set(range(a["col"], a["col"] + a["nf"])), set(range(b["col"], b["col"] + b["nf"]))
            assert sa <= sb or sb <= sa, (a["inst"], b["inst"])
    # the up-going gate lines (all but the bottom filter's) on distinct finger columns, each on its blocks
    up = [pl["spine_x"][k] for k in pl["order"][1:]]
    assert len(set(up)) == len(up) and set(pl["spine_x"].values()) <= set(pl["fingers_x"])
    for pc in pieces:
        col = pl["fingers_x"].index(pl["spine_x"][pc["filter"]])
        assert pc["col"] <= col < pc["col"] + pc["nf"], pc["inst"]


@pytest.mark.parametrize("counts", [(5, 2, 1), (1, 1, 1), (7, 13, 1), (3, 0, 2), (0, 1, 1)])
def test_plans_for_odd_and_single_finger_counts_keep_the_wiring_rules(counts, drawn):
    """At core_m 1 (odd counts, filters of one finger, a filter absent), planned only (not drawn): every
    filter at its count, the latch-up law, nesting neighbours, distinct up-going gate columns."""
    p = P.replace(core_m=1, filt_z_m=counts[0], filt_r_m=counts[1], filt_x_m=counts[2])
    fs = filtcap.filters(spice.render("ocfilter.spice.j2", p=p))
    pitch = filtcap.Pitch(**drawn.plan["pitch"])
    pl = filtcap.plan(fs, pitch)
    assert {f.name: sum(pc.nf * pc.m for pc in pl.pieces if pc.f is f) for f in fs} == fingers(p)
    for pc in pl.pieces:
        assert pitch.tap_reach(pc.nf, pc.m) <= filtcap.LU_REACH and pc.cols[-1] < pl.cols
        assert pl.spine[pc.f.name] in pc.cols, pc.inst
    for a, b in zip(pl.pieces, pl.pieces[1:]):
        assert a.f.low != b.f.low or set(a.cols) <= set(b.cols) or set(b.cols) <= set(a.cols), (a.inst, b.inst)
    up = [pl.spine[f.name] for f in pl.order[1:]]
    assert len(set(up)) == len(up)
    # the box holds every block
    assert all(pitch.width(pc.cols[-1] + 1) <= pl.width + 1e-9 for pc in pl.pieces)
    assert pl.area_um2 >= sum(fingers(p).values()) * p.filt_w_um * p.filt_l_um


def test_the_unequal_set_is_what_the_area_model_measures(unequal):
    from ocfilter.opt import area
    counts = fingers(UNEQUAL)
    assert sorted(counts.values()) == [2, 4, 10]
    assert unequal.gate_um2 == pytest.approx(16 * UNEQUAL.filt_w_um * UNEQUAL.filt_l_um)
    box, gate = area.filter_array(UNEQUAL)           # its own drawing, in the build folder
    assert box == pytest.approx(unequal.area_um2) and gate == pytest.approx(unequal.gate_um2)
    assert area.moscap_mm2(UNEQUAL) == pytest.approx(unequal.area_um2 * 1e-6)


def test_an_array_without_a_filter_is_lvs_clean_with_the_pins_of_the_others(tmp_path):
    p = P.replace(filt_r_m=0)
    d = filtcap.draw(tmp_path / "no_r", p)
    res = so.lvs_against(d, _reference(p))
    assert res.clean and res.devices == (2, 2), res.reasons
    assert lvs.subckt_ports(d.folder / f"{filtcap.CELL}_lvs.spice", f"{filtcap.CELL}_lvs") == \
        ["vdd", "iz_line", "vx", "lift"]
    assert [pc["filter"] for pc in d.plan["pieces"]].count("R") == 0


def test_the_latch_up_law_refuses_the_first_row_count_magic_flags(drawn, tmp_path):
    """The law's limit (Pitch.rows_max) against Magic's LU.3 on one generated block at the file's W x L: the
    narrowest block whose rows the law limits, at the first row count it refuses, is flagged by LU.3 and by
    no other rule (the arrays above hold the counts it allows, DRC clean)."""
    pitch = filtcap.Pitch(**drawn.plan["pitch"])
    nf = next(k for k in range(1, 64) if pitch.rows_max(k, 64) < 64)
    m = pitch.rows_max(nf, 64) + 1
    assert m >= 2 and pitch.tap_reach(nf, m) > filtcap.LU_REACH >= pitch.tap_reach(nf, m - 1)
    f = filtcap.filters(RENDERED)[0]
    t = magic.Tcl("one block past the latch-up law")
    for line in ("load lu -silent", "box 0 0 0 0", filtcap.gencell(f, nf, m, "XA"), "select top cell", "writeall force",
                 "gds write lu.gds", "quit -noprompt"):
        t(line)
    magic.run(t.write(tmp_path / "lu.tcl"), tmp_path)
    mg = drc.run_magic(tmp_path, "lu")
    assert mg.total > 0 and all("(LU.3)" in r for r in mg.rules), mg.rules


# ---- planted faults ---------------------------------------------------------------------------------------

SHORT = 0.9     # the shortened finger keeps 0.9 of its L (netgen's L tolerance in the kit's setup is 1 %)


def _short_values(d: filtcap.Drawn) -> dict:
    """The bottom block's first channel (bottom-left finger; the block XCF<name> of the bottom filter) and the
    strip at its left end."""
    bottom = d.plan["pieces"][0]
    assert bottom["inst"] == f"XCF{bottom['filter']}"
    name = bottom["filter"]
    x1, y1, x2, y2 = bottom["channels"][0]
    return {"filter": name, "x1": magic.f(x1), "y1": magic.f(y1), "x2": magic.f(x1 + (x2 - x1) * (1 - SHORT)),
            "y2": magic.f(y2)}


def _near_values(d: filtcap.Drawn, gap_um: float) -> dict:
    """The second filter's gate line (up-going, at its spine's finger column) given a tab that reaches to
    gap_um from the source/drain column left of it."""
    name = d.plan["order"][1]
    sd = max(x for x in d.plan["sd_x"] if x < d.plan["spine_x"][name])
    return {"filter": name, "edge_um": magic.f(sd + filtcap.M2_W / 2), "gap_um": f"{gap_um:.3f}"}


def test_fault_patches_refuse_a_missing_anchor_and_say_they_are_bugs(drawn):
    tcl = (drawn.folder / f"{filtcap.CELL}.tcl").read_text()
    for patch in ("filtcap_short_finger.patch", "filtcap_metal2_near.patch"):
        assert (faults.FAULTS / patch).read_text().startswith("# DELIBERATE TEST BUG"), patch
    for patch, values in (("filtcap_short_finger.patch", _short_values(drawn)),
                          ("filtcap_metal2_near.patch", _near_values(drawn, 0.1))):
        with pytest.raises(faults.PatchError, match="anchor not found"):
            faults.apply(tcl, faults.FAULTS / patch, **(values | {"filter": "nofilter"}))
    # the metal2 patch adds exactly one rectangle (its box and paint lines) after the gate line, and changes
    # nothing of the drawing
    tab = faults.apply(tcl, faults.FAULTS / "filtcap_metal2_near.patch", **_near_values(drawn, 0.1))
    a, b = tcl.splitlines(), tab.splitlines()
    k = next(i for i, (x, y) in enumerate(zip(a, b)) if x != y)
    assert b[:k] == a[:k] and b[k + 2:] == a[k:] and b[k].startswith("box values ") and b[k + 1] == "paint metal2"
    assert b[k - 1] == "paint metal2" and "# gate exit" in b[k - 9], b[k - 9:k + 2]


def test_fault_one_finger_shorter_in_layout_fails_lvs_on_the_property(drawn, tmp_path):
    bad = faults.build(drawn, "filtcap_short_finger.patch", tmp_path / "short", **_short_values(drawn))
    res = so.lvs_against(bad, _reference())
    assert not res.clean and "property errors" in res.reasons, res.reasons
    net = (bad.folder / f"{filtcap.CELL}_lvs.spice").read_text()
    ls = [float(v) for v in re.findall(r"^X\S+ .*sky130_fd_pr__pfet_01v8 .*\bl=(\S+)", net, re.MULTILINE)]
    assert sorted(ls)[0] == pytest.approx(P.filt_l_um * SHORT, abs=0.01) and ls.count(P.filt_l_um) == len(ls) - 1


def test_fault_metal2_just_below_the_spacing_rule_fails_both_drc_decks_and_at_the_rule_passes(drawn, tmp_path):
    rule = faults.spacing_rule_um("m2")
    assert rule == filtcap.M2_SPACE  # the generator routes with the same rule (its m2.2)
    below = faults.build(drawn, "filtcap_metal2_near.patch", tmp_path / "below", **_near_values(drawn, rule - 0.005))
    m, k = drc.run(below.gds, filtcap.CELL, below.folder)
    assert not m.clean and all("(met2.2)" in r for r in m.rules), m.rules
    assert not k.clean and k.rules == {"m2.2 [seal off]": 1, "m2.2 [seal on]": 1}, k.rules
    at = faults.build(drawn, "filtcap_metal2_near.patch", tmp_path / "at", **_near_values(drawn, rule))
    m, k = drc.run(at.gds, filtcap.CELL, at.folder)
    assert m.total == 0 and k.total == 0, (m.rules, k.rules)


# ---- the MIM over devices (ocfilter.layout.mimover) -------------------------------------------------------

@pytest.fixture(scope="module")
def mim(tmp_path_factory) -> so.CellCheck:
    """ocf_mimover drawn at P, through both DRC decks and LVS against its lvs_reference (once per module)."""
    from ocfilter.layout import mimover
    d = mimover.draw(tmp_path_factory.mktemp("mimover") / "mimover", P)
    return so.check_cell(d, mimover.lvs_reference(RENDERED))


def test_a_mim_cell_over_mos_capacitors_is_drc_and_lvs_clean_with_no_metal3_under_it(mim):
    import klayout.db as kdb
    from ocfilter.layout import mimover
    d = mim.drawn
    assert d.plan["gate_under_capm_um2"] == pytest.approx(d.plan["gate_um2"])   # every channel under capm
    assert d.plan["gate_um2"] == pytest.approx(mimover.FINGERS * P.filt_w_um * P.filt_l_um)
    m, k = mim.magic_drc, mim.klayout_drc
    assert m.deck.startswith("magic drc(full)") and k.proven == drc.KLAYOUT_PROOF
    assert m.total == 0 and k.total == 0, (m.rules, k.rules)
    res = mim.lvs
    assert res.clean and res.devices == (2, 2), res.reasons
    assert mim.ports == list(mimover.PORTS)
    # the devices and their wiring use no metal3 and no via2: only the MIM's cell draws on metal3
    ly = kdb.Layout()
    ly.read(str(d.gds))
    for cell in ly.each_cell():
        for layer in ((70, 20), (69, 44)):
            n = sum(1 for _ in cell.shapes(ly.layer(*layer)).each())
            assert n == 0 or cell.name.startswith("sky130_fd_pr__cap_mim"), (cell.name, layer, n)
    mim_cells = [c for c in ly.each_cell() if c.name.startswith("sky130_fd_pr__cap_mim")]
    assert len(mim_cells) == 1 and not mim_cells[0].shapes(ly.layer(70, 20)).is_empty()


# ---- make filtcap's report (ocfilter.signoff) ------------------------------------------------------------

def test_make_filtcap_report_gives_each_cells_verdict_and_the_exit_status_follows_them(drawn, checked, mim, tmp_path,
                                                                                       monkeypatch):
    """write_filtcap_report on the module's drawn array (checked once by check_cell, fixture `checked`) and `mim`: the run line,
    each cell's verdict line, the array's box/gate, the overall verdict; then one cell's LVS replaced by
    lvs.verdict's judgement of an empty netgen report: that cell's verdict and the whole one fail, and
    `python -m ocfilter.signoff filtcap` (main, its sign-off step given these checks, the report into
    tmp_path) exits 0 on the clean pair and 1 on the failed one."""
    from ocfilter.signoff import __main__ as so_main
    fc = checked["drawn"]
    assert fc.clean and mim.clean, (fc, mim)
    assert fc.ports == filtcap.ports(filtcap.filters(RENDERED))
    st = provenance.stamp("make filtcap", P)
    report = tmp_path / "filtcap.md"
    so.write_filtcap_report(report, fc, mim, st)
    lines = report.read_text().splitlines()
    assert provenance.line(st) in lines[:6]
    assert "Verdict ocf_filtcap: DRC clean (Magic 0, KLayout 0 markers), LVS clean." in lines
    assert "Verdict ocf_mimover: DRC clean (Magic 0, KLayout 0 markers), LVS clean." in lines
    assert lines[-1] == "Verdict: clean (both cells)."
    ratio = drawn.area_um2 / drawn.gate_um2
    assert any(f"box / gate area **{ratio:.3f}**" in ln for ln in lines) and ratio > 1
    bad = dataclasses.replace(mim, lvs=lvs.verdict(""))
    assert not bad.clean
    so.write_filtcap_report(report, fc, bad, st)
    lines = report.read_text().splitlines()
    assert "Verdict ocf_filtcap: DRC clean (Magic 0, KLayout 0 markers), LVS clean." in lines
    assert any(ln.startswith("Verdict ocf_mimover: DRC clean (Magic 0, KLayout 0 markers), LVS **FAILED**: "
                             "no netgen output") for ln in lines), lines
    assert lines[-1] == "Verdict: **NOT CLEAN**."
    monkeypatch.setattr(so, "REPORTS", tmp_path / "reports")
    (tmp_path / "reports").mkdir()
    for checks, status, last in (((fc, mim), 0, "Verdict: clean (both cells)."),
                                 ((fc, bad), 1, "Verdict: **NOT CLEAN**.")):
        monkeypatch.setattr(so, "filtcap_signoff", lambda *a, _c=checks, **k: _c)
        assert so_main.main(["filtcap"]) == status
        out = (tmp_path / "reports" / "filtcap.md").read_text().splitlines()
        assert out[-1] == last and out[2].startswith("Run: `make filtcap` ")
        # the run line of make filtcap records the step's wall time (what the README's run times are held to)
        assert provenance.read_line("\n".join(out))["wall_s"] is not None
