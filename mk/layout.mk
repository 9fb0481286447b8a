# LAYOUTS
# The kit's PCells are drawn by KLayout into build/layout, then placed and wired by gdstk.
KLAYOUT ?= klayout

.PHONY: layout layout-png area

all: layout

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py layout/pcells.py spice/%.spice | $(VENV_READY)
	$(PYTHON) layout/$*.py

# One KLayout at a time draws the kit's PCells, even under make -j.
build/layout/drusk_ctia.gds: | build/layout/drusk_cds.gds
build/layout/drusk_dda.gds: | build/layout/drusk_ctia.gds
build/layout/drusk_latch.gds: | build/layout/drusk_dda.gds
build/layout/drusk_bias.gds: | build/layout/drusk_latch.gds

# The pictures under doc/ are committed; remake them after a change to the layouts.
layout-png: layout
	for block in $(BLOCKS); do \
	  $(KLAYOUT) -zz -r layout/png.py -rd gds=build/layout/$$block.gds -rd out=doc/layout_$${block#drusk_}.png || exit 1; \
	done

# Area, MIM and gate area of the drawn blocks, and the channels that a chip's MIM allows
area: layout
	$(PYTHON) scripts/area.py build/layout
