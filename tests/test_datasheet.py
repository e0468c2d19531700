"""The main job runs end to end and its datasheet carries every figure of the spec."""
import re

import pytest

from ocfilter import datasheet, spec

pytestmark = pytest.mark.spice  # the main job runs the transistor view at tt


def test_main_job_writes_every_spec_figure_and_plot(tmp_path):
    out = tmp_path / "ds"
    datasheet.main(["--out", str(out)])
    text = (out / "ocfilter.md").read_text()
    _, figs = spec.load()
    for name in figs:
        row = [ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")]
        assert len(row) == 1, name
    # the behavioural column holds a number for every figure it can measure
    for name in ("fc_code0_hz", "fc_code31_hz", "dc_gain_db", "thd_pct", "snr_max_db", "dr_idle_db"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
        assert re.search(r"\d", row.split("|")[4]), row
    # the transistor TT column measures the noise figures too (benches.noise)
    for name in ("snr_max_db", "dr_idle_db"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |"))
        assert re.search(r"\d", row.split("|")[5]), row
    # the post-layout column (the drawn DAC): DNL/INL from its R+C extraction, area with the drawn DAC
    header = next(ln for ln in text.splitlines() if ln.startswith("| Figure |")).split("|")
    col = header.index(" Post-layout worst ")
    for name in ("dac_dnl_lsb", "dac_inl_lsb", "area_mm2"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")).split("|")
        assert re.search(r"\d", row[col]), row
    for name in ("dac_dnl_lsb", "dac_inl_lsb"):
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| `{name}` |")).split("|")
        assert figs[name].passes(float(row[col].split()[0])), row
    assert "![layout of ocf_dac](layout_ocf_dac.png)" in text
    for png in ("bode", "fc_vs_code", "thd_vs_amplitude", "snr_vs_input", "iz_tradeoff", "layout_ocf_dac"):
        assert (out / f"{png}.png").stat().st_size > 5000
    assert not (tmp_path / "ds.tmp").exists()
