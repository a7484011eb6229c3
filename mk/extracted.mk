# Conversions on the extracted int1, run outside CI (about an hour on six cores)

EXTRACTED_DIR := build/extracted_agreement

.PHONY: extracted-agreement

# The four DC conversions of adc_dc and the model's block runs, all on the extracted int1, at
# tt. signoff's table and the bench's log land in $(EXTRACTED_DIR), failures too.
extracted-agreement: venv rtl model int1-layout
	mkdir -p $(EXTRACTED_DIR)
	status=0; \
	$(SIGNOFF) sim sim/extracted.toml adc_dc_extracted --corner tt --out $(EXTRACTED_DIR)/run \
		> $(EXTRACTED_DIR)/sim.log 2>&1 || status=$$?; \
	cat $(EXTRACTED_DIR)/sim.log; exit $$status
