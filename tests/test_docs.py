"""What the repository says: documents cited by title (never by file name or number), and every report and the
datasheet naming the run that made it (command, design, commit, date); a result of another design refused."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from ocfilter import params, provenance, spice

REPO = Path(__file__).resolve().parents[1]
# the forms of a file-number citation (built from parts so this file does not hold them itself)
FORMS = ["seed " + "00", "000" + "_", "001" + "_", "shared/" + "toolchain/" + "README"]


def _files():
    out = subprocess.run(["git", "-C", str(REPO), "ls-files", "--cached", "--others", "--exclude-standard"],
                         capture_output=True, text=True, check=True).stdout.split()
    assert len(out) > 50
    return [REPO / f for f in out if (REPO / f).is_file()]


def _hits(files):
    hits = []
    for f in files:
        data = f.read_bytes()
        if b"\0" in data[:4096]:
            continue  # a picture
        text = data.decode("utf-8", errors="replace").lower()
        hits += [f"{f.relative_to(REPO) if f.is_relative_to(REPO) else f}: {form}" for form in FORMS if form.lower() in text]
    return hits


def test_no_document_is_cited_by_file_name_or_number():
    assert _hits(_files()) == []


def test_the_citation_check_finds_each_form(tmp_path):
    for k, form in enumerate(FORMS):
        f = tmp_path / f"c{k}.md"
        f.write_text(f"as in {form.upper() if k == 0 else form}x Fig. 4")
        assert _hits([f]) == [f"{f}: {form}"]


def test_the_papers_are_cited_by_their_titles():
    text = (REPO / "ocfilter" / "hand" / "__init__.py").read_text()
    assert "Design of High Dynamic Range Fully Integratable Translinear Filters" in text
    assert "Translinear filters: dynamic range and maximal SNR" in text


# ---- every figure names its run -------------------------------------------------------------------------

REPORTS = sorted((REPO / "reports").glob("*.md"))


@pytest.mark.parametrize("path", REPORTS, ids=lambda p: p.name)
def test_every_report_names_its_run(path):
    text = path.read_text()
    m = provenance.read_line("\n".join(text.splitlines()[:6]), path.name)  # raises on none or a garbled one
    if m["design_id"] != spice.design_id():
        # a report of another design says so plainly
        assert "Stale" in "\n".join(text.splitlines()[:8]), f"{path.name} measured {m.group(2)} and does not say it is stale"


@pytest.mark.parametrize("path", sorted((REPO / "reports").glob("*.json")), ids=lambda p: p.name)
def test_every_result_file_names_its_run(path):
    data = json.loads(path.read_text())
    st = data.get("run")
    assert isinstance(st, dict) and provenance.line(st)
    assert data.get("design_id") == st["design_id"]
    if st["design_id"] != spice.design_id():
        assert "Stale" in data.get("stale", ""), path.name


def test_the_datasheet_names_its_run_and_is_of_this_design():
    text = (REPO / "datasheet" / "ocfilter.md").read_text()
    m = provenance.read_line(text, "datasheet")
    assert m["command"] == "make datasheet" and m["design_id"] == spice.design_id()


def test_a_stamp_names_command_design_commit_and_date():
    st = provenance.stamp("make nokit")
    m = provenance.read_line(provenance.line(st))
    assert m["command"] == "make nokit" and m["design_id"] == spice.design_id() and m["wall_s"] is None
    for k in ("command", "design_id", "commit", "date"):
        with pytest.raises(provenance.ProvenanceError, match=k):
            provenance.line({**st, k: ""})


def test_a_result_of_another_design_or_without_a_stamp_is_refused():
    p = params.load()
    did = spice.design_id(p)
    assert provenance.check({"run": {"design_id": did}}, p) is None
    assert provenance.check({"design_id": did}, p) is None
    assert "another design" in provenance.check({"run": {"design_id": "000000000000"}}, p, "x")
    assert "names no design" in provenance.check({"points": []}, p, "x")
    assert "not a result file" in provenance.check([1, 2], p, "x")


def test_the_datasheet_refuses_a_build_file_of_another_design(tmp_path):
    from ocfilter import datasheet
    p = params.load()
    datasheet.REFUSED.clear()
    f = tmp_path / "iz_sweep.json"
    f.write_text(json.dumps({"run": {"design_id": "000000000000"}, "codes": [0]}))
    assert datasheet.build_result(f, p, "make noise") is None
    assert len(datasheet.REFUSED) == 1 and "another design" in datasheet.REFUSED[0]
    f.write_text(json.dumps({"codes": [0]}))  # no stamp at all
    assert datasheet.build_result(f, p, "make noise") is None and "names no design" in datasheet.REFUSED[1]
    f.write_text(json.dumps({"run": provenance.stamp("make noise", p), "codes": [0]}))
    assert datasheet.build_result(f, p, "make noise")["codes"] == [0] and len(datasheet.REFUSED) == 2
    datasheet.REFUSED.clear()


def test_a_comment_is_not_a_design_change(monkeypatch):
    p = params.load()
    base = spice.design_id(p)
    orig = spice.render
    monkeypatch.setattr(spice, "render", lambda *a, **k: "* a comment\n\n" + orig(*a, **k) + "\n   * another\n")
    assert spice.design_id(p) == base
    # a device line changed is another design
    monkeypatch.setattr(spice, "render", lambda *a, **k: re.sub(r"(?im)^(x\S+ .*? l=)", r"\g<1>1", orig(*a, **k), 1))
    assert spice.design_id(p) != base
    monkeypatch.setattr(spice, "render", orig)
    assert spice.design_id(p.replace(mim_m=p.mim_m + 1)) != base


def _hand_cells(text: str) -> dict[str, str]:
    """{figure: Hand cell} of the datasheet's main table (the column headed "Hand")."""
    rows = [ln for ln in text.splitlines() if ln.startswith("| ")]
    head = next(r for r in rows if r.startswith("| Figure |"))
    col = [c.strip() for c in head.strip("|").split("|")].index("Hand")
    out = {}
    for r in rows:
        cells = [c.strip() for c in r.strip("|").split("|")]
        m = re.fullmatch(r"`(\w+)`", cells[0])
        if m and len(cells) > col:
            out[m.group(1)] = cells[col]
    return out


def hand_misfits(text: str) -> list[str]:
    """The Hand cells of a datasheet text that differ from what the committed ocfilter.hand gives, with the unit
    cell's n the text prints (from the nfet_wi bench): to the printed digits, and the DAC's 3 sigma cells (1/n)
    within what n's three printed decimals move them. A table or n that cannot be read is a misfit too."""
    from ocfilter import datasheet, params, spec
    _, figs = spec.load()
    try:
        cells = _hand_cells(text)
    except (StopIteration, ValueError) as exc:
        return [f"no main table with a Hand column ({exc!r})"]
    out = [f"{k}: no Hand cell" for k in sorted(set(figs) - set(cells))]
    m = re.search(r"with n = ([0-9.]+) of the unit cell", text)
    if not m:
        return out + ["the unit cell's n is not printed"]
    n_unit = float(m.group(1))
    col = datasheet.hand_column(params.load(), n_unit)
    for k, fig in figs.items():
        if k not in cells:
            continue
        want = datasheet._fmt(col[k], fig.unit)
        if k in ("dac_dnl_lsb", "dac_inl_lsb"):
            try:
                got = float(cells[k].split()[0])
            except (ValueError, IndexError):
                out.append(f"{k}: {cells[k]!r} is not a number")
                continue
            if got != pytest.approx(col[k], rel=5e-4 / n_unit + 5e-3):
                out.append(f"{k}: datasheet {cells[k]}, hand today {want}")
        elif cells[k] != want:
            out.append(f"{k}: datasheet {cells[k]}, hand today {want}")
    return out


def test_the_datasheets_hand_column_is_what_the_hand_analysis_gives_today():
    """The hand column does not move the design's identity (a change to ocfilter.hand is not another design), so
    the test on the design id does not see it go stale (issue 32: the old supply count stayed in the datasheet
    as 110.4 nA). Every Hand cell of the committed datasheet is recomputed from the committed code."""
    assert hand_misfits((REPO / "datasheet" / "ocfilter.md").read_text()) == []


@pytest.mark.parametrize("cell", ["i_supply_a", "area_mm2", "fc_code0_hz", "dac_dnl_lsb"])
def test_a_stale_hand_cell_is_caught(cell):
    text = (REPO / "datasheet" / "ocfilter.md").read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{cell}` |"))
    old = _hand_cells(text)[cell]
    value, unit = old.split(" ", 1)
    stale_value = f"{float(value.replace(',', '')) * 1.02:.4g}"  # 2 % off: past every cell's rounding
    stale = row.replace(f"| {old} |", f"| {stale_value} {unit} |", 1)
    assert stale != row
    got = hand_misfits(text.replace(row, stale))
    assert len(got) == 1 and got[0].startswith(cell + ":"), got


@pytest.mark.parametrize("garble", ["no n", "no column", "no row"])
def test_a_datasheet_without_its_hand_column_or_n_fails(garble):
    text = (REPO / "datasheet" / "ocfilter.md").read_text()
    if garble == "no n":
        text = re.sub(r"with n = [0-9.]+ of the unit cell", "with n of the unit cell", text)
    elif garble == "no column":
        text = text.replace("| Figure | Limit | Hand |", "| Figure | Limit | By hand |")
    else:
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("| `i_supply_a` |"))
    assert hand_misfits(text), garble
