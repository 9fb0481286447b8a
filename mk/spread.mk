# THRESHOLD SPREAD BY SOURCE
# Twenty mismatch samples of the threshold bench on the extracted channel for each device
# group, with mismatch off outside it. About 25 CPU-min a group and corner, so it is a
# record and not part of CI.
SPREAD_GROUPS ?= drusk_bias drusk_ctia drusk_cds drusk_dda drusk_latch jot signal_pair threshold_pair tails loads common_mode sense_resistors dda_other
SPREAD_CORNERS ?= tt ff
SPREAD_SAMPLES ?= 20
SPREAD_CORES ?= 4

.PHONY: spread

spread: extract
	$(PYTHON) scripts/spread.py --groups $(SPREAD_GROUPS) --corners $(SPREAD_CORNERS) \
	  --samples $(SPREAD_SAMPLES) --cores $(SPREAD_CORES)
