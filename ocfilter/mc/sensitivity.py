"""Mismatch sensitivity of fc and DC gain, device by device (transistor view, tt / 27 C / 1.2 V, I_F code 5,
I_Z code 5): which devices make the Monte Carlo spread of reports/mc_block.md, and what sizing fixes it.

Method. The combined sky130 library puts all of a FET's mismatch into one number, delvto = sigma_Vt*AGAUSS,
sigma_Vt = coeff/sqrt(W*L*mult) (W, L in um: the library sets `.option scale=1u`), so the spread of a
figure F is, to first order, sqrt(sum_i (dF/dVt_i * sigma_Vt_i)^2) over the devices i. Each device's
dF/dVt is a central difference: the rendered netlist (templates untouched) is post-processed so that
the device's gate hangs on a DC source in series with its gate node (nfet: -dv, pfet: +dv, i.e. a
positive shift is a weaker device, |Vt| up by dv), for +-DV. Every variant gets its own op-finder run
(the shift moves the operating point) and its own .ac deck, at a tight reltol so that differences of
1e-4 dB are resolved; all variants run in parallel in one folder. sigma_Vt is evaluated from the
library's own delvto expressions (nfet_01v8's carries a W/L-dependent multiplier), with
mismatch_factor read from section mc. The linearity of the top fc device is checked at +-3*DV.

Writes build/mc_sensitivity/sensitivity.json and reports/mc_sensitivity.md (with the least-area sizing
that meets 3-sigma goals for fc and DC gain); `python -m ocfilter.mc.sensitivity [--report-only]`.
"""
from __future__ import annotations

import json
import math
import re
import statistics
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from ocfilter import parallel, params, provenance, spec, spice
from ocfilter.benches import harness as h
from ocfilter.mc import REPO

REPORT = REPO / "reports" / "mc_sensitivity.md"
MC_REPORT = REPO / "reports" / "mc_block.md"
FOLDER = spice.BUILD / "mc_sensitivity"
POINT = h.Point("tt", 27.0, 1.2)
CODE_F, CODE_Z = spec.setting(spec.load()[0], params.load())  # the spec's 1 kHz setting
DV = 1e-3  # V, central difference
DV_LIN = 3e-3  # V, linearity check of the top device
RELTOL = 1e-6  # the closed block's op: DC-gain differences of ~1e-4 dB must be above the solver's noise
# sizing goal (3 sigma): fc +-8 %, DC gain +-0.4 dB
GOAL_FC_3S, GOAL_GAIN_3S_DB = 0.08, 0.4
# the code-bit inverters switch rail to rail: a Vt shift moves nothing (an earlier run of this bench on one of
# them, dac.inf0, measured 0.0000 %/mV and 0.00000 dB/mV; not re-run) and they are a sixth of the decks
SKIP_FAMILIES = ("logic",)
SMALL_UM2 = 10.0  # report: grown devices adding less gate area than this are summed in one line


# ---- sigma(Vt) from the model library -------------------------------------------------------------

def _lib_expr(block: str, name: str, default: str | None = None) -> str:
    m = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", block)
    if not m and default is None:
        raise spice.PdkError(f"no '{name} = {{...}}' in the library's device subckt")
    return m.group(1) if m else default


class _Names(dict):
    """Library parameters for eval: corner/process shifts (sw_vth0_*) are 0, mismatch terms known."""
    def __missing__(self, key):
        if key.startswith("sw_vth0_"):
            return 0.0
        raise KeyError(f"library expression uses unknown parameter {key!r}")


def vt_sigma_fn():
    """sigma_Vt(model, w_um, l_um, mult) in V, from libs.tech/combined: the delvto (and swx_vth) expressions
    of each device subckt, evaluated at AGAUSS = 1 minus AGAUSS = 0."""
    lib = spice.pdk_lib()
    root = lib.parent / "continuous"
    glob = (root / "models_global.spice").read_text()
    coeff = {k: float(v) for k, v in re.findall(r"(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", glob)}
    sec = re.search(r"^\.lib mc\b(.*?)^\.endl", lib.read_text(), re.M | re.S).group(1)
    mmf = float(re.search(r"mismatch_factor\s*=\s*([-+0-9.eE]+)", sec).group(1))
    fets = (root / "models_fet.spice").read_text()
    exprs = {}

    def fn(model: str, w: float, l: float, mult: float) -> float:
        if model not in exprs:
            m = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", fets, re.M | re.S)
            if not m:
                raise spice.PdkError(f"{model} not found in {root / 'models_fet.spice'}")
            # '+' continuation lines only (comments dropped), joined: an expression may span lines
            body = " ".join(ln[1:] for ln in m.group(0)[:20000].splitlines() if ln.startswith("+"))
            exprs[model] = (_lib_expr(body, "swx_vth", "0"), _lib_expr(body, "delvto"))
        swx, delvto = (e.replace("AGAUSS(0,1.0,1)", "G") for e in exprs[model])

        def ev(g):
            ns = _Names(coeff, mismatch_factor=mmf, MC_MM_SWITCH=1.0, G=g, l=l, w=w, mult=mult)
            ns["swx_vth"] = eval(swx, {"__builtins__": {}, "sqrt": math.sqrt}, ns)
            return eval(delvto, {"__builtins__": {}, "sqrt": math.sqrt}, ns)
        return ev(1.0) - ev(0.0)
    return fn, mmf


# ---- netlist variants -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    block: str  # instance in the top cell (dac, bias, ...)
    name: str
    model: str
    w: float
    l: float
    m: int

    @property
    def area(self) -> float:
        return self.w * self.l * self.m

    @property
    def label(self) -> str:
        return f"{self.block}.{self.name}"


def devices(net: str) -> list[Device]:
    """Every FET of the top cell with its size, as rendered (harness.devices lists them)."""
    lines = {ln.split()[0].lower(): ln for ln in net.splitlines() if ln.startswith("X")}
    out = []
    for blk, name, model in h.devices(net):
        if "fet" not in model:
            continue
        kv = dict(re.findall(r"(\w+)=(\S+)", lines["x" + name]))
        out.append(Device(blk, name, model, float(kv["W"]), float(kv["L"]), int(kv.get("m", 1))))
    return out


def family(d: Device, p: params.Params) -> str:
    """The parameter-file geometry a device takes its size from."""
    m = d.model.replace("sky130_fd_pr__", "")
    fam = {("nfet_01v8_lvt", p.nfet_w_um, p.nfet_l_um): "loop", ("nfet_01v8_lvt", p.casc_w_um, p.casc_l_um): "casc",
           ("nfet_01v8_lvt", p.lift_w_um, p.lift_l_um): "lift", ("nfet_01v8", p.tail_w_um, p.tail_l_um): "tail",
           ("pfet_01v8_lvt", p.mirror_w_um, p.mirror_l_um): "mirror",
           ("nfet_01v8", p.unit_w_um, p.unit_l_um): "unit",
           ("nfet_01v8_lvt", p.switch_w_um, p.switch_l_um): "switch"}
    return fam.get((m, d.w, d.l), "logic")


def shifted(net: str, d: Device, dv: float) -> str:
    """The netlist with d's gate behind a DC source: |Vt| of d up by dv (dv > 0 = weaker device)."""
    top = {ln.split()[0][1:].lower(): ln.split()[-1] for ln in _subckt(net, "ocfilter(?:_opbrk)?").splitlines()
           if ln.startswith("X")}
    sub = top[d.block]
    body = _subckt(net, sub)
    out = []
    for ln in body.splitlines():
        t = ln.split()
        if t and t[0].lower() == "x" + d.name:
            gate, new = t[2], f"{t[2]}_dvt{d.name}"
            out += [" ".join(t[:2] + [new] + t[3:]),
                    f"Vdvt_{d.name} {new} {gate} DC {(-dv if 'nfet' in d.model else dv):.6g}"]
        else:
            out.append(ln)
    new_body = "\n".join(out)
    if new_body.count("Vdvt_") != 1:
        raise ValueError(f"device {d.label} not found once in subckt {sub}")
    return net.replace(body, new_body)


def _subckt(net: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name}\s.*?^\.ends {name}$", net, re.M | re.S)
    if not m:
        raise ValueError(f"subckt {name} not in the rendered netlist")
    return m.group(0)


# ---- simulation -----------------------------------------------------------------------------------

NODESET = "v(nodeset_placeholder)=0"


def _deck(name: str, tag: str, control: str, p, **kw):
    """harness.deck (which writes the default netlist), re-pointed at variant tag's netlist file."""
    d = h.deck(FOLDER, name, POINT, [h.Copy(CODE_F, CODE_Z)], control, p, **kw)
    inc = "ocfilter_opbrk.spice" if kw.get("op_break") else "ocfilter.spice"
    var = f"{tag}{'_opbrk' if kw.get('op_break') else ''}.spice"
    text = d.read_text()
    if f".include {inc}\n" not in text:
        raise spice.SimulationError(f"deck {d} does not include {inc}")
    d.write_text(text.replace(f".include {inc}\n", f".include {var}\n"))
    return d


def simulate(variants: dict[str, tuple[Device | None, float]], p, probe: list[Device] = ()) -> dict:
    """fc (Hz), DC gain (dB) per variant tag {tag: (device or None, dv)}; `probe` devices' Id and gm are
    printed in the nominal variant's op. Every netlist and deck is rendered before the first run (the .ac
    decks with a placeholder for the op-finder's .nodeset), so the run does not see later template edits."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    nets = {ob: spice.render("ocfilter.spice.j2", p=p, op_break=ob) for ob in (False, True)}
    op_decks, ac_decks = {}, {}
    for tag, (d, dv) in variants.items():
        for ob, net in nets.items():
            (FOLDER / f"{tag}{'_opbrk' if ob else ''}.spice").write_text(net if d is None else shifted(net, d, dv))
        for f in (f"{tag}_nodes.txt", f"{tag}_fc.txt"):
            (FOLDER / f).unlink(missing_ok=True)
        # 1. op-finder (the shift moves the op; harness._OP_CACHE is not used)
        op_decks[tag] = _deck(f"opfind_{tag}.cir", tag, h._opfind_control(1, f"{tag}_nodes.txt"), p, op_break=True,
                              title=f"operating-point finder, variant {tag}")
        # 2. closed block from that op: op, .ac, fc and gain at 1 Hz
        ctl = ["op"]
        if d is None:
            ctl += [f"print {h.dev_vector(1, x.block, x.name, x.model, q)} >> {tag}_fc.txt" for x in probe
                    for q in ("id", "gm")]
        ctl += ["ac dec 200 1 100k", "let mag1 = db(i(vout1))", "let rel1 = mag1 - mag1[0]",
                "meas ac f3_1 when rel1=-3.0103",  # relative to the gain at 1 Hz, as benches.block.fc_dc
                "meas ac g1_1 find mag1 at=1", f"print f3_1 g1_1 >> {tag}_fc.txt"]
        ac_decks[tag] = _deck(f"ac_{tag}.cir", tag, "\n".join(ctl), p, nodeset=NODESET, reltol=RELTOL,
                              title=f"fc and DC gain, variant {tag}")
    spice.run(list(op_decks.values()), want_raw=False, progress="op-finder")
    keep = re.compile(r"^(x\d+\.[^#]+|in\d+|iref\d+)$")
    for tag, d in op_decks.items():
        vals = h.read_values(FOLDER / f"{tag}_nodes.txt")
        res = vals.get("v.x1.vbrk#branch")
        if res is None or abs(res) > h.OP_TOL_A:
            raise spice.SimulationError(f"op-finder did not balance (residual {res}) in deck {d}")
        nodeset = " ".join(f"v({n})={v:.9g}" for n, v in sorted(vals.items()) if keep.match(n))
        ac_decks[tag].write_text(ac_decks[tag].read_text().replace(NODESET, nodeset))
    logs = spice.run(list(ac_decks.values()), want_raw=False, progress="ac")
    out = {}
    for (tag, d), (_, log) in zip(ac_decks.items(), logs):
        h.check_converged(log, d)
        vals = h.read_values(FOLDER / f"{tag}_fc.txt")
        if "f3_1" not in vals or "g1_1" not in vals:
            raise spice.SimulationError(f"no fc / DC gain in deck {d} (log {log})")
        out[tag] = vals
    return out


def sens(res: dict, a: str, b: str, dv: float) -> tuple[float, float]:
    """(d ln fc / dVt, d gain_dB / dVt) per mV from variants a (+dv) and b (-dv)."""
    mv = 2 * dv * 1e3
    return (math.log(res[a]["f3_1"] / res[b]["f3_1"]) / mv, (res[a]["g1_1"] - res[b]["g1_1"]) / mv)


# ---- Monte Carlo reference and sizing --------------------------------------------------------------

def mc_spread() -> dict:
    """sigma of ln fc(code 5) and of the (worst-code) DC gain over the dies of reports/mc_block.md."""
    rows = re.findall(r"^\| (\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([-+\d.]+) \|", MC_REPORT.read_text(), re.M)
    if len(rows) < 3:
        raise ValueError(f"no per-die table in {MC_REPORT}")
    return {"n": len(rows), "sigma_lnfc": statistics.stdev(math.log(float(r[2])) for r in rows),
            "sigma_gain_db": statistics.stdev(float(r[4]) for r in rows)}


def size(rows: list[dict], goal_fc: float | None, goal_gain: float | None) -> np.ndarray:
    """Gate-area factor k >= 1 per device (W and L both x sqrt(k): same W/L, same inversion level; its
    variance / k) meeting the 3-sigma goals with the least added area: minimise sum A k subject to
    sum v_fc/k <= (goal/3)^2 etc., convex in y = ln k. Then k is rounded up to half-integers (k < 1.25
    stays 1: a layout does not draw 1.07x)."""
    A = np.array([r["area"] for r in rows])
    cons = [{"type": "ineq", "fun": (lambda y, v=np.array([r[key] ** 2 for r in rows]), t=(goal / 3) ** 2:
                                     1 - v @ np.exp(-y) / t)}
            for key, goal in (("c_fc", goal_fc), ("c_gain", goal_gain)) if goal]
    r = minimize(lambda y: float(A @ np.exp(y)) / A.sum(), np.zeros(len(rows)), bounds=[(0, 10)] * len(rows),
                 constraints=cons, method="SLSQP", options={"maxiter": 1000, "ftol": 1e-12})
    if not r.success or min(c["fun"](r.x) for c in cons) < -1e-6:
        raise RuntimeError(f"sizing optimisation failed: {r.message}")
    return np.array([1.0 if k < 1.25 else math.ceil(2 * k) / 2 for k in np.exp(r.x)])


# ---- main -----------------------------------------------------------------------------------------

JSON = FOLDER / "sensitivity.json"


def run(only: str | None = None) -> dict:
    """Simulate and collect (a JSON-able dict, also written to JSON unless `only`, a regex on block.device
    for a quick check)."""
    p = params.load()
    st = provenance.stamp("make sensitivity", p)  # at the start: the run is of the code as it was then
    sig_fn, mmf = vt_sigma_fn()
    every = devices(spice.render("ocfilter.spice.j2", p=p))
    devs = [d for d in every if (re.search(only, d.label) if only else family(d, p) not in SKIP_FAMILIES)]
    print(f"{len(devs)} devices, {2 * len(devs) + 1} variants, {parallel.cores()} jobs", flush=True)
    variants = {"nom": (None, 0.0)}
    for d in devs:
        variants[f"{d.block}_{d.name}_p"] = (d, DV)
        variants[f"{d.block}_{d.name}_m"] = (d, -DV)
    res = simulate(variants, p, probe=devs)
    nom = res["nom"]
    rows = []
    for d in devs:
        s_fc, s_g = sens(res, f"{d.block}_{d.name}_p", f"{d.block}_{d.name}_m", DV)
        sig = sig_fn(d.model, d.w, d.l, d.m) * 1e3
        i_d, gm = (abs(nom[h.dev_vector(1, d.block, d.name, d.model, q).lower()]) for q in ("id", "gm"))
        rows.append(dict(device=d.label, block=d.block, family=family(d, p), model=d.model.replace("sky130_fd_pr__", ""),
                         w=d.w, l=d.l, m=d.m, area=d.area, sigma_mv=sig, s_fc=s_fc, s_gain=s_g,
                         c_fc=abs(s_fc) * sig, c_gain=abs(s_g) * sig, id=i_d, gm_id=gm / i_d * 1e-3 if i_d else 0.0))
    top = max(rows, key=lambda r: r["c_fc"])
    d = next(x for x in devs if x.label == top["device"])
    lin = simulate({"lin_p": (d, DV_LIN), "lin_m": (d, -DV_LIN)}, p)
    # the run line records the wall time, the workers and the cores
    data = dict(run=provenance.done(st), rows=rows, fc_hz=nom["f3_1"], dc_gain_db=nom["g1_1"], mismatch_factor=mmf,
                skipped=len(every) - len(devs),
                lin=dict(device=d.label, s1=[top["s_fc"], top["s_gain"]], s3=list(sens(lin, "lin_p", "lin_m", DV_LIN))))
    if not only:
        JSON.write_text(json.dumps(data, indent=1))
    return data


def _rss(xs) -> float:
    return math.sqrt(sum(x * x for x in xs))


def _grouped(rows, key) -> dict:
    g = {}
    for r in rows:
        e = g.setdefault(key(r), dict(area=0.0, var_fc=0.0, var_gain=0.0, n=0))
        e["area"] += r["area"]
        e["var_fc"] += r["c_fc"] ** 2
        e["var_gain"] += r["c_gain"] ** 2
        e["n"] += 1
    return g


def write_report(o: dict) -> dict:
    """reports/mc_sensitivity.md from run()'s data; returns the sizing at the goals."""
    rows, mc = o["rows"], mc_spread()
    rss_fc, rss_g = _rss(r["c_fc"] for r in rows), _rss(r["c_gain"] for r in rows)
    L = ["# Mismatch sensitivity of fc and DC gain (transistor view)", "", provenance.line(o["run"]), "",
         f"Generated by `python -m ocfilter.mc.sensitivity`: {POINT.corner}, {POINT.temp_c:g} °C, {POINT.vdd_v:g} V, "
         f"I_F code {CODE_F}, I_Z code {CODE_Z} (nominal fc = {o['fc_hz']:.1f} Hz, DC gain = {o['dc_gain_db']:+.4f} dB). "
         f"Each of the {len(rows)} FETs gets a Vt shift of ±{DV * 1e3:g} mV (DC source in series with its gate in a "
         "post-processed copy of the rendered netlist; + = |Vt| up = weaker device), its own op-finder run and "
         ".ac; central differences. σ(Vt) per device from the combined library's delvto expressions "
         f"(σ = coeff/√(W·L·mult), W, L in µm, `.option scale=1u`; mismatch_factor = {o['mismatch_factor']:g} in "
         "section mc; coeff nfet_01v8 3.356 mV·µm × a W/L-dependent factor (1.05 at 3×8, 1.57 at 0.42×8), "
         "nfet_01v8_lvt 5.456, pfet_01v8 5.856, pfet_01v8_lvt 10.89 mV·µm). Mismatch in this library is delvto "
         "only, so the RSS is the whole linearised mismatch spread. Contribution = |sensitivity| × σ(Vt). "
         f"Not simulated: the {o['skipped']} code-bit "
         f"inverters ({', '.join(SKIP_FAMILIES)}; rail-to-rail: an earlier run of this bench on one of them, dac.inf0, "
         "measured 0.0000 %/mV and 0.00000 dB/mV; not simulated in this run).", ""]
    lin = o["lin"]
    L += [f"Linearity, top fc device `{lin['device']}`: d ln fc/dVt = {lin['s1'][0] * 100:+.3f} %/mV at "
          f"±{DV * 1e3:g} mV, {lin['s3'][0] * 100:+.3f} %/mV at ±{DV_LIN * 1e3:g} mV; d gain/dVt = "
          f"{lin['s1'][1]:+.5f} / {lin['s3'][1]:+.5f} dB/mV. Physical check: a loop device whose current sets fc "
          "moves it by its gm/Id (~2.9 %/mV at n ≈ 1.3); devices that sit in a differential pair of the loop "
          "(splitter, divider B) by about half of it.", ""]
    L += ["## Totals against the Monte Carlo", "",
          "| | RSS of the device contributions (mismatch, linear) | MC σ (reports/mc_block.md, "
          f"{mc['n']} dies, process + mismatch) | RSS / MC |", "|---|---|---|---|",
          f"| σ(fc)/fc (code {CODE_F}) | {rss_fc * 100:.2f} % | {mc['sigma_lnfc'] * 100:.2f} % (σ of ln fc) "
          f"| {rss_fc / mc['sigma_lnfc']:.2f} |",
          f"| σ(DC gain) | {rss_g:.3f} dB | {mc['sigma_gain_db']:.3f} dB (worst of codes 0/5/31) "
          f"| {rss_g / mc['sigma_gain_db']:.2f} |", "",
          f"The 30-die σ itself is uncertain by ±{100 / math.sqrt(2 * (mc['n'] - 1)):.0f} % (1σ), so the "
          "agreement says the spread is mismatch, linear in Vt, and the global process draw adds little at tt.", ""]

    def table(key, skey, unit, scale, n=25):
        srt = sorted(rows, key=lambda r: -r[key])
        tot = _rss(r[key] for r in rows)
        T = [f"| # | device | model | W×L×m (µm) | Id (nA) | gm/Id (%/mV) | σVt (mV) | sens ({unit}/mV) | "
             f"σ contribution ({unit}) | share of variance |", "|---|---|---|---|---|---|---|---|---|---|"]
        for k, r in enumerate(srt[:n], 1):
            T.append(f"| {k} | `{r['device']}` | {r['model']} | {r['w']:g}×{r['l']:g}×{r['m']} | {r['id'] * 1e9:.3g} "
                     f"| {r['gm_id'] * 100:.2f} | {r['sigma_mv']:.2f} | {r[skey] * scale:+.4f} | {r[key] * scale:.4f} "
                     f"| {(r[key] / tot) ** 2 * 100:.1f} % |")
        rest = srt[n:]
        T.append(f"| | {len(rest)} others | | | | | | | {_rss(r[key] for r in rest) * scale:.4f} (RSS) | "
                 f"{sum((r[key] / tot) ** 2 for r in rest) * 100:.1f} % |")
        return T
    L += ["## fc: devices by contribution to σ(fc)", ""] + table("c_fc", "s_fc", "%", 100) + [""]
    L += ["## DC gain: devices by contribution to σ(DC gain)", ""] + table("c_gain", "s_gain", "dB", 1, 12) + [""]

    def halving(g):
        T = ["| group | devices | gate area (µm²) | σ(fc) part (%) | σ(gain) part (dB) | +area to halve it "
             "(4× area) | σ(fc) total after | σ(gain) total after |", "|---|---|---|---|---|---|---|---|"]
        for k, e in sorted(g.items(), key=lambda kv: -kv[1]["var_fc"] / rss_fc ** 2 - kv[1]["var_gain"] / rss_g ** 2):
            vf, vg = rss_fc ** 2 - 0.75 * e["var_fc"], rss_g ** 2 - 0.75 * e["var_gain"]
            T.append(f"| {k} | {e['n']} | {e['area']:.1f} | {math.sqrt(e['var_fc']) * 100:.2f} | "
                     f"{math.sqrt(e['var_gain']):.3f} | {3 * e['area']:.0f} | {math.sqrt(vf) * 100:.2f} % | "
                     f"{math.sqrt(vg):.3f} dB |")
        return T
    L += ["## Per block: cost of halving its contribution", ""] + halving(_grouped(rows, lambda r: r["block"])) + [""]
    L += ["## Per block × device kind (parameter-file geometry)", ""]
    L += halving(_grouped(rows, lambda r: f"{r['block']} {r['family']}")) + [""]

    # sizing: scenarios, then the devices at the goals
    total = sum(r["area"] for r in rows)
    L += ["## Sizing", "",
          "Least added gate area per device (W and L both × √k: same W/L, inversion level and op; variance / k), "
          "convex optimisation, k rounded up to half-integers. Code-specific: the DAC cells that are on at I_F / I_Z "
          "code 5 are the ones that show up; the array's cells must stay alike (DAC DNL).", "",
          "| goal 3σ(fc) | goal 3σ(DC gain) | devices grown | added gate area (µm²) | 3σ(fc) after | 3σ(gain) after |",
          "|---|---|---|---|---|---|"]
    sz = {}
    for gf in (None, 0.15, 0.10, GOAL_FC_3S):
        k = size(rows, gf, GOAL_GAIN_3S_DB)
        sz[gf] = e = dict(k=k, added=sum(r["area"] * (x - 1) for r, x in zip(rows, k)),
                          fc3=3 * _rss(r["c_fc"] / math.sqrt(x) for r, x in zip(rows, k)),
                          gain3=3 * _rss(r["c_gain"] / math.sqrt(x) for r, x in zip(rows, k)))
        L.append(f"| {'—' if gf is None else f'±{gf * 100:g} %'} | ±{GOAL_GAIN_3S_DB:g} dB | {int((k > 1).sum())} | "
                 f"{e['added']:.0f} | ±{e['fc3'] * 100:.1f} % | ±{e['gain3']:.2f} dB |")
    L += ["", f"Now: 3σ(fc) = ±{3 * rss_fc * 100:.1f} %, 3σ(DC gain) = ±{3 * rss_g:.2f} dB, FET gate area "
          f"{total:.0f} µm².", ""]
    for gf in (None, GOAL_FC_3S):
        e = sz[gf]
        goal = f"3σ(DC gain) ±{GOAL_GAIN_3S_DB:g} dB" + ("" if gf is None else f", 3σ(fc) ±{gf * 100:g} %")
        L += [f"### Devices at {goal}", "",
              "| device | W×L×m now (µm) | k (area ×) | W×L at same W/L (µm) | added (µm²) |", "|---|---|---|---|---|"]
        grown = sorted((t for t in zip(rows, e["k"]) if t[1] > 1), key=lambda t: -t[0]["area"] * (t[1] - 1))
        small = [t for t in grown if t[0]["area"] * (t[1] - 1) < SMALL_UM2]
        for r, x in grown:
            if r["area"] * (x - 1) >= SMALL_UM2:
                L.append(f"| `{r['device']}` | {r['w']:g}×{r['l']:g}×{r['m']} | {x:g} | {r['w'] * math.sqrt(x):.3g}×"
                         f"{r['l'] * math.sqrt(x):.3g}×{r['m']} | {r['area'] * (x - 1):.0f} |")
        if small:
            L.append(f"| {len(small)} others (cascodes, tails, switches) | | {min(x for _, x in small):g}–"
                     f"{max(x for _, x in small):g} | | {sum(r['area'] * (x - 1) for r, x in small):.0f} |")
        L += ["", f"Total added {e['added']:.0f} µm² ({e['added'] / total:.2g}× today's FET gate area).", ""]
    L += _conclusion(rows, rss_fc, rss_g, sz, total)
    REPORT.write_text("\n".join(L))
    return sz[GOAL_FC_3S]


def _conclusion(rows, rss_fc, rss_g, sz, total) -> list[str]:
    """Which devices carry 90 % of each variance, by kind; what the sizing costs."""
    out, n_top = ["## Conclusion", ""], {}
    for key, var, name, unit, scale, tot in (("c_fc", "var_fc", "fc", "%", 100, rss_fc),
                                              ("c_gain", "var_gain", "DC gain", "dB", 1, rss_g)):
        acc, top = 0.0, []
        for r in sorted(rows, key=lambda r: -r[key]):
            if acc >= 0.9 * tot ** 2:
                break
            acc += r[key] ** 2
            top.append(r)
        n_top[key] = len(top)
        kind = lambda r: f"{r['block']} {r['family']}"  # noqa: E731
        kinds = sorted(_grouped(top, kind).items(), key=lambda kv: -kv[1][var])
        out.append(f"- **{name}** (σ {tot * scale:.3g} {unit}): {len(top)} devices carry 90 % of the variance — " +
                   "; ".join(f"{g}: " + ", ".join(r["device"].split(".")[1] for r in top if kind(r) == g) +
                             f" ({math.sqrt(e[var]) * scale:.3g} {unit})" for g, e in kinds) + ".")
    g, f = sz[None], sz[GOAL_FC_3S]

    def biggest(fam):  # the largest grown device of a kind at the fc goal, as W x L
        r, x = max(((r, x) for r, x in zip(rows, f["k"]) if r["family"] == fam), key=lambda t: t[0]["w"] * t[0]["l"] * t[1])
        return f"{r['w'] * math.sqrt(x):.2g}×{r['l'] * math.sqrt(x):.3g} µm"
    out += [f"- **DC gain** is cheap to fix: growing the {int((g['k'] > 1).sum())} devices of the first table above "
            f"brings 3σ to ±{g['gain3']:.2f} dB for {g['added']:.0f} µm² ({g['added'] / total * 100:.0f} % of "
            "today's FET gate area).",
            f"- **fc** to ±{GOAL_FC_3S * 100:g} % (3σ) needs its variance / {(3 * rss_fc / GOAL_FC_3S) ** 2:.0f}, and "
            f"that variance is spread over {n_top['c_fc']} loop and mirror devices (90 %) at a few % each: no small set "
            f"to grow. Least area: {f['added']:.0f} µm² over {int((f['k'] > 1).sum())} devices "
            f"({f['added'] / total:.1f}× today's FET gate area), with pfet mirrors up to {biggest('mirror')} and loop "
            f"nfets up to {biggest('loop')}, "
            "whose capacitances move the loops' poles and whose leakage grows (needs re-verification). fc's error is "
            "one factor common to every I_F code (reports/mc_block.md), so a one-time fc trim of the unit current is "
            "the cheaper alternative for fc; size for DC gain (and fc to the level the trim range leaves).", ""]
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", help="regex on block.device: those devices only, nothing written")
    ap.add_argument("--report-only", action="store_true", help=f"rewrite the report from {JSON} (no simulation)")
    args = ap.parse_args(argv)
    if args.report_only:
        o = json.loads(JSON.read_text())
    else:
        o = run(args.only)
    if args.only:
        for r in sorted(o["rows"], key=lambda r: -r["c_fc"]):
            print(f"{r['device']:10s} sigVt {r['sigma_mv']:.2f} mV  dlnfc {r['s_fc'] * 100:+.4f} %/mV  "
                  f"dgain {r['s_gain']:+.5f} dB/mV  gm/Id {r['gm_id'] * 100:.2f} %/mV")
        print(f"linearity {o['lin']}; {provenance.line(o['run'])}")
        return
    s = write_report(o)
    print(f"sizing: 3 sigma fc {s['fc3'] * 100:.1f} %, DC gain {s['gain3']:.2f} dB, added {s['added']:.0f} um^2; "
          f"report {REPORT}; {provenance.line(o['run'])}", flush=True)


if __name__ == "__main__":
    main()
