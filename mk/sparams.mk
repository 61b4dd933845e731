# S-parameters of the four states at one corner and temperature

# A TEMP from the environment is ignored, because shells and CI often set
# TEMP to a folder name. Only TEMP on the make command line moves the corner.
SPARAMS_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP))

# The mismatch samples are left out (--samples 0), so one nominal run is
# copied into build/sparams/CORNER_TEMP. A row that sign-off finds unmet at
# this corner is printed and does not stop the command, which is no sign-off;
# a run that leaves no Touchstone files fails in the plot step.
sparams: all
	$(if $(filter environment%,$(origin TEMP)),@echo "sparams: TEMP=$(TEMP) from the environment is ignored")
	@set -e; \
	words=$$($(PYTHON) -m cistap.corners '$(CORNER)' '$(SPARAMS_TEMP)'); \
	set -- $$words; \
	folder=$(BUILD)/sparams/$$3; \
	echo "sparams: CORNER=$(CORNER) runs as $$1 at $$2 C into $$folder"; \
	status=0; \
	signoff sim signoff/cistap.toml sparams --corner $$1 --at temp=$$2 --samples 0 -j 2 --out $$folder/run || status=$$?; \
	[ $$status -eq 0 ] || echo "sparams: signoff sim exited $$status, see its lines above"; \
	$(PYTHON) -m cistap.sparams_plot $$folder --from $$folder/run --title "CISTAP, CORNER=$(CORNER) ($$1 at $$2 C)"
