# DATASHEET CURVES
# From the last sign-off run in build/signoff/drusk and the fit of make channels.
# DATASHEET_RUN names that run on the plots, e.g. "CI run at 1a2b3c4, extracted CTIA and CDS".
DATASHEET_RUN ?= $(error set DATASHEET_RUN to the run that made build/signoff/drusk)

.PHONY: datasheet-plots

datasheet-plots: | $(VENV_READY)
	$(PYTHON) scripts/datasheet_plots.py build/signoff/drusk --label "$(DATASHEET_RUN)" \
	  --density build/channels/density/density.png --out doc
