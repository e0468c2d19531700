"""Which translinear loop limits THD: one closed-block transient per point (the THD bench's deck, two input
amplitudes side by side) that saves the loop devices' drain currents and the Vds of the devices under the
cascodes, then checks every translinear relation on the waveforms.

Relations (each a ratio that is 1 when the law holds; the forced A currents are the measured ones):
  splitter   S1B*S2B / (S1A*S2A)                    i_a*i_b = I_X^2 (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 left, its splitter law)
  sinh       E1x*E2x / (E1A*E2A/quiet_m^2), x=C,F,O  I2*I3 = I_Z^2 (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (33), (34))
  cosh copy  (E1C + E2C) / (E1F + E2F)               the cosh copies against the loop's own I2 + I3
             LC / (E1C + E2C)                        I_cosh into the log diode (MCD/MCO mirror)
  K cell     (KB/ik_ratio)*LC / (KA*LX)              I_k*I_cosh = I_F*I_X
  D1         D1B*S1A*ik_ratio / (D1A*S1B)            i_ma = I_k*i_a/I_X, I_k = D1A/ik_ratio (MI1 copy)
  D2         D2B*S2A*ik_ratio / (D2A*S2B)            i_mb = I_k*i_b/I_X (= I_k*I_X/i_a when the splitter holds)

Contribution to the output. The integrator's law (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (33), (34): I_cosh = V_T dF/dv, and the
dividers C dv/dt = I_F*(i_a - i_b)/I_cosh) closes to (1/w_c) dI_out/dt = i_in - I_out + e, where every
relation's error is an input-referred current e_j (first order, additive):
  multiplicative errors of the capacitor current (K, cosh copy, forced I_F):   (r - 1)*(i_a - i_b)
  errors of one half (D1, i_ma mirror, MI1 copy, S1A vs LX):                    (r - 1)*i_a   (D2...: -(r - 1)*i_b)
  sinh product P = I2*I3 (exact: dI_out/dt = I_cosh dw/dt + I_out/2 dlnP/dt):   I_out/2 * dlnP/dt / w_c
  exponent w = ln(I2/I3)/2 against v/V_T (dw/dt = dv/dt/V_T + d(dw)/dt), split into the E cells' own
  law against their gate difference p - vr, vr's motion on lift (v = p - lift is the capacitor's) and
  the forced A currents' ratio:                                                 I_cosh * d(dw)/dt / w_c
The splitter's product law enters no capacitor current: KCL at k sets i_a - i_b, and D1/D2 each divide by
their own S cell's forced current, so only its forced currents against LX (I_X in I_k) count (an S B device
out of saturation shows in the D1/D2 relation, whose loop it closes). A static imbalance of two halves is a
property of the pair (D1/D2, MI1/MI2): their common static error, an fc error, is removed and the pair is
one row. Each e_j reaches the output through the closed loop H = 1/(1 + jw/w_c) (w_c fitted on the
fundamental); the output copy (E1O, MOD/MOO against the F copies) adds at the output. The sum of the
contributions is compared with the pin's own harmonics: the rest is node capacitance and second-order terms.

`python -m ocfilter.benches.tl_loops` runs tt 27 C 1.2 V and ss -40 C 1.1 V (one process pool) and writes
reports/thd_loops.md.
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocfilter import hand, params, parallel, spice
from ocfilter.benches import block
from ocfilter.benches import harness as h
from ocfilter.model import measure

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "thd_loops.md"

TT = h.Point("tt", 27.0, 1.2)
COLD = h.Point("ss", -40.0, 1.1)
# THD-limited input peaks (x I_X) at the 1 kHz setting (reports/noise.md, make noise on design 622603784029:
# 21.39 at tt, 12.54 at ss -40 C 1.1 V): the second copy of each deck
AMP_LIMIT = {TT: 21.4, COLD: 12.5}

PERIODS = 6  # settled periods in the record (as block.thd)
SETTLE_S = 4e-3
PTS_PER_PERIOD = 256
SAT_UT = 4.0  # a weak-inversion drain is saturated from Vds ~ 4 U_T (Id within 2 % of its Vds -> inf value)

# Drain currents saved: (block instance, device) -> short name used by the laws
ID_DEVS = {
    "s1a": ("split", "s1a"), "s1b": ("split", "s1b"), "s2a": ("split", "s2a"), "s2b": ("split", "s2b"),
    "mkd": ("split", "mkd"), "mko": ("split", "mko"),
    "lx": ("bias", "lx"), "lc": ("bias", "lc"),
    "ka": ("div", "ka"), "kb": ("div", "kb"), "mid": ("div", "mid"),
    "d1a": ("div", "d1a"), "d1b": ("div", "d1b"), "d2a": ("div", "d2a"), "d2b": ("div", "d2b"),
    "mpd": ("div", "mpd"), "mpo": ("div", "mpo"),
    "e1a": ("sc", "e1a"), "e1c": ("sc", "e1c"), "e1f": ("sc", "e1f"), "e1o": ("sc", "e1o"),
    "e2a": ("sc", "e2a"), "e2c": ("sc", "e2c"), "e2f": ("sc", "e2f"), "e2o": ("sc", "e2o"),
    "mcd": ("sc", "mcd"), "mco": ("sc", "mco"),
    "mod": ("out", "mod"), "moo": ("out", "moo"),
}
# Vds saved: (block, device, role). "requested": every loop device under a cascode (B outputs and the
# cascoded A devices) and every cascode that feeds a pfet diode; "other": the rest of the headroom chain
# (A cascodes into the tail gates, cascodes into the low nodes k and p, the pfet sources)
VDS_REQUESTED = [
    ("split", "s1a", "A under S1AK"), ("split", "s2a", "A under S2AK"), ("split", "s2b", "B under S2C"),
    ("div", "ka", "A under KAK"), ("div", "kb", "B under KC"),
    ("div", "d1a", "A under D1AK"), ("div", "d1b", "B under D1C"),
    ("div", "d2a", "A under D2AK"), ("div", "d2b", "B under D2C"),
    ("sc", "e1a", "A under E1AK"), ("sc", "e1c", "B under E1KC"), ("sc", "e1f", "B under E1KF"),
    ("sc", "e1o", "B under E1KO"),
    ("sc", "e2a", "A under E2AK"), ("sc", "e2c", "B under E2KC"), ("sc", "e2f", "B under E2KF"),
    ("sc", "e2o", "B under E2KO"),
    ("split", "s2c", "cascode into MKD diode"), ("sc", "e2kf", "cascode into MKD diode"),
    ("div", "kc", "cascode into MID diode"), ("div", "d1c", "cascode into MPD diode"),
    ("sc", "e1kc", "cascode into MCD diode"), ("sc", "e2kc", "cascode into MCD diode"),
    ("sc", "e2ko", "cascode into MOD diode"),
]
VDS_OTHER = [
    ("split", "s1ak", "A cascode into tail gate"), ("split", "s2ak", "A cascode into tail gate"),
    ("div", "kak", "A cascode into tail gate"), ("div", "d1ak", "A cascode into tail gate"),
    ("div", "d2ak", "A cascode into tail gate"), ("sc", "e1ak", "A cascode into tail gate"),
    ("sc", "e2ak", "A cascode into tail gate"),
    ("div", "d2c", "cascode into p (capacitor)"), ("sc", "e1kf", "cascode into k (input)"),
    ("sc", "e1ko", "cascode into out pin"),
    ("bias", "bx1", "pfet forcing S1A"), ("bias", "bx2", "pfet forcing S2A"), ("bias", "bf1", "pfet forcing KA"),
    ("bias", "bz1", "pfet forcing E1A"), ("bias", "bz2", "pfet forcing E2A"),
    ("div", "mi1", "pfet forcing D1A"), ("div", "mi2", "pfet forcing D2A"),
    ("div", "mpo", "pfet i_ma into p"), ("split", "mko", "pfet i_b into k"), ("sc", "mco", "pfet I_cosh into vc"),
    ("out", "moo", "pfet I3 into out"),
]
NODES = ("p", "lift", "vr")  # the capacitor voltage is p - lift; the E cells compare p with vr

# Relations checked on the waveforms (name, law text); the ratio functions are in laws()
LAW_TEXT = {
    "splitter S1/S2": "S1B·S2B = S1A·S2A (i_a·i_b = I_X²)",
    "sinh E1/E2 (C copies)": "E1C·E2C = E1A·E2A/m² (I2·I3 = I_Z²)",
    "sinh E1/E2 (F copies)": "E1F·E2F = E1A·E2A/m²",
    "sinh E1/E2 (O copies)": "E1O·E2O = E1A·E2A/m²",
    "cosh copies E1C/E2C": "E1C + E2C = E1F + E2F (the copies the loop integrates with)",
    "cosh mirror MCD/MCO": "LC = E1C + E2C (I_cosh into the log diode)",
    "K cell": "(KB/r)·LC = KA·LX (I_k·I_cosh = I_F·I_X)",
    "divider D1": "D1B·S1A = (D1A/r)·S1B (i_ma = I_k·i_a/I_X)",
    "divider D2": "D2B·S2A = (D2A/r)·S2B (i_mb = I_k·i_b/I_X)",
}


# ----------------------------------------------------------------------------- pure analysis

@dataclass(frozen=True)
class LawStats:
    mean: float
    ptp_pct: float  # peak-to-peak of ratio/mean - 1
    h2_pct: float  # |2nd harmonic| / mean
    h3_pct: float


def law_stats(ratio: np.ndarray, dt: float, f0: float) -> LawStats:
    """Peak-to-peak deviation and the 2nd/3rd harmonic of a relation's ratio over whole periods."""
    r = np.asarray(ratio, dtype=float)
    m = float(np.mean(r))
    return LawStats(m, 100 * float(np.ptp(r)) / m, 100 * abs(measure.tone(r, dt, 2 * f0)) / m,
                    100 * abs(measure.tone(r, dt, 3 * f0)) / m)


def spectral_derivative(y: np.ndarray, dt: float) -> np.ndarray:
    """d/dt of a record of whole periods (exact for its harmonics; the record is periodic)."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    k = np.fft.rfftfreq(n, dt)
    spec = np.fft.rfft(y) * (2j * math.pi * k)
    if n % 2 == 0:
        spec[-1] = 0.0  # Nyquist bin has no defined derivative
    return np.fft.irfft(spec, n)


def laws(c: dict, r: int, q: int) -> dict[str, np.ndarray]:
    """Each relation's actual/ideal ratio from the drain currents c (A, positive); r = ik_ratio, q = quiet_m."""
    a_sinh = c["e1a"] * c["e2a"] / q ** 2
    return {
        "splitter S1/S2": c["s1b"] * c["s2b"] / (c["s1a"] * c["s2a"]),
        "sinh E1/E2 (C copies)": c["e1c"] * c["e2c"] / a_sinh,
        "sinh E1/E2 (F copies)": c["e1f"] * c["e2f"] / a_sinh,
        "sinh E1/E2 (O copies)": c["e1o"] * c["e2o"] / a_sinh,
        "cosh copies E1C/E2C": (c["e1c"] + c["e2c"]) / (c["e1f"] + c["e2f"]),
        "cosh mirror MCD/MCO": c["lc"] / (c["e1c"] + c["e2c"]),
        "K cell": (c["kb"] / r) * c["lc"] / (c["ka"] * c["lx"]),
        "divider D1": c["d1b"] * c["s1a"] * r / (c["d1a"] * c["s1b"]),
        "divider D2": c["d2b"] * c["s2a"] * r / (c["d2a"] * c["s2b"]),
    }


def _pair(ra: np.ndarray, rb: np.ndarray, i_a: np.ndarray, i_b: np.ndarray):
    """Input-referred errors of a relation on the i_a half (ratio ra) and its twin on the i_b half (rb).
    Their common static error is a gain (fc) error, (i_a - i_b)*eps, with no harmonics: it is removed
    before splitting, so each half keeps only what differs from the pair."""
    eps = (np.mean(ra) + np.mean(rb)) / 2 - 1
    return (ra - 1 - eps) * i_a, -(rb - 1 - eps) * i_b


def exponent_fit(c: dict, nodes: dict) -> tuple[np.ndarray, np.ndarray, float, float]:
    """The E cells' exponent w = ln(I2/I3)/2 less the A currents' ratio, against their gate difference p - vr,
    and its straight-line fit (slope = 1/V_T; a V_T error is an fc error, linear): (w, p - vr, slope, icpt)."""
    w_law = 0.5 * np.log((c["e1f"] / c["e1a"]) / (c["e2f"] / c["e2a"]))
    v_e = nodes["p"] - nodes["vr"]
    slope, icpt = np.polyfit(v_e, w_law, 1)
    return w_law, v_e, float(slope), float(icpt)


def errors(c: dict, r: int, q: int, nodes: dict, dt: float, w_c: float) -> dict[str, np.ndarray]:
    """Input-referred error current (A) of each relation, first order (module docstring).
    c: drain currents (A, positive); nodes: v(p), v(vr), v(lift) (V); w_c: the loop's corner (rad/s)."""
    i_a, i_b = c["s1b"], c["s2b"]
    x = i_a - i_b  # the integrator's input: i_in - I_out (KCL at k)
    lw = laws(c, r, q)
    i2, i3 = c["e1f"], c["e2f"]  # the feedback copies close the loop
    i_out, i_cosh = i2 - i3, i2 + i3
    ddt = lambda y: spectral_derivative(y, dt)  # noqa: E731
    e = {}
    # sinh product against the forced A currents (the A currents' own product is a forced-current error)
    e["sinh E1/E2 (F copies)"] = i_out / 2 * ddt(np.log(lw["sinh E1/E2 (F copies)"])) / w_c
    # exponent against the E cells' gate difference p - vr (exponent_fit)
    w_law, v_e, slope, icpt = exponent_fit(c, nodes)
    e["exponent w(p - vr) (E cells)"] = i_cosh * ddt(w_law - (slope * v_e + icpt)) / w_c
    # the capacitor holds p - lift, the E cells compare p with vr: vr must sit still on lift
    e["vr against lift (LR back-gate)"] = -i_cosh * slope * ddt(nodes["vr"] - nodes["lift"]) / w_c
    # I_cosh delivered to LC against the sum the loop integrates with (F copies): the cosh copies E1C/E2C
    # (their own drains, under E1KC/E2KC into the MCD diode) and the mirror MCD/MCO into LC
    e["cosh copies E1C+E2C"] = (i_cosh / (c["e1c"] + c["e2c"]) - 1) * x
    e["cosh mirror MCD/MCO"] = ((c["e1c"] + c["e2c"]) / c["lc"] - 1) * x
    e["K cell"] = (lw["K cell"] - 1) * x
    # the two halves' static imbalance is a pair property: one row
    d1, d2 = _pair(lw["divider D1"], lw["divider D2"], i_a, i_b)
    e["dividers D1/D2"] = d1 + d2
    # copies and forced currents (not translinear loops, but in the same chain)
    m1, m2 = _pair(c["d1a"] / c["kb"], c["d2a"] / c["kb"], i_a, i_b)
    e["I_k copies MI1/MI2"] = m1 + m2
    e["i_ma mirror MPD/MPO"] = (c["mpo"] / c["d1b"] - 1) * i_a
    e["k mirror MKD/MKO"] = c["mko"] - c["s2b"] - c["e2f"]
    x1, x2 = _pair(c["lx"] / c["s1a"], c["lx"] / c["s2a"], i_a, i_b)
    force = x1 + x2 + (c["ka"] / np.mean(c["ka"]) - 1) * x
    force += (i_out / 2 * ddt(np.log(c["e1a"] * c["e2a"])) + i_cosh * ddt(0.5 * np.log(c["e1a"] / c["e2a"]))) / w_c
    e["forced currents (S1A/S2A vs LX, KA, E1A/E2A)"] = force
    return e


def loop_corner(i_in: np.ndarray, i_fb: np.ndarray, dt: float, f0: float) -> complex:
    """w_c of the closed loop from the fundamental: I_fb = i_in/(1 + jw/w_c) (complex if not one pole)."""
    a, b = measure.tone(i_in, dt, f0), measure.tone(i_fb, dt, f0)
    return 1j * 2 * math.pi * f0 / (a / b - 1)


def output_harmonics(e: np.ndarray, dt: float, f0: float, w_c: float, fund: complex,
                     referred: str = "input") -> tuple[complex, complex]:
    """(2nd, 3rd) harmonic phasors of an error at the output, relative to the output fundamental `fund`:
    an input-referred error passes the loop's low-pass 1/(1 + jw/w_c), an output-referred one adds as is."""
    out = []
    for k in (2, 3):
        g = 1 / (1 + 1j * 2 * math.pi * k * f0 / w_c) if referred == "input" else 1.0
        out.append(g * measure.tone(e, dt, k * f0) / fund)
    return out[0], out[1]


def rank(contrib: dict[str, tuple[complex, complex]]) -> list[tuple[str, float, float, float]]:
    """(name, |HD2| %, |HD3| %, rss %) sorted by rss, the largest first."""
    rows = [(n, 100 * abs(a), 100 * abs(b), 100 * math.hypot(abs(a), abs(b))) for n, (a, b) in contrib.items()]
    return sorted(rows, key=lambda x: -x[3])


def mirror_lag(i_out: np.ndarray, i_in: np.ndarray, dt: float) -> float:
    """Delay (s, > 0 lags) of a current copy: least squares of out/in - 1 = a + b ln(in) - tau dln(in)/dt
    (a first-order mirror pole: out = in (1 - tau s); b takes its static output-conductance slope)."""
    ln_in = np.log(np.asarray(i_in, dtype=float))
    a = np.vstack([np.ones_like(ln_in), ln_in, spectral_derivative(ln_in, dt)]).T
    coef, *_ = np.linalg.lstsq(a, i_out / i_in - 1, rcond=None)
    return float(-coef[2])


# pfet current copies whose lag is reported: name -> (output current, input current) of the saved devices
MIRRORS = {"I_k MID→MI1": ("d1a", "kb"), "i_ma MPD→MPO": ("mpo", "d1b"), "I_cosh MCD→MCO": ("mco", "mcd"),
           "k MKD→MKO": ("mko", "mkd"), "out MOD→MOO": ("moo", "mod")}


def min_vds(vds: np.ndarray, i_in: np.ndarray, amp: float) -> tuple[float, float]:
    """(smallest |Vds|, the input at that instant / its peak): +1 / -1 at the input's peaks."""
    v = np.abs(np.asarray(vds, dtype=float))
    k = int(np.argmin(v))
    return float(v[k]), float(i_in[k] / amp)


@dataclass
class AmpResult:
    amp_rel: float
    thd_pct: float  # the output pin (E1O - MOO), harmonics 2..9
    hd2_pct: float
    hd3_pct: float
    fc_hz: float  # of the fit
    n_eff: float  # V_T / U_T of the E cells' exponent fit
    laws: dict[str, LawStats]
    contrib: list[tuple[str, float, float, float]]  # rank() rows
    predicted: tuple[float, float]  # |sum of contributions| at 2f0, 3f0 (%)
    vds: dict[tuple[str, str], tuple[float, float]]  # (block, device) -> min_vds()
    lift_ptp_mv: float  # the log diodes' common node (carries I_cosh through LC and the capacitor's current)
    vr_on_lift: float  # d(vr - lift)/d(lift): LR's back-gate (bulk on vss) moves vr (n - 1)x more than lift
    lags_s: dict[str, float]  # MIRRORS -> mirror_lag()


@dataclass
class PointResult:
    point: h.Point
    deck: str
    ut_v: float
    amps: list[AmpResult] = field(default_factory=list)


def analyse(c: dict, nodes: dict, vds: dict, i_in: np.ndarray, amp_a: float, amp_rel: float, dt: float,
            f0: float, p: params.Params, ut_v: float) -> AmpResult:
    """Everything of one copy from its waveforms on a uniform grid of whole periods."""
    lw = laws(c, p.ik_ratio, p.quiet_m)
    i_fb = c["e1f"] - c["e2f"]
    w_c = loop_corner(i_in, i_fb, dt, f0)
    w_c_r = abs(w_c)
    e = errors(c, p.ik_ratio, p.quiet_m, nodes, dt, w_c_r)
    pin = c["e1o"] - c["moo"]  # I2 - I3 at the pin (sink positive)
    fund = measure.tone(pin, dt, f0)
    contrib = {n: output_harmonics(x, dt, f0, w_c_r, fund) for n, x in e.items()}
    contrib["output copy E1O, MOD/MOO"] = output_harmonics(pin - i_fb, dt, f0, w_c_r, fund, referred="output")
    tot2 = sum(a for a, _ in contrib.values())
    tot3 = sum(b for _, b in contrib.values())
    slope = exponent_fit(c, nodes)[2]
    return AmpResult(
        amp_rel, float(measure.thd_pct(pin, dt, f0)), 100 * abs(measure.tone(pin, dt, 2 * f0) / fund),
        100 * abs(measure.tone(pin, dt, 3 * f0) / fund), w_c_r / (2 * math.pi), 1 / (slope * ut_v),
        {n: law_stats(x, dt, f0) for n, x in lw.items()}, rank(contrib), (100 * abs(tot2), 100 * abs(tot3)),
        {k: min_vds(v, i_in, amp_a) for k, v in vds.items()}, 1e3 * float(np.ptp(nodes["lift"])),
        float(np.polyfit(nodes["lift"], nodes["vr"] - nodes["lift"], 1)[0]),
        {n: mirror_lag(c[o], c[i], dt) for n, (o, i) in MIRRORS.items()})


# ----------------------------------------------------------------------------- the transient

def _folder(point: h.Point) -> Path:
    return spice.BUILD / "benches" / "tl_loops" / point.name


def _models(p: params.Params) -> dict[tuple[str, str], str]:
    return {(inst, name): model for inst, name, model in h.devices(spice.render("ocfilter.spice.j2", p=p))}


def _vectors(k: int, models: dict) -> tuple[dict, dict, dict]:
    """ngspice vector names of copy k: drain currents, Vds, node voltages."""
    def vec(inst, name, par):
        if (inst, name) not in models:
            raise KeyError(f"device {inst}.{name} is not in the rendered netlist (templates changed?)")
        return h.dev_vector(k, inst, name, models[(inst, name)], par)
    ids = {s: vec(*d, "id") for s, d in ID_DEVS.items()}
    vds = {(b, d): vec(b, d, "vds") for b, d, _ in VDS_REQUESTED + VDS_OTHER}
    nodes = {n: f"v(x{k}.{n})" for n in NODES}
    return ids, vds, nodes


def run_point(args) -> PointResult:
    """One point: op (harness.find_op), one transient with a copy per amplitude, the analysis of each."""
    point, amps_rel, f0, code_f, code_z, p = args
    folder = _folder(point)
    tn = block.tone(folder, point, amps_rel, f0, code_f, code_z, p, PERIODS, SETTLE_S, PTS_PER_PERIOD)
    amps, t_end, dt = tn.amps_a, tn.t_end, tn.dt
    models = _models(p)
    per_copy = [_vectors(k, models) for k in range(1, len(amps) + 1)]
    order = []  # column order of the data file
    for ids, vds, nodes in per_copy:
        order += list(ids.values()) + list(vds.values()) + list(nodes.values())
    ctl = [f"save {v}" for v in order]
    ctl += [tn.tran]
    # one wrdata per copy keeps each line of the file short
    files = []
    for k, (ids, vds, nodes) in enumerate(per_copy, 1):
        f = f"tl_loops_{point.name}_c{k}.dat"
        (folder / f).unlink(missing_ok=True)
        ctl.append(f"wrdata {f} " + " ".join(list(ids.values()) + list(vds.values()) + list(nodes.values())))
        files.append(folder / f)
    deck_name = f"tl_loops_{point.name}.cir"
    d = h.deck(folder, deck_name, point, tn.copies, "\n".join(ctl), p, nodeset=tn.nodeset,
               title=f"translinear loops at {f0:g} Hz, input peaks {list(amps_rel)} x I_X")
    (_, log), = spice.run([d], want_raw=False)
    h.check_converged(log, d)
    ut = hand.ut_v(point.temp_c)
    res = PointResult(point, str(d), ut)
    tt = tn.grid
    for k, (f, (ids, vds, nodes), a_a, a_rel) in enumerate(zip(files, per_copy, amps, amps_rel), 1):
        names = list(ids.values()) + list(vds.values()) + list(nodes.values())
        raw = h.read_wrdata(f, d, len(names), t_end, f"the transient of copy {k}")
        t = raw[:, 0]
        col = {nm: np.interp(tt, t, raw[:, 2 * j + 1]) for j, nm in enumerate(names)}
        c = {s: np.abs(col[v]) for s, v in ids.items()}
        if min(float(np.min(x)) for x in c.values()) <= 0:
            raise spice.SimulationError(f"copy {k}: a loop device's current reached zero in deck {d}")
        # the copy of I_k (MID, m = ik_mirror_m) must carry what KB (m = ik_ratio) sinks: checks that the
        # saved currents are whole-instance currents (m included) before any law is read from them
        kcl = float(np.max(np.abs(c["mid"] / c["kb"] - 1)))
        if kcl > 0.05:
            raise spice.SimulationError(f"copy {k}: MID/KB currents differ by {100 * kcl:.1f} % in deck {d}: "
                                        "the device current vectors are not whole-instance currents")
        i_in = a_a * np.sin(2 * math.pi * f0 * tt)
        a = analyse(c, {n: col[v] for n, v in nodes.items()}, {kk: col[v] for kk, v in vds.items()},
                    i_in, a_a, a_rel, dt, f0, p, ut)
        nums = [a.thd_pct, a.hd2_pct, a.hd3_pct, a.fc_hz, a.n_eff, *a.predicted, a.lift_ptp_mv, a.vr_on_lift,
                *a.lags_s.values()]
        nums += [x for s in a.laws.values() for x in (s.mean, s.ptp_pct, s.h2_pct, s.h3_pct)]
        nums += [x for row in a.contrib for x in row[1:]] + [x for v in a.vds.values() for x in v]
        if not np.all(np.isfinite(nums)):
            raise spice.SimulationError(f"copy {k}: the analysis of deck {d} gave a non-finite number")
        res.amps.append(a)
    return res


# ----------------------------------------------------------------------------- report

def binding(res: PointResult) -> tuple[str, float]:
    """The largest contribution at the THD-limited (largest) amplitude."""
    big = max(res.amps, key=lambda a: a.amp_rel)
    name, _, _, rss = big.contrib[0]
    return name, rss


def binding_sentence(res: PointResult) -> str:
    """The binding loop and the evidence: its share, the closure against the pin, the devices out of room."""
    big = max(res.amps, key=lambda a: a.amp_rel)
    n1, rss = binding(res)
    _, a2, a3, _ = big.contrib[0]
    n2, *_, rss2 = big.contrib[1]
    sat = SAT_UT * res.ut_v
    low = [(d, *big.vds[(b, d)]) for b, d, role in VDS_REQUESTED if role[1:7] == " under"
           and big.vds[(b, d)][0] < sat]
    triode = [d for b, d, role in VDS_REQUESTED if role.startswith("cascode") and res.amps[0].vds[(b, d)][0] < sat]
    text = (f"**Binding at {_point_title(res.point)}: {n1}** — HD2 {a2:.3f} %, HD3 {a3:.3f} % of the output "
            f"fundamental at {big.amp_rel:g} × I_X (rss {rss:.3f} %; next {n2}, {rss2:.3f} %). The contributions "
            f"sum to HD2 {big.predicted[0]:.3f} %, HD3 {big.predicted[1]:.3f} % against the pin's own "
            f"{big.hd2_pct:.3f} %, {big.hd3_pct:.3f} %.")
    if low:
        text += (" Loop devices under a cascode below 4 U_T at the peaks: "
                 + ", ".join(f"{d.upper()} {1e3 * v:.0f} mV (input {at:+.2f} of its peak)" for d, v, at in low) + ".")
    else:
        text += " Every loop device under a cascode keeps Vds ≥ 4 U_T over the record."
    if triode:
        text += (f" Cascodes into pfet diodes below 4 U_T already at {res.amps[0].amp_rel:g} × I_X: "
                 + ", ".join(d.upper() for d in triode) + ".")
    return text


def _point_title(pt: h.Point) -> str:
    return f"{pt.corner} {pt.temp_c:g} °C {pt.vdd_v:g} V"


def report(results: list[PointResult], f0: float, code_f: int, code_z: int, design: str = "",
           st: dict | None = None) -> str:
    from ocfilter import provenance
    lines = ["# THD by translinear loop", ""] + ([provenance.line(st), ""] if st else []) + [
             f"Generated by `python -m ocfilter.benches.tl_loops` (ocfilter/benches/tl_loops.py): the 1 kHz setting "
             f"(I_F code {code_f}, I_Z code {code_z}), {f0:g} Hz tone, one closed-block transient per point with "
             f"a copy per input peak; {PERIODS} settled periods after {SETTLE_S * 1e3:g} ms. Each relation's ratio "
             "(1 when the law holds, against the measured forced currents) is given as peak-to-peak and its 2nd/3rd "
             "harmonic; each relation's error is then referred to the output (module docstring: input-referred "
             "error currents through the loop's low-pass; Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, eq. (33), (34)) and ranked. The splitter's "
             "product law has no contribution row: KCL at k sets i_a − i_b and D1/D2 divide by their own S cell's "
             "forced current, so a wrong split reaches the capacitor only through the D1/D2 relations (an S device "
             "out of saturation shows there) and the forced currents."
             + (f" Design `{design}` (ocfilter.spice.design_id: the rendered netlist, the parameter file and I_REF at the pin)." if design else ""), ""]
    for res in results:
        big = max(res.amps, key=lambda a: a.amp_rel)
        lines += [f"## {_point_title(res.point)}", "", f"Decks: `opfind_{res.point.name}_g0.cir` (operating point, "
                  f"harness.find_op) and `{Path(res.deck).name}` (transient), in "
                  f"`$OCFILTER_BUILD/benches/tl_loops/{res.point.name}/`.", ""]
        hdr = "| relation | law | " + " | ".join(f"{a.amp_rel:g}× p-p % | H2 % | H3 %" for a in res.amps) + " |"
        lines += [hdr, "|" + "---|" * (2 + 3 * len(res.amps))]
        for name, text in LAW_TEXT.items():
            cells = " | ".join(f"{a.laws[name].ptp_pct:.3f} | {a.laws[name].h2_pct:.4f} | {a.laws[name].h3_pct:.4f}"
                               for a in res.amps)
            lines.append(f"| {name} | {text} | {cells} |")
        lines += ["", "Contribution to the output pin's harmonics (% of its fundamental), ranked at "
                  f"{big.amp_rel:g} × I_X:", ""]
        lines += ["| loop / copy | " + " | ".join(f"{a.amp_rel:g}× HD2 % | HD3 %" for a in res.amps) + " |",
                  "|" + "---|" * (1 + 2 * len(res.amps))]
        by_amp = [{n: (x2, x3) for n, x2, x3, _ in a.contrib} for a in res.amps]
        for name, *_ in big.contrib:
            lines.append(f"| {name} | " + " | ".join(f"{m[name][0]:.4f} | {m[name][1]:.4f}" for m in by_amp) + " |")
        lines.append("| **sum of the above** | " + " | ".join(f"{a.predicted[0]:.4f} | {a.predicted[1]:.4f}"
                                                            for a in res.amps) + " |")
        lines.append("| **output pin (measured)** | " + " | ".join(f"{a.hd2_pct:.4f} | {a.hd3_pct:.4f}"
                                                                 for a in res.amps) + " |")
        lines += ["", "THD at the pin: " + ", ".join(f"{a.thd_pct:.3f} % at {a.amp_rel:g} × I_X" for a in res.amps)
                  + "; loop fc from the fundamental " + ", ".join(f"{a.fc_hz:.0f} Hz" for a in res.amps)
                  + "; E-cell exponent n_eff " + ", ".join(f"{a.n_eff:.3f}" for a in res.amps)
                  + "; lift ripple " + ", ".join(f"{a.lift_ptp_mv:.1f} mV p-p" for a in res.amps)
                  + ", vr − lift moving " + ", ".join(f"{a.vr_on_lift:.2f}" for a in res.amps) + " × lift. "
                  + f"Mirror lags at {big.amp_rel:g} × I_X (fit of the copy's ratio on d ln I/dt): "
                  + ", ".join(f"{n} {1e6 * t:.1f} µs" for n, t in big.lags_s.items()) + ".", ""]
        margin_ut = SAT_UT * res.ut_v
        lines += [f"Smallest Vds over the record (margin = Vds − {SAT_UT:g} U_T = Vds − {1e3 * margin_ut:.0f} mV at "
                  f"{big.amp_rel:g} × I_X; 'at' = input / its peak at that instant). Every device under a cascode and "
                  f"every cascode into a pfet diode; of the rest of the chain only those below 8 U_T:", "",
                  "| device | role | " + " | ".join(f"{a.amp_rel:g}× Vds mV" for a in res.amps)
                  + " | margin mV | at |", "|" + "---|" * (4 + len(res.amps))]
        rows = [(b, d, role, True) for b, d, role in VDS_REQUESTED] + [(b, d, role, False) for b, d, role in VDS_OTHER]
        rows.sort(key=lambda r: big.vds[(r[0], r[1])][0])
        for b, d, role, req in rows:
            v_big, at = big.vds[(b, d)]
            if not req and v_big >= 2 * margin_ut:
                continue
            lines.append(f"| {d.upper()} | {role} | " + " | ".join(f"{1e3 * a.vds[(b, d)][0]:.0f}" for a in res.amps)
                         + f" | {1e3 * (v_big - margin_ut):+.0f} | {at:+.2f} |")
        lines += ["", binding_sentence(res), ""]
    return "\n".join(lines) + "\n"


def run(points=None, amps: dict | None = None, p: params.Params | None = None) -> list[PointResult]:
    from ocfilter import spec
    p = p or params.load()
    cond, _ = spec.load()
    code_f, code_z = spec.setting(cond, p)
    f0 = float(cond["test_tone_hz"])
    points = list(points or (TT, COLD))
    amps = {**AMP_LIMIT, **(amps or {})}
    tasks = [(pt, (1.0, amps[pt]), f0, code_f, code_z, p) for pt in points]
    return parallel.pmap(run_point, tasks, "tl_loops")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--amp-tt", type=float, default=AMP_LIMIT[TT], help="THD-limited input peak at tt (x I_X)")
    ap.add_argument("--amp-cold", type=float, default=AMP_LIMIT[COLD],
                    help="THD-limited input peak at ss -40 C 1.1 V (x I_X)")
    a = ap.parse_args(argv)
    from ocfilter import spec
    cond, _ = spec.load()
    from ocfilter import provenance
    st = provenance.stamp("make loops" + (f" (--amp-tt {a.amp_tt:g} --amp-cold {a.amp_cold:g})"
                                          if (a.amp_tt, a.amp_cold) != (AMP_LIMIT[TT], AMP_LIMIT[COLD]) else ""))
    res = run(amps={TT: a.amp_tt, COLD: a.amp_cold})
    text = report(res, float(cond["test_tone_hz"]), *spec.setting(cond, params.load()),
                  spice.design_id(), provenance.done(st))  # the run line records the wall time
    REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
