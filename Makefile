SIGNOFF ?= signoff
CONFIG := signoff/drusk.toml
BLOCKS := drusk_cds drusk_ctia drusk_dda drusk_latch drusk_bias

# PYTHON ENVIRONMENT
# Built under build/ on first use from the packages that the project imports. Benches that
# signoff starts find it first on the PATH.
VENV := build/venv
VENV_READY := $(VENV)/ready
PYTHON ?= $(VENV)/bin/python3
PYTHON_PACKAGES := pytest gdstk numpy matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables test chain signoff clean

all: venv tables seq

venv: $(VENV_READY)

$(VENV_READY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(PYTHON_PACKAGES)
	touch $@

tables: build/tables/gmid_tt.csv

build/tables/gmid_tt.csv: scripts/gmid.py drusk/kit.py | $(VENV_READY)
	$(PYTHON) scripts/gmid.py --out build/tables

include $(wildcard mk/*.mk)

test: all seq-smoke-cosim
	$(PYTHON) -m pytest -q tests

chain: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --out build/chain
	@grep -E '^(jot|second jot) ' build/chain/spec/chain/tt/run.log

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
