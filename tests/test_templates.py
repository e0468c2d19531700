"""The rendered block netlist has the structure the templates promise (issue 14's levers): every translinear
cell's forced (A) device cascoded between its drain and the tail gate, the quiet bias's units, the three
reference filters on the nodes that keep fc, and issue 23's uniform scale (core_m) of everything outside the
DAC. Pure text checks of spice.render (no ngspice)."""
import re

import pytest

from ocfilter import params, spice

P = params.load()
# (block subcircuit, A device, the forced node = its tail's gate, the A device's m)
A_DEVICES = [("ocf_splitter", "S1A", "ix1", 1), ("ocf_splitter", "S2A", "ix2", 1),
             ("ocf_divider", "KA", "if_in", 1), ("ocf_divider", "D1A", "dd1", P.ik_ratio),
             ("ocf_divider", "D2A", "dd2", P.ik_ratio),
             ("ocf_sinhcosh", "E1A", "iz1", P.quiet_m), ("ocf_sinhcosh", "E2A", "iz2", P.quiet_m)]


def _blocks(p):
    out, cur = {}, None
    for ln in spice.render("ocfilter.spice.j2", p=p).splitlines():
        if ln.startswith(".subckt"):
            cur = ln.split()[1]
            out[cur] = {}
        elif ln.startswith(".ends"):
            cur = None
        elif cur and ln.startswith("X"):
            f = ln.split()
            m = re.search(r"\bm=(\d+)", ln)
            out[cur][f[0][1:]] = (f[1:5] if "fet" in ln else f[1:3], int(m.group(1)) if m else 1, ln)
    return out


@pytest.mark.parametrize("blk,a,forced,m", A_DEVICES, ids=[a for _, a, _, _ in A_DEVICES])
def test_every_a_device_is_cascoded_into_its_tail_gate(blk, a, forced, m):
    assert P.a_casc == 1
    b = _blocks(P)[blk]
    (d, g, s, _), ma, _ = b[a]
    (kd, kg, ks, _), mk, kline = b[a + "K"]
    assert ma == m * P.core_m and mk == m * P.core_m  # the cascode has the A device's m: its source sits where the B drains sit
    assert (kd, kg, ks) == (forced, "vcn", d) and d != forced
    assert f"W={P.casc_w_um}" in kline and f"L={P.casc_l_um}" in kline
    # the forced node is still the tail's gate
    assert any(v[0][1] == forced and v[0][2] == "vss" for k, v in b.items() if k.endswith("T") and len(v[0]) == 4)
    # without a_casc the A device drives the forced node directly and no cascode is drawn
    b0 = _blocks(P.replace(a_casc=0))[blk]
    assert b0[a][0][0] == forced and a + "K" not in b0


def test_quiet_bias_units_and_reference_filters():
    b = _blocks(P)
    bias = b["ocf_bias"]
    assert P.quiet_m > 1
    for dev in ("LR", "BZ1", "BZ2", "BZ3"):
        assert bias[dev][1] == P.quiet_m * P.core_m, dev
    assert bias["BZD"][1] == P.core_m  # the line's diode stays one unit: the feeds are quiet_m x I_Z
    # each filter a pfet_01v8 accumulation capacitor: gate on the higher node, drain, source and n-well on the lower
    for name, hi, lo, fingers in (("CFZ", "vdd", "iz_line", P.filt_z_m), ("CFR", "vr", "lift", P.filt_r_m),
                                  ("CFX", "vx", "lift", P.filt_x_m)):
        nodes, m, line = bias[name]
        assert nodes == [lo, hi, lo, lo] and m == fingers * P.core_m, name
        assert "sky130_fd_pr__pfet_01v8 " in line and f"W={P.filt_w_um}" in line and f"L={P.filt_l_um}" in line
    assert set(k for k in _blocks(P.replace(filt_r_m=0))["ocf_bias"] if k.startswith("CF")) == {"CFZ", "CFX"}
    assert not any(k.startswith("CF") for k in _blocks(P.replace(filt_z_m=0, filt_r_m=0, filt_x_m=0))["ocf_bias"])


def _unit_counts(p):
    """{(block, device): m} of every device line, and the integrating capacitor's cell count."""
    return {(blk, k): v[1] for blk, devs in _blocks(p).items() for k, v in devs.items()}


@pytest.mark.parametrize("k", [2, 3])
def test_core_m_scales_every_device_outside_the_dac_and_nothing_in_it(k):
    one, scaled = _unit_counts(P.replace(core_m=1)), _unit_counts(P.replace(core_m=k))
    assert one.keys() == scaled.keys()
    outside = [key for key in one if key[0] not in ("ocf_dac", "ocfilter")]
    assert len(outside) > 80 and any(key[1].startswith("CC") for key in outside)  # compensation MIMs too
    for key in one:
        want = one[key] if key[0] in ("ocf_dac", "ocfilter") else one[key] * k
        assert scaled[key] == want, key
    # the integrating capacitor is the parameter file's own count (set at core_m x 10 cells), not rescaled
    assert scaled[("ocfilter", "C")] == one[("ocfilter", "C")] == P.mim_m
