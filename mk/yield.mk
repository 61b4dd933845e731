# trimmed yield over 200 model dice

# Seed 1 is the one that sign-off gives its nominal runs, so make yield at tt
# draws the same dice as the yield bench there.
YIELD_SEED ?= 1

# results folder of each bit count
YIELD_BITS := $(if $(BITS),$(BITS),2)
YIELD_FOLDER_2 := $(BUILD)/yield
YIELD_FOLDER_3 := $(BUILD)/yield3
YIELD_FOLDER := $(YIELD_FOLDER_$(YIELD_BITS))

# refuse any other BITS before the build starts
ifneq ($(filter yield,$(MAKECMDGOALS)),)
ifeq ($(YIELD_FOLDER),)
$(error yield: BITS=$(BITS) is refused; BITS takes 2 or 3)
endif
endif

.PHONY: yield

# The drawn cells are extracted first, so the dice stand on the same switches
# and banks as the sign-off runs. On the schematic leaves the banks hold less
# than synthesis absorbed, which widens the trimmed error.
yield: all pex
	@echo "yield: BITS=$(YIELD_BITS), CORNER=$(CORNER), seed $(YIELD_SEED), results in $(YIELD_FOLDER)/$(CORNER)"
	$(PYTHON) -m cistap.yield_bench --bits $(YIELD_BITS) --corner '$(CORNER)' --seed $(YIELD_SEED) \
	  --folder $(YIELD_FOLDER)/$(CORNER) --plot
