"""Noise benches of the transistor view (benches.noise): the idle .noise and its attribution, the
device-noise transient against .noise, and the streams' determinism."""
import math

import numpy as np
import pytest

from ocfilter import params, spec, spice
from ocfilter.benches import noise
from ocfilter.points import Point

P = params.load()
COND, FIGS = spec.load()
CODE_F, CODE_Z = spec.setting(COND, P)
BAND = tuple(float(x) for x in COND["noise_band_hz"])
TT = Point("tt", 27.0, 1.2)


@pytest.fixture(scope="module")
def idle_tt():
    return noise.idle(TT, CODE_F, CODE_Z, BAND)


@pytest.mark.spice
def test_device_shares_add_up_to_the_total_output_noise(idle_tt):
    # every device's integrated contribution was parsed: their powers add to ngspice's total
    assert len(idle_tt.by_device) > 60
    s = sum(v * v for v, _ in idle_tt.by_device.values())
    assert s == pytest.approx(idle_tt.rms_a ** 2, rel=1e-3)
    assert 1e-12 < idle_tt.rms_a < 1e-9
    assert idle_tt.flicker_share() < 0.05  # the streams carry white noise only (module docstring)


@pytest.mark.spice
def test_device_noise_transient_reproduces_dot_noise(idle_tt):
    # tolerance 10 % in rms: 8 cycles of 250 Hz leave ~640 bins in the band, so the estimate of the noise
    # power has ~4 % spread (2 % in rms) for one fixed seed; plus the streams' 1/f omission (< 1 %), the
    # devices without a stream (covered share) and the 40 kHz stream filter (< 1 % at 20 kHz)
    src = noise.noise_sources(TT, CODE_F, CODE_Z, idle_tt)
    assert src["covered"] > 0.99
    run = noise.transient(TT, [0.0], CODE_F, CODE_Z, float(COND["test_tone_hz"]), src, BAND)
    assert run.noise_rms_a[0] == pytest.approx(idle_tt.rms_a, rel=0.10)
    # the relaxed tolerance of the noise transient is not itself a noise source
    floor = noise.transient(TT, [0.0], CODE_F, CODE_Z, float(COND["test_tone_hz"]), src, BAND, with_noise=False)
    assert floor.noise_rms_a[0] < 0.03 * idle_tt.rms_a


def test_streams_repeat_with_their_seed_and_differ_between_seeds(tmp_path):
    src = {"devices": {"e1a": {"s_w": 1e-27, "block": "sc", "sign": 0},
                       "lr": {"s_w": 4e-27, "block": "bias", "sign": 0}}}
    a = noise.streams(tmp_path / "a", src, 2e-3, seed=3)
    b = noise.streams(tmp_path / "b", src, 2e-3, seed=3)
    c = noise.streams(tmp_path / "c", src, 2e-3, seed=4)
    xa, xb, xc = (np.loadtxt(tmp_path / d / a["lr"]["file"]) for d in "abc")
    assert np.array_equal(xa, xb) and not np.array_equal(xa, xc)
    # the stream's PSD in band is the device's: white of s_w, so rms over the band ~ sqrt(s_w * 20 kHz)
    x = np.loadtxt(tmp_path / "a" / a["e1a"]["file"])[:, 1]
    assert np.std(x) == pytest.approx(math.sqrt(1e-27 * noise.STREAM_BW_HZ), rel=0.25)


def test_thd_search_refuses_a_grid_that_does_not_bracket_the_limit(monkeypatch):
    from ocfilter.benches import block
    monkeypatch.setattr(block, "thd", lambda pt, grid, *a, **k: [2.0] * len(grid))
    with pytest.raises(spice.SimulationError, match="does not bracket"):
        noise.max_input(TT, CODE_F, CODE_Z, 250.0, 1.0)
    # within the limit over the grid and every extension deck: still no bracket, an error (never the top)
    asked = []
    monkeypatch.setattr(block, "thd", lambda pt, grid, *a, **k: asked.append(tuple(grid)) or [0.1] * len(grid))
    with pytest.raises(spice.SimulationError, match="does not bracket"):
        noise.max_input(TT, CODE_F, CODE_Z, 250.0, 1.0)
    assert len(asked) == 1 + noise.THD_EXTENSIONS  # a bounded count of decks


@pytest.mark.parametrize("cross", [20.0, 100.0, 300.0])
def test_thd_search_extends_upward_until_it_brackets_the_limit(monkeypatch, cross):
    # THD ~ a^1.5 through 1 % at `cross` x I_X: beyond the base grid's 16 x, in the first or second extension
    from ocfilter.benches import block
    decks = []

    def thd(pt, grid, *a, **k):
        decks.append(tuple(grid))
        return [(g / cross) ** 1.5 for g in grid]
    monkeypatch.setattr(block, "thd", thd)
    a, grid = noise.max_input(TT, CODE_F, CODE_Z, 250.0, 1.0)
    assert a / P.i_x_a == pytest.approx(cross, rel=1e-6)  # log-log interpolation is exact on a power law
    assert decks[0] == noise.THD_GRID and len(decks) == 1 + (cross > noise.THD_GRID[-1]) + (cross > decks[1][-1])
    assert [g for g, _ in grid] == sorted(g for g, _ in grid) and grid[-1][1] > 1.0
    # the extension decks continue the base grid's own geometric step
    r = noise.THD_GRID[-1] / noise.THD_GRID[-2]
    assert decks[1][0] == pytest.approx(noise.THD_GRID[-1] * r, rel=1e-3)


def test_thd_search_up_stops_where_its_measure_stops():
    # the one upward search of both views (noise.search_up): a measure that answers nothing more (the
    # behavioural view's tables refuse the input) ends it; it never asks beyond THD_EXTENSIONS decks
    asked = []

    def measure(grid, deck):
        asked.append(deck)
        return [(a, 0.5) for a in deck if a < 40.0]  # nothing at or above 40 x I_X
    grid, thd = noise.search_up(noise.THD_GRID, [0.1] * len(noise.THD_GRID), 1.0, measure)
    assert grid[-1] < 40.0 and len(grid) == len(thd) and grid == sorted(grid)
    assert len(asked) == 2 and asked[1][0] >= 40.0  # the second deck found nothing it could measure
    with pytest.raises(spice.SimulationError, match="does not bracket"):
        noise.thd_limited(grid, thd, 1.0, "test")
    # above the limit at once: no deck asked
    asked.clear()
    assert noise.search_up((1.0, 2.0), [0.5, 1.5], 1.0, measure) == ([1.0, 2.0], [0.5, 1.5]) and asked == []


@pytest.mark.spice
def test_extracted_view_max_snr_within_1p5_db_of_the_transistor():
    # a check of the extraction (the views' agreement is held on the system view: tests/test_views_agreement.py).
    # Transistor: device-noise transient at its THD-limited input (at_point, as the main job measures it;
    # cached in-process). Extracted view: the transistor's own characteristic + the drawn devices' noise sized
    # from .noise at idle; what it tests is the rest: the THD-limited input the extraction finds and how the
    # noise grows with the class-AB signal. Measured (issue 14's design): tt 54.28 vs 54.34 dB
    # (ss -40 C 1.1 V 53.48 vs 52.58, ff 85 C 1.3 V 54.49 vs 54.32: `make noise`, reports/noise.md). Spread
    # (the design before issue 14): the transistor's stream seed 1, 2, 3 gave 45.41, 45.99, 45.44 dB at tt (one
    # 32 ms record, ~640 band bins: sigma ~0.3 dB); the behavioural view averages 4 records (sigma 0.08 dB)
    tr = noise.at_point(TT, snr_fracs=(1.0,))
    be = noise.behavioural_snr(TT)
    assert be["mapped"] > noise.MIN_MAPPED
    assert be["idle_noise_a"] == pytest.approx(tr["idle"].rms_a, rel=0.08)  # the calibration itself
    assert abs(be["snr_max_db"] - tr["snr_max_db"]) < 1.5, (be, tr["snr_max_db"])


def test_device_noise_map_must_cover_the_idle_noise():
    n = noise.IdleNoise(TT, BAND, np.zeros(1), np.zeros(1), 1e-11,
                        {("sc", "e1o"): (0.5e-11, 0.0), ("bias", "unknown"): (0.8e-11, 0.0)})
    with pytest.raises(ValueError, match="DEVICE_NOISE_MAP"):
        noise.device_noise_groups(n)


@pytest.mark.spice
def test_iz_experiment_on_the_transistor_follows_the_paper_and_the_behavioural_view():
    # Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 9/10 on the drawn block at two I_Z codes: e2's output noise falls as I_Z falls, e3's
    # rises; each within 3 dB of the behavioural view's (measured, issue 14's design, at codes 0/3/5/15: e2
    # 934/959/981/1205 vs 953/970/992/1205 pA, e3 183/78/64/36 vs 163/85/68/37 pA -- code 0, I_Z = 0.33 nA
    # under a 0.2 nA rms injection, is the furthest from small-signal on the transistor; before issue 14 it
    # was 599 vs 166 pA, and it stays out of the bar)
    from ocfilter.benches import iz_sweep

    codes = [3, 15]
    f0 = float(COND["test_tone_hz"])
    tr = iz_sweep.run(TT, CODE_F, f0=f0, band=BAND, codes=codes, cycles=6)
    be = iz_sweep.behavioural(CODE_F, codes, f0=f0, band=BAND, cycles=6)
    assert tr.e2_a[0] < tr.e2_a[1] and tr.e3_a[0] > tr.e3_a[1]
    for got, want in ((tr.e2_a, be.e2_a), (tr.e3_a, be.e3_a)):
        assert np.all(np.abs(20 * np.log10(got / want)) < 3.0), (got, want)
