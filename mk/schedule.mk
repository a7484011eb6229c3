# Slicing schedule: block-run weights, then the search that writes the controller's table
.PHONY: schedule schedule-weights

schedule-weights: venv
	PYTHONPATH=. $(PYTHON) -m sizing.slice_weights sizing/slice_weights.txt

schedule: venv
	$(PYTHON) -m dolmen.schedule sizing/slice_weights.txt rtl/schedule.svh
