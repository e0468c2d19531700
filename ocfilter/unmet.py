"""The ONE list of what is not yet met or not yet built (spec/unmet.yaml), and the catalogue of the
requirements it is checked against (spec/requirements.yaml).

Two kinds of row:
  figure row       {figure, point, measured, reason, plan}: a figure of spec/ocfilter.yaml that misses its limit
                   at a column of the judge (ocfilter/judge decides it: a miss not listed fails, a
                   listed row that passes fails).
  requirement row  {requirement, what, source, plan} (+ measured where there is a figure): a row, cell, view,
                   planted fault or rule of the requirements that is not built (or not met) yet. The catalogue
                   says how each is known to be built:
                     evidence: [path, path::name ...]  built when every file exists (and defines `name`);
                                                       then its row must leave the list, and while it is
                                                       missing its row may not be deleted (requirement_problems)
                     decided_by: path::name            a test that measures it (ci_time: CI's own gate,
                                                       ocfilter/ci_time.py): it fails on a miss that
                                                       is not listed and on a listed row that is met
                                                       (test_verdict), and passes on a listed miss
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
UNMET = REPO / "spec" / "unmet.yaml"
CATALOGUE = REPO / "spec" / "requirements.yaml"
FIGURE_KEYS = {"figure", "point", "measured", "reason", "plan"}
REQUIREMENT_KEYS = {"requirement", "what", "source", "plan"}


class UnmetError(ValueError):
    """spec/unmet.yaml or spec/requirements.yaml is missing, malformed, or names what does not exist."""


def _yaml(path: Path, what: str):
    if not Path(path).is_file():
        raise UnmetError(f"the {what} {path} is missing")
    try:
        return yaml.safe_load(Path(path).read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as exc:
        raise UnmetError(f"{path}: malformed YAML: {exc}") from None


def load_catalogue(path: Path = CATALOGUE) -> dict[str, dict]:
    """{id: {title, source, evidence: [...]} or {title, source, decided_by}} of every requirement."""
    data = _yaml(path, "catalogue of requirements")
    reqs = (data or {}).get("requirements") if isinstance(data, dict) else None
    if not isinstance(reqs, dict) or not reqs:
        raise UnmetError(f"{path}: needs a top-level 'requirements' mapping")
    for rid, body in reqs.items():
        if not isinstance(body, dict) or not {"title", "source"} <= set(body):
            raise UnmetError(f"{path}: requirement {rid!r} needs a title and a source")
        kinds = {"evidence", "decided_by"} & set(body)
        if len(kinds) != 1 or set(body) - {"title", "source", "evidence", "decided_by"}:
            raise UnmetError(f"{path}: requirement {rid!r} needs exactly one of evidence / decided_by: {sorted(body)}")
        if "evidence" in body and (not isinstance(body["evidence"], list) or not body["evidence"]
                                   or not all(isinstance(e, str) and e.strip() for e in body["evidence"])):
            raise UnmetError(f"{path}: requirement {rid!r}: evidence must be a list of paths")
        if "decided_by" in body and (not isinstance(body["decided_by"], str) or "::" not in body["decided_by"]):
            raise UnmetError(f"{path}: requirement {rid!r}: decided_by must be '<file>.py::<name>' of the test "
                             "(or CI's gate) that decides it")
    return reqs


def _has(root: Path, ref: str) -> bool:
    """path exists; path::name exists and defines name (a function, class or test of that name)."""
    path, _, name = ref.partition("::")
    f = Path(root) / path
    if not f.exists():
        return False
    if not name:
        return True
    if not f.is_file():
        return False
    return re.search(rf"^\s*(def|class)\s+{re.escape(name)}\b", f.read_text(errors="replace"), re.M) is not None


def built(body: dict, root: Path = REPO) -> bool:
    """Is a requirement with evidence built (every piece of evidence present under root)?"""
    return all(_has(root, e) for e in body["evidence"])


def load(path: Path = UNMET, figs: dict | None = None, columns: set | None = None,
         catalogue: dict | None = None) -> list[dict]:
    """The rows of the list, each validated: figure rows name a figure of the spec and (if columns is given) a
    judge column; requirement rows name a requirement of the catalogue. Nothing listed twice."""
    data = _yaml(path, "list of unmet figures and unbuilt requirements")
    rows = (data or {}).get("unmet") if isinstance(data, dict) else None
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: needs a top-level 'unmet' list")
    if figs is None:
        from ocfilter import spec
        _, figs = spec.load()
    catalogue = load_catalogue() if catalogue is None else catalogue
    seen = set()
    for k, row in enumerate(rows):
        if isinstance(row, dict) and set(row) == FIGURE_KEYS:
            if row["figure"] not in figs:
                raise UnmetError(f"{path}: row {k}: no figure {row['figure']!r} in the spec")
            if columns is not None and row["point"] not in columns:
                raise UnmetError(f"{path}: row {k}: point {row['point']!r} is not a judge column ({sorted(columns)})")
            key = (row["figure"], row["point"])
        elif isinstance(row, dict) and REQUIREMENT_KEYS <= set(row) <= REQUIREMENT_KEYS | {"measured"}:
            if row["requirement"] not in catalogue:
                raise UnmetError(f"{path}: row {k}: no requirement {row['requirement']!r} in {CATALOGUE.name}")
            if not all(isinstance(row[x], str) and row[x].strip() for x in REQUIREMENT_KEYS):
                raise UnmetError(f"{path}: row {k}: what, source and plan must be said: {row!r}")
            key = ("requirement", row["requirement"])
        else:
            raise UnmetError(f"{path}: row {k} must have exactly figure, point, measured, reason, plan (a figure "
                             f"row) or requirement, what, source, plan [, measured] (a requirement row): {row!r}")
        if key in seen:
            raise UnmetError(f"{path}: row {k}: {key[0]} {key[1]} listed twice")
        seen.add(key)
    return rows


# A figure its bench cannot measure yet (e.g. area_mm2 while the block is not drawn) is given to the judge as this
# value instead of a number: why, an estimate printed beside it, and what the estimate assumes. It is a row of
# the list or a problem, never a pass.
NOT_MEASURED_KEYS = {"not_measured", "estimate", "assumes"}


def not_measured(v) -> dict | None:
    """v if it is a "not measured" value ({not_measured: why, estimate: a finite number, assumes: what the
    estimate rests on}, each said), else None."""
    if not isinstance(v, dict) or set(v) != NOT_MEASURED_KEYS:
        return None
    e = v["estimate"]
    if not all(isinstance(v[k], str) and v[k].strip() for k in ("not_measured", "assumes")) \
            or isinstance(e, bool) or not isinstance(e, (int, float)) or not math.isfinite(e):
        return None
    return v


def not_measured_value(reason: str, estimate: float, assumes: str) -> dict:
    """The "not measured" value of a figure; raises UnmetError if any part of it is missing or not finite."""
    v = {"not_measured": reason, "estimate": estimate, "assumes": assumes}
    if not_measured(v) is None:
        raise UnmetError(f"a 'not measured' value needs a reason, a finite estimate and its assumptions: {v!r}")
    return v


def figure_rows(rows: list[dict]) -> list[dict]:
    return [r for r in rows if "figure" in r]


def requirement_rows(rows: list[dict]) -> list[dict]:
    return [r for r in rows if "requirement" in r]


def requirement_problems(rows: list[dict], catalogue: dict | None = None, root: Path = REPO) -> list[str]:
    """What fails CI in the requirement rows: a requirement with evidence that is built but still listed, one that
    is not built and not listed, and a test-decided one whose deciding test does not exist."""
    catalogue = load_catalogue() if catalogue is None else catalogue
    listed = {r["requirement"] for r in requirement_rows(rows)}
    out = []
    for rid, body in catalogue.items():
        if "decided_by" in body:
            if not _has(root, body["decided_by"]):
                out.append(f"requirement {rid}: its deciding test {body['decided_by']} does not exist")
            continue
        have = built(body, root)
        if have and rid in listed:
            out.append(f"requirement {rid} is built ({', '.join(body['evidence'])}): take its row out of spec/unmet.yaml")
        elif not have and rid not in listed:
            missing = [e for e in body["evidence"] if not _has(root, e)]
            out.append(f"requirement {rid} ({body['title']}) is not built (no {', '.join(missing)}) and not in "
                       f"spec/unmet.yaml")
    return out


def decide(rid: str, met: bool, measured: str, rows: list[dict] | None = None) -> str:
    """For a test that decides a requirement (decided_by): the test's verdict against the list. Returns
    'met' or 'missed (listed)'; raises AssertionError on a miss that is not listed and on a listed row that is
    met -- the test fails on both, and a listed miss does not fail CI."""
    catalogue = load_catalogue()
    if rid not in catalogue or "decided_by" not in catalogue[rid]:
        raise UnmetError(f"requirement {rid!r} is not one a test decides (spec/requirements.yaml)")
    rows = load() if rows is None else rows
    listed = any(r.get("requirement") == rid for r in rows)
    if met and listed:
        raise AssertionError(f"requirement {rid} is met now ({measured}): take its row out of spec/unmet.yaml")
    if not met and not listed:
        raise AssertionError(f"requirement {rid} ({catalogue[rid]['title']}) misses: {measured}; it is not in "
                             f"spec/unmet.yaml")
    if not met:
        print(f"requirement {rid}: missed (listed in spec/unmet.yaml): {measured}")
    return "met" if met else "missed (listed)"


def text(rows: list[dict], now: dict | None = None) -> str:
    """The list as CI prints it: figure rows with today's value (now: {(figure, point): a number, or the text of
    a figure its bench could not measure}), then the requirement rows."""
    now = now or {}
    figs, reqs = figure_rows(rows), requirement_rows(rows)
    lines = [f"Unmet figures (spec/unmet.yaml, {len(figs)} rows):"]
    for r in figs:
        v = now.get((r["figure"], r["point"]))
        v = ("measured now — (not measured in this run)" if v is None else f"now {v}" if isinstance(v, str)
             else f"measured now {v:.5g}")
        lines.append(f"- {r['figure']} at {r['point']}: listed {r['measured']}, {v}; {r['reason']} "
                     f"Plan: {r['plan']}")
    lines += ["", f"Requirements not yet built or not yet met (spec/unmet.yaml, {len(reqs)} rows):"]
    for r in reqs:
        lines.append(f"- {r['requirement']}: {r['what']}." + (f" Measured: {r['measured']}." if r.get("measured") else "")
                     + f" From: {r['source']}. Plan: {r['plan']}")
    return "\n".join(lines)
