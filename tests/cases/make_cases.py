"""Regenerate the recorded tool outputs of this folder (`make cases`, which runs this file; run it when the
tools or the sign-off scripts change; CI does not run it: the tests read the committed files, so the gates are
judged on fixed text).

  magic_drc_{clean,at_rule,one_error}.out   Magic drc(full) output of ocfilter.signoff.drc's script on a
                                    cell holding one generated nfet_01v8 (W 1, L 1, with its guard ring):
                                    clean: nothing else; at_rule / one_error: also two 0.5 x 0.5 um metal1
                                    squares side by side above the device (they start at y = 3.0 um, the
                                    device's metal1 ends at y = 2.175 um), apart by the metal1 spacing rule
                                    m1.2 (0.14 um; both decks must find it clean) / by the rule minus
                                    0.005 um (0.135 um; as recorded, Magic marks it with 6 error boxes in
                                    the top-cell and 6 in the flattened check, the via1 splitting each
                                    square's metal1 into strips, KLayout with one m1.2 marker in each of
                                    its two passes); each square carries a via1 and a metal2 pad at its
                                    centre, so it is no floating metal (the kit deck's m1.x, m2.x)
  (the KLayout results on the same cells are tool output, not committed: tests/test_layout.py and
  tests/test_signoff_gates.py draw the cells and run KLayout on them with drc_cases(folder, klayout_only=True))
  netgen_{clean,property_only,empty_cell}.out   netgen LVS outputs: a matching pair of small netlists; the
                                    same with one L changed; a layout whose subcell is empty (black-boxed)
  fc_response_ss_caphigh_-40C_1.1V.txt   the .ac response the fc bench (ocfilter.benches.block.fc_dc) records
                                    at I_F codes 0, 5, 31, ss with the large MIM, -40 C, 1.1 V (pass band +0.11 dB)
"""
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from ocfilter.layout import magic  # noqa: E402
from ocfilter.layout.dac import M1_SPACE  # noqa: E402  the metal1 spacing rule m1.2, 0.14 um
from ocfilter.signoff import drc, lvs  # noqa: E402


DRC_GAPS = {"clean": None, "at_rule": M1_SPACE, "one_error": round(M1_SPACE - 0.005, 3)}


def drc_cases(tmp: Path, out: Path = HERE, klayout_only: bool = False, names=tuple(DRC_GAPS)) -> dict:
    """Draw the gate cells of DRC_GAPS (those in names; all by default) in tmp; write the Magic DRC outputs to
    out (unless klayout_only) and return the KLayout results {name: drc.DrcResult} (keys clean, at_rule,
    one_error)."""
    reports = {}
    for name in names:
        gap = DRC_GAPS[name]
        d = tmp / name
        d.mkdir()
        t = magic.Tcl(f"gate case {name}")
        t("load gatecase -silent")
        t("box 0 0 0 0")
        t("magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM1 w 1 l 1 nf 1 m 1 guard 1")
        if gap:  # two metal1 squares gap apart, above the device (its metal1 ends at y = 2.175 um)
            for x in (0.0, 0.5 + gap):
                t.rect("metal1", x, 3.0, x + 0.5, 3.5)
                # a via1 and its metal2 pad (0.085 enclosure along x) at the centre: not floating metal
                t.rect("metal2", x + 0.25 - magic.VIA1_PAD / 2, 3.25 - magic.VIA1 / 2,
                       x + 0.25 + magic.VIA1_PAD / 2, 3.25 + magic.VIA1 / 2)
                t.rect("via1", x + 0.25 - magic.VIA1 / 2, 3.25 - magic.VIA1 / 2,
                       x + 0.25 + magic.VIA1 / 2, 3.25 + magic.VIA1 / 2)
        t("writeall force")
        t("gds write gatecase.gds")
        t("quit -noprompt")
        magic.run(t.write(d / "draw.tcl"), d)
        if not klayout_only:
            (d / "drc.tcl").write_text(drc.magic_script("gatecase"))
            (out / f"magic_drc_{name}.out").write_text(magic.run(d / "drc.tcl", d))
        reports[name] = drc.run_klayout(d / "gatecase.gds", "gatecase", d)
    return reports


REF = """.subckt gate_top a b vss
X1 a b vss gate_sub
.ends
.subckt gate_sub a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L={l}
.ends
"""
EMPTY = """.subckt gate_top a b vss
X1 a b vss gate_sub
.ends
.subckt gate_sub a b vss
.ends
"""


def lvs_cases(tmp: Path):
    for name, lay in (("clean", REF.format(l=1)), ("property_only", REF.format(l=2)), ("empty_cell", EMPTY)):
        (tmp / f"{name}_lay.spice").write_text(lay)
        (tmp / "ref.spice").write_text(REF.format(l=1))
        rep = tmp / f"{name}.out"
        subprocess.run(["netgen", "-batch", "lvs", f"{tmp / (name + '_lay.spice')} gate_top",
                        f"{tmp / 'ref.spice'} gate_top", str(lvs.setup_file()), str(rep)],
                       cwd=tmp, capture_output=True, text=True, check=True)
        (HERE / f"netgen_{name}.out").write_text(rep.read_text())


def fc_response_case(tmp: Path):
    import shutil
    from ocfilter import params, points, spec, spice
    from ocfilter.benches import block
    spice.BUILD = tmp / "build"  # the bench's folders are under it (read at each call)
    cond, _ = spec.load()
    pt = points.extremes(cond)[0]
    block.fc_dc(pt, [0, 5, 31], spec.setting(cond, params.load())[1])
    got = sorted((tmp / "build" / "benches" / "fc_dc" / pt.name).glob("*_resp.txt"))
    if len(got) != 1:
        raise SystemExit(f"the fc bench wrote {len(got)} response files, want 1")
    shutil.copy(got[0], HERE / f"fc_response_{pt.name}.txt")


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as t:
        fc_response_case(Path(t))
        drc_cases(Path(t))
        lvs_cases(Path(t))
    print("cases written to", HERE)
