"""Block-level benches of the transistor view (each renders the harness with its own control script):

  fc_dc    .ac on N copies (one per I_F code): -3 dB frequency relative to the gain at 1 Hz, that gain (DC
           gain), and the
           measured I_F, I_X, I_Z and loop n of each copy (what the behavioural view takes)
  thd      transient sine at the test tone, one copy per amplitude, FFT over whole settled periods
  op       one copy at the 1 kHz setting: supply current and every transistor's operating point
  filter_caps  every MOS capacitor (the bias filters) alone at the voltages that op gives its nodes: C at 1 kHz
"""
from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass

import numpy as np

from ocfilter import hand, params, spice
from ocfilter.benches import harness as h
from ocfilter.layout import filtcap
from ocfilter.model import measure

# the devices whose currents are the block's bias and whose n sets V_T (templates: divider KA, splitter
# S1A, sinh loop E1A/E2A)
I_F_DEV = ("div", "ka")
I_X_DEV = ("split", "s1a")
I_Z_DEV = ("sc", "e1a")
N_DEVS = (("sc", "e1c"), ("sc", "e2a"))
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def _folder(bench: str, point: h.Point):
    return spice.BUILD / "benches" / bench / point.name


def _op_vectors(k: int) -> list[str]:
    v = [h.dev_vector(k, *I_F_DEV, LVT, "id"), h.dev_vector(k, *I_X_DEV, LVT, "id"),
         h.dev_vector(k, *I_Z_DEV, LVT, "id")]
    for d in N_DEVS:
        v += [h.dev_vector(k, *d, LVT, "id"), h.dev_vector(k, *d, LVT, "gm")]
    return v


def _op_of(vals: dict, k: int, temp_c: float) -> dict:
    g = lambda s: vals[s.lower()]  # noqa: E731
    n = [g(h.dev_vector(k, *d, LVT, "id")) / (g(h.dev_vector(k, *d, LVT, "gm")) * hand.ut_v(temp_c)) for d in N_DEVS]
    return {"i_f": g(h.dev_vector(k, *I_F_DEV, LVT, "id")), "i_x": g(h.dev_vector(k, *I_X_DEV, LVT, "id")),
            "i_z": g(h.dev_vector(k, *I_Z_DEV, LVT, "id")), "n": float(np.mean(n))}


@dataclass
class FcResult:
    code_f: int
    fc_hz: float
    dc_gain_db: float
    op: dict


def fc_dc(point: h.Point, codes, code_z: int, p: params.Params | None = None) -> list[FcResult]:
    p = p or params.load()
    codes = list(codes)
    folder = _folder("fc_dc", point)
    code_groups = h.groups(codes)
    copy_groups = [[h.Copy(c, code_z) for c in g] for g in code_groups]
    nodesets = h.find_ops(folder, point, copy_groups, p)
    decks, files = [], []
    for gi, (g, copies, nodeset) in enumerate(zip(code_groups, copy_groups, nodesets)):
        res_file = f"fc_{point.name}_g{gi}.txt"
        ctl = ["op"]
        ctl += [f"print {v} >> {res_file}" for k in range(1, len(g) + 1) for v in _op_vectors(k)]
        # the sweep starts at 1 Hz: fc is read 3.0103 dB under the gain there (the pass band), by ngspice's
        # meas and again in Python from the recorded response (measure.f3db_hz); the two must agree
        ctl += ["ac dec 40 1 200k"]
        for k in range(1, len(g) + 1):
            ctl += [f"let mag{k} = db(i(vout{k}))", f"let rel{k} = mag{k} - mag{k}[0]",
                    f"meas ac f3_{k} when rel{k}=-3.0103",
                    f"meas ac g1_{k} find mag{k} at=1", f"print f3_{k} g1_{k} >> {res_file}"]
        ctl += ["set wr_singlescale", "set wr_vecnames",
                f"wrdata {resp_file(res_file)} " + " ".join(f"mag{k}" for k in range(1, len(g) + 1))]
        for old in (res_file, resp_file(res_file)):
            (folder / old).unlink(missing_ok=True)
        decks.append(h.deck(folder, f"fc_dc_{point.name}_g{gi}.cir", point, copies, "\n".join(ctl), p,
                            nodeset=nodeset, title="fc and DC gain versus I_F code (.ac)"))
        files.append(folder / res_file)
    logs = spice.run(decks, want_raw=False)
    out = []
    for g, d, f, (_, log) in zip(code_groups, decks, files, logs):
        h.check_converged(log, d)
        vals = h.read_values(f)
        resp = read_response(f.parent / resp_file(f.name), len(g), d)
        for k, c in enumerate(g, 1):
            if f"f3_{k}" not in vals or f"g1_{k}" not in vals:
                raise spice.SimulationError(f"no -3 dB point or gain at 1 Hz for I_F code {c} in deck {d} (log {log})")
            out.append(FcResult(c, fc_of(resp, k, vals[f"f3_{k}"], d), vals[f"g1_{k}"], _op_of(vals, k, point.temp_c)))
    return out


FC_AGREE = 2e-3  # ngspice's meas (linear in f between points) and measure.f3db_hz (linear in log f), 40 points/decade


def resp_file(res_file: str) -> str:
    return res_file.replace(".txt", "_resp.txt")


def read_response(path, n: int, deck) -> np.ndarray:
    """The recorded .ac response (wrdata, one scale): rows of frequency, mag1..magn in dB."""
    if not path.is_file():
        raise spice.SimulationError(f"deck {deck} wrote no response file {path}")
    lines = path.read_text().splitlines()
    head = lines[0].split() if lines else []
    if head != ["frequency"] + [f"mag{k}" for k in range(1, n + 1)]:
        raise spice.SimulationError(f"response {path} of deck {deck} has columns {head}, want frequency and mag1..{n}")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if len(rows) < 2 or any(len(r) != n + 1 for r in rows):
        raise spice.SimulationError(f"response {path} of deck {deck} is truncated ({len(rows)} rows, "
                                    f"{sorted({len(r) for r in rows})} columns)")
    try:
        return np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise spice.SimulationError(f"response {path} of deck {deck}: unparsable line ({e})") from None


def fc_of(resp: np.ndarray, k: int, f3_meas: float, deck) -> float:
    """fc of copy k from the recorded response, relative to its gain at 1 Hz, checked against ngspice's meas."""
    try:
        fc = measure.f3db_hz(resp[:, 0], resp[:, k])
    except ValueError as e:
        raise spice.SimulationError(f"copy {k} of deck {deck}: {e}") from None
    if abs(fc / f3_meas - 1) > FC_AGREE:
        raise spice.SimulationError(f"copy {k} of deck {deck}: fc {fc:.6g} Hz from the response, {f3_meas:.6g} Hz by "
                                    f"ngspice's meas (more than {FC_AGREE:.1%} apart)")
    return fc


@dataclass(frozen=True)
class Tone:
    """The tone transient of the THD bench: a copy per input peak (amps_rel x I_X, SIN at f0) started from the
    setting's op, `periods` settled periods after settle_s, resampled on a uniform grid of pts_per_period points
    a period (benches that watch the same transient, e.g. tl_loops, build it here too)."""
    copies: list
    op1: str  # the setting's op as the .nodeset of copy 1
    amps_a: list
    settle_s: float
    t_end: float
    n_pts: int
    dt: float

    def nodeset_of(self, n: int) -> str:
        """The .nodeset of a deck holding n of the copies (numbered 1..n); all start from the same op."""
        return " ".join([self.op1] + [h.renumber(self.op1, 1, k) for k in range(2, n + 1)])

    @property
    def nodeset(self) -> str:
        return self.nodeset_of(len(self.copies))

    @property
    def tran(self) -> str:
        return f"tran {self.dt / 2:.4g} {self.t_end:.6g} {self.settle_s:.6g} {self.dt / 2:.4g}"

    @property
    def grid(self) -> np.ndarray:
        return self.settle_s + np.arange(self.n_pts) * self.dt


def tone(folder, point: h.Point, amps_rel, f0: float, code_f: int, code_z: int, p: params.Params,
         periods: int = 6, settle_s: float = 4e-3, pts_per_period: int = 256) -> Tone:
    amps = [a * p.i_x_a for a in amps_rel]
    op1 = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    copies = [h.Copy(code_f, code_z, f"SIN(0 {a:.6g} {f0:g})") for a in amps]
    n_pts = periods * pts_per_period
    return Tone(copies, op1, amps, settle_s, settle_s + periods / f0, n_pts, (periods / f0) / n_pts)


def _kept(kept: dict, key, make):
    """make()'s result, made once per process for key and held in kept; each caller gets its own deep copy (an
    edit by one caller is not what the next one reads)."""
    if key not in kept:
        kept[key] = make()
    return copy.deepcopy(kept[key])


def thd(point: h.Point, amps_rel, f0: float, code_f: int, code_z: int, p: params.Params | None = None,
        periods: int = 6, settle_s: float = 4e-3):
    """THD (%) at input peaks amps_rel x I_X (nominal I_X of the parameter file) and the op of the copy.
    Measured once per process for the same arguments (_kept): the noise bench's THD search at tt is asked for
    by the main job, the judge and tests/test_noise.py."""
    p = p or params.load()
    amps_rel = tuple(float(a) for a in amps_rel)
    key = (point, amps_rel, float(f0), code_f, code_z, p, periods, float(settle_s))
    return list(_kept(_THD_CACHE, key, lambda: _thd(*key)))


# Copies per THD deck: a deck's time grows faster than its copies (tt 27 C 1.2 V, the noise bench's 8-point grid:
# one deck of 8 took 64 s, two of 4 one after the other 42 s, 8 of 1 62 s; each THD within 0.05 % of the one
# deck's), and the groups run side by side
THD_GROUP = 4


def _thd(point, amps_rel, f0, code_f, code_z, p, periods, settle_s) -> tuple:
    folder = _folder("thd", point)
    tn = tone(folder, point, amps_rel, f0, code_f, code_z, p, periods, settle_s)
    groups = []  # (deck, its data file, its copies)
    for g, (copies, amps) in enumerate(zip(h.groups(tn.copies, THD_GROUP), h.groups(list(amps_rel), THD_GROUP))):
        data = folder / f"thd_{point.name}_g{g}.dat"
        data.unlink(missing_ok=True)
        outs = " ".join(f"i(vout{k})" for k in range(1, len(copies) + 1))
        ctl = [tn.tran, f"linearize {outs}", f"wrdata {data.name} {outs}"]
        groups.append((h.deck(folder, f"thd_{point.name}_g{g}.cir", point, copies, "\n".join(ctl), p,
                              nodeset=tn.nodeset_of(len(copies)), title=f"THD at {f0:g} Hz, input peaks {amps} x I_X"),
                       data, len(copies)))
    out = []
    for (d, f, n), (_, log) in zip(groups, spice.run([d for d, _, _ in groups], want_raw=False)):
        h.check_converged(log, d)
        raw = h.read_wrdata(f, d, n, tn.t_end, "the THD transient")
        out += [float(measure.thd_pct(np.interp(tn.grid, raw[:, 2 * k], raw[:, 2 * k + 1]), tn.dt, f0))
                for k in range(n)]
    return tuple(out)


_THD_CACHE: dict = {}


CHAR_V_SPAN = 5.0  # state grid: +-5 n_wi U_T around the quiescent point (4 until issue 23). At 4 its ends were outputs of
# -19 / +24 I_X at ss -40 C 1.1 V (the PTAT bias 22 % low, n 1.36), -52 / +36 at tt, -61 / +47 at ff 85 C 1.3 V;
# a 10x I_X tone's output peak is at -2.8 / +2.9 n_wi U_T at ss -40 C
# Error grid: the input's distance d = i_in - s(v) from the DC trajectory s(v), +-7 I_X. In unity feedback
# the capacitor is charged by the error i_in - i_out = (1 - H) i_in, |1 - H(j f/fc)| = (f/fc)/sqrt(1 + (f/fc)^2):
# 0.243 at the 250 Hz test tone with fc = 1 kHz, so 10x I_X needs +-2.4 I_X and 25x +-6.1 I_X (+-6.6 with the
# 0.91 kHz of ss -40 C); 7 I_X covers 25x with 15 % to spare. Not wider: beyond it (high state, large negative
# error, or the mirror image) the class-AB splitter would carry more than its pfet diode MKD can and no normal
# DC solution exists; at ss -40 C 1.1 V that fold is at d ~ -9.3 I_X (input -7 I_X, v = v0 + 1.31 n_wi U_T),
# and there the slope d i_c/d d at -8 I_X is already 1.3-1.7 x its value at 0. Issue 23's core (design
# 622603784029) is extracted at +-10 I_X at tt 27 C 1.2 V and ss -40 C 1.1 V with vcn held (the fold has moved
# out): its THD limit at tt is ~21 x I_X on the transistor, ~28 x on this view.
CHAR_ERR_SPAN = 10.0
# Beyond the fold the only DC solution has the whole bias collapsed (vcn ~1 V -> 0.02 V): a sweep that gmin
# stepping carries onto it would converge silently, so every table point must hold vcn at its quiescent value
# (on the normal branch it moves < 0.1 uV over the whole grid at tt, ss -40 C 1.1 V and ff 85 C 1.3 V)
CHAR_VCN_DRIFT_V = 0.1
# The largest input peak (x I_X) the view built on the tables is used for at the test tone (noise.
# behavioural_snr keeps its THD grid below CHAR_I_SPAN/1.1, below the state grid's trajectory ends
# (Characteristic.input_span()/1.1) and below what the error grid holds at the point's cutoff,
# CHAR_ERR_SPAN/|1 - H(f0)|/1.1; an input whose error leaves the tables is refused by Characteristic, never
# extrapolated). 40 (20 until issue 23, whose THD limit at tt is ~21 x I_X on the transistor).
CHAR_I_SPAN = 40.0
CHAR_POINTS = 25
# i_c is the difference of the two divider currents (~I_F each): the default reltol (1e-4 of them) would
# leave ~0.05 % of the signal as error in the table, the size of the 1x THD itself
CHAR_RELTOL = 1e-6
# States per deck follow from a fixed number of decks, never from the machine's core count: the
# history inside a deck decided whether Newton converged (ff 85 C 1.3 V, rectangular grid, failed with 12
# decks -- 6 cores -- and converged with 10), so the tables must not depend on OCFILTER_JOBS. 10: converged
# at tt, ss -40 C 1.1 V and ff 85 C 1.3 V.
CHAR_DECKS = 10
# The trajectory walk (_walk_control): each grid step of the state is walked in CHAR_WALK_SUB sub-steps, each
# an input sweep of CHAR_WALK_POINTS around the crossing extrapolated from the last two, +-(CHAR_WALK_MIN I_X +
# |last step of s| / 2). Linear extrapolation of s ~ 2 I_Z sinh(v/nU_T) misses by ~h |last step| (h the sub-step
# in n U_T, 1/12 here), so the window holds the crossing; at the grid's edge (ff 85 C: s = -61 I_X, a sub-step
# of s ~4 I_X) the window stays within +-3 I_X of the trajectory, inside the error band the tables ask for.
CHAR_WALK_SUB = 4
CHAR_WALK_POINTS = 9
CHAR_WALK_MIN = 0.5


def characteristic(point: h.Point, code_f: int, code_z: int, p: params.Params | None = None,
                   v_points: int = CHAR_POINTS, i_points: int = CHAR_POINTS):
    """The integrator's static characteristic for the behavioural view (model.Characteristic): with the
    capacitor replaced by a source (op-finder netlist), that source is stepped over the state grid and
    the input current is swept (.dc) at each step; the source's current is the capacitor current
    i_c(v, i_in) and -i(vout) the output current. The grid is sheared: a first deck walks the DC
    trajectory s(v) (the input at which i_c = 0, _walk), then each state's input is swept over
    s(v) +- CHAR_ERR_SPAN I_X. Decks of a few state values run in parallel."""
    from ocfilter.model import Characteristic

    p = p or params.load()
    key = (point, code_f, code_z, p, v_points, i_points)
    if key in _CHAR_CACHE:  # the main job and the tests extract the same one
        return _CHAR_CACHE[key]
    if v_points % 2 == 0 or i_points % 2 == 0:
        raise ValueError("the characteristic needs odd grids: the quiescent state and zero error on the grid")
    folder = _folder("char", point)
    nodeset = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    nodes = dict(re.findall(r"v\((\S+)\)=(\S+)", nodeset))
    v0 = float(nodes["x1.p"]) - float(nodes["x1.lift"])
    n_ut = p.n_wi * hand.ut_v(point.temp_c)
    v_grid = v0 + n_ut * np.linspace(-CHAR_V_SPAN, CHAR_V_SPAN, v_points)
    shear = _walk(folder, point, code_f, code_z, p, v_grid, nodeset)
    half = i_points // 2
    step = CHAR_ERR_SPAN * p.i_x_a / half
    d_grid = step * np.arange(-half, half + 1)
    op_file = f"char_{point.name}_op.txt"
    # Every state is entered on its trajectory (error 0, input s(v)) and its error swept 0 -> +span and
    # 0 -> -span. ngspice solves the first point of every .dc afresh from the nodeset (gmin stepping in every
    # log), not from the previous sweep, so the order of the states gives no continuation: what matters is
    # where each sweep starts, and zero error is the point nearest the quiescent solution (the splitter at
    # rest). The older orders ("up", "snake": sweeps entered at an end of the input range) started where the
    # splitter carries the full error and were removed with the rectangle. ngspice's transient-op fallback is
    # never accepted (spice.run refuses it).
    decks, files = _char_decks(folder, point, code_f, code_z, p, v_grid, shear, v0, step, half, nodeset, op_file)
    logs = spice.run(decks, want_raw=False)
    vcn0 = float(nodes["x1.vcn"])
    i_c, i_out, i_m = [], [], []
    for (f, ks), d, (_, log) in zip(files, decks, logs):
        if not f.exists():
            raise spice.SimulationError(f"characteristic sweep wrote nothing in deck {d} (log {log})")
        a = np.loadtxt(f, ndmin=2)
        rows = i_points + 1  # zero error twice per state
        if a.shape != (len(ks) * rows, 8):
            raise spice.SimulationError(f"characteristic sweep has {a.shape} of {(len(ks) * rows, 8)} points "
                                        f"in deck {d} (log {log})")
        a = a.reshape(len(ks), rows, 8)
        drift = np.abs(a[:, :, 7] - vcn0)
        if drift.max() > CHAR_VCN_DRIFT_V:
            j, r = np.unravel_index(drift.argmax(), drift.shape)
            raise spice.SimulationError(
                f"characteristic sweep left the normal branch in deck {d}: vcn {a[j, r, 7]:.3f} V (quiescent "
                f"{vcn0:.3f} V) at state {v_grid[ks[j]] - v0:+.4g} V, input {a[j, r, 0]:.4g} A (log {log})")
        # [0 .. +span] then [0 .. -span]: the down half reversed, its zero dropped
        a = np.concatenate([a[:, half + 1:][:, ::-1][:, :-1], a[:, :half + 1]], axis=1)
        if not np.allclose(a[:, :, 0] - shear[ks, None], d_grid[None, :], rtol=0, atol=step * 1e-3):
            raise spice.SimulationError(f"characteristic sweep's input column is not s(v) + the error grid "
                                        f"in deck {d}")
        i_c.append(a[:, :, 1])
        i_out.append(-a[:, :, 3])
        i_m.append(np.abs(a[:, :, 5]))
    if not (folder / op_file).exists():
        raise spice.SimulationError(f"characteristic op wrote no mirror capacitances in deck {decks[0]}")
    c_m, n_p = lag_mirror(h.read_values(folder / op_file), point.temp_c)
    _CHAR_CACHE[key] = Characteristic(v_grid - v0, d_grid, np.vstack(i_c), np.vstack(i_out), i_ma=np.vstack(i_m),
                                      lag_q=c_m * n_p * hand.ut_v(point.temp_c), shear=shear)
    return _CHAR_CACHE[key]


_CHAR_CACHE: dict = {}


def _walk_control(v_grid, i_x: float, res_file: str) -> str:
    """The trajectory walk in one ngspice session: from the quiescent state (the grid's middle) at zero
    input, up the state grid, then from the middle down, each grid step in CHAR_WALK_SUB sub-steps; at each
    sub-step an input sweep around the crossing extrapolated from the last two (s0, s1) and `meas` of the
    crossing i_c = 0. Each sweep starts on the side away from the fold (at a high state a large negative error
    has no solution, at a low state a large positive one). The grid states' crossings are printed as s_<k>."""
    k0 = len(v_grid) // 2
    w_min = CHAR_WALK_MIN * i_x
    lines = ["save i(v.x1.vbrk)", "let s0 = 0", "let s1 = 0"]

    def sub_step(x, outward, k=None):
        lines.extend([f"alter v.x1.vbrk dc = {x:.9g}", f"let w = {w_min:.6g} + abs(s1 - s0) / 2",
                      "let pr = 2 * s1 - s0", "let lo = pr - w", "let hi = pr + w",
                      f"let st = w * {2 / (CHAR_WALK_POINTS - 1):.6g}", "let mst = -st",
                      "dc iin1 $&hi $&lo $&mst" if outward > 0 else "dc iin1 $&lo $&hi $&st",
                      "meas dc sx when i(v.x1.vbrk)=0", "let s0 = s1", "let s1 = sx"])
        if k is not None:
            # printed at once: a vector made by let lives in the plot of a recent analysis and is gone a few
            # sweeps on (s0, s1 survive by being made anew at every sub-step)
            lines.extend([f"let s_{k} = sx", f"print s_{k} >> {res_file}"])

    # the two crossings the way down starts from are kept as variables (set), which are global
    sub_step(v_grid[k0], 0, k0)
    lines.append("set s_mid = $&sx")
    for direction, ks in ((+1, range(k0 + 1, len(v_grid))), (-1, range(k0 - 1, -1, -1))):
        if direction < 0:  # back at the quiescent state: extrapolate from its first step up, mirrored
            lines.extend(["let s0 = $s_first", "let s1 = $s_mid"])
        for k in ks:
            x0, x1 = v_grid[k - direction], v_grid[k]
            for j in range(1, CHAR_WALK_SUB + 1):
                sub_step(x0 + (x1 - x0) * j / CHAR_WALK_SUB, direction, k if j == CHAR_WALK_SUB else None)
                if direction > 0 and k == k0 + 1 and j == 1:
                    lines.append("set s_first = $&sx")
    return "\n".join(lines)


def _walk(folder, point, code_f, code_z, p, v_grid, nodeset) -> np.ndarray:
    """The DC trajectory s(v) at every grid state (A), by the walk deck (_walk_control), rounded as the
    sweep decks write it (so that their input column minus s is the error grid exactly)."""
    res_file = f"char_{point.name}_walk.txt"
    (folder / res_file).unlink(missing_ok=True)
    d = h.deck(folder, f"char_{point.name}_walk.cir", point, [h.Copy(code_f, code_z)],
               _walk_control(v_grid, p.i_x_a, res_file), p, op_break=True, nodeset=nodeset,
               title="integrator characteristic: the DC trajectory s(v), where the capacitor current crosses 0",
               reltol=CHAR_RELTOL)
    (_, log), = spice.run([d], want_raw=False)
    vals = h.read_values(folder / res_file) if (folder / res_file).exists() else {}
    missing = [k for k in range(len(v_grid)) if f"s_{k}" not in vals]
    if missing:
        raise spice.SimulationError(f"the trajectory walk found no crossing i_c = 0 at state(s) {missing} "
                                    f"in deck {d} (log {log})")
    return np.array([float(f"{vals[f's_{k}']:.9g}") for k in range(len(v_grid))])


def _char_decks(folder, point, code_f, code_z, p, v_grid, shear, v0, step, half, nodeset, op_file):
    """The characteristic's sweep decks (a few states each, in parallel): each state entered at its
    trajectory input s(v), the error swept up to +half steps and from 0 down to -half steps."""
    i_ma = h.dev_vector(1, *LAG_MIRROR[0], PFET, "id")
    (folder / op_file).unlink(missing_ok=True)
    decks, files = [], []
    for gi, ks in enumerate(np.array_split(np.arange(len(v_grid)), max(1, min(len(v_grid), CHAR_DECKS)))):
        res_file = f"char_{point.name}_g{gi}.dat"
        ctl = [f"save i(v.x1.vbrk) i(vout1) {i_ma} v(x1.vcn)"]
        if gi == 0:  # the mirror's node capacitance and slope at the quiescent state
            ctl += [f"alter v.x1.vbrk dc = {v0:.9g}", "op"]
            ctl += [f"print {v} >> {op_file}" for v in _lag_vectors()]
        for k in ks:
            s = shear[k]
            ctl += [f"alter v.x1.vbrk dc = {v_grid[k]:.9g}"]
            for sign in (1, -1):
                ctl += [f"dc iin1 {s:.9g} {s + sign * step * (half + 0.5):.9g} {sign * step:.9g}",
                        f"wrdata {res_file} i(v.x1.vbrk) i(vout1) {i_ma} v(x1.vcn)", "set appendwrite"]
        (folder / res_file).unlink(missing_ok=True)
        decks.append(h.deck(folder, f"char_{point.name}_g{gi}.cir", point, [h.Copy(code_f, code_z)],
                            "\n".join(ctl), p, op_break=True, nodeset=nodeset,
                            # no "error" in a title: spice.run reads that word in the log as a failure
                            title="integrator characteristic (sheared grid: input swept off the DC "
                                  "trajectory): capacitor and output current vs state and input",
                            reltol=CHAR_RELTOL))
        files.append((folder / res_file, ks))
    return decks, files


# The i_ma mirror (divider MPD diode, MPO output into the capacitor) and the cascode whose drain shares
# its gate node: the devices and terminals (g, d) on that node. Its charge is the one internal lag
# the extracted static characteristic has to carry (model.Characteristic, lag_q).
PFET = "sky130_fd_pr__pfet_01v8_lvt"
LAG_MIRROR = (("div", "mpd"), ("div", "mpo"), ("div", "d1c"))
_LAG_TERMINALS = {"mpd": "gd", "mpo": "g", "d1c": "d"}
_LAG_MODEL = {"mpd": PFET, "mpo": PFET, "d1c": LVT}


def _lag_vectors() -> list[str]:
    """The op vectors of the i_ma mirror's gate node: every (device, capacitance) on it, then the diode's
    Id and gm."""
    out = []
    for inst, name in LAG_MIRROR:
        t = _LAG_TERMINALS[name]
        pars = [f"c{a}{b}" for a in t for b in t] + (["capbd"] if "d" in t else [])
        out += [h.dev_vector(1, inst, name, _LAG_MODEL[name], x) for x in pars]
    return out + [h.dev_vector(1, "div", "mpd", PFET, x) for x in ("id", "gm")]


def lag_mirror(vals: dict, temp_c: float) -> tuple[float, float]:
    """(C_m, n_p) of the i_ma mirror's gate node from an op: C_m is the node's row of BSIM4's signed
    (Maxwell) capacitance matrix summed over the terminals on the node, plus drain junctions; n_p is
    the diode's Id/(gm U_T)."""
    *caps, v_id, v_gm = _lag_vectors()
    c_m = sum(vals[v.lower()] for v in caps)
    i_d, gm = abs(vals[v_id.lower()]), abs(vals[v_gm.lower()])
    if not (c_m > 0 and gm > 0):
        raise spice.SimulationError(f"i_ma mirror op is not physical (C_m {c_m:.3g} F, gm {gm:.3g} S)")
    return c_m, i_d / (gm * hand.ut_v(temp_c))


def op_report(point: h.Point, code_f: int, code_z: int, p: params.Params | None = None):
    """Supply current (A) and a table of every transistor: (block, device, model, Id, Vgs, Vds, n, IC). Run once per
    process for the same arguments (_kept, as thd): the main job, the judge, the noise bench and the tests ask for the
    setting's op at tt; each caller gets its own copy of the table."""
    p = p or params.load()
    return _kept(_OP_REPORTS, (point, code_f, code_z, p), lambda: _op_report(point, code_f, code_z, p))


_OP_REPORTS: dict = {}


def _op_report(point: h.Point, code_f: int, code_z: int, p: params.Params):
    folder = _folder("op", point)
    nodeset = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    devs = [d for d in h.devices(spice.render("ocfilter.spice.j2", p=p)) if "fet" in d[2]]
    res_file = f"op_{point.name}.txt"
    ctl = ["op", f"print i(vdd) >> {res_file}"]
    for inst, name, model in devs:
        for par in ("id", "gm", "vgs", "vds"):
            ctl.append(f"print {h.dev_vector(1, inst, name, model, par)} >> {res_file}")
    (folder / res_file).unlink(missing_ok=True)
    d = h.deck(folder, f"op_{point.name}.cir", point, [h.Copy(code_f, code_z)], "\n".join(ctl), p,
               nodeset=nodeset, title="operating point of every device")
    (_, log), = spice.run([d], want_raw=False)
    h.check_converged(log, d)
    vals = h.read_values(folder / res_file)
    ut = hand.ut_v(point.temp_c)
    table = []
    for inst, name, model in devs:
        g = lambda par: vals[h.dev_vector(1, inst, name, model, par).lower()]  # noqa: E731
        i_d, gm = abs(g("id")), g("gm")
        n = i_d / (gm * ut) if gm > 0 else math.inf
        table.append(dict(block=inst or "top", device=name, model=model.replace("sky130_fd_pr__", ""),
                          id_a=i_d, vgs_v=g("vgs"), vds_v=g("vds"), n=n))
    return -vals["i(vdd)"], table


FILTER_F_HZ = 1e3  # the filters hold the references at audio frequencies: C read at 1 kHz


@dataclass(frozen=True)
class FilterCap:
    """A bias filter (layout.filtcap.filters: its netlist line's size and nets) at the closed block's op: its two
    nodes' voltages and C two ways from one deck (.ac current at FILTER_F_HZ, and the model's cgg at the .op)."""
    filt: filtcap.Filter
    v_gate: float
    v_low: float
    c_ac_f: float
    c_op_f: float

    @property
    def name(self) -> str:
        """The instance as the netlist writes it (XCFZ)."""
        return f"XCF{self.filt.name}"


def filter_caps(point: h.Point, code_f: int, code_z: int, p: params.Params | None = None) -> list[FilterCap]:
    """Every bias filter of the rendered block netlist (layout.filtcap.filters, which refuses a netlist without
    one), each alone at the voltages the op-finder's solution of the closed block gives its gate and low node
    (the setting code_f/code_z, pin levels of point), in one deck: C from the gate's .ac current and from the
    model's cgg. A node the op does not give is an error."""
    p = p or params.load()
    fs = filtcap.filters(spice.render("ocfilter.spice.j2", p=p))
    folder = _folder("filters", point)
    nodeset = h.find_op(folder, point, [h.Copy(code_f, code_z)], p)
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"v\(x1\.(\S+?)\)=(\S+)", nodeset)}
    v.update(vdd=point.vdd_v, vss=0.0)
    missing = sorted({n for f in fs for n in (f.gate, f.low)} - set(v))
    if missing:
        raise spice.SimulationError(f"the op at {point.name} gives no voltage for node(s) {', '.join(missing)} "
                                    f"(deck folder {folder})")
    out = f"filters_{point.name}.txt"
    (folder / out).unlink(missing_ok=True)
    text = spice.render("filters.cir.j2", corner=spice.check_corner(point.corner), temp_c=point.temp_c, filters=fs,
                        kind=filtcap.KIND, volts=v, out=out, f_hz=f"{FILTER_F_HZ:g}")
    d = spice.write_deck(folder, f"filters_{point.name}.cir", text)
    spice.run([d], want_raw=False)
    vals = h.read_values(folder / out)
    res = []
    for f in fs:
        try:
            c_op = vals[f"@m.xcf{f.name}.msky130_fd_pr__{filtcap.KIND}[cgg]".lower()]
            c_ac = vals[f"c_cf{f.name}".lower()]
        except KeyError as exc:
            raise spice.SimulationError(f"deck {d} printed no {exc.args[0]}") from None
        res.append(FilterCap(f, v[f.gate], v[f.low], c_ac, c_op))
    return res


def main():
    """make sim: the transistor view at the nominal point, printed for a designer."""
    from ocfilter import spec as _spec
    cond, _ = _spec.load()
    code_f, code_z = _spec.setting(cond, params.load())
    pt = h.Point("tt", float(cond["temperature_c"]["typical"]), float(cond["supply_v"]["typical"]))
    for r in fc_dc(pt, [0, code_f, 2 ** params.load().i_f_bits - 1], code_z):
        print(f"I_F code {r.code_f:2d}: fc = {r.fc_hz:8.1f} Hz, DC gain = {r.dc_gain_db:+.3f} dB, "
              f"I_F = {r.op['i_f'] * 1e9:.3f} nA, n = {r.op['n']:.3f}")
    amps = (1.0, 10.0, 100.0)
    for a, t in zip(amps, thd(pt, amps, float(cond["test_tone_hz"]), code_f, code_z)):
        print(f"THD at {a:g} x I_X, {cond['test_tone_hz']} Hz: {t:.3f} %")
    i_sup, table = op_report(pt, code_f, code_z)
    print(f"supply current: {i_sup * 1e9:.1f} nA")
    print("block  device model          Id (nA)  Vgs (V)  Vds (V)  n")
    for r in table:
        print(f"{r['block']:6s} {r['device']:6s} {r['model']:14s} {r['id_a'] * 1e9:8.3f} {r['vgs_v']:8.3f} "
              f"{r['vds_v']:8.3f} {r['n']:6.3f}")
    print(f"bias filters (MOS capacitors) at this op, C at {FILTER_F_HZ:g} Hz (.ac) and the model's cgg (.op):")
    for c in filter_caps(pt, code_f, code_z):
        f = c.filt
        print(f"{c.name:6s} {filtcap.KIND} W/L {f.w:g}/{f.l:g} um x {f.n}, "
              f"gate {f.gate} {c.v_gate:.3f} V, {f.low} {c.v_low:.3f} V: {c.c_ac_f * 1e12:.2f} pF (.ac), "
              f"{c.c_op_f * 1e12:.2f} pF (cgg)")


if __name__ == "__main__":
    main()
