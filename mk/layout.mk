# drawn core: one Magic Tcl script per cell, GDS and extracted netlists
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN := sp4t trim_bank trim_bank_fine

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

# Both bank sizes come from one script, which reads the cell name, the
# cap_cmim side and the switch fingers from the environment. Keep them equal
# to the sizes in circuits/trim_bank.sch and circuits/trim_bank_fine.sch.
$(BUILD)/layout/trim_bank.gds: export BANK_CELL := trim_bank
$(BUILD)/layout/trim_bank.gds: export BANK_UNIT_UM := 4.5
$(BUILD)/layout/trim_bank.gds: export BANK_FINGERS := 10
$(BUILD)/layout/trim_bank_fine.gds: export BANK_CELL := trim_bank_fine
$(BUILD)/layout/trim_bank_fine.gds: export BANK_UNIT_UM := 3.2
$(BUILD)/layout/trim_bank_fine.gds: export BANK_FINGERS := 6
$(BUILD)/layout/trim_bank_fine.gds: layout/trim_bank.tcl layout/finish_gds.py mk/layout.mk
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
