# ocfilter: the targets a designer expects. PYTHON may be overridden (make PYTHON=python3.11 ...).
PYTHON ?= python3
export OCFILTER_JOBS ?= $(shell nproc)
# make opt's budget, a count of trials (never minutes); the study in build/opt/study.db continues where the
# last run stopped
OPT_TRIALS ?= 200
OPT_JOBS_PER_TRIAL ?= 2

.PHONY: all install datasheet hand test bench sim noise loops startup corners mc sensitivity opt opt-report layout drc lvs \
	check-layout pex signoff filtcap check cases clean help

all: datasheet

help:
	@echo "make install    - pip-install the package and its Python dependencies (pyproject.toml)"
	@echo "make datasheet  - characterise the block (hand + behavioural view) -> datasheet/ocfilter.md"
	@echo "make bench      - device benches: loop nfet n / I_spec / noise, leakage table"
	@echo "make sim        - transistor view at tt/1.2 V/27 C: fc at codes 0/5/31, THD at 1/10/100 x I_X, op report"
	@echo "make noise      - transistor noise at tt and the extreme corners: .noise shares, THD-limited input, DR, SNR, the behavioural view's SNR, the I_Z experiment (tt) -> reports/noise.md"
	@echo "make loops      - which translinear loop limits THD: every loop's law on the THD transient at tt and ss -40 C 1.1 V -> reports/thd_loops.md"
	@echo "make startup    - power-up from 0 V at every FET corner x supply x temperature: does the block reach its op? -> reports/startup.md"
	@echo "make corners    - full corner run (all I_F codes, tt/ss/ff x 1.1/1.3 V x -40/27/85 C) -> reports/corners.md"
	@echo "make mc         - 30-seed Monte Carlo: DAC DNL/INL (+ every corner) -> reports/mc.md, whole block -> reports/mc_block.md"
	@echo "make sensitivity - per-device mismatch sensitivity of fc and DC gain (tt) -> reports/mc_sensitivity.md"
	@echo "make opt        - optuna area study against the whole spec on the transistor benches (budget: OPT_TRIALS;"
	@echo "                  resumable, build/opt/study.db) -> reports/opt.md; writes the best feasible design"
	@echo "make opt-report - rewrite reports/opt.md from the stored study without running trials"
	@echo "make layout     - draw ocf_dac (Magic Tcl, kit generators) -> build/layout/ocf_dac.{mag,gds}, datasheet/layout_ocf_dac.png"
	@echo "make drc        - Magic drc(full) + KLayout sky130A_mr.drc (every group; seal off, then on) -> reports/drc.md"
	@echo "make lvs        - flat extraction vs the rendered ocf_dac (+ the layout's dummies), netgen -> reports/lvs.md"
	@echo "make check-layout - KLayout check of the GDS: guard ring closed, dummy rows/columns, unit W/L, switch bank sizes -> reports/layout.md"
	@echo "make pex        - C and R+C extraction (build/layout/ocf_dac_pex_{c,rc}.spice) and post-layout DNL/INL"
	@echo "                  (tt, ss -40 C 1.1 V, ff 85 C 1.3 V, 30 MC seeds) -> reports/layout.md, build/postlayout/"
	@echo "make signoff   - the whole physical path: layout drc lvs check-layout pex"
	@echo "make filtcap    - draw ocf_filtcap (bias filters' MOS capacitors) and ocf_mimover (MIM over them), DRC both decks + LVS each -> reports/filtcap.md"
	@echo "make check      - the judge: every spec figure by the short form of its bench at tt, the extreme and noise"
	@echo "                  points (FET x MIM corners) and a short Monte Carlo, against spec/unmet.yaml"
	@echo "                  -> build/check/judge.md (CI runs it through tests/test_judge.py)"
	@echo "make cases      - regenerate the recorded tool outputs the gates are tested on (tests/cases/make_cases.py)"
	@echo "make test       - the test suite (what CI runs)"
	@echo "make clean      - remove build/"

install:
	$(PYTHON) -m pip install -q -e .

datasheet:
	$(PYTHON) -m ocfilter.datasheet

hand: datasheet

bench:
	$(PYTHON) -m ocfilter.benches.nfet_wi
	$(PYTHON) -m ocfilter.benches.leakage

sim:
	$(PYTHON) -m ocfilter.benches.block

noise:
	$(PYTHON) -m ocfilter.benches.noise

loops:
	$(PYTHON) -m ocfilter.benches.tl_loops

startup:
	$(PYTHON) -m ocfilter.benches.startup

corners:
	$(PYTHON) -m ocfilter.corners

mc:
	$(PYTHON) -m ocfilter.mc
	$(PYTHON) -m ocfilter.mc.block

sensitivity:
	$(PYTHON) -m ocfilter.mc.sensitivity

opt:
	$(PYTHON) -m ocfilter.opt --trials $(OPT_TRIALS) --jobs-per-trial $(OPT_JOBS_PER_TRIAL)

opt-report:
	$(PYTHON) -m ocfilter.opt --report-only --no-write

layout:
	$(PYTHON) -m ocfilter.signoff layout

drc:
	$(PYTHON) -m ocfilter.signoff drc

lvs:
	$(PYTHON) -m ocfilter.signoff lvs

check-layout:
	$(PYTHON) -m ocfilter.signoff check-layout

pex:
	$(PYTHON) -m ocfilter.signoff pex

signoff: layout drc lvs check-layout pex

filtcap:
	$(PYTHON) -m ocfilter.signoff filtcap

check:
	$(PYTHON) -m ocfilter.judge

cases:
	$(PYTHON) tests/cases/make_cases.py

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
