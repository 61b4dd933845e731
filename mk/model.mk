# Verilog-A model compiled by OpenVAF for ngspice's osdi
VERILOG_A := sp4t spdt apn trim_bank

.PHONY: model
all: model

model: $(VERILOG_A:%=$(BUILD)/model/%.osdi)

$(BUILD)/model/sp4t.osdi $(BUILD)/model/spdt.osdi: models/switch_arm.vams

$(BUILD)/model/%.osdi: models/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/$*.openvaf.log 2>&1 || { cat $(@D)/$*.openvaf.log; rm -f $@; exit 1; }
