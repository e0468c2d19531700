# ocfilter

A tunable audio-band low-pass filter IP for sensor microcontrollers on SkyWater SKY130 at 1.2 V:
a class-AB dynamic-translinear (log-domain) first-order low-pass — a companding integrator (sinh/cosh
loop, one integrating MIM capacitor) in unity feedback, fed by a geometric-mean class-AB splitter
(Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Fig. 4). Current in, current out. A 5-bit current DAC sets the cutoff current I_F
(fc = I_F / (2π n U_T C)), a 4-bit DAC from the same unit-cell array sets the noise-optimisation
current I_Z. The bias is quiet by construction (issue 14): the I_Z log diode LR and the sinh cells' forced
sides E1A and E2A are `quiet_m` units (of `core_m` fingers) at `quiet_m` × I_Z; the references iz_line, vr and vx are held by
MOS-capacitor filters, pfet_01v8 in accumulation of W/L 10/10 µm, the gate on the higher node (XCFZ: gate vdd,
low node iz_line, 28 fingers, 20.0 pF; XCFR: gate vr, low node lift, 14 fingers, 9.66 pF; XCFX: gate vx, low
node lift, 6 fingers, 4.14 pF; C at 1 kHz, each alone at the voltages the block's op gives its nodes at tt
27 °C 1.2 V, the 1 kHz setting: `make sim`, design `01117e7e1e3a`, 2026-12-21); every translinear cell's
forced (A) device is cascoded like its outputs; and the loop devices are nfet_01v8_lvt W/L 4/2, but for the
K cell's A device KA and the cosh log diode LC, which carry I_F and I_cosh, at 16/2.

Views: the hand analysis (`ocfilter.hand`), the system view a product team is handed — the behavioural
time-domain model `ocfilter.model.Block.from_params`, in numpy, fed by the parameter file and the block's pins
alone (below: it does not yet agree with the transistor view within the requirements' bars) — and the
transistor view on sky130A: netlists rendered from `ocfilter/templates` (one jinja2 template per
subcircuit: DAC, bias/log diodes, splitter, divider, sinh/cosh loop, output stage, top cell), benches in
`ocfilter/benches`, corners in `ocfilter/corners`.

## Quick start (fresh machine with ngspice 45 and `$PDK_ROOT` = the folder holding sky130A)

```sh
make install datasheet    # characterise the block, write datasheet/ocfilter.md and its plots (run time: "Run times" below)
make install test         # run the test suite (what CI runs: .ci/run; run time: "Run times" below)
```

`make install` is `python3 -m pip install -e .` (Python 3.11; dependencies in `pyproject.toml`).
`OCFILTER_JOBS=N` limits the parallel workers (default: all cores). Other targets: `make sim` (transistor
view at tt / 1.2 V / 27 °C with the op report of every device and the bias filters' capacitance at it), `make corners` (corner run →
`reports/corners.md`), `make mc` (Monte Carlo → `reports/mc.md`, `reports/mc_block.md`), `make noise` (transistor noise at
tt, the judge's extreme and noise points: `.noise` with every device's share, THD-limited input, idle-noise
DR, SNR with the signal present from a device-noise transient; the behavioural view's max SNR at tt and the
extremes' FET corners; the I_Z experiment of Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters* (Figs. 9, 10) on the transistor view at tt → `reports/noise.md`),
`make loops` (which translinear loop limits THD: every loop's law checked on the THD transient at tt and ss −40 °C
1.1 V, each error referred to the output's harmonics → `reports/thd_loops.md`), `make startup` (power-up from 0 V: supply, I_REF and codes ramped at every FET corner × supply × temperature, the
bias references, cascode gate and capacitor state checked against the op-finder's solution at 19 points →
`reports/startup.md`), `make check` (the judge, below), `make opt` (the optuna area
study, below), `make bench` (device benches), the DAC's physical sign-off (`make layout drc lvs check-layout
pex`, or `make signoff` for all five, below), `make help`.

### Layout and sign-off of the DAC (`make layout drc lvs check-layout pex`)

`ocf_dac` (the one unit-cell array: reference, I_F, I_Z and I_X cells, steering switches, bit inverters) is
drawn by `ocfilter/layout/dac.py` as Magic Tcl run in batch; every device is the kit's generator
(`magic::gencell sky130::…`) at the sizes of `ocfilter/params.toml`, whose geometry the generator measures
first (`ocfilter/layout/magic.py`). The unit cells sit in one common-centroid grid built from the cell
counts of the parameter file (point-symmetric groups; the grid is printed in `reports/layout.md`), with a
full ring of dummy cells, a p-tap strip under every row and a p-tap guard ring; the switch bank sits under
the array with its own taps and n-well. Each target draws afresh and then:

| target | what | writes |
|---|---|---|
| `make layout` | draw | `build/layout/ocf_dac.{mag,gds}`, `datasheet/layout_ocf_dac.png` |
| `make drc` | Magic `drc(full)` (top cell and a flattened copy) and KLayout `sky130A_mr.drc` with `feol`, `beol`, `offgrid`, `floating_met` and `seal`: every rule group of the kit's deck (density and fill are not in it), in two passes (`drc.KLAYOUT_PASSES`), the seal-ring group off and then on, because that switch trades checks: on, the deck judges a ring-shaped cut by seal-ring rules in place of its rectangle rule (a ring-shaped licon then passes), off, it never runs the seal-ring rules; a floating piece of metal (one that touches no contact or via) fails `m1.x` … `m5.x` on every cell (the kit's deck has no such rule for local interconnect: a floating li1 box passes it, both passes, on a copy of `ocf_dac`, 2026-12-21; nothing in the project catches one). A cell that fails to load is an error, never a 0, and a KLayout pass counts only if it proves which groups ran (`drc.groups_ran`, `drc.KLAYOUT_PROOF`): each group on has at least one rule category of its own in the report (read from the kit's deck, `drc.deck_groups`) and, for `feol`, `beol`, `offgrid`, its section line in the log (`FEOL section`, `BEOL section`, `OFFGRID-ANGLES section`); a group off (seal in the first pass) has neither | `reports/drc.md` (markers per rule) |
| `make lvs` | flat Magic extraction against the subcircuit rendered from the templates plus the layout's dummies, netgen with the kit's setup; passes only on a unique match with pins, no property errors, no black box of ours, and the extracted top cell's ports in the order of the schematic's `.subckt` line (netgen matches pins by name; the benches instantiate by position) | `reports/lvs.md` |
| `make check-layout` | KLayout Python on the GDS: guard ring closed, a dummy row/column on every side (gates counted per row and column against the grid from the parameter file), every unit cell L × W, and every switch-bank gate at one of its planned kinds and sizes with the planned count per size (one device of a merged parallel group can be off by n × the LVS tolerance unseen by LVS) | `reports/layout.md` |
| `make pex` | C-only and R+C extraction of the flattened layout, then the `dac_linearity` bench on the R+C netlist at tt 27 °C 1.2 V, ss −40 °C 1.1 V, ff 85 °C 1.3 V and the spec's 30 seeds | `build/layout/ocf_dac_pex_{c,rc}.spice`, `build/postlayout/summary.json`, `reports/layout.md` |
| `make filtcap` | the bias filters' MOS-capacitor array `ocf_filtcap` (`ocfilter/layout/filtcap.py`, its box per gate area is what the area model applies) and the MIM-over-MOS-capacitor cell (`ocfilter/layout/mimover.py`) drawn, both DRC decks and LVS on each | `reports/filtcap.md` |

Each step exits non-zero on a failed verdict. The area line is measured only on the DRC/LVS-clean layout
of the whole block (`ocfilter/signoff/area.py`), which is not drawn yet: the judge and the datasheet print
`area_mm2` as not measured, a row of `spec/unmet.yaml` (`tests/test_area_not_measured.py`). The area
model (`ocfilter/opt/area.py`, an estimate: the optimiser's objective) counts the DAC by
its drawn bounding box, beside the rest; the rest is the larger of the MIM plates and the devices under them:
the bias filters by their drawn array (`ocf_filtcap`, `ocfilter/layout/filtcap.py`, DRC and LVS clean in
`tests/test_filtcap.py`) and the transistors, not drawn yet, by their gate area times the drawn DAC's box
per gate area (`area.breakdown` marks each part drawn or estimated); `make mc` adds the post-layout run
to `reports/mc.md`, and the main job (`make datasheet`) runs the whole path for the datasheet's
post-layout column and layout picture. The run times of `make drc`, `lvs`, `pex` and `filtcap` (each with its
drawing) are rows of "Run times" below. `tests/test_layout.py` runs it
all in CI with the planted faults and the verdict gates on recorded tool outputs in `tests/cases/`
(regenerated by `make cases`, which runs `tests/cases/make_cases.py`).

**Planted faults are patches, never switches.** The product has no fault flag or parameter
(`tests/test_imports.py` scans `ocfilter/` for one). Each fault is a file in `tests/cases/faults/` whose first
lines say it is a deliberate test bug and what it does; `tests/faults.py` applies it to a copy under
pytest's tmp folder (the Magic Tcl the generator wrote, then Magic draws the copy; or a rendered deck) and
refuses a patch whose anchor is not found. The fixed list runs on every design (values such as the MSB's
group or the metal-1 rule are read from the parameter file, the plan and the kit): the MSB group at W × 0.8
(LVS property error; schematic and post-layout DNL), each side's dummy row or column, one dummy cell, one
unit narrowed or shortened (layout check, each failing its own item alone), a ring cut, an open drain and a
metal-2 short (LVS), a metal-1 shape (with a via1 and a metal-2 pad on it: no floating metal) at the rule
− 0.005 µm from the ring (both DRC decks fail) and at the rule (both pass), one switch's W at +1.5 × and its L at −1.5 × the netgen setup's tolerance (read from the
setup file: LVS alone fails; ±0.5 × passes), two ports swapped in the `.subckt` line (LVS fails on the
port order), the start-up bench's cascode-gate line pulled by 20 nA (not started), and, in a copy of the noise
bench, the DR taken from twice the input's rms and the `.noise` transresistance halved (the judge's second
measurement disagrees at every column). Off the
manufacturing grid: Magic rounds a coordinate to its own grid (a 1.001 µm box comes out 1.000 µm in the
GDS it writes: `test_magic_rounds_an_off_grid_box_to_its_grid`), so those faults are boxes that
`faults.build_gds` adds with KLayout's Python module to a copy of the drawn GDS: the case `c-offgrid`
(`tests/fixtures`: a metal-1 box 1.001 × 1.000 µm, 2 µm above `ocf_dac`) as the metal 1 of a via stack
(`via_stack.patch`: metal 1, via1, metal 2, so no metal floats), the same metal 0.999 µm wide and 1.001 µm
tall and the metal 2 1.001 µm wide, each failing the KLayout deck on its own layer's `*_OFFGRID` rule alone,
the stack on the grid clean, and the case's bare box failing on `m1_OFFGRID` and `m1.x`. Floating metal
(case `c-floating-metal`, `tests/test_floating_metal.py`): a 1 × 1 µm box on metal 1 and on metal 2 2 µm
above each drawn cell (`ocf_dac`, `ocf_filtcap`, `ocf_mimover`), on metals 3, 4 and 5 above `ocf_dac`
(`floating_box.patch`), and a metal-2 box painted inside `ocf_dac` by a patched copy of its Tcl
(`metal2_box_inside.patch`), each failing on its layer's `m*.x` rule alone in both passes; the clean control
is a via stack on every pair of metals on each cell, whose seal-on report also holds every rule category the
kit's deck writes. Why two passes: a ring-shaped licon fails only the seal-off pass (`ring_cut_box.patch`,
`licon.1`), a ring-shaped via1 in a moduleCut area only the seal-on pass (`ring_via_modulecut.patch`,
`via.3_b`). The DRC step itself is planted too: a copy of `ocfilter/signoff/drc.py` that passes any one
group as `false` or `0`, or leaves its switch off (`klayout_switch_set.patch`, `klayout_switch_dropped.patch`),
or runs its seal-off pass with `seal=true` (`klayout_switch_flipped.patch`), must fail naming that group and
pass alone; with `offgrid=false`, with that switch left off, with `floating_met=false` and with the seal
switch flipped it is run with the kit's deck on the drawn `ocf_dac`, whose reports then hold 0 markers
(`tests/test_signoff_gates.py`).

**A check that cannot run fails.** `spice.run` fails on a non-zero exit, a time-out, spicelib's `.fail` log,
an error line or a control line that printed nothing; `harness.read_values` on a missing file or an
unparsable line; `drc.parse_magic` on any `DRC_` line it cannot parse; KLayout on a non-zero exit, a
missing or unreadable report, or, in either pass, a group it sets on without a rule category of its own in
the report (or, for feol, beol and offgrid, without its section line in the log), or a group it sets off
with either; netgen on no, empty or truncated output; the layout check on
a missing or empty GDS; extraction that writes nothing; a tool not on PATH; the judge on a value that is
not a finite number or a figure not measured; the second measurement of DR and max SNR on a THD search that
does not cross the limit once, a `fourier` or `.noise` output it cannot read, or a term it cannot compare. Each
has a test that removes or garbles its input (`tests/test_signoff_gates.py`, `tests/test_spice_gates.py`,
`tests/test_judge_gates.py`, `tests/test_startup.py`, `tests/test_fc_read.py`, `tests/test_noise_second.py`); every worst-of selector is tested on unequal inputs in
both orders (`tests/test_selectors.py`), and every check over several items with one item just past its
limit on each side (`tests/test_one_item.py`).

### The judge (`make check`; in CI through `tests/test_judge.py`)

Every line of `spec/ocfilter.yaml` measured by the short form of its bench and held against its limit, in
ONE table printed at the end of every CI run with the specification table's figure beside each limit
(`original:` in the spec; `fc_step`, the project's own line, says so and why). Columns: tt 27 °C 1.2 V (every
figure); the extreme points, ss with the large MIM at −40 °C 1.1 V and ff with the small MIM at 85 °C
1.3 V (fc, fc_step, DC gain, THD, supply, DAC DNL/INL: the worst points of every corner run); the points
where DR and max SNR are worst in the corner run, both with the large MIM (DR: ff 85 °C 1.3 V; SNR: tt −40 °C
1.1 V, 0.22 dB above the run's worst, ss −40 °C 1.1 V, an extreme point; a test holds the judge's points to the
committed corner run's worst of every figure to 1 % of each limit); and a short Monte
Carlo (`MC_SEEDS` = 14, 27, 28 of the spec's 30 for the block: the worst die of every figure the spec
holds over Monte Carlo in the 30-die run — 27 fc at code 0, 28 fc at code 31, 14 THD and DC gain;
a test holds it; all 30 for the DACs). Short forms: fc at codes 0, 5, 31 (fc_step over those three), THD at
1 × I_X, the noise benches as the main job runs them. A figure is judged only where the spec holds it
(`conditions.over`); area at tt is the bounding box of the DRC/LVS-clean top cell, and while the block is not
drawn its cell reads "not measured" with the estimate beside it, a listed row, never a pass. `make check`
writes `build/check/judge.md` and exits 1 on a problem.

**DR and max SNR are measured twice** (issue 45: a DR computed from twice the input's rms, 6.02 dB high, passed
every check). At every column where the judge judges them, `ocfilter/benches/noise_second.py` measures them
again with decks and analyses of its own: the THD-limited input searched by simulation (one deck per input
peak, THD by ngspice's `fourier` over the last of three periods after 8 ms, a doubling ladder and two rounds of
refinement, and a deck at the answer whose THD must be the limit within 2 %), the input's rms measured by the
simulator, its own `.noise` (linear grid, integrated in Python) and its own device-noise transient for the SNR
(another seed, another record, the harmonics fitted out by least squares). The judge holds its DR and max SNR,
the THD-limited input and idle noise they are built from, and the noise bench's idle transient (whose noise
streams make the SNR's noise) to it: DR, input and idle noise within 0.5 dB, max SNR within 1 dB (two records of
the noise, each ~0.2 dB uncertain), the idle transient within 10 % in rms; each catches a factor of 2. A term
apart by more, or one that cannot be compared, is a problem; `build/check/judge.md` prints the two side by side.
What the two share: the operating point's starting guess and the device-noise streams' sizes
(`noise.noise_sources`), which the idle transient's hold to the second `.noise` ties to it at every column. In
CI at commit 33be776 (design `01117e7e1e3a`, 2026-12-22) they agreed within 0.07 dB on DR, THD-limited input and
idle noise and within 0.40 dB on max SNR (the second one higher at all three columns); the noise bench's idle
transient sat 0.37–0.42 dB (4–5 % in rms) under the second `.noise` at all three, so both SNRs, built on those
streams, may read up to ~0.4 dB high.
`tests/test_noise_second.py` holds the judge's run to it, plants the fault of the case `c-dr-crosscheck`
(`tests/fixtures`: the answers of independent benches at tt and at ff with the large MIM, 85 °C, 1.3 V) and the
`.noise` transresistance halved as patches to a copy of the noise bench (each must disagree at every column while
the limits alone pass it), and compares the judge's DR, THD-limited input and idle noise with the case's
answers from the judge's own run. The datasheet's DR and max SNR are the same bench's figures but are not
compared with the second measurement themselves (the requirement row `crosscheck_every_figure` says which
figures have no second measurement).

### The two views and their agreement (`ocfilter/agreement`; in CI through `tests/test_views_agreement.py`)

The requirements' proof: both views agree on fc within 10 %, THD within 3 dB and max SNR within 1.5 dB. The
view held to it is the one a product team is handed: `Block.from_params` (the datasheet's Behavioural
column) given what the block's pins and the kit give at the point — the I_F and I_Z codes, the temperature,
the PTAT I_REF at its pin, the MIM corner's capacitance ratio — and nothing from a transistor run of the block
(its loop-device constants n_wi, I_spec and the noise excess come from the single-device bench `make bench`).
It has no FET corner and no supply. CI compares it with the judge's own transistor run at tt (fc at I_F codes
0, 5, 31, THD at 1 × I_X, max SNR), at the judge's two extreme points (fc, THD) and at its two noise points
(max SNR), the system view's THD-limited input and SNR measured as the transistor's are
(`benches.noise.view_max_snr`). Each bar is a requirement decided by that test (`views_agree_fc`,
`views_agree_thd`, `views_agree_snr`): a miss is a row of the one list with its values, a row that is met
fails CI. The case `c-views-agreement` (`tests/fixtures/c-views-agreement/case.yaml`, an independent .ac
bench's transistor values at tt) runs in under a minute: each bar its values miss must be a listed row.

**Not mended: the system view misses all three bars.** Measured on design 622603784029, 2026-12-18 (the
judge's run, `make check`, compared as `tests/test_views_agreement.py` compares it), at tt:
fc at code 0 −16.3 % (154.6 Hz against 184.6 Hz; codes 5 and 31 within the bar), THD at 1 × I_X −7.3 dB
(0.0217 % against 0.0503 %), max SNR +7.3 dB (66.6 dB against 59.3 dB); the extreme and noise points are
further out (spec/unmet.yaml carries every value). The view has the ideal translinear law with EKV only in
the sinh loop: it lacks the K cell's tilt of fc over the codes, the DAC's gain (I_F and I_X 3–6 % over their
law at tt), the drawn loops' moderate inversion and drain-voltage errors at the class-AB peaks, the i_ma
mirror's lag, the cold cascodes' headroom and any FET corner (the datasheet's agreement and noise sections
say where each goes). Until a view agrees, a product team takes THD, max SNR and the corner figures from
the transistor columns of the datasheet.

The extracted view — the same dynamics on the transistor's own tables (`benches.block.characteristic`),
operating point (`Block.from_op`) and `.noise` — is fed by the run it is compared with: it checks the
extraction and the model's structure (`tests/test_transistor.py`, `tests/test_noise.py`, the requirements
`fc_op_model_ss_cold`/`fc_op_model_ff_hot`), never the agreement of the views.

### The one list of what is not met or not built (`spec/unmet.yaml`)

Two kinds of row (`ocfilter/unmet.py`), both printed at the end of every CI run:

- **figure rows** (figure, point, measured, reason, plan): a figure of the spec that misses its limit at a
  judge column, or that its bench cannot measure yet (today `area_mm2`: no layout of the whole block; the
  judge prints why, the estimate and what the estimate assumes, and never a pass). A miss or a figure not
  measured that is not on the list fails CI, and so does a listed row that now passes.
- **requirement rows** (requirement, what, source, plan, and what was measured where there is a figure):
  a cell, view, sign-off step, planted fault, phase-2 option or project rule of the requirements that is
  not built or not met. `spec/requirements.yaml` is the catalogue of all of them with how each is known to
  be built: files that exist once it is (then its row must leave the list; while they are missing its row
  may not be deleted — `tests/test_unmet.py` deletes each row and plants each one's evidence, and expects
  the failure), or the test that measures it (`decided_by`: that test fails on an unlisted miss and on a
  listed row that is met, and passes on a listed miss — e.g. the cold corner's Vds rule over the signal).

Nothing else is skipped or expected to fail (a test enforces it).

### Every figure names its run

Every report under `reports/`, every result file the datasheet carries or reads, and the datasheet itself
start with a run line: the command, the design (`ocfilter.spice.design_id`: a fingerprint of the rendered
netlist without its comments, every value of the parameter file, and I_REF at the pin at the spec's
temperatures as the benches drive it — I_REF reaches the netlist only as a comment, so a change of the
bias at the pins is another design, issue 31), the commit of the code (`+modified` if the code differed from it), the
date (`ocfilter/provenance.py`) and, in every report but the optimiser's (written from its stored study), the
run's wall time, the workers it was given and the cores it had (`provenance.done`; "Run times" below is held to
it). The datasheet refuses, and says so, any result of another design or one
that names none; a stale report (`reports/opt.md`, the study of an older design) says so at its head.
`tests/test_docs.py` holds all of it, and that no document is cited by file name or number.
What the opening above says of the netlist (the bias filters' device, size, nodes and capacitance, the loop
devices' W/L, the quiet bias's units, the forced devices' cascodes, the integrating MIM) is read from its words and
held to the rendered netlist and to `ocfilter.benches.block.filter_caps` by `tests/test_readme_netlist.py`
(issue 34: it said MIM filters of 5 pF each, and W/L 4/2 for KA and LC too); the filters' figures name the design
they measured, so another design fails until `make sim` is run again and the sentence rewritten.
`tests/test_design_id.py` holds the identity: the case `c-design-id-bias` (i_unit_a −5 %, which reaches the
netlist only as a comment) is another design and the committed corner and Monte Carlo results are refused for
it; every value of the parameter file, changed alone, changes the identity; so does another law at the
reference pin; a comment or another spelling of a value does not. Design ids written before issue 31 (in
reports' history, `spec/rationale.md`, `spec/unmet.yaml` and code comments) fingerprint the netlist alone:
`622603784029` there is the same design that is `01117e7e1e3a` now (the parameter file and the
reference pin's law are unchanged since commit d32a176, where that id first appears).

The MIM capacitor's corners are conditions since spec revision 2 (`spec/rationale.md`, "Capacitor
corners"): every FET corner is paired with cap_nom / cap_low / cap_high, sections composed from the kit's
own parameter files under `build/models` (`ocfilter.spice.model_lib`); `make corners` runs all 55 points.

### Area optimisation (`make opt`)

An optuna study minimises the block's area (`ocfilter/opt/area.py`: the drawn DAC's bounding box beside the
rest of the rendered netlist, counted as that module says; a point the DAC generator cannot draw is kept as
infeasible with the reason; the study of `reports/opt.md` was run on the hand estimate alone) subject to every line of the spec,
measured on the transistor benches in stages, cheap first (`ocfilter/opt/evaluate.py`): nominal (tt: fc at
codes 0/5/31, DC gain, THD, supply, both DACs at tt and over the 30 MC seeds) → extremes (the judge's:
ss with the large MIM −40 °C 1.1 V, ff with the small MIM 85 °C 1.3 V) → noise (idle DR at tt and the
judge's noise points; max SNR only if every DR passes) → mc (30 dies) → corners (every point of the spec,
all codes). A trial stops at its first failing stage and is kept as
infeasible with the figures it missed; mc and corners run only within the area limit. Variables and
ranges: `ocfilter/opt/space.py`. The study lives in `build/opt/study.db` (optuna's SQLite storage: `make
opt` again continues it; `optuna trials --study-name ocfilter-area --storage sqlite:///build/opt/study.db`
inspects it), seeded TPE with constraints, `nproc / OPT_JOBS_PER_TRIAL` trials at once, one subprocess
and build folder per trial, progress one line per trial. Budget: `make opt OPT_TRIALS=200`, a count of
trials (never minutes, so a budget asks the same trials on any machine). At the end it writes `reports/opt.md`,
`reports/opt.json` and `datasheet/opt_tradeoff.png`, and, if a design passed every stage and is smaller
than the file's, writes it to `ocfilter/params.toml` (loop device constants refitted); `make corners mc
datasheet` then regenerates the full reports. `make opt-report` rewrites the report from the stored study.
The last study (`reports/opt.md`: `make opt` at commit 944d197, 2026-12-16, on the design before issue 14 and
against specification revision 2, so stale for today's design and marked so) ran 134 trials and found no
feasible design; its trial-minutes and wall time, in that report, are another design's, and `make opt` has not
run on this design, so "Run times" below holds no time for it.

### Transistor-view run times

Each bench finds its operating point with an op-finder deck (the integrator's capacitor replaced by a
bisected source, see `ocfilter/benches/harness.py`), one deck per copy (issue 23: an 8-copy deck of the
scaled core took many times as long as each copy alone and failed gmin and source stepping where each copy
alone converged; its measurement is in the comment of `harness.py`), and then runs the closed block from that
exact solution; up to 8 copies of the block share one closed-block deck, so the library loads once per deck,
and the benches at one point share one op-finder per setting. Each deck loads its corner's section of the kit's
library alone (`spice.model_lib`, a one-section copy under `build/models` whose includes are the kit's own
files): ngspice reads the includes of every section of the file a deck names, and an op-finder deck of the block
at tt ran in less than half the time with its tt section alone, the same values to the last digit (issue 43;
its measurement is in the comment of `spice.model_lib`; `tests/test_benches.py` holds every section to the
kit's library). A corner point with all 32 I_F codes is 32 op-finder runs and 4 decks of 8 codes for the .ac,
a THD transient (its input peaks in decks of 4, side by side) and an op report, plus the noise benches (.noise,
the 8-amplitude THD search, the per-geometry gamma decks, two device-noise transients); the full corner run
(`make corners`, 55 points: FET × MIM corner × supply × temperature, plus tt nominal) is one process pool,
one point per worker, its decks one at a time. It is not in CI; the judge runs its worst points. `make mc`
runs 30 dies of the whole block (one deck per die and setting: 240 runs) and the DACs' 30-seed linearity and
all corners. Every deck's `.spiceinit` sets `num_threads=1` (ngspice here is OpenMP-built: one run took 1.6
cores, so parallel runs oversubscribed the machine), and there is one process pool (`ocfilter.parallel.pmap`:
its workers run their decks one at a time).

`tests/test_transistor.py` (tt and ss/−40 °C/1.1 V at codes 0, 5, 15, 31 against the cutoff law on their own
op, the extracted characteristic and THD at both points, op at tt, two Monte Carlo dies), the main-job test
and the judge are the large parts of CI; the noise benches and the characteristic cache their results
in-process, so the tests reuse what the main job measured. The characteristic (the static tables the
behavioural view integrates) is extracted on a sheared grid: a first deck walks the DC trajectory s(v) (the
input where the capacitor current is zero at each state), then every state's input is swept ±7 I_X around
it — a rectangle's far corners (a high state with a large opposite input) have no DC solution on the normal
branch at ss −40 °C 1.1 V, and every table point is checked to hold vcn.

CI (`.ci/run`) is held to the developers' guide's hour on 2 cores (`ci_time.LIMIT_S`): `.ci/run` reads the
clock (`date +%s`) before `make install` and after `make test`, and `ocfilter/ci_time.py` decides requirement
`ci_time` against the one list as every deciding test does: a run past the bound fails CI unless it is a row
of `spec/unmet.yaml`, a listed row on a run inside the bound fails, and a missing or garbled clock reading is
no time and fails; the time is judged even when a test failed. The last line of every CI log is that verdict
(`tests/test_ci_time.py`, case `c-ci-time`: the gate just past and just inside the bound, and a copy of
`.ci/run` with a stand-in `make` and a scripted clock), and `.ci/run` writes the time, `make test`'s exit status
and the verdict under its run line to `reports/ci_time.md`, the record of its row in "Run times". This
machine's speed varies from run to run (up to 2× between runs of one op report of the block in issue 43), so
one run inside the bound does not show every run inside it; a run past it fails CI instead of passing
silently.

### Run times

Every run time this README states is a row of this table: the wall time a run recorded in its own run line
(`provenance.done`: from the run's stamp, taken as it starts, to its report; the workers it was given,
`OCFILTER_JOBS`, which the Makefile sets to the cores the shell may use; and the cores its CPU affinity gave
it). `tests/test_run_times.py` holds each row to that line (`ocfilter/run_times.py`): the same command, this
design, the commit (never a run of modified code), the day, the workers and cores, and the time within the
precision it is written to; a time written anywhere else in this README, or in the Makefile's help, fails the
same test (case `c-readme-run-time`: the quick start's time for `make install datasheet` was short of the
datasheet's own record by 2× and of a run pinned to 2 cores by 3×, and nothing read it). A re-run writes a new
record, and CI fails until its row is written again from it. Not in a recorded time: `make install` (pip,
before the stamp) and Python's start-up and imports (before the stamp). A run on fewer cores, or beside other
work, takes longer, and this machine's speed varies from run to run. `make layout` and `make check-layout`
alone write no record of their own; `make opt` has no run on this design. The rows below are runs of one
commit on fresh clones, `make sensitivity` pinned to 2 cores and the rest to 6 of the machine's 8, while
the test suite or `make sensitivity` ran on the other two for part of the noise, corner and datasheet runs;
the `.ci/run` row is CI at the commit that committed those records, on a fresh clone with an empty HOME,
pinned to 2 cores, nothing else running.

| command | wall time | workers on cores | run | record |
|---|---|---|---|---|
| `make datasheet` | 497 s (8.3 min) | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `datasheet/ocfilter.md` |
| `make startup` | 29 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/startup.md` |
| `make corners` | 4639 s (77.3 min) | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/corners.md` |
| `make mc` (the DACs: Monte Carlo, corners, post-layout) | 27 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/mc.md` |
| `make mc` (the whole block's 30 dies) | 118 s (2.0 min) | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/mc_block.md` |
| `make noise` | 1545 s (25.8 min) | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/noise.md` |
| `make loops` | 16 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/thd_loops.md` |
| `make sensitivity` | 585 s (9.8 min) | 2 workers on 2 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/mc_sensitivity.md` |
| `make drc` | 12 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/drc.md` |
| `make lvs` | 5 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/lvs.md` |
| `make pex` | 21 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/layout.md` |
| `make filtcap` | 17 s | 6 workers on 6 cores | design `01117e7e1e3a`, commit `132467b`, 2026-12-22 | `reports/filtcap.md` |
| `.ci/run` (`make install test`) | 1388 s (23.1 min) | 2 workers on 2 cores | design `01117e7e1e3a`, commit `33be776`, 2026-12-22 | `reports/ci_time.md` |

## Specification (`spec/ocfilter.yaml`, reasons in `spec/rationale.md`)

Every limit is the specification table's (revision 3 restored the fc range that Release 1 had eased).
Over tt/ss/ff × MIM nom/low/high, 1.1–1.3 V, −40…85 °C, 30 Monte Carlo seeds unless a line says otherwise;
PTAT I_REF at its pin; the "1 kHz setting" is the I_F code nearest 1 kHz on the design's cutoff law (derived:
code 5 today) and I_Z code 5; test tone 250 Hz; noise band 20 Hz–20 kHz.

| Figure | Limit | Measured where |
|---|---|---|
| fc range: lowest code / highest code | ≤ 100 Hz at code 0 / ≥ 5 kHz at code 31 | `fc_vs_code` bench (.ac, 3.0103 dB under the gain at 1 Hz: a pass-band gain error moves the reference, not fc), all codes; behavioural: `model.characterise.fc_hz` |
| fc_step (the project's line) | every code within ±15 % of the design's law (today 166.7 Hz·(code+1)) | the same bench |
| DC gain | 0 ± 0.5 dB | `dc_gain` bench; behavioural `dc_gain_db` |
| THD at input peak = I_X | ≤ 1 % | `thd` bench (transient, FFT); behavioural `thd_pct` |
| Max SNR (THD ≤ 1 % inputs) | ≥ 57 dB | `snr_vs_input` bench with device noise; measured a second time by `benches.noise_second` (within 1 dB, held by the judge); behavioural `benches.noise.view_max_snr` (the same search and SNR) |
| Idle-noise DR | ≥ 65 dB | `dr_idle` bench; measured a second time by `benches.noise_second` (the judge holds the two within 0.5 dB); behavioural: the THD-limited input of `view_max_snr` / `idle_noise_rms` |
| DAC DNL / INL (both DACs, end-point) | ≤ 0.5 / 1 LSB | `dac_linearity` bench + Monte Carlo |
| Supply current at 1 kHz setting | ≤ 2 µA | `ocfilter.benches.block.op_report` (.op of the block, I_REF included; `make sim` prints it with every device's current); hand: `ocfilter.hand.supply_branches`, every branch of the netlist that draws from VDD at its mirror's nominal ratio, held to the .op branch by branch and in total (±15 % at this setting, ±35 % at the extreme codes: `tests/test_hand_supply.py`) |
| Area | ≤ 0.02 mm² | `ocfilter/signoff/area.py`: the bounding box of the DRC/LVS-clean layout of the whole block (top cell `ocfilter`). The top cell is not drawn, so today the line is **not measured**: a row of `spec/unmet.yaml`, printed with the estimate of `ocfilter/opt/area.py` (the optimiser's objective: the DAC's drawn box beside the rest, the rest MIM over devices, filter array drawn, transistors at the DAC's density) and what it assumes; an estimate is never judged a pass |

The current figures of each view are in [`datasheet/ocfilter.md`](datasheet/ocfilter.md).

## Layout of the repository

| folder | what |
|---|---|
| `ocfilter/params.toml` | the one parameter file: sizes, bias currents, fitted device constants |
| `ocfilter/hand/` | hand analysis: Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, eq. (9)–(43), Table 1, cutoff law, eq. (4) of *Translinear filters: dynamic range and maximal SNR*, I_Z trade-off, estimates |
| `ocfilter/model/` | behavioural time-domain model (the system view, `Block.from_params`) and its measurements |
| `ocfilter/agreement/` | the system view against the transistor view: the requirements' bars, item by item (CI: `tests/test_views_agreement.py`) |
| `ocfilter/benches/` | ngspice benches (jinja2 decks) and their Python: block (fc read 3.0103 dB under the gain at 1 Hz, DC gain, THD, op, extracted characteristic), noise and its second measurement (`noise_second`: DR and max SNR, which the judge holds its own to), DAC, devices |
| `ocfilter/points.py` | where the benches run, from the spec's conditions alone: a `Point`, typical, the corner run's points, the extreme and noise-worst points, the Monte Carlo seeds (below the benches: every room takes them from here) |
| `ocfilter/provenance.py`, `ocfilter/run_times.py` | which run made a result (its run line: command, design, commit, date, wall time, workers, cores), and the README's run times held to those lines |
| `ocfilter/corners/`, `ocfilter/mc/` | corner run and Monte Carlo (reports in `reports/`) |
| `ocfilter/judge/` | the judge (`make check`): every figure at its worst points against the spec and the one list; a room above the corner run and Monte Carlo, read by none (`tests/test_imports.py` holds the house free of import circles) |
| `ocfilter/opt/` | the optimiser: search space, area model, staged spec evaluation, optuna study, report |
| `ocfilter/spice/` | rendering decks and running ngspice through spicelib, in parallel, with failure detection |
| `ocfilter/layout/` | layout generators (Python writing Magic Tcl): the DAC; the PNG of a GDS |
| `ocfilter/signoff/` | DRC (Magic, KLayout), LVS (netgen) with strict verdicts, the KLayout layout check, extraction, the post-layout run, the area line's bench (`area.py`: the clean top cell's bounding box, or not measured) |
| `ocfilter/datasheet/` | the main job |
| `spec/` | the specification and its rationale; the catalogue of requirements and the one list of what is unmet or unbuilt |
| `tests/` | pytest; `-m spice` selects the ones that run ngspice, `-m layout` the physical path; `tests/cases/` the recorded tool outputs the gates are tested on; `tests/fixtures/` the cases taken from elsewhere (`c-views-agreement`) |

Generated files go to `build/` (ignored).
