# Controller through the stock ORFS flow for ihp-sg13g2 (about 4 minutes on two cores)
.PHONY: ctrl-flow
ctrl-flow:
	flow/ctrl_flow.sh

# Controller power at tt over one fast conversion, from the routed netlist of ctrl-flow
.PHONY: ctrl-power
ctrl-power: venv
	$(PYTHON) -m dolmen.ctrl_power
