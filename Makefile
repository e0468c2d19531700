# ocfilter: the targets a designer expects. PYTHON may be overridden (make PYTHON=python3.11 ...).
PYTHON ?= python3
export OCFILTER_JOBS ?= $(shell nproc)

.PHONY: all install datasheet hand test bench clean help

all: datasheet

help:
	@echo "make install    - pip-install the package and its Python dependencies (pyproject.toml)"
	@echo "make datasheet  - characterise the block (hand + behavioural view) -> datasheet/ocfilter.md"
	@echo "make bench      - the first transistor benches: loop nfet n / I_spec / noise, leakage table"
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

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
