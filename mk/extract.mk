# EXTRACTION
# Magic's C-only extraction of every drawn block into build/extracted, and the reduced copies
# that the channel's benches simulate. Each block is extracted through its own configuration,
# because the channel's configuration names the reduced copies.
.PHONY: extract

all: extract

extract: build/reduced/drusk_ctia.spice

build/reduced/drusk_ctia.spice: $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=spice/%.spice) drusk/reduce.py scripts/reduce.py | $(VENV_READY)
	for block in $(BLOCKS); do $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) scripts/reduce.py $(BLOCKS:%=build/extracted/%.spice) --out build/reduced --schematics spice
