"""The ONE list of what is not yet met or not yet built (spec/unmet.yaml) against the catalogue of requirements
(spec/requirements.yaml): a requirement row leaves the list when its thing exists, may not be deleted while it
is missing, and a test that decides a requirement fails on an unlisted miss and on a listed row that is met."""
from pathlib import Path

import pytest
import yaml

from ocfilter import unmet

REPO = Path(__file__).resolve().parents[1]
ROWS = unmet.load()
CAT = unmet.load_catalogue()
EVIDENCE_ROWS = [r for r in unmet.requirement_rows(ROWS) if "evidence" in CAT[r["requirement"]]]


def test_the_list_is_true_today():
    assert unmet.requirement_problems(ROWS) == []
    # every requirement of the catalogue that is not built is listed; every listed one is in the catalogue
    listed = {r["requirement"] for r in unmet.requirement_rows(ROWS)}
    for rid, body in CAT.items():
        if "evidence" in body:
            assert (rid in listed) == (not unmet.built(body)), rid
    assert listed <= set(CAT)


def test_the_list_holds_every_unbuilt_part_the_audit_named():
    # the block's cells, its sign-off, its views, the user's faults, the fault no check catches, the noise
    # substitution, the phase-2 options and the extraction corners (issue 21)
    want = {"layout_ocf_bias", "layout_ocf_splitter", "layout_ocf_divider", "layout_ocf_sinhcosh",
            "layout_ocf_output", "layout_integrating_mim", "layout_top", "drc_block", "lvs_block",
            "layout_check_core", "pex_block", "extraction_corners", "view_lef", "view_verilog_a", "noise_trnoise",
            "fault_loop_device_double_width", "fault_cap_top_plate_open", "fault_iz_mirror_diode_double_l",
            "phase2_second_order", "phase2_sg13g2", "loop_vds_cold_rest", "loop_vds_cold_signal",
            "fc_op_model_ff_hot", "fc_op_model_ss_cold", "views_agree_fc", "views_agree_thd",
            "views_agree_snr"}
    assert want <= set(CAT)
    listed = {r["requirement"] for r in unmet.requirement_rows(ROWS)}
    assert {w for w in want if "evidence" in CAT[w]} <= listed


@pytest.mark.parametrize("row", EVIDENCE_ROWS, ids=lambda r: r["requirement"])
def test_deleting_a_requirement_row_while_its_thing_is_missing_fails(row):
    rest = [r for r in ROWS if r is not row]
    problems = unmet.requirement_problems(rest)
    assert any(p.startswith(f"requirement {row['requirement']} ") and "not built" in p for p in problems), problems
    assert len(problems) == 1  # only that row


def _plant(root: Path, ref: str) -> None:
    path, _, name = ref.partition("::")
    f = root / path
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(f.read_text() if f.is_file() else "")
    if name:
        with f.open("a") as fh:
            fh.write(f"\ndef {name}():\n    pass\n")


@pytest.mark.parametrize("row", EVIDENCE_ROWS, ids=lambda r: r["requirement"])
def test_a_requirement_row_whose_thing_exists_fails(tmp_path, row):
    # the evidence of this one requirement planted in a copy of the tree's files that the catalogue names
    for rid, body in CAT.items():
        for ref in body.get("evidence", []) + ([body["decided_by"]] if "decided_by" in body else []):
            src = REPO / ref.partition("::")[0]
            if src.is_file():
                (tmp_path / ref.partition("::")[0]).parent.mkdir(parents=True, exist_ok=True)
                (tmp_path / ref.partition("::")[0]).write_text(src.read_text())
            elif src.is_dir():
                (tmp_path / ref.partition("::")[0]).mkdir(parents=True, exist_ok=True)
    assert unmet.requirement_problems(ROWS, root=tmp_path) == []  # the copy stands for the tree
    for ref in CAT[row["requirement"]]["evidence"]:
        _plant(tmp_path, ref)
    problems = unmet.requirement_problems(ROWS, root=tmp_path)
    assert problems == [f"requirement {row['requirement']} is built ({', '.join(CAT[row['requirement']]['evidence'])}): "
                        f"take its row out of spec/unmet.yaml"]


def test_half_the_evidence_is_not_built():
    body = {"title": "t", "source": "s", "evidence": ["ocfilter/unmet.py", "views/nokit.va"]}
    assert not unmet.built(body) and unmet.built({**body, "evidence": ["ocfilter/unmet.py"]})
    assert unmet.built({**body, "evidence": ["ocfilter/unmet.py::decide"]})
    assert not unmet.built({**body, "evidence": ["ocfilter/unmet.py::nokit_function"]})


def test_a_deciding_test_that_does_not_exist_fails():
    cat = dict(CAT, nokit_rule={"title": "t", "source": "s", "decided_by": "tests/test_unmet.py::test_nokit"})
    assert unmet.requirement_problems(ROWS, cat) == ["requirement nokit_rule: its deciding test "
                                                     "tests/test_unmet.py::test_nokit does not exist"]


def _rows_with(rid):
    return [{"requirement": rid, "what": "w", "source": "s", "plan": "p"}]


@pytest.mark.parametrize("rid", [k for k, b in CAT.items() if "decided_by" in b])
def test_a_deciding_test_passes_only_a_listed_miss_and_an_unlisted_pass(rid):
    assert unmet.decide(rid, True, "m", rows=[]) == "met"
    assert unmet.decide(rid, False, "m", rows=_rows_with(rid)) == "missed (listed)"
    with pytest.raises(AssertionError, match="not in spec/unmet.yaml"):
        unmet.decide(rid, False, "m", rows=[])
    with pytest.raises(AssertionError, match="take its row out"):
        unmet.decide(rid, True, "m", rows=_rows_with(rid))
    # its deciding test exists
    path, _, name = CAT[rid]["decided_by"].partition("::")
    assert f"def {name}(" in (REPO / path).read_text()


def test_decide_refuses_a_requirement_no_test_decides():
    with pytest.raises(unmet.UnmetError, match="not one a test decides"):
        unmet.decide("view_lef", True, "m", rows=[])


def test_the_catalogue_is_refused_when_malformed(tmp_path):
    bad = tmp_path / "req.yaml"
    for text, match in (("requirements: 3", "top-level 'requirements'"),
                        ("requirements: {a: {title: t}}", "title and a source"),
                        ("requirements: {a: {title: t, source: s}}", "exactly one of"),
                        ("requirements: {a: {title: t, source: s, evidence: [x], decided_by: 'y::z'}}", "exactly one of"),
                        ("requirements: {a: {title: t, source: s, evidence: []}}", "list of paths"),
                        ("requirements: {a: {title: t, source: s, decided_by: tests/x.py}}", "decided_by must be"),
                        ("requirements: {", "malformed")):
        bad.write_text(text)
        with pytest.raises(unmet.UnmetError, match=match):
            unmet.load_catalogue(bad)
    with pytest.raises(unmet.UnmetError, match="missing"):
        unmet.load_catalogue(tmp_path / "none.yaml")


def test_the_printout_holds_both_kinds_with_todays_value():
    figs = unmet.figure_rows(ROWS)
    r0 = figs[0]
    text = unmet.text(ROWS, {(r0["figure"], r0["point"]): 123.456})
    assert f"- {r0['figure']} at {r0['point']}: listed {r0['measured']}, measured now 123.46;" in text
    for r in unmet.requirement_rows(ROWS):
        assert f"- {r['requirement']}: {r['what']}" in text
    assert f"spec/unmet.yaml, {len(figs)} rows)" in text
    assert f"spec/unmet.yaml, {len(unmet.requirement_rows(ROWS))} rows)" in text


def test_every_row_is_yaml_that_round_trips():
    data = yaml.safe_load(unmet.UNMET.read_text())
    assert data["unmet"] == ROWS
