# Controller RTL: co-simulation image and the self-checking bench
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator

RTL_SOURCES := rtl/ctrl.sv rtl/schedule.svh
RTL_BUILD := build/rtl

.PHONY: rtl ctrl-bench ctrl-sim

rtl: $(RTL_BUILD)/ctrl.vvp

$(RTL_BUILD)/ctrl.vvp: rtl/ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Irtl -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

$(RTL_BUILD)/ctrl_tb.vvp: rtl/tb/ctrl_tb.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Irtl -s ctrl_tb -o $@ rtl/tb/ctrl_tb.sv rtl/ctrl.sv

$(RTL_BUILD)/verilator/ctrl_tb: rtl/tb/ctrl_tb.sv $(RTL_SOURCES)
	$(VERILATOR) --binary --timing -Irtl --top-module ctrl_tb \
		--Mdir $(RTL_BUILD)/verilator --build-jobs 2 -o ctrl_tb rtl/tb/ctrl_tb.sv rtl/ctrl.sv >$(RTL_BUILD)/verilator.build.log

# ctrl_sim's figures. A failed check is only counted, so that signoff reads the counts of a
# faulty controller as figures and not as a crashed bench. A run without its summary fails.
ctrl-bench: $(RTL_BUILD)/ctrl_tb.vvp $(RTL_BUILD)/verilator/ctrl_tb
	$(VVP) -n $(RTL_BUILD)/ctrl_tb.vvp | tee $(RTL_BUILD)/ctrl_tb.icarus.log
	$(RTL_BUILD)/verilator/ctrl_tb | tee $(RTL_BUILD)/ctrl_tb.verilator.log
	@for log in $(RTL_BUILD)/ctrl_tb.icarus.log $(RTL_BUILD)/ctrl_tb.verilator.log; do \
		grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $$log || { echo "ctrl-bench: $$log has no summary"; exit 1; }; \
	done

# Both runs always report; the target fails afterwards if either saw a failure.
ctrl-sim: ctrl-bench
	@for log in $(RTL_BUILD)/ctrl_tb.icarus.log $(RTL_BUILD)/ctrl_tb.verilator.log; do \
		grep -Eq '^[0-9]+ passed, 0 failed$$' $$log || { echo "ctrl-sim: $$log has failures"; exit 1; }; \
	done

# Long-channel delay tables for sizing/clkgen.py
PYTHON ?= python3

.PHONY: clkgen-tables
clkgen-tables: build/tables/clkgen_delay_tt.npz

build/tables/clkgen_delay_tt.npz: sizing/clkgen_sweep.py dolmen/kit.py
	PYTHONPATH=. $(PYTHON) sizing/clkgen_sweep.py build/tables
