# STRONGARM DELAY TABLES
tables: build/tables/delay_tt.csv

build/tables/delay_tt.csv: scripts/latch_delay.py spice/drusk_latch.spice drusk/kit.py
	$(PYTHON) scripts/latch_delay.py --out build/tables
