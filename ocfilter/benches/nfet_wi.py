"""First transistor-level bench: slope factor n and EKV specific current of the loop nfet.

The hand model's V_T = n*U_T (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (28) with V_ref = n*U_T for a MOS loop whose capacitor
drives gates) takes n from here, measured at the loop's own bias current."""
from __future__ import annotations

import math

import numpy as np
from scipy import optimize

from ocfilter import hand, params, spice


def run(corner: str = "tt", temp_c: float = 27.0, vds: float = 0.3, p: params.Params | None = None,
        device: str = "loop"):
    """Sweep Vgs of the loop nfet (device="loop") or the DAC unit cell (device="unit");
    return (vgs, id) arrays."""
    spice.check_corner(corner)
    p = p or params.load()
    dev, w, l = {"loop": ("nfet_01v8_lvt", p.nfet_w_um, p.nfet_l_um),
                 "unit": ("nfet_01v8", p.unit_w_um, p.unit_l_um)}[device]
    folder = spice.BUILD / "benches" / "nfet_wi"
    deck = spice.write_deck(folder, f"nfet_wi_{device}_{corner}_{temp_c:g}C.cir",
                            spice.render("nfet_wi.cir.j2", p=p, corner=corner, temp_c=temp_c, vds=vds,
                                         dev=dev, w=w, l=l))
    (raw, _log), = spice.run([deck])
    r = spice.read_raw(raw)
    vgs = np.real(r.get_trace("v(v-sweep)").get_wave())
    i_d = -np.real(r.get_trace("i(vd)").get_wave())
    return vgs, i_d


def slope_factor(vgs, i_d, i_bias: float, temp_c: float = 27.0) -> float:
    """n = Id / (gm * U_T) at i_bias (gm/Id = d ln Id / dVgs)."""
    gm_over_id = np.gradient(np.log(i_d), vgs)
    return 1.0 / (float(np.interp(math.log(i_bias), np.log(i_d), gm_over_id)) * hand.ut_v(temp_c))


def fit_ekv(vgs, i_d, temp_c: float = 27.0, i_lo: float = 100e-12, i_hi: float = 2e-6):
    """Fit n and I_spec of the EKV law Id = I_spec*ln^2(1+exp(...)) that the behavioural model uses:
    gm*n*U_T/Id = (1 - exp(-sqrt(IC)))/sqrt(IC), IC = Id/I_spec, over [i_lo, i_hi]; returns (n, i_spec)."""
    gm_over_id = np.gradient(np.log(i_d), vgs)
    sel = (i_d > i_lo) & (i_d < i_hi)
    ut = hand.ut_v(temp_c)

    def model(i, n, log_is):
        a = np.sqrt(i / math.exp(log_is))
        return -np.expm1(-a) / a / (n * ut)

    (n, log_is), _ = optimize.curve_fit(model, i_d[sel], gm_over_id[sel], p0=(1.3, math.log(1e-7)))
    return float(n), math.exp(log_is)


if __name__ == "__main__":
    p = params.load()
    v, i = run()
    i_loop = p.i_z()
    print(f"n at I_Z = {i_loop:.3g} A: {slope_factor(v, i, i_loop):.4f}")
    print("EKV fit n = %.4f, I_spec = %.4g A" % fit_ekv(v, i))
    v, i = run(device="unit")
    print(f"DAC unit cell n at {p.i_unit_a:.3g} A: {slope_factor(v, i, p.i_unit_a):.4f}")


def noise_excess(i_d: float, corner: str = "tt", temp_c: float = 27.0, p: params.Params | None = None,
                 dev: str = "nfet_01v8_lvt", w: float | None = None, l: float | None = None) -> float:
    """White drain-current noise of a device over 2*q*Id (default: the loop nfet, the behavioural model's
    noise_excess)."""
    p = p or params.load()
    w = p.nfet_w_um if w is None else w
    l = p.nfet_l_um if l is None else l
    return noise_excess_many([(dev, w, l, i_d)], corner, temp_c, p)[0]


def noise_excess_many(cases, corner: str = "tt", temp_c: float = 27.0, p: params.Params | None = None,
                      f_white: float = 50e3) -> list[float]:
    """noise_excess of each (device, W, L, Id) case, decks in parallel. The input-referred noise of the
    diode-connected device to its bias current source is its drain-current noise at every frequency (the
    gate capacitance divides signal and noise alike); read it at f_white, far above the 1/f corner."""
    spice.check_corner(corner)
    p = p or params.load()
    folder = spice.BUILD / "benches" / "nfet_noise"
    decks = [spice.write_deck(folder, f"noise_{dev}_{w:g}x{l:g}_{corner}_{temp_c:g}C_{i_d:.3g}A.cir",
                              spice.render("nfet_noise.cir.j2", p=p, corner=corner, temp_c=temp_c, i_d=i_d,
                                           dev=dev, w=w, l=l))
             for dev, w, l, i_d in cases]
    out = []
    for (dev, w, l, i_d), d, (raw, _log) in zip(cases, decks, spice.run(decks)):
        r = spice.read_raw(raw)
        f = np.real(r.get_trace("frequency").get_wave())
        i_n = np.abs(r.get_trace("inoise_spectrum").get_wave())
        g = float(np.interp(f_white, f, i_n) ** 2 / (2 * hand.Q_E * i_d))
        if not (0.1 < g < 10):
            raise spice.SimulationError(f"device noise over 2qId is {g:.3g} in deck {d}: not physical")
        out.append(g)
    return out
