"""The area line's bench (spec/ocfilter.yaml, area_mm2: "layout (bounding box)"): the bounding box of the
DRC/LVS-clean layout of the whole block, the top cell `ocfilter`. It is the only measurement of area_mm2.

While the top cell is not drawn (requirement layout_top, whose evidence spec/requirements.yaml names), there is
nothing to measure: the bench returns NotMeasured with the reason; the judge and the datasheet print the area
model's estimate (ocfilter.opt.area.not_measured, the optimiser's objective) and what it assumes beside it.
The judge holds a figure that is not measured as a row of the one unmet list, never as a pass. (The sign-off
room does not import the optimiser's: the optimiser reads the sign-off.) A top cell that is drawn but not clean in both DRC
decks and in LVS is not measured either (the reason names the deck or LVS). A top cell whose layout file
exists but cannot be drawn or checked raises AreaError: a check that cannot run is never a pass."""
from __future__ import annotations

import importlib
from dataclasses import dataclass
from pathlib import Path

from ocfilter import params as _params
from ocfilter import spice, unmet
from ocfilter.signoff import drc

TOP = "ocfilter"                 # the top cell: the whole block
LAYOUT_REQUIREMENT = "layout_top"  # its layout (spec/requirements.yaml: evidence ocfilter/layout/ocfilter.py)
FOLDER = spice.BUILD / "layout" / TOP


class AreaError(RuntimeError):
    """The area bench could not run: the top cell's layout file is there but does not draw or check."""


@dataclass(frozen=True)
class NotMeasured:
    """area_mm2 could not be measured, and why (the caller prints the area model's estimate beside it:
    ocfilter.opt.area.not_measured)."""
    reason: str


def from_check(c) -> float | NotMeasured:
    """The bounding box (mm^2) of a drawn cell checked by ocfilter.signoff.check_cell, if it is the top cell and
    clean in both DRC decks and in LVS; otherwise NotMeasured naming each term that failed."""
    why = []
    if c.cell != TOP:
        why.append(f"the checked cell is {c.cell}, not the top cell {TOP}")
    if not c.magic_drc.clean:
        why.append(f"Magic drc(full) reports {c.magic_drc.total} errors")
    if not c.klayout_drc.clean:
        why.append(f"KLayout sky130A_mr.drc reports {c.klayout_drc.total} markers")
    if drc.klayout_unproven(c.klayout_drc):
        why.append("KLayout sky130A_mr.drc has no proof that (pass: group) "
                   f"{', '.join(drc.klayout_unproven(c.klayout_drc))} ran")
    if not c.lvs.clean:
        why.append("LVS is not clean (" + "; ".join(c.lvs.reasons or ["no reason given"]) + ")")
    if why:
        return NotMeasured("; ".join(why))
    a = c.drawn.area_um2
    if not a > 0:
        raise AreaError(f"{c.drawn.mag}: bounding box {c.drawn.bbox_um} has no area")
    return a * 1e-6


def measure(p: _params.Params | None = None, root: Path | None = None, folder: Path | None = None,
            threads: int = 1) -> float | NotMeasured:
    """area_mm2 of the block at p: the bounding box of the top cell drawn by ocfilter/layout/ocfilter.py
    (draw(folder, p), lvs_reference(rendered netlist)) and checked in both DRC decks and LVS; NotMeasured while
    that layout is not built (requirement layout_top) or not clean."""
    p = p or _params.load()
    body = unmet.load_catalogue()[LAYOUT_REQUIREMENT]
    if not unmet.built(body, root or unmet.REPO):
        return NotMeasured(f"no layout of the top cell {TOP}: requirement {LAYOUT_REQUIREMENT} is not built")
    try:
        top = importlib.import_module(f"ocfilter.layout.{TOP}")
        drawn = top.draw(Path(folder or FOLDER), p)
        reference = top.lvs_reference(spice.render("ocfilter.spice.j2", p=p))
    except Exception as exc:  # the layout is there but does not draw: the bench cannot run
        raise AreaError(f"the top cell's layout ({', '.join(body['evidence'])}) is built but could not be drawn: "
                        f"{type(exc).__name__}: {exc}") from exc
    from ocfilter import signoff
    return from_check(signoff.check_cell(drawn, reference, threads))
