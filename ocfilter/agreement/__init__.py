"""The agreement of the two views, the requirements' proof: "both views agree on fc within 10 %, THD within
3 dB, and max SNR within 1.5 dB".

The views compared are the ones a product team is handed:
  system view      ocfilter.model.Block.from_params, fed only what the block's pins and the kit give at the
                   point: the I_F and I_Z codes, the temperature, the reference current at its pin (PTAT, the
                   spec's reference condition: params.Params.i_ref_at) and the MIM corner's capacitance ratio
                   (the kit's cap section, benches.mim.c_ratio). It holds no FET corner and no supply: it has
                   neither. Nothing in it is taken from a transistor run of the block.
  transistor view  the judge's figures at the same point (tt and the judge's extreme and noise points) or the
                   committed corner run's.
The extracted view (the model built on a transistor run's own tables, op and .noise: benches.block.
characteristic, Block.from_op, benches.noise.behavioural) is a check of that extraction, not this agreement.

A miss is a row of spec/unmet.yaml (requirements views_agree_fc, views_agree_thd, views_agree_snr, decided by
tests/test_views_agreement.py). Above the model and the benches, below the judge and the datasheet."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ocfilter import params, parallel, spec
from ocfilter.points import Point

# the bars of the requirements' proof, each on its own scale: fc relative, THD and max SNR in dB
BARS = {"fc": 0.10, "thd": 3.0, "snr": 1.5}
REQUIREMENT = {"fc": "views_agree_fc", "thd": "views_agree_thd", "snr": "views_agree_snr"}
# the judge's figures each kind of column holds (fc and THD where the judge measures them: tt and the extreme
# points; max SNR at tt and the noise points)
KINDS = {"nominal": ("fc", "thd", "snr"), "extreme": ("fc", "thd"), "noise": ("snr",)}


class AgreementError(ValueError):
    """A figure one view has and the other has not, or a value that is not a finite positive number: never a
    pass, never a skipped item."""


@dataclass(frozen=True)
class Item:
    figure: str            # fc | thd | snr
    point: str             # the point's name (points.Point.name)
    code: int | None       # the I_F code (fc only)
    model: float           # the system view's value (Hz, %, dB)
    transistor: float

    @property
    def error(self) -> float:
        """Signed, the system view over the transistor: fc relative, THD in dB of the ratio, SNR in dB."""
        if self.figure == "fc":
            return self.model / self.transistor - 1
        if self.figure == "thd":
            return 20 * math.log10(self.model / self.transistor)
        return self.model - self.transistor

    @property
    def ok(self) -> bool:
        return abs(self.error) <= BARS[self.figure]

    def text(self) -> str:
        unit = {"fc": "Hz", "thd": "%", "snr": "dB"}[self.figure]
        err = f"{100 * self.error:+.1f} %" if self.figure == "fc" else f"{self.error:+.1f} dB"
        code = "" if self.code is None else f" code {self.code}"
        return (f"{self.point}{code}: system view {self.model:.4g} {unit}, transistor {self.transistor:.4g} {unit}, "
                f"{err}")


def _finite(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise AgreementError(f"{what}: {v!r} is not a finite number")
    return float(v)


def compare(model: dict, transistor: dict) -> list[Item]:
    """Every item of the two views at their common points: model and transistor are {point name: {"fc": {code:
    Hz}, "thd": %, "snr": dB}}. Both must hold the same points, figures and codes (what one view has and the
    other lacks is an AgreementError: never compared against nothing); fc and THD must be positive."""
    if set(model) != set(transistor) or not model:
        raise AgreementError(f"the views hold different points: system view {sorted(model)}, transistor "
                             f"{sorted(transistor)}")
    items = []
    for pt in transistor:
        m, t = model[pt], transistor[pt]
        if set(m) != set(t) or not set(t) <= set(BARS) or not t:
            raise AgreementError(f"{pt}: the views hold different figures: system view {sorted(m)}, transistor "
                                 f"{sorted(t)} (known: {sorted(BARS)})")
        for fig in sorted(t):
            if fig == "fc":
                if not isinstance(m[fig], dict) or not isinstance(t[fig], dict) or set(m[fig]) != set(t[fig]) \
                        or not t[fig]:
                    raise AgreementError(f"{pt}: fc at different I_F codes: system view {m[fig]!r}, transistor "
                                         f"{t[fig]!r}")
                pairs = [(int(c), m[fig][c], t[fig][c]) for c in sorted(t[fig], key=int)]
            else:
                pairs = [(None, m[fig], t[fig])]
            for code, vm, vt in pairs:
                where = f"{fig} at {pt}" + ("" if code is None else f" code {code}")
                vm, vt = _finite(vm, f"system view {where}"), _finite(vt, f"transistor {where}")
                if fig != "snr" and (vm <= 0 or vt <= 0):
                    raise AgreementError(f"{where}: system view {vm:g}, transistor {vt:g}: must be positive")
                items.append(Item(fig, pt, code, vm, vt))
    return items


def worst(items: list[Item], figure: str) -> Item:
    """The item of the figure furthest from agreement (largest |error|); an AgreementError if there is none."""
    mine = [it for it in items if it.figure == figure]
    if not mine:
        raise AgreementError(f"no {figure} item to judge")
    return max(mine, key=lambda it: abs(it.error))


def bar_text(figure: str) -> str:
    return f"±{100 * BARS[figure]:g} %" if figure == "fc" else f"±{BARS[figure]:g} dB"


def verdict(items: list[Item], figure: str) -> tuple[bool, str]:
    """(every item of the figure within its bar, the measured text: the worst item, then every item)."""
    mine = [it for it in items if it.figure == figure]
    w = worst(items, figure)
    return all(it.ok for it in mine), (f"worst {w.text()} (bar {bar_text(figure)}); " +
                                       "; ".join(it.text() for it in mine))


# ---- the transistor's figures ----------------------------------------------------------------------------

def judge_points(cond: dict) -> dict[str, tuple[Point, tuple]]:
    """{point name: (point, the figures compared there)}: the judge's columns but its Monte Carlo."""
    from ocfilter import points
    cols = [("nominal", points.nominal(cond))] + [("extreme", x) for x in points.extremes(cond)]
    cols += [("noise", x) for x in points.noise_worst(cond)]
    out: dict = {}
    for kind, pt in cols:
        prev = out.get(pt.name, (pt, ()))[1]
        out[pt.name] = (pt, tuple(dict.fromkeys(prev + KINDS[kind])))
    return out


def transistor_from_judge(values: dict, cond: dict) -> dict:
    """The transistor's figures at the judge's points from its measurement (judge.measure: fc at every short-form
    code, THD at 1 x I_X, max SNR). A figure the judge did not measure there is an AgreementError."""
    out = {}
    for name, (_pt, figs) in judge_points(cond).items():
        col = values.get(name)
        if col is None:
            raise AgreementError(f"the judge measured nothing at {name}")
        keys = {"fc": "fc_hz_by_code", "thd": "thd_pct", "snr": "snr_max_db"}
        miss = [keys[f] for f in figs if keys[f] not in col]
        if miss:
            raise AgreementError(f"the judge did not measure {', '.join(miss)} at {name}")
        out[name] = {f: ({int(c): v for c, v in col[keys[f]][0].items()} if f == "fc" else col[keys[f]][0])
                     for f in figs}
    return out


# ---- the system view ----------------------------------------------------------------------------------------

def system_block(p: params.Params, pt: Point, code_f: int, code_z: int, c_ratio: float):
    """The system view at a point: the codes, the PTAT reference at its pin at the point's temperature, the
    point's MIM corner (c_ratio)."""
    from ocfilter.model import Block
    return Block.from_params(p, i_f_code=code_f, i_z_code=code_z, temp_c=pt.temp_c,
                             i_ref_a=p.i_ref_at(pt.temp_c), c_ratio=c_ratio)


def _task(args):
    kind, p, pt, code_f, code_z, c_ratio, cond = args
    from ocfilter.model import characterise as ch
    b = system_block(p, pt, code_f, code_z, c_ratio)
    if kind == "fc":
        return ch.fc_hz(b)
    _, figs = spec.load()
    f0, limit = float(cond["test_tone_hz"]), float(figs["thd_pct"].maximum)
    if kind == "thd":  # at 1 x I_X, the spec's point (the transistor's THD bench drives multiples of I_X)
        return float(ch.thd_pct(b, [p.i_x_a], f0)[0])
    from ocfilter.benches import noise
    band = tuple(float(x) for x in cond["noise_band_hz"])
    return noise.view_max_snr(b, noise.THD_GRID, limit, f0, band, p.i_x_a, f"{pt.name} (system view)")


def system_figures(wants: dict, p: params.Params | None = None, cond: dict | None = None,
                   label: str = "system view") -> tuple[dict, dict]:
    """The system view's figures where wants = {point name: (point, figures, I_F codes)} asks for them, in the
    one process pool: (values as compare() takes them, the max-SNR searches {point name: view_max_snr dict})."""
    from ocfilter.benches import mim
    p = p or params.load()
    cond = cond or spec.load()[0]
    code_f, code_z = spec.setting(cond, p)
    ratio = mim.c_ratio({pt.corner for pt, _, _ in wants.values()}, p)
    tasks, keys = [], []
    for name, (pt, figs, codes) in wants.items():
        for fig in figs:
            for c in (codes if fig == "fc" else [code_f]):
                tasks.append((fig, p, pt, c, code_z, ratio[pt.corner], cond))
                keys.append((name, fig, c))
    res = parallel.pmap(_task, tasks, label)
    out: dict = {name: {} for name in wants}
    snr: dict = {}
    for (name, fig, c), v in zip(keys, res):
        if fig == "fc":
            out[name].setdefault("fc", {})[c] = v
        elif fig == "snr":
            out[name]["snr"], snr[name] = v["snr_max_db"], v
        else:
            out[name][fig] = v
    return out, snr


def wants_like(transistor: dict, cond: dict) -> dict:
    """What system_figures must measure to compare with these transistor figures (the same points, figures and
    codes)."""
    pts = {name: pt for name, (pt, _) in judge_points(cond).items()}
    unknown = set(transistor) - set(pts)
    if unknown:
        raise AgreementError(f"{sorted(unknown)} are not points the views are compared at ({sorted(pts)})")
    return {name: (pts[name], tuple(figs), sorted(figs.get("fc", {}))) for name, figs in transistor.items()}
