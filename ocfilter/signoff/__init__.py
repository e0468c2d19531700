"""Physical sign-off of a drawn block, one step per make target: layout -> DRC (both decks) -> LVS ->
layout check -> extraction (C, R+C) -> the block's benches on the R+C netlist. Today's block is ocf_dac
(the unit-cell array and its switches); the steps take a cell and a folder, so the translinear core and
the integrating capacitor go through the same machinery. `make filtcap` takes the bias filters' MOS-capacitor
array (ocf_filtcap) and the MIM-over-MOS-capacitor cell (ocf_mimover) through DRC and LVS (filtcap_signoff).

Every step returns its result and raises nothing for a failed verdict (the caller and the tests judge),
but a step that could not run (a tool error, a cell that did not load) raises, naming its script."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ocfilter import params as _params
from ocfilter import points, provenance, spec, spice
from ocfilter.points import Point
from ocfilter.benches import dac as dac_bench
from ocfilter.layout import dac as dac_layout
from ocfilter.layout import filtcap as filtcap_layout
from ocfilter.layout import magic, mimover, picture
from ocfilter.signoff import drc, layout_check, lvs, pex

REPO = Path(__file__).resolve().parents[2]
FOLDER = spice.BUILD / "layout"
PICTURE = REPO / "datasheet" / "layout_ocf_dac.png"
REPORTS = REPO / "reports"
CELL = dac_layout.CELL


def layout(folder: Path | None = None, p: _params.Params | None = None,
           png: Path | None = None) -> dac_layout.Drawn:
    """Draw ocf_dac (build/layout/ocf_dac.{mag,gds} unless folder says otherwise) and, if asked, its PNG."""
    drawn = dac_layout.draw(folder or FOLDER, p)
    if png:
        picture.render(drawn.gds, png)
    return drawn


def run_drc(drawn: dac_layout.Drawn, threads: int = 1) -> tuple[drc.DrcResult, drc.DrcResult]:
    return drc.run(drawn.gds, CELL, drawn.folder, threads)


def run_lvs(drawn: dac_layout.Drawn, p: _params.Params | None = None) -> lvs.LvsResult:
    """Flat extraction of the layout against the rendered subcircuit plus the layout's dummies."""
    p = p or _params.load()
    return lvs_against(drawn, dac_layout.lvs_reference(spice.render("dac.spice.j2", p=p), p,
                                                       len(drawn.plan["dummies"])))


def lvs_against(drawn: magic.Drawn, reference: str) -> lvs.LvsResult:
    """The LVS step proper: the drawn layout, extracted flat, against a schematic netlist text that holds
    its cell (written beside the layout as <cell>_schematic_lvs.spice)."""
    cell = drawn.cell
    ref = drawn.folder / f"{cell}_schematic_lvs.spice"
    ref.write_text(reference)
    net = lvs.extract(drawn.folder, cell)
    return lvs.compare(net, f"{cell}_lvs", ref, cell, drawn.folder / f"{cell}_lvs.out")


@dataclass
class CellCheck:
    """One drawn cell through both DRC decks and LVS."""
    drawn: magic.Drawn
    magic_drc: drc.DrcResult
    klayout_drc: drc.DrcResult
    lvs: lvs.LvsResult
    ports: list[str]          # the extracted top cell's ports, in order

    @property
    def cell(self) -> str:
        return self.drawn.cell

    @property
    def clean(self) -> bool:
        return (self.magic_drc.clean and self.klayout_drc.clean and not drc.klayout_unproven(self.klayout_drc)
                and self.lvs.clean)


def check_cell(drawn: magic.Drawn, reference: str, threads: int = 1) -> CellCheck:
    """Both DRC decks and LVS against the schematic text reference on a drawn cell."""
    cell = drawn.cell
    m, k = drc.run(drawn.gds, cell, drawn.folder, threads)
    res = lvs_against(drawn, reference)
    ports = lvs.subckt_ports(drawn.folder / f"{cell}_lvs.spice", f"{cell}_lvs")
    return CellCheck(drawn, m, k, res, ports)


def filtcap_signoff(folder: Path | None = None, p: _params.Params | None = None,
                    threads: int = 1) -> tuple[CellCheck, CellCheck]:
    """Draw ocf_filtcap at p's sizes (build/layout/ocf_filtcap/ unless folder says otherwise) and ocf_mimover
    (beside it, <folder>/ocf_mimover/), each checked by check_cell against its lvs_reference of the rendered
    block netlist. Returns (ocf_filtcap, ocf_mimover)."""
    p = p or _params.load()
    folder = Path(folder or FOLDER)
    rendered = spice.render("ocfilter.spice.j2", p=p)
    fc = filtcap_layout.draw(folder / filtcap_layout.CELL, p)
    fc_check = check_cell(fc, filtcap_layout.lvs_reference(rendered), threads)
    mo = mimover.draw(folder / mimover.CELL, p)
    return fc_check, check_cell(mo, mimover.lvs_reference(rendered), threads)


def filtcap(report: Path, st: dict, folder: Path | None = None, p: _params.Params | None = None,
            threads: int = 1) -> tuple[CellCheck, CellCheck]:
    """make filtcap: filtcap_signoff, then write_filtcap_report to report (the run stamp st, finished there: its
    run line records the wall time)."""
    fc, mo = filtcap_signoff(folder, p, threads)
    write_filtcap_report(report, fc, mo, provenance.done(st))
    return fc, mo


def run_pex(drawn: dac_layout.Drawn) -> dict[str, pex.Extracted]:
    return {k: pex.extract(drawn.folder, CELL, k) for k in ("c", "rc")}


def post_layout_points(cond: dict) -> list[Point]:
    """Where the DAC's post-layout DNL/INL is measured: typical and the two extreme points with the kit's
    FET sections (the DAC has no MIM)."""
    return [points.nominal(cond)] + points.extremes(cond, mim=False)


def post_layout_dnl(netlist: Path, seeds: list[int] | None = None, folder: Path | None = None,
                    p: _params.Params | None = None) -> dict:
    """The dac_linearity bench on an extracted (or any) ocf_dac netlist at the post-layout points and over
    the spec's Monte Carlo seeds (mc section, mismatch on, typical temperature and supply): all decks at
    once across the cores. Returns {"points": [Result...], "mc": Result}."""
    p = p or _params.load()
    cond, _ = spec.load()
    seeds = points.spec_seeds(cond) if seeds is None else dac_bench.check_seeds(seeds)
    folder = folder or spice.BUILD / "postlayout"
    pts = post_layout_points(cond)
    jobs = [dac_bench.prepare(pt.corner, pt.temp_c, pt.vdd_v, folder=folder, p=p, dac_netlist=netlist) for pt in pts]
    mc_job = dac_bench.prepare("mc", pts[0].temp_c, pts[0].vdd_v, seeds, folder=folder, p=p, dac_netlist=netlist,
                               n_decks=spice.jobs())
    spice.run([d for j in [mc_job, *jobs] for d in j.decks], want_raw=False, progress="post-layout DNL")
    return {"points": [dac_bench.collect(j, p) for j in jobs], "mc": dac_bench.collect(mc_job, p)}


def dnl_summary(res: dict) -> dict:
    """Worst DNL / INL (signed, largest |.|) of both DACs over the points and over the seeds, with where."""
    out = {}
    for what in ("dnl", "inl"):
        pts = [(r.worst_of_dacs(what), r) for r in res["points"]]
        (v, d, _), r = max(pts, key=lambda c: abs(c[0][0]))
        out[f"{what}_points"] = (v, f"{d} DAC, {r.corner} {r.temp_c:g} °C {r.vdd_v:g} V")
        v, d, seed = res["mc"].worst_of_dacs(what)
        out[f"{what}_mc"] = (v, f"{d} DAC, seed {seed}")
    return out


# ---- reports ----------------------------------------------------------------------------------------

def _rules_table(res: drc.DrcResult) -> list[str]:
    if not res.rules:
        return ["no markers (0)"]
    return ["| rule | markers |", "|---|---|"] + [f"| {r} | {n} |" for r, n in sorted(res.rules.items())]


def write_drc_report(path: Path, drawn: dac_layout.Drawn, magic_res, klayout_res, st: dict) -> None:
    lines = [f"# DRC of {CELL}", "", provenance.line(st), "",
             f"Generated by `make drc` (`python -m ocfilter.signoff drc`) on the layout drawn by `make layout` "
             f"(`build/layout/{CELL}.gds`, bounding box {drawn.area_um2:.0f} µm²).", "",
             f"Magic `drc(full)` style, `drc euclidean on`, on the top cell in place and on a flattened copy "
             f"(markers of both added): **{magic_res.total}** markers.", ""] + _rules_table(magic_res) + [
             "", f"KLayout `sky130A_mr.drc`, every rule group on, in two passes (the seal-ring group off, then on: "
             f"with it on the deck judges ring-shaped cuts by seal-ring rules in place of their rectangle rules); "
             f"groups proven run ({drc.proof_text(klayout_res)}) by rule categories of each group's own in the "
             f"report and, where the deck logs one, its section line in the log: **{klayout_res.total}** markers "
             f"(per rule and pass).", ""] + _rules_table(klayout_res) + [
             "", f"Verdict: {'clean' if magic_res.clean and klayout_res.clean else '**NOT CLEAN**'}.", ""]
    path.write_text("\n".join(lines))


def write_lvs_report(path: Path, drawn: dac_layout.Drawn, res: lvs.LvsResult, st: dict) -> None:
    lines = [f"# LVS of {CELL}", "", provenance.line(st), "",
             "Generated by `make lvs` (`python -m ocfilter.signoff lvs`): Magic extracts the flattened layout "
             f"(`extract all`, `ext2spice lvs`), netgen compares it with the kit's setup file against the "
             f"subcircuit rendered from `ocfilter/templates/dac.spice.j2` plus the layout's "
             f"{len(drawn.plan['dummies'])} dummy unit cells (every terminal on vss, W/L of params.toml).", "",
             f"- devices after netgen's parallel merging (layout / schematic): {res.devices}",
             f"- nets (layout / schematic): {res.nets}",
             "- passes only with netgen's unique match, equivalent pin lists, no property errors, no black box "
             "or empty cell of ours (`ocfilter.signoff.lvs.verdict`), and the extracted top cell's ports in the order of the "
             "schematic's .subckt line (`lvs.port_order`)",
             "", f"Verdict: {'**clean** (unique match, pins matched, no property errors)' if res.clean else '**FAILED**: ' + '; '.join(res.reasons)}.", ""]
    path.write_text("\n".join(lines))


def write_layout_report(path: Path, drawn: dac_layout.Drawn, check: layout_check.LayoutCheck,
                        extracted: dict, p: _params.Params, st: dict) -> None:
    pl = dac_layout.plan(p)
    g = drawn.plan
    x1, y1, x2, y2 = drawn.bbox_um
    lines = [f"# Layout of {CELL}", "", provenance.line(st), "",
             "Generated by `make layout` / `make check-layout` (`python -m ocfilter.signoff`). Drawn by "
             "`ocfilter/layout/dac.py` as Magic Tcl; every device by the kit's generator at the sizes of "
             "`ocfilter/params.toml`. Picture: `datasheet/layout_ocf_dac.png`.", "",
             f"- bounding box {x2 - x1:.2f} × {y2 - y1:.2f} µm = {drawn.area_um2:.0f} µm² "
             f"({drawn.area_um2 * 1e-6:.5f} mm²)",
             f"- unit cell nfet_01v8 W/L = {p.unit_w_um:g}/{p.unit_l_um:g} µm at a pitch of {g['pitch_x_um']:.3f} × "
             f"{g['pitch_y_um']:.3f} µm; active grid {pl.rows} × {pl.cols}, a full ring of dummy cells "
             f"({len(g['dummies'])} dummies in all), a p-tap strip under every row, p-tap guard ring",
             "- switch bank under the array: per net one nfet_01v8_lvt steering pair (S to its line, D to vdd) "
             "and the bit's inverter (nfet_01v8 / pfet_01v8, L = 0.15 µm, own n-well and tap)", "",
             "## Common-centroid arrangement (top row first; the reference's cells are `ref`, `-` a dummy)", "",
             "Cell (r, c) and cell (R−1−r, C−1−c) belong to the same group, so each group of 2, 4, 8, 16 cells "
             "(and the reference's and I_X's) has its centroid at the array centre; each DAC's two 1-cell "
             "groups (always-on cell and bit 0) share the centre pair of a diagonal. "
             "Drain tracks per row: " + ", ".join(str(len(g["row_tracks"][str(r)])) for r in range(pl.rows)) +
             f" (a unit cell holds {len(g['slots'])}).", "", "```"] + pl.text() + ["```", "",
             "## Layout check (KLayout, on the GDS)", "",
             f"- gates per row (bottom first): {check.rows}; per column: {check.cols}; planned {check.expected[0]} "
             f"rows × {check.expected[1]} columns including the dummy ring",
             f"- gate sizes (L × W µm: count): {check.sizes}",
             f"- switch bank gates (kind L × W µm: count): {check.switches}; planned {check.switches_planned}",
             f"- verdict: {'pass' if check.ok else '**FAIL**: ' + '; '.join(check.failures)}", ""]
    if extracted:
        lines += ["## Extraction", ""] + [
            f"- {k.upper()}: `build/layout/{e.netlist.name}`: {e.devices} devices, {e.resistors} resistors, "
            f"{e.capacitors} capacitors" for k, e in extracted.items()] + [""]
    path.write_text("\n".join(lines))


def _shown(path: Path) -> str:
    """A path for a report: relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def cell_verdict(c: CellCheck) -> str:
    """The verdict line of one cell in reports/filtcap.md."""
    d = "clean" if c.magic_drc.clean and c.klayout_drc.clean else "**NOT CLEAN**"
    v = "clean" if c.lvs.clean else "**FAILED**: " + "; ".join(c.lvs.reasons)
    return (f"Verdict {c.cell}: DRC {d} (Magic {c.magic_drc.total}, KLayout {c.klayout_drc.total} markers), "
            f"LVS {v}.")


def _cell_section(c: CellCheck, about: list[str]) -> list[str]:
    """The box, the lines about what is drawn, DRC, LVS and the cell's verdict line."""
    x1, y1, x2, y2 = c.drawn.bbox_um
    return [f"- layout `{_shown(c.drawn.gds)}`: bounding box {x2 - x1:.2f} × {y2 - y1:.2f} µm = "
            f"{c.drawn.area_um2:.0f} µm²"] + about + [
            f"- DRC, Magic `drc(full)` (top cell in place and flattened): **{c.magic_drc.total}** markers; "
            f"KLayout `sky130A_mr.drc` ({drc.proof_text(c.klayout_drc)}): **{c.klayout_drc.total}** markers"] + [
            ln for name, res in (("Magic", c.magic_drc), ("KLayout", c.klayout_drc)) if not res.clean
            for ln in ["", f"  {name}, markers by rule:", "", *(f"  {r}" for r in _rules_table(res)), ""]] + [
            f"- LVS: devices after netgen's parallel merging (layout / schematic) {c.lvs.devices}, "
            f"nets {c.lvs.nets}; extracted pins in order: {', '.join(c.ports)}", "", cell_verdict(c), ""]


def write_filtcap_report(path: Path, fc: CellCheck, mo: CellCheck, st: dict) -> None:
    """reports/filtcap.md: DRC (both decks) and LVS of ocf_filtcap and ocf_mimover, the array's box, gate
    area and box/gate (the density ocfilter.opt.area applies to the netlist's MOS capacitors)."""
    g = fc.drawn.plan
    gate = g["gate_um2"]
    mp = mo.drawn.plan
    cx1, cy1, cx2, cy2 = mp["capm_um"]
    lines = [f"# Sign-off of {fc.cell} and {mo.cell}", "", provenance.line(st), "",
             "Generated by `make filtcap` (`python -m ocfilter.signoff filtcap`). Both cells are drawn afresh at "
             "the design's sizes (`make filtcap`: `ocfilter/params.toml`) (`ocfilter/layout/filtcap.py`, `ocfilter/layout/mimover.py`: "
             "Magic Tcl, the kit's device generators), checked by Magic `drc(full)` and KLayout "
             "`sky130A_mr.drc` (markers of both must be 0), and compared by netgen with the subcircuits made from "
             "the rendered block netlist (`lvs_reference()` of each module; unique match, pins equivalent and "
             f"in the schematic's order, no property errors).", "",
             f"## {fc.cell}: the bias filters' MOS-capacitor array", ""]
    lines += _cell_section(fc, [
        f"- filter {f['name']}: XCF{f['name']}, gate {f['gate']}, low node {f['low']}, {f['n']} fingers "
        f"pfet_01v8 W/L = {f['w']:g}/{f['l']:g} µm" for f in g["filters"]] + [
        f"- {len(g['pieces'])} generator blocks on a grid of {g['cols']} finger columns",
        f"- gate area {gate:.0f} µm²; box / gate area **{fc.drawn.area_um2 / gate:.3f}** (the density "
        "`ocfilter/opt/area.py` applies to the netlist's MOS capacitors)"])
    lines += [f"## {mo.cell}: one MIM cell over MOS capacitors", ""] + _cell_section(mo, [
        f"- MIM sky130_fd_pr__cap_mim_m3_1 {mp['mim_w_um']:g} × {mp['mim_l_um']:g} µm (capm "
        f"{cx2 - cx1:.2f} × {cy2 - cy1:.2f} µm) over {mimover.FINGERS} pfet_01v8 fingers: gate area "
        f"{mp['gate_um2']:.0f} µm², of it {mp['gate_under_capm_um2']:.0f} µm² under capm"])
    ok = fc.clean and mo.clean
    lines += [f"Verdict: {'clean (both cells)' if ok else '**NOT CLEAN**'}.", ""]
    path.write_text("\n".join(lines))


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, default=str))
    tmp.replace(path)


