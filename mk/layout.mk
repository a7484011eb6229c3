# Layout of the first integrator and its picture
# gdstk comes from PyPI, and the klayout module that drives the kit's PCells comes with the
# machine's EDA Python, so the layout venv is built on that interpreter.
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT ?= klayout
LAYOUT_VENV := build/layout-venv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python
LAYOUT_BUILD := build/layout
LAYOUT_SOURCES := layout/int1.py layout/pcell.py cells/int1.spice cells/int1_slice.spice cells/ota1.spice cells/refdac.spice

.PHONY: int1-layout int1-slice-layout int1-picture int1-ties

$(LAYOUT_VENV)/.done:
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install -q --no-cache-dir gdstk
	touch $@

int1-layout: $(LAYOUT_BUILD)/int1.gds

int1-slice-layout: $(LAYOUT_BUILD)/int1_slice.gds

$(LAYOUT_BUILD)/int1.gds: $(LAYOUT_SOURCES) $(LAYOUT_VENV)/.done
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/int1.py --top int1 -o $@

$(LAYOUT_BUILD)/int1_slice.gds: $(LAYOUT_SOURCES) $(LAYOUT_VENV)/.done
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/int1.py --top int1_slice -o $@

# The kit's deck checks LU.b only shape by shape, so the reach of every part is measured here.
int1-ties: $(LAYOUT_BUILD)/int1.gds $(VENV)/.done
	$(PYTHON) -m dolmen.tie_reach $< --top int1 > $(LAYOUT_BUILD)/int1_ties.txt; status=$$?; \
	cat $(LAYOUT_BUILD)/int1_ties.txt; exit $$status

# The picture is committed, so it is remade only on request.
int1-picture: $(LAYOUT_BUILD)/int1.gds
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=doc/int1_layout.png -rd width=900
