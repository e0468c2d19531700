"""ocf_mimover: a probe cell that shows a MIM capacitor may sit over devices -- one cell of the integrating
capacitor (sky130_fd_pr__cap_mim_m3_1, mim_w_um square, the kit's generator) drawn over a block of the bias
filters' MOS capacitors (pfet_01v8, filt_w_um x filt_l_um, FINGERS fingers in one row with their n-well and
n-tap guard ring: the kit's generator and the wiring of ocfilter.layout.filtcap).

Metal layers: the MIM's bottom plate is metal3 (capm over it, the top plate and the bottom plate's connection
strip on metal4), so the devices under it are wired on li, metal1 and metal2 only (contacts, mcon and via1;
no via2 and no metal3 under the plate). Pins: the MIM's top and bottom plates on metal4 (the generator takes
the bottom plate up to a metal4 strip beside the top plate), the devices' gate and low node (drain = source =
n-well) on metal2 at the box's bottom edge.

The point of the cell is the DRC and LVS of the stack: it is not part of the block (the block's area model,
ocfilter.opt.area, counts MIM over devices as max(MIM, devices)); the nets are its own pins, so nothing is
connected between the MIM and the devices. lvs_reference() makes its schematic from the rendered netlist's
integrating-capacitor line (XC) and first filter line (XCF*), the nets renamed to the pins and m set to what
is drawn.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ocfilter import params as _params
from ocfilter import spice
from ocfilter.layout import filtcap, magic

CELL = "ocf_mimover"
PORTS = ("top", "bot", "gate", "low")
FINGERS = 2          # MOS capacitors under the MIM (one row)
MIM_LINE = "XC"      # the integrating capacitor's instance in the rendered netlist

_MIM = re.compile(r"^XC\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(cap_mim_m3_1)\s+W=(\S+)\s+L=(\S+)(.*)$")


@dataclass(frozen=True)
class Mim:
    bbox: magic.Rect
    fixed: magic.Rect
    cap: magic.Rect             # capm (mimcap) hull
    top_m4: magic.Rect          # metal4 over the top plate's contact
    bot_m4: magic.Rect          # metal4 strip over the bottom plate's via3 column


def _mim_line(rendered: str) -> re.Match:
    """The integrating capacitor's line (group 3: its model, 4 / 5: W / L); filtcap.PlanError without it."""
    for ln in rendered.splitlines():
        m = _MIM.match(ln.strip())
        if m:
            return m
    raise filtcap.PlanError(f"the rendered netlist has no '{MIM_LINE} ... sky130_fd_pr__cap_mim_m3_1' line")


def lvs_reference(rendered: str) -> str:
    """The subcircuit LVS compares ocf_mimover with: the rendered XC line (nets -> top, bot; one cell) and
    the first XCF* line (nets -> low, gate; FINGERS fingers)."""
    m = _mim_line(rendered)
    mim = m.group(0)
    f = filtcap.filters(rendered)[0]
    mim_ref = f"XC top bot sky130_fd_pr__{m.group(3)} W={m.group(4)} L={m.group(5)} m=1"
    fet = f.line.split()
    fet_ref = " ".join(["XM", "low", "gate", "low", "low", *[w for w in fet[5:] if not re.match(r"(m|mult)=", w)],
                        f"m={FINGERS}", f"mult={FINGERS}"])
    return "\n".join([f"* {CELL}: one MIM cell over {FINGERS} MOS capacitors (ocfilter.layout.mimover.lvs_reference)",
                      f"* from: {mim}", f"* from: {f.line}",
                      f".subckt {CELL} {' '.join(PORTS)}", mim_ref, fet_ref, f".ends {CELL}", ""])


def _mim_call(w_um: float, l_um: float, name: str) -> str:
    return f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {name} w {magic.f(w_um)} l {magic.f(l_um)}"


def probe_mim(w_um: float, l_um: float, folder: Path) -> Mim:
    """The kit's MIM cell at W x L generated once in an emptied folder, its geometry read back."""
    mag, = magic.probe([_mim_call(w_um, l_um, "XP")], folder, "MIM")
    layers = magic.parse_mag(mag)
    m4 = magic.components(layers.get("metal4", []) + layers.get("via3", []) + layers.get("mimcapcontact", []))
    top = [r for r in m4 if any(magic.overlaps(r, c) for c in layers.get("mimcapcontact", []))]
    bot = [r for r in m4 if any(magic.overlaps(r, c) for c in layers.get("via3", []))]
    if len(top) != 1 or len(bot) != 1 or "mimcap" not in layers:
        raise magic.LayoutError(f"MIM probe {mag}: not one top plate and one bottom-plate strip on metal4")
    return Mim(magic.hull(r for rs in layers.values() for r in rs), magic.fixed_bbox(mag),
               magic.hull(layers["mimcap"]), top[0], bot[0])


class Drawn(magic.Drawn):
    """What draw() made: files, bounding box and the plan (capm, channels, gate area under capm)."""


def draw(folder: Path, p: _params.Params | None = None) -> Drawn:
    """Draw ocf_mimover into an emptied folder: .mag, .gds, plan.json (the capm area, the channels, and
    how much of the channels' area lies under capm)."""
    p = p or _params.load()
    folder = magic.fresh(folder)
    rendered = spice.render("ocfilter.spice.j2", p=p)
    mline = _mim_line(rendered)
    mw, ml = float(mline.group(4)), float(mline.group(5))
    f = filtcap.filters(rendered)[0]
    b = filtcap.probe(f, [(FINGERS, 1)], folder / "devices")[(FINGERS, 1)]
    filtcap.check_clearances(b)
    mim = probe_mim(mw, ml, folder / "mim")   # its own folder: a probe empties the folder it runs in
    w = magic.Writer(f"{CELL}: one MIM cell over {FINGERS} MOS capacitors")
    t = w.t
    magic.begin(t, CELL)
    # both centred on the origin (Magic places a generated cell by its FIXED_BBOX)
    t("# devices")
    t.box(b.fixed[0], b.fixed[1], b.fixed[0], b.fixed[1])
    t(filtcap.gencell(f, FINGERS, 1, "XM"))
    filtcap.wire_block(w, b, 0.0, "XM")
    t("# mim")
    t.box(mim.fixed[0], mim.fixed[1], mim.fixed[0], mim.fixed[1])
    t(_mim_call(mw, ml, "XC"))
    box = magic.hull([b.bbox, mim.bbox])
    # pins: the devices' gate (finger 0, down from the bottom poly row) and low node (first source/drain
    # column, down from the ring) on metal2 to the bottom edge; the plates on metal4 patches over the
    # generator's metal4
    xg, yg = b.fingers[0], b.rows_y[0]
    w.via1(xg, yg, m1="h", m2="v")
    w.R("metal2", xg - filtcap.M2_W / 2, box[1], xg + filtcap.M2_W / 2, yg)
    xl = b.sd_x[0]
    w.R("metal2", xl - filtcap.M2_W / 2, box[1], xl + filtcap.M2_W / 2, b.ring_bot_y)
    tm, bm = mim.top_m4, mim.bot_m4
    pins = {"top": ("metal4", tm[0], tm[3] - 1.0, tm[0] + 1.0, tm[3]),
            "bot": ("metal4", bm[0], bm[3] - 1.0, bm[2], bm[3]),
            "gate": ("metal2", xg - filtcap.M2_W / 2, box[1], xg + filtcap.M2_W / 2, box[1] + 0.5),
            "low": ("metal2", xl - filtcap.M2_W / 2, box[1], xl + filtcap.M2_W / 2, box[1] + 0.5)}
    for k, net in enumerate(PORTS, 1):
        t(f"# pin {net}")
        w.label(net, *pins[net], k)
    bbox = magic.finish(t, folder, CELL)
    cap = mim.cap

    def under(c):
        x = max(0.0, min(c[2], cap[2]) - max(c[0], cap[0]))
        y = max(0.0, min(c[3], cap[3]) - max(c[1], cap[1]))
        return x * y

    geo = {"capm_um": list(cap), "channels": [list(c) for c in b.channels],
           "gate_um2": b.gate_um2, "gate_under_capm_um2": sum(under(c) for c in b.channels),
           "mim_w_um": mw, "mim_l_um": ml}
    return Drawn.save(folder, CELL, bbox, geo)
