# dolmen-slice build and checks
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# Python environment
# The venv sees the system packages, because the klayout module comes with the machine.
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all venv tables test clean

all: venv tables rtl model int1-layout

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

-include mk/*.mk

tables: build/tables/.done
build/tables/.done: dolmen/sweep.py dolmen/kit.py $(VENV)/.done
	$(PYTHON) -m dolmen.sweep build/tables
	touch $@

test: venv rtl model
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s ctrl-sim
	$(MAKE) -s int1-ties

clean:
	rm -rf build

# CPU time of a 10-cycle whole-circuit deck at slow_cold
.PHONY: time-deck
time-deck: venv rtl
	$(PYTHON) -m dolmen.timedeck slow_cold 10

# Typical whole-circuit conversions, scheduled and all on
.PHONY: adc-typical
adc-typical: venv rtl
	$(SIGNOFF) sim signoff/dolmen_slice.toml adc_power --corner tt
