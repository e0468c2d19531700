"""Behavioural (system-level) time-domain model of the whole block, in numpy, no transistor simulator.

Circuit (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 in unity feedback):
  i_in = i_x - I_sinh                     (unity feedback)
  i_a, i_b = (+-i_in + sqrt(i_in^2 + 4 I_X^2))/2   geometric-mean class-AB splitter (i_a*i_b = I_X^2)
  i_ma = I_F*i_a/I_cosh, i_mb = I_F*i_b/I_cosh       two class-A multiplier/dividers
  C dv/dt = i_ma - i_mb                   the two halves meet in one capacitor
  I2 = f(+v), I3 = f(-v)                  sinh/cosh loop Q1..Q4 biased by I_Z
  I_sinh = I2 - I3 = F(v),  I_cosh = I2 + I3 = V_T dF/dv   (eq. (33), (34))
so dI_sinh/dt = I_F*i_in/(C*V_T): a linear integrator, fc = I_F/(2 pi n U_T C).

Second-order effect modelled: f is the EKV interpolation of the loop nfet, so at currents near its
specific current I_spec the measured I_cosh no longer equals V_T*dF/dv (moderate inversion): the
integrator gain becomes signal dependent -> distortion at large inputs.

Noise: the four sources of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 2, each white with the PSD of the shot noise
(2*q*Id*noise_excess) of the devices that make it, evaluated from the instantaneous currents
(so they are non-stationary, as eq. (15)-(17) allow), or replaced by an injected signal:
  e1: splitter output mirrors            -> added to i_in
  e2: multiplier/divider loops           -> added to the capacitor current
  e3: sinh/cosh loop and its copies      -> added to I_cosh seen by the dividers
  e4: output mirrors                     -> added to the output copy of I_sinh only
With the transistor's extracted characteristic (Characteristic) the sources are the drawn devices'
own: Block.dev_noise holds, per device group, the injection point (e1 input, e2 capacitor, e4 output,
e5 a voltage on the sinh exponent, i.e. on the state the tables are read at: the I_Z chain's log
reference vr and the sinh cells' A devices) and the current its PSD follows, sized so that at the
quiescent point each group gives the output noise ngspice's .noise gives it (calibrated_noise).
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import numpy as np

from ocfilter import hand
from ocfilter.params import Params

SOURCES = ("e1", "e2", "e3", "e4", "e5")


class Characteristic:
    """The integrator's static characteristic extracted from the transistor view (benches.block.characteristic):
    capacitor current i_c(v, i_in) and output current i_out(v, i_in) on a grid of the state v (capacitor
    voltage from its quiescent value, V) and the DC input current (A). With it the model keeps only the
    integration C dv/dt = i_c: every second-order effect of the drawn loops (DIBL of the cells, the
    splitter's and the cells' moderate inversion, copy mismatch, input feed-through to the output) is in
    the two tables, while the dynamics stay those of eq. (1) of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters" (one state, one capacitor).
    Valid below the cells' own poles (~0.4 MHz with their compensation), i.e. across the audio band.

    shear: the grid's input axis is the error d = i_in - s(v) from the DC trajectory s(v) (the input at
    which i_c = 0 at state v; one value per state). In operation the input differs from the output
    ~ s(v) only by the error current that charges C, so the tables need a band |d| <= span around s(v),
    not a rectangle: a rectangle's far corners (high state, large negative input) ask the splitter for
    more than it can carry and have no DC solution on the normal branch. None: s = 0, i.e. the second
    axis is the input itself (a rectangular grid)."""

    def __init__(self, v, i_in, i_c, i_out, i_ma=None, lag_q=0.0, shear=None):
        from scipy.interpolate import CubicSpline, RectBivariateSpline

        # i_in: the second axis of the tables, the input's offset from the shear (the input itself without one)
        self.v, self.i_in = np.asarray(v, float), np.asarray(i_in, float)
        self.i_c_tab, self.i_out_tab = np.asarray(i_c, float), np.asarray(i_out, float)
        shape = (self.v.size, self.i_in.size)
        if self.i_c_tab.shape != shape or self.i_out_tab.shape != shape:
            raise ValueError(f"characteristic tables must be {shape} (v x i_in)")
        self.shear = None if shear is None else np.asarray(shear, float)
        self._s = None
        if self.shear is not None:
            if self.shear.shape != self.v.shape or not np.all(np.isfinite(self.shear)):
                raise ValueError(f"the shear must hold one finite input per state ({self.v.size} values)")
            # a cubic spline, so that ds/dv exists everywhere for the chain rule (dv_dt, small_signal)
            self._s = CubicSpline(self.v, self.shear)
        self._ic = RectBivariateSpline(self.v, self.i_in, self.i_c_tab)
        self._io = RectBivariateSpline(self.v, self.i_in, self.i_out_tab)
        # The one internal lag that is not static: the pfet mirror that copies i_ma into the capacitor
        # (divider MPD/MPO) is itself a log-domain first-order stage. Its gate node (capacitance C_m,
        # slope n_p U_T) charges with C_m n_p U_T d(ln i_ma)/dt, which the capacitor does not receive;
        # its time constant C_m n_p U_T / i_ma follows the class-AB current, so the error is
        # non-linear (it sets the 1x THD, issue 3). lag_q = C_m n_p U_T (C*V), from the transistor op.
        self.lag_q = float(lag_q)
        self._lnm = None
        if i_ma is not None:
            i_ma = np.asarray(i_ma, float)
            if i_ma.shape != shape or np.any(i_ma <= 0):
                raise ValueError(f"mirror current table must be {shape} (v x i_in) and positive")
            self._lnm = RectBivariateSpline(self.v, self.i_in, np.log(i_ma))
        elif self.lag_q:
            raise ValueError("a mirror lag needs the mirror current table i_ma")

    def _d(self, v, i_in):
        """The tables' second coordinate: the input's offset from the shear at state v."""
        return i_in if self._s is None else i_in - self._s(v)

    def _ds_dv(self, v):
        return 0.0 if self._s is None else self._s(v, 1)

    def _checked_d(self, v, i_in):
        """The tables' second coordinate at (v, i_in), refused outside the tables."""
        v, d = np.asarray(v), np.asarray(self._d(v, i_in))
        tol = 1e-4 * (self.i_in[-1] - self.i_in[0])
        if np.any(d < self.i_in[0] - tol) or np.any(d > self.i_in[-1] + tol) or np.any(v < self.v[0]) \
                or np.any(v > self.v[-1]):
            what = "input" if self._s is None else "input's distance from the DC trajectory s(v)"
            raise ValueError(f"input or state outside the extracted characteristic ({what} in "
                             f"[{self.i_in[0]:.3g}, {self.i_in[-1]:.3g}] A, v in [{self.v[0]:.3g}, "
                             f"{self.v[-1]:.3g}] V; worst {what} {d.min():.3g} .. {d.max():.3g} A, v "
                             f"{v.min():.3g} .. {v.max():.3g} V): extract a wider grid")
        return d

    def input_span(self) -> float:
        """The largest input amplitude (A) whose DC trajectory stays inside the tables: the shear's ends (the
        state grid's), or the rectangle's input axis without a shear."""
        if self.shear is None:
            return float(min(-self.i_in[0], self.i_in[-1]))
        return float(min(-self.shear[0], self.shear[-1]))

    def i_c(self, v, i_in):
        return self._ic.ev(v, self._checked_d(v, i_in))

    def i_out(self, v, i_in):
        return self._io.ev(v, self._d(v, i_in))

    def without_lag(self) -> "Characteristic":
        """The same static tables (and shear) without the mirror lag (the purely static view)."""
        return Characteristic(self.v, self.i_in, self.i_c_tab, self.i_out_tab, shear=self.shear)

    def dv_dt(self, v, i_in, di_dt, c):
        """State derivative with the mirror lag: C dv/dt = i_c - lag_q (dL/dv dv/dt + dL/di di/dt),
        L = ln i_ma(v, i_in), solved for dv/dt. On the sheared tables L = l(v, i_in - s(v)), so at fixed
        input dL/dv = l_v - l_d s'(v) and dL/di = l_d."""
        d = self._checked_d(v, i_in)
        i_c = self._ic.ev(v, d)
        if self._lnm is None or not self.lag_q:
            return i_c / c
        dl_dd = self._lnm.ev(v, d, dy=1)
        dl_dv = self._lnm.ev(v, d, dx=1) - dl_dd * self._ds_dv(v)
        return (i_c - self.lag_q * dl_dd * di_dt) / (c + self.lag_q * dl_dv)

    @functools.cached_property
    def _small(self):
        d, ds = float(self._d(0.0, 0.0)), float(self._ds_dv(0.0))
        out = []
        for tab in (self._ic, self._io):  # the chain rule of dv_dt: d/dv at fixed input = f_v - f_d s'
            f_d = float(tab.ev(0.0, d, dy=1))
            out += [float(tab.ev(0.0, d, dx=1)) - f_d * ds, f_d]
        return tuple(out)

    def small_signal(self):
        """(d i_c/dv, d i_c/d i_in, d i_out/dv, d i_out/d i_in) at the quiescent point (v = 0, i_in = 0)."""
        return self._small


@dataclass(frozen=True)
class Block:
    c: float
    vt: float  # n*U_T
    i_f: float
    i_x: float
    i_z: float
    i_spec: float
    noise_excess: float
    # None: the analytic loop (EKV sinh/cosh, ideal splitter and dividers). Else the transistor view's
    # extracted static characteristic (Characteristic above) replaces the analytic right-hand side.
    char: Characteristic | None = None
    # With char: the device noise of the drawn block, ((source, law, S_q), ...) -- S_q the quiescent PSD
    # (A^2/Hz; V^2/Hz for e5) of one device group injected at `source`, scaled in time by NOISE_LAWS[law]
    # of the instantaneous currents over its quiescent value (calibrated_noise builds it).
    dev_noise: tuple | None = None

    @classmethod
    def from_params(cls, p: Params, *, i_f_code: int = 0, i_z_code: int | None = None,
                    temp_c: float = 27.0, i_f: float | None = None, i_ref_a: float | None = None,
                    c_ratio: float = 1.0, **over) -> "Block":
        """The system-level view as a product team runs it: from the parameter file and what the block's pins
        and the kit give -- the I_F and I_Z codes, the temperature, the reference current at its pin (i_ref_a;
        default the parameter file's nominal ref_units x i_unit_a: every DAC current scales with it) and the
        MIM corner's capacitance over the nominal (c_ratio). Nothing here comes from a transistor run of the
        block (n_wi, i_spec_a and noise_excess are the loop device's own fit, benches.nfet_wi)."""
        k = 1.0 if i_ref_a is None else i_ref_a / p.i_ref_a
        b = cls(c=p.c_int_f * c_ratio, vt=p.n_wi * hand.ut_v(temp_c),
                i_f=p.i_f(i_f_code) * k if i_f is None else i_f, i_x=p.i_x_a * k, i_z=p.i_z(i_z_code) * k,
                i_spec=p.i_spec_a, noise_excess=p.noise_excess)
        return b.with_(**over) if over else b

    @classmethod
    def from_op(cls, p: Params, op: dict, temp_c: float, c_ratio: float = 1.0) -> "Block":
        """The model of a measured operating point: n_eff = Id/(gm U_T) of the sinh-loop devices at I_Z
        already holds the moderate-inversion rise, while the EKV loop here takes the weak-inversion slope:
        with L = sqrt(I_Z/I_spec), Id/gm = L*vt/(1 - exp(-L)), so vt = n_eff*U_T*(1 - exp(-L))/L.
        c_ratio: the MIM at the op's corner against the nominal (benches.mim.c_ratio)."""
        # op: the transistor bench's {"n", "i_f", "i_x", "i_z"} (benches.block.fc_dc); C of the MIM array
        a = math.sqrt(op["i_z"] / p.i_spec_a)
        vt = op["n"] * hand.ut_v(temp_c) * -math.expm1(-a) / a
        return cls(c=p.c_int_f * c_ratio, vt=vt, i_f=op["i_f"], i_x=op["i_x"], i_z=op["i_z"], i_spec=p.i_spec_a,
                   noise_excess=p.noise_excess)

    def with_(self, **kw) -> "Block":
        d = self.__dict__.copy()
        d.update(kw)
        return Block(**d)

    @property
    def tau(self) -> float:
        if self.char is not None:  # the extracted loop's own time constant, C / (-d i_c / dv)
            return -self.c / self.char.small_signal()[0]
        return self.c * self.vt / self.i_f

    @property
    def fc_hz(self) -> float:
        return 1.0 / (2 * math.pi * self.tau)

    # ---- sinh/cosh loop with EKV devices; x0 puts f(0) at I_Z
    def _loop(self, v):
        x0 = 2 * math.log(math.expm1(math.sqrt(self.i_z / self.i_spec)))
        a2 = np.logaddexp(0.0, (v / self.vt + x0) / 2)
        a3 = np.logaddexp(0.0, (-v / self.vt + x0) / 2)
        return self.i_spec * a2 * a2, self.i_spec * a3 * a3

    def quiescent_snr_limit_db(self) -> float:
        return hand.max_snr_db(self.c, self.vt)


# How a device group's noise PSD follows the class-AB currents (shot noise of its own current, times
# the square of the gain to its injection point): f(state) with state = {i_a, i_b, i2, i3, i_cosh};
# used as f(state)/f(quiescent state).
NOISE_LAWS = {
    "const": lambda s: np.ones_like(s["i2"]),
    "i_a": lambda s: s["i_a"], "i_b": lambda s: s["i_b"], "i2": lambda s: s["i2"], "i3": lambda s: s["i3"],
    "i_b+i3": lambda s: s["i_b"] + s["i3"],
    # the multiplier/divider currents i_ma + i_mb = I_F (i_a + i_b)/I_cosh
    "(i_a+i_b)/i_cosh": lambda s: (s["i_a"] + s["i_b"]) / s["i_cosh"],
    # a splitter cell's A device (forced I_X): its noise scales i_a (i_b) by the cell's gain i_a/I_X
    "i_a^2": lambda s: s["i_a"] ** 2, "i_b^2": lambda s: s["i_b"] ** 2,
    # on the exponent (e5): a relative error eps of I2 alone is a shift V_T eps I2/I_cosh of the state
    "(i2/i_cosh)^2": lambda s: (s["i2"] / s["i_cosh"]) ** 2, "(i3/i_cosh)^2": lambda s: (s["i3"] / s["i_cosh"]) ** 2,
}


def _states(block: "Block", v, i_x):
    """The analytic view's internal currents at state v and input i_x (also what the extracted view's
    noise laws read: the tables give i_c and i_out only)."""
    i2, i3 = block._loop(v)
    i_in = i_x - (i2 - i3)
    root = np.sqrt(i_in * i_in + 4 * block.i_x * block.i_x)
    return {"i2": i2, "i3": i3, "i_cosh": i2 + i3, "i_a": (root + i_in) / 2, "i_b": (root - i_in) / 2}


def _law_ratio(block: "Block", law: str):
    """s -> law(s)/law(quiescent state)."""
    if law not in NOISE_LAWS:
        raise ValueError(f"unknown noise law {law!r}; the laws are {sorted(NOISE_LAWS)}")
    q = float(NOISE_LAWS[law](_states(block, np.zeros(1), np.zeros(1)))[0])
    return lambda s: NOISE_LAWS[law](s) / q


def idle_gain(block: "Block", source: str, band, points: int = 4000) -> float:
    """Output noise power in band per unit white PSD at `source`, at the quiescent point of the extracted
    view (small-signal slopes of the tables): e1 in the input, e2 in the capacitor, e4 at the output,
    e5 on the state the tables are read at (C s v = a (v + e5) + b i, out = c (v + e5) + d i)."""
    a, b, c, d = block.char.small_signal()
    f = np.geomspace(band[0], band[1], points)
    sc = 2j * math.pi * f * block.c
    h = {"e1": c * b / (sc - a) + d, "e2": c / (sc - a), "e4": np.ones_like(sc), "e5": c * sc / (sc - a)}
    if source not in h:
        raise ValueError(f"noise source {source!r} cannot be sized at the quiescent point (no idle output); "
                         f"calibrated sources: {sorted(h)}")
    return float(np.trapezoid(np.abs(h[source]) ** 2, f))


def calibrated_noise(block: "Block", groups, band) -> tuple:
    """Block.dev_noise from device groups [(source, law, output noise power in band at idle, A^2)]:
    each group's quiescent PSD is its measured idle output power over the view's own idle gain."""
    if block.char is None:
        raise ValueError("device noise is sized on the extracted view: the block needs its characteristic")
    return tuple((src, law, power / idle_gain(block, src, band)) for src, law, power in groups)


def _injected(spec, n_steps, m, dt, rng):
    """Noise source spec: None | 'white' | array (n_steps,) or (m, n_steps) injected current."""
    if spec is None or isinstance(spec, str):
        return None
    arr = np.asarray(spec, dtype=float)
    if arr.ndim == 1:
        arr = np.broadcast_to(arr, (m, arr.size))
    if arr.shape[1] < n_steps:
        raise ValueError(f"injected noise has {arr.shape[1]} samples, the run needs {n_steps}")
    return arr


def simulate(block: Block, i_x, dt: float, *, noise: dict | None = None, seed: int = 1,
             v0=None):
    """Integrate the block for input current i_x (array (n,) or (m, n), A, sampled at dt).

    noise: {"e1": "white" | array, ...}; "white" draws device shot noise from the instantaneous
    currents, an array injects that current at the source's node (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 9, 10).
    Returns dict with time, out (output current incl. e4), i_sinh, v, i_a, i_b, i_cosh.
    Fixed-step RK4 (deterministic part; tau is constant in the log domain, dt << tau)."""
    i_x = np.atleast_2d(np.asarray(i_x, dtype=float))
    m, n = i_x.shape
    noise = noise or {}
    unknown = set(noise) - set(SOURCES)
    if unknown:
        raise ValueError(f"unknown noise source(s) {sorted(unknown)}; the sources are {SOURCES}")
    if dt > block.tau / 20:
        raise ValueError(f"time step {dt:.3g} s is too coarse for tau = {block.tau:.3g} s (need <= tau/20)")
    rng = np.random.default_rng(seed)
    inj = {k: _injected(s, n, m, dt, rng) for k, s in noise.items()}
    white = {k for k, s in noise.items() if isinstance(s, str)}
    bad = {noise[k] for k in white} - {"white"}
    if bad:
        raise ValueError(f"noise spec must be 'white' or an array, got {sorted(bad)}")
    q2k = 2 * hand.Q_E * block.noise_excess
    sq = 1.0 / math.sqrt(2 * dt)  # white PSD S (A^2/Hz, single-sided) held over dt -> sigma = sqrt(S/(2 dt))
    i_f, i_x_q, c, i_z = block.i_f, block.i_x, block.c, block.i_z

    ch = block.char
    if ch is None and "e5" in noise:
        raise ValueError("e5 (noise on the sinh exponent) exists only on the extracted view (Block.char)")
    if ch is not None and white - {"e3"} and not block.dev_noise:
        raise ValueError("white device noise on the extracted view needs Block.dev_noise (calibrated_noise)")
    terms = {s: [(_law_ratio(block, law), s_q) for src, law, s_q in (block.dev_noise or ()) if src == s]
             for s in SOURCES}

    def rhs(v, ix, n1, n2, n3, dix=0.0, n5=0.0):
        if ch is not None:
            # e3 is a relative error of I_cosh, i.e. of the integrator's gain (i_c ~ 1/I_cosh)
            g = 1.0 if n3 is zero else (lambda ic: ic / (ic + n3))(sum(block._loop(v)))
            return ch.dv_dt(v + n5, ix + n1, dix, c) * g + n2 / c
        i2, i3 = block._loop(v)
        i_in = ix - (i2 - i3) + n1
        return (i_f * i_in / (i2 + i3 + n3) + n2) / c

    v = np.zeros(m) if v0 is None else np.array(v0, dtype=float)
    out = np.empty((m, n))
    keep = {k: np.empty((m, n)) for k in ("v", "i_sinh", "i_a", "i_b", "i_cosh")}
    zero = np.zeros(m)
    for k in range(n):
        st = _states(block, v, i_x[:, k])
        i2, i3, i_cosh, i_a, i_b = st["i2"], st["i3"], st["i_cosh"], st["i_a"], st["i_b"]
        i_sinh = i2 - i3
        nz = {}
        for src in SOURCES:
            if src in inj and inj[src] is not None:
                nz[src] = inj[src][:, k]
            elif src in white and ch is not None and src != "e3":
                s = sum(s_q * ratio(st) for ratio, s_q in terms[src]) + zero
                nz[src] = np.sqrt(s) * sq * rng.standard_normal(m)
            elif src in white:
                if src == "e1":
                    s = q2k * 2 * (i_a + i_b)
                elif src == "e2":
                    s = zero.copy()
                    for ih in (i_a, i_b):
                        i_m = i_f * ih / i_cosh
                        s += q2k * i_m * i_m * (1 / i_f + 1 / ih + 1 / i_cosh) + q2k * i_m
                elif src == "e3":
                    s = q2k * (i_cosh + (i2 * i2 + i3 * i3) / i_z)
                else:
                    s = q2k * 2 * i_cosh
                nz[src] = np.sqrt(s) * sq * rng.standard_normal(m)
            else:
                nz[src] = zero
        keep["v"][:, k], keep["i_sinh"][:, k], keep["i_cosh"][:, k] = v, i_sinh, i_cosh
        keep["i_a"][:, k], keep["i_b"][:, k] = i_a, i_b
        out[:, k] = i_sinh + nz["e4"] if ch is None else ch.i_out(v + nz["e5"], i_x[:, k] + nz["e1"]) + nz["e4"]
        ix0 = i_x[:, k]
        ix1 = i_x[:, k + 1] if k + 1 < n else ix0
        ixm = 0.5 * (ix0 + ix1)
        # input slope over the step (the mirror lag sees di/dt; the input is piecewise linear in dt)
        args = (nz["e1"], nz["e2"], nz["e3"], (ix1 - ix0) / dt, nz["e5"])
        k1 = rhs(v, ix0, *args)
        k2 = rhs(v + 0.5 * dt * k1, ixm, *args)
        k3 = rhs(v + 0.5 * dt * k2, ixm, *args)
        k4 = rhs(v + dt * k3, ix1, *args)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    res = {"time": np.arange(n) * dt, "out": out}
    res.update(keep)
    return res


def multisine_freqs(f_lo=100.0, f_hi=10e3, count=12):
    """Tone frequencies of the pseudo-random signal of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters" (Figs. 9, 10): `count` sines log-spaced over f_lo..f_hi."""
    return np.geomspace(f_lo, f_hi, count)


def multisine_tones(*, power=1.0, seed=12, **band):
    """(frequencies, phases (rad), peak per tone) of the pseudo-random signal of that paper (Figs. 9,
    10): the multisine_freqs tones with random phases, of total mean power `power` (A^2). The transistor
    bench (benches.iz_sweep) plays the same tones as SIN sources."""
    rng = np.random.default_rng(seed)
    f = multisine_freqs(**band)
    ph = rng.uniform(0, 2 * math.pi, f.size)
    return f, ph, math.sqrt(2 * power / f.size)


def multisine(t, *, power=1.0, seed=12, **band):
    """The pseudo-random noise signal of that paper (Figs. 9, 10) sampled at t (A)."""
    f, ph, amp = multisine_tones(power=power, seed=seed, **band)
    return amp * np.sin(2 * math.pi * f[:, None] * t[None, :] + ph[:, None]).sum(axis=0)
