"""The I_Z experiment of the paper on the transistor view (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 9, 10; issue 4).

A pseudo-random signal of 12 sines (100 Hz..10 kHz, model.multisine_tones: the behavioural view plays
the very same tones) is injected once at e2, the multiplier/divider output (a current across the
integrating capacitor, node p to lift), and once at e3, the derivative block dF/dv (a current into the
cosh mirror's diode node icosh, i.e. into I_cosh = V_T dF/dv that the dividers see), with an in-band
tone at the input. For every I_Z code, three copies of the block run side by side in one deck: without
injection, with e2, with e3; the output noise is the in-band rms of (injected - clean), so the tone and
its harmonics cancel and what is left is the injected signal's path to the output, as in that paper.

Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (35)/(36): e2 reaches the output through gamma (falls with I_Z), e3 through delta (rises as
I_Z falls): their crossing is the optimum I_Z. The injection sources sit on internal nodes: a bench-only
experiment (the paper's), not part of the block.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ocfilter import params, spice
from ocfilter.benches import harness as h
from ocfilter.model import measure, multisine_tones

# the injection node of each source, inside copy k (flattened names: top instance X<k>, block instance)
NODES = {"e2": ("x{k}.lift", "x{k}.p"), "e3": ("0", "x{k}.xsc.icosh")}
AMP_REL = 10.0  # x I_X: the tone of Figs. 9/10 of that paper is 10x the quiescent current
POWER_REL = 0.1  # injected multisine rms / I_X
PTS_PER_PERIOD = 512  # record sampling: 128 kHz at 250 Hz, the 10 kHz tones are well inside Nyquist


@dataclass
class IzSweep:
    point: h.Point
    codes: list
    i_z_a: np.ndarray
    e2_a: np.ndarray  # output noise (A rms in band) from the e2 injection, per I_Z code
    e3_a: np.ndarray

    @property
    def total_a(self) -> np.ndarray:
        return np.hypot(self.e2_a, self.e3_a)

    @property
    def optimum_code(self) -> int:
        return int(self.codes[int(np.argmin(self.total_a))])


def _injection(copy: int, source: str, power: float) -> str:
    lo, hi = (n.format(k=copy) for n in NODES[source])
    f, ph, amp = multisine_tones(power=power)
    # SIN(VO VA FREQ TD THETA PHASE): phase in degrees; the model's tone is amp*sin(2 pi f t + ph)
    return "\n".join(f"I{source.upper()}_{copy}_{j} {lo} {hi} SIN(0 {amp:.6g} {fj:.6g} 0 0 {math.degrees(pj):.6g})"
                     for j, (fj, pj) in enumerate(zip(f, ph)))


def run(point: h.Point, code_f: int, *, f0: float, band, amp_rel: float = AMP_REL, power_rel: float = POWER_REL,
        codes=None, cycles: int = 10, settle_s: float = 4e-3, p: params.Params | None = None) -> IzSweep:
    """Output noise from e2 and e3 for each I_Z code; tone amp_rel x I_X at f0, multisine of rms
    power_rel x I_X (the behavioural view's characterise.iz_sweep with the same arguments)."""
    p = p or params.load()
    codes = list(p.i_z_codes if codes is None else codes)
    folder = spice.BUILD / "benches" / "iz_sweep" / point.name
    nodesets = h.find_ops(folder, point, [[h.Copy(code_f, z)] for z in codes], p)
    power = (power_rel * p.i_x_a) ** 2
    amp = amp_rel * p.i_x_a
    t_rec = cycles / f0
    n_pts = cycles * PTS_PER_PERIOD
    dt = t_rec / n_pts
    tmax = 1 / (32 * 10e3)  # >= 32 points per period of the highest injected tone
    decks, files = [], []
    for z, ns in zip(codes, nodesets):
        copies = [h.Copy(code_f, z, f"SIN(0 {amp:.6g} {f0:g})") for _ in range(3)]
        nodeset = " ".join([ns, h.renumber(ns, 1, 2), h.renumber(ns, 1, 3)])
        extra = _injection(2, "e2", power) + "\n" + _injection(3, "e3", power)
        data = f"iz_{point.name}_z{z}.dat"
        ctl = [f"tran {dt:.4g} {settle_s + t_rec:.6g} {settle_s:.6g} {tmax:.4g}",
               "linearize i(vout1) i(vout2) i(vout3)", f"wrdata {data} i(vout1) i(vout2) i(vout3)"]
        (folder / data).unlink(missing_ok=True)
        decks.append(h.deck(folder, f"iz_{point.name}_z{z}.cir", point, copies, "\n".join(ctl), p,
                            nodeset=nodeset, extra=extra,
                            title=f"I_Z experiment, I_Z code {z}: clean / multisine at e2 / at e3"))
        files.append(folder / data)
    logs = spice.run(decks, want_raw=False)
    e2, e3 = [], []
    tt = settle_s + np.arange(n_pts) * dt
    for d, f, (_, log) in zip(decks, files, logs):
        h.check_converged(log, d)
        raw = h.read_wrdata(f, d, 3, settle_s + t_rec, "the I_Z experiment")
        ys = [np.interp(tt, raw[:, 0], raw[:, 2 * k + 1]) for k in range(3)]
        e2.append(float(measure.noise_rms(ys[1] - ys[0], dt, band)))
        e3.append(float(measure.noise_rms(ys[2] - ys[0], dt, band)))
    return IzSweep(point, codes, np.array([p.i_z(z) for z in codes]), np.array(e2), np.array(e3))


def behavioural(code_f: int, codes, *, f0: float, band, amp_rel: float = AMP_REL, power_rel: float = POWER_REL,
                cycles: int = 10, p: params.Params | None = None) -> IzSweep:
    """The same experiment on the behavioural (analytic) view: characterise.iz_sweep per code."""
    from ocfilter.model import Block, characterise as ch

    p = p or params.load()
    codes = list(codes)
    blocks = [Block.from_params(p, i_f_code=code_f, i_z_code=z) for z in codes]
    kw = dict(amp=amp_rel * p.i_x_a, f0=f0, power=(power_rel * p.i_x_a) ** 2, band=band, cycles=cycles)
    return IzSweep(h.Point("tt", 27.0, p.vdd_v), codes, np.array([p.i_z(z) for z in codes]),
                   ch.iz_sweep(blocks, source="e2", **kw), ch.iz_sweep(blocks, source="e3", **kw))
