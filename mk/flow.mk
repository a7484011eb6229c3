# Controller through the stock ORFS flow for ihp-sg13g2 (about 4 minutes on two cores)
.PHONY: ctrl-flow
ctrl-flow:
	flow/ctrl_flow.sh
