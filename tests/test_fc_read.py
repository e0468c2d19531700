"""fc is the -3 dB point relative to the pass band (the gain at 1 Hz), not at an absolute -3 dB: read on a
recorded .ac response of the transistor bench (tests/cases/fc_response_ss_caphigh_-40C_1.1V.txt, I_F codes 0,
5, 31 at ss with the large MIM, -40 C, 1.1 V, where the pass-band gain is +0.11 dB; written by `make cases`)."""
import math
from pathlib import Path

import numpy as np
import pytest

from ocfilter import spice
from ocfilter.benches import block
from ocfilter.model import measure

CASE = Path(__file__).parent / "cases" / "fc_response_ss_caphigh_-40C_1.1V.txt"


def _absolute(f, m):
    """The old reading (-3.0103 dB absolute), to show what the planted offset would do to it (nan where a
    response starts under -3 dB: no reading at all)."""
    try:
        return measure.f3db_hz(f, m, ref_db=0.0)
    except ValueError:
        return math.nan


@pytest.fixture(scope="module")
def resp():
    return block.read_response(CASE, 3, "recorded case")


def test_the_recorded_response_reads_relative_to_its_pass_band(resp):
    f = resp[:, 0]
    assert f[0] == 1.0
    fc = [measure.f3db_hz(f, resp[:, k]) for k in (1, 2, 3)]
    gain = resp[0, 1:]
    assert all(0.10 < g < 0.12 for g in gain)  # the +0.11 dB of this corner
    assert fc == sorted(fc) and 140 < fc[0] < 155 and 4000 < fc[2] < 4150
    # the absolute reading is later by the gain's share of the slope (~+2.5 % here), the relative one is not
    for k, x in zip((1, 2, 3), fc):
        assert _absolute(f, resp[:, k]) / x - 1 == pytest.approx(0.025, abs=0.01)


@pytest.mark.parametrize("offset_db", [+4.46, -4.46, +0.11])
def test_a_gain_offset_planted_on_the_recorded_response_leaves_fc_where_it_was(resp, offset_db):
    f = resp[:, 0]
    for k in (1, 2, 3):
        fc = measure.f3db_hz(f, resp[:, k])
        planted = resp[:, k] + offset_db           # a gain error (E1O at 2 x W gave +4.46 dB)
        assert measure.f3db_hz(f, planted) == pytest.approx(fc, rel=1e-12)
        # the absolute reading moves with the offset: a bench that went back to it fails here
        a = _absolute(f, planted)
        assert math.isnan(a) or abs(a / fc - 1) > (0.4 if abs(offset_db) > 1 else 0.02)
        assert math.isnan(a) == (offset_db < -3)


def test_the_reading_interpolates_in_log_frequency_and_refuses_a_response_without_a_corner():
    f = np.geomspace(1, 1e5, 201)
    for fc in (100.0, 1000.0, 5000.0):
        for g in (-2.0, 0.0, 3.0):
            m = g - 10 * np.log10(1 + (f / fc) ** 2)   # first-order low-pass with a gain
            assert measure.f3db_hz(f, m) == pytest.approx(fc, rel=2e-3)
    with pytest.raises(ValueError, match="never falls"):
        measure.f3db_hz(f, np.zeros_like(f))
    with pytest.raises(ValueError, match="no pass band"):
        measure.f3db_hz(f, -10 * np.log10(1 + (f / 0.1) ** 2), ref_db=0.0)
    with pytest.raises(ValueError, match="rising"):
        measure.f3db_hz(f[::-1], np.zeros_like(f))
    with pytest.raises(ValueError, match="finite"):
        measure.f3db_hz(f, np.full_like(f, math.nan))


def test_a_missing_garbled_or_truncated_response_is_an_error(tmp_path):
    text = CASE.read_text()
    with pytest.raises(spice.SimulationError, match="wrote no response"):
        block.read_response(tmp_path / "none.txt", 3, "d")
    bad = tmp_path / "bad.txt"
    bad.write_text(text.replace("mag3", "mag9"))
    with pytest.raises(spice.SimulationError, match="columns"):
        block.read_response(bad, 3, "d")
    lines = text.splitlines()
    bad.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]))
    with pytest.raises(spice.SimulationError, match="unparsable"):
        block.read_response(bad, 3, "d")
    bad.write_text("\n".join(lines[:2]))
    with pytest.raises(spice.SimulationError, match="truncated"):
        block.read_response(bad, 3, "d")
    bad.write_text("\n".join(lines[:60] + [" ".join(lines[60].split()[:2])]))
    with pytest.raises(spice.SimulationError, match="truncated"):
        block.read_response(bad, 3, "d")


def test_the_bench_refuses_when_its_two_readings_disagree(resp):
    fc = block.fc_of(resp, 2, measure.f3db_hz(resp[:, 0], resp[:, 2]) * 1.001, "d")
    assert fc == measure.f3db_hz(resp[:, 0], resp[:, 2])
    with pytest.raises(spice.SimulationError, match="apart"):
        block.fc_of(resp, 2, fc * 1.01, "d")
    with pytest.raises(spice.SimulationError, match="apart"):
        block.fc_of(resp, 2, fc / 1.01, "d")
