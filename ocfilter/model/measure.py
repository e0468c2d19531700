"""Spectral measurements on uniformly sampled records with coherent sampling (integer cycles),
shared by the behavioural model and the transistor benches."""
from __future__ import annotations

import math

import numpy as np


def _spectrum(y, dt):
    y = np.asarray(y, dtype=float)
    n = y.shape[-1]
    spec = np.fft.rfft(y - y.mean(axis=-1, keepdims=True), axis=-1) / n
    p = np.abs(spec) ** 2 * 2  # single-sided power per bin (A^2)
    f = np.fft.rfftfreq(n, dt)
    return f, p


def _bin(f, f0):
    k = int(round(f0 / (f[1] - f[0])))
    if abs(f[k] - f0) > 1e-6 * max(f0, 1.0):
        raise ValueError(f"{f0} Hz is not on a bin of this record (bin {f[1] - f[0]} Hz): sample whole cycles")
    return k


def tone(y, dt, f0):
    """Complex amplitude of the f0 component (lock-in over whole cycles)."""
    y = np.asarray(y, dtype=float)
    t = np.arange(y.shape[-1]) * dt
    return 2 * np.mean(y * np.exp(-2j * math.pi * f0 * t), axis=-1)


def thd_pct(y, dt, f0, n_harm: int = 9) -> np.ndarray:
    """THD in percent: rms of harmonics 2..n_harm over the fundamental."""
    f, p = _spectrum(y, dt)
    k = _bin(f, f0)
    h = [p[..., m * k] for m in range(2, n_harm + 1) if m * k < p.shape[-1]]
    return 100 * np.sqrt(np.sum(h, axis=0) / p[..., k])


def snr_db(y, dt, f0, band=(20.0, 20e3)):
    """Signal (fundamental) over noise in band. Every harmonic bin is distortion, not noise (THD
    reports it), so those bins are left out and the noise in the remaining bins is scaled up by
    (all band bins / bins used) to stand for the noise under the harmonics too."""
    f, p = _spectrum(y, dt)
    k = _bin(f, f0)
    band_sel = (f >= band[0]) & (f <= band[1])
    sel = band_sel.copy()
    sel[k::k] = False
    noise = np.sum(p[..., sel], axis=-1) * band_sel.sum() / sel.sum()
    return 10 * np.log10(p[..., k] / noise)


def noise_rms(y, dt, band=(20.0, 20e3)):
    """rms of y in band (no signal)."""
    f, p = _spectrum(y, dt)
    sel = (f >= band[0]) & (f <= band[1])
    return np.sqrt(np.sum(p[..., sel], axis=-1))


F3DB_DB = 10 * math.log10(2)  # 3.0103 dB: half the power


def f3db_hz(f, mag_db, ref_db: float | None = None) -> float:
    """The -3 dB frequency of a low-pass response relative to its pass band: the first frequency at which
    |H| falls 3.0103 dB under ref_db (default: the gain at the first, lowest frequency of the sweep: the
    benches sweep from 1 Hz), log-linear between the two points around it. A DC gain that is not 0 dB
    (+0.11 dB at ss -40 C 1.1 V, or a gain fault) then moves the reference, not the cutoff. Raises
    ValueError if the response never falls that far, or is already under it at the start."""
    f = np.asarray(f, dtype=float)
    m = np.asarray(mag_db, dtype=float)
    if f.ndim != 1 or f.shape != m.shape or len(f) < 2 or not np.all(np.diff(f) > 0) or not np.all(np.isfinite(m)):
        raise ValueError("a response needs two or more finite points at rising frequencies")
    ref = float(m[0]) if ref_db is None else float(ref_db)
    rel = m - ref
    below = np.nonzero(rel <= -F3DB_DB)[0]
    if len(below) == 0:
        raise ValueError(f"the response never falls {F3DB_DB:.4f} dB under {ref:.4f} dB (up to {f[-1]:g} Hz)")
    k = int(below[0])
    if k == 0:
        raise ValueError(f"the response starts {rel[0]:.4f} dB from its reference: no pass band to measure from")
    lf = np.interp(-F3DB_DB, [rel[k], rel[k - 1]], [math.log(f[k]), math.log(f[k - 1])])
    return float(math.exp(lf))
