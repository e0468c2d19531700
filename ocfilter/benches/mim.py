"""The integrating capacitor's MIM at a model section: its capacitance relative to the parameter file's C
(the combined library's cap_nom law, params.c_int_f), so a view that holds C (the behavioural model built
on a transistor op) can be built for a FET x MIM corner too."""
from __future__ import annotations

import math

from ocfilter import params, spice

_CACHE: dict = {}


def c_ratio(corners, p: params.Params | None = None, temp_c: float = 27.0) -> dict[str, float]:
    """{corner: C of one integrating MIM cell at that corner / C at the kit's nominal MIM (tt)}, measured
    (.ac at 1 kHz), all decks in one parallel run; cached in-process."""
    p = p or params.load()
    want = sorted(set(corners) | {"tt"})
    todo = [c for c in want if (c, p.mim_w_um, temp_c) not in _CACHE]
    if todo:
        folder = spice.BUILD / "benches" / "mim"
        decks = [spice.write_deck(folder, f"mim_{c}.cir", spice.render("mim.cir.j2", corner=spice.check_corner(c),
                                                                         temp_c=temp_c, w=p.mim_w_um))
                 for c in todo]
        for c, (raw, _log) in zip(todo, spice.run(decks, progress="mim")):
            i = spice.read_raw(raw).get_trace("i(v1)").get_wave()[0]
            _CACHE[(c, p.mim_w_um, temp_c)] = float(-i.imag / (2 * math.pi * 1e3))
    nom = _CACHE[("tt", p.mim_w_um, temp_c)]
    return {c: _CACHE[(c, p.mim_w_um, temp_c)] / nom for c in corners}
