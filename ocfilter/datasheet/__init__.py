"""The main job: characterise the block (hand analysis, behavioural view; later the transistor view)
against spec/ocfilter.yaml and write datasheet/ocfilter.md with its plots."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ocfilter import hand, params, parallel, points, provenance, spec
from ocfilter import agreement
from ocfilter.opt.area import hand_estimate_mm2, line_value as area_line_value
from ocfilter.unmet import not_measured
from ocfilter.benches.iz_sweep import AMP_REL as IZ_AMP, POWER_REL as IZ_POWER_REL
from ocfilter.model import Block, characterise as ch, multisine_freqs

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "datasheet"
OPT_SUMMARY = REPO / "reports" / "opt.json"  # written by make opt (ocfilter.opt.report)

AMPS_THD = (0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0)  # x I_X; 1x, 10x, 100x are the spec/seed points
AMPS_SNR = tuple(np.round(np.geomspace(0.1, 300, 16), 4))  # x I_X
SNR_SEEDS = (1, 2, 3, 4)


def _cond():
    c, figs = spec.load()
    code_f, code_z = spec.setting(c, params.load())
    return c, figs, code_f, code_z, float(c["test_tone_hz"]), tuple(c["noise_band_hz"])


# ----------------------------------------------------------------------------- hand column
def hand_column(p: params.Params, n_unit: float) -> dict:
    c, figs, code_f, code_z, f0, band = _cond()
    vt = p.n_loop * hand.ut_v()
    fc = [hand.cutoff_hz(p.i_f(k), p.c_int_f, p.n_loop) for k in p.i_f_codes]
    idle = hand.idle_noise_rms(i_f=p.i_f(code_f), i_x=p.i_x_a, i_z=p.i_z(code_z), c=p.c_int_f, vt=vt,
                               noise_excess=p.noise_excess, band=band)
    # largest signal: the ideal translinear integrator has no distortion, so the hand bound is the
    # weak-inversion edge of the loop devices, IC = Id/I_spec = 0.1 (Enz-Vittoz), a conservative proxy
    i_max = WI_EDGE_IC * p.i_spec_a
    dnl, inl = hand.dac_mismatch_3sigma(bits=p.i_f_bits, unit_w_um=p.unit_w_um, unit_l_um=p.unit_l_um,
                                        avt_mv_um=AVT_NFET_MV_UM, n_ut_v=n_unit * hand.ut_v())
    return {
        "fc_code0_hz": fc[0], "fc_code31_hz": fc[-1],
        "fc_step": worst([(f / p.fc_law_hz(k) - 1) * 100 for k, f in enumerate(fc)]),
        "dc_gain_db": 0.0,
        "thd_pct": None,
        "snr_max_db": hand.max_snr_db(p.c_int_f, vt),
        "dr_idle_db": 20 * math.log10(i_max / math.sqrt(2) / idle),
        "dac_dnl_lsb": dnl, "dac_inl_lsb": inl,
        "i_supply_a": hand.supply_current_a(p, code_f, code_z),
        "area_mm2": hand_estimate_mm2(p),
        "_idle_noise_a": idle,
    }


WI_EDGE_IC = 0.1
# Pelgrom coefficient of sky130_fd_pr__nfet_01v8 (sw_mm_vth0 in libs.tech/combined models_global.spice)
AVT_NFET_MV_UM = 3.356


# ----------------------------------------------------------------------------- behavioural column
def _task(args):
    kind, p, kw = args
    code_f, code_z = kw.get("code_f"), kw.get("code_z")
    b = Block.from_params(p, i_f_code=code_f, i_z_code=code_z)
    if kind == "fc":
        return ch.fc_hz(b)
    if kind == "dc":
        return ch.dc_gain_db(b)
    if kind == "thd":
        return ch.thd_pct(b, np.array(kw["amps"]) * b.i_x, kw["f0"])
    if kind == "snr":
        return ch.snr_db(b, np.array(kw["amps"]) * b.i_x, kw["f0"], kw["band"], seed=kw["seed"])
    if kind == "idle":
        return ch.idle_noise_rms(b, kw["band"])
    if kind == "iz":
        return ch.iz_sweep([b], amp=kw["amp"] * b.i_x, f0=kw["f0"], source=kw["source"],
                           power=(kw["rel"] * b.i_x) ** 2, band=kw["band"])[0]
    if kind == "bode":
        return ch.ac_response(b, b.fc_hz * np.geomspace(0.1, 10, 21))
    raise ValueError(kind)


def behavioural_column(p: params.Params) -> tuple[dict, dict]:
    """The system view a product team is handed (model.Block.from_params) at tt: the datasheet's Behavioural
    column and curves; its THD-limited input and max SNR measured as the transistor's are and as CI holds them
    to the agreement bars (ocfilter.agreement)."""
    c, figs, code_f, code_z, f0, band = _cond()
    fz = dict(code_f=code_f, code_z=code_z)
    tasks = [("fc", p, dict(code_f=k, code_z=code_z)) for k in p.i_f_codes]
    tasks += [("dc", p, dict(code_f=k, code_z=code_z)) for k in (0, code_f, 2**p.i_f_bits - 1)]
    tasks += [("thd", p, dict(fz, amps=AMPS_THD, f0=f0))]
    tasks += [("idle", p, dict(fz, band=band))]
    tasks += [("iz", p, dict(code_f=code_f, code_z=z, amp=IZ_AMP, f0=f0, source=s, rel=IZ_POWER_REL, band=band))
              for s in ("e2", "e3") for z in p.i_z_codes]
    tasks += [("snr", p, dict(code_f=code_f, code_z=z, amps=(IZ_AMP,), f0=f0, band=band, seed=1))
              for z in p.i_z_codes]
    tasks += [("bode", p, dict(code_f=k, code_z=code_z)) for k in (0, code_f, 2**p.i_f_bits - 1)]
    tasks += [("snr", p, dict(fz, amps=AMPS_SNR, f0=f0, band=band, seed=s)) for s in SNR_SEEDS]
    res = parallel.pmap(_task, tasks, "behavioural")
    it = iter(res)
    fc = [next(it) for _ in p.i_f_codes]
    dc = [next(it) for _ in range(3)]
    thd = next(it)
    idle = next(it)
    nz = len(p.i_z_codes)
    iz_e2 = np.array([next(it) for _ in range(nz)])
    iz_e3 = np.array([next(it) for _ in range(nz)])
    iz_snr = np.array([next(it)[0] for _ in range(nz)])
    bode = [next(it) for _ in range(3)]
    snr = np.mean([next(it) for _ in SNR_SEEDS], axis=0)
    # max SNR (spec snr_max_db): at the THD-limited input, searched and measured as on the transistor
    tt = points.nominal(c)
    _, searched = agreement.system_figures({tt.name: (tt, ("snr",), [])}, p, c, label="behavioural max SNR")
    top = searched[tt.name]
    amax, snr_max = top["a_max_rel"] * p.i_x_a, top["snr_max_db"]
    col = {
        "fc_code0_hz": fc[0], "fc_code31_hz": fc[-1],
        "fc_step": worst([(f / p.fc_law_hz(k) - 1) * 100 for k, f in enumerate(fc)]),
        "dc_gain_db": worst(dc),
        "thd_pct": float(thd[AMPS_THD.index(1.0)]),
        "snr_max_db": snr_max,
        "dr_idle_db": 20 * math.log10(amax / math.sqrt(2) / idle),
        "dac_dnl_lsb": None, "dac_inl_lsb": None, "i_supply_a": None, "area_mm2": None,
    }
    curves = dict(fc=fc, thd=thd, snr=snr, idle=idle, amax=amax, iz_e2=iz_e2, iz_e3=iz_e3, iz_snr=iz_snr,
                  bode=bode, snr_amax=snr_max)
    return col, curves


def worst(values):
    """The signed value with the largest magnitude."""
    return max(values, key=abs)


# ----------------------------------------------------------------------------- transistor columns
def transistor_tt(p: params.Params) -> tuple[dict, dict]:
    """The transistor view at tt / nominal supply / 27 C: all I_F codes (.ac), THD at the three levels,
    supply current (benches in ocfilter.benches.block)."""
    from ocfilter.benches import block
    from ocfilter.points import Point
    from ocfilter import corners

    c, figs, code_f, code_z, f0, band = _cond()
    pt = Point("tt", float(c["temperature_c"]["typical"]), float(c["supply_v"]["typical"]))
    fc = block.fc_dc(pt, list(p.i_f_codes), code_z, p)
    thd = block.thd(pt, corners.THD_AMPS, f0, code_f, code_z, p)
    i_sup, _ = block.op_report(pt, code_f, code_z, p)
    from ocfilter.benches import dac
    lin = dac.linearity(pt.corner, pt.temp_c, pt.vdd_v, p=p)
    res = {"point": {"corner": pt.corner, "temp_c": pt.temp_c, "vdd_v": pt.vdd_v}, "code_z": code_z,
           "fc": [{"code_f": r.code_f, "fc_hz": r.fc_hz, "dc_gain_db": r.dc_gain_db, "op": r.op} for r in fc],
           "thd_pct": dict(zip(map(str, corners.THD_AMPS), thd)), "i_supply_a": i_sup}
    # agreement with the behavioural view (issue 3 bars): fc of the analytic model built on each code's
    # op, and THD of the model built on the extracted static characteristic (1x and 10x I_X)
    fc_model = [ch.fc_hz(Block.from_op(p, r.op, pt.temp_c)) for r in fc]
    b_char = Block.from_params(p, i_f_code=code_f, i_z_code=code_z, temp_c=pt.temp_c).with_(
        char=block.characteristic(pt, code_f, code_z, p))
    amps = corners.THD_AMPS[:2]
    res["agree"] = {"fc_model_hz": fc_model, "thd_amps": list(amps),
                    "thd_extracted_pct": list(ch.thd_pct(b_char, [a * p.i_x_a for a in amps], f0)),
                    "fc_extracted_hz": ch.fc_hz(b_char), "code_f": code_f, "lag_q": b_char.char.lag_q}
    # noise (issue 4): .noise shares, THD-limited input, idle DR, SNR with the signal present
    from ocfilter.benches import noise
    # SNR at the THD-limited input only (it is the maximum: SNR rises with the input up to it, see
    # reports/noise.md for the curve); the idle transient rides along in the same parallel round
    res["noise"] = noise.summary(noise.at_point(pt, p, snr_fracs=(1.0,)))
    # the issue-4 bar: max SNR of the behavioural view on the extracted characteristic with the drawn
    # devices' noise (sized from this run's .noise), measured as on the transistor
    res["agree"]["snr_behavioural"] = noise.behavioural_snr(pt, p)
    figures = corners.figures(res, p)
    figures["dac_dnl_lsb"] = lin.worst_of_dacs("dnl")[0]
    figures["dac_inl_lsb"] = lin.worst_of_dacs("inl")[0]
    return figures, res


def post_layout_dac(summ: dict) -> tuple[dict, dict]:
    """The post-layout column's DNL / INL: per figure the signed value of largest magnitude of the points' and the
    Monte Carlo's worst (signoff.dnl_summary), with where. Pure: tests/test_selectors.py."""
    col, at = {}, {}
    for key, what in (("dac_dnl_lsb", "dnl"), ("dac_inl_lsb", "inl")):
        v, where = max((summ[f"{what}_points"], summ[f"{what}_mc"]), key=lambda c: abs(c[0]))
        col[key], at[key] = v, where
    return col, at


def post_layout(p: params.Params, out: Path) -> tuple[dict, dict, dict]:
    """The DAC laid out and signed off (ocfilter.signoff): layout and its picture, both DRC decks, LVS, the
    layout check, R+C extraction, and the dac_linearity bench on the R+C netlist at tt and the two extreme
    points and over the spec's Monte Carlo seeds. Returns (column, where, sign-off facts)."""
    from ocfilter import signoff as so
    drawn = so.layout(p=p, png=out / "layout_ocf_dac.png")
    m, k = so.run_drc(drawn)
    lv = so.run_lvs(drawn, p)
    chk = so.layout_check.check(drawn.gds, p=p)
    ext = so.run_pex(drawn)
    res = so.post_layout_dnl(ext["rc"].netlist, p=p)
    summ = so.dnl_summary(res)
    col, at = post_layout_dac(summ)
    facts = {"bbox_um": drawn.bbox_um, "dac_area_mm2": drawn.area_um2 * 1e-6, "drc_magic": m.total,
             "drc_klayout": k.total, "drc_klayout_proof": so.drc.proof_text(k), "lvs": lv, "check": chk, "extracted": ext,
             "points": res["points"], "mc": res["mc"], "summary": summ, "dummies": len(drawn.plan["dummies"])}
    # area: the area line's value, as the judge takes it (the bounding box of the DRC/LVS-clean top cell, or
    # "not measured" with the estimate beside it); an estimate is never a column
    a, where = area_line_value(p)
    if not_measured(a) is not None:
        facts["area_not_measured"] = a
    else:
        col["area_mm2"], at["area_mm2"] = a, where
    return col, at, facts


def layout_lines(facts: dict, figs: dict) -> list[str]:
    lv, chk = facts["lvs"], facts["check"]
    x1, y1, x2, y2 = facts["bbox_um"]
    lines = ["## Layout and post-layout figures (ocf_dac: unit-cell array, switches, inverters)", "",
             f"Drawn by `ocfilter/layout/dac.py` (Magic Tcl, the kit's device generators; `make layout`): "
             f"{x2 - x1:.1f} × {y2 - y1:.1f} µm = {facts['dac_area_mm2']:.5f} mm², common-centroid unit grid with "
             f"a full ring of dummy cells ({facts['dummies']}), a p-tap strip under every row and a p-tap guard "
             "ring (`reports/layout.md` has the grid). Sign-off in this run: "
             f"DRC Magic drc(full) {facts['drc_magic']} / KLayout sky130A_mr.drc ({facts['drc_klayout_proof']}) "
             f"{facts['drc_klayout']} markers; LVS {'clean (unique match, pins, no property errors)' if lv.clean else 'FAILED: ' + '; '.join(lv.reasons)}; "
             f"layout check {'pass' if chk.ok else 'FAIL: ' + '; '.join(chk.failures)}; R+C extraction "
             f"{facts['extracted']['rc'].resistors} R, {facts['extracted']['rc'].capacitors} C.", "",
             "Post-layout DNL / INL (LSB, end-point line, worst of the codes; the dac_linearity bench with the R+C "
             "netlist included in place of the rendered one):", "",
             "| point | I_F DNL | I_F INL | I_Z DNL | I_Z INL |", "|---|---|---|---|---|"]
    for r in facts["points"]:
        lines.append(f"| {r.corner} {r.temp_c:g} °C {r.vdd_v:g} V | {r.worst('i_f', 'dnl'):+.3f} | "
                     f"{r.worst('i_f', 'inl'):+.3f} | {r.worst('i_z', 'dnl'):+.3f} | {r.worst('i_z', 'inl'):+.3f} |")
    m = facts["mc"]
    lines += [f"| Monte Carlo, worst of {len(m.runs)} seeds (mc, 27 °C 1.2 V) | {m.worst('i_f', 'dnl'):+.3f} | "
              f"{m.worst('i_f', 'inl'):+.3f} | {m.worst('i_z', 'dnl'):+.3f} | {m.worst('i_z', 'inl'):+.3f} |", "",
              f"Limits: DNL {figs['dac_dnl_lsb'].limit_text()}, INL {figs['dac_inl_lsb'].limit_text()}.", "",
              "![layout of ocf_dac](layout_ocf_dac.png)", ""]
    return lines


# what the main job found under build/ and did not use (another design, no run stamp): printed in the datasheet
REFUSED: list[str] = []


def build_result(path: Path, p: params.Params, make: str):
    """A result file under build/ if it measured this design (its run stamp names this design_id), else None;
    a refused file is recorded in REFUSED with its reason (never used, never judged)."""
    data = _load(path)
    if data is None:
        return None
    why = provenance.check(data, p, f"`{_rel(path)}`")
    if why:
        REFUSED.append(f"{why}: not used (run `{make}`)")
        return None
    return data


def transistor_iz_sweep(p: params.Params | None = None) -> dict | None:
    """The I_Z experiment on the transistor view from the last `make noise` (build/noise/iz_sweep.json):
    16 decks of three copies, too long for the main job's CI run."""
    from ocfilter import spice as _spice
    return build_result(_spice.BUILD / "noise" / "iz_sweep.json", p or params.load(), "make noise")


def monte_carlo_runs(p: params.Params | None = None):
    """(DAC runs, block runs) of the last `make mc` of this design, or None."""
    from ocfilter import spice as _spice
    p = p or params.load()
    d = build_result(_spice.BUILD / "mc" / "dac.json", p, "make mc")
    b = build_result(_spice.BUILD / "mc" / "block.json", p, "make mc")
    if d is None or b is None:
        return None
    return d["mc"]["runs"], b["runs"]


DAC_FIGURES = ("dac_dnl_lsb", "dac_inl_lsb")


def _load(path: Path):
    import json
    return json.loads(path.read_text()) if path.is_file() else None


def carried(p: params.Params) -> dict:
    """The committed results of the last full runs (reports/corners.json, mc_block.json, mc_dac.json), each
    kept only if it measured this design (spice.design_id: netlist, parameter file, I_REF at the pin) over every condition the spec
    names; otherwise the reason it is not used. Returns {source: (data or None, reason)}."""
    from ocfilter import corners, mc, spice as _spice
    from ocfilter.mc import block as mc_block
    c, figs, *_ = _cond()
    did = _spice.design_id(p)
    seeds = points.spec_seeds(c)
    out = {}
    runs = {"corners": (corners.FIGURES, "make corners"), "mc_block": (mc_block.FIGURES, "make mc"),
            "mc_dac": (mc.FIGURES, "make mc")}
    for key, (path, make) in runs.items():
        data = _load(path)
        if data is None:
            out[key] = (None, f"no `{make}` results ({_rel(path)})")
        elif data.get("design_id") != did:
            out[key] = (None, f"`{_rel(path)}` measured another design ({data.get('design_id')}, this one {did}): "
                              f"run `{make}`")
        elif not isinstance(data.get("run"), dict) or provenance.check(data, p):
            out[key] = (None, f"`{_rel(path)}` names no run (command, design, commit, date): run `{make}`")
        else:
            out[key] = (data, "")
    d, _ = out["corners"]
    if d is not None:
        missing = {pt.name for pt in points.corner_points(c)} - {_name(x["point"]) for x in d["points"]}
        if missing:
            out["corners"] = (None, f"the corner run lacks {len(missing)} of the spec's points, e.g. {sorted(missing)[0]}")
    d, _ = out["mc_block"]
    if d is not None and list(d["seeds"]) != seeds:
        out["mc_block"] = (None, f"the Monte Carlo ran seeds {d['seeds'][:3]}..., the spec's are {seeds[0]}..{seeds[-1]}")
    d, _ = out["mc_dac"]
    if d is not None:
        want = {pt.corner for pt in points.corner_points(c, mim=False)}
        if list(d["seeds"]) != seeds or not want <= set(d["corners"]):
            out["mc_dac"] = (None, "the DAC Monte Carlo does not cover the spec's seeds and FET corners")
    return out


def _name(pt: dict) -> str:
    from ocfilter.points import Point
    return Point(pt["corner"], pt["temp_c"], pt["vdd_v"]).name


def _at(pt: dict) -> str:
    return f"{pt['corner']} {pt['temp_c']:g} °C {pt['vdd_v']:g} V"


def worst_corner(p: params.Params, runs: dict) -> tuple[dict, dict, int]:
    """Worst value per figure over the carried corner run (all the spec's points), with where; the DAC's
    DNL/INL over its corners from the carried DAC run."""
    c, figs, *_ = _cond()
    val, at = {}, {}
    d, _ = runs["corners"]
    for r in (d or {}).get("points", []):
        for k, v in r["figures"].items():
            if k not in val or figs[k].margin(v) < figs[k].margin(val[k]):
                val[k], at[k] = v, _at(r["point"])
    d, _ = runs["mc_dac"]
    if d is not None:
        summ = d["summary"]
        for k, what in (("dac_dnl_lsb", "dnl"), ("dac_inl_lsb", "inl")):
            cands = [(summ[f"{x}_{what}"]["corner_worst"], f"{x} DAC, {summ[f'{x}_{what}']['corner_at']}")
                     for x in ("i_f", "i_z")]
            val[k], at[k] = max(cands, key=lambda x: abs(x[0]))
    return val, at, len((runs["corners"][0] or {}).get("points", []))


def monte_carlo(p: params.Params, runs: dict) -> tuple[dict, dict, int]:
    """Worst of the carried Monte Carlo per figure, with its seed: the whole block and the DACs."""
    c, figs, *_ = _cond()
    val, at, n = {}, {}, 0
    d, _ = runs["mc_block"]
    if d is not None:
        n = len(d["dies"])
        for die in d["dies"]:
            for k, v in die["figures"].items():
                if k not in val or figs[k].margin(v) < figs[k].margin(val[k]):
                    val[k], at[k] = v, f"seed {die['seed']}"
    d, _ = runs["mc_dac"]
    if d is not None:
        summ = d["summary"]
        for k, what in (("dac_dnl_lsb", "dnl"), ("dac_inl_lsb", "inl")):
            val[k], at[k] = max(((summ[f"{x}_{what}"]["mc_worst"], f"{x} DAC") for x in ("i_f", "i_z")),
                                key=lambda x: abs(x[0]))
    return val, at, n


def not_judged(fig, runs: dict) -> str | None:
    """Why a figure cannot be judged from this run: a condition the spec holds it over that neither this run
    nor a carried full run of this design measured; None if it can be."""
    dac = fig.name in DAC_FIGURES
    why = []
    if set(fig.over) & {"corners", "supply_v", "temperature_c"}:
        d, reason = runs["mc_dac" if dac else "corners"]
        if d is None:
            why.append(reason)
    if "monte_carlo" in fig.over:
        d, reason = runs["mc_dac" if dac else "mc_block"]
        if d is None:
            why.append(reason)
    return "; ".join(dict.fromkeys(why)) or None


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def worst_corner_fc_agreement():
    """(points, worst fc error %, code, where) of transistor vs behavioural-on-op over the last corner run."""
    import json
    from ocfilter import spice as _spice

    p = params.load()
    data = build_result(_spice.BUILD / "corners" / "corners.json", p, "make corners")
    if data is None:
        return None
    runs = data["points"]
    if {_name(r["point"]) for r in runs} != {pt.name for pt in points.corner_points(_cond()[0])}:
        return None  # a run over other conditions than the spec's: no claim from it
    codes = {0, 2 ** p.i_f_bits // 2 - 1, 2 ** p.i_f_bits - 1, _cond()[2]}  # ends, middle, the 1 kHz code
    cases = [(r["point"], x) for r in runs for x in r["fc"] if x["code_f"] in codes]
    from ocfilter.benches import mim
    c_ratio = mim.c_ratio({pt["corner"] for pt, _ in cases}, p)  # the model takes the corner's MIM too
    blocks = [Block.from_op(p, x["op"], pt["temp_c"], c_ratio[pt["corner"]]) for pt, x in cases]
    model = parallel.pmap(ch.fc_hz, blocks, "fc agreement over corners")
    return (len(runs),) + largest_fc_error(cases, model) + (sorted(codes),)


def largest_fc_error(cases, model) -> tuple[float, int, str]:
    """(signed fc error %, I_F code, where) of largest magnitude of the transistor's fc against the model's over
    the (point, fc row) cases. Pure: tests/test_selectors.py."""
    worst = None
    for (pt, x), m in zip(cases, model):
        e = (x["fc_hz"] / m - 1) * 100
        if worst is None or abs(e) > abs(worst[0]):
            worst = (e, x["code_f"], f"{pt['corner']} {pt['temp_c']:g} °C {pt['vdd_v']:g} V")
    return worst


def views_agreement(p: params.Params, beh_col: dict, curves: dict, tr_res: dict, runs: dict) -> list:
    """The system view (the Behavioural column) against the transistor view, as CI holds them
    (ocfilter.agreement): tt from this run; the judge's other points from the carried corner run (fc at codes 0
    and 31, the codes it keeps; THD at 1 x I_X; max SNR), with the system view run there; none without it."""
    c, figs, code_f, code_z, f0, band = _cond()
    tt, top = points.nominal(c).name, 2 ** p.i_f_bits - 1
    fc_tr = {r["code_f"]: r["fc_hz"] for r in tr_res["fc"]}
    codes = (0, code_f, top)
    tr = {tt: {"fc": {k: fc_tr[k] for k in codes}, "thd": tr_res["thd_pct"]["1.0"],
               "snr": tr_res["noise"]["snr_max_db"]}}
    model = {tt: {"fc": {k: curves["fc"][k] for k in codes}, "thd": beh_col["thd_pct"], "snr": beh_col["snr_max_db"]}}
    d, _ = runs["corners"]
    if d is not None:
        by = {_name(x["point"]): x["figures"] for x in d["points"]}
        keys = {"thd": "thd_pct", "snr": "snr_max_db"}
        far = {name: {x: ({0: by[name]["fc_code0_hz"], top: by[name]["fc_code31_hz"]} if x == "fc"
                          else by[name][keys[x]]) for x in figs_at}
               for name, (_, figs_at) in agreement.judge_points(c).items() if name != tt}
        got, _ = agreement.system_figures(agreement.wants_like(far, c), p, c, label="system view, judge's points")
        tr.update(far)
        model.update(got)
    return agreement.compare(model, tr)


def views_lines(items: list, corner_run: bool) -> list[str]:
    """The agreement section: which view a product team is handed, every compared item against its bar, and
    where the view agrees and where it does not (from the items, nothing typed)."""
    names = {"fc": "fc", "thd": "THD at 1 × I_X", "snr": "max SNR"}
    units = {"fc": "Hz", "thd": "%", "snr": "dB"}
    lines = ["## Agreement of the system view and the transistor view", "",
             "The system view a product team is handed is the behavioural model `ocfilter.model.Block.from_params` "
             "(the Behavioural column): numpy only, fed by the parameter file and what the block's pins and the kit "
             "give at the point (the I_F and I_Z codes, the PTAT I_REF at its pin, the temperature, the MIM "
             "corner's capacitance); it has no FET corner and no supply. Nothing in it is taken from a transistor "
             "run of the block. The requirements' proof holds it to the transistor view: fc within "
             f"{agreement.bar_text('fc')}, THD within {agreement.bar_text('thd')}, max SNR within "
             f"{agreement.bar_text('snr')}. "
             "CI decides each bar at tt and the judge's points on the judge's own run "
             "(tests/test_views_agreement.py), and a miss is a row of the one unmet list (`views_agree_fc`, "
             "`views_agree_thd`, `views_agree_snr`). Here: tt from this run" +
             (", the judge's other points from the committed corner run (fc at codes 0 and 31, the codes it keeps)."
              if corner_run else "; the judge's other points are not here (no corner run of this design)."), "",
             "| figure | point | system view | transistor | difference | bar | verdict |", "|---|---|---|---|---|---|---|"]
    for it in items:
        what = names[it.figure] + ("" if it.code is None else f", code {it.code}")
        diff = f"{100 * it.error:+.1f} %" if it.figure == "fc" else f"{it.error:+.1f} dB"
        u = units[it.figure]
        lines.append(f"| {what} | {it.point} | {it.model:.4g} {u} | {it.transistor:.4g} {u} | {diff} | "
                     f"{agreement.bar_text(it.figure)} | "
                     f"{'met' if it.ok else '**MISSED**'} |")
    good = [f"{names[it.figure]}{'' if it.code is None else f' code {it.code}'} at {it.point}" for it in items if it.ok]
    bad = [f"{names[it.figure]}{'' if it.code is None else f' code {it.code}'} at {it.point}" for it in items
           if not it.ok]
    lines += ["", "Where the system view agrees (within its bar): " + ("; ".join(good) or "nowhere") + ".",
              "Where it does not: " + ("; ".join(bad) or "nowhere") + ". There a product team takes the transistor "
              "view's figure from this datasheet (its TT, worst-corner and Monte Carlo columns), not the system "
              "view's.", ""]
    return lines


def extracted_lines(tr_res: dict) -> list[str]:
    """The extracted view at tt (a model built on this run's own op and tables): a check of the extraction, not
    the views' agreement."""
    ag = tr_res["agree"]
    errs = [(r["fc_hz"] / m - 1) * 100 for r, m in zip(tr_res["fc"], ag["fc_model_hz"])]
    k = max(range(len(errs)), key=lambda i: abs(errs[i]))
    wc = worst_corner_fc_agreement()
    wc_txt = "" if wc is None else (f"; over the {wc[0]} points of the last corner run the worst is {wc[1]:+.1f} %, "
                                    f"code {wc[2]} at {wc[3]}, over I_F codes {', '.join(map(str, wc[4]))}")
    lines = ["### The extracted view: a model built on the transistor's own run (tt)", "",
             "Not the view a product team is handed: it needs the transistor view and ngspice, and it is fed by "
             "the same run it is compared with, so it checks the extraction and the model's structure, not the "
             "agreement of the views.", "",
             f"- fc, every I_F code, the cutoff law on each code's transistor op (n, U_T, C, bias currents: "
             f"`Block.from_op`): worst {errs[k]:+.1f} % at code {tr_res['fc'][k]['code_f']} (±10 %{wc_txt}).",
             "- THD, the behavioural dynamics on the transistor's extracted characteristic (`benches.block."
             "characteristic`: capacitor and output current over state × input, and the i_ma mirror's lag):", "",
             "| input peak | transistor THD (%) | extracted view THD (%) | difference (dB) | within 3 dB |",
             "|---|---|---|---|---|"]
    for a, tm in zip(ag["thd_amps"], ag["thd_extracted_pct"]):
        tt = tr_res["thd_pct"][str(float(a))]
        db = 20 * math.log10(tm / tt)
        lines.append(f"| {a:g} × I_X | {tt:.3g} | {tm:.3g} | {db:+.1f} | {'yes' if abs(db) < 3 else '**no**'} |")
    lines += ["", "The system view (ideal splitter and dividers, EKV sinh loop) under-predicts THD (the table above). The "
              "extracted view holds the drawn loops' static second-order effects (two tables over state × input) "
              "and one dynamic one: the pfet mirror that copies the divider current i_ma into the capacitor "
              "(divider MPD/MPO, W/L = 1/20 at ~1 nA) is itself a log-domain first-order stage. Its gate node "
              "(C_m ≈ 0.1 pF) takes C_m n_p U_T d(ln i_ma)/dt of the capacitor current, with a time constant "
              f"that follows the class-AB current, so the error is non-linear; C_m n_p U_T = {ag.get('lag_q', 0) * 1e15:.2f} fC "
              "comes from this run's op (BSIM4 capacitances of the node, n_p of the diode). Without it the static "
              "view is 5–6 dB off at 1 × I_X (issue 14's design; 3–4 dB before it), in opposite directions at tt "
              "and ss −40 °C (tests/test_transistor.py holds that the lag is what closes the gap); located by "
              "loading each internal node of the transistor view with 0.3 pF in turn (only this node turned the "
              "2nd harmonic's phase, by 140°). The I_k copy MID→MI1/MI2 lags too (~9 µs at 10 × I_X, "
              "reports/thd_loops.md) and is not in the view.",
              f"- The extracted view's fc at the 1 kHz setting: {ag['fc_extracted_hz']:.0f} Hz (transistor "
              f"{next(r['fc_hz'] for r in tr_res['fc'] if r['code_f'] == ag['code_f']):.0f} Hz)."]
    return lines


def noise_lines(tr_res: dict, beh_col: dict, figs: dict, curves: dict, i_x: float, p_ispec: float) -> list[str]:
    """Transistor-view noise at tt (benches.noise): where the idle noise comes from, SNR versus input,
    and the SNR agreement bar of issue 4 against the behavioural view."""
    nz = tr_res["noise"]
    tot = nz["idle_noise_a"]
    be = tr_res["agree"]["snr_behavioural"]
    d_snr = be["snr_max_db"] - nz["snr_max_db"]
    lines = ["", "## Noise of the transistor view (tt)", "",
             f"- Idle output noise (.noise, noise band): {tot * 1e12:.2f} pA rms; the "
             f"device-noise transient (fixed-seed streams on the devices holding {100 * nz['covered']:.2f} % of it) "
             f"gives {nz['idle_tran_a'] * 1e12:.2f} pA rms. By block: " +
             ", ".join(f"{b} {v * 1e12:.1f} pA ({100 * v * v / tot ** 2:.0f} %)" for b, v in nz["by_block"].items()) + ".",
             f"- THD reaches 1 % at {nz['a_max_rel']:.2f} × I_X (behavioural: see above), so the idle-noise DR is "
             f"{nz['dr_idle_db']:.1f} dB (spec ≥ {figs['dr_idle_db'].minimum:g} dB).",
             "- SNR with the signal present: " + ", ".join(f"{a:g} × I_X: {s:.1f} dB" for a, s, _ in nz["snr"]) +
             f"; max {nz['snr_max_db']:.1f} dB (spec ≥ {figs['snr_max_db'].minimum:g} dB).",
             f"- The extracted view (the transistor's own characteristic with the drawn devices' noise, a check of "
             f"the extraction): {be['snr_max_db']:.1f} dB (THD-limited input {be['a_max_rel']:.2f} × I_X, idle noise "
             f"{be['idle_noise_a'] * 1e12:.2f} pA), transistor {nz['snr_max_db']:.1f} dB: {d_snr:+.1f} dB "
             f"({'within' if abs(d_snr) <= 1.5 else '**outside**'} 1.5 dB). The system view (Behavioural column) gives "
             f"{beh_col['snr_max_db']:.1f} dB: the agreement section above.",
             "",
             "The extracted view: the static tables and mirror lag of the THD bar, plus each drawn device's noise "
             "injected where it acts (input node, capacitor, output, or the sinh exponent), its PSD sized so that "
             "at idle it gives the output noise .noise gives it and scaled in time with the current it carries "
             "(`benches.noise.DEVICE_NOISE_MAP`). So the bar tests what is not calibrated: the THD-limited input "
             "the view finds and how the noise grows with the class-AB signal "
             f"({nz['snr'][-1][2] * 1e12:.1f} pA at the THD-limited input against {tot * 1e12:.1f} pA idle on the "
             "transistor).",
             "",
             f"Why the system view is {beh_col['snr_max_db'] - nz['snr_max_db']:.0f} dB more optimistic: (1) not the idle "
             f"noise: the system view's {curves['idle'] * 1e12:.2f} pA against the transistor's {tot * 1e12:.2f} pA "
             "(issue 14's quiet bias took the I_Z chain -- log diode LR, the I_Z line and the sinh cells' forced "
             "sides, ~65 % of the idle power before -- down to the class-AB output's own quiescent shot noise, the "
             "sinh loop's output copies and the output mirror: the sc and out rows above). (2) The transistor "
             f"reaches 1 % THD at {nz['a_max_rel']:.1f} × I_X, the system view at {curves['amax'] / i_x:.1f} ×: "
             "the loop devices run in moderate inversion at the class-AB peaks (tens of nA against "
             f"I_spec = {p_ispec * 1e9:.0f} nA: their V_GS exceeds the exponential law by ≈ n U_T √(I/I_spec)), the "
             "translinear products err between devices at different drain and source potentials, the reference "
             "vr moves against lift through the log diode's back gate, and at −40 °C 1.1 V the cascodes into the "
             "pfet diodes run out of headroom (`make loops`, reports/thd_loops.md, ranks the loops). The system "
             "view has EKV only in the sinh loop. (3) The noise grows with the class-AB signal "
             f"({nz['snr'][-1][2] / tot:.1f} × the idle noise at the THD-limited input)."]
    it = curves.get("iz_tr")
    if it:
        lines += ["", f"I_Z experiment (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 9, 10) on the transistor view ({it['point']}, last `make noise`, "
                  "plot `iz_tradeoff.png`): a 12-sine multisine injected across the integrating capacitor (e2) or into "
                  f"the cosh mirror (e3) with a {IZ_AMP:g} × I_X tone; e2's output noise falls as I_Z falls, e3's "
                  f"rises; smallest e2+e3 at I_Z code {it['optimum_code']} (behavioural: code "
                  f"{it['behavioural_optimum_code']}); the chosen code is {tr_res.get('code_z', '—')}. Table in "
                  "reports/noise.md."]
    else:
        lines += ["", "I_Z experiment on the transistor view: not in this build (run `make noise`)."]
    return lines


# ----------------------------------------------------------------------------- plots
def plots(p: params.Params, curves: dict, out: Path) -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    c, figs, code_f, code_z, f0, band = _cond()
    files = {}

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(out / name, dpi=80)
        plt.close(fig)
        files[name.split(".")[0]] = name

    # Bode
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for (f, h), k in zip(curves["bode"], (0, code_f, 2**p.i_f_bits - 1)):
        fh = hand.cutoff_hz(p.i_f(k), p.c_int_f, p.n_loop)
        ff = np.geomspace(f[0], f[-1], 200)
        l, = a1.semilogx(f, 20 * np.log10(np.abs(h)), "o", ms=4, label=f"code {k} behavioural")
        a1.semilogx(ff, -10 * np.log10(1 + (ff / fh) ** 2), "-", color=l.get_color(), lw=1, label=f"code {k} hand")
        a2.semilogx(f, np.degrees(np.angle(h)), "o", ms=4, color=l.get_color())
        a2.semilogx(ff, -np.degrees(np.arctan(ff / fh)), "-", color=l.get_color(), lw=1)
    a1.set_ylabel("|H| (dB)"); a1.grid(True, which="both", alpha=.3); a1.legend(fontsize=7)
    a2.set_ylabel("phase (deg)"); a2.set_xlabel("frequency (Hz)"); a2.grid(True, which="both", alpha=.3)
    a1.set_title("Bode: I_out/I_in, I_F codes 0, 5, 31")
    save(fig, "bode.png")

    # fc vs code
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    codes = np.arange(2**p.i_f_bits)
    ax.semilogy(codes, curves["fc"], "o", ms=4, label="behavioural (-3 dB)")
    ax.semilogy(codes, [hand.cutoff_hz(p.i_f(k), p.c_int_f, p.n_loop) for k in codes], "-", label="hand law")
    law = np.array([p.fc_law_hz(int(k)) for k in codes])
    ax.fill_between(codes, law * 0.85, law * 1.15, alpha=.15, label="fc_step: the design's law +-15 %")
    # the specification's range: the lowest code at or below its maximum, the highest at or above its minimum
    ax.plot([0], [figs["fc_code0_hz"].maximum], "rv", ms=7, label=f"spec: code 0 <= {figs['fc_code0_hz'].maximum:g} Hz")
    ax.plot([codes[-1]], [figs["fc_code31_hz"].minimum], "r^", ms=7,
            label=f"spec: code {codes[-1]} >= {figs['fc_code31_hz'].minimum:g} Hz")
    ax.set_xlabel("I_F code"); ax.set_ylabel("fc (Hz)"); ax.grid(True, which="both", alpha=.3); ax.legend(fontsize=8)
    save(fig, "fc_vs_code.png")

    # THD vs amplitude
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.loglog(AMPS_THD, curves["thd"], "o-", label=f"behavioural, {f0:g} Hz, fc code {code_f}")
    ax.loglog([1, 10, 100], [0.12, 2.0, 10.0], "s", mfc="none", label="Serdijn et al., Design of High Dynamic Range Fully Integratable Translinear Filters, Figs. 6-8 (bipolar, integrator)")
    tr = curves.get("tr")
    if tr:
        ta = sorted(float(k) for k in tr["thd_pct"])
        ax.loglog(ta, [tr["thd_pct"][str(a)] for a in ta], "D", color="C3", label="transistor (tt)")
        ag = tr["agree"]
        ax.loglog(ag["thd_amps"], ag["thd_extracted_pct"], "x", color="C2", ms=8, label="behavioural, extracted view")
    ax.axhline(figs["thd_pct"].maximum, color="r", ls="--", lw=1, label="spec limit at 1x I_X")
    ax.set_xlabel("input peak / I_X"); ax.set_ylabel("THD (%)"); ax.grid(True, which="both", alpha=.3)
    ax.legend(fontsize=7)
    save(fig, "thd_vs_amplitude.png")

    # SNR vs input
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    a = np.array(AMPS_SNR)
    ax.semilogx(a, curves["snr"], "o-", label=f"behavioural (mean of {len(SNR_SEEDS)} seeds)")
    lim = hand.max_snr_db(p.c_int_f, p.n_loop * hand.ut_v())
    ax.axhline(lim, color="k", ls=":", label=f"Translinear filters: dynamic range and maximal SNR, eq. (4): C n U_T/q = {lim:.1f} dB")
    ax.axhline(figs["snr_max_db"].minimum, color="r", ls="--", lw=1, label="spec minimum")
    ax.semilogx(a[:4], curves["snr"][0] + 20 * np.log10(a[:4] / a[0]), "k-", lw=.8, label="20 dB/decade")
    ax.axvline(curves["amax"] / p.i_x_a, color="g", ls="-.", lw=1, label=f"THD = {figs['thd_pct'].maximum:g} %")
    if tr:
        nz, be = tr["noise"], tr["agree"]["snr_behavioural"]
        ax.semilogx([x[0] for x in nz["snr"]], [x[1] for x in nz["snr"]], "D", color="C3",
                    label="transistor, device-noise transient (tt)")
        ax.semilogx([be["a_max_rel"]], [be["snr_max_db"]], "x", color="C2", ms=8,
                    label="behavioural, extracted view at its THD limit")
    ax.set_xlabel("input peak / I_X"); ax.set_ylabel(f"SNR (dB), {band[0]:g} Hz-{band[1] / 1e3:g} kHz")
    ax.grid(True, which="both", alpha=.3); ax.legend(fontsize=7)
    save(fig, "snr_vs_input.png")

    # I_Z trade-off
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    iz = np.array([p.i_z(z) for z in p.i_z_codes])
    h2, h3 = hand_iz_curves(p, iz)
    a1.loglog(iz * 1e9, curves["iz_e2"] * 1e12, "o", label="behavioural, multisine at e2")
    a1.loglog(iz * 1e9, curves["iz_e3"] * 1e12, "s", label="behavioural, multisine at e3")
    a1.loglog(iz * 1e9, h2 * 1e12, "-", color="C0", label="hand eq. (35)")
    a1.loglog(iz * 1e9, h3 * 1e12, "-", color="C1", label="hand eq. (35)")
    if curves.get("iz_tr"):
        it = curves["iz_tr"]
        a1.loglog(np.array(it["i_z_a"]) * 1e9, np.array(it["e2_a"]) * 1e12, "D", mfc="none", color="C0",
                  label=f"transistor ({it['point']}), e2")
        a1.loglog(np.array(it["i_z_a"]) * 1e9, np.array(it["e3_a"]) * 1e12, "D", mfc="none", color="C1",
                  label=f"transistor ({it['point']}), e3")
    a1.set_ylabel("output noise (pA rms)"); a1.grid(True, which="both", alpha=.3); a1.legend(fontsize=7)
    a1.set_title(f"I_Z trade-off, tone {IZ_AMP:g} x I_X at {f0:g} Hz\n(Serdijn et al., Design of High Dynamic Range Fully Integratable Translinear Filters, Figs. 9, 10)")
    a2.semilogx(iz * 1e9, curves["iz_snr"], "o-", label="behavioural SNR, device noise")
    a2.axvline(p.i_z() * 1e9, color="k", ls=":", label=f"chosen I_Z (code {p.i_z_code})")
    a2.set_xlabel("I_Z (nA)"); a2.set_ylabel("SNR (dB)"); a2.grid(True, which="both", alpha=.3)
    a2.legend(fontsize=7)
    save(fig, "iz_tradeoff.png")

    # Monte Carlo (the last `make mc`: build/mc/dac.json, build/mc/block.json), if there is one
    if curves.get("mc"):
        save(plot_monte_carlo(curves["mc"], figs, p), "monte_carlo.png")
    return files


def plot_monte_carlo(mc, figs, p):
    """DAC DNL/INL of every seed and code, and histograms of the whole block's fc error and DC gain."""
    import matplotlib.pyplot as plt

    dacs, blk = mc
    fig, axs = plt.subplots(2, 3, figsize=(10, 5.6))
    for col, d in enumerate(("i_f", "i_z")):
        for r in dacs:
            axs[0, col].plot(range(1, len(r[d]["dnl"]) + 1), r[d]["dnl"], lw=.6, alpha=.6)
            axs[1, col].plot(range(len(r[d]["inl"])), r[d]["inl"], lw=.6, alpha=.6)
        axs[0, col].set_title(f"{d.upper()} DAC, {len(dacs)} seeds", fontsize=9)
        for row, lim, lab in ((0, figs["dac_dnl_lsb"].maximum, "DNL (LSB)"), (1, figs["dac_inl_lsb"].maximum,
                                                                               "INL (LSB, end-point)")):
            axs[row, col].axhline(lim, color="r", ls="--", lw=.8)
            axs[row, col].axhline(-lim, color="r", ls="--", lw=.8)
            axs[row, col].set_ylabel(lab, fontsize=8); axs[row, col].grid(alpha=.3)
        axs[1, col].set_xlabel("code", fontsize=8)
    for ax, (vals, lo, hi, lab) in zip((axs[0, 2], axs[1, 2]), (
            ([100 * (f["fc_hz"] / p.fc_law_hz(f["code_f"]) - 1) for r in blk for f in r["fc"]],
             figs["fc_step"].minimum, figs["fc_step"].maximum, "fc error vs the design's law (fc_step), codes 0/5/31 (%)"),
            ([f["dc_gain_db"] for r in blk for f in r["fc"]], figs["dc_gain_db"].minimum,
             figs["dc_gain_db"].maximum, "DC gain, codes 0/5/31 (dB)"))):
        ax.hist(vals, bins=15, alpha=.7)
        ax.axvline(lo, color="r", ls="--", lw=.8); ax.axvline(hi, color="r", ls="--", lw=.8)
        ax.set_xlabel(lab, fontsize=8); ax.set_ylabel("dies × codes", fontsize=8); ax.grid(alpha=.3)
    axs[0, 2].set_title(f"whole block, {len(blk)} dies (tt, 27 °C, 1.2 V)", fontsize=9)
    return fig


def hand_iz_curves(p: params.Params, iz):
    """Hand prediction of the Figs. 9/10 experiment: each of the 12 multisine tones (power P/12) is
    referred to the integrator input with eq. (35)'s gamma/delta (iz_tradeoff) and low-pass filtered."""
    c, figs, code_f, code_z, f0, band = _cond()
    i_f = p.i_f(code_f)
    vt = p.n_loop * hand.ut_v()
    fc = hand.cutoff_hz(i_f, p.c_int_f, p.n_loop)
    amp_out = IZ_AMP * p.i_x_a / math.hypot(1, f0 / fc)
    tones = multisine_freqs()
    h2 = np.zeros(len(iz)); h3 = np.zeros(len(iz))
    power = (IZ_POWER_REL * p.i_x_a) ** 2 / tones.size
    for ft in tones:
        g = 1 / (1 + (ft / fc) ** 2)
        a, b = hand.iz_tradeoff(iz, a=amp_out, f0_hz=f0, c=p.c_int_f, vt=vt, i_f=i_f,
                                s_i2=power, s_i3=power)
        h2 += a * g; h3 += b * g
    return np.sqrt(h2), np.sqrt(h3)


# ----------------------------------------------------------------------------- the document
def _fmt(v, unit):
    if v is None:
        return "—"
    if isinstance(v, str):
        return v
    if unit == "A":
        return f"{v * 1e9:.1f} nA"
    if unit == "mm^2":
        return f"{v:.4f} mm²"
    if abs(v) >= 1000:
        return f"{v:,.0f} {unit}"
    return f"{v:.3g} {unit}"


def _margin(fig, v):
    if v is None:
        return None
    return fig.margin(v)


def worst_margin(fig, values) -> float | None:
    """The smallest margin of the values that were measured (None: none was): the datasheet's judged margin.
    Pure: tests/test_selectors.py."""
    ms = [m for m in (_margin(fig, v) for v in values) if m is not None]
    return min(ms) if ms else None


def _rel_margin(fig, v):
    m = _margin(fig, v)
    if m is None:
        return math.inf
    return m / fig.scale


def opt_lines(summary: Path, out: Path) -> list[str]:
    """The last area study's outcome (reports/opt.json, written by make opt), if one was run."""
    if not summary.is_file():
        return ["", "## Area optimisation", "", "No `make opt` study has been reported yet (`reports/opt.json`).", ""]
    import json
    s = json.loads(summary.read_text())
    why = provenance.check(s, params.load(), "the last study")
    if why:
        return ["", "## Area optimisation", "", f"Not of this design: {why}. {s.get('stale', '')} Its figures are not "
                "repeated here (`reports/opt.md` keeps them, marked stale).", ""]
    start = s["start"]
    lines = ["", "## Area optimisation (last `make opt`: `reports/opt.md`)", "",
             f"{s['n_trials']} trials of the optuna study `{s['study']}` (area = the hand estimate, minimised against "
             "every spec line on the transistor benches; stages nominal → extremes → noise → mc → corners)."]
    best = s["best_feasible"]
    if best:
        lines.append(f"Best feasible design: trial {best['trial']}, {best['area_mm2']:.5f} mm² "
                     f"({100 * (1 - best['area_mm2'] / start['area_mm2']):+.1f} % against the hand-sized start).")
    else:
        lines.append("**No feasible design was found**: the parameter file keeps the hand-sized design. Smallest "
                     "design that passed each stage:")
    lines += ["", "| passed up to | trial | area (mm²) | vs start | stopped at |", "|---|---|---|---|---|"]
    for stage, r in s["best_by_stage"].items():
        if r:
            lines.append(f"| {stage} | {r['trial']} | {r['area_mm2']:.5f} | "
                         f"{100 * (r['area_mm2'] / start['area_mm2'] - 1):+.1f} % | "
                         f"{(r['stopped'] or '—') + (': ' + r['reason'] if r['stopped'] else '')} |")
    if (out / "opt_tradeoff.png").is_file():
        lines += ["", "![opt_tradeoff](opt_tradeoff.png)"]
    return lines + [""]


def carried_files(runs: dict) -> list[tuple[Path, dict]]:
    """(path, data) of the carried committed runs that are used (they name their run)."""
    from ocfilter import corners, mc
    from ocfilter.mc import block as mc_block
    paths = {"corners": corners.FIGURES, "mc_block": mc_block.FIGURES, "mc_dac": mc.FIGURES}
    return [(paths[k], d) for k, (d, _) in runs.items() if d is not None]


def write(p, hand_col, beh_col, curves, files, out: Path, n_unit: float,
          tr_col: dict, tr_res: dict, wc_col: dict, wc_at: dict, n_corners: int, mc_col: dict, mc_at: dict,
          n_mc: int, pl_col: dict, pl_at: dict, pl_facts: dict, runs: dict, stamp: dict, views: list):
    c, figs, code_f, code_z, f0, band = _cond()

    def tr_worst(k):
        return min(_rel_margin(figs[k], col.get(k)) for col in (tr_col, wc_col, mc_col, pl_col))

    judged_note = [f"`{k}`: {not_judged(figs[k], runs)}" for k in figs if not_judged(figs[k], runs)]

    order = sorted(figs, key=lambda k: (tr_worst(k), _rel_margin(figs[k], beh_col[k])))
    lines = [
        "# ocfilter — datasheet",
        "",
        "Class-AB dynamic-translinear (log-domain) first-order low-pass, current in / current out, SKY130, 1.2 V.",
        "Generated by `make datasheet` (`python -m ocfilter.datasheet`) from the committed code; do not edit by hand.",
        "",
        provenance.line(stamp),
        "",
        "Results carried from earlier runs of this design (each file's own run): " + "; ".join(
            f"`{_rel(path)}`: {provenance.line(d['run'])}" for path, d in carried_files(runs)) + ".",
        "",
    ] + ([f"Refused (measured another design, or names none; not used, not judged): " + "; ".join(REFUSED), ""]
         if REFUSED else []) + [
        f"Setting: I_F code {code_f} (fc ≈ 1 kHz), I_Z code {code_z} (I_Z = {p.i_z(code_z) * 1e9:.2f} nA), "
        f"I_X = {p.i_x_a * 1e9:.2f} nA, C = {p.c_int_f * 1e12:.1f} pF, test tone {f0:g} Hz, "
        f"noise band {band[0]:g} Hz–{band[1] / 1e3:g} kHz. Loop n = {p.n_loop:.3f} at I_Z "
        f"(EKV n_wi = {p.n_wi}, I_spec = {p.i_spec_a * 1e9:.0f} nA).",
        "",
        "## Figures against the fixed specification (worst relative margin first)",
        "",
        "Margin = distance to the nearest limit (negative = missed), for the worst of the transistor and "
        "post-layout columns. Post-layout: what is laid out (today the DAC, `ocf_dac`): DNL/INL on its R+C "
        "extraction at tt and the two extreme points and over the 30 Monte Carlo seeds; area = the bounding box "
        "of the DRC/LVS-clean layout of the whole block (`ocfilter/signoff/area.py`), not measured while the top "
        "cell is not drawn. Worst corner and "
        "MC: the committed results of the last full runs (`reports/corners.json` from `make corners`: "
        f"{n_corners} points, every FET corner × MIM corner × supply × temperature of the spec plus tt nominal, "
        "the noise benches at each; `reports/mc_block.json`, `reports/mc_dac.json` from `make mc`: the spec's 30 "
        "seeds, section mc with MC_MM_SWITCH=1, 27 °C, 1.2 V; the DAC also at every FET corner), carried forward "
        "only for the design they measured (`design_id`: the rendered netlist, every value of the parameter file and I_REF at the pin). A figure whose spec conditions "
        "were not all measured for this design is **not judged**: it gets no margin and no pass (a miss seen "
        "anywhere is still shown as missed). The transistor view's noise figures have no Monte Carlo in the spec.",
        "",
    ] + ([f"Not judged in this run: " + "; ".join(judged_note), ""] if judged_note else []) + [
        f"| Figure | Limit | Hand | Behavioural | Transistor TT | Worst corner | at | MC worst of {n_mc} | at "
        "| Post-layout worst | at | Margin (transistor) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    nm = pl_facts.get("area_not_measured")
    for k in order:
        fig = figs[k]
        m = worst_margin(fig, [col.get(k) for col in (tr_col, wc_col, mc_col, pl_col)])
        nj = not_judged(fig, runs)
        if nj and not (m is not None and m < 0):  # a miss seen is a miss; a pass needs every condition
            mtxt = f"not judged: {nj}"
        else:
            mtxt = "—" if m is None else (("**MISSED** " if m < 0 else "") + _fmt(m, fig.unit))
        pl_v, pl_where = _fmt(pl_col.get(k), fig.unit), pl_at.get(k, "—")
        if k == "area_mm2" and nm is not None:  # no layout of the block: not measured, the estimate only beside it
            pl_v, pl_where = "not measured", nm["not_measured"]
            mtxt = (f"not measured (a row of `spec/unmet.yaml`); estimate {_fmt(nm['estimate'], fig.unit)}, "
                    "not a pass (note below)")
        lines.append(f"| `{k}` | {fig.limit_text()} | {_fmt(hand_col[k], fig.unit)} | {_fmt(beh_col[k], fig.unit)} "
                     f"| {_fmt(tr_col.get(k), fig.unit)} | {_fmt(wc_col.get(k), fig.unit)} | {wc_at.get(k, '—')} "
                     f"| {_fmt(mc_col.get(k), fig.unit)} | {mc_at.get(k, '—')} "
                     f"| {pl_v} | {pl_where} | {mtxt} |")
    lines += [
        "",
        "Notes on the columns:",
        "- Hand: `ocfilter.hand` — cutoff law I_F/(2π n U_T C); max SNR *Translinear filters: dynamic range and maximal SNR*, eq. (4) with n from the "
        "nfet_wi bench; DR from the hand idle noise and the largest output peak that keeps the loop "
        f"devices in weak inversion (IC ≤ {WI_EDGE_IC}, a conservative proxy: the ideal translinear integrator "
        "has no distortion, so the THD hand cell is empty); DAC 3σ mismatch from the Pelgrom coefficient of nfet_01v8 "
        f"({AVT_NFET_MV_UM} mV·µm) with n = {n_unit:.3f} of the unit cell from the nfet_wi bench; supply current "
        "counted on the netlist, every branch that draws from VDD at its mirror's nominal ratio, I_REF included "
        "(`hand.supply_branches`: the DAC's dumped cells, the quiet feeds at quiet_m × I_Z, the K cell's "
        "ik_ratio × I_k, the lift bias at lift_bias_m × I_X); area = the larger of every MIM plate of the netlist "
        "× {0} and every FET's gate (MOS capacitors too) grown by a {1} µm halo × {2} for routing (the whole block, DAC included, nothing drawn: "
        "an estimate, not judged).".format(hand.AREA_OVERHEAD_MIM, hand.AREA_HALO_UM, hand.AREA_ROUTING),
    ] + ([
        f"- Area, post-layout: not measured: {nm['not_measured']}. The area line is judged only on the bounding "
        "box of the DRC/LVS-clean layout of the whole block (`ocfilter/signoff/area.py`); until then `area_mm2` is "
        "a row of `spec/unmet.yaml`. The area model's estimate (`ocfilter/opt/area.py`, the optimiser's "
        f"objective) is {_fmt(nm['estimate'], 'mm^2')}: {nm['assumes']}. It is printed, not judged.",
    ] if nm is not None else []) + [
        "- Behavioural: the system view a product team is handed (`ocfilter.model.Block.from_params`): "
        "time-domain, EKV loop devices, device shot noise (noise_excess from the .noise bench), fed only by the "
        "parameter file and the block's pins, never by a transistor run. It has no DAC, no supply and no "
        "layout, so those cells are empty: the DAC and supply figures are transistor-view measurements (Release "
        "2a/2b). Where it agrees with the transistor view and where not: the agreement section (" + ", ".join(
            f"{f} {agreement.bar_text(f)} {'met' if agreement.verdict(views, f)[0] else 'missed'}"
            for f in agreement.BARS) + ").",
        f"- THD reaches {figs['thd_pct'].maximum:g} % at {curves['amax'] / p.i_x_a:.1f} × I_X, the largest usable "
        f"signal (the DR's numerator and the end of the max-SNR search; SNR there {curves['snr_amax']:.1f} dB); idle "
        f"noise {curves['idle'] * 1e12:.2f} pA rms (hand {hand_col['_idle_noise_a'] * 1e12:.2f} pA rms).",
        "",
        "## THD at the three levels of Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 6–8 (behavioural)",
        "",
        "| input peak | " + " | ".join(f"{a:g} × I_X" for a in AMPS_THD) + " |",
        "|---|" + "---|" * len(AMPS_THD),
        "| THD (%), behavioural | " + " | ".join(f"{t:.3g}" for t in curves["thd"]) + " |",
        "",
        "Transistor view, tt / 1.2 V / 27 °C: " + ", ".join(f"{a} × I_X: {t:.3g} %" for a, t in tr_res["thd_pct"].items())
        + ".",
        "",
    ] + views_lines(views, runs["corners"][0] is not None) + extracted_lines(tr_res) + noise_lines(tr_res, beh_col, figs, curves, p.i_x_a, p.i_spec_a) + layout_lines(
        pl_facts, figs) + opt_lines(OPT_SUMMARY, OUT) + [
        "",
        "## Plots",
        "",
    ]
    captions = {"bode": "Bode plot, behavioural (points) against the hand first-order law (lines)",
                "fc_vs_code": "fc versus I_F code: behavioural -3 dB points, hand law, fc_step's ±15 % band around the design's law and the spec's range ends (code 0 ≤ 100 Hz, code 31 ≥ 5 kHz)",
                "thd_vs_amplitude": "THD versus input amplitude",
                "snr_vs_input": "SNR versus input with the signal present (*Translinear filters: dynamic range and maximal SNR*, Fig. 7)",
                "iz_tradeoff": "I_Z trade-off: e2 noise falls and e3 noise rises as I_Z falls (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 9, 10)",
                "monte_carlo": "Monte Carlo (last `make mc`, seeds 1..30, mc section with MC_MM_SWITCH=1): DAC DNL/INL "
                               "of every code, and the whole block's fc error and DC gain"}
    for key, name in files.items():
        lines += [f"### {captions[key]}", "", f"![{key}]({name})", ""]
    (out / "ocfilter.md").write_text("\n".join(lines))


def main(argv=None):
    import argparse

    ap = argparse.ArgumentParser(description="Characterise ocfilter and write its datasheet.")
    ap.add_argument("--out", type=Path, default=OUT, help="folder for ocfilter.md and the plots")
    args = ap.parse_args(argv)
    p = params.load()
    stamp = provenance.stamp("make datasheet", p)
    REFUSED.clear()
    from ocfilter.benches import nfet_wi
    vgs, i_d = nfet_wi.run(device="unit", p=p)
    n_unit = nfet_wi.slope_factor(vgs, i_d, p.i_unit_a)
    hand_col = hand_column(p, n_unit)
    beh_col, curves = behavioural_column(p)
    tr_col, tr_res = transistor_tt(p)
    runs = carried(p)
    wc_col, wc_at, n_corners = worst_corner(p, runs)
    mc_col, mc_at, n_mc = monte_carlo(p, runs)
    tmp = args.out.with_name(args.out.name + ".tmp")
    tmp.mkdir(parents=True, exist_ok=True)
    curves["tr"] = tr_res
    curves["iz_tr"] = transistor_iz_sweep(p)
    curves["mc"] = monte_carlo_runs(p)
    files = plots(p, curves, tmp)
    pl_col, pl_at, pl_facts = post_layout(p, tmp)
    views = views_agreement(p, beh_col, curves, tr_res, runs)
    fin = provenance.done(stamp)  # the run line records the wall time: every step above, from the stamp
    write(p, hand_col, beh_col, curves, files, tmp, n_unit, tr_col, tr_res, wc_col, wc_at,
          n_corners, mc_col, mc_at, n_mc, pl_col, pl_at, pl_facts, runs, fin, views)
    # only now replace the committed datasheet: nothing is half-written
    args.out.mkdir(parents=True, exist_ok=True)
    for f in tmp.iterdir():
        f.replace(args.out / f.name)
    tmp.rmdir()
    print(f"datasheet written to {args.out / 'ocfilter.md'}; {provenance.line(fin)}")


if __name__ == "__main__":
    main()
