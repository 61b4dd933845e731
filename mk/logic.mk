# control logic mapped to sg13g2_stdcell
logic: $(BUILD)/logic/cistap_ctrl.spice

$(BUILD)/logic/cistap_ctrl.v: rtl/cistap_ctrl.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l $(BUILD)/logic/yosys.log
	@test -s $@

$(BUILD)/logic/cistap_ctrl.spice: $(BUILD)/logic/cistap_ctrl.v rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $@
