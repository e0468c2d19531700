"""The block's area ESTIMATE: the optimiser's objective, and the figure printed beside area_mm2 while the block is
not drawn. It is not the area line's measurement: that is the bounding box of the DRC/LVS-clean layout of the
whole block (ocfilter/signoff/area.py), and until the top cell is drawn the judge and the datasheet hold
area_mm2 as "not measured", never as a pass on this estimate.

What is laid out counts by its drawn bounding box: the DAC (ocf_dac, drawn by ocfilter.layout.dac at the
point's sizes) sits BESIDE the rest, because its column lines run on metal3, the MIM's bottom plate.

The rest of the block is "MIM over devices": the MIM plates (metal3 / capm / metal4) are drawn over the
devices, whose wiring stays on li, metal1 and metal2, so the rest counts the LARGER of
  * the MIM plates, each grown by hand.AREA_OVERHEAD_MIM (capm spacing, metal3 enclosure), and
  * the devices: the MOS capacitors by the drawn filter array's measured box per gate area (ocf_filtcap), and
    the transistors, not drawn yet, by their gate area times the drawn DAC's measured box per gate area
    (ocf_dac: unit cells with a full ring of dummies, p-tap guard ring, switch bank, routing -- the one
    drawn cell of transistors of this project, so its density is measured, not assumed),
never their sum. A MOS capacitor is a FET whose drain, source and bulk are one net and whose gate is another
(the bias filters XCFZ/XCFR/XCFX, templates/_devices.j2 filt); the array (ocf_filtcap, ocfilter.layout.filtcap)
is drawn at the point's filter sizes, and its box holds the n-wells, their tap rings and the well-to-well
spacing, so the n-well is counted by construction. The transistors' n-wells (the pfet mirrors on vdd, one
shared well) are inside the DAC density only as far as the DAC's own guard ring and spacing stand for them:
an estimate, said so in breakdown(). The hand rule of ocfilter.hand (gate grown by a 1.5 um halo, x 1.5
routing) is kept beside it as a cross-check: applied to the DAC's own devices it gives 1.50 x the drawn box
(tests/test_opt.py holds that it over-counts), and much more on the core's long, narrow mirrors.

Each drawing takes ~1-3 s of Magic and is cached per process (keyed by the sizes it depends on). The
optimiser and its report call block_area_mm2, the area bench prints it beside "not measured"; breakdown()
gives every part, each marked drawn or estimated. A design point the DAC generator cannot draw raises layout.dac.PlanError
(the optimiser keeps it as infeasible, with the reason); one the filter generator cannot draw raises
layout.filtcap.PlanError."""
from __future__ import annotations

import functools
import hashlib
import os
import re
from dataclasses import dataclass
from typing import NamedTuple

from ocfilter import hand, params, spice

SOURCE = ("DAC: drawn bounding box, beside the rest; rest of the block: MIM over devices, the larger of the MIM "
          "plates (hand overhead) and the devices (MOS capacitors by the drawn filter array's box per gate area, "
          "transistors estimated by their gate area x the drawn DAC's box per gate area)")
DRAWN = ("ocf_dac",)  # subcircuits counted by their own layout's bounding box, beside the rest

# an instance of a kit device: name, the nets before the model, model, W, L, the rest of the line
_DEVICE = re.compile(r"^X\S+\s+(.*?)\s*sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$")
_MULT = re.compile(r"(?<![\w.])m=(\S+)")


class Devices(NamedTuple):
    """The kit devices of a netlist, told apart; (W, L, m) each, m as written (fractional allowed)."""
    transistors: list[tuple[float, float, float]]
    c_mim: float                                   # total MIM capacitance (F)
    moscaps: list[tuple[float, float, float]]      # FETs with drain = source = bulk != gate
    mims: list[tuple[float, float, float]]

    @property
    def moscap_gate_um2(self) -> float:
        return gate_um2(self.moscaps)


def devices_of(text: str, skip: tuple[str, ...] = (), only: tuple[str, ...] | None = None) -> Devices:
    """The kit devices of a netlist text, leaving out the subcircuits named in skip (with only: every line
    outside the subcircuits named there). m= is read as a number
    (m=2.5 counts 2.5 devices; a value that is not a number raises ValueError naming the line). A FET whose
    drain, source and bulk are one net and whose gate is another is a MOS capacitor; cap_mim* are MIM
    capacitors; every other FET is a transistor."""
    trans, caps, mims, c_mim = [], [], [], 0.0
    inside = None
    for ln in text.splitlines():
        if ln.startswith(".subckt "):
            inside = ln.split()[1]
        elif ln.startswith(".ends"):
            inside = None
        if inside in skip or (only is not None and inside not in only):
            continue
        m = _DEVICE.match(ln)
        if not m:
            continue
        nets, model = m.group(1).split(), m.group(2)
        w, l = float(m.group(3)), float(m.group(4))
        mm = _MULT.search(m.group(5))
        try:
            mult = float(mm.group(1)) if mm else 1.0
        except ValueError as exc:
            raise ValueError(f"cannot read m= of the line {ln!r}") from exc
        if model.startswith("cap_mim"):
            c_mim += params.MIM_F_PER_UM2 * (w + 0.15) * (l + 0.15) * mult
            mims.append((w, l, mult))
        elif len(nets) == 4 and nets[0] == nets[2] == nets[3] != nets[1]:
            caps.append((w, l, mult))
        else:
            trans.append((w, l, mult))
    return Devices(trans, c_mim, caps, mims)


def netlist_devices(p: params.Params, skip: tuple[str, ...] = (), only: tuple[str, ...] | None = None) -> Devices:
    """The kit devices of the rendered block netlist (ocfilter.spice.j2 at p), told apart (devices_of),
    leaving out the subcircuits named in skip (or all but those named in only)."""
    return devices_of(spice.render("ocfilter.spice.j2", p=p), skip, only)


def estimate_mm2(p: params.Params, skip: tuple[str, ...] = ()) -> float:
    """Footprint of the rendered netlist without the subcircuits in skip (mm^2): MIM over devices, the larger
    of the MIM plates and the devices (transistors at the drawn DAC's density, MOS capacitors at the drawn
    filter array's), never their sum."""
    mim, trans, filt = parts_mm2(p, skip)
    return max(mim, trans + filt)


def hand_estimate_mm2(p: params.Params) -> float:
    """The hand rule alone, nothing drawn (the datasheet's hand column; a point the DAC generator cannot draw):
    MIM over devices with every FET, MOS capacitors too, by the halo rule of ocfilter.hand."""
    d = netlist_devices(p)
    return hand.area_estimate_mm2(c=d.c_mim, devices=d.transistors + d.moscaps)


def parts_mm2(p: params.Params, skip: tuple[str, ...] = ()) -> tuple[float, float, float]:
    """(MIM plates, transistors, MOS capacitors) without the subcircuits in skip, each with its overhead
    (mm^2). The footprint of the three is max(MIM, transistors + MOS capacitors)."""
    d = netlist_devices(p, skip)
    mim, _halo = hand.area_parts_mm2(c=d.c_mim, devices=[])
    return mim, transistors_mm2(p, d), moscap_mm2(p, d)


def gate_um2(devs) -> float:
    return sum(w * l * m for w, l, m in devs)


def dac_density(p: params.Params) -> float:
    """Box per gate area of ocf_dac drawn at p's sizes: its bounding box over the gate area of its netlist's
    transistors (the dummies and the guard ring are overhead of the box, as they would be for any cell)."""
    gate = gate_um2(netlist_devices(p, only=("ocf_dac",)).transistors)
    return dac_layout_mm2(p) * 1e6 / gate


def transistors_mm2(p: params.Params, d: Devices) -> float:
    """The transistors of d at the drawn DAC's density: their gate area x dac_density(p) (mm^2)."""
    g = gate_um2(d.transistors)
    return g * dac_density(p) * 1e-6 if g else 0.0


def moscap_mm2(p: params.Params, d: Devices | None = None) -> float:
    """The MOS capacitors of d (default: the whole rendered netlist) at the drawn filter array's density:
    their gate area x (array box / array gate area) at p's filter sizes (mm^2). No MOS capacitor: 0, and
    nothing is drawn."""
    d = netlist_devices(p) if d is None else d
    gate = d.moscap_gate_um2
    if gate == 0:
        return 0.0
    box, drawn_gate = filter_array(p)
    return gate * box / drawn_gate * 1e-6


_FILT_KEYS = ("filt_w_um", "filt_l_um", "filt_z_m", "filt_r_m", "filt_x_m", "core_m")
_DAC_KEYS = ("unit_w_um", "unit_l_um", "switch_w_um", "switch_l_um", "i_f_bits", "i_z_bits", "i_x_units",
             "ref_units")
_KEYS = {"filtcap": _FILT_KEYS, "dac": _DAC_KEYS}   # the sizes each drawn cell depends on


@functools.lru_cache(maxsize=32)
def _drawn(cell: str, key: tuple):
    """ocfilter.layout.<cell>.draw at the parameter file with the sizes of key (cached per process, in a folder
    of its own per process and sizes)."""
    import importlib
    p = params.load().replace(**dict(zip(_KEYS[cell], key)))
    tag = hashlib.sha1(repr(key).encode()).hexdigest()[:10]
    folder = spice.BUILD / "layout" / "area" / f"{cell}_{os.getpid()}_{tag}"
    return importlib.import_module(f"ocfilter.layout.{cell}").draw(folder, p)


def _drawn_at(cell: str, p: params.Params):
    return _drawn(cell, tuple(getattr(p, k) for k in _KEYS[cell]))


def filter_array(p: params.Params) -> tuple[float, float]:
    """(bounding box, gate area) of ocf_filtcap drawn at p's filter sizes, um^2 (cached per process)."""
    d = _drawn_at("filtcap", p)
    return d.area_um2, d.gate_um2


def dac_layout_mm2(p: params.Params) -> float:
    """Bounding box of ocf_dac drawn at p's sizes (mm^2)."""
    return _drawn_at("dac", p).area_um2 * 1e-6


@dataclass(frozen=True)
class Part:
    mm2: float
    how: str       # "drawn" (from a bounding box Magic reported), "estimated" (the hand model), or both
    what: str


def breakdown(p: params.Params) -> dict[str, Part]:
    """Every part of block_area_mm2(p), each marked drawn or estimated:
    dac (box, beside the rest), filter_array (MOS capacitors at the drawn array's box per gate area; at
    today's netlist, whose MOS capacitors are exactly the array's devices, the array's box itself),
    transistors (gate area x the drawn DAC's box per gate area), mim (plates with overhead), devices
    (transistors + filter array), rest (max(mim, devices): MIM over devices), footprint (dac + rest =
    block_area_mm2), and halo_check: the transistors by the hand halo rule (not used; a cross-check)."""
    d = netlist_devices(p, skip=DRAWN)
    mim, trans, filt = parts_mm2(p, skip=DRAWN)
    halo = hand.area_parts_mm2(c=0.0, devices=d.transistors)[1]
    box, gate = filter_array(p) if d.moscaps else (0.0, 0.0)
    dac, rest = dac_layout_mm2(p), estimate_mm2(p, skip=DRAWN)   # block_area_mm2's own parts
    ratio = f"{box / gate:.3f}" if gate else "-"
    return {
        "dac": Part(dac, "drawn", "ocf_dac bounding box (beside the rest: its lines run on metal3)"),
        "filter_array": Part(filt, "drawn", f"{len(d.moscaps)} MOS capacitor line(s), gate "
                             f"{d.moscap_gate_um2:.0f} um^2 x ocf_filtcap box/gate {ratio} "
                             f"(box {box:.0f} um^2, n-wells included)"),
        "transistors": Part(trans, "estimated", f"{len(d.transistors)} transistor lines outside ocf_dac: gate "
                            f"{gate_um2(d.transistors):.0f} um^2 x ocf_dac's drawn box/gate {dac_density(p):.3f}"),
        "mim": Part(mim, "estimated", f"MIM plates ({d.c_mim * 1e12:.2f} pF) x {hand.AREA_OVERHEAD_MIM}"),
        "devices": Part(trans + filt, "estimated + drawn", "transistors + filter array"),
        "rest": Part(rest, "estimated + drawn", "MIM over devices: max(mim, devices), never the sum"),
        "footprint": Part(dac + rest, "drawn + estimated", "dac + rest (block_area_mm2)"),
        "halo_check": Part(halo, "estimated", f"the transistors by the hand rule (W + 2 x {hand.AREA_HALO_UM}) "
                           f"(L + 2 x {hand.AREA_HALO_UM}) x {hand.AREA_ROUTING} x m: a cross-check, not counted"),
    }


def block_area_mm2(p: params.Params) -> float:
    """Area of the block with parameters p (mm^2): the drawn DAC beside the rest, the rest MIM over devices
    (estimate_mm2 without ocf_dac: the MOS capacitors at the drawn filter array's density)."""
    return dac_layout_mm2(p) + estimate_mm2(p, skip=DRAWN)


def assumptions(p: params.Params) -> str:
    """What block_area_mm2(p) assumes, in numbers: printed beside area_mm2 while the block is not drawn."""
    parts = breakdown(p)
    return (f"an estimate, not a layout: the DAC's drawn box {parts['dac'].mm2 * 1e6:.0f} µm² beside the rest; the "
            f"rest is the larger of the MIM plates ({parts['mim'].mm2 * 1e6:.0f} µm², assumed drawn over the core's "
            f"devices) and the devices under them ({parts['transistors'].mm2 * 1e6:.0f} µm² of transistors, not "
            f"drawn, assumed to pack at the drawn DAC's {dac_density(p):.2f} × box per gate area, plus the drawn "
            f"filter array's {parts['filter_array'].mm2 * 1e6:.0f} µm²)")


def line_value(p: params.Params, root=None) -> list:
    """[value, where] of the area line (area_mm2), as the judge and the datasheet take it: the area bench's
    bounding box of the DRC/LVS-clean top cell (ocfilter.signoff.area), or, while the block is not drawn or not
    clean, its "not measured" value with this estimate beside it (never a number)."""
    from ocfilter.signoff import area as area_bench
    a = area_bench.measure(p, root)
    if isinstance(a, area_bench.NotMeasured):
        return [not_measured(p, a.reason), "no DRC/LVS-clean layout of the block"]
    return [a, f"bounding box of the DRC/LVS-clean top cell {area_bench.TOP}"]


def not_measured(p: params.Params, reason: str) -> dict:
    """area_mm2's "not measured" value (ocfilter.unmet.not_measured_value): the area bench's reason, this estimate
    and what it assumes. The judge and the datasheet print it; it is never judged against the line."""
    from ocfilter import unmet
    return unmet.not_measured_value(reason, block_area_mm2(p), assumptions(p))
