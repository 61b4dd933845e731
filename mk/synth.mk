# element values of the four networks
synth:
	$(PYTHON) -m cistap.synth --out circuits

# fresh copies for sign-off to hold the committed networks and table to
# The committed files are what every bench simulates, so a build never
# overwrites them; make synth and make trim-table do.
rebuilt: $(BUILD)/synth/apn_p90.spice $(BUILD)/trim_table/trim_table.csv

$(BUILD)/synth/apn_p90.spice: cistap/synth.py cistap/networks.py cistap/design.py models/passives.spice
	@mkdir -p $(@D)
	$(PYTHON) -m cistap.synth --out $(@D)

# The table simulates the RF path alone, so it depends on its netlist files
# and not on the phony netlists target, which would rerun it on every make.
RF_PATH := $(LEAVES:%=$(BUILD)/xschem/%.spice) circuits/cistap_rf.spice circuits/sp4t_matched.spice \
  models/passives.spice $(APNS:%=circuits/%.spice)
$(BUILD)/trim_table/trim_table.csv: $(RF_PATH) cistap/trim_table.py cistap/rfdeck.py cistap/trim.py \
  cistap/touchstone.py cistap/figures.py cistap/design.py
	$(PYTHON) -m cistap.trim_table --out $@ --folder $(@D)
