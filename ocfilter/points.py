"""Where the benches are run, derived from the specification's conditions and nothing else: a Point
(corner, temperature, supply, Monte Carlo seed), typical, the corner run's points, the two extreme points,
the two noise-worst points and the Monte Carlo seeds. Below the benches, the corner run, Monte Carlo, the
sign-off and the judge: every one of them imports these from here (no room imports one above it)."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ocfilter import spec, spice


@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    vdd_v: float
    # Monte Carlo: corner 'mc' with MC_MM_SWITCH=1 (process and mismatch) and this fixed seed; every
    # device instance of every copy draws its own mismatch, so a deck of one copy is one MC sample
    seed: int | None = None

    def __post_init__(self):
        if (self.corner == "mc") != (self.seed is not None):
            raise ValueError(f"a Monte Carlo point needs corner 'mc' and a seed (got corner {self.corner!r}, "
                             f"seed {self.seed!r})")
        if self.seed is not None and not (isinstance(self.seed, int) and self.seed > 0):
            raise ValueError(f"Monte Carlo seed must be a positive integer (ngspice refuses 0), got {self.seed!r}")

    @property
    def name(self) -> str:
        base = f"{self.corner}_{self.temp_c:g}C_{self.vdd_v:g}V"
        return base if self.seed is None else f"{base}_seed{self.seed}"


def nominal(cond: dict) -> Point:
    return Point("tt", float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"]))


def corner_points(cond: dict, mim: bool = True) -> list[Point]:
    """tt at nominal, then every FET corner paired with every MIM corner of the spec (mim=False: the kit's
    own FET sections only, for a circuit without a MIM) at the supply extremes and the three spec
    temperatures."""
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    pts = [nominal(cond)]
    for fet in cond["corners"]:
        for cap in (cond["mim_corners"] if mim else ["nom"]):
            for v in (sup["minimum"], sup["maximum"]):
                for t in (tmp["minimum"], tmp["typical"], tmp["maximum"]):
                    pts.append(Point(spice.corner_name(fet, cap), float(t), float(v)))
    return pts


def _need(cond: dict) -> None:
    """The extreme and noise points are named in the spec's own corners: refuse a spec without them."""
    if not {"tt", "ss", "ff"} <= set(cond["corners"]) or not {"nom", "low", "high"} <= set(cond["mim_corners"]):
        raise spec.SpecError(f"the extreme points need tt, ss and ff among the spec's corners and nom, low, high "
                             f"among its MIM corners; it has {cond['corners']} and {cond['mim_corners']}")


def extremes(cond: dict, mim: bool = True) -> list[Point]:
    """The two points that bound fc, fc_step, DC gain, THD and the supply current in every corner run so far
    (reports/corners.md): slow FETs with the largest MIM, cold, at the low supply (fc lowest, least
    headroom); fast FETs with the smallest MIM, hot, at the high supply (fc highest, most leakage).
    mim=False: the same FET corners with the nominal MIM (a circuit without one, or a view that holds the
    nominal C)."""
    _need(cond)
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    return [Point(spice.corner_name("ss", "high" if mim else "nom"), float(tmp["minimum"]), float(sup["minimum"])),
            Point(spice.corner_name("ff", "low" if mim else "nom"), float(tmp["maximum"]), float(sup["maximum"]))]


def noise_worst(cond: dict) -> list[Point]:
    """Where the idle-noise DR and the max SNR are worst in the corner run (reports/corners.md, 55 points with the
    MIM corners; issue 23's run on design 622603784029): DR on ff with the large MIM, hot, at the high supply
    (66.79 dB: the hot points have the most idle noise); the SNR on the cold points with the large MIM --
    worst at ss, -40 C, 1.1 V (58.02 dB), one of the extreme points, whose column measures no noise -- so this
    column is tt with the large MIM, cold, at the low supply (58.24 dB, 0.22 dB above that worst: within the
    1 % of the limit to which tests/test_judge.py holds the judge's worst to the run's)."""
    _need(cond)
    sup, tmp = cond["supply_v"], cond["temperature_c"]
    return [Point(spice.corner_name("ff", "high"), float(tmp["maximum"]), float(sup["maximum"])),
            Point(spice.corner_name("tt", "high"), float(tmp["minimum"]), float(sup["minimum"]))]


def spec_seeds(cond: dict) -> list[int]:
    """The spec's fixed seed list ('a..b'), checked against its run count and its section."""
    mc = cond["monte_carlo"]
    m = re.fullmatch(r"\s*(\d+)\s*\.\.\s*(\d+)\s*", str(mc["seeds"]))
    if not m:
        raise spec.SpecError(f"monte_carlo seeds {mc['seeds']!r} is not of the form 'a..b'")
    seeds = list(range(int(m.group(1)), int(m.group(2)) + 1))
    if len(seeds) != int(mc["runs"]):
        raise spec.SpecError(f"monte_carlo: seeds {mc['seeds']} are {len(seeds)}, runs says {mc['runs']}")
    if mc["section"] != "mc" or str(mc["mismatch"]).replace(" ", "") != "MC_MM_SWITCH=1":
        raise spec.SpecError(f"monte_carlo: the bench runs section mc with MC_MM_SWITCH=1, spec says {mc}")
    if not seeds or seeds[0] < 1:
        raise spec.SpecError(f"monte_carlo: seeds {mc['seeds']} must start at 1 or above (ngspice refuses 0)")
    return seeds
