# BIT-DENSITY FIT OF THE MODEL CHANNELS
# The plot needs matplotlib; the fit and its tests need numpy only.
DENSITY_CHANNELS ?= tests/cases/density_channels.csv

.PHONY: density

density: | $(VENV_READY)
	$(PYTHON) scripts/density.py $(DENSITY_CHANNELS) --out build/density --plot
