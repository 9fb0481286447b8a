# LAYOUTS
# The kit's PCells are drawn by KLayout into build/layout, then placed and wired by gdstk.
KLAYOUT ?= klayout

.PHONY: layout layout-png

all: layout

layout: build/layout/drusk_cds.gds build/layout/drusk_ctia.gds

build/layout/%.gds: layout/%.py layout/draw.py layout/pcells.py spice/%.spice
	$(PYTHON) layout/$*.py

# One KLayout at a time draws the kit's PCells, even under make -j.
build/layout/drusk_ctia.gds: | build/layout/drusk_cds.gds

# The pictures under doc/ are committed; remake them after a change to the layouts.
layout-png: layout
	$(KLAYOUT) -zz -r layout/png.py -rd gds=build/layout/drusk_cds.gds -rd out=doc/layout_cds.png
	$(KLAYOUT) -zz -r layout/png.py -rd gds=build/layout/drusk_ctia.gds -rd out=doc/layout_ctia.png
