"""What the README's opening says of the transistor view, held to the netlist the product renders
(spice.render("ocfilter.spice.j2", p=params.load()): the block netlist every bench includes) and the bias
filters' capacitances to the bench that measures them (block.filter_caps), so the description cannot go stale
(issue 34: it said "MIM filters (5 pF each)" for three pfet_01v8 MOS capacitors of 20.0, 9.66 and 4.14 pF, and
"W/L 4/2" for every loop device while KA and LC are 16/2).

The opening's words are read, not copied here: each claim is found by its phrase and compared with the netlist.
A claim whose phrase can no longer be found is a failure (the sentence was rewritten: this reader is rewritten
with it). Which devices are the loop, forced-side and compensation devices is read from the templates' macro
calls (dev.loop, dev.adev, dev.comp), not listed here.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from ocfilter import params, spec, spice
from ocfilter.benches import block
from ocfilter.benches import harness as h
from ocfilter.layout import filtcap
from ocfilter.opt import area
from ocfilter.points import Point

REPO = Path(__file__).resolve().parents[1]
TEMPLATES = REPO / "ocfilter" / "templates"
CASE = yaml.safe_load((Path(__file__).parent / "fixtures" / "c-readme-bias-filters" / "case.yaml").read_text())
BEFORE = Path(__file__).parent / "cases" / "readme" / "opening_before_issue34.md"
P = params.load()
# a stated capacitance against the bench: three digits leave < 0.5 %; 2 % still catches a value of another
# filter (the closest two differ 2.1 x), a factor of 2 and another corner (ff 85 C is ~35 % lower)
C_REL_TOL = 0.02
KIT = "sky130_fd_pr__"


# ---- the opening, read ----------------------------------------------------------------------------------

def opening(text: str) -> str:
    """The README's opening: its first paragraph that is not a heading or a comment, lines joined."""
    for para in re.split(r"\n\s*\n", text):
        para = re.sub(r"<!--.*?-->", "", para, flags=re.S).strip()
        if para and not para.startswith("#"):
            return " ".join(para.split())
    return ""


HELD = re.compile(r"the references (?P<nodes>\w+(?:, \w+)* and \w+) are held by (?P<kind>[\w-]+) filters")
DETAIL = re.compile(r"are held by [\w-]+ filters, (?P<model>\w+) in accumulation of W/L (?P<w>[\d.]+)/(?P<l>[\d.]+) µm, "
                    r"the gate on the higher node \((?P<items>[^()]*)\)")
ITEM = re.compile(r"(X\w+): gate (\w+), low node (\w+), (\d+) fingers?, ([\d.]+) pF")
WHERE = re.compile(r"C at (?P<khz>[\d.]+) kHz, each alone at the voltages the block's op gives its nodes at "
                   r"(?P<corner>\w+) (?P<temp>-?[\d.]+) °C (?P<vdd>[\d.]+) V, the 1 kHz setting: `make sim`, "
                   r"design `(?P<design>[0-9a-f]{12})`, (?P<date>\d{4}-\d\d-\d\d)")
LOOP = re.compile(r"the loop devices are (?P<model>\w+) W/L (?P<w>[\d.]+)/(?P<l>[\d.]+)"
                  r"(?:, but for (?P<but>[^.]+?) at (?P<bw>[\d.]+)/(?P<bl>[\d.]+))?\.")
QUIET = re.compile(r"the I_Z log diode (?P<diode>[A-Z]\w*) and the sinh cells' forced sides (?P<a1>[A-Z]\w*) and "
                   r"(?P<a2>[A-Z]\w*) are `quiet_m` units \(of `core_m` fingers\) at `quiet_m` × I_Z")
CASC = "every translinear cell's forced (A) device is cascoded like its outputs"
INTEGRATING = re.compile(r"\b(one|two|three) integrating MIM capacitors?\b")
WORDS = {"one": 1, "two": 2, "three": 3}


@dataclass(frozen=True)
class Net:
    """The rendered netlist, as the claims need it."""
    fets: dict      # instance (XCFZ) -> (model without the kit prefix, (d, g, s, b) as the top cell names them, W, L, m)
    mims: dict      # instance -> its two nets as its subcircuit names them
    filters: list   # layout.filtcap.filters (empty if it refused the netlist: refused says why)
    refused: str
    n_moscaps: int  # every MOS capacitor of the netlist (opt.area.devices_of), the filters or not


def read_net(text: str) -> Net:
    lines = {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].startswith("X") and any(t.startswith(KIT) for t in w):
            if w[0].upper() in lines:
                raise ValueError(f"two devices named {w[0].upper()}: the claims could not tell them apart")
            lines[w[0].upper()] = w
    fets = {}
    for _inst, name, model, nets in h.device_nets(text):
        if "fet" in model:
            size = dict(t.split("=", 1) for t in lines["X" + name.upper()] if t[:2] in ("W=", "L=", "m="))
            fets["X" + name.upper()] = (model[len(KIT):], nets, float(size["W"]), float(size["L"]),
                                        float(size.get("m", 1)))
    mims = {x: tuple(w[1:3]) for x, w in lines.items() if w[3].startswith(KIT + "cap_mim")}
    try:
        fs, refused = filtcap.filters(text), ""
    except filtcap.PlanError as exc:
        fs, refused = [], str(exc)
    return Net(fets, mims, fs, refused, len(area.devices_of(text).moscaps))


def template_names(macro: str) -> list[str]:
    """The instance names the templates give a device macro (dev.loop('LX', ...) -> LX), every template."""
    out = []
    for f in sorted(TEMPLATES.glob("*.j2")):
        out += re.findall(rf"dev\.{macro}\('(\w+)'", f.read_text())
    return out


# ---- each claim against the netlist ---------------------------------------------------------------------

def filter_mismatches(text: str, net: Net, measured: dict | None, design: str, where: dict) -> list[str]:
    """The bias filters' sentence against the netlist: the kind, the device and its W/L, each filter's gate,
    low node and fingers, the named references, each C against measured ({instance: F}, the bench at the
    condition the sentence names) and the run it names (design and condition: where = dict(corner, temp,
    vdd, khz) of the bench). Empty: the sentence is true of the netlist."""
    out = []
    held = HELD.search(text)
    if not held:
        return ["the opening no longer says which filters hold the references ('the references ... are held by ... filters')"]
    nodes = re.split(r", | and ", held.group("nodes"))
    caps = {f"XCF{f.name}": f for f in net.filters}
    if net.refused:
        out.append(f"the netlist's filters cannot be read: {net.refused}")
    if net.n_moscaps != len(caps):
        out.append(f"the netlist holds {net.n_moscaps} MOS capacitors, {len(caps)} of them filters the opening can state")
    mim_nodes = {n for nets in net.mims.values() for n in nets}
    on_mim = [n for n in nodes if n in mim_nodes]
    kind = held.group("kind")
    if kind == "MIM" and not on_mim:
        out.append(f"the opening says MIM filters on {', '.join(nodes)}; the netlist holds no MIM there "
                   f"(its filters are MOS capacitors: {', '.join(caps) or 'none'})")
    elif kind == "MOS-capacitor" and on_mim:
        out.append(f"the opening says MOS-capacitor filters; the netlist holds a MIM on {', '.join(on_mim)}")
    elif kind not in ("MIM", "MOS-capacitor"):
        out.append(f"the opening's filter kind {kind!r} is neither MIM nor MOS-capacitor")
    for n in nodes:
        if not any(n in (c.gate, c.low) for c in caps.values()) and n not in mim_nodes:
            out.append(f"the opening says {n} is held by a filter; no capacitor of the netlist is on {n}")
    for x, c in caps.items():
        if c.gate not in nodes and c.low not in nodes:
            out.append(f"{x} filters {c.gate}/{c.low}, neither of which the opening names as held")
    detail = DETAIL.search(text)
    if not detail:
        return out + ["the opening does not state the filters as the netlist holds them (device, W/L, and each "
                      "filter's gate, low node, fingers and pF)"]
    items = {m.group(1): m for m in ITEM.finditer(detail.group("items"))}
    for x in sorted(set(caps) - set(items)):
        out.append(f"{x} is a MOS capacitor of the netlist the opening does not state")
    for x in sorted(set(items) - set(caps)):
        out.append(f"the opening states {x}, which is not a MOS capacitor of the netlist")
    for x in sorted(set(items) & set(caps)):
        c, it = caps[x], items[x]
        if filtcap.KIND != detail.group("model"):
            out.append(f"{x} is {filtcap.KIND}, the opening says {detail.group('model')}")
        if (c.w, c.l) != (float(detail.group("w")), float(detail.group("l"))):
            out.append(f"{x} is W/L {c.w:g}/{c.l:g} µm, the opening says {detail.group('w')}/{detail.group('l')}")
        if (it.group(2), it.group(3)) != (c.gate, c.low):
            out.append(f"{x} has its gate on {c.gate} and its low node {c.low}, the opening says {it.group(2)} and {it.group(3)}")
        if int(it.group(4)) != c.n:
            out.append(f"{x} has {c.n} fingers, the opening says {it.group(4)}")
        stated = float(it.group(5)) * 1e-12
        got = (measured or {}).get(x)
        if got is None:
            out.append(f"{x}: the bench gave no capacitance to hold the opening's {it.group(5)} pF to")
        elif abs(stated / got - 1) > C_REL_TOL:
            out.append(f"{x} measures {got * 1e12:.3g} pF, the opening says {it.group(5)} pF "
                       f"(tolerance {100 * C_REL_TOL:g} %)")
    run = WHERE.search(text)
    if not run:
        return out + ["the opening does not say where the filters' C is measured (frequency, condition, "
                      "`make sim`, design, date)"]
    if run.group("design") != design:
        out.append(f"the filters' C is of design {run.group('design')}, this design is {design}: run `make sim` again")
    if run.group("corner") != where["corner"]:
        out.append(f"the opening measures the filters at corner {run.group('corner')}, the bench at {where['corner']}")
    for k in ("temp", "vdd", "khz"):
        if float(run.group(k)) != where[k]:
            out.append(f"the opening measures the filters at {k} {run.group(k)}, the bench at {where[k]:g}")
    return out


def loop_mismatches(text: str, net: Net) -> list[str]:
    """'the loop devices are <model> W/L w/l[, but for ... NAMES ... at w'/l']' against every device the
    templates make with dev.loop or dev.adev."""
    m = LOOP.search(text)
    if not m:
        return ["the opening no longer states the loop devices ('the loop devices are <model> W/L w/l')"]
    but = set(re.findall(r"\b([A-Z][A-Z0-9]+)\b", m.group("but") or ""))
    names = template_names("loop") + template_names("adev")
    out = [f"the opening's exception {b} is not a loop device" for b in sorted(but - set(names))]
    if len(names) < 10:
        out.append(f"only {len(names)} loop devices found in the templates")
    for n in names:
        x = "X" + n
        if x not in net.fets:
            out.append(f"the templates' loop device {n} is not in the netlist")
            continue
        model, _nets, w, l_, _m = net.fets[x]
        want = (m.group("bw"), m.group("bl")) if n in but else (m.group("w"), m.group("l"))
        if model != m.group("model") or (w, l_) != tuple(float(v) for v in want):
            out.append(f"{n} is {model} W/L {w:g}/{l_:g}, the opening says {m.group('model')} {want[0]}/{want[1]}")
    return out


def quiet_mismatches(text: str, net: Net, p: params.Params) -> list[str]:
    """The I_Z log diode and the sinh cells' forced sides named in the opening: each quiet_m x core_m fingers, and
    fed by iz_line's mirror at quiet_m x its diode (the pfet whose gate and drain are iz_line)."""
    m = QUIET.search(text)
    if not m:
        return ["the opening no longer names the quiet bias's devices ('the I_Z log diode X and the sinh cells' "
                "forced sides Y and Z are `quiet_m` units (of `core_m` fingers) at `quiet_m` × I_Z')"]
    out = []
    diode = [x for x, (mod, nets, *_s) in net.fets.items() if nets[0] == nets[1] == "iz_line" and mod.startswith("pfet")]
    if len(diode) != 1:
        return out + [f"iz_line has {len(diode)} diode-connected pfets, not one"]
    m_diode = net.fets[diode[0]][4]
    for n in (m.group("diode"), m.group("a1"), m.group("a2")):
        x = "X" + n
        if x not in net.fets:
            out.append(f"the opening's {n} is not a device of the netlist")
            continue
        mod, (d, _g, _s, _b), _w, _l, mm = net.fets[x]
        if mm != p.quiet_m * p.core_m:
            out.append(f"{n} has m = {mm:g}, not quiet_m x core_m = {p.quiet_m * p.core_m}")
        # the nets its current is forced from: its drain, or its cascode's drain (a device whose source is it)
        fed = {d} | {nets[0] for y, (_mo, nets, *_r) in net.fets.items() if nets[2] == d and y != x}
        feed = sum(f[4] for y, f in net.fets.items() if f[1][1] == "iz_line" and f[1][0] in fed and y != diode[0])
        if feed != p.quiet_m * m_diode:
            out.append(f"{n} is fed {feed:g}/{m_diode:g} x I_Z from iz_line's mirror, not quiet_m = {p.quiet_m}")
    return out


def casc_mismatches(text: str, net: Net) -> list[str]:
    """'every translinear cell's forced (A) device is cascoded like its outputs': each device the templates make
    with dev.adev has a cascode (nfet, gate vcn, source on its drain) of its own m."""
    if CASC not in text:
        return [f"the opening no longer says '{CASC}'"]
    out, names = [], template_names("adev")
    if not names:
        out.append("no forced (A) device found in the templates")
    for n in names:
        x = "X" + n
        if x not in net.fets:
            out.append(f"the forced device {n} is not in the netlist")
            continue
        d, mm = net.fets[x][1][0], net.fets[x][4]
        if not any(f[1][1] == "vcn" and f[1][2] == d and f[4] == mm and y != x for y, f in net.fets.items()):
            out.append(f"the forced device {n} has no cascode (gate vcn, source on its drain {d}, m = {mm:g})")
    return out


def mim_mismatches(text: str, net: Net) -> list[str]:
    """'one integrating MIM capacitor': the MIMs of the netlist that the templates do not make as compensation
    (dev.comp), counted."""
    m = INTEGRATING.search(text)
    if not m:
        return ["the opening no longer counts the integrating MIM capacitors"]
    comp = {"XCC" + n for n in template_names("comp")}
    integ = sorted(set(net.mims) - comp)
    if len(integ) != WORDS[m.group(1)]:
        return [f"the opening says {m.group(1)} integrating MIM capacitor(s); the netlist has {len(integ)} "
                f"outside the compensation: {', '.join(integ) or 'none'}"]
    return []


def mismatches(readme: str, net_text: str, p: params.Params, measured: dict | None, design: str, where: dict) -> list[str]:
    text, net = opening(readme), read_net(net_text)
    return (filter_mismatches(text, net, measured, design, where) + loop_mismatches(text, net)
            + quiet_mismatches(text, net, p) + casc_mismatches(text, net) + mim_mismatches(text, net))


# ---- today's README, netlist and bench -------------------------------------------------------------------

COND, _ = spec.load()
TT = Point("tt", float(COND["temperature_c"]["typical"]), float(COND["supply_v"]["typical"]))
WHERE_TT = dict(corner=TT.corner, temp=TT.temp_c, vdd=TT.vdd_v, khz=block.FILTER_F_HZ / 1e3)
README = (REPO / "README.md").read_text()
NET = spice.render("ocfilter.spice.j2", p=P)


@pytest.fixture(scope="module")
def filters():
    """block.filter_caps at tt, the spec's typical temperature and supply, the spec's 1 kHz setting."""
    return block.filter_caps(TT, *spec.setting(COND, P), P)


@pytest.fixture(scope="module")
def measured(filters):
    return {f.name: f.c_ac_f for f in filters}


def _check(readme=README, net=NET, p=P, measured=None, design=None):
    return mismatches(readme, net, p, measured, design or spice.design_id(), WHERE_TT)


def test_the_readme_opening_is_true_of_the_rendered_netlist_and_the_bench(measured):
    assert _check(measured=measured) == []


def test_the_filters_capacitance_two_ways_and_against_the_kits_density(filters):
    """The bench's C from the .ac current against the model's cgg at the .op (another analysis, same bias), and
    per gate area against the toolchain facts' pfet_01v8 accumulation density at tt, 6.9-7.1 fF/um^2
    ("SKY130 toolchain facts for the log-domain filter", sec. 11): a factor of 2 or a swap fails either."""
    assert [f.name for f in filters] == ["XCFZ", "XCFR", "XCFX"]
    for f in filters:
        assert f.c_ac_f == pytest.approx(f.c_op_f, rel=0.01), f.name
        density = f.c_ac_f / (f.filt.w * f.filt.l * f.filt.n) * 1e15  # fF/um^2
        assert 6.5 < density < 7.5, (f.name, density)
    # the largest filter is iz_line's, the smallest vx's: read in both orders
    by_c = sorted(filters, key=lambda f: f.c_ac_f)
    assert [f.name for f in by_c] == ["XCFX", "XCFR", "XCFZ"]
    assert max(filters, key=lambda f: f.c_ac_f).name == "XCFZ" and min(filters, key=lambda f: f.c_ac_f).name == "XCFX"


# ---- the case c-readme-bias-filters (tests/fixtures, as given) ------------------------------------------

def _matches(case_line: str, line: str) -> bool:
    head, _, tail = case_line.partition(" ... ")
    return line.startswith(head + " ") and (not tail or line.endswith(" " + tail))


def test_the_case_lists_what_the_netlist_holds():
    lines = [ln.strip() for ln in NET.splitlines()]
    for case_line in CASE["netlist_lines"]:
        assert sum(_matches(case_line, ln) for ln in lines) == 1, case_line
    named = re.findall(r"\b(X\w+)", " ".join(CASE["mims_in_netlist"]))
    assert sorted(named) == sorted(read_net(NET).mims)


def test_the_case_catches_the_opening_it_was_found_on(measured):
    """The opening as it stood: MIM filters of 5 pF each, and W/L 4/2 for every loop device."""
    got = _check(readme=BEFORE.read_text(), measured=measured)
    assert any("says MIM filters on iz_line, vr, vx" in g and "XCFZ, XCFR, XCFX" in g for g in got), got
    assert any("does not state the filters" in g for g in got), got
    assert sorted(g for g in got if g.startswith(("KA ", "LC "))) == ["KA is nfet_01v8_lvt W/L 16/2, the opening says nfet_01v8_lvt 4/2",
                                                                "LC is nfet_01v8_lvt W/L 16/2, the opening says nfet_01v8_lvt 4/2"]


def test_the_case_lines_fed_to_the_reader_give_its_three_filters():
    """The case's three lines, in the subcircuit they sit in, read as the filters (layout.filtcap.filters) with the
    case's sizes."""
    body = "\n".join(ln.replace(" ... ", " ") for ln in CASE["netlist_lines"])
    text = f".subckt {filtcap.SUBCKT} iz_line vr vx lift vdd\n{body}\n.ends\n"
    assert [(f.name, f.gate, f.low, f.n, f.w, f.l) for f in filtcap.filters(text)] == [
        ("Z", "vdd", "iz_line", 28, 10, 10), ("R", "vr", "lift", 14, 10, 10), ("X", "vx", "lift", 6, 10, 10)]


# ---- the reader fails where the words and the netlist part -------------------------------------------------

OPEN = opening(README)


def _open_with(old: str, new: str) -> str:
    assert OPEN.count(old) == 1, old
    return OPEN.replace(old, new)


def _stated_pf() -> dict:
    return {m.group(1): m.group(5) for m in ITEM.finditer(DETAIL.search(OPEN).group("items"))}


PF = _stated_pf()


@pytest.mark.parametrize("name", ["XCFZ", "XCFR", "XCFX"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_filters_capacitance_just_past_the_tolerance_fails_alone_and_just_inside_passes(measured, name, sign):
    stated = float(PF[name]) * 1e-12
    for k, fails in ((1.003, True), (0.997, False)):
        got = dict(measured)
        got[name] = stated / (1 + sign * C_REL_TOL * k)  # the stated value is then just past / inside the bar
        res = [g for g in _check(measured=got) if "measures" in g]
        if fails:
            assert len(res) == 1 and res[0].startswith(name + " "), res
        else:
            assert res == [], res


def test_swapped_or_doubled_capacitances_fail(measured):
    swapped = _open_with(f"14 fingers, {PF['XCFR']} pF", f"14 fingers, {PF['XCFX']} pF")
    swapped = swapped.replace(f"6 fingers, {PF['XCFX']} pF", f"6 fingers, {PF['XCFR']} pF")
    got = _check(readme=swapped, measured=measured)
    assert sorted(g.split()[0] for g in got) == ["XCFR", "XCFX"], got
    doubled = _open_with(f"28 fingers, {PF['XCFZ']} pF", f"28 fingers, {2 * float(PF['XCFZ']):g} pF")
    assert [g.split()[0] for g in _check(readme=doubled, measured=measured)] == ["XCFZ"]


@pytest.mark.parametrize("change,names", [
    (dict(filt_z_m=15), ["XCFZ"]), (dict(filt_r_m=6), ["XCFR"]), (dict(filt_x_m=4), ["XCFX"]),
    (dict(filt_w_um=9.0), ["XCFR", "XCFX", "XCFZ"]), (dict(filt_l_um=11.0), ["XCFR", "XCFX", "XCFZ"]),
])
def test_a_filter_resized_in_the_parameter_file_fails_by_name(measured, change, names):
    got = _check(net=spice.render("ocfilter.spice.j2", p=P.replace(**change)), measured=measured)
    assert sorted({g.split()[0] for g in got}) == names, got


def test_a_filter_dropped_or_turned_into_a_mim_fails(measured):
    got = _check(net=spice.render("ocfilter.spice.j2", p=P.replace(filt_r_m=0)), measured=measured)
    assert any(g.startswith("the opening states XCFR, which is not") for g in got), got
    line = next(ln for ln in NET.splitlines() if ln.startswith("XCFZ "))
    as_mim = NET.replace(line, "XCFZ iz_line vdd sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0 m=28")
    got = _check(net=as_mim, measured=measured)
    assert any("the netlist holds a MIM on iz_line" in g for g in got), got
    assert any(g.startswith("the opening states XCFZ, which is not") for g in got), got


@pytest.mark.parametrize("old,new,expect", [
    ("low node iz_line, 28", "low node vr, 28", "XCFZ has its gate on vdd and its low node iz_line"),
    ("gate vr, low node lift", "gate lift, low node vr", "XCFR has its gate on vr"),
    ("pfet_01v8 in accumulation", "pfet_01v8_lvt in accumulation", "XCFZ is pfet_01v8, the opening says pfet_01v8_lvt"),
    ("W/L 10/10 µm, the gate", "W/L 10/5 µm, the gate", "XCFZ is W/L 10/10 µm, the opening says 10/5"),
    ("held by MOS-capacitor filters", "held by MIM filters", "the opening says MIM filters on iz_line, vr, vx"),
    ("iz_line, vr and vx are held", "iz_line, vr and vc are held", "no capacitor of the netlist is on vc"),
    ("at tt 27 °C 1.2 V", "at ff 27 °C 1.2 V", "at corner ff, the bench at tt"),
    ("at tt 27 °C 1.2 V", "at tt 85 °C 1.2 V", "at temp 85, the bench at 27"),
    ("at tt 27 °C 1.2 V", "at tt 27 °C 1.1 V", "at vdd 1.1, the bench at 1.2"),
    ("C at 1 kHz, each", "C at 10 kHz, each", "at khz 10, the bench at 1"),
    ("the references iz_line", "the nodes iz_line", "no longer says which filters hold the references"),
    (f"XCFX: gate vx, low node lift, 6 fingers, {PF['XCFX']} pF; ", "",
     "XCFX is a MOS capacitor of the netlist the opening does not state"),
    ("`make sim`, design", "`make datasheet`, design", "does not say where the filters' C is measured"),
])
def test_a_changed_word_of_the_filter_sentence_fails(measured, old, new, expect):
    got = _check(readme=_open_with(old, new), measured=measured)
    assert any(expect in g for g in got), got


def test_a_filter_figure_of_another_design_fails(measured):
    other = re.sub(r"design `[0-9a-f]{12}`", "design `000000000000`", OPEN)
    assert other != OPEN
    assert _check(readme=other, measured=measured) == [
        f"the filters' C is of design 000000000000, this design is {spice.design_id()}: run `make sim` again"]


def test_no_bench_value_is_a_failure_never_a_pass():
    got = _check(measured={})
    assert sorted(g.split(":")[0] for g in got if "gave no capacitance" in g) == ["XCFR", "XCFX", "XCFZ"]


def test_the_loop_claim_fails_on_a_resized_loop_device_or_a_dropped_exception():
    loops = template_names("loop") + template_names("adev")
    net = spice.render("ocfilter.spice.j2", p=P.replace(kc_w_um=8.0))
    assert sorted(g.split()[0] for g in loop_mismatches(OPEN, read_net(net))) == ["KA", "LC"]
    net = spice.render("ocfilter.spice.j2", p=P.replace(nfet_w_um=8.0))
    got = loop_mismatches(OPEN, read_net(net))
    assert sorted(g.split()[0] for g in got) == sorted(set(loops) - {"KA", "LC"})
    dropped = _open_with(", but for the K cell's A device KA and the cosh log diode LC, which carry I_F and I_cosh, "
                         "at 16/2.", ".")
    assert sorted(loop_mismatches(dropped, read_net(NET))) == [
        "KA is nfet_01v8_lvt W/L 16/2, the opening says nfet_01v8_lvt 4/2",
        "LC is nfet_01v8_lvt W/L 16/2, the opening says nfet_01v8_lvt 4/2"]
    assert loop_mismatches(_open_with("LC, which carry", "LX, which carry"), read_net(NET)) != []


def test_the_quiet_claim_fails_on_a_unit_or_a_feed_off_and_holds_for_any_quiet_m():
    q4 = P.replace(quiet_m=4)
    assert quiet_mismatches(OPEN, read_net(spice.render("ocfilter.spice.j2", p=q4)), q4) == []
    assert quiet_mismatches(OPEN, read_net(NET), P) == []
    unit = P.quiet_m * P.core_m
    lr = next(ln for ln in NET.splitlines() if ln.startswith("XLR "))
    off = lr.replace(f"m={unit} mult={unit}", f"m={unit - 2} mult={unit - 2}")
    assert quiet_mismatches(OPEN, read_net(NET.replace(lr, off)), P) == [
        f"LR has m = {unit - 2}, not quiet_m x core_m = {unit}"]
    bz1 = next(ln for ln in NET.splitlines() if ln.startswith("XBZ1 "))
    off = bz1.replace(f"m={unit} mult={unit}", f"m={unit - 4} mult={unit - 4}")
    assert quiet_mismatches(OPEN, read_net(NET.replace(bz1, off)), P) == [
        f"E1A is fed {unit - 4}/{P.core_m} x I_Z from iz_line's mirror, not quiet_m = {P.quiet_m}"]


def test_the_cascode_claim_fails_without_the_a_cascodes():
    got = casc_mismatches(OPEN, read_net(spice.render("ocfilter.spice.j2", p=P.replace(a_casc=0))))
    assert sorted(g.split()[3] for g in got) == sorted(template_names("adev"))
    assert casc_mismatches(OPEN, read_net(NET)) == []


def test_the_integrating_mim_claim_counts_the_netlists_mims():
    xc = next(ln for ln in NET.splitlines() if ln.startswith("XC ") and "cap_mim" in ln)
    got = mim_mismatches(OPEN, read_net(NET.replace(xc, xc + "\n" + xc.replace("XC ", "XC2 ", 1))))
    assert got == ["the opening says one integrating MIM capacitor(s); the netlist has 2 outside the compensation: XC, XC2"]
    assert mim_mismatches(OPEN, read_net(NET.replace(xc, ""))) != []
    assert mim_mismatches(OPEN, read_net(NET)) == []


@pytest.mark.parametrize("phrase,expect", [
    ("the references iz_line, vr and vx are held by", "no longer says which filters hold the references"),
    ("the loop devices are", "no longer states the loop devices"),
    ("the I_Z log diode LR", "no longer names the quiet bias's devices"),
    (CASC, "no longer says 'every translinear"),
    ("one integrating MIM capacitor", "no longer counts the integrating MIM capacitors"),
])
def test_an_opening_without_a_claims_phrase_fails(phrase, expect):
    got = _check(readme=_open_with(phrase, ""))
    assert any(expect in g for g in got), got


def test_no_opening_is_a_failure_of_every_claim():
    got = _check(readme="# ocfilter\n\n## Quick start\n")
    assert len(got) == 5 and all("no longer" in g for g in got), got
