# drawn core: one Magic Tcl script per cell, GDS and extracted netlists
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN := sp4t trim_bank trim_bank_fine spdt gate_driver gate_driver_stage

.PHONY: layout pex views

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Magic writes rhigh without its EXTBlock and nSD layers, so the GDS is
# finished by a KLayout script before anything reads it.
define draw_cell
	@test -f "$(MAGICRC)" || { echo "magic: no magicrc at $(MAGICRC), set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $(basename $(@F)).magic.log 2>&1 \
	  || { tail -20 $(basename $(@F)).magic.log; exit 1; }
	@test -s $@ || { echo "magic: $@ not written, see $(basename $@).magic.log" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish_gds.py $@
endef

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/finish_gds.py mk/layout.mk
	$(draw_cell)

# The SP4T and the SPDT build their arms from one procedure.
$(BUILD)/layout/sp4t.gds $(BUILD)/layout/spdt.gds: layout/arm.tcl

# The SPDT's sizes come from the environment. Keep them equal to the sizes
# in circuits/spdt.sch (fingers of 2.5 um, rhigh 0.5 um wide, C1 square).
$(BUILD)/layout/spdt.gds: export SPDT_SERIES_FINGERS := 19
$(BUILD)/layout/spdt.gds: export SPDT_SHUNT_FINGERS := 5
$(BUILD)/layout/spdt.gds: export SPDT_GATE_RESISTOR_UM := 3
$(BUILD)/layout/spdt.gds: export SPDT_BLEED_UM := 31
$(BUILD)/layout/spdt.gds: export SPDT_CAP_UM := 6.2

# Both bank sizes come from one script, which reads the cell name, the
# cap_cmim side and the switch fingers from the environment. Keep them equal
# to the sizes in circuits/trim_bank.sch and circuits/trim_bank_fine.sch.
$(BUILD)/layout/trim_bank.gds: export BANK_CELL := trim_bank
$(BUILD)/layout/trim_bank.gds: export BANK_UNIT_UM := 4.5
$(BUILD)/layout/trim_bank.gds: export BANK_FINGERS := 10
$(BUILD)/layout/trim_bank_fine.gds: export BANK_CELL := trim_bank_fine
$(BUILD)/layout/trim_bank_fine.gds: export BANK_UNIT_UM := 3.2
$(BUILD)/layout/trim_bank_fine.gds: export BANK_FINGERS := 6
$(BUILD)/layout/trim_bank_fine.gds: layout/trim_bank.tcl layout/draw.tcl layout/finish_gds.py mk/layout.mk
	$(draw_cell)

# Both driver sizes come from one script, which reads the cell name and the
# device sizes from the environment: widths in um over all fingers, and one
# length. Keep them equal to circuits/gate_driver.sch and
# circuits/gate_driver_stage.sch.
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_CELL := gate_driver
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_L_UM := 0.13
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MP1_W_UM := 3
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MP1_FINGERS := 2
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MN1_W_UM := 1.5
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MN1_FINGERS := 1
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MP2_W_UM := 4
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MP2_FINGERS := 2
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MN2_W_UM := 2
$(BUILD)/layout/gate_driver.gds: export GATE_DRIVER_MN2_FINGERS := 1
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_CELL := gate_driver_stage
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_L_UM := 0.13
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MP1_W_UM := 12
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MP1_FINGERS := 8
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MN1_W_UM := 9
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MN1_FINGERS := 6
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MP2_W_UM := 16
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MP2_FINGERS := 8
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MN2_W_UM := 10
$(BUILD)/layout/gate_driver_stage.gds: export GATE_DRIVER_MN2_FINGERS := 5
$(BUILD)/layout/gate_driver_stage.gds: layout/gate_driver.tcl layout/draw.tcl layout/finish_gds.py mk/layout.mk
	$(draw_cell)

# Extract a drawn cell once its layout or schematic changes. The trim tables
# depend on these files, so make all extracts before it simulates a table.
EXTRACTED := $(DRAWN:%=$(BUILD)/extracted/%.spice)
pex: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* --out $(BUILD)/pex/$*
	@test -s $@

# small PNG of each drawn cell for the documents
views: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/view.py $$cell || exit 1; done
