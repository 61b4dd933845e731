# element values of the four networks and the stage's pair
synth:
	$(PYTHON) -m cistap.synth --out circuits

# fresh copies for sign-off to hold the committed networks to
# The committed files are what every bench simulates, so a build never
# overwrites them; make synth and make trim-table do. One run writes both
# families.
SYNTH_BUILT := $(BUILD)/synth/apn_p90.spice $(BUILD)/synth/apn180_ref.spice $(BUILD)/synth/apn180_p135.spice
rebuilt: $(SYNTH_BUILT)

$(SYNTH_BUILT) &: cistap/synth.py cistap/networks.py cistap/design.py models/passives.spice
	@mkdir -p $(@D)
	$(PYTHON) -m cistap.synth --out $(@D)
