"""Off-state leakage per device type (Vgs = 0, |Vds| = VDD) over corners and temperature."""
from __future__ import annotations

import itertools

from ocfilter import params, spice

DEVICES = (
    {"type": "nfet_01v8_lvt", "w": 1.0, "l": 4.0},
    {"type": "nfet_01v8", "w": 1.0, "l": 4.0},
    {"type": "pfet_01v8_lvt", "w": 1.0, "l": 0.35},
    {"type": "pfet_01v8", "w": 1.0, "l": 4.0},
)


def run(corners=("tt", "ff"), temps=(-40.0, 27.0, 85.0), vdd: float | None = None):
    """Return {(corner, temp): {device type: |Id| (A) per um of width}}."""
    p = params.load()
    vdd = p.vdd_v if vdd is None else vdd
    folder = spice.BUILD / "benches" / "leakage"
    points = list(itertools.product(corners, temps))
    decks = [spice.write_deck(folder, f"leak_{c}_{t:g}C.cir",
                              spice.render("leakage.cir.j2", corner=spice.check_corner(c), temp_c=t,
                                           vdd=vdd, devices=DEVICES))
             for c, t in points]
    out = {}
    for (c, t), (raw, _log) in zip(points, spice.run(decks, progress="leakage")):
        r = spice.read_raw(raw)
        out[(c, t)] = {d["type"]: abs(float(r.get_trace(f"i(vd{k + 1})").get_wave()[0].real)) / d["w"]
                       for k, d in enumerate(DEVICES)}
    return out


if __name__ == "__main__":
    res = run()
    types = [d["type"] for d in DEVICES]
    print("| corner | T (C) | " + " | ".join(f"{t} (A/um)" for t in types) + " |")
    for (c, t), row in res.items():
        print(f"| {c} | {t:g} | " + " | ".join(f"{row[k]:.3g}" for k in types) + " |")
