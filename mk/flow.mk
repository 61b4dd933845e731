# control logic through the stock OpenROAD flow
FLOW_CORES ?= 1

.PHONY: flow
flow:
	$(PYTHON) -m cistap.flow_bench --folder $(BUILD)/flow --cores $(FLOW_CORES)
