# Controller through the stock flow

FLOW_WORK ?= build/flow

.PHONY: flow

# Flow, timing at both corners, violations and power
flow:
	$(PYTHON) flow/run_flow.py $(FLOW_WORK)
