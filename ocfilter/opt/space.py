"""The optimiser's design variables: what sets the block's area and its figures, with the range each may
take and why. A trial's values map onto the parameter file (ocfilter/params.toml) through design(); the
other keys keep their committed values, so nothing is typed twice."""
from __future__ import annotations

from dataclasses import dataclass

from ocfilter import params


@dataclass(frozen=True)
class Var:
    name: str
    low: float
    high: float
    log: bool = False
    integer: bool = False
    why: str = ""


VARS = (
    # integrating C = mim_m cells of the committed square (~1 pF each): the noise floor ("Translinear filters: dynamic range and maximal SNR", eq. (4),
    # SNR_max ~ C n U_T / q) against the largest single area item
    # (issue 23: core_m x 10 cells, 20 at core_m = 2; the core's devices follow core_m, not this variable)
    Var("mim_m", 4, 48, integer=True, why="integrating capacitor cells (~1 pF each)"),
    # I_unit / C (A/F): fc_LSB = I_unit / (2 pi n U_T C); the hand law gives 36 A/F at n = 1.33, the committed
    # trim 33.5 A/F (code 0 runs +6.5 % fast at tt); -22..+0 % of the hand law covers the drawn block's fc
    # offsets (DIBL of the DAC cells, loop errors, leakage at code 0)
    Var("i_unit_per_c", 28.0, 36.0, why="fc trim: unit current per farad of C (A/F)"),
    # I_X in unit cells: the THD-limited input is a multiple of I_X (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 splitter), so DR grows
    # with it while the bias/I_Z-chain noise does not (measured: 6 -> 12 units, +5.6 dB DR at W/L 8/1)
    Var("i_x_units", 4, 32, integer=True, why="splitter quiescent current I_X (unit cells)"),
    # the one loop nfet geometry (every translinear loop): W/L up keeps the class-AB peaks in weak
    # inversion (I_spec ~ W/L), which the loops' translinear products need; L down adds mismatch (fc)
    Var("nfet_w_um", 1.0, 24.0, log=True, why="translinear-loop nfet_01v8_lvt W (um)"),
    Var("nfet_l_um", 0.5, 4.0, log=True, why="translinear-loop nfet_01v8_lvt L (um)"),
    # every pfet_01v8_lvt mirror: long and narrow for low Vsg and low off-current at ff 85 C
    # (L = 4: 0.5 nA/um off-current at ff 85 C, "SKY130 toolchain facts for the log-domain filter", §2; below that leakage takes code 0's current)
    Var("mirror_w_um", 0.42, 2.0, log=True, why="pfet_01v8_lvt mirror W (um)"),
    Var("mirror_l_um", 4.0, 20.0, log=True, why="pfet_01v8_lvt mirror L (um)"),
    # DAC unit cell (nfet_01v8, 62+ cells: the largest device area): W*L sets DNL/INL (Pelgrom)
    Var("unit_w_um", 1.0, 4.0, why="DAC unit cell nfet_01v8 W (um)"),
    Var("unit_l_um", 2.0, 8.0, why="DAC unit cell nfet_01v8 L (um)"),
    # I_k formed ik_ratio times larger so its pfet mirror stays above ff 85 C leakage
    Var("ik_ratio", 2, 12, integer=True, why="I_k copy ratio of the dividers"),
)
NAMES = tuple(v.name for v in VARS)
GRID_UM = 0.01  # sizes are rounded to 10 nm (the manufacturing grid is 5 nm)


class SpaceError(ValueError):
    """A design point names an unknown variable, lacks one, or lies outside its range."""


def suggest(trial) -> dict:
    """The trial's values, one optuna suggestion per variable."""
    out = {}
    for v in VARS:
        if v.integer:
            out[v.name] = trial.suggest_int(v.name, int(v.low), int(v.high), log=v.log)
        else:
            out[v.name] = trial.suggest_float(v.name, v.low, v.high, log=v.log)
    return out


def design(values: dict, base: params.Params | None = None) -> params.Params:
    """The parameter set of a design point: base (default the committed file) with the variables applied.
    I_unit follows C (i_unit_per_c), so fc stays put while C moves."""
    base = base or params.load()
    unknown = set(values) - set(NAMES)
    missing = set(NAMES) - set(values)
    if unknown or missing:
        raise SpaceError(f"design point: unknown {sorted(unknown)}, missing {sorted(missing)}")
    kw = {}
    for v in VARS:
        x = values[v.name]
        if not v.low <= x <= v.high:
            raise SpaceError(f"design point: {v.name} = {x} is outside [{v.low}, {v.high}]")
        if v.name == "i_unit_per_c":
            continue
        kw[v.name] = int(x) if v.integer else round(round(x / GRID_UM) * GRID_UM, 4)
    p = base.replace(**kw)
    return p.replace(i_unit_a=float(f"{values['i_unit_per_c'] * p.c_int_f:.4g}"))


def values_of(p: params.Params) -> dict:
    """The variables of an existing parameter set (the hand-sized start point, enqueued as trial 0)."""
    out = {v.name: getattr(p, v.name) for v in VARS if v.name != "i_unit_per_c"}
    out["i_unit_per_c"] = p.i_unit_a / p.c_int_f
    for v in VARS:
        if not v.low <= out[v.name] <= v.high:
            raise SpaceError(f"the parameter file's {v.name} = {out[v.name]} lies outside the search range "
                             f"[{v.low}, {v.high}]")
    return out
