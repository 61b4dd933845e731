# sensitivity tables of the trim solver, simulated on the extracted cells

TABLE_CODE := cistap/trim_table.py cistap/rfdeck.py cistap/trim.py cistap/touchstone.py cistap/figures.py \
  cistap/design.py

# fresh copies for sign-off to hold the committed tables to
rebuilt: $(BUILD)/trim_table/trim_table.csv $(BUILD)/trim_table/trim_table_stage.csv

$(BUILD)/trim_table/trim_table.csv: $(EXTRACTED) $(BUILD)/xschem/gate_driver.spice circuits/cistap_rf.spice \
  circuits/sp4t_matched.spice models/passives.spice $(APNS:%=circuits/%.spice) $(TABLE_CODE)
	$(PYTHON) -m cistap.trim_table --of path --out $@ --folder $(@D)

$(BUILD)/trim_table/trim_table_stage.csv: $(EXTRACTED) $(BUILD)/xschem/gate_driver_stage.spice $(BUILD)/xschem/spdt.spice \
  circuits/stage180_rf.spice circuits/spdt_matched.spice models/passives.spice circuits/apn180_*.spice $(TABLE_CODE)
	$(PYTHON) -m cistap.trim_table --of stage --out $@ --folder $(@D)
