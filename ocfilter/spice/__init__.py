"""Render SPICE decks from jinja2 templates and run them in ngspice (batch, through spicelib),
in parallel across the available cores. A deck that fails or does not converge raises
SimulationError naming the deck; no result is ever silently skipped."""
from __future__ import annotations

import logging
import os
import re
from pathlib import Path

import jinja2

# spicelib logs "Raw file or Log file were not found" for every batch run without a .raw (want_raw=False,
# the benches write their results with print/wrdata); run() checks each log itself and raises on failure
logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)

from ocfilter import params as _params

REPO = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("OCFILTER_BUILD", REPO / "build"))
PKG = Path(__file__).resolve().parents[1]

# sections of libs.tech/combined/sky130.lib.spice (as the toolchain notes list them: "SKY130 toolchain facts for the
# log-domain filter", §1)
KIT_SECTIONS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "lh", "hl", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm", "mc")
# The kit's FET corners all load parameters_cap_nom.spice: the MIM capacitance moves only in ll / hh (with
# FETs at tt). A FET corner paired with a MIM corner is a section of ours, "<fet>_cap<low|high>", composed
# from the kit's own files (the FET section with its parameters_cap_nom.spice include swapped for
# parameters_cap_low/high.spice) in a library generated under build/ -- the kit is never edited.
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
MIM_CORNERS = ("nom", "low", "high")
CORNERS = KIT_SECTIONS + tuple(f"{f}_cap{m}" for f in FET_CORNERS for m in MIM_CORNERS if m != "nom")

# ngspice log lines that mean the run is not to be trusted
# (gmin stepping may fail on the way and source stepping then succeed: only the last resort counts)
_FAIL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|could not find a valid modelname|"
                   r"no convergence|source stepping failed|simulation interrupted|"
                   # warnings after which ngspice goes on and exits 0: a netlist line dropped (a resistor,
                   # capacitor or inductor line without its value), a control line that printed or wrote nothing
                   r"is not a valid \w+ instance line, ignored|vector \S+ is not available|too few args",
                   re.IGNORECASE)


class PdkError(RuntimeError):
    """$PDK_ROOT/$PDK is not set up as the benches need it."""


class SimulationError(RuntimeError):
    """An ngspice run failed or did not converge; the message names the deck and the log."""


def pdk_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A (e.g. /opt/pdk)")
    lib = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise PdkError(f"sky130 combined model library not found at {lib} (check $PDK_ROOT and $PDK)")
    return lib


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the benches know {', '.join(CORNERS)}")
    return corner


def corner_name(fet: str, mim: str = "nom") -> str:
    """Model section of a FET corner paired with a MIM corner ('nom' is the kit's own section)."""
    if fet not in FET_CORNERS or mim not in MIM_CORNERS:
        raise ValueError(f"unknown corner pair ({fet!r}, {mim!r}): FET corners {FET_CORNERS}, MIM corners {MIM_CORNERS}")
    return fet if mim == "nom" else f"{fet}_cap{mim}"


def split_corner(corner: str) -> tuple[str, str]:
    """(FET corner, MIM corner) of a model section name."""
    check_corner(corner)
    fet, _, mim = corner.partition("_cap")
    return fet, mim or "nom"


def model_lib(corner: str) -> Path:
    """The library file a deck at corner loads: one section, corner's, written under build/models from the kit's
    text. ngspice reads the includes of every section of the library file a deck names, not only the section's
    own: an op-finder deck of the block at tt took 5.7 s with the kit's combined library and 2.3 s with its tt
    section alone, the same 470 values to the last digit (2026-12-21). A kit section is copied as it stands, its
    includes pointed at the kit's folder; a FET x MIM pair is the kit's FET section with its
    parameters_cap_nom.spice include swapped for parameters_cap_low/high.spice. The kit is never edited, and the
    same model files are read (tests/test_benches.py runs each against the kit's own library). Rewritten only
    when the text changes."""
    check_corner(corner)
    kit = pdk_lib()
    text = kit.read_text()
    fet, mim = split_corner(corner)
    src = corner if corner in KIT_SECTIONS else fet
    m = re.search(rf"^\.lib {src}\n(.*?)^\.endl {src}\s*$", text, re.MULTILINE | re.DOTALL)
    if not m:
        raise PdkError(f"{kit}: no section {src}")
    body = re.sub(r"^\.include (\S+)", lambda mm: f'.include "{kit.parent / mm.group(1)}"', m.group(1),
                  flags=re.MULTILINE)
    what = f"section {corner} of {kit}"
    if corner not in KIT_SECTIONS:
        if m.group(1).count("continuous/parameters_cap_nom.spice") != 1:
            raise PdkError(f"{kit}: section {fet} does not include parameters_cap_nom.spice once")
        body = body.replace("parameters_cap_nom.spice", f"parameters_cap_{mim}.spice")
        what = f"section {fet} of {kit} with parameters_cap_{mim}.spice for parameters_cap_nom.spice (FET x MIM corner)"
    new = "\n".join([f"* {what},", "* one section alone, so a deck reads only its own includes (ocfilter.spice.model_lib); "
                     "do not edit", f".lib {corner}", body.rstrip("\n"), f".endl {corner}", ""])
    path = BUILD / "models" / f"{kit.parents[2].name}_{corner}.lib.spice"
    if not (path.is_file() and path.read_text() == new):
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(new)
        os.replace(tmp, path)
    return path


_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader([str(PKG / "templates"), str(PKG / "benches")]),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template: str, **ctx) -> str:
    """Render a template; every deck sees the parameter file as `p` and the model library as `lib`."""
    ctx.setdefault("p", _params.load())
    ctx.setdefault("lib", model_lib(ctx["corner"]) if "corner" in ctx else pdk_lib())
    ctx.setdefault("devnoise", None)  # device noise streams: only the noise bench renders them
    return _env.get_template(template).render(**ctx)


def identity(p=None) -> str:
    """What a design is, as text: every input that decides what a bench measures on the block, apart from the
    bench's own condition (corner, temperature, supply, codes, signal, seed). Three parts:
    - the block netlist as the templates render it from p, without comment and blank lines (a comment is not
      a design change);
    - every value of the parameter file: some never reach the netlist but are applied at the pins or choose
      what is measured (I_REF = ref_units x i_unit_a appears there only as a comment; i_z_code and fc_lsb_hz
      choose the spec's 1 kHz setting);
    - I_REF at the pin at the spec's temperatures, as the benches drive it (Params.i_ref_at, PTAT): a change
      of that law is another bias."""
    from ocfilter import spec as _spec
    p = p or _params.load()
    lines = [ln.rstrip() for ln in render("ocfilter.spice.j2", p=p).splitlines()]
    net = [ln for ln in lines if ln and not ln.lstrip().startswith("*")]
    values = [f"{k} = {v!r}" for k, v in sorted(p.values().items())]
    cond, _ = _spec.load()
    temps = sorted(set(cond["temperature_c"].values()))
    pins = [f"iref at {t!r} C = {p.i_ref_at(t)!r}" for t in temps]
    return "\n".join(["[netlist]", *net, "[parameters]", *values, "[pins]", *pins]) + "\n"


def design_id(p=None) -> str:
    """A short fingerprint of the design (identity: the rendered netlist without comments, every value of the
    parameter file, and I_REF at the pin): results carried from one run to another (the committed corner and
    Monte Carlo figures, the build files the datasheet reads) are used only for the design they measured."""
    import hashlib
    return hashlib.sha1(identity(p).encode()).hexdigest()[:12]


def write_deck(folder: Path, name: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's ngspice start-up (hsa compatibility, no model check) beside every deck
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n# one thread per run: the pool spreads runs over the cores (ngspice here is OpenMP-built)\nset num_threads=1\n")
    deck = folder / name
    deck.write_text(text)
    return deck


def jobs() -> int:
    """The parallel ngspice runs: the run's workers (parallel.cores)."""
    from ocfilter import parallel
    return parallel.cores()


def _check_task(deck: Path, retcode, log: Path | None, why: str = "") -> None:
    """ngspice ran to its end: exit status 0 and a .log (spicelib renames the log of a failed or timed-out
    run to .fail; a time-out or a crash is retcode != 0 with no error line in the log)."""
    if retcode is None or retcode != 0:
        kind = "timed out or could not start" if retcode == -2 else f"exited with status {retcode}"
        raise SimulationError(f"ngspice {kind} on deck {deck}{': ' + why if why else ''} (log: {log})")
    if log is not None and Path(log).suffix == ".fail":
        raise SimulationError(f"ngspice run of deck {deck} failed (spicelib's .fail log: {log})")


def _check_log(deck: Path, log: Path | None, raw: Path | None, want_raw: bool) -> None:
    if log is None or not log.is_file():
        raise SimulationError(f"ngspice produced no log for deck {deck}")
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if _FAIL.search(ln)]
    if bad:
        raise SimulationError(f"ngspice failed on deck {deck}: {bad[0]} (log: {log})")
    if want_raw and (raw is None or not raw.is_file() or raw.stat().st_size == 0):
        raise SimulationError(f"ngspice wrote no waveform for deck {deck} (log: {log})")


def run(decks: list[Path], *, want_raw: bool = True, timeout: float = 1800.0, progress: str | None = None):
    """Run decks in parallel (the ngspice on PATH); return [(raw, log)] in the order of decks. Raises on the
    first failure: no ngspice on PATH, a non-zero exit, a time-out (timeout is a guard against a hung process,
    not a budget), a .fail log, an error line in the log, a netlist line ngspice dropped, or no waveform where
    one is wanted. The files a deck writes itself are checked by their readers (harness.read_values: a missing
    file or an unparsable line is an error)."""
    import shutil

    from spicelib import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # the ngspice on PATH (spicelib would otherwise take a fixed path it finds at import, whatever PATH says)
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError(f"ngspice is not on PATH ({os.environ.get('PATH', '')!r}): no deck can run")
    if NGspiceSimulator.spice_exe != [exe]:
        NGspiceSimulator.create_from(exe)
    NGspiceSimulator.set_compatibility_mode("hsa")
    decks = [Path(d) for d in decks]
    results: dict[Path, tuple] = {}
    by_folder: dict[Path, list[Path]] = {}
    for d in decks:
        by_folder.setdefault(d.parent, []).append(d)
    done = 0
    for folder, group in by_folder.items():
        runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=jobs(), timeout=timeout,
                           cwd=folder)
        tasks = [(d, runner.run(d, exe_log=True)) for d in group]
        runner.wait_completion()
        for d, task in tasks:
            if task is None:
                raise SimulationError(f"spicelib did not start ngspice on deck {d}")
            raw, log = task.get_results() or (None, None)
            raw = Path(raw) if raw else None
            log = Path(log) if log else d.with_suffix(".log")
            _check_task(d, task.retcode, log, getattr(task, "exception_text", "") or "")
            _check_log(d, log, raw, want_raw)
            results[d] = (raw, log)
            done += 1
            if progress:
                print(f"[{progress}] {done}/{len(decks)} {d.name}", flush=True)
    return [results[d] for d in decks]


def read_raw(raw: Path):
    from spicelib import RawRead
    return RawRead(str(raw), verbose=False)
