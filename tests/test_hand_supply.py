"""The hand supply count (ocfilter.hand.supply_branches) follows the block's netlist branch by branch and lands
near the transistor view's operating point (issue 32).

Before issue 32 the hand count was the bipolar Fig. 4 of Serdijn et al., "Design of High Dynamic Range Fully
Integratable Translinear Filters", not this netlist: 110.4 nA at the 1 kHz setting against the transistor's
408.5 nA (the case c-hand-supply, tests/fixtures). It had no lift bias, no quiet feeds, no K-cell ratio and no
dumped DAC cells. Now:
- every device of the rendered netlist with a drain or source on vdd is a branch the hand count names, and the
  hand names no other (read from the netlist text; two planted netlist faults show both sides are caught);
- at tt and the spec's typical temperature and supply, the hand total is within TOTAL_BAND of the op's at the
  spec's setting, and within CODES_BAND at the four extreme code pairs; every branch is within BRANCH_FACTOR
  of the op's either way; a branch the hand gives 0 carries at most IDLE_A. Each bar catches a factor of 2.
- the op's VDD branches plus I_REF add up to the current the supply delivers (so the branch list misses no path).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest
import yaml

from ocfilter import hand, params, spec, spice
from ocfilter.benches import harness
from ocfilter.points import Point

import faults

P = params.load()
COND, FIGS = spec.load()
CODE_F, CODE_Z = spec.setting(COND, P)
TT = Point("tt", float(COND["temperature_c"]["typical"]), float(COND["supply_v"]["typical"]))
CASE = Path(__file__).resolve().parent / "fixtures" / "c-hand-supply" / "case.yaml"

# The bars (measured at design 01117e7e1e3a, tt 27 C 1.2 V, 2026-12-18; the op report of ocfilter.benches.block):
# - TOTAL_BAND: the spec's setting (I_F 5, I_Z 5): hand 445.8 nA against 408.5 nA, +9.1 %. More than all of it is
#   the lift bias BXL: an L 4 device at the Vsg of the L 20 diode BXD, it carries 0.70 x the W/L ratio's current
#   in the kit's model (0.73 x the count's); without BXL the rest is -2.6 %.
# - CODES_BAND: the extreme code pairs: +16.2 % (0, 0), +3.6 % (31, 15), +31.0 % (31, 0), +5.1 % (0, 15). At
#   (31, 0) I_k = I_F I_X / I_cosh is at its largest (96 units) and the K cell forms it 25 % under its translinear
#   value (the K cell's tilt of spec/unmet.yaml views_agree_fc); the three ik_ratio copies carry it.
# - BRANCH_FACTOR: worst 1.38 (BXL at every code), then 1.34 (the divider's I_k mirrors at (31, 0)) and 1.31
#   (the i_ma mirror at 0.14 nA at (0, 15)).
# - IDLE_A: the code-bit inverters, 0 in the hand count, carry at most 0.007 nA (leakage).
TOTAL_BAND = 0.15
CODES_BAND = 0.35
BRANCH_FACTOR = 1.5
IDLE_A = 0.05e-9
EXTREME_CODES = ((0, 0), (31, 15), (31, 0), (0, 15))
# the op's VDD branches plus I_REF against the supply's current: the rest is junction and gate leakage (measured
# under 1e-5 of it at every point of OP_CASES)
KCL_REL = 0.001


# ---- the netlist's branches -----------------------------------------------------------------------------------

def vdd_branches(net: str) -> set[str]:
    """"<block>.<device>" (as the op report names them) of every transistor of the top cell "ocfilter" with a
    drain or source on the top's vdd (harness.device_nets follows each block's ports to the top's nets)."""
    return {f"{inst or 'top'}.{name}" for inst, name, model, nets in harness.device_nets(net)
            if "fet" in model and "vdd" in (nets[0], nets[2])}


def misfits(hand_b: dict, op_b: dict, op_total: float, vdd: set[str], band: float) -> list[str]:
    """What keeps the hand count (hand_b: supply_branches) from standing for the transistor's op: op_b is the op
    report's drain current of every device ("<block>.<device>": A), op_total the current the supply delivers,
    vdd the netlist's VDD branches (vdd_branches). Empty when it stands."""
    out = []
    counted = set(hand_b) - {"iref"}
    out += [f"{k}: draws from vdd in the netlist, not counted by hand" for k in sorted(vdd - counted)]
    out += [f"{k}: counted by hand, not a VDD branch of the netlist" for k in sorted(counted - vdd)]
    if "iref" not in hand_b:
        out.append("iref: I_REF (driven from vdd by the benches) not counted by hand")
    for k in sorted(counted & vdd):
        h, t = hand_b[k], op_b.get(k)
        if t is None or not math.isfinite(t) or t < 0:
            out.append(f"{k}: no drain current in the op report ({t!r})")
        elif not math.isfinite(h) or h < 0:
            out.append(f"{k}: hand {h!r} is not a current")
        elif h == 0:
            if t > IDLE_A:
                out.append(f"{k}: 0 by hand, {t * 1e9:.4f} nA in the op (> {IDLE_A * 1e9:g} nA)")
        elif t == 0 or not 1 / BRANCH_FACTOR <= h / t <= BRANCH_FACTOR:
            out.append(f"{k}: hand {h * 1e9:.3f} nA, op {t * 1e9:.3f} nA: not within a factor {BRANCH_FACTOR}")
    total = sum(hand_b.values())
    if not (math.isfinite(op_total) and op_total > 0):
        out.append(f"supply current of the op {op_total!r} is not a current")
    elif not (math.isfinite(total) and abs(total / op_total - 1) <= band):
        out.append(f"total: hand {total * 1e9:.1f} nA, op {op_total * 1e9:.1f} nA: "
                   f"{(total / op_total - 1) * 100:+.1f} % (band ±{band * 100:g} %)")
    return out


def _netlist(p=P) -> str:
    return spice.render("ocfilter.spice.j2", p=p)


# variants of the parameter file the count must follow (each a valid neighbour of the landed one)
VARIANTS = {"landed": {}, "no lift bias": {"lift_bias_m": 0}, "quiet_m 4": {"quiet_m": 4},
            "ik_ratio 4": {"ik_ratio": 4}, "I_X 8 units, ref 6": {"i_x_units": 8, "ref_units": 6},
            "I_F 4 bits, I_Z 3 bits": {"i_f_bits": 4, "i_z_bits": 3, "i_z_code": 3}}


@pytest.mark.parametrize("name", VARIANTS)
def test_every_vdd_branch_of_the_netlist_is_counted_and_no_other(name):
    p = P.replace(**VARIANTS[name])
    vdd = vdd_branches(_netlist(p))
    assert len(vdd) >= 30
    for cf, cz in ((0, 0), (2 ** p.i_f_bits - 1, 2 ** p.i_z_bits - 1), (1, 2 ** p.i_z_bits - 2)):
        b = hand.supply_branches(p, cf, cz)
        assert set(b) - {"iref"} == vdd, name
        assert b["iref"] == pytest.approx(p.i_ref_a, rel=1e-12)
    # the branch the parameter file switches off is gone from both
    assert ("bias.bxl" in vdd) == (p.lift_bias_m > 0)


def test_the_netlist_reader_sees_ports_bound_to_vdd_by_position():
    net = _netlist()
    vdd = vdd_branches(net)
    assert {"bias.bz1", "bias.bxl", "div.mi2", "dac.df4", "dac.ipz3", "out.moo"} <= vdd
    # the filter XCFZ has its gate on vdd (no DC path) and the DAC's always-on switches their gate: not branches
    assert not {"bias.cfz", "dac.sfon", "dac.szon", "dac.sx"} & vdd
    # a block whose vdd port is bound to another net has no VDD branch
    moved = re.sub(r"^(XOUT out o3) vdd (vss ocf_output)$", r"\1 vss \2", net, flags=re.M)
    assert moved != net and not {"out.mod", "out.moo"} & vdd_branches(moved)
    with pytest.raises(ValueError, match="ports"):
        vdd_branches(net.replace("XOUT out o3 vdd vss ocf_output", "XOUT out o3 vdd ocf_output"))
    with pytest.raises(ValueError, match="no subckt"):
        vdd_branches(net.replace("vss ocf_output\n", "vss ocf_outputx\n"))
    with pytest.raises(ValueError, match="top cell"):
        vdd_branches(net.replace(".subckt ocfilter ", ".subckt ocf_top "))


@pytest.mark.parametrize("patch,kind", [("supply_uncounted_branch.patch", "not counted by hand"),
                                        ("supply_branch_removed.patch", "not a VDD branch of the netlist")])
def test_a_planted_netlist_branch_fault_is_reported(patch, kind):
    """A copy of the rendered netlist with a VDD branch added (or one removed): the hand count no longer names
    the netlist's branches, and the check says which."""
    path = faults.FAULTS / patch
    assert path.read_text().startswith("# DELIBERATE TEST BUG")
    net = _netlist()
    bad = faults.apply(net, path)
    assert bad != net
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    op = dict(b)
    got = misfits(b, op, sum(b.values()), vdd_branches(bad), TOTAL_BAND)
    assert len(got) == 1 and kind in got[0], got
    assert misfits(b, op, sum(b.values()), vdd_branches(net), TOTAL_BAND) == []


# ---- the case c-hand-supply ------------------------------------------------------------------------------------

def test_case_hand_supply_lands_within_the_band_of_the_transistor_and_the_old_count_does_not():
    case = yaml.safe_load(CASE.read_text())
    pt = case["point"]
    # the case's point is the spec's: tt, typical temperature and supply, the 1 kHz setting
    assert (pt["corner"], float(pt["temperature_c"]), float(pt["supply_v"])) == (TT.corner, TT.temp_c, TT.vdd_v)
    assert (pt["i_f_code"], pt["i_z_code"]) == (CODE_F, CODE_Z)
    t_total = float(case["transistor"]["i_vdd_a"])
    old = float(case["hand_seen_at_688aa5b"]["i_supply_a"])
    h = hand.supply_current_a(P, CODE_F, CODE_Z)
    assert abs(h / t_total - 1) <= TOTAL_BAND, (h, t_total)
    assert abs(old / t_total - 1) > TOTAL_BAND  # the count before issue 32 fails the same bar
    # the case's branches: the quiet feeds, the I_Z log diode LR (fed by BZ3 alone) and the lift diode LL, which
    # sinks the lift bias and the log diodes LX (BX3), LR (BZ3) and LC (the cosh copy MCO)
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    lift = b["bias.bxl"] + b["bias.bx3"] + b["bias.bz3"] + b["sc.mco"]
    mine = {"XBZ1": b["bias.bz1"], "XBZ2": b["bias.bz2"], "XBZ3": b["bias.bz3"], "XLR": b["bias.bz3"],
            "XLL": lift}
    for label, t in case["transistor"]["branch_id_a"].items():
        h_b = mine[label.split()[0]]
        assert 1 / BRANCH_FACTOR <= h_b / float(t) <= BRANCH_FACTOR, (label, h_b, t)


def test_the_datasheet_hand_column_is_the_branch_count_at_the_spec_setting():
    from ocfilter import datasheet
    col = datasheet.hand_column(P, 1.5)
    assert col["i_supply_a"] == pytest.approx(hand.supply_current_a(P, CODE_F, CODE_Z), rel=1e-12)
    assert col["i_supply_a"] != pytest.approx(hand.supply_current_a(P, 0, 0), rel=1e-3)


# ---- the count's own laws --------------------------------------------------------------------------------------

def test_the_dac_draws_every_cell_at_every_code():
    """A cell whose bit is 0 is dumped to vdd, one whose bit is 1 reaches vdd through its line's diode: both
    arrays and I_X's cells draw from vdd whatever the codes."""
    cells = 2 ** P.i_f_bits + 2 ** P.i_z_bits + P.i_x_units
    for cf in P.i_f_codes:
        for cz in P.i_z_codes:
            b = hand.supply_branches(P, cf, cz)
            dac = sum(v for k, v in b.items() if k.startswith("dac.")) + b["bias.bfd"] + b["bias.bzd"] + b["bias.bxd"]
            assert dac == pytest.approx(cells * P.i_unit_a, rel=1e-12), (cf, cz)
            assert b["bias.bfd"] == pytest.approx(P.i_f(cf)) and b["bias.bzd"] == pytest.approx(P.i_z(cz))


def test_the_count_carries_the_parameter_files_multipliers():
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    i_f, i_z, i_x = P.i_f(CODE_F), P.i_z(CODE_Z), P.i_x_a
    i_k = i_f * i_x / (2 * i_z)
    assert b["bias.bz1"] == pytest.approx(P.quiet_m * i_z) and P.quiet_m > 1
    assert b["bias.bxl"] == pytest.approx(P.lift_bias_m * i_x) and P.lift_bias_m > 1
    assert b["div.mi1"] == pytest.approx(P.ik_ratio * i_k) and P.ik_ratio > 1
    assert b["div.mpo"] == pytest.approx(i_k) and b["sc.mco"] == pytest.approx(2 * i_z)
    # unequal codes, both orders: I_F raises the count through BF1 and the K cell, I_Z through its copies
    lo, hi = hand.supply_current_a(P, 3, CODE_Z), hand.supply_current_a(P, 20, CODE_Z)
    assert lo < hi
    assert hand.supply_current_a(P, CODE_F, 2) < hand.supply_current_a(P, CODE_F, 12)
    # the lift bias is 40 x I_X of the ~446 nA: the largest single branch
    assert max(b, key=b.get) == "bias.bxl"


@pytest.mark.parametrize("cf,cz", [(32, 5), (-1, 5), (5, 16), (5, -1), (5.0, 5), (5, True)])
def test_bad_codes_are_refused(cf, cz):
    with pytest.raises(ValueError, match="DAC code"):
        hand.supply_branches(P, cf, cz)


# ---- the check's bars: just inside passes, just past fails, each side and each term ---------------------------

def _as_op(b):
    return {k: v for k, v in b.items() if k != "iref"}, sum(b.values())


@pytest.mark.parametrize("band", [TOTAL_BAND, CODES_BAND])
@pytest.mark.parametrize("side", [+1, -1])
def test_total_bar_just_inside_passes_and_just_past_fails(band, side):
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    vdd = vdd_branches(_netlist())
    op, total = _as_op(b)
    for margin, ok in ((-1e-4, True), (+1e-4, False)):
        r = 1 + side * (band + margin)  # hand / op
        got = misfits(b, op, total / r, vdd, band)
        assert (got == []) is ok, (side, margin, got)
        if not ok:
            assert len(got) == 1 and got[0].startswith("total:"), got


@pytest.mark.parametrize("key", ["bias.bxl", "div.mpo", "dac.df1"])
@pytest.mark.parametrize("side", [+1, -1])
def test_one_branch_just_past_its_factor_fails_while_the_rest_pass(key, side):
    b = hand.supply_branches(P, 0, 0)  # code 0: every dump switch carries its cells
    vdd = vdd_branches(_netlist())
    op, total = _as_op(b)
    assert b[key] > 0
    for margin, ok in ((-1e-4, True), (+1e-4, False)):
        bad = dict(op)
        bad[key] = b[key] * (BRANCH_FACTOR * (1 + margin)) ** side  # op above (side +1) or below the hand
        got = misfits(b, bad, total, vdd, CODES_BAND)
        assert (got == []) is ok, (key, side, margin, got)
        if not ok:
            assert len(got) == 1 and got[0].startswith(key + ":"), got


def test_an_idle_branch_just_past_its_leakage_fails():
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    vdd = vdd_branches(_netlist())
    op, total = _as_op(b)
    zero = [k for k, v in op.items() if v == 0]
    assert "dac.ipf2" in zero and len(zero) > 5
    for val, ok in ((IDLE_A * 0.999, True), (IDLE_A * 1.001, False)):
        got = misfits(b, {**op, "dac.ipf2": val}, total, vdd, TOTAL_BAND)
        assert (got == []) is ok, got


@pytest.mark.parametrize("garble", ["missing", "nan", "negative", "total nan", "total zero", "no iref"])
def test_a_garbled_op_or_count_fails(garble):
    b = hand.supply_branches(P, CODE_F, CODE_Z)
    vdd = vdd_branches(_netlist())
    op, total = _as_op(b)
    if garble == "missing":
        del op["sc.mcd"]
    elif garble == "nan":
        op["sc.mcd"] = math.nan
    elif garble == "negative":
        op["sc.mcd"] = -op["sc.mcd"]
    elif garble == "total nan":
        total = math.nan
    elif garble == "total zero":
        total = 0.0
    else:
        b = {k: v for k, v in b.items() if k != "iref"}
    assert misfits(b, op, total, vdd, TOTAL_BAND), garble


# ---- against the transistor view's op (ngspice) ----------------------------------------------------------------

OP_CASES = ([("landed", CODE_F, CODE_Z, TOTAL_BAND)]
            + [("landed", cf, cz, CODES_BAND) for cf, cz in EXTREME_CODES]
            + [(v, CODE_F, CODE_Z, TOTAL_BAND) for v in ("no lift bias", "quiet_m 4")])


@pytest.mark.spice
@pytest.mark.parametrize("variant,cf,cz,band", OP_CASES)
def test_hand_count_stands_for_the_transistor_op(variant, cf, cz, band, request):
    from ocfilter.benches import block
    p = P.replace(**VARIANTS[variant])
    if p == P and (cf, cz) == (CODE_F, CODE_Z):
        i_vdd, table = request.getfixturevalue("tt_setting_op")  # the same op the transistor tests read
    else:
        i_vdd, table = block.op_report(TT, cf, cz, p)
    op = {f"{r['block']}.{r['device']}": r["id_a"] for r in table}
    vdd = vdd_branches(_netlist(p))
    assert misfits(hand.supply_branches(p, cf, cz), op, i_vdd, vdd, band) == []
    # Kirchhoff at vdd: the VDD branches and I_REF are all the supply delivers
    kcl = sum(op[k] for k in vdd) + p.i_ref_at(TT.temp_c)
    assert kcl == pytest.approx(i_vdd, rel=KCL_REL), (kcl, i_vdd)
