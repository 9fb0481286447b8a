# MODEL CHANNELS
# Twenty mismatch samples of the model at tt, each a channel of the bit-density fit. About
# 25 CPU-min, so it is a record and not part of CI.
SIGNOFF ?= signoff
CHANNEL_SAMPLES ?= 20

.PHONY: channels

channels: | $(VENV_READY)
	rm -rf build/channels
	$(SIGNOFF) sim signoff/drusk.toml model_channel --corner tt --samples $(CHANNEL_SAMPLES) \
	  --out build/channels
	$(PYTHON) scripts/channels.py build/channels --samples $(CHANNEL_SAMPLES) \
	  -o build/channels/thresholds.csv
	$(PYTHON) scripts/density.py build/channels/thresholds.csv --out build/channels/density --plot
