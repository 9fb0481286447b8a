# ROUTED SEQUENCER
# The kit's stock OpenROAD flow in build/flow, timed at the slow and fast corners.
.PHONY: flow

flow: | $(VENV_READY)
	$(PYTHON) bench/flow.py --work build/flow
