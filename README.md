# ocfilter

A tunable audio-band low-pass filter IP for sensor microcontrollers on SkyWater SKY130 at 1.2 V:
a class-AB dynamic-translinear (log-domain) first-order low-pass — a companding integrator (sinh/cosh
loop, one integrating MIM capacitor) in unity feedback, fed by a geometric-mean class-AB splitter
(seed 000 Fig. 4). Current in, current out. A 5-bit current DAC sets the cutoff current I_F
(fc = I_F / (2π n U_T C)), a 4-bit DAC from the same unit-cell array sets the noise-optimisation
current I_Z.

Views: the hand analysis (`ocfilter.hand`), the behavioural time-domain model (`ocfilter.model`), and
the transistor view on sky130A: netlists rendered from `ocfilter/templates` (one jinja2 template per
subcircuit: DAC, bias/log diodes, splitter, divider, sinh/cosh loop, output stage, top cell), benches in
`ocfilter/benches`, corners in `ocfilter/corners`.

## Quick start (fresh machine with ngspice 45 and `$PDK_ROOT` = the folder holding sky130A)

```sh
make install datasheet    # characterise the block, write datasheet/ocfilter.md and its plots (~9-13 min on 6 cores, ~20 on 2)
make install test         # run the test suite (what CI runs: .ci/run)
```

`make install` is `python3 -m pip install -e .` (Python 3.11; dependencies in `pyproject.toml`).
`OCFILTER_JOBS=N` limits the parallel workers (default: all cores). Other targets: `make sim` (transistor
view at tt / 1.2 V / 27 °C with the op report of every device), `make corners` (corner run →
`reports/corners.md`), `make mc` (Monte Carlo → `reports/mc.md`, `reports/mc_block.md`), `make noise` (transistor noise at
tt and the two extreme corners: `.noise` with every device's share, THD-limited input, idle-noise DR, SNR
with the signal present from a device-noise transient, the behavioural view's max SNR at each point, and
the seed's I_Z experiment on the transistor view at tt → `reports/noise.md`), `make opt` (the optuna area
study, below), `make bench` (device benches), `make help`.

### Area optimisation (`make opt`)

An optuna study minimises the block's area (`ocfilter/opt/area.py`: the hand estimate of the rendered
netlist until the layout exists — the one function to change then) subject to every line of the spec,
measured on the transistor benches in stages, cheap first (`ocfilter/opt/evaluate.py`): nominal (tt: fc at
codes 0/5/31, DC gain, THD, supply, both DACs at tt and over the 30 MC seeds) → extremes (ss −40 °C 1.1 V,
ff 85 °C 1.3 V) → noise (idle DR at tt, ss −40 °C 1.3 V, tt −40 °C 1.1 V; max SNR only if every DR passes) →
mc (30 dies) → corners (19 points, all codes). A trial stops at its first failing stage and is kept as
infeasible with the figures it missed; mc and corners run only within the area limit. Variables and
ranges: `ocfilter/opt/space.py`. The study lives in `build/opt/study.db` (optuna's SQLite storage: `make
opt` again continues it; `optuna trials --study-name ocfilter-area --storage sqlite:///build/opt/study.db`
inspects it), seeded TPE with constraints, `nproc / OPT_JOBS_PER_TRIAL` trials at once, one subprocess
and build folder per trial, progress one line per trial. Budget: `make opt OPT_TRIALS=200 OPT_MINUTES=60`
(defaults; no stage starts that would end after the minutes). At the end it writes `reports/opt.md`,
`reports/opt.json` and `datasheet/opt_tradeoff.png`, and, if a design passed every stage and is smaller
than the file's, writes it to `ocfilter/params.toml` (loop device constants refitted); `make corners mc
datasheet` then regenerates the full reports. `make opt-report` rewrites the report from the stored study.
Measured: 92 trials in 89 min on 8 cores (3 trials at once, 2 jobs each); per stage ~1 min (nominal),
~1 min (extremes), 4–9 min (noise), 2 min (mc, stopped at its first failing batch) and 48 min (corners, one
full run on 2 jobs). The last study's outcome: `reports/opt.md`.

### Transistor-view run times

Each bench finds its operating point with an op-finder deck (the integrator's capacitor replaced by a
bisected source, see `ocfilter/benches/harness.py`) and then runs the closed block from that exact
solution; up to 8 copies of the block share one deck, so the library loads once per deck, and the
benches at one point share one op-finder per setting. A corner point with all 32 I_F codes is 10
ngspice runs (4 decks of 8 codes × op-finder + .ac, THD transient, op report) plus the noise benches
(.noise, the 8-amplitude THD search, the per-geometry gamma decks, two device-noise transients); the full
corner run (`make corners`, 19 points) took 134 min wall on 8 cores shared with other jobs (27 min before
the noise benches were added) — it is not in CI. `make mc` (30 dies of the whole block, one deck per die and setting: 240 runs; 30-seed DAC
linearity and all corners: 37 s on 8 cores) — wall time in `reports/mc_block.md`.
CI (`.ci/run`, 2 cores): 45 min measured on 2 dedicated cores of a fresh clone (the main-job test, with
`.noise`, the THD search, the device-noise transients and the behavioural view's SNR at tt, ~20 min). `tests/test_transistor.py` is the other large part (tt and ss/−40 °C/1.1 V at
codes 0, 5, 15, 31 against the spec and the behavioural view, the extracted characteristic and THD at
both points, op at tt, two Monte Carlo dies); the noise benches and the characteristic cache their
results in-process, so the tests reuse what the main job measured. `make noise` (3 points and the 16-code I_Z experiment): ~40 min on 8 shared
cores; `make sensitivity`: ~30 min on 4 cores.

## Specification (fixed in Release 1: `spec/ocfilter.yaml`, reasons in `spec/rationale.md`)

Over tt/ss/ff, 1.1–1.3 V, −40…85 °C, 30 Monte Carlo seeds unless a line says otherwise; PTAT I_REF at
its pin; the "1 kHz setting" is I_F code 5, I_Z code 5; test tone 250 Hz; noise band 20 Hz–20 kHz.

| Figure | Limit | Measured where |
|---|---|---|
| fc at code 0 / code 31 | 142–192 Hz / 4.53–6.13 kHz (167 Hz·(code+1) ±15 %) | `fc_vs_code` bench (.ac, −3 dB), all codes; behavioural: `model.characterise.fc_hz` |
| DC gain | 0 ± 0.5 dB | `dc_gain` bench; behavioural `dc_gain_db` |
| THD at input peak = I_X | ≤ 1 % | `thd` bench (transient, FFT); behavioural `thd_pct` |
| Max SNR (THD ≤ 1 % inputs) | ≥ 57 dB | `snr_vs_input` bench with device noise; behavioural `snr_db` |
| Idle-noise DR | ≥ 65 dB | `dr_idle` bench; behavioural `max_input_for_thd` / `idle_noise_rms` |
| DAC DNL / INL (both DACs, end-point) | ≤ 0.5 / 1 LSB | `dac_linearity` bench + Monte Carlo |
| Supply current at 1 kHz setting | ≤ 2 µA | `supply_current` bench (.op) |
| Area | ≤ 0.02 mm² | layout bounding box (estimate in `ocfilter.hand` until then) |

The current figures of each view are in [`datasheet/ocfilter.md`](datasheet/ocfilter.md).

## Layout of the repository

| folder | what |
|---|---|
| `ocfilter/params.toml` | the one parameter file: sizes, bias currents, fitted device constants |
| `ocfilter/hand/` | hand analysis: seed 000 eq. (9)–(43), Table 1, cutoff law, eq. (4) of seed 001, I_Z trade-off, estimates |
| `ocfilter/model/` | behavioural time-domain model and its measurements |
| `ocfilter/benches/` | ngspice benches (jinja2 decks) and their Python: block (fc, DC gain, THD, op, extracted characteristic), noise, DAC, devices |
| `ocfilter/corners/`, `ocfilter/mc/` | corner run and Monte Carlo (reports in `reports/`) |
| `ocfilter/opt/` | the optimiser: search space, area model, staged spec evaluation, optuna study, report |
| `ocfilter/spice/` | rendering decks and running ngspice through spicelib, in parallel, with failure detection |
| `ocfilter/datasheet/` | the main job |
| `spec/` | the specification and its rationale |
| `tests/` | pytest; `-m spice` selects the ones that run ngspice |

Generated files go to `build/` (ignored).
