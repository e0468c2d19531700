"""make layout | drc | lvs | check-layout | pex: one step of the DAC's physical sign-off each (every step
draws the layout afresh first, so a target never reads a stale drawing). make filtcap: ocf_filtcap and
ocf_mimover drawn afresh, DRC (both decks) and LVS of each -> reports/filtcap.md. Exit status 1 on a failed
verdict, with the reason printed."""
from __future__ import annotations

import argparse
import sys

from ocfilter import params, provenance, spec
from ocfilter import signoff as so


def _print_rules(*results) -> None:
    """Each DRC result's markers by rule, one line each."""
    for res in results:
        for rule, n in sorted(res.rules.items()):
            print(f"  {res.deck}: {n} x {rule}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ocfilter.signoff", description=__doc__)
    ap.add_argument("step", choices=["layout", "drc", "lvs", "check-layout", "pex", "filtcap"])
    args = ap.parse_args(argv)
    p = params.load()
    st = provenance.stamp(f"make {args.step}", p)  # its start is the step's clock
    if args.step == "filtcap":
        checks = so.filtcap(so.REPORTS / "filtcap.md", st, p=p, threads=max(1, so.spice.jobs()))
        for c in checks:
            print(f"[filtcap] {c.cell}: {c.drawn.gds} ({c.drawn.area_um2:.0f} um^2); Magic drc(full) "
                  f"{c.magic_drc.total} markers, KLayout {c.klayout_drc.total} markers; LVS "
                  f"{'clean' if c.lvs.clean else 'FAILED: ' + '; '.join(c.lvs.reasons)} (devices {c.lvs.devices})")
            _print_rules(c.magic_drc, c.klayout_drc)
        print(f"[filtcap] {so.REPORTS / 'filtcap.md'}; {provenance.line(provenance.done(st))}")
        return 0 if all(c.clean for c in checks) else 1
    drawn = so.layout(p=p, png=so.PICTURE)
    print(f"[layout] {so.CELL}: {drawn.gds} ({drawn.area_um2:.0f} um^2), picture {so.PICTURE}")
    ok = True
    if args.step == "drc":
        m, k = so.run_drc(drawn, threads=max(1, so.spice.jobs()))
        so.write_drc_report(so.REPORTS / "drc.md", drawn, m, k, provenance.done(st))
        print(f"[drc] Magic drc(full): {m.total} markers; KLayout sky130A_mr.drc: {k.total} markers")
        _print_rules(m, k)
        ok = m.clean and k.clean
    elif args.step == "lvs":
        res = so.run_lvs(drawn, p)
        so.write_lvs_report(so.REPORTS / "lvs.md", drawn, res, provenance.done(st))
        print(f"[lvs] {'clean' if res.clean else 'FAILED: ' + '; '.join(res.reasons)} "
              f"(devices {res.devices}, nets {res.nets})")
        ok = res.clean
    elif args.step in ("check-layout", "pex"):
        check = so.layout_check.check(drawn.gds, p=p)
        print(f"[check-layout] {'pass' if check.ok else 'FAIL: ' + '; '.join(check.failures)}")
        ok = check.ok
        extracted = so.run_pex(drawn) if args.step == "pex" else {}
        if extracted:
            for k, e in extracted.items():
                print(f"[pex] {k}: {e.netlist} ({e.devices} devices, {e.resistors} R, {e.capacitors} C)")
            res = so.post_layout_dnl(extracted["rc"].netlist, p=p)
            summ = so.dnl_summary(res)
            _, figs = spec.load()
            for key, (v, at) in summ.items():
                fig = figs["dac_dnl_lsb" if key.startswith("dnl") else "dac_inl_lsb"]
                good = fig.passes(v)
                ok &= good
                print(f"[post-layout] {key}: {v:+.3f} LSB ({at}) limit {fig.limit_text()}: {'pass' if good else 'MISSED'}")
            so.write_json(so.spice.BUILD / "postlayout" / "summary.json",
                          {"run": st, "summary": summ, "points": [r.to_dict() for r in res["points"]],
                           "mc": res["mc"].to_dict()})
        # written last, so its run line's wall time is the whole step's (pex: with the post-layout DNL)
        so.write_layout_report(so.REPORTS / "layout.md", drawn, check, extracted, p, provenance.done(st))
    print(f"[{args.step}] {provenance.line(provenance.done(st))}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
