"""DAC linearity bench: the I_F (5-bit) and I_Z (4-bit) current DACs of ocf_dac, every code, at one
process corner / temperature / supply, optionally over Monte Carlo seeds (section mc, mismatch on).

Each line (if_line, iz_line, ix_line) is held by a voltage source at VDD - V_DROP and its current is read
from that source: the spec's "output current into a fixed node". One ngspice process per deck sweeps all
codes with `alter` on the bit sources + `op`; Monte Carlo adds an outer loop `setseed N` + `mc_source`
(mismatch re-drawn without reloading the library), and the seeds are split across a few decks run in
parallel.

DNL and INL are in LSB against the END-POINT line of each DAC (the straight line through its code-0 and
full-scale currents; LSB = (I_top - I_0) / (2^bits - 1)), so gain and offset errors are not counted:
  DNL[k] = (I[k] - I[k-1]) / LSB - 1   (k = 1..top),   INL[k] = (I[k] - I_0) / LSB - k   (k = 0..top).
"""
from __future__ import annotations

import os
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ocfilter import params, spice

# Line voltage below VDD. In the block each line is the diode of a pfet_01v8_lvt mirror (W 1 / L 20);
# with that diode as the only load (its real load: the mirror outputs take no DC gate current) its Vsg
# was measured at tt 27 C 1.2 V as 0.31 V (code 0) to 0.51 V (I_F code 31), 0.46 V (I_Z code 15) and
# 0.40 V on ix_line; 0.54-0.70 V at ss -40 C 1.1 V, 0.11-0.34 V at ff 85 C 1.3 V. 0.45 V is the middle
# of the tt range; a fixed node (not the code-dependent real one) is what the spec's figure names.
V_DROP = 0.45
MAX_SEEDS = 1000  # a sanity bound on one call (a 30-seed run is the spec's)
SEED_MAX = 2 ** 31 - 1  # setseed takes a positive C int (0 is refused)
DACS = ("i_f", "i_z")


@dataclass
class DacLin:
    """One DAC at one seed: currents per code (A), DNL per step and INL per code (LSB, end-point line)."""
    currents: list[float]
    dnl: list[float]
    inl: list[float]
    lsb_a: float
    monotonic: bool
    dnl_worst: float = field(init=False)  # signed value of the largest |DNL| (likewise INL)
    inl_worst: float = field(init=False)

    def __post_init__(self):
        self.dnl_worst = max(self.dnl, key=abs)
        self.inl_worst = max(self.inl, key=abs)


def endpoint(currents: list[float]) -> DacLin:
    top = len(currents) - 1
    if top < 1:
        raise ValueError("a DAC needs at least two codes")
    lsb = (currents[-1] - currents[0]) / top
    if not lsb > 0:
        raise ValueError(f"DAC full-scale current {currents[-1]:.4g} A is not above code 0's {currents[0]:.4g} A")
    dnl = [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, top + 1)]
    inl = [(currents[k] - currents[0]) / lsb - k for k in range(top + 1)]
    mono = all(b > a for a, b in zip(currents, currents[1:]))
    return DacLin(list(currents), dnl, inl, lsb, mono)


@dataclass
class Run:
    seed: int  # 0: no Monte Carlo (corner section as named)
    i_f: DacLin
    i_z: DacLin
    i_x_a: float


@dataclass
class Result:
    corner: str
    temp_c: float
    vdd_v: float
    v_drop: float
    seeds: list[int]
    runs: list[Run]

    def worst(self, dac: str, what: str) -> float:
        """Signed value of the largest |DNL| ('dnl') or |INL| ('inl') of one DAC over all runs."""
        return max((getattr(getattr(r, dac), f"{what}_worst") for r in self.runs), key=abs)

    def worst_of_dacs(self, what: str) -> tuple[float, str, int]:
        """(signed value, DAC, seed) of the largest |DNL| ('dnl') or |INL| ('inl') over both DACs and all runs."""
        return max(((getattr(getattr(r, d), f"{what}_worst"), d, r.seed) for r in self.runs for d in DACS),
                   key=lambda c: abs(c[0]))

    def to_dict(self) -> dict:
        return asdict(self)


def check_seeds(seeds) -> list[int]:
    seeds = list(seeds)
    if not 1 <= len(seeds) <= MAX_SEEDS:
        raise ValueError(f"Monte Carlo needs 1..{MAX_SEEDS} seeds, got {len(seeds)}")
    for s in seeds:
        if isinstance(s, bool) or not isinstance(s, int) or not 1 <= s <= SEED_MAX:
            raise ValueError(f"seed {s!r} is not an integer in 1..{SEED_MAX} (ngspice refuses setseed 0)")
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"seeds repeat: {seeds}")
    return seeds


@dataclass(frozen=True)
class Job:
    """Decks written for one linearity call, run later (so a caller can run many calls' decks at once)."""
    corner: str
    temp_c: float
    vdd_v: float
    v_drop: float
    seeds: tuple[int, ...]
    decks: tuple[Path, ...]
    outs: tuple[Path, ...]
    deck_seeds: tuple[tuple[int, ...], ...]


def _netlist(folder: Path, p: params.Params) -> Path:
    path = folder / "ocfilter.spice"
    text = spice.render("ocfilter.spice.j2", p=p)
    if not (path.is_file() and path.read_text() == text):
        # write-then-rename: calls running in parallel may share the folder (same parameters, same text)
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
    return path


def prepare(corner: str, temp_c: float, vdd_v: float, seeds=None, *, v_drop: float = V_DROP,
            n_decks: int | None = None, folder: Path | None = None, p: params.Params | None = None,
            dac_netlist: Path | None = None) -> Job:
    """Write the deck(s) of one linearity call. seeds=None: the named corner, no mismatch, one deck.
    seeds given: the corner must be 'mc' (process + mismatch, MC_MM_SWITCH=1), seeds split over n_decks.
    dac_netlist: a file defining subcircuit ocf_dac (e.g. the layout's R+C extraction) included instead
    of the netlist rendered from the templates -- the only line of the deck that changes."""
    spice.check_corner(corner)
    if (corner == "mc") != (seeds is not None):
        raise ValueError("Monte Carlo runs the 'mc' section with seeds; other corners take no seeds "
                         f"(got corner {corner!r}, seeds {seeds!r})")
    if not 0.0 < v_drop < vdd_v:
        raise ValueError(f"line drop {v_drop} V must be between 0 and VDD = {vdd_v} V")
    p = p or params.load()
    folder = folder or spice.BUILD / "dac"
    folder.mkdir(parents=True, exist_ok=True)
    if dac_netlist is not None:
        dac_netlist = Path(dac_netlist).resolve()
        if not dac_netlist.is_file() or not re.search(r"^\.subckt ocf_dac\s", dac_netlist.read_text(), re.MULTILINE):
            raise ValueError(f"{dac_netlist}: no file with a subcircuit ocf_dac to include")
    net = dac_netlist or _netlist(folder, p)
    if seeds is None:
        chunks = [()]
    else:
        seeds = check_seeds(seeds)
        n = max(1, min(n_decks or spice.jobs(), len(seeds)))
        chunks = [tuple(seeds[k::n]) for k in range(n)]
    iref = p.i_ref_at(temp_c)  # PTAT at the pin, nominal at 27 C (spec conditions)
    tag = f"{corner}_{temp_c:g}C_{vdd_v:g}V" + (f"_drop{v_drop:g}V" if v_drop != V_DROP else "") + \
        (f"_{dac_netlist.stem}" if dac_netlist else "")
    decks, outs = [], []
    for g, chunk in enumerate(chunks):
        name = f"dac_{tag}" + (f"_g{g}" if seeds else "")
        out = folder / f"{name}.out"
        out.unlink(missing_ok=True)  # the deck appends: a stale file would add old points
        text = spice.render("dac.cir.j2", p=p, title=f"DAC linearity {tag}", corner=corner, temp_c=temp_c,
                            vdd=vdd_v, v_drop=v_drop, iref=iref,
                            netlist=str(net) if dac_netlist else net.name, seeds=list(chunk),
                            codes=_codes(p), out=out.name)
        decks.append(spice.write_deck(folder, f"{name}.cir", text))
        outs.append(out)
    return Job(corner, float(temp_c), float(vdd_v), v_drop, tuple(seeds or ()), tuple(decks), tuple(outs),
               tuple(chunks))


def _codes(p: params.Params) -> list[tuple[list[int], list[int]]]:
    """Bit levels per sweep step: step k sets I_F code k and I_Z code k mod 2^z_bits (both DACs in one op;
    their lines are separate and the shared reference diode is driven by I_REF alone)."""
    n = 2 ** max(p.i_f_bits, p.i_z_bits)
    return [([(k >> b) & 1 for b in range(p.i_f_bits)], [(k >> b) & 1 for b in range(p.i_z_bits)]) for k in range(n)]


_SEED = re.compile(r"^seed\s+(\d+)\s*$")
_VAL = re.compile(r"^i\((vif|viz|vix)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def _parse(out: Path, deck: Path, want: tuple[int, ...], n_codes: int) -> dict[int, list[dict]]:
    if not out.is_file():
        raise spice.SimulationError(f"deck {deck} wrote no results ({out} missing)")
    got: dict[int, list[dict]] = {}
    cur = None
    for ln in out.read_text().splitlines():
        if m := _SEED.match(ln.strip()):
            cur = got.setdefault(int(m.group(1)), [])
        elif m := _VAL.match(ln.strip()):
            name, val = m.group(1).lower(), float(m.group(2))
            if cur is None:
                raise spice.SimulationError(f"deck {deck}: result before a seed line in {out}")
            if not cur or name in cur[-1]:
                cur.append({})
            cur[-1][name] = val
    for s in want or (0,):
        pts = got.get(s, [])
        if len(pts) != n_codes or any(len(pt) != 3 for pt in pts):
            raise spice.SimulationError(f"deck {deck}: seed {s} has {len(pts)} of {n_codes} code points in {out}")
    return got


def collect(job: Job, p: params.Params | None = None) -> Result:
    """Read the results of a job's decks (after spice.run) into a Result."""
    p = p or params.load()
    n_codes = 2 ** max(p.i_f_bits, p.i_z_bits)
    per_seed: dict[int, list[dict]] = {}
    for deck, out, want in zip(job.decks, job.outs, job.deck_seeds):
        per_seed.update({s: v for s, v in _parse(out, deck, want, n_codes).items() if s in (want or (0,))})
    runs = []
    for s in job.seeds or (0,):
        pts = per_seed[s]
        # a source from vdd to the line carries the DAC's sink current into its + terminal: positive
        i_f = [pts[c]["vif"] for c in range(2 ** p.i_f_bits)]
        i_z = [pts[c]["viz"] for c in range(2 ** p.i_z_bits)]
        try:
            runs.append(Run(s, endpoint(i_f), endpoint(i_z), pts[0]["vix"]))
        except ValueError as exc:
            raise spice.SimulationError(f"deck {job.decks[0].parent}: seed {s}: {exc}") from None
    return Result(job.corner, job.temp_c, job.vdd_v, job.v_drop, list(job.seeds), runs)


def linearity(corner: str, temp_c: float, vdd_v: float, seeds=None, **kw) -> Result:
    """DNL / INL (LSB, end-point line) and currents per code of the I_F and I_Z DACs at one point.
    seeds=None: the named corner; seeds (e.g. range(1, 31)): corner 'mc', one Run per seed."""
    p = kw.pop("p", None) or params.load()
    job = prepare(corner, temp_c, vdd_v, seeds, p=p, **kw)
    spice.run(list(job.decks), want_raw=False, progress=kw.get("progress"))
    return collect(job, p)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corner = argv[0] if argv else "tt"
    res = linearity(corner, 27.0, 1.2)
    for dac in DACS:
        d = getattr(res.runs[0], dac)
        print(f"{dac}: LSB {d.lsb_a * 1e9:.4f} nA, worst DNL {d.dnl_worst:+.4f} LSB, worst INL {d.inl_worst:+.4f} LSB, "
              f"monotonic {d.monotonic}")


if __name__ == "__main__":
    main()
