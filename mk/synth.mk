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

$(BUILD)/trim_table/trim_table.csv: netlists logic cistap/trim_table.py cistap/rfdeck.py $(APNS:%=circuits/%.spice)
	$(PYTHON) -m cistap.trim_table --out $@ --folder $(@D)
