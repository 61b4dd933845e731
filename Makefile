# CISTAP build

PYTHON ?= python3
CORNER ?= tt
TEMP ?=
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES := sp4t trim_bank trim_bank_fine gate_driver gate_driver_stage spdt
APNS := apn_p90 apn_p45 apn_0 apn_m45

.PHONY: all synth rebuilt netlists logic sparams trim trim-table blocks test signoff clean

all: netlists logic layout rebuilt

include mk/*.mk

trim:
	$(PYTHON) -m cistap.trim $(DUT) $(if $(BITS),--bits $(BITS))

# The fresh copies that make all simulates are the tables themselves.
trim-table: all
	cp $(BUILD)/trim_table/trim_table.csv cistap/trim_table.csv
	cp $(BUILD)/trim_table/trim_table_stage.csv cistap/trim_table_stage.csv

# design-only block benches at tt: they print their figures and judge
# nothing; sign-off judges the blocks through the benches in signoff/cistap.toml
BLOCK_BENCHES := apn gate_driver gate_driver_stage trim_bank trim_bank_fine ctrl_scan
blocks: all
	mkdir -p $(BUILD)/blocks
	for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench"; \
	  SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
	    ngspice -b benches/$$bench.sp > $(BUILD)/blocks/$$bench.log 2>&1 \
	    || { echo "$$bench: ngspice failed, see $(BUILD)/blocks/$$bench.log"; exit 1; }; \
	  grep -E '^[a-z][a-z0-9_]* = ' $(BUILD)/blocks/$$bench.log; \
	done

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cistap.toml

clean:
	rm -rf $(BUILD)
