"""Transistor-level benches on sky130A: the numbers the hand and behavioural views take from them."""
import os

import pytest

from ocfilter import params, spice
from ocfilter.benches import leakage, nfet_wi

pytestmark = pytest.mark.spice
P = params.load()


@pytest.fixture(scope="module")
def loop_sweep():
    return nfet_wi.run(p=P)


def test_parameter_file_n_matches_the_op_bench_at_the_loop_bias(loop_sweep):
    vgs, i_d = loop_sweep
    n_bench = nfet_wi.slope_factor(vgs, i_d, P.i_z())
    assert 1.2 < n_bench < 1.5  # weak inversion ("SKY130 toolchain facts for the log-domain filter", §2: 1.25-1.46 for nfet_lvt at pA-nA)
    assert P.n_loop == pytest.approx(n_bench, rel=0.015)


def test_parameter_file_ekv_fit_matches_the_bench(loop_sweep):
    n, i_spec = nfet_wi.fit_ekv(*loop_sweep)
    assert P.n_wi == pytest.approx(n, rel=0.01)
    assert P.i_spec_a == pytest.approx(i_spec, rel=0.05)


def test_parameter_file_noise_excess_matches_noise_bench():
    assert P.noise_excess == pytest.approx(nfet_wi.noise_excess(P.i_z(), p=P), rel=0.05)


def test_leakage_supports_the_device_placement_rules():
    res = leakage.run(corners=("ff",), temps=(85.0,))[("ff", 85.0)]
    # spec/rationale.md: pfet_01v8_lvt at L = 0.35 leaks far more than the whole block's budget per um
    assert res["pfet_01v8_lvt"] > 100e-9
    # the standard-Vt pfet mirrors and nfet DAC cells stay within 2 % and 5 % of the smallest unit current
    assert res["pfet_01v8"] * P.mirror_w_um < 0.02 * P.i_unit_a
    assert res["nfet_01v8"] * P.unit_w_um < 0.05 * P.i_unit_a


def test_missing_pdk_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.PdkError, match="PDK_ROOT is not set"):
        spice.pdk_lib()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spice.PdkError, match="not found at /nonexistent"):
        spice.pdk_lib()


def test_unknown_corner_is_named():
    with pytest.raises(ValueError, match="unknown corner 'typ'"):
        nfet_wi.run(corner="typ")


def test_failing_deck_raises_with_its_path(tmp_path):
    deck = spice.write_deck(tmp_path, "bad.cir", f'* bad\n.lib "{spice.pdk_lib()}" tt\n'
                            "XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.05\nVd d 0 1\nVg g 0 1\n.op\n.end\n")
    with pytest.raises(spice.SimulationError, match=str(deck)):
        spice.run([deck])
