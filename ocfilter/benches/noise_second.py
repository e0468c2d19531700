"""The second measurement of the idle-noise DR and the max SNR: the judge holds its figures to this one at every
column where it measures them (judge.SECOND). Its decks and analyses are its own; what it shares with the noise
bench (benches.noise) is said below.

  thd_limited  the largest input peak whose THD stays within the spec's limit. One deck per input peak, one copy
               in it, settled SETTLE_S (the THD bench: 4 ms, copies side by side), THD by ngspice's own
               `fourier` over the last period (harmonics 2..9) instead of numpy's FFT over six periods. The
               crossing is searched, not read off a fixed grid: a doubling ladder from LADDER (upward or downward
               until it brackets the limit, at most LADDER_MORE more decks each way), REFINE_ROUNDS rounds of
               REFINE_POINTS peaks inside the bracket (2 -> 2^(1/4) -> 2^(1/16) wide), log-log interpolation in
               the last bracket, and a deck AT the answer whose THD must be the limit within CONFIRM_REL
  input rms    the simulator's: `meas RMS` of the input source's current over that deck's last period (the noise
               bench takes peak / sqrt 2)
  idle_noise   a `.noise` of its own: the output pin current through a 1 GOhm transresistance on a linear grid
               of NOISE_POINTS over the band, integrated here (trapezoid of the PSD squared) instead of
               ngspice's total over 20 points per decade through 1 Ohm
  snr          SNR with the signal present at its own THD-limited input: one device-noise transient (the
               noise bench's streams, sized per device by noise.noise_sources, played with seed SNR_SEED
               instead of the bench's 1, settled SNR_SETTLE_S, SNR_CYCLES cycles, sampled at half the
               streams' step), the fundamental and every harmonic in the band fitted by least squares and the
               in-band power of what is left as the noise (the noise bench: FFT bins of a record sampled at
               512 points a cycle, the harmonic bins left out)

The streams' sizes are the noise bench's; what ties them to this measurement is the bench's own idle transient
(its noise with these streams and no signal), which compare() holds to this .noise at every point. compare()
holds each of TERMS (the judge's DR, max SNR, THD-limited input, idle noise and that idle transient) within its
tolerance: a factor of 2 in an amplitude is 6.02 dB, in a power 3.01 dB.
"""
from __future__ import annotations

import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocfilter import params, spice
from ocfilter.benches import harness as h
from ocfilter.benches import noise

SETTLE_S = 8e-3
STEPS_PER_PERIOD = 400  # the transient's largest step; ngspice's fourier interpolates the last period on FOUR_GRID
FOUR_GRID = 4096
N_HARM = 9  # THD over harmonics 2..9 (ngspice: nfreqs = 10 counts DC too)
LADDER = (4.0, 8.0, 16.0)  # x I_X, the first decks: the limit lies between 10 and 25 x I_X at every point so far
LADDER_MORE = 3  # doublings beyond the ladder's top (128 x I_X) or halvings under its bottom (0.5 x I_X)
REFINE_ROUNDS = 2
REFINE_POINTS = 3
CONFIRM_REL = 0.02  # the THD at the interpolated answer, relative to the limit
NOISE_POINTS = 1000
TRANSRES_OHM = 1e9
SNR_SEED = 2
SNR_SETTLE_S = 6e-3
SNR_CYCLES = 10


@dataclass(frozen=True)
class Term:
    """A term of the judge's run held to the second measurement."""
    key: str  # the judge's
    second: str  # the second measurement's (asdict(Second))
    ratio: bool  # compared as 20 log10 of a ratio of amplitudes, else as a difference of dB
    tol_db: float  # |judged - second| allowed


# DR, THD-limited input and idle noise: two deterministic measurements of one quantity (the search and .noise
# grids differ; 0.07 dB apart at most at the judge's three columns in CI at commit 33be776, design 01117e7e1e3a,
# 2026-12-22): 0.5 dB. Max SNR: two records of the noise with the signal (seeds 1 and 2, 8 and 10 cycles) whose
# power estimates each spread ~4 % over their ~800 in-band bins (~0.2 dB apart, one sigma) and inputs ~1 % apart:
# 1 dB (0.21-0.40 dB apart in that run). The noise bench's idle transient against this .noise:
# tests/test_noise.py's 10 % in rms (held at tt there). Every one catches a factor of 2.
TERMS = (Term("dr_idle_db", "dr_idle_db", False, 0.5), Term("snr_max_db", "snr_max_db", False, 1.0),
         Term("a_max_rel", "a_max_rel", True, 0.5), Term("idle_noise_a", "idle_noise_a", True, 0.5),
         Term("idle_tran_a", "idle_noise_a", True, 20 * math.log10(1.1)))
TOL_DB = {t.key: t.tol_db for t in TERMS}


@dataclass
class Second:
    """The second measurement at one point (JSON-able through asdict)."""
    point: str
    a_max_rel: float  # THD-limited input peak, x I_X
    thd_at_a_max_pct: float  # the confirming deck's THD
    in_rms_a: float  # the simulator's rms of that input
    idle_noise_a: float
    dr_idle_db: float
    snr_max_db: float
    snr_seed: int
    ladder: list  # [(peak x I_X, THD %)] every deck of the search, in the order they ran


class SecondError(spice.SimulationError):
    """The second measurement could not decide (no bracket, a THD that does not reach the limit where the
    search says, an output it cannot read): never a figure."""


def _bench(point: h.Point, p: params.Params):
    """(run folder, the .nodeset of the spec's 1 kHz setting, its I_F and I_Z codes, the noise band, the test tone)
    at point: the spec's conditions, as the noise bench takes them (noise.setting)."""
    code_f, code_z, band, f0, _figs = noise.setting(p)
    folder = spice.BUILD / "benches" / "second" / point.name
    return folder, h.find_op(folder, point, [h.Copy(code_f, code_z)], p), code_f, code_z, band, f0


_FOUR = re.compile(r"No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%")


def read_fourier(path: Path, deck) -> float:
    """THD (%) from ngspice's fourier output file; no file, no THD line, another harmonic count or a value that is
    not a finite number is an error naming the file and the deck."""
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"fourier wrote no file {path} (deck {deck})")
    m = _FOUR.search(path.read_text(errors="replace"))
    if not m:
        raise SecondError(f"{path}: no 'No. Harmonics: .., THD: .. %' line (deck {deck})")
    try:
        thd = float(m.group(2))
    except ValueError:
        thd = math.nan
    if int(m.group(1)) != N_HARM + 1 or not math.isfinite(thd) or thd < 0:
        raise SecondError(f"{path}: {m.group(0)!r} is not a THD over harmonics 2..{N_HARM} (deck {deck})")
    return thd


def thd_decks(point: h.Point, amps_rel, p: params.Params) -> list[tuple[float, float]]:
    """[(THD %, input rms A)] at the input peaks amps_rel x I_X: one deck each, in parallel."""
    folder, nodeset, code_f, code_z, _band, f0 = _bench(point, p)
    period = 1 / f0
    t_end = SETTLE_S + 3 * period
    step = period / STEPS_PER_PERIOD
    decks, outs = [], []
    for a in amps_rel:
        tag = f"thd_{a:.6g}".replace(".", "p")
        four, rms = f"{tag}_four.txt", f"{tag}_rms.txt"
        for f in (four, rms):
            (folder / f).unlink(missing_ok=True)
        ctl = [f"set nfreqs={N_HARM + 1}", f"set fourgridsize={FOUR_GRID}", "save i(vout1) @iin1[current]",
               f"tran {step:.4g} {t_end:.6g} {SETTLE_S:.6g} {step:.4g}",
               f"meas tran in_rms RMS @iin1[current] from={t_end - period:.6g} to={t_end:.6g}",
               f"print in_rms > {rms}", f"fourier {f0:g} i(vout1) > {four}"]
        decks.append(h.deck(folder, f"{tag}.cir", point, [h.Copy(code_f, code_z, f"SIN(0 {a * p.i_x_a:.6g} {f0:g})")],
                            "\n".join(ctl), p, nodeset=nodeset, title=f"second THD deck, input peak {a:g} x I_X"))
        outs.append((folder / four, folder / rms))
    out = []
    for d, (four, rms), (_, log) in zip(decks, outs, spice.run(decks, want_raw=False)):
        h.check_converged(log, d)
        vals = h.read_values(rms)
        if "in_rms" not in vals:
            raise SecondError(f"{rms}: no in_rms (deck {d})")
        out.append((read_fourier(four, d), vals["in_rms"]))
    return out


def search(measure, limit: float) -> tuple[float, list]:
    """The input peak (x I_X) where THD reaches limit, and every (peak, THD) measured on the way. measure(peaks)
    -> [THD %] in order. A ladder of doublings from LADDER, extended by at most LADDER_MORE decks up or down
    until one peak is within the limit and the next beyond it; then REFINE_ROUNDS rounds of REFINE_POINTS
    geometric points inside the bracket; log-log interpolation in the last one. Errors: no bracket, or a THD
    that falls as the input rises inside the bracket (the crossing is then not one point)."""
    seen: dict[float, float] = {}

    def run(peaks):
        peaks = [float(a) for a in peaks if float(a) not in seen]
        for a, t in zip(peaks, measure(peaks)):
            if not (isinstance(t, float) and math.isfinite(t)):
                raise SecondError(f"THD at {a:g} x I_X is {t!r}, not a number")
            seen[a] = t

    def bracket():
        xs = sorted(seen)
        for lo, hi in zip(xs, xs[1:]):
            if seen[lo] <= limit < seen[hi]:
                return lo, hi
        return None

    run(LADDER)
    for _ in range(LADDER_MORE):
        if bracket():
            break
        xs = sorted(seen)  # no bracket: beyond the limit at the bottom (go down) or within it at the top (go up)
        run([xs[0] / 2] if seen[xs[0]] > limit else [xs[-1] * 2])
    got = bracket()
    xs = sorted(seen)
    if got is None or any(seen[a] > seen[b] for a, b in zip(xs, xs[1:])):
        raise SecondError(f"THD does not cross {limit:g} % once over the ladder: " +
                          ", ".join(f"{a:g}x: {seen[a]:.3g} %" for a in xs))
    lo, hi = got
    for _ in range(REFINE_ROUNDS):
        r = (hi / lo) ** (1 / (REFINE_POINTS + 1))
        run([lo * r ** k for k in range(1, REFINE_POINTS + 1)])
        inner = sorted(a for a in seen if lo <= a <= hi)
        if any(seen[a] > seen[b] for a, b in zip(inner, inner[1:])):
            raise SecondError(f"THD falls as the input rises between {lo:g} and {hi:g} x I_X: " +
                              ", ".join(f"{a:g}x: {seen[a]:.4g} %" for a in inner))
        lo, hi = next((a, b) for a, b in zip(inner, inner[1:]) if seen[a] <= limit < seen[b])
    x = math.exp(np.interp(math.log(limit), [math.log(seen[lo]), math.log(seen[hi])], [math.log(lo), math.log(hi)]))
    return x, list(seen.items())


def idle_noise(point: h.Point, p: params.Params) -> float:
    """In-band rms (A) of the output pin current at the quiescent point, from a .noise of its own."""
    folder, nodeset, code_f, code_z, band, _f0 = _bench(point, p)
    data = f"noise_{point.name}.dat"
    (folder / data).unlink(missing_ok=True)
    ctl = [f"noise v(nx) iin1 lin {NOISE_POINTS} {band[0]:g} {band[1]:g}", "setplot noise1",
           f"wrdata {data} onoise_spectrum"]
    d = h.deck(folder, f"noise_{point.name}.cir", point, [h.Copy(code_f, code_z)], "\n".join(ctl), p,
               nodeset=nodeset, extra=f"HX nx 0 VOUT1 {TRANSRES_OHM:g}", title="second .noise of the output current")
    (_, log), = spice.run([d], want_raw=False)
    h.check_converged(log, d)
    return band_rms(folder / data, d, band)


def band_rms(path: Path, deck, band) -> float:
    """rms over band of the output current density wrdata wrote (V/sqrt Hz through TRANSRES_OHM): NOISE_POINTS
    rows from band[0] to band[1], every one finite and positive, else an error naming the file."""
    path = Path(path)
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text.strip():
        raise SecondError(f"the .noise data {path} is missing or empty (deck {deck})")
    try:
        sp = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as exc:
        raise SecondError(f"the .noise data {path} cannot be read (deck {deck}): {exc}") from None
    ok = (sp.shape == (NOISE_POINTS, 2) and np.all(np.isfinite(sp)) and np.all(sp[:, 1] > 0)
          and np.isclose(sp[0, 0], band[0]) and np.isclose(sp[-1, 0], band[1]))
    if not ok:
        raise SecondError(f"the .noise data {path} is not {NOISE_POINTS} finite positive densities from "
                          f"{band[0]:g} to {band[1]:g} Hz (shape {sp.shape}; deck {deck})")
    psd = (sp[:, 1] / TRANSRES_OHM) ** 2
    return float(math.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(sp[:, 0]))))


def fit_snr_db(t, y, f0: float, band) -> float:
    """SNR (dB) of a record of whole cycles sampled uniformly at times t: the fundamental's power over the in-band
    power of what is left once DC and every harmonic of f0 in the band are fitted out by least squares, scaled by
    the band's bins over those the fit left free (the harmonics' share of noise restored, as the spec's
    definition says)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    w = 2 * math.pi * f0 * (t - t[0])
    harm = range(1, int(band[1] // f0) + 1)
    basis = np.column_stack([np.ones_like(t)] + [f(k * w) for k in harm for f in (np.cos, np.sin)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    res = y - basis @ coef
    n = len(res)
    power = np.abs(np.fft.rfft(res)) ** 2 * 2 / n ** 2
    f = np.fft.rfftfreq(n, t[1] - t[0])
    sel = (f >= band[0]) & (f <= band[1])
    fitted = sum(1 for k in harm if k * f0 >= band[0])
    noise_p = power[sel].sum() * sel.sum() / (sel.sum() - fitted)
    sig_p = (coef[1] ** 2 + coef[2] ** 2) / 2
    return float(10 * math.log10(sig_p / noise_p))


def snr(point: h.Point, a_rel: float, p: params.Params) -> float:
    """SNR (dB) with the signal present at a_rel x I_X: one device-noise transient of its own (module docstring)."""
    folder, nodeset, code_f, code_z, band, f0 = _bench(point, p)
    src = noise.noise_sources(point, code_f, code_z, noise.idle(point, code_f, code_z, band, p), p)
    t_end = SNR_SETTLE_S + SNR_CYCLES / f0
    devnoise = noise.streams(folder, src, t_end, SNR_SEED)
    data = f"snr_{point.name}.dat"
    (folder / data).unlink(missing_ok=True)
    ctl = [f"tran {noise.STREAM_DT_S:.4g} {t_end:.6g} {SNR_SETTLE_S:.6g} {noise.STREAM_DT_S / 2:.4g}",
           f"wrdata {data} i(vout1)"]
    d = h.deck(folder, f"snr_{point.name}.cir", point, [h.Copy(code_f, code_z, f"SIN(0 {a_rel * p.i_x_a:.6g} {f0:g})")],
               "\n".join(ctl), p, nodeset=nodeset, devnoise=devnoise, reltol=noise.NOISE_RELTOL,
               title=f"second SNR, device-noise transient (seed {SNR_SEED}), input peak {a_rel:g} x I_X")
    (_, log), = spice.run([d], want_raw=False)
    h.check_converged(log, d)
    raw = h.read_wrdata(folder / data, d, 1, t_end, "the second SNR transient")
    dt = noise.STREAM_DT_S / 2
    t = SNR_SETTLE_S + np.arange(int(round(SNR_CYCLES / f0 / dt))) * dt
    return fit_snr_db(t, np.interp(t, raw[:, 0], raw[:, 1]), f0, band)


def measure(point: h.Point, p: params.Params | None = None) -> Second:
    """The second measurement at one point: THD-limited input, its rms, idle noise, DR and SNR (module docstring)."""
    p = p or params.load()
    limit = float(noise.setting(p)[4]["thd_pct"].maximum)
    a_rel, ladder = search(lambda peaks: [t for t, _ in thd_decks(point, peaks, p)], limit)
    (thd, in_rms), = thd_decks(point, [a_rel], p)
    if abs(thd / limit - 1) > CONFIRM_REL:
        raise SecondError(f"at {point.name} the THD at the interpolated {a_rel:.4g} x I_X is {thd:.4g} %, not "
                          f"the {limit:g} % limit within {100 * CONFIRM_REL:g} %: the search did not find the crossing")
    n_rms = idle_noise(point, p)
    return Second(point.name, a_rel, thd, in_rms, n_rms, 20 * math.log10(in_rms / n_rms), snr(point, a_rel, p),
                  SNR_SEED, [list(x) for x in ladder])


# ---- the comparison ---------------------------------------------------------------------------------------

@dataclass
class Row:
    point: str
    term: str  # the judge's key of a Term
    judged: float
    second: float
    diff_db: float  # judged against second, dB (nan when either is missing)
    tol_db: float
    why: str = ""  # why it cannot be compared (missing or not a number)

    @property
    def ok(self) -> bool:
        return not self.why and abs(self.diff_db) <= self.tol_db


def compare(point: str, judged: dict, second: dict | None) -> list[Row]:
    """Every term of the judge's run at one point against the second measurement: judged holds dr_idle_db,
    snr_max_db, a_max_rel, idle_noise_a and idle_tran_a (the noise bench's idle transient); second is
    asdict(Second). A term missing or not a finite number on either side is a row that cannot be compared
    (never a pass); so is every term when the second measurement is missing."""
    rows = []
    for t in TERMS:
        a = (judged or {}).get(t.key)
        b = None if second is None else second.get(t.second)
        why = ("no second measurement" if second is None else
               next((f"{side} value {v!r} is not a finite number" + (" above 0" if t.ratio else "")
                     for side, v in (("judged", a), ("second", b))
                     if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                     or (t.ratio and v <= 0)), ""))
        if why:
            rows.append(Row(point, t.key, math.nan, math.nan, math.nan, t.tol_db, why))
            continue
        diff = 20 * math.log10(a / b) if t.ratio else a - b
        rows.append(Row(point, t.key, float(a), float(b), diff, t.tol_db))
    return rows
