PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/drusk.toml

.PHONY: all tables test chain signoff clean

all: tables seq

tables: build/tables/gmid_tt.csv

build/tables/gmid_tt.csv: scripts/gmid.py drusk/kit.py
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
