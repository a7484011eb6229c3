# Datasheet table and curves, drawn from a signoff run that was made before.
# SIGNOFF_RUN is the run's folder (signoff run leaves build/signoff/dolmen_slice; signoff sim
# leaves build/signoff/dolmen_slice.sim.BENCH), RUN_NAME the words that name it in the table.
SIGNOFF_RUN ?= build/signoff/dolmen_slice
RUN_NAME ?= the signoff run in $(SIGNOFF_RUN)
POWER_RUN ?= $(SIGNOFF_RUN)/spec/adc_power/tt
DC_RUN ?= $(SIGNOFF_RUN)/spec/adc_dc/tt
SNDR_RUN ?= $(SIGNOFF_RUN)/spec/model_sndr/tt

.PHONY: datasheet-table datasheet-plots

datasheet-table: venv
	$(PYTHON) -m dolmen.datasheet table $(SIGNOFF_RUN)/spec/values.csv signoff/dolmen_slice.limits.toml \
		"$(RUN_NAME)" doc/datasheet_table.rst

datasheet-plots: venv model-dc-sweep
	$(PYTHON) -m dolmen.datasheet current $(POWER_RUN) doc/curve_current.png
	$(PYTHON) -m dolmen.datasheet dc $(DC_RUN) doc/curve_dc.png build/model/dc/dc_sweep.csv
	$(PYTHON) -m dolmen.datasheet spectrum $(SNDR_RUN) doc/curve_spectra.png
	$(MAKE) int1-picture
