# S-parameters of the phase states at one corner and temperature

# A TEMP from the environment is ignored, because shells and CI often set
# TEMP to a folder name. Only TEMP on the make command line moves the corner.
SPARAMS_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP))

# configuration, bench, results folder and plot options of each bit count
SPARAMS_BITS := $(if $(BITS),$(BITS),2)
SPARAMS_2 := signoff/cistap.toml sparams $(BUILD)/sparams
SPARAMS_3 := signoff/cistap3.toml sparams3 $(BUILD)/sparams3
SPARAMS_PLOT_3 := --bits 3
SPARAMS_TITLE_3 := 3-bit
SPARAMS := $(SPARAMS_$(SPARAMS_BITS))

# refuse any other BITS before the build starts
ifneq ($(filter sparams,$(MAKECMDGOALS)),)
ifeq ($(SPARAMS),)
$(error sparams: BITS=$(BITS) is refused; BITS takes 2 or 3)
endif
endif

# The mismatch samples are left out (--samples 0), so one nominal run is
# copied into build/sparams/CORNER_TEMP (build/sparams3 at three bits). A row
# that sign-off finds unmet at this corner is printed and does not stop the
# command, which is no sign-off; a run that leaves no Touchstone files fails
# in the plot step.
sparams: all
	$(if $(filter environment%,$(origin TEMP)),@echo "sparams: TEMP=$(TEMP) from the environment is ignored")
	@set -e; \
	words=$$($(PYTHON) -m cistap.corners '$(CORNER)' '$(SPARAMS_TEMP)'); \
	set -- $$words; \
	folder=$(word 3,$(SPARAMS))/$$3; \
	echo "sparams: CORNER=$(CORNER) runs as $$1 at $$2 C into $$folder"; \
	status=0; \
	signoff sim $(word 1,$(SPARAMS)) $(word 2,$(SPARAMS)) --corner $$1 --at temp=$$2 --samples 0 -j 2 \
	  --out $$folder/run || status=$$?; \
	[ $$status -eq 0 ] || echo "sparams: signoff sim exited $$status, see its lines above"; \
	$(PYTHON) -m cistap.sparams_plot $$folder --from $$folder/run $(SPARAMS_PLOT_$(SPARAMS_BITS)) \
	  --title "CISTAP$(if $(SPARAMS_TITLE_$(SPARAMS_BITS)), $(SPARAMS_TITLE_$(SPARAMS_BITS))), CORNER=$(CORNER) ($$1 at $$2 C)"
