"""Regenerate the recorded tool outputs of this folder (`make cases`, which runs this file; run it when the
tools or the sign-off scripts change; CI does not run it: the tests read the committed files, so the gates are
judged on fixed text).

  magic_drc_{clean,one_error}.out   Magic drc(full) output of ocfilter.signoff.drc's script on a cell with
                                    one nfet, clean / with one metal1 shape 0.10 um from its drain stripe
  (the KLayout reports of the same two cells are tool output, not committed: tests/test_layout.py draws
  the cells and runs KLayout on them with drc_cases(folder, klayout_only=True))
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
from ocfilter.signoff import drc, lvs  # noqa: E402


def drc_cases(tmp: Path, out: Path = HERE, klayout_only: bool = False) -> dict[str, Path]:
    """Draw the two gate cells in tmp; write the Magic DRC outputs to out (unless klayout_only) and return
    the KLayout reports {name: lyrdb path}."""
    reports = {}
    for name, gap in (("clean", None), ("one_error", 0.10)):
        d = tmp / name
        d.mkdir()
        t = magic.Tcl(f"gate case {name}")
        t("load gatecase -silent")
        t("box 0 0 0 0")
        t("magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM1 w 1 l 1 nf 1 m 1 guard 1")
        if gap:  # stripe of the generated device's drain ends at x = 0.5 + 0.26 (guard ring further out)
            t.rect("metal1", 0, 3.0, 0.5, 3.5)
            t.rect("metal1", 0.5 + gap, 3.0, 1.0 + gap, 3.5)
        t("writeall force")
        t("gds write gatecase.gds")
        t("quit -noprompt")
        magic.run(t.write(d / "draw.tcl"), d)
        if not klayout_only:
            (d / "drc.tcl").write_text(drc.magic_script("gatecase"))
            (out / f"magic_drc_{name}.out").write_text(magic.run(d / "drc.tcl", d))
        drc.run_klayout(d / "gatecase.gds", "gatecase", d)
        reports[name] = d / "gatecase_klayout.lyrdb"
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
