# control logic through the stock OpenROAD flow
FLOW_CORES ?= 1

.PHONY: flow flow3
flow:
	$(PYTHON) -m cistap.flow_bench --folder $(BUILD)/flow --cores $(FLOW_CORES)

flow3:
	$(PYTHON) -m cistap.flow_bench --bits 3 --folder $(BUILD)/flow3 --cores $(FLOW_CORES)
