"""Figures of the behavioural view, measured the way the benches measure the transistor view."""
from __future__ import annotations

import math

import numpy as np

from ocfilter.model import Block, measure, multisine, simulate

NOISE_ALL = {"e1": "white", "e2": "white", "e3": "white", "e4": "white"}


def _all_noise(block: Block) -> dict:
    """Every device-noise source of the view: the extracted view also has e5 (the sinh exponent)."""
    return dict(NOISE_ALL, e5="white") if block.char is not None else NOISE_ALL


def _record(block: Block, f0: float, cycles: int, steps_per_tau: int = 40):
    """dt and sample counts so that the record after settling holds whole cycles of f0."""
    t_rec = cycles / f0
    n_rec = int(math.ceil(t_rec / (block.tau / steps_per_tau)))
    dt = t_rec / n_rec
    n_settle = int(math.ceil(max(12 * block.tau, 1.0 / f0) / dt))
    return dt, n_settle, n_rec


def ac_response(block: Block, freqs, amp_rel: float = 0.05):
    """Small-signal transfer (complex) at freqs from sinusoids of amp_rel*I_X run side by side."""
    freqs = np.asarray(freqs, dtype=float)
    # all frequencies must fit whole cycles in one record: use a common record of 8 cycles of the lowest
    dt, n_settle, n_rec = _record(block, freqs.min(), 8)
    t = np.arange(n_settle + n_rec) * dt
    t_rec = n_rec * dt
    fq = np.round(freqs * t_rec) / t_rec  # snap to the record's bins
    amp = amp_rel * block.i_x
    x = amp * np.sin(2 * math.pi * fq[:, None] * t[None, :])
    r = simulate(block, x, dt)
    out = r["out"][:, n_settle:]
    inp = x[:, n_settle:]
    h = np.array([measure.tone(out[i], dt, fq[i]) / measure.tone(inp[i], dt, fq[i]) for i in range(len(fq))])
    return fq, h


def fc_hz(block: Block, points: int = 9) -> float:
    """-3 dB frequency relative to the pass band, as the transistor bench reads it (measure.f3db_hz), by
    log-interpolating |H| around the hand value. The reference is the incremental DC gain (dc_gain_db): a
    record long enough for a 1 Hz tone would be fc/1 Hz times longer, and at fc >= 100 Hz the gain at 1 Hz
    differs from the one at DC by < 5e-4 dB."""
    f, h = ac_response(block, block.fc_hz * np.geomspace(0.5, 2.0, points))
    return measure.f3db_hz(f, 20 * np.log10(np.abs(h)), ref_db=dc_gain_db(block))


def dc_gain_db(block: Block, amp_rel: float = 0.5) -> float:
    """Output change over input change for a DC step of amp_rel*I_X, after 20 tau (incremental, so an
    output offset -- the transistor view has 0.02-0.3 nA -- is not counted as gain, as in the .ac bench)."""
    dt = block.tau / 40
    n = 20 * 40
    r = simulate(block, np.outer([amp_rel * block.i_x, 0.0], np.ones(n)), dt)
    return 20 * math.log10((r["out"][0, -1] - r["out"][1, -1]) / (amp_rel * block.i_x))


def thd_pct(block: Block, amps, f0: float, cycles: int = 6):
    """THD (%) for input peaks `amps` (A) at f0, no noise."""
    amps = np.atleast_1d(np.asarray(amps, dtype=float))
    dt, n_settle, n_rec = _record(block, f0, cycles, steps_per_tau=80)
    t = np.arange(n_settle + n_rec) * dt
    r = simulate(block, amps[:, None] * np.sin(2 * math.pi * f0 * t)[None, :], dt)
    return measure.thd_pct(r["out"][:, n_settle:], dt, f0)


def snr_db(block: Block, amps, f0: float, band, cycles: int = 20, seed: int = 1, noise=None):
    """SNR (dB) with the signal present ("Translinear filters: dynamic range and maximal SNR", Fig. 7): all four device-noise sources."""
    amps = np.atleast_1d(np.asarray(amps, dtype=float))
    dt, n_settle, n_rec = _record(block, f0, cycles)
    t = np.arange(n_settle + n_rec) * dt
    r = simulate(block, amps[:, None] * np.sin(2 * math.pi * f0 * t)[None, :], dt,
                 noise=_all_noise(block) if noise is None else noise, seed=seed)
    return measure.snr_db(r["out"][:, n_settle:], dt, f0, band)


def idle_noise_rms(block: Block, band, t_rec: float = 0.1, seed: int = 1, runs: int = 4) -> float:
    """Output noise (A rms) in band with no signal applied, averaged in power over `runs` records."""
    dt = block.tau / 40
    n_settle = int(12 * block.tau / dt)
    n_rec = int(t_rec / dt)
    r = simulate(block, np.zeros((runs, n_settle + n_rec)), dt, noise=_all_noise(block), seed=seed)
    return float(np.sqrt(np.mean(measure.noise_rms(r["out"][:, n_settle:], dt, band) ** 2)))


def iz_sweep(blocks: list[Block], *, amp: float, f0: float, source: str, power: float,
             band, cycles: int = 10, seed: int = 12):
    """Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 9/10 experiment: a multisine (12 sines, 100 Hz..10 kHz) of `power` injected at
    e2 or e3 with an in-band tone of peak amp, per block (I_Z setting); returns output noise (A rms)
    in band with the tone and its harmonics removed (difference against the noiseless run)."""
    if source not in ("e2", "e3"):
        raise ValueError("the I_Z experiment injects at e2 or e3")
    out = []
    for b in blocks:
        dt, n_settle, n_rec = _record(b, f0, cycles)
        t = np.arange(n_settle + n_rec) * dt
        x = amp * np.sin(2 * math.pi * f0 * t)[None, :]
        clean = simulate(b, x, dt)["out"][0, n_settle:]
        noisy = simulate(b, x, dt, noise={source: multisine(t, power=power, seed=seed)})["out"][0, n_settle:]
        out.append(float(measure.noise_rms(noisy - clean, dt, band)))
    return np.array(out)
