# Corner crossings, run once outside CI

CROSSING_CORNERS ?= ss_hot_low,ff_hot_low,ff_cold_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES ?= ota1_loop ota2_loop int1_noise comparator_decide adder_sum int2_step \
	bias_start clkgen_phases ctrl_cosim int1_step int1_wake int1_glitch
CROSSING_SAMPLES ?= 2
CROSSINGS_DIR := build/crossings

.PHONY: crossings crossings-results

# One signoff sim per bench over every crossing, two runs at a time. Only int1_glitch gets
# mismatch samples. A bench that fails to run leaves its status in its log and the loop goes
# on, so one broken case hides no other.
# ctrl_cosim needs the controller image for d_cosim
crossings: rtl
	@mkdir -p $(CROSSINGS_DIR); status=0; \
	for bench in $(CROSSING_BENCHES); do \
		log=$(CROSSINGS_DIR)/$$bench.log; \
		samples=0; [ $$bench = int1_glitch ] && samples=$(CROSSING_SAMPLES); \
		$(SIGNOFF) sim sim/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 2 \
			--samples $$samples --out $(CROSSINGS_DIR)/$$bench > $$log 2>&1 \
			|| { echo "signoff sim exited with status $$?" >> $$log; status=1; }; \
		echo "$$bench: $$(tail -n 1 $$log)"; \
	done; \
	$(MAKE) -s crossings-results; \
	exit $$status

# signoff's own row table for each bench, then every figure that the bench printed
crossings-results:
	@{ echo "# Corner crossings, schematic"; echo; \
	echo "Corners: $(CROSSING_CORNERS). Mismatch samples in int1_glitch: $(CROSSING_SAMPLES)."; \
	for bench in $(CROSSING_BENCHES); do \
		log=$(CROSSINGS_DIR)/$$bench.log; \
		table=$(CROSSINGS_DIR)/$$bench/spec/table.md; \
		echo; echo "## $$bench"; echo; \
		if [ ! -f $$log ]; then echo "Not run."; continue; fi; \
		if [ -f $$table ]; then cat $$table; echo; fi; \
		echo '```'; cat $$log; echo '```'; \
	done; } > $(CROSSINGS_DIR)/results.md
	@echo "results in $(CROSSINGS_DIR)/results.md"
