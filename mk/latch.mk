# STRONGARM DELAY TABLES
tables: build/tables/delay_tt.csv

build/tables/delay_tt.csv: scripts/latch_delay.py spice/drusk_latch.spice drusk/kit.py | $(VENV_READY)
	$(PYTHON) scripts/latch_delay.py --out build/tables
