"""Parameter file and spec file: loading, validation, clear errors."""
import pytest

from ocfilter import params, spec


def test_params_load_and_dac_laws():
    p = params.load()
    # MIM law of the combined library: 2 fF/um^2 * (W + 0.15)^2 * m
    assert p.c_int_f == pytest.approx(2e-15 * (p.mim_w_um + 0.15) ** 2 * p.mim_m)
    assert p.i_f(0) == pytest.approx(p.i_unit_a)
    assert p.i_f(31) == pytest.approx(32 * p.i_unit_a)
    assert p.i_z(15) == pytest.approx(16 * p.i_unit_a)
    assert len(p.i_f_codes) == 32 and len(p.i_z_codes) == 16


@pytest.mark.parametrize("code", [-1, 32, 1.5, "3", True])
def test_out_of_range_i_f_code_is_refused_by_name(code):
    with pytest.raises(ValueError, match="I_F DAC code"):
        params.load().i_f(code)


def test_out_of_range_i_z_code_is_refused():
    with pytest.raises(ValueError, match=r"I_Z DAC code 16 is out of range 0\.\.15"):
        params.load().i_z(16)


def _write(tmp_path, text):
    f = tmp_path / "p.toml"
    f.write_text(text)
    return f


def test_malformed_parameter_file(tmp_path):
    with pytest.raises(params.ParamError, match="malformed TOML"):
        params.load(_write(tmp_path, "[bias\ni_unit_a = 1"))


def test_missing_and_out_of_range_parameters(tmp_path):
    good = params.PARAMS_FILE.read_text()
    with pytest.raises(params.ParamError, match=r"missing \[integrator\] mim_w_um"):
        params.load(_write(tmp_path, good.replace("mim_w_um", "mim_other")))
    with pytest.raises(params.ParamError, match="mim_w_um = 40.0 is outside"):
        params.load(_write(tmp_path, good.replace("mim_w_um = 22.2", "mim_w_um = 40.0")))
    with pytest.raises(params.ParamError, match="mim_m must be an integer"):
        params.load(_write(tmp_path, good.replace("mim_m = 10", "mim_m = 10.5")))
    with pytest.raises(params.ParamError, match="not found"):
        params.load(tmp_path / "nope.toml")


def test_spec_has_every_line_of_the_release_1_table():
    cond, figs = spec.load()
    for name in ("fc_code0_hz", "fc_code31_hz", "dc_gain_db", "thd_pct", "snr_max_db", "dr_idle_db",
                 "dac_dnl_lsb", "dac_inl_lsb", "i_supply_a", "area_mm2"):
        assert name in figs
    assert figs["thd_pct"].maximum == 1.0 and figs["snr_max_db"].minimum == 57
    assert figs["dr_idle_db"].minimum == 65 and figs["i_supply_a"].maximum == 2e-6
    assert figs["area_mm2"].maximum == 0.02
    assert cond["temperature_c"] == {"minimum": -40, "typical": 27, "maximum": 85}


def test_spec_margin_sign():
    _, figs = spec.load()
    assert figs["dc_gain_db"].margin(0.2) == pytest.approx(0.3)
    assert figs["dc_gain_db"].margin(-0.7) == pytest.approx(-0.2)
    assert not figs["thd_pct"].passes(1.2) and figs["thd_pct"].passes(0.5)


def test_malformed_spec(tmp_path):
    f = tmp_path / "s.yaml"
    f.write_text("conditions: {}\nfigures:\n  x: {unit: dB}\n")
    with pytest.raises(spec.SpecError, match="figure 'x' lacks"):
        spec.load(f)
