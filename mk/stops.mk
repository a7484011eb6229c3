# Stop census of clkgen and the comparator, outside CI (about 10 CPU minutes)
.PHONY: stop-census
stop-census: venv
	$(PYTHON) -m sim.stop_census 60 kit equal_rint | tee build/stop_census.txt
