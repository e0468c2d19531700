"""The design's identity (ocfilter.spice.design_id) covers every input that decides what a bench measures on the
block: the rendered netlist without comments, every value of the parameter file, and I_REF at the pin as the
benches drive it (issue 31). The case c-design-id-bias (tests/fixtures): i_unit_a changed, a value that reaches
the netlist only as a comment; the committed corner and Monte Carlo results, made at the landed bias, must be
refused for it. Then every value of the parameter file, the pin law, and what is not a design change."""
import json
import re
from pathlib import Path

import pytest
import yaml

from ocfilter import corners, datasheet, mc, params, provenance, spec, spice
from ocfilter.benches import dac, harness
from ocfilter.mc import block as mc_block
from ocfilter.points import Point

P = params.load()
COND, _ = spec.load()
CASE = Path(__file__).resolve().parent / "fixtures" / "c-design-id-bias" / "case.yaml"
COMMITTED = {"corners": corners.FIGURES, "mc_block": mc_block.FIGURES, "mc_dac": mc.FIGURES}


def _changed_copy(tmp_path, key: str, value) -> params.Params:
    """The parameter file with one value changed, written to a copy (params.dump keeps every other line)."""
    path = tmp_path / "params.toml"
    params.dump(P.replace(**{key: value}), path)
    return params.load(path)


def _netlist(p) -> str:
    """The identity's netlist part (what the fingerprint before issue 31 held alone)."""
    text = spice.identity(p)
    return text[text.index("[netlist]"):text.index("[parameters]")]


# ---- the case c-design-id-bias -----------------------------------------------------------------------------

def test_case_design_id_bias_is_another_design_and_the_old_results_are_refused(tmp_path):
    case = yaml.safe_load(CASE.read_text())
    ch = case["change"]
    assert ch["file"] == "ocfilter/params.toml"
    key, new = ch["key"], float(ch["to"])
    assert getattr(P, key) != new
    q = _changed_copy(tmp_path, key, new)
    assert getattr(q, key) == new and q.values() == {**P.values(), key: new}
    # the cause: the change does not reach the netlist (I_REF is only a comment there) ...
    assert _netlist(q) == _netlist(P)
    # ... yet it is another design
    assert spice.design_id(q) != spice.design_id(P)
    # the committed results name the landed design: refused for the changed one, by the datasheet and by the
    # provenance check every reader uses (and the tests that hold them compare against design_id)
    for key_, path in COMMITTED.items():
        data = json.loads(path.read_text())
        assert provenance.check(data, P) is None, (key_, provenance.check(data, P))
        assert "another design" in provenance.check(data, q), key_
    carried = datasheet.carried(q)
    for key_, (data, why) in carried.items():
        assert data is None and "another design" in why, (key_, why)
    assert all(d is not None for d, _ in datasheet.carried(P).values())


# ---- every value of the parameter file, and the pin law ----------------------------------------------------

def _another_valid_value(key: str, v):
    for cand in ((v + 1, v - 1) if isinstance(v, int) else (v * 1.01, v * 0.99)):
        try:
            return P.replace(**{key: cand})
        except (params.ParamError, ValueError):
            continue
    raise AssertionError(f"no valid value of {key} next to {v}")


@pytest.mark.parametrize("key", sorted(P.values()))
def test_every_value_of_the_parameter_file_is_part_of_the_design(key):
    q = _another_valid_value(key, getattr(P, key))
    assert getattr(q, key) != getattr(P, key)
    assert spice.design_id(q) != spice.design_id(P), key


def test_the_values_the_netlist_does_not_show_are_those_the_fingerprint_of_the_netlist_missed():
    """Which values leave the netlist text unchanged (the fingerprint before issue 31 missed each of these).
    The bias at the pin (i_unit_a) and the 1 kHz setting's choice (i_z_code, fc_lsb_hz) are among them."""
    base = _netlist(P)
    hidden = {k for k in P.values() if _netlist(_another_valid_value(k, getattr(P, k))) == base}
    assert {"i_unit_a", "i_z_code", "fc_lsb_hz"} <= hidden, hidden
    assert "ref_units" not in hidden and "mim_m" not in hidden  # these reach device lines
    for k in hidden:
        assert spice.design_id(_another_valid_value(k, getattr(P, k))) != spice.design_id(P), k


def test_the_reference_pin_law_is_part_of_the_design(monkeypatch):
    base = spice.design_id(P)
    # another law at the pin, the same value at 27 C: a constant I_REF, and a PTAT law of another nominal
    monkeypatch.setattr(params.Params, "i_ref_at", lambda self, t: self.i_ref_a)
    flat = spice.design_id(P)
    monkeypatch.setattr(params.Params, "i_ref_at", lambda self, t: self.i_ref_a * (t + 273.15) / 298.15)
    other = spice.design_id(P)
    assert len({base, flat, other}) == 3


def test_the_identity_holds_iref_at_the_specs_temperatures():
    text = spice.identity(P)
    assert [ln for ln in text.splitlines() if ln.startswith("[")] == ["[netlist]", "[parameters]", "[pins]"]
    got = dict(re.findall(r"^iref at (\S+) C = (\S+)$", text, re.MULTILINE))
    temps = sorted(set(COND["temperature_c"].values()))
    assert temps == [-40, 27, 85]
    assert {float(t): float(v) for t, v in got.items()} == {float(t): P.i_ref_at(t) for t in temps}
    # PTAT, nominal at 27 C: the lowest at the cold end, the highest at the hot end (an order swapped fails)
    assert P.i_ref_at(27) == pytest.approx(P.i_ref_a, rel=1e-12)
    assert P.i_ref_at(-40) < P.i_ref_at(27) < P.i_ref_at(85)
    assert P.i_ref_at(85) / P.i_ref_at(-40) == pytest.approx(358.15 / 233.15, rel=1e-12)


def test_the_benches_drive_the_pin_with_the_law_the_identity_holds(tmp_path):
    """The block benches (harness) and the DAC bench put Params.i_ref_at(T) on their I_REF source: the law the
    identity holds is the one applied (read back from the written decks, nothing run)."""
    q = P.replace(i_unit_a=P.i_unit_a * 0.95)
    for t in sorted(set(COND["temperature_c"].values())):
        for p in (P, q):
            deck = harness.deck(tmp_path / f"h{t}_{id(p)}", "d.cir", Point("tt", t, 1.2),
                                [harness.Copy(5, 5)], "op", p)
            val = float(re.search(r"^IREF1 vdd iref1 (\S+)$", deck.read_text(), re.MULTILINE).group(1))
            assert val == pytest.approx(p.i_ref_at(t), rel=1e-5)
            job = dac.prepare("tt", t, 1.2, folder=tmp_path / f"d{t}_{id(p)}", p=p)
            val = float(re.search(r"^IREF vdd iref (\S+)$", job.decks[0].read_text(), re.MULTILINE).group(1))
            assert val == pytest.approx(p.i_ref_at(t), rel=1e-5)


# ---- what is not a design change, and a parameter file that cannot be read ---------------------------------

def test_a_comment_or_another_spelling_of_a_value_is_not_a_design_change(tmp_path):
    text = params.PARAMS_FILE.read_text()

    def respell(m):  # the same number written another way: a trailing zero, a capital E
        mant, _, exp = m.group(2).partition("e")
        return f"{m.group(1)}{mant}{'0' if '.' in mant else '.0'}{'E' + exp if exp else ''}  # respelled"
    spelled, n = re.subn(r"^(i_unit_a = )(\S+)$", respell, text, count=1, flags=re.MULTILINE)
    assert n == 1
    path = tmp_path / "params.toml"
    path.write_text("# a comment line\n" + spelled.replace("[bias]", "[bias]\n# another comment", 1))
    q = params.load(path)
    assert q == P and spice.design_id(q) == spice.design_id(P)


def test_a_garbled_parameter_file_has_no_design_id(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text(re.sub(r"^i_unit_a = ", "i_unit_a = = ", params.PARAMS_FILE.read_text(), count=1,
                           flags=re.MULTILINE))
    with pytest.raises(params.ParamError, match="malformed"):
        spice.design_id(params.load(path))
    path.write_text(re.sub(r"^i_unit_a = .*$", "", params.PARAMS_FILE.read_text(), count=1, flags=re.MULTILINE))
    with pytest.raises(params.ParamError, match="missing"):
        params.load(path)
