# dolmen-slice build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all tables test clean

all: tables rtl

-include mk/*.mk

tables: build/tables/.done
build/tables/.done: dolmen/sweep.py dolmen/kit.py
	$(PYTHON) -m dolmen.sweep build/tables
	touch $@

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s ctrl-sim

clean:
	rm -rf build

# CPU time of a 10-cycle whole-circuit deck at slow_cold
.PHONY: time-deck
time-deck: tables rtl
	$(PYTHON) -m dolmen.timedeck slow_cold 10

# Typical whole-circuit conversions, scheduled and all on
.PHONY: adc-typical
adc-typical: rtl
	$(SIGNOFF) sim signoff/dolmen_slice.toml adc_power --corner tt
