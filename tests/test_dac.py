"""DAC linearity bench (ocfilter.benches.dac) and the Monte Carlo driver's input checks.
The spice tests run 3 small decks (one nominal, a 3-seed MC split over 2 decks, one seed again)."""

import pytest

from ocfilter import mc, params, spec, spice
from ocfilter.benches import dac


@pytest.fixture(scope="module")
def p():
    return params.load()


@pytest.fixture(scope="module")
def figs():
    return spec.load()[1]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return dac.linearity("tt", 27.0, 1.2, folder=tmp_path_factory.mktemp("dac_nom"))


@pytest.fixture(scope="module")
def mc3(tmp_path_factory):
    return dac.linearity("mc", 27.0, 1.2, seeds=[1, 2, 3], n_decks=2, folder=tmp_path_factory.mktemp("dac_mc"))


# --- pure Python -------------------------------------------------------------------------------------

def test_endpoint_definition():
    # ideal staircase plus a +0.25 LSB bump at code 2: INL there is +0.25, DNL +0.25 then -0.25
    lin = dac.endpoint([1.0, 2.0, 3.25, 4.0, 5.0])
    assert lin.lsb_a == pytest.approx(1.0)
    assert lin.inl == pytest.approx([0, 0, 0.25, 0, 0])
    assert lin.dnl == pytest.approx([0, 0.25, -0.25, 0])
    assert lin.dnl_worst == pytest.approx(0.25) and lin.monotonic
    assert not dac.endpoint([1.0, 2.5, 2.4, 4.0]).monotonic
    with pytest.raises(ValueError, match="not above"):
        dac.endpoint([2.0, 1.0])


def test_bad_inputs_are_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown corner 'xx'"):
        dac.prepare("xx", 27, 1.2, folder=tmp_path)
    with pytest.raises(ValueError, match="Monte Carlo"):
        dac.prepare("mc", 27, 1.2, folder=tmp_path)  # mc without seeds would seed from the PID
    with pytest.raises(ValueError, match="Monte Carlo"):
        dac.prepare("tt", 27, 1.2, seeds=[1], folder=tmp_path)
    with pytest.raises(ValueError, match="1..1000 seeds, got 0"):
        dac.check_seeds([])
    with pytest.raises(ValueError, match="1..1000 seeds"):
        dac.check_seeds(range(1, 1002))
    with pytest.raises(ValueError, match="seed 0"):
        dac.check_seeds([0, 1])
    with pytest.raises(ValueError, match="repeat"):
        dac.check_seeds([1, 1])
    with pytest.raises(ValueError, match="line drop"):
        dac.prepare("tt", 27, 1.2, v_drop=1.5, folder=tmp_path)
    with pytest.raises(SystemExit):
        mc.main(["--runs", "0"])


def test_spec_seeds_are_the_fixed_list():
    cond, _ = spec.load()
    assert mc.spec_seeds(cond) == list(range(1, 31))
    bad = dict(cond, monte_carlo=dict(cond["monte_carlo"], runs=29))
    with pytest.raises(spec.SpecError, match="runs"):
        mc.spec_seeds(bad)


def test_truncated_results_raise_naming_the_deck(tmp_path, p):
    job = dac.prepare("mc", 27, 1.2, seeds=[4, 5], n_decks=1, folder=tmp_path, p=p)
    deck, out = job.decks[0], job.outs[0]
    with pytest.raises(spice.SimulationError, match=str(deck)):
        dac.collect(job, p)  # not run: no results file
    # seed 4 complete, seed 5 cut short (as if its op had failed and the loop stopped)
    full = "".join(f"i(vif) = {c + 1}e-10\ni(viz) = {c % 16 + 1}e-10\ni(vix) = 2e-9\n" for c in range(32))
    out.write_text("seed 4\n" + full + "seed 5\n" + full[: len(full) // 2])
    with pytest.raises(spice.SimulationError, match=rf"{deck}.*seed 5 has 16 of 32"):
        dac.collect(job, p)
    out.write_text("seed 4\n" + full + "seed 5\n" + full)
    res = dac.collect(job, p)
    assert [r.seed for r in res.runs] == [4, 5] and res.worst("i_f", "inl") == pytest.approx(0)


# --- ngspice -----------------------------------------------------------------------------------------

@pytest.mark.spice
def test_nominal_within_spec_and_law(nominal, p, figs):
    (run,) = nominal.runs
    assert run.seed == 0
    for d, bits in (("i_f", p.i_f_bits), ("i_z", p.i_z_bits)):
        lin = getattr(run, d)
        assert len(lin.currents) == 2 ** bits and lin.monotonic
        assert figs["dac_dnl_lsb"].passes(lin.dnl_worst) and figs["dac_inl_lsb"].passes(lin.inl_worst)
        # I = i_unit*(code+1): the lines sit ~0.45 V above the reference diode's drain, so DIBL of the
        # L = 8 cells makes every current ~4 % high (params.toml: +3.7 %); 6 % leaves room, 2 % is a floor
        for c, i in enumerate(lin.currents):
            assert 1.02 < i / (p.i_unit_a * (c + 1)) < 1.06, (d, c, i)
    assert 1.02 < run.i_x_a / p.i_x_a < 1.06


@pytest.mark.spice
def test_mc_seeds_repeat_and_differ(mc3, tmp_path):
    assert [r.seed for r in mc3.runs] == [1, 2, 3]
    cur = {r.seed: r.i_f.currents + r.i_z.currents for r in mc3.runs}
    # different seeds: mismatch (1.8 % per unit cell) moves the currents by far more than solver noise
    for a, b in ((1, 2), (1, 3), (2, 3)):
        assert max(abs(x / y - 1) for x, y in zip(cur[a], cur[b])) > 1e-3
    # seed 3 ran second in its deck; alone (first after the library load) it must give the same draw
    again = dac.linearity("mc", 27.0, 1.2, seeds=[3], folder=tmp_path)
    assert again.runs[0].i_f.currents + again.runs[0].i_z.currents == pytest.approx(cur[3], rel=1e-9)
    # and mismatch does not break monotonicity at these seeds
    assert all(r.i_f.monotonic and r.i_z.monotonic for r in mc3.runs)
