# The logic through the stock OpenROAD flow, then sign-off timing and power: the flow bench by hand, in build/flow/.
FLOW_RUN_DIR := build/flow

.PHONY: flow
flow:
	mkdir -p $(FLOW_RUN_DIR)
	SIGNOFF_DIR=$(abspath $(FLOW_RUN_DIR)) PYTHONPATH=. $(PYTHON) -m sulvo.benches.flow
