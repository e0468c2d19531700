"""LVS: the layout extracted flat by Magic against the schematic rendered from the templates, compared by
netgen with the kit's setup file.

The verdict is strict ("SKY130 toolchain facts for the log-domain filter", §8, "LVS verdict traps"): netgen prints "Circuits match uniquely"
even when properties differ, and treats an empty cell as a black box without a word. A run passes only
with the unique-match line, the pin lists equivalent, no "property errors", no mismatch or pin-matching
failure, and no placeholder / black box / device-less cell other than the kit's sky130_fd_pr primitives.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ocfilter import spice
from ocfilter.layout import magic


class LvsError(RuntimeError):
    """The extraction or netgen did not run."""


@dataclass
class LvsResult:
    clean: bool
    reasons: list[str] = field(default_factory=list)
    devices: tuple[int, int] | None = None    # (layout, schematic) after netgen's merging
    nets: tuple[int, int] | None = None


def setup_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A (e.g. /opt/pdk)")
    f = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "netgen" / f"{os.environ.get('PDK', 'sky130A')}_setup.tcl"
    if not f.is_file():
        raise spice.PdkError(f"netgen setup file of the kit not found at {f}")
    return f


def verdict(out: str) -> LvsResult:
    """Judge a netgen LVS report (its output file and log, concatenated)."""
    why = []
    if "Final result: Circuits match uniquely." not in out:
        why.append("no unique match")
    if re.search(r"property errors", out, re.IGNORECASE):
        why.append("property errors")
    if re.search(r"Netlists do not match|failed pin matching|Cells have no pins in common|"
                 r"Top level cell failed pin matching", out):
        why.append("netlist or pin mismatch")
    if "Cell pin lists are equivalent." not in out:
        why.append("pin lists not shown equivalent")
    for m in re.finditer(r"^.*(contains no devices|disconnected node|is a placeholder, treated as a black box).*$",
                         out, re.MULTILINE):
        if "sky130_fd_pr__" not in m.group(0):
            why.append(f"black box or empty cell: {m.group(0).strip()}")
    dev = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", out)
    net = re.findall(r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets", out)
    return LvsResult(not why, why, tuple(map(int, dev[-1])) if dev else None,
                     tuple(map(int, net[-1])) if net else None)


def extract_script(cell: str, flat: str) -> str:
    return f"""# flat LVS extraction of {cell} (flattened first: per-device areas stay right, no cell of ours remains)
load {cell}
flatten {flat}
load {flat}
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o {flat}.spice
puts "EXTRACTED {flat}"
quit -noprompt
"""


def extract(folder: Path, cell: str) -> Path:
    flat = f"{cell}_lvs"
    script = Path(folder) / f"extract_{flat}.tcl"
    script.write_text(extract_script(cell, flat))
    magic.run(script, folder)
    net = Path(folder) / f"{flat}.spice"
    if not net.is_file() or ".subckt" not in net.read_text():
        raise LvsError(f"Magic wrote no extracted netlist for {cell} ({net})")
    return net


def compare(layout_net: Path, layout_cell: str, ref_net: Path, ref_cell: str, report: Path) -> LvsResult:
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_net).resolve()} {layout_cell}",
           f"{Path(ref_net).resolve()} {ref_cell}", str(setup_file()), str(report.resolve())]
    proc = subprocess.run(cmd, cwd=report.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = report.with_suffix(".log")
    log.write_text(proc.stdout + proc.stderr)
    if not report.is_file():
        raise LvsError(f"netgen wrote no report comparing {layout_net} with {ref_net} (log {log})")
    return verdict(report.read_text() + "\n" + log.read_text())
