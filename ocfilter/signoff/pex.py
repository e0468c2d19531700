"""Parasitic extraction of a flattened layout by Magic: C only (area, fringe and coupling capacitance) and
R+C (extresist on top of it), as ngspice netlists under build/ (never committed). The extracted
subcircuit is renamed to the schematic's name, so a bench includes it in place of the rendered netlist
and nothing else changes."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ocfilter.layout import magic


class PexError(RuntimeError):
    """The extraction wrote no usable netlist."""


@dataclass
class Extracted:
    kind: str          # "c" or "rc"
    netlist: Path
    devices: int
    resistors: int
    capacitors: int


def script(cell: str, flat: str, kind: str) -> str:
    rc = kind == "rc"
    return f"""# {'R+C' if rc else 'C-only'} extraction of {cell}, flattened first
load {cell}
flatten {flat}
load {flat}
select top cell
extract do capacitance
extract do coupling
{'extract do resistance' if rc else 'extract no resistance'}
extract all
{'ext2sim labels on' if rc else ''}
{'ext2sim' if rc else ''}
{'extresist tolerance 10' if rc else ''}
{'extresist all' if rc else ''}
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
{'ext2spice rthresh 0' if rc else ''}
{'ext2spice extresist on' if rc else ''}
ext2spice -o {flat}.spice
puts "EXTRACTED {flat}"
quit -noprompt
"""


def extract(folder: Path, cell: str, kind: str) -> Extracted:
    """Extract cell (its .mag in folder) and write <cell>_pex_<kind>.spice with the subcircuit named cell."""
    if kind not in ("c", "rc"):
        raise ValueError(f"extraction kind must be 'c' or 'rc', got {kind!r}")
    flat = f"{cell}_pex_{kind}_flat"
    s = Path(folder) / f"pex_{kind}_{cell}.tcl"
    s.write_text(script(cell, flat, kind))
    raw = Path(folder) / f"{flat}.spice"
    out = Path(folder) / f"{cell}_pex_{kind}.spice"
    for old in (raw, out):  # what an earlier run left must not stand in for this one
        old.unlink(missing_ok=True)
    magic.run(s, folder)
    if not raw.is_file():
        raise PexError(f"Magic wrote no {kind} extraction of {cell} ({raw})")
    text = raw.read_text()
    if not text.strip():
        raise PexError(f"Magic's {kind} extraction of {cell} is empty ({raw})")
    if not re.search(rf"^\.subckt {flat}\b", text, re.MULTILINE):
        raise PexError(f"{raw} has no subcircuit {flat}")
    text = re.sub(rf"^\.subckt {flat}\b", f".subckt {cell}", text, flags=re.MULTILINE)
    text = re.sub(rf"^\.ends {flat}\b", f".ends {cell}", text, flags=re.MULTILINE)
    out.write_text(f"* {kind.upper()} extraction of the flattened layout of {cell} (Magic); the subcircuit "
                   f"renamed from {flat}\n" + text)
    lines = text.splitlines()
    n_dev = sum(1 for ln in lines if re.match(r"^X\S+ .*sky130_fd_pr__", ln))
    n_r = sum(1 for ln in lines if re.match(r"^R", ln))
    n_c = sum(1 for ln in lines if re.match(r"^C", ln))
    if n_dev == 0 or n_c == 0 or (kind == "rc" and n_r == 0):
        raise PexError(f"{out}: {n_dev} devices, {n_r} resistors, {n_c} capacitors -- not a {kind} extraction")
    return Extracted(kind, out, n_dev, n_r, n_c)
