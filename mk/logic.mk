# control logic mapped to sg13g2_stdcell
CTRL_TOPS := cistap_ctrl cistap3_ctrl
CTRL_SHARED := rtl/cistap_decode.sv rtl/cistap_trim_chain.sv

logic: $(CTRL_TOPS:%=$(BUILD)/logic/%.spice)

# keep the gate-level Verilog, which the netlist test reads
.SECONDARY: $(CTRL_TOPS:%=$(BUILD)/logic/%.v)

$(BUILD)/logic/%.v: rtl/%.sv $(CTRL_SHARED) rtl/synth.tcl
	@mkdir -p $(@D)
	CTRL_TOP=$* TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l $(BUILD)/logic/$*.yosys.log
	@test -s $@

$(BUILD)/logic/%.spice: $(BUILD)/logic/%.v rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $@
