"""Block area for the optimiser and the datasheet: the ONE place that says how area is counted.

What is laid out counts by its drawn bounding box: today the DAC (ocf_dac, drawn by ocfilter.layout.dac
at the point's sizes -- 3 s of Magic, cached per process). The rest of the block is the hand estimate of
the rendered netlist (ocfilter.hand's model: every transistor's gate grown by a 1.5 um halo on each side,
times 1.5 for routing; every MIM plate times 1.15 for its capm spacing and met3 enclosure; the MIM
drawn over the devices, so the rest counts max(MIM, devices), not their sum: hand.area_estimate_mm2) until
it is drawn too. The DAC is not under the MIM: its column lines run on metal3, the MIM's bottom plate.
The optimiser, the datasheet and the report all call block_area_mm2. A design point the DAC generator cannot
draw raises layout.dac.PlanError (the optimiser keeps it as infeasible, with the reason)."""
from __future__ import annotations

import functools
import hashlib
import os
import re

from ocfilter import hand, params, spice

SOURCE = "DAC: drawn bounding box; rest of the block: hand estimate, MIM over devices"
DRAWN = ("ocf_dac",)  # subcircuits counted by their layout

_DEVICE = re.compile(r"^X\S+\s.*sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$")


def netlist_devices(p: params.Params, skip: tuple[str, ...] = ()) -> tuple[list[tuple[float, float, int]], float]:
    """([(W, L, m) of every transistor], total MIM capacitance) of the rendered block netlist, leaving out
    the subcircuits named in skip."""
    devs, c_mim = [], 0.0
    inside = None
    for ln in spice.render("ocfilter.spice.j2", p=p).splitlines():
        if ln.startswith(".subckt "):
            inside = ln.split()[1]
        elif ln.startswith(".ends"):
            inside = None
        if inside in skip:
            continue
        m = _DEVICE.match(ln)
        if not m:
            continue
        w, l = float(m.group(2)), float(m.group(3))
        mm = re.search(r"\bm=(\d+)", m.group(4))
        mult = int(mm.group(1)) if mm else 1
        if m.group(1).startswith("cap_mim"):
            c_mim += params.MIM_F_PER_UM2 * (w + 0.15) * (l + 0.15) * mult
        else:
            devs.append((w, l, mult))
    return devs, c_mim


def estimate_mm2(p: params.Params, skip: tuple[str, ...] = ()) -> float:
    """The hand estimate of the rendered netlist (mm^2), without the subcircuits in skip: MIM over devices."""
    devs, c_mim = netlist_devices(p, skip)
    return hand.area_estimate_mm2(c=c_mim, devices=devs)


def parts_mm2(p: params.Params, skip: tuple[str, ...] = ()) -> tuple[float, float]:
    """(MIM, devices) of the hand estimate, each with its overhead: which of the two sets the footprint."""
    devs, c_mim = netlist_devices(p, skip)
    return hand.area_parts_mm2(c=c_mim, devices=devs)


_DAC_KEYS = ("unit_w_um", "unit_l_um", "switch_w_um", "switch_l_um", "i_f_bits", "i_z_bits", "i_x_units",
             "ref_units")


@functools.lru_cache(maxsize=16)
def _dac_drawn_mm2(key: tuple) -> float:
    from ocfilter.layout import dac
    p = params.load().replace(**dict(zip(_DAC_KEYS, key)))
    tag = hashlib.sha1(repr(key).encode()).hexdigest()[:10]
    folder = spice.BUILD / "layout" / "area" / f"{os.getpid()}_{tag}"
    return dac.draw(folder, p).area_um2 * 1e-6


def dac_layout_mm2(p: params.Params) -> float:
    """Bounding box of ocf_dac drawn at p's sizes (mm^2)."""
    return _dac_drawn_mm2(tuple(getattr(p, k) for k in _DAC_KEYS))


def block_area_mm2(p: params.Params) -> float:
    """Area of the block with parameters p (mm^2): the drawn DAC plus the hand estimate of the rest."""
    return dac_layout_mm2(p) + estimate_mm2(p, skip=DRAWN)
