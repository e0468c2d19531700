"""LVS: the layout extracted flat by Magic against the schematic rendered from the templates, compared by
netgen with the kit's setup file.

The verdict is strict ("SKY130 toolchain facts for the log-domain filter", §8, "LVS verdict traps"): netgen prints "Circuits match uniquely"
even when properties differ, and treats an empty cell as a black box without a word. A run passes only
with the unique-match line, the pin lists equivalent, no "property errors", no mismatch or pin-matching
failure, and no placeholder / black box / device-less cell other than the kit's sky130_fd_pr primitives.
netgen matches the top cells' pins by name, while the benches instantiate the cell by position, so
compare() also requires the extracted top cell's `.subckt` port list in the schematic's order.
"""
from __future__ import annotations

import os
import re
import shutil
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


def verdict(out: str, log: str = "") -> LvsResult:
    """Judge a netgen LVS report `out` (its output file; `log`, netgen's printed output, is searched with it
    for errors and black boxes). The report itself must be whole: an empty one, or one that ends before its
    "Final result" line, is not clean whatever the log says."""
    why = []
    if not out.strip():
        why.append("no netgen output (empty report)")
    elif not re.search(r"^Final result:", out, re.MULTILINE):
        why.append("report ends before its 'Final result' line (truncated, or netgen stopped)")
    if "Final result: Circuits match uniquely." not in out:
        why.append("no unique match")
    pins_shown = "Cell pin lists are equivalent." in out
    out = out + "\n" + log
    if re.search(r"property errors", out, re.IGNORECASE):
        why.append("property errors")
    if re.search(r"Netlists do not match|failed pin matching|Cells have no pins in common|"
                 r"Top level cell failed pin matching", out):
        why.append("netlist or pin mismatch")
    if not pins_shown:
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
    net = Path(folder) / f"{flat}.spice"
    net.unlink(missing_ok=True)  # a netlist left by an earlier run must not stand in for this one
    magic.run(script, folder)
    if not net.is_file() or not re.search(rf"^\.subckt {flat}\b", net.read_text(), re.MULTILINE | re.IGNORECASE):
        raise LvsError(f"Magic wrote no extracted netlist for {cell} ({net}: missing, or no .subckt {flat})")
    return net


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The ordered port list of `.subckt <cell> ...` in a SPICE netlist (continuation lines joined; stops at
    the first parameter, a token with '=' or 'params:'). Raises LvsError if the file or the line is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LvsError(f"no netlist at {netlist} (looking for .subckt {cell})")
    lines = netlist.read_text().splitlines()
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            words = tok[2:]
            for cont in lines[k + 1:]:
                if not cont.startswith("+"):
                    break
                words += cont[1:].split()
            ports = []
            for w in words:
                if "=" in w or w.lower().startswith("params:"):
                    break
                ports.append(w)
            return ports
    raise LvsError(f"{netlist} has no '.subckt {cell}' line")


def port_order(layout_net: Path, layout_cell: str, ref_net: Path, ref_cell: str) -> str | None:
    """netgen matches a top cell's pins by name, but the benches instantiate the cell by position: the
    extracted top cell's ordered ports must be the schematic's. Returns the failure reason (starting with
    "port order") or None when the two lists are the same, name for name and place for place (SPICE names
    compared without case)."""
    lay, sch = subckt_ports(layout_net, layout_cell), subckt_ports(ref_net, ref_cell)
    if [w.lower() for w in lay] == [w.lower() for w in sch]:
        return None
    return f"port order differs: layout {lay} schematic {sch}"


def compare(layout_net: Path, layout_cell: str, ref_net: Path, ref_cell: str, report: Path) -> LvsResult:
    """netgen's comparison judged by verdict(), plus the top cells' port order (port_order). Raises LvsError
    when either netlist lacks its .subckt line or netgen wrote no report."""
    order = port_order(layout_net, layout_cell, ref_net, ref_cell)
    report.unlink(missing_ok=True)
    if shutil.which("netgen") is None:
        raise LvsError(f"netgen not found on PATH: cannot compare {layout_net} with {ref_net}")
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_net).resolve()} {layout_cell}",
           f"{Path(ref_net).resolve()} {ref_cell}", str(setup_file()), str(report.resolve())]
    proc = subprocess.run(cmd, cwd=report.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = report.with_suffix(".log")
    log.write_text(proc.stdout + proc.stderr)
    if not report.is_file():
        raise LvsError(f"netgen wrote no report comparing {layout_net} with {ref_net} (log {log})")
    res = verdict(report.read_text(), log.read_text())
    if order:
        res.reasons.append(order)
        res.clean = False
    return res
