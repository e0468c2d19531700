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
        params.load(_write(tmp_path, good.replace("mim_m = 22", "mim_m = 22.5")))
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


def test_the_fc_range_is_the_specification_tables():
    # the table asks for a cutoff range of 100 Hz to 5 kHz: the lowest code at or below 100 Hz, the highest at
    # or above 5 kHz, over every condition the spec names; no limit of the table is eased
    cond, figs = spec.load()
    lo, hi = figs["fc_code0_hz"], figs["fc_code31_hz"]
    assert (lo.minimum, lo.maximum) == (None, 100) and (hi.minimum, hi.maximum) == (5000, None)
    for f in (lo, hi):
        assert f.original == "fc range 100 Hz to 5 kHz" and f.project is None
        assert set(f.over) == {"corners", "supply_v", "temperature_c", "monte_carlo"}
    assert figs["dc_gain_db"].minimum == -0.5 and figs["dc_gain_db"].maximum == 0.5
    assert figs["dac_dnl_lsb"].maximum == 0.5 and figs["dac_inl_lsb"].maximum == 1.0
    # fc_step is the project's line, its +-15 % unmoved, and it says why it is held
    st = figs["fc_step"]
    assert st.original is None and st.project and (st.minimum, st.maximum) == (-15, 15)
    for name, fig in figs.items():
        assert (fig.original is None) == (name == "fc_step"), name


def _spec_with(tmp_path, edit):
    import yaml
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    edit(data)
    f = tmp_path / "s.yaml"
    f.write_text(yaml.safe_dump(data))
    return f


def test_a_revised_limit_or_a_line_without_its_origin_is_refused(tmp_path):
    def revised(d):
        d["figures"]["fc_code0_hz"]["revised"] = "eased"
    def brief(d):
        d["figures"]["thd_pct"]["brief"] = d["figures"]["thd_pct"].pop("original")
    def orphan(d):
        d["figures"]["fc_step"].pop("project")
    def both(d):
        d["figures"]["thd_pct"]["project"] = "p"
    def typed_code(d):
        d["conditions"]["fc_setting"]["i_f_code"] = 5
    for edit, match in ((revised, "never revised"), (brief, "never revised"), (orphan, "no `project:` reason"),
                        (both, "of the table .* and of the project"), (typed_code, "derived")):
        with pytest.raises(spec.SpecError, match=match):
            spec.load(_spec_with(tmp_path, edit))


def test_the_1khz_setting_is_derived_from_the_designs_law():
    cond, _ = spec.load()
    p = params.load()
    assert cond["fc_setting"] == {"fc_hz": 1000, "i_z_code": 5}
    code_f, code_z = spec.setting(cond, p)
    assert (code_f, code_z) == (5, 5) and p.fc_law_hz(code_f) == pytest.approx(1000.0)
    # the law follows the DAC: fc_law / I_F is one constant over the codes
    assert {round(p.fc_law_hz(k) / p.i_f(k)) for k in p.i_f_codes} == {round(p.fc_lsb_hz / p.i_unit_a)}
    # another law, another code: nearest to 1 kHz on it (100 Hz per unit: code 9; 300 Hz: 1200 vs 900 -> code 2)
    assert spec.setting(cond, p.replace(fc_lsb_hz=100.0))[0] == 9
    assert spec.setting(cond, p.replace(fc_lsb_hz=300.0))[0] == 2
    with pytest.raises(ValueError, match="I_Z DAC code 16"):
        spec.setting(dict(cond, fc_setting={"fc_hz": 1000, "i_z_code": 16}), p)
