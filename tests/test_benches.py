"""Transistor-level benches on sky130A: the numbers the hand and behavioural views take from them."""
import os
import re
from pathlib import Path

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


def _one_of_each_device(net: str) -> list[str]:
    """A deck body with one instance of every model the block's netlist uses, at its first instance's W/L,
    biased: nfets from 0, pfets from vdd, gate and drain at mid-supply; a MIM driven by an .ac source."""
    lines, seen = ["VDD vdd 0 1.2", "VM mid 0 0.6 AC 1"], set()
    for ln in net.splitlines():
        m = re.match(r"^X\S+ (.*?)sky130_fd_pr__(\w+) W=(\S+) L=(\S+)", ln)
        if not m or m.group(2) in seen:
            continue
        model, w, l_ = m.group(2), m.group(3), m.group(4)
        seen.add(model)
        k = len(seen)
        if model.startswith("cap_mim"):
            lines.append(f"XD{k} mid 0 sky130_fd_pr__{model} W={w} L={l_}")
        else:
            rail = "0" if model.startswith("nfet") else "vdd"
            lines.append(f"VD{k} d{k} mid 0")  # its drain current, read by the .op print
            lines.append(f"XD{k} d{k} mid {rail} {rail} sky130_fd_pr__{model} W={w} L={l_}")
    return lines


def test_a_decks_one_section_library_gives_the_kits_own_numbers(tmp_path):
    """spice.model_lib hands each deck a library of its corner's section alone (ngspice reads every section's
    includes of the file it is given); the numbers must be the kit's own. Every section the benches can ask
    for, one instance of every model of the block, .op and a 1 kHz .ac of the MIM: the text ngspice prints
    is the same to the last digit with the section alone as with the kit's combined library; the corners differ
    from one another (the section is what was loaded). Every deck has a fixed seed (the _mm sections draw
    mismatch); the mc section is run with mismatch on, as the Monte Carlo benches run it."""
    net = spice.render("ocfilter.spice.j2", p=P)
    body = _one_of_each_device(net)
    models = {re.search(r"sky130_fd_pr__(\w+)", ln).group(1) for ln in body if "sky130_fd_pr__" in ln}
    assert {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1"} <= models, models
    decks = []
    for sec in spice.KIT_SECTIONS:
        for which, lib in (("kit", spice.pdk_lib()), ("one", spice.model_lib(sec))):
            # a fixed seed for every section: the _mm sections draw mismatch, mc with MC_MM_SWITCH=1 as the benches
            mc = ([".param MC_MM_SWITCH=1"] if sec == "mc" else []) + [".option seed=7"]
            text = "\n".join([f"* {sec} {which}", f'.lib "{lib}" {sec}', *mc, *body, ".control", "op",
                              f"print all > {sec}_{which}_op.txt", "ac lin 1 1k 1k",
                              f"print i(vm) > {sec}_{which}_ac.txt", ".endc", ".end", ""])
            decks.append(spice.write_deck(tmp_path, f"lib_{sec}_{which}.cir", text))
    spice.run(decks, want_raw=False)
    out = {}
    for sec in spice.KIT_SECTIONS:
        for kind in ("op", "ac"):
            kit, one = ((tmp_path / f"{sec}_{w}_{kind}.txt").read_text() for w in ("kit", "one"))
            assert kit == one and len(kit.splitlines()) >= (len(body) if kind == "op" else 1), (sec, kind)
        out[sec] = (tmp_path / f"{sec}_one_op.txt").read_text()
    assert out["tt"] != out["ss"] != out["ff"] and out["tt"] != out["mc"]
    assert f".lib {spice.KIT_SECTIONS[0]}\n" in spice.model_lib(spice.KIT_SECTIONS[0]).read_text()


def test_a_composed_corner_is_its_fet_section_with_the_cap_file_swapped():
    kit = spice.pdk_lib().read_text()
    for fet in spice.FET_CORNERS:
        src = re.search(rf"^\.lib {fet}\n(.*?)^\.endl {fet}", kit, re.M | re.S).group(1)
        for mim in ("low", "high"):
            name = spice.corner_name(fet, mim)
            text = spice.model_lib(name).read_text()
            assert text.count(".lib ") == 1 and text.count(".endl ") == 1, name
            sec = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.M | re.S).group(1)
            want = [ln.replace("parameters_cap_nom.spice", f"parameters_cap_{mim}.spice") for ln in src.splitlines()]
            got = [re.sub(r'^\.include "(.*)"$', lambda m: ".include " + str(
                Path(m.group(1)).relative_to(spice.pdk_lib().parent)), ln) for ln in sec.splitlines()]
            assert got == want, name
