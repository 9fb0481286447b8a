# ROUTED SEQUENCER
# The kit's stock OpenROAD flow in build/flow, timed at the slow and fast corners.
.PHONY: flow

flow:
	$(PYTHON) bench/flow.py --work build/flow
