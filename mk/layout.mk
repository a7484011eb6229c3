# Layout of the first integrator and its picture
# The scripts need gdstk and the klayout module, which come with the machine, so they run on
# the base interpreter and not in the venv.
KLAYOUT ?= klayout
LAYOUT_PYTHON ?= $(PYTHON_BASE)
LAYOUT_BUILD := build/layout
LAYOUT_SOURCES := layout/int1.py layout/pcell.py cells/int1.spice cells/int1_slice.spice cells/ota1.spice cells/refdac.spice

.PHONY: int1-layout int1-slice-layout int1-picture int1-signoff

int1-layout: $(LAYOUT_BUILD)/int1.gds

int1-slice-layout: $(LAYOUT_BUILD)/int1_slice.gds

$(LAYOUT_BUILD)/int1.gds: $(LAYOUT_SOURCES)
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/int1.py --top int1 -o $@

$(LAYOUT_BUILD)/int1_slice.gds: $(LAYOUT_SOURCES)
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/int1.py --top int1_slice -o $@

# The picture is committed, so it is remade only on request.
int1-picture: $(LAYOUT_BUILD)/int1.gds
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=doc/int1_layout.png -rd width=900

int1-signoff: $(LAYOUT_BUILD)/int1.gds
	$(SIGNOFF) run signoff/int1.toml
