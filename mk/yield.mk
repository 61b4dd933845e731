# trimmed yield over 200 model dice

# Seed 1 is the one that sign-off gives its nominal runs, so make yield at tt
# draws the same dice as the yield bench there.
YIELD_SEED ?= 1

.PHONY: yield

# The drawn cells are extracted first, so the dice stand on the same SP4T and
# banks as the sign-off runs. On the schematic leaves the banks hold less
# than synthesis absorbed, which widens the trimmed error.
yield: all pex
	@echo "yield: CORNER=$(CORNER), seed $(YIELD_SEED), results in $(BUILD)/yield/$(CORNER)"
	$(PYTHON) -m cistap.yield_bench --corner '$(CORNER)' --seed $(YIELD_SEED) --folder $(BUILD)/yield/$(CORNER) --plot
