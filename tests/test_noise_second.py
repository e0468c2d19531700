"""The second measurement of the idle-noise DR and the max SNR (ocfilter.benches.noise_second) and the judge's hold
of its figures to it (judge.second_opinion). Case c-dr-crosscheck (tests/fixtures): a DR reported 6.02 dB high
(the input's rms taken twice) passed every check; the case's answers come from independent benches at tt and at
the judge's DR point.

  - the judge's run against the second measurement at every column where it judges DR and SNR (CI's verdict)
  - the landed figures against the case's answers, read from the judge's run of this session
  - planted faults, patches applied to a copy of ocfilter/benches/noise.py: the case's (DR from twice the input's
    rms) and the .noise transresistance halved; each must disagree at every column
  - the comparison's gate: one term at one column just past and just inside its tolerance, on each side, the
    rest equal; a term or the whole second measurement removed or garbled
  - the search, the fourier and .noise readers and the SNR estimator on synthetic input
"""
import copy
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest
import yaml

import faults
from ocfilter import judge, params, spec, spice
from ocfilter.benches import noise_second as xc
from ocfilter.benches import noise
from ocfilter.model import measure
from ocfilter.points import Point

COND, FIGS = spec.load()
P = params.load()
REPO = Path(__file__).resolve().parents[1]
CASE = yaml.safe_load((REPO / "tests" / "fixtures" / "c-dr-crosscheck" / "case.yaml").read_text())
# the columns where the judge judges DR or max SNR: where the second measurement must be
COLS = [c for c in judge.columns(COND) if any(judge.applies(FIGS[n], c) for n in judge.SECOND)]
TERMS = [t.key for t in xc.TERMS]


def _rows_by(rows):
    return {(r.point, r.term): r for r in rows}


# ---- the judge's run against the second measurement ---------------------------------------------------

@pytest.mark.spice
def test_the_judges_dr_and_snr_agree_with_the_second_measurement_at_every_column(judge_values):
    rows, problems = judge.second_opinion(judge_values, COND, FIGS)
    assert problems == [], "\n".join(problems)
    # every term at every column was compared (a check that did not run is never an empty list of problems)
    assert set(_rows_by(rows)) == {(c.key, t) for c in COLS for t in TERMS}
    assert {c.kind for c in COLS} == {"nominal", "noise"}
    for c in COLS:  # the second measurement's own consistency: the confirming deck sits on the limit
        s = judge_values[c.key]["second"][0]
        assert s["thd_at_a_max_pct"] == pytest.approx(FIGS["thd_pct"].maximum, rel=xc.CONFIRM_REL)
        assert s["snr_seed"] != 1  # not the noise bench's streams' seed


def _point(item) -> Point:
    pt = item["point"]
    return Point(spice.corner_name(pt["corner"], pt["mim"]), float(pt["temperature_c"]), float(pt["supply_v"]))


def _judged_at(pt: Point, values: dict):
    """(DR, its terms, the second measurement) at pt: from the judge's run where it judges DR there, else the
    judge's bench and the second measurement run here."""
    col = next((c for c in COLS if c.point == pt), None)
    if col is not None:
        v = values[col.key]
        return v["dr_idle_db"][0], v["dr_terms"][0], v["second"][0]
    r = noise.dr_at(pt, P)
    return (r["dr_db"], {"a_max_rel": r["a_max"] / r["i_x"], "idle_noise_a": r["idle"].rms_a},
            asdict(xc.measure(pt, P)))


@pytest.mark.spice
def test_the_landed_dr_and_its_terms_are_the_cases_answers(judge_values):
    assert CASE["figure"] == "dr_idle_db"
    assert (CASE["setting"]["i_f_code"], CASE["setting"]["i_z_code"]) == spec.setting(COND, P)
    assert P.i_x_a == pytest.approx(CASE["i_x_a"], rel=0.01)  # the answers' x I_X are this design's
    tol = float(CASE["tolerance_db"])
    assert xc.TOL_DB["dr_idle_db"] <= tol
    for item in CASE["points"]:
        dr, terms, second = _judged_at(_point(item), judge_values)
        want = {"dr_idle_db": item["dr_db"], "a_max_rel": item["thd_1pct_input_peak_x_i_x"],
                "idle_noise_a": item["idle_noise_rms_a"]}
        for who, got in (("judged", {"dr_idle_db": dr, **terms}), ("second", second)):
            for k, w in want.items():
                apart = got[k] - w if k == "dr_idle_db" else 20 * math.log10(got[k] / w)
                assert abs(apart) <= tol, (item["point"], who, k, got[k], w)


# ---- planted faults: patches to a copy of the noise bench --------------------------------------------------

def _patched_noise(tmp_path: Path, monkeypatch, patch: str):
    """A copy of ocfilter/benches/noise.py with a planted test bug (faults.load_copy); its decks go under
    tmp_path."""
    mod = faults.load_copy(noise, patch, tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    return mod


# patch -> the terms it must move at every column (the DR's and the idle noise's by 6.02 dB)
DR_FAULTS = {"dr_input_peak_to_peak.patch": ("dr_idle_db",),
             "noise_transres_halved.patch": ("dr_idle_db", "idle_noise_a")}


@pytest.mark.spice
@pytest.mark.parametrize("patch", list(DR_FAULTS))
def test_a_dr_planted_6_db_high_passes_the_limits_and_fails_on_the_second_measurement(judge_values, tmp_path,
                                                                                      monkeypatch, patch):
    mod = _patched_noise(tmp_path, monkeypatch, patch)
    values = copy.deepcopy(judge_values)
    for c in COLS:  # the judge's DR through the patched copy (its THD runs are this session's, its .noise its own)
        r = mod.dr_at(c.point, P)
        values[c.key]["dr_idle_db"][0] = r["dr_db"]
        values[c.key]["dr_terms"][0].update(a_max_rel=r["a_max"] / r["i_x"], idle_noise_a=r["idle"].rms_a)
        assert r["dr_db"] - judge_values[c.key]["dr_idle_db"][0] == pytest.approx(20 * math.log10(2), abs=0.05)
    unmet = judge.load_unmet()
    _, limit_problems = judge.judge(values, COND, FIGS, unmet)
    assert limit_problems == []  # what the issue found: the limits alone pass a DR 6 dB high
    text, problems = judge.write(values, COND, FIGS, unmet, folder=tmp_path / "check", command="planted")
    want = {(t, c.key) for c in COLS for t in DR_FAULTS[patch]}
    assert {(p.split(" at ")[0], p.split(" at ")[1].split(":")[0]) for p in problems} == want, problems
    assert all("dB apart, more than" in p for p in problems)
    assert "Problems: none" not in text and "DISAGREE" in text


def test_every_dr_fault_is_a_deliberate_test_bug_whose_anchor_is_in_the_noise_bench():
    src = Path(noise.__file__).read_text()
    for patch in DR_FAULTS:
        head, _ = faults.read(faults.FAULTS / patch)
        assert "DELIBERATE TEST BUG" in head[0]
        assert faults.apply(src, faults.FAULTS / patch) != src


# ---- the comparison's gate ------------------------------------------------------------------------------

def _second(j: int) -> dict:
    """A second measurement with figures that differ from column to column."""
    return {"point": "x", "a_max_rel": 12.0 + 3 * j, "thd_at_a_max_pct": 1.0, "in_rms_a": 4e-8,
            "idle_noise_a": (14.0 + j) * 1e-12, "dr_idle_db": 67.0 + j, "snr_max_db": 58.0 + 0.5 * j,
            "snr_seed": xc.SNR_SEED, "ladder": []}


def _values(apart=None) -> dict:
    """The judge's run equal to the second measurement at every column; apart = (column, term, dB): that term
    moved by that much (a ratio term by that much in 20 log10)."""
    out = {}
    for j, c in enumerate(COLS):
        s = _second(j)
        judged = {t.key: s[t.second] for t in xc.TERMS}
        if apart and apart[0] == c.key:
            t, d = apart[1], apart[2]
            judged[t] = judged[t] + d if t.endswith("_db") else judged[t] * 10 ** (d / 20)
        out[c.key] = {"dr_idle_db": [judged["dr_idle_db"], c.key], "snr_max_db": [judged["snr_max_db"], c.key],
                      "dr_terms": [{k: judged[k] for k in judge.DR_TERMS}, c.key], "second": [s, c.key]}
    return out


def _tol(term: str) -> float:
    return xc.TOL_DB[term]


def test_the_dr_terms_are_the_comparisons_terms():
    assert set(judge.DR_TERMS) | set(judge.SECOND) == set(TERMS)
    assert set(xc.TOL_DB) == set(TERMS) and len(TERMS) == len(xc.TERMS)


def test_every_tolerance_catches_a_factor_of_2():
    for t in TERMS:  # a factor 2 in a power is 3.01 dB, in an amplitude 6.02 dB
        assert 0 < _tol(t) < 10 * math.log10(2), t


def test_equal_runs_agree_at_every_column_and_term():
    rows, problems = judge.second_opinion(_values(), COND, FIGS)
    assert problems == [] and len(rows) == len(COLS) * len(TERMS) and all(r.ok for r in rows)


@pytest.mark.parametrize("col", [c.key for c in COLS])
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("sign", [1, -1], ids=["judged-above", "judged-below"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_term_at_one_column_apart_is_the_one_problem(col, term, sign, past):
    d = sign * _tol(term) * (1.02 if past else 0.98)
    rows, problems = judge.second_opinion(_values((col, term, d)), COND, FIGS)
    bad = [(r.point, r.term) for r in rows if not r.ok]
    if past:
        assert bad == [(col, term)] and len(problems) == 1, problems
        assert problems[0].startswith(f"{term} at {col}: ") and f"{d:+.2f} dB apart" in problems[0]
    else:
        assert bad == [] and problems == []
    r = _rows_by(rows)[(col, term)]
    assert r.diff_db == pytest.approx(d, abs=1e-9)  # judged minus second: the sign is the judged side's


@pytest.mark.parametrize("col", [c.key for c in COLS])
def test_the_second_measurement_removed_from_one_column_is_a_problem_for_each_term(col):
    for garble in (lambda v: v.pop("second"), lambda v: v.__setitem__("second", ["garbled", col]),
                   lambda v: v.__setitem__("second", [])):
        values = _values()
        garble(values[col])
        rows, problems = judge.second_opinion(values, COND, FIGS)
        assert sorted(problems) == sorted(f"{t} at {col}: not compared with the second measurement: no second "
                                          f"measurement" for t in TERMS)
        assert [r for r in rows if not r.ok and r.point != col] == []


@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("side", ["judged", "second"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "71.98", True, 0.0, -1.0])
def test_a_term_removed_or_garbled_on_either_side_is_a_problem_never_a_pass(term, side, bad):
    col = COLS[0].key
    values = _values()
    v = values[col]
    skey = {t.key: t.second for t in xc.TERMS}[term]
    if side == "second":  # the idle transient is held to the second idle noise: garbling it hits both terms
        v["second"][0][skey] = bad
        hit = {t.key for t in xc.TERMS if t.second == skey}
    else:
        if term in judge.SECOND:
            v[term] = [bad, col]
        else:
            v["dr_terms"][0][term] = bad
        hit = {term}
    rows, problems = judge.second_opinion(values, COND, FIGS)
    assert {r.term for r in rows if not r.ok} == hit and {r.point for r in rows if not r.ok} == {col}
    assert len(problems) == len(hit)
    # 0 or -1 dB is a number, compared and far apart; anything else is not compared, and says why
    number = isinstance(bad, float) and math.isfinite(bad) and term.endswith("_db")
    assert all(("dB apart" in p) if number else ("not compared" in p and "not a finite number" in p)
               for p in problems), problems


def test_the_second_table_names_each_verdict():
    rows, _ = judge.second_opinion(_values((COLS[-1].key, "snr_max_db", 2.0)), COND, FIGS)
    text = judge.second_table(rows)
    lines = [ln for ln in text.splitlines() if ln.startswith(f"| {COLS[-1].key} | max SNR |")]
    assert len(lines) == 1 and lines[0].endswith("| +2.00 | 1.00 | DISAGREE |")
    assert text.count("| agree |") == len(rows) - 1


# ---- the search ----------------------------------------------------------------------------------------

def _curve(x0: float, k: float = 1.5, limit: float = 1.0):
    calls = []

    def thd(peaks):
        calls.append(list(peaks))
        return [float(limit * (a / x0) ** k) for a in peaks]
    return thd, calls


@pytest.mark.parametrize("x0", [0.7, 3.0, 13.5, 21.39, 100.0])
def test_the_search_finds_the_crossing_below_inside_and_above_the_ladder(x0):
    thd, calls = _curve(x0)
    x, seen = xc.search(thd, 1.0)
    assert x == pytest.approx(x0, rel=1e-3)
    assert len(calls) <= 1 + xc.LADDER_MORE + xc.REFINE_ROUNDS
    assert [a for a, _ in seen][:len(xc.LADDER)] == list(xc.LADDER)


def test_the_search_never_clips_to_its_ladders_end():
    for x0 in (0.1, 1000.0):
        thd, calls = _curve(x0)
        with pytest.raises(xc.SecondError, match="does not cross"):
            xc.search(thd, 1.0)
        assert len(calls) == 1 + xc.LADDER_MORE  # a bounded count of decks


def test_the_search_refuses_a_thd_that_falls_as_the_input_rises():
    # across the ladder, and inside the bracket
    with pytest.raises(xc.SecondError, match="does not cross"):
        xc.search(lambda peaks: [{4.0: 0.5, 8.0: 1.5, 16.0: 0.9}.get(a, 3.0) for a in peaks], 1.0)
    base, _ = _curve(13.5)

    def dip(peaks):
        return [t * (0.5 if 11.0 < a < 12.0 else 1.0) for a, t in zip(peaks, base(peaks))]
    with pytest.raises(xc.SecondError, match="falls as the input rises"):
        xc.search(dip, 1.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_the_search_refuses_a_thd_that_is_not_a_number(bad):
    base, _ = _curve(13.5)
    with pytest.raises(xc.SecondError, match="not a number"):
        xc.search(lambda peaks: [bad if a == 8.0 else t for a, t in zip(peaks, base(peaks))], 1.0)


# ---- readers and the estimator ------------------------------------------------------------------------------

FOURIER = """Fourier analysis for i(vout1):
  No. Harmonics: 10, THD: 1.00052 %, Gridsize: 4096, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
"""


def test_the_fourier_reader_takes_the_thd_and_refuses_anything_else(tmp_path):
    f = tmp_path / "four.txt"
    f.write_text(FOURIER)
    assert xc.read_fourier(f, "d") == 1.00052
    for text in ("", FOURIER.replace("THD: 1.00052 %", "THD: x %"), FOURIER.replace("10,", "9,"),
                 FOURIER.replace("THD: 1.00052 %", "THD: nan %"), FOURIER.replace("No. Harmonics", "Harmonics")):
        f.write_text(text)
        with pytest.raises(xc.SecondError):
            xc.read_fourier(f, "d")
    with pytest.raises(xc.SecondError, match="no file"):
        xc.read_fourier(tmp_path / "none.txt", "d")


def test_the_noise_reader_integrates_the_band_and_refuses_a_short_or_garbled_file(tmp_path):
    band = (20.0, 20e3)
    f = np.linspace(*band, xc.NOISE_POINTS)
    dens = 1e-13  # A/sqrt(Hz): flat
    path = tmp_path / "n.dat"
    np.savetxt(path, np.column_stack([f, np.full_like(f, dens * xc.TRANSRES_OHM)]))
    assert xc.band_rms(path, "d", band) == pytest.approx(dens * math.sqrt(band[1] - band[0]), rel=1e-9)
    good = path.read_text().splitlines()
    for text in (good[:-1], good[:5] + ["2.0e1 nan"] + good[6:], good[:5] + ["2.0e1 -1e-4"] + good[6:],
                 ["x y"] + good[1:], []):
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(xc.SecondError):
            xc.band_rms(path, "d", band)
    np.savetxt(path, np.column_stack([f * 2, np.full_like(f, dens)]))  # another band
    with pytest.raises(xc.SecondError):
        xc.band_rms(path, "d", band)
    with pytest.raises(xc.SecondError):
        xc.band_rms(tmp_path / "none.dat", "d", band)


def test_the_snr_estimator_counts_noise_not_harmonics():
    rng = np.random.default_rng(7)
    f0, band, dt = 250.0, (20.0, 20e3), 1e-6
    t = np.arange(int(round(10 / f0 / dt))) * dt
    sig = 1e-7 * np.sin(2 * math.pi * f0 * t)
    nz = rng.standard_normal(len(t)) * 1e-10  # white at 1/dt: its in-band share is 2 * 20 kHz * dt
    want = 10 * math.log10((1e-7 ** 2 / 2) / (1e-10 ** 2 * 2 * (band[1] - band[0]) * dt))
    harm = sum(3e-9 / k * np.sin(2 * math.pi * k * f0 * t + k) for k in range(2, 40))
    for y in (sig + nz, sig + nz + harm):
        assert xc.fit_snr_db(t, y, f0, band) == pytest.approx(want, abs=0.3)
    # the same noise twice as large in amplitude: 6.02 dB less
    assert xc.fit_snr_db(t, sig + 2 * nz, f0, band) == pytest.approx(xc.fit_snr_db(t, sig + nz, f0, band) - 6.02, abs=0.1)
    # the noise bench's estimator on the same record (another implementation of the spec's definition)
    assert xc.fit_snr_db(t, sig + nz + harm, f0, band) == pytest.approx(float(measure.snr_db(sig + nz + harm, dt, f0, band)),
                                                                        abs=0.01)


def test_the_second_measurement_runs_at_the_specs_conditions():
    code_f, code_z, band, f0, figs = noise.setting(P)  # what noise_second._bench takes
    assert (code_f, code_z) == spec.setting(COND, P)
    assert band == tuple(float(x) for x in COND["noise_band_hz"])
    assert f0 == float(COND["test_tone_hz"]) and figs["thd_pct"].maximum == FIGS["thd_pct"].maximum
    # its points are the judge's, and every one is a point of the spec's corner run
    assert {c.key for c in COLS} == {c.key for c in judge.columns(COND) if c.kind in ("nominal", "noise")}
