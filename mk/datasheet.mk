# Datasheet

DATASHEET_RUNS ?= build/signoff/trillium_drive

.PHONY: datasheet datasheet-plots

# Write the characteristics table and the curves from the last sign-off run
datasheet: datasheet-plots
	@test -s $(SIGNOFF_COMMIT) || { echo "datasheet: $(SIGNOFF_COMMIT) is missing; run make signoff first"; exit 1; }
	$(PYTHON) scripts/datasheet_table.py doc/datasheet.md \
	  --report signoff/trillium_drive.toml build/signoff/trillium_drive/spec \
	  --report signoff/pa_core.toml build/signoff/pa_core/spec \
	  --report signoff/drv_core.toml build/signoff/drv_core/spec \
	  --report signoff/lvl_shift.toml build/signoff/lvl_shift/spec \
	  --run "make signoff at commit $$(cat $(SIGNOFF_COMMIT))"

# Draw the main curves into doc/ from the run folders of one sign-off run
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) --out doc
