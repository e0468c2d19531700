"""Block area for the optimiser and the datasheet: the ONE place that says how area is counted.

Until Release 3 draws the layout this is the hand estimate of the rendered netlist (ocfilter.hand's model:
every transistor's gate grown by a 1.5 um halo on each side, times 1.5 for routing; every MIM plate times
1.15 for its capm spacing and met3 enclosure; nothing stacked, MIM not over devices). When the layout
exists, block_area_mm2 returns its measured bounding box instead: that is the one change (the optimiser,
the datasheet and the report all call this function)."""
from __future__ import annotations

import re

from ocfilter import hand, params, spice

SOURCE = "estimate"  # "layout" once Release 3 measures the bounding box

_DEVICE = re.compile(r"^X\S+\s.*sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$")


def netlist_devices(p: params.Params) -> tuple[list[tuple[float, float, int]], float]:
    """([(W, L, m) of every transistor], total MIM capacitance) of the rendered block netlist."""
    devs, c_mim = [], 0.0
    for ln in spice.render("ocfilter.spice.j2", p=p).splitlines():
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


def block_area_mm2(p: params.Params) -> float:
    """Area of the block with parameters p (mm^2): the hand estimate of the drawn netlist (see above)."""
    devs, c_mim = netlist_devices(p)
    return hand.area_estimate_mm2(c=c_mim, devices=devs)
