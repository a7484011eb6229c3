# Stop census of clkgen and the comparator, outside CI (about 40 CPU minutes)
.PHONY: stop-census psp-diag
stop-census: venv
	$(PYTHON) -m sim.stop_census 40 kit kit/tmax1n kit/ladder | tee build/stop_census.txt
	$(PYTHON) -m sim.stop_census 120 kit/fineladder | tee -a build/stop_census.txt

# The kit's PSP 103 with the diagnosis prints of sim/psp103_diag.patch, for a .spiceinit by hand
PSP_SOURCE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103
psp-diag: build/psp_diag/psp103_diag.osdi

build/psp_diag/psp103_diag.osdi: sim/psp103_diag.patch
	rm -rf build/psp_diag/src
	mkdir -p build/psp_diag/src
	cp $(PSP_SOURCE)/* build/psp_diag/src/
	cd build/psp_diag/src && patch -p0 < $(CURDIR)/sim/psp103_diag.patch
	cd build/psp_diag/src && openvaf -D__NGSPICE__ --target_cpu generic -o ../psp103_diag.osdi psp103.va

# Stops and wild Newton iterates of the whole converter, outside CI (about 60 CPU minutes)
.PHONY: conversion-census
conversion-census: venv rtl build/psp_diag/psp103_diag.osdi
	$(PYTHON) -m sim.conversion_census 4 12 grid:4:20:1/diag pre:1,0.3,0.1/diag deck/diag | tee build/conversion_census.txt
	$(PYTHON) -m sim.conversion_census 8 24 grid:4:20:1 deck | tee -a build/conversion_census.txt
