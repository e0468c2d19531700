"""Noise benches of the transistor view.

  idle            .noise at the quiescent point (no signal): output current noise spectrum, its rms in the
                  spec's noise band, and every device's share (BSIM4 channel noise: white 'id' and '1overf')
  max_input       the largest input peak whose THD stays within the limit (one transient deck, a grid of
                  amplitudes side by side, log-log interpolation between the bracketing pair)
  dr_idle_db      the spec's idle-noise dynamic range (the "virtual DR" of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters") from the two
  noise_sources   one white noise stream per device for the transient, sized from the device's own
                  .noise (drain-current PSD over 2qId at its quiescent current, per geometry) and, in the
                  signal path, scaled with its instantaneous current so it follows the class-AB swing
  transient       output with device noise and a signal (SNR with the signal present, "Translinear filters: dynamic range and maximal SNR", Fig. 7),
                  or with none (idle: its rms is reported beside the .noise figure at every point;
                  tests/test_noise.py holds the two within 10 % at tt only)

The streams carry white noise only: the 1/f share of the idle output noise is < 1 % (.noise). They are
numpy streams with a fixed seed played through XSPICE filesource, not trnoise: ngspice 45's trnoise
cannot be seeded ("SKY130 toolchain facts for the log-domain filter", §4), and its unfiltered 4 us kinks cost ~10 time points each.

`python -m ocfilter.benches.noise` (make noise) writes reports/noise.md at tt nominal and the two extreme
corners (ss -40 C 1.1 V, ff 85 C 1.3 V).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocfilter import hand, params, points, spice
from ocfilter.benches import block, nfet_wi
from ocfilter.benches.iz_sweep import AMP_REL as AMP_REL_IZ, POWER_REL as POWER_REL_IZ
from ocfilter.benches import harness as h
from ocfilter.model import measure

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "noise.md"
POINTS_PER_DEC = 20
# amplitude grid (x I_X) of the THD search: 8 copies, one deck; geometric so the log-log interpolation
# between neighbours is good to a few % in amplitude (THD grows ~ a^1..a^2 here)
THD_GRID = tuple(float(x) for x in np.round(np.geomspace(1.0, 16.0, 8), 3))

# Results already measured in this process (the main job and the tests share them, as harness.find_ops
# shares operating points): keyed by everything that sets them; the streams are seeded, so a transient
# of one amplitude is the same run wherever it is asked for.
_CACHE: dict = {}

_TOTAL = re.compile(r"^onoise_total\.m\.x1\.(?:x(\w+)\.)?x(\w+)\.m(\S+?)(?:\.(\w+))?\s*=\s*(\S+)\s*$")


@dataclass
class IdleNoise:
    point: h.Point
    band: tuple
    freq_hz: np.ndarray
    psd_a_rthz: np.ndarray  # output current noise density, A/sqrt(Hz)
    rms_a: float  # in band
    # (block, device) -> (total rms, 1/f rms) output contribution in band, A
    by_device: dict = field(default_factory=dict)

    def by_block(self) -> dict:
        out: dict = {}
        for (blk, _), (v, _f) in self.by_device.items():
            out[blk] = out.get(blk, 0.0) + v * v
        return {k: math.sqrt(v) for k, v in sorted(out.items(), key=lambda kv: -kv[1])}

    def flicker_share(self) -> float:
        """Fraction of the output noise power that is 1/f."""
        return sum(f * f for _, f in self.by_device.values()) / self.rms_a ** 2


def idle(point: h.Point, code_f: int, code_z: int, band=(20.0, 20e3), p: params.Params | None = None) -> IdleNoise:
    """.noise of the output pin current (read through a unity transresistance in the bench) against the
    input source, over the noise band; integrated totals per device from ngspice's noise2 plot."""
    p = p or params.load()
    key = ("idle", point, code_f, code_z, tuple(band), p)
    if key in _CACHE:
        return _CACHE[key]
    folder = spice.BUILD / "benches" / "noise" / point.name
    nodeset = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    spec_file, tot_file = f"noise_{point.name}_spec.dat", f"noise_{point.name}_tot.txt"
    for f in (spec_file, tot_file):
        (folder / f).unlink(missing_ok=True)
    ctl = [f"noise v(nout1) iin1 dec {POINTS_PER_DEC} {band[0]:g} {band[1]:g} 1", "setplot noise1",
           f"wrdata {spec_file} onoise_spectrum", "setplot noise2", f"print all > {tot_file}"]
    d = h.deck(folder, f"noise_{point.name}.cir", point, [h.Copy(code_f, code_z)], "\n".join(ctl), p,
               nodeset=nodeset, extra="HOUT1 nout1 0 VOUT1 1", title="idle output noise (.noise), no signal")
    (_, log), = spice.run([d], want_raw=False)
    h.check_converged(log, d)
    if not (folder / spec_file).exists() or not (folder / tot_file).exists():
        raise spice.SimulationError(f".noise wrote no result in deck {d} (log {log})")
    sp = np.loadtxt(folder / spec_file, ndmin=2)
    total, parts = None, {}
    for ln in (folder / tot_file).read_text().splitlines():
        m = re.match(r"^onoise_total\s*=\s*(\S+)", ln)
        if m:
            total = float(m.group(1))
            continue
        m = _TOTAL.match(ln)
        if m:
            blk, dev, _model, part, v = m.groups()
            cur = parts.setdefault((blk or "top", dev), [0.0, 0.0])
            if part is None:
                cur[0] = float(v)
            elif part == "1overf":
                cur[1] = float(v)
    if total is None or not parts or not np.all(np.isfinite(sp[:, 1])):
        raise spice.SimulationError(f".noise gave no total or no device contributions in deck {d} (log {log})")
    _CACHE[key] = IdleNoise(point, tuple(band), sp[:, 0], sp[:, 1], total, {k: tuple(v) for k, v in parts.items()})
    return _CACHE[key]


# When the grid's last point is still within the limit, the search goes on upward in decks of THD_STEP_POINTS
# at the grid's own geometric step, at most THD_EXTENSIONS of them (THD_GRID: 16 -> 78 -> 380 x I_X); no
# bracket after those is an error, never a clipped answer.
THD_STEP_POINTS = 4
THD_EXTENSIONS = 2


def extended_grid(grid) -> tuple:
    """The next deck of the THD search above grid: THD_STEP_POINTS at its last geometric ratio, from its top."""
    r = grid[-1] / grid[-2]
    return tuple(float(x) for x in np.round(grid[-1] * r ** np.arange(1, THD_STEP_POINTS + 1), 3))


def max_input(point: h.Point, code_f: int, code_z: int, f0: float, thd_limit_pct: float,
              p: params.Params | None = None, grid=THD_GRID) -> tuple[float, list]:
    """Largest input peak (A) whose THD <= the limit, and the (peak x I_X, THD %) grid it came from.
    The crossing is interpolated in log-log between the last grid point within the limit and the next;
    while the grid's top is still within the limit, the search extends upward (extended_grid, at most
    THD_EXTENSIONS decks); an error if it never brackets the limit (a clipped answer is never given)."""
    p = p or params.load()
    grid, thd = search_up(grid, block.thd(point, tuple(grid), f0, code_f, code_z, p), thd_limit_pct,
                          lambda _grid, more: list(zip(more, block.thd(point, more, f0, code_f, code_z, p))))
    return thd_limited(grid, thd, thd_limit_pct, point.name) * p.i_x_a, list(zip(grid, thd))


def search_up(grid, thd, limit: float, measure) -> tuple[list, list]:
    """The THD search's upward extension, one for both views: while the grid's top is within the limit, at
    most THD_EXTENSIONS more decks (extended_grid). measure(grid, deck) gives [(peak x I_X, THD %)] for the
    points it measures, in order; an empty answer (nothing more it can measure) ends the search there."""
    grid, thd = list(grid), list(thd)
    for _ in range(THD_EXTENSIONS):
        if thd[-1] > limit:
            break
        got = measure(grid, extended_grid(grid))
        if not got:
            break
        grid += [a for a, _ in got]
        thd += [float(t) for _, t in got]
    return grid, thd


class NotBracketed(spice.SimulationError):
    """The THD search's grid does not bracket the limit (THD above it at the grid's first point, or within it
    up to the grid's last)."""


def thd_limited(grid, thd, thd_limit_pct: float, where: str) -> float:
    """Input peak (x I_X) where THD reaches the limit: log-log interpolation between the last grid point
    within it and the next; an error if the grid does not bracket it (both views measure it so)."""
    ok = [i for i, t in enumerate(thd) if t <= thd_limit_pct]
    if not ok or ok[0] != 0:
        raise NotBracketed(f"THD at {grid[0]:g} x I_X is {thd[0]:.3g} % at {where}, above the "
                                    f"{thd_limit_pct:g} % limit: the THD search grid does not bracket the limit")
    k = ok[-1]
    if k == len(grid) - 1:
        raise NotBracketed(f"THD stays within {thd_limit_pct:g} % up to {grid[-1]:g} x I_X at "
                                    f"{where}: the THD search grid does not bracket the limit")
    return math.exp(np.interp(math.log(thd_limit_pct), [math.log(thd[k]), math.log(thd[k + 1])],
                              [math.log(grid[k]), math.log(grid[k + 1])]))


def dr_idle_db(a_max: float, idle_rms: float) -> float:
    """Spec dr_idle_db: rms of the largest sine input within the THD limit over the idle output noise."""
    return 20 * math.log10(a_max / math.sqrt(2) / idle_rms)


def write_report(res: dict, report: Path = REPORT, st: dict | None = None) -> None:
    """reports/noise.md: per point, idle noise, THD-limited input and DR, and the device shares."""
    from ocfilter import provenance
    lines = ["# Transistor-view noise (`make noise`, `ocfilter.benches.noise`)", "",
             provenance.line(st or provenance.stamp("make noise")), "",
             "Idle output noise from ngspice `.noise` at the quiescent point of the 1 kHz setting (no signal), "
             "output pin current read through a unity transresistance, integrated over the spec's noise band. "
             "Device shares are each device's integrated output contribution (BSIM4 channel noise, white + 1/f). "
             "The THD-limited input is interpolated on a transient grid of input peaks (THD bench). "
             "DR = rms of that input over the idle output noise (spec `dr_idle_db`). SNR with the signal present "
             "from a transient with each device's white channel noise as a fixed-seed stream (see the module's "
             "docstring), fundamental over in-band noise with the harmonic bins excluded.", ""]
    for name, r in res.items():
        n: IdleNoise = r["idle"]
        lines += [f"## {name}", "",
                  f"- idle output noise {n.rms_a * 1e12:.2f} pA rms in {n.band[0]:g} Hz–{n.band[1] / 1e3:g} kHz "
                  f"({100 * n.flicker_share():.1f} % of its power 1/f)",
                  f"- largest input with THD ≤ {r['thd_limit']:g} %: {r['a_max'] / r['i_x']:.2f} × I_X "
                  f"({r['a_max'] * 1e9:.2f} nA peak); THD grid: " +
                  ", ".join(f"{a:g}×: {t:.3g} %" for a, t in r["grid"]),
                  f"- idle-noise DR {r['dr_db']:.1f} dB (spec ≥ {r['dr_limit']:g} dB: "
                  f"{'met' if r['dr_db'] >= r['dr_limit'] else '**MISSED**'}, margin {r['dr_db'] - r['dr_limit']:+.1f} dB)",
                  f"- max SNR with the signal present {r['snr_max_db']:.1f} dB at {r['snr_at_rel']:g} × I_X (spec ≥ "
                  f"{r['snr_limit']:g} dB: {'met' if r['snr_max_db'] >= r['snr_limit'] else '**MISSED**'}, margin "
                  f"{r['snr_max_db'] - r['snr_limit']:+.1f} dB); device-noise transient, {r['n_streams']} device streams "
                  f"covering {100 * r['covered']:.2f} % of the idle noise power; its idle output "
                  f"{r['idle_tran_a'] * 1e12:.2f} pA rms against .noise {n.rms_a * 1e12:.2f} pA rms",
                  "", "| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |", "|---|---|---|"]
        lines += [f"| {a:g} | {s:.1f} | {nz * 1e12:.2f} |" for a, s, nz in r["snr"]]
        lines += ["", "| block | idle output noise (pA rms) | share of power |", "|---|---|---|"]
        for blk, v in n.by_block().items():
            lines.append(f"| {blk} | {v * 1e12:.2f} | {100 * v * v / n.rms_a ** 2:.1f} % |")
        lines += ["", "| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |",
                  "|---|---|---|---|"]
        for (blk, dev), (v, f) in sorted(n.by_device.items(), key=lambda kv: -kv[1][0])[:12]:
            lines.append(f"| {blk}.{dev} | {v * 1e12:.2f} | {f * 1e12:.2f} | {100 * v * v / n.rms_a ** 2:.1f} % |")
        lines.append("")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines))


# ------------------------------------------------------------------ device noise in the transient
# Each device's white channel noise as a numpy stream (fixed seed: every run repeats exactly, which
# ngspice 45's unseedable trnoise cannot) sampled every STREAM_DT_S and low-passed at STREAM_BW_HZ
# (4th-order Butterworth, far above the 20 kHz band) so the simulator is not driven by sample-to-sample
# kinks, played through an XSPICE filesource. Only the devices that carry >= MIN_SHARE of the idle
# output noise power (.noise), plus every device of the signal path, get a stream: the covered share is
# reported. Signal-path devices (splitter, dividers, sinh/cosh loop, output mirror) have their stream
# scaled by sqrt(Id/Id_q), i.e. shot noise of the instantaneous class-AB current; bias devices hold
# their current, their noise is stationary.
STREAM_DT_S = 2e-6
STREAM_BW_HZ = 40e3
MIN_SHARE = 1e-3
SIGNAL_BLOCKS = ("split", "div", "sc", "out")
NOISE_RELTOL = 1e-3  # the streams make every step a fresh excitation; 1e-3 keeps the run ~10x shorter and
# its numerical floor (noiseless run, same options) > 20 dB under the device noise (tests/test_noise.py)


def _geometry(net_text: str) -> dict:
    """device name (lower) -> (model, W, L, m) from the rendered block netlist; names are unique per block."""
    out = {}
    for ln in net_text.splitlines():
        m = re.match(r"^X(\S+)\s.*?sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)(?:.*?\bm=(\d+))?", ln.strip())
        if m:
            name = m.group(1).lower()
            if name in out:
                raise ValueError(f"device name {name} appears twice in the block: noise streams need unique names")
            out[name] = (m.group(2), float(m.group(3)), float(m.group(4)), int(m.group(5) or 1))
    return out


def noise_sources(point: h.Point, code_f: int, code_z: int, idle_noise: IdleNoise,
                  p: params.Params | None = None) -> dict:
    """Per device that gets a stream: its quiescent white drain-noise PSD s_w = gamma 2 q Id (gamma from a
    diode-connected copy of the same geometry at the same current per finger, nfet_noise.cir.j2), and
    for signal-path devices the sign, Vgs_q and 2 n U_T of the current scaling."""
    p = p or params.load()
    key = ("sources", point, code_f, code_z, p, idle_noise.rms_a)
    if key in _CACHE:
        return _CACHE[key]
    _i_sup, table = block.op_report(point, code_f, code_z, p)
    geom = _geometry(spice.render("ocfilter.spice.j2", p=p))
    tot2 = idle_noise.rms_a ** 2
    keep = [r for r in table if r["id_a"] > 1e-12 and (
        r["block"] in SIGNAL_BLOCKS or idle_noise.by_device.get((r["block"], r["device"]), (0, 0))[0] ** 2 >= MIN_SHARE * tot2)]
    # gamma per geometry and current per finger: one diode-connected .noise deck each
    case = {}
    for r in keep:
        model, w, l, m = geom[r["device"]]
        case[r["device"]] = (model, w, l, float(f"{r['id_a'] / m:.2g}"))
    cases = list(dict.fromkeys(case.values()))
    gamma = dict(zip(cases, nfet_wi.noise_excess_many(cases, point.corner, point.temp_c, p)))
    ut = hand.ut_v(point.temp_c)
    out = {}
    for r in keep:
        model = geom[r["device"]][0]
        d = {"s_w": gamma[case[r["device"]]] * 2 * hand.Q_E * r["id_a"],
             "block": r["block"], "sign": 0}
        if r["block"] in SIGNAL_BLOCKS and math.isfinite(r["n"]) and 1.0 < r["n"] < 3.0:
            # |Vgs_q|: the op prints a pfet's Vgs as the magnitude of its Vsg
            d.update(sign=-1 if "pfet" in model else 1, vgs_q=abs(r["vgs_v"]), two_nut=2 * r["n"] * ut)
        out[r["device"]] = d
    covered = sum(idle_noise.by_device.get((d["block"], k), (0, 0))[0] ** 2 for k, d in out.items()) / tot2
    _CACHE[key] = {"devices": out, "covered": covered}
    return _CACHE[key]


def streams(folder: Path, sources: dict, t_end: float, seed: int) -> dict:
    """Write one band-limited white stream per device (A per V of the file, PSD s_w flat in band);
    return the template's devnoise dict. Same seed, same streams."""
    from scipy import signal

    n = int(math.ceil(t_end / STREAM_DT_S)) + 2
    t = np.arange(n) * STREAM_DT_S
    folder.mkdir(parents=True, exist_ok=True)
    sos = signal.butter(4, STREAM_BW_HZ, fs=1 / STREAM_DT_S, output="sos")
    rng = np.random.default_rng(seed)
    out = {}
    for name in sorted(sources["devices"]):
        d = sources["devices"][name]
        x = signal.sosfilt(sos, math.sqrt(d["s_w"] / (2 * STREAM_DT_S)) * rng.standard_normal(n))
        f = f"nz_{name}.txt"
        np.savetxt(folder / f, np.column_stack([t, x]), fmt="%.6e")
        out[name] = dict(d, file=f)
    return out


@dataclass
class NoisyRun:
    amps_rel: tuple
    snr_db: np.ndarray  # per copy (nan for the idle copy)
    noise_rms_a: np.ndarray  # in band (signal copies: from the SNR, harmonic bins excluded)
    thd_pct: np.ndarray


def transient(point: h.Point, amps_rel, code_f: int, code_z: int, f0: float, sources: dict,
              band=(20.0, 20e3), p: params.Params | None = None, cycles: int = 8, settle_s: float = 5e-3,
              seed: int = 1, with_noise: bool = True) -> NoisyRun:
    """Transient with the device noise streams: amps_rel x I_X input peaks at f0 (0 = idle), one copy per
    deck, decks in parallel (all copies see the same streams: common random numbers across amplitudes).
    SNR as the behavioural view measures it (measure.snr_db). with_noise=False: the same deck and options
    without streams (the numerical floor)."""
    p = p or params.load()
    amps_rel = tuple(float(a) for a in amps_rel)
    import json
    base = (point, code_f, code_z, f0, tuple(band), p, cycles, settle_s, seed, with_noise,
            json.dumps(sources, sort_keys=True) if with_noise else "")
    todo = [a for a in dict.fromkeys(amps_rel) if ("tran", a) + base not in _CACHE]
    if todo:
        _transient_runs(point, todo, code_f, code_z, f0, sources, band, p, cycles, settle_s, seed, with_noise, base)
    got = [_CACHE[("tran", a) + base] for a in amps_rel]
    return NoisyRun(amps_rel, *(np.array([g[i] for g in got]) for i in range(3)))


def _transient_runs(point, amps_rel, code_f, code_z, f0, sources, band, p, cycles, settle_s, seed, with_noise, base):
    folder = spice.BUILD / "benches" / "devnoise" / point.name
    nodeset = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    t_end = settle_s + cycles / f0
    devnoise = streams(folder, sources, t_end, seed) if with_noise else None
    n_pts = cycles * 512
    dt = cycles / f0 / n_pts
    decks, files = [], []
    for k, a in enumerate(amps_rel):
        tag = f"{point.name}_{'n' if with_noise else 'q'}{k}"
        data = f"dn_{tag}.dat"
        ctl = [f"tran {STREAM_DT_S:.4g} {t_end:.6g} {settle_s:.6g} {STREAM_DT_S / 2:.4g}", "linearize i(vout1)",
               f"wrdata {data} i(vout1)"]
        (folder / data).unlink(missing_ok=True)
        inp = f"SIN(0 {a * p.i_x_a:.6g} {f0:g})" if a else "DC 0"
        decks.append(h.deck(folder, f"dn_{tag}.cir", point, [h.Copy(code_f, code_z, inp)], "\n".join(ctl), p,
                            nodeset=nodeset, devnoise=devnoise, reltol=NOISE_RELTOL,
                            title=f"device-noise transient, input peak {a:g} x I_X"))
        files.append(folder / data)
    logs = spice.run(decks, want_raw=False, progress="noise transient")
    t_uni = settle_s + np.arange(n_pts) * dt
    for k, (d, f, (_, log)) in enumerate(zip(decks, files, logs)):
        h.check_converged(log, d)
        raw = h.read_wrdata(f, d, 1, t_end, "the noise transient")
        y = np.interp(t_uni, raw[:, 0], raw[:, 1])
        if amps_rel[k]:
            snr = float(measure.snr_db(y, dt, f0, band))
            res = (snr, abs(measure.tone(y, dt, f0)) / math.sqrt(2) / 10 ** (snr / 20), float(measure.thd_pct(y, dt, f0)))
        else:
            res = (math.nan, float(measure.noise_rms(y, dt, band)), math.nan)
        _CACHE[("tran", amps_rel[k]) + base] = res


# ------------------------------------------------------------------ the behavioural view's device noise
# Where each drawn device's noise enters the extracted behavioural view (model.Block.dev_noise) and which
# current its PSD follows (model.NOISE_LAWS), from the netlist's topology (templates):
#  e1 the input node k: splitter cells and the sinh loop's feedback copies (a splitter A device, forced
#     I_X, scales i_a or i_b by the cell's gain: law i_a^2 / i_b^2); the kfeed mirror carries i_b + I3
#  e2 the capacitor: the multiplier/dividers (i_ma + i_mb = I_F (i_a + i_b)/I_cosh)
#  e4 the output pin: the sinh loop's output copies and the output mirror (I3)
#  e5 the sinh exponent (the state the tables are read at): the log reference vr (LR and its feed BZ3)
#     and the cells' A devices and forced inputs (I2 alone: E1A, BZ1; I3 alone: E2A, BZ2); the common
#     I_Z line (DAC I_Z cells, its reference, BZD) cancels in I2 ~ I_Z1/I_Z3 and doubles in
#     I3 ~ I_Z2*I_Z3, so it acts on I3
#  the A devices' cascodes (templates/_devices.j2 adev) carry their A device's current and act where it does
#  e3 (not here: no output at idle, so it cannot be sized from .noise) the cosh copies, whose noise is a
#     relative error of the integrator's gain: the analytic e3 (shot noise of I_cosh and I2, I3)
DEVICE_NOISE_MAP = {
    ("split", "s1a"): ("e1", "i_a^2"), ("split", "s1t"): ("e1", "i_a^2"), ("split", "s1b"): ("e1", "i_a"),
    ("split", "s2a"): ("e1", "i_b^2"), ("split", "s2t"): ("e1", "i_b^2"), ("split", "s2b"): ("e1", "i_b"),
    ("split", "s1ak"): ("e1", "i_a^2"), ("split", "s2ak"): ("e1", "i_b^2"), ("split", "s2c"): ("e1", "i_b"), ("split", "mkd"): ("e1", "i_b+i3"), ("split", "mko"): ("e1", "i_b+i3"),
    ("sc", "e1f"): ("e1", "i2"), ("sc", "e1kf"): ("e1", "i2"), ("sc", "e2f"): ("e1", "i3"), ("sc", "e2kf"): ("e1", "i3"),
    ("sc", "e1o"): ("e4", "i2"), ("sc", "e1ko"): ("e4", "i2"), ("sc", "e2o"): ("e4", "i3"), ("sc", "e2ko"): ("e4", "i3"),
    ("out", "mod"): ("e4", "i3"), ("out", "moo"): ("e4", "i3"),
    ("sc", "e1a"): ("e5", "(i2/i_cosh)^2"), ("sc", "e1t"): ("e5", "(i2/i_cosh)^2"),
    ("sc", "e2a"): ("e5", "(i3/i_cosh)^2"), ("sc", "e2t"): ("e5", "(i3/i_cosh)^2"),
    ("sc", "e1ak"): ("e5", "(i2/i_cosh)^2"), ("sc", "e2ak"): ("e5", "(i3/i_cosh)^2"),
    ("bias", "lr"): ("e5", "const"), ("bias", "bz3"): ("e5", "const"),
    ("bias", "bz1"): ("e5", "(i2/i_cosh)^2"), ("bias", "bz2"): ("e5", "(i3/i_cosh)^2"),
    ("bias", "bzd"): ("e5", "(i3/i_cosh)^2"), ("dac", "ref"): ("e5", "(i3/i_cosh)^2"),
    **{("dac", f"uz{k}"): ("e5", "(i3/i_cosh)^2") for k in ["on"] + list(range(8))},
    **{("div", d): ("e2", "(i_a+i_b)/i_cosh") for d in
       ("ka", "kak", "kb", "kc", "kt", "mid", "mi1", "mi2", "d1a", "d1ak", "d1b", "d1c", "d1t", "d2a", "d2ak", "d2b",
        "d2c", "d2t", "mpd", "mpo")},
}
MIN_MAPPED = 0.95  # of the idle output noise power the map must account for (the rest is reported)


def device_noise_groups(n: IdleNoise) -> tuple[list, float]:
    """[(source, law, idle output power)] summed per (source, law) from the .noise shares, and the
    fraction of the idle output power they carry."""
    groups: dict = {}
    for key, (v, _f) in n.by_device.items():
        if key in DEVICE_NOISE_MAP:
            groups[DEVICE_NOISE_MAP[key]] = groups.get(DEVICE_NOISE_MAP[key], 0.0) + v * v
    mapped = sum(groups.values()) / n.rms_a ** 2
    if mapped < MIN_MAPPED:
        raise ValueError(f"the device noise map covers only {100 * mapped:.1f} % of the idle output noise at "
                         f"{n.point.name}: a device of the netlist is missing from DEVICE_NOISE_MAP")
    return [(src, law, pw) for (src, law), pw in groups.items()], mapped


def behavioural(pt: h.Point, code_f: int, code_z: int, band, p: params.Params | None = None):
    """The behavioural view of one point with the transistor's extracted characteristic (its static
    non-linearity and the i_ma mirror lag, block.characteristic) and the drawn devices' noise sized from
    .noise (device_noise_groups, model.calibrated_noise); plus the analytic e3."""
    from ocfilter.model import Block, calibrated_noise

    p = p or params.load()
    b = Block.from_params(p, i_f_code=code_f, i_z_code=code_z, temp_c=pt.temp_c).with_(
        char=block.characteristic(pt, code_f, code_z, p))
    groups, mapped = device_noise_groups(idle(pt, code_f, code_z, band, p))
    return b.with_(dev_noise=calibrated_noise(b, groups, band)), mapped


BEHAV_SEEDS = 4  # noise records averaged (in power) per SNR of the behavioural view


def behavioural_snr(pt: h.Point, p: params.Params | None = None, grid=THD_GRID) -> dict:
    """Max SNR of the behavioural view measured the way the transistor's is (at_point): THD on the same
    grid of input peaks and the same log-log interpolation for the THD-limited input, then SNR with the
    signal present there (BEHAV_SEEDS records)."""
    from ocfilter import spec as _spec
    from ocfilter.model import characterise as ch

    p = p or params.load()
    key = ("behavioural_snr", pt, p, tuple(grid))
    if key in _CACHE:  # the main job and the agreement test ask for the same one
        return _CACHE[key]
    cond, figs = _spec.load()
    code_f, code_z = _spec.setting(cond, p)
    band = tuple(float(x) for x in cond["noise_band_hz"])
    f0, limit = float(cond["test_tone_hz"]), float(figs["thd_pct"].maximum)
    b, mapped = behavioural(pt, code_f, code_z, band, p)
    # inside the extracted tables (the state grid's DC trajectory), with 10 % for the error current and noise
    # the tables' reach: the state grid's trajectory, the input span, and the error grid at this cutoff (the
    # capacitor is charged by |1 - H(f0)| of the input, H the first-order low-pass at the cutoff law's fc for
    # the view's I_F, n U_T and C)
    x = f0 / hand.cutoff_hz(b.i_f, b.c, 1.0, ut=b.vt)
    err_reach = block.CHAR_ERR_SPAN * p.i_x_a * math.sqrt(1 + x * x) / x
    top = min(b.char.input_span(), block.CHAR_I_SPAN * p.i_x_a, err_reach) / 1.1
    grid = [a for a in grid if a * p.i_x_a <= top]
    top_rel, refused = top / p.i_x_a, []

    def within_tables(grid, deck):
        """Upward as the transistor's search goes, inside the tables: the deck's points the tables hold, or
        else the tables' top itself as the last point; one at a time, and an input the tables refuse
        (model.Characteristic) ends the search there."""
        last = round(top_rel * (1 - 1e-6), 3)
        got = []
        for a in [a for a in deck if a <= top_rel] or ([last] if last > grid[-1] else []):
            if refused:
                break
            try:
                got.append((a, float(ch.thd_pct(b, [a * p.i_x_a], f0)[0])))
            except ValueError:
                refused.append(a)
                break
            if got[-1][1] > limit:
                break
        return got
    out = view_max_snr(b, grid, limit, f0, band, p.i_x_a, f"{pt.name} (extracted view)", within_tables)
    _CACHE[key] = dict(out, idle_noise_a=ch.idle_noise_rms(b, band), mapped=mapped)
    return _CACHE[key]


def view_max_snr(b, grid, limit: float, f0: float, band, i_x: float, where: str, more=None) -> dict:
    """Max SNR of a behavioural block b (the system view or the extracted one) measured the way the transistor's
    is (at_point): THD over the grid of input peaks (x i_x), the same upward extension (search_up) and log-log
    interpolation (thd_limited) for the THD-limited input, then SNR with the signal present there (BEHAV_SEEDS
    records). more(grid, deck) -> [(peak, THD %)]: how the search goes on upward (default: the whole deck)."""
    from ocfilter.model import characterise as ch

    def whole(_grid, deck):
        return list(zip(deck, (float(t) for t in ch.thd_pct(b, [a * i_x for a in deck], f0))))
    grid, thd = search_up(grid, ch.thd_pct(b, [a * i_x for a in grid], f0), limit, more or whole)
    a_rel = thd_limited(grid, thd, limit, where)
    snr = ch.snr_db(b, [a_rel * i_x] * BEHAV_SEEDS, f0, band, cycles=8, seed=1)
    return {"snr_max_db": float(10 * np.log10(np.mean(10 ** (snr / 10)))), "snr_spread_db": float(np.std(snr)),
            "a_max_rel": a_rel, "thd_grid": [(a, float(t)) for a, t in zip(grid, thd)]}


SNR_FRACS = (0.25, 0.5, 1.0)  # of the THD-limited input: SNR rises with the input up to it (the largest
# input within the THD limit bounds the max-SNR search, as the spec's definition says)


def setting(p: params.Params | None = None):
    """The spec's 1 kHz setting (for the design p), noise band, test tone and THD limit."""
    from ocfilter import spec as _spec
    cond, figs = _spec.load()
    return (*_spec.setting(cond, p or params.load()),
            tuple(float(x) for x in cond["noise_band_hz"]), float(cond["test_tone_hz"]), figs)


def dr_at(pt: h.Point, p: params.Params | None = None, grid=THD_GRID) -> dict:
    """At one point, the 1 kHz setting: idle noise (.noise) with its device shares, the THD-limited input
    (searched over grid, x I_X) and the idle-noise DR -- the cheaper half of at_point."""
    p = p or params.load()
    code_f, code_z, band, f0, figs = setting(p)
    limit = float(figs["thd_pct"].maximum)
    n = idle(pt, code_f, code_z, band, p)
    a_max, thd_grid = max_input(pt, code_f, code_z, f0, limit, p, grid)
    return {"idle": n, "a_max": a_max, "grid": thd_grid, "thd_limit": limit, "i_x": p.i_x_a,
            "dr_db": dr_idle_db(a_max, n.rms_a), "dr_limit": float(figs["dr_idle_db"].minimum)}


def snr_max(amps, snr_db) -> tuple[float, float]:
    """(largest SNR, the input peak x I_X it was measured at) of at_point's transient runs; a NaN SNR (the
    idle run's) is skipped. Pure: tests/test_selectors.py."""
    k = int(np.nanargmax(snr_db))
    return float(snr_db[k]), amps[k]


def at_point(pt: h.Point, p: params.Params | None = None, snr_fracs=SNR_FRACS, grid=THD_GRID) -> dict:
    """At one point, the 1 kHz setting of the spec: dr_at, then SNR with the signal present (device-noise
    transient at snr_fracs of the THD-limited input, plus an idle transient whose rms is reported beside .noise's;
    tests/test_noise.py compares the two at tt only)."""
    p = p or params.load()
    code_f, code_z, band, f0, figs = setting(p)
    out = dr_at(pt, p, grid)
    n, a_max = out["idle"], out["a_max"]
    src = noise_sources(pt, code_f, code_z, n, p)
    amps = (0.0,) + tuple(round(fr * a_max / p.i_x_a, 4) for fr in snr_fracs)
    tr = transient(pt, amps, code_f, code_z, f0, src, band, p)
    snr_max_db, snr_at_rel = snr_max(amps, tr.snr_db)
    out.update({"covered": src["covered"], "n_streams": len(src["devices"]), "idle_tran_a": float(tr.noise_rms_a[0]),
                "snr": [(a, float(s), float(nz)) for a, s, nz in zip(amps[1:], tr.snr_db[1:], tr.noise_rms_a[1:])],
                "snr_max_db": snr_max_db, "snr_at_rel": snr_at_rel,
                "snr_limit": float(figs["snr_max_db"].minimum)})
    return out


def summary(r: dict) -> dict:
    """The JSON-able figures of at_point (corner run, datasheet)."""
    return {"dr_idle_db": r["dr_db"], "snr_max_db": r["snr_max_db"], "snr_at_rel": r["snr_at_rel"],
            "idle_noise_a": r["idle"].rms_a, "idle_tran_a": r["idle_tran_a"], "a_max_rel": r["a_max"] / r["i_x"],
            "snr": r["snr"], "covered": r["covered"],
            "by_block": r["idle"].by_block()}


def write_agreement(res: dict, behav: dict, iz, iz_model, report: Path = REPORT, beyond: dict | None = None) -> None:
    """Append to reports/noise.md: the extracted view's max SNR against the transistor's per point (a check of
    the extraction; the views' agreement is ocfilter.agreement's), and the I_Z experiment of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters" (Figs. 9, 10) on both views."""
    lines = ["## Extracted view against the transistor view (max SNR)", "",
             "Extracted view = the behavioural dynamics on the transistor's own extracted characteristic (static "
             "non-linearity and mirror lag) with the drawn devices' noise injected where each device acts, sized "
             "from the .noise shares above (`benches.noise.DEVICE_NOISE_MAP`, `model.calibrated_noise`) and "
             "following each device's current; max SNR measured as on the transistor (THD-limited input on the same "
             f"grid, SNR with the signal present, {BEHAV_SEEDS} records). It is fed by the transistor run it is "
             "compared with, so it checks the extraction (tests/test_noise.py holds it within 1.5 dB at tt); it is "
             "not the system view a product team is handed, whose agreement with the transistor view "
             "tests/test_views_agreement.py decides (the datasheet's agreement section).", "",
             "| point | transistor max SNR (dB) | extracted view (dB) | difference (dB) | THD-limited input, transistor / extracted (× I_X) | idle noise, .noise / extracted (pA) |",
             "|---|---|---|---|---|---|"]
    for name, b in behav.items():
        r = res[name]
        lines.append(f"| {name} | {r['snr_max_db']:.2f} | {b['snr_max_db']:.2f} | {b['snr_max_db'] - r['snr_max_db']:+.2f} "
                     f"| {r['a_max'] / r['i_x']:.2f} / {b['a_max_rel']:.2f} | {r['idle'].rms_a * 1e12:.2f} / "
                     f"{b['idle_noise_a'] * 1e12:.2f} |")
    for name, why in (beyond or {}).items():
        r = res[name]
        lines.append(f"| {name} | {r['snr_max_db']:.2f} | not measured | — | {r['a_max'] / r['i_x']:.2f} / beyond the "
                     f"view's tables | {r['idle'].rms_a * 1e12:.2f} / — |")
    if beyond:
        lines += ["", "Not measured on the extracted view: " + "; ".join(f"{k}: {v}" for k, v in beyond.items()) +
                  ". The view (static tables and the i_ma mirror lag) keeps its THD within the limit up to its tables' "
                  "reach there; the transistor's THD-limited input at the same point is in the row above. The "
                  "extraction is held at tt (tests/test_noise.py)."]
    lines += ["", f"## I_Z experiment (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 9, 10) at {iz.point.name}", "",
              f"Tone {AMP_REL_IZ:g} × I_X at the test frequency, a 12-sine multisine (100 Hz–10 kHz, rms "
              f"{POWER_REL_IZ:g} × I_X) injected at e2 (across the integrating capacitor) or at e3 (into the cosh "
              "mirror's diode: I_cosh = V_T dF/dv), output noise = in-band rms of (injected − clean) "
              "(`benches.iz_sweep`); behavioural: the same tones on the system view (`Block.from_params`).", "",
              "| I_Z code | I_Z (nA) | e2 transistor (pA) | e2 behavioural (pA) | e3 transistor (pA) | e3 behavioural (pA) | e2+e3 transistor (pA) |",
              "|---|---|---|---|---|---|---|"]
    for k, z in enumerate(iz.codes):
        lines.append(f"| {z} | {iz.i_z_a[k] * 1e9:.3f} | {iz.e2_a[k] * 1e12:.0f} | {iz_model.e2_a[k] * 1e12:.0f} | "
                     f"{iz.e3_a[k] * 1e12:.0f} | {iz_model.e3_a[k] * 1e12:.0f} | {iz.total_a[k] * 1e12:.0f} |")
    lines += ["", f"Optimum I_Z code (smallest e2+e3): transistor {iz.optimum_code}, behavioural {iz_model.optimum_code}.", ""]
    with report.open("a") as fh:
        fh.write("\n".join(lines))


def main():
    """make noise: tt nominal, the two extreme corners (ocfilter.points.extremes) and the two points where
    DR and SNR are worst (points.noise_worst); the extracted view's max SNR at tt and at the extremes'
    FET corners with the nominal MIM (a check of the extraction, compared where the transistor holds the
    parameter file's C); the I_Z experiment of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters" (Figs. 9, 10) at tt."""
    import json
    from ocfilter import spec as _spec
    from ocfilter.benches import iz_sweep
    from ocfilter import provenance
    st = provenance.stamp("make noise")
    cond, _ = _spec.load()
    band = tuple(float(x) for x in cond["noise_band_hz"])
    f0, code_f = float(cond["test_tone_hz"]), _spec.setting(cond, params.load())[0]
    agree = [points.nominal(cond)] + points.extremes(cond, mim=False)
    pts = list(dict.fromkeys([points.nominal(cond)] + points.extremes(cond) + points.noise_worst(cond) + agree))
    res, behav = {}, {}
    beyond = {}  # extreme points where the view's THD stays within the limit up to its tables' reach
    for pt in pts:
        r = res[pt.name] = at_point(pt)
        try:
            b = behav[pt.name] = behavioural_snr(pt) if pt in agree else None
        except NotBracketed as exc:
            if pt == agree[0]:
                raise  # tt is the point the extraction is held at (tests/test_noise.py): never a row instead
            b, beyond[pt.name] = None, str(exc)
        print(f"{pt.name}: idle noise {r['idle'].rms_a * 1e12:.2f} pA rms, THD-limited input "
              f"{r['a_max'] / r['i_x']:.2f} x I_X, DR {r['dr_db']:.1f} dB, max SNR {r['snr_max_db']:.1f} dB" +
              (f" (extracted view {b['snr_max_db']:.1f} dB)" if b else ""), flush=True)
    behav = {k: v for k, v in behav.items() if v is not None}
    p = params.load()
    iz = iz_sweep.run(pts[0], code_f, f0=f0, band=band, p=p)
    iz_model = iz_sweep.behavioural(code_f, iz.codes, f0=f0, band=band, p=p)
    st = provenance.done(st)  # the run line records the wall time of every point and the I_Z experiment
    write_report(res, st=st)
    write_agreement(res, behav, iz, iz_model, beyond=beyond)
    out = spice.BUILD / "noise" / "noise.json"  # the datasheet's worst-corner column and I_Z plot read it
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run": st, "points": [
        {"point": {"corner": pt.corner, "temp_c": pt.temp_c, "vdd_v": pt.vdd_v}, **summary(res[pt.name]),
         "behavioural": behav.get(pt.name)} for pt in pts]}, indent=1, default=float))
    (out.parent / "iz_sweep.json").write_text(json.dumps(
        {"run": st, "point": iz.point.name, "codes": iz.codes, "i_z_a": list(iz.i_z_a), "e2_a": list(iz.e2_a),
         "e3_a": list(iz.e3_a), "optimum_code": iz.optimum_code, "behavioural_optimum_code": iz_model.optimum_code},
        indent=1))
    print(f"-> {REPORT}, {out}")


if __name__ == "__main__":
    main()
