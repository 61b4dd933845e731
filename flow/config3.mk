# CISTAP 3-bit control logic on the stock flow

export DESIGN_NAME = cistap3_ctrl
export DESIGN_NICKNAME = cistap3_ctrl
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cistap_decode.sv $(PROJECT_DIR)/rtl/cistap_trim_chain.sv \
  $(PROJECT_DIR)/rtl/cistap3_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint3.sdc
export SYNTH_HDL_FRONTEND = slang

# scan_clk period for ABC, in ps
# The flow reads it from the SDC only where the period is a literal number.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow and fast corners of the logic supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# fixed floorplan on the site grid (0.48 by 3.78 um)
# The platform's supply ring needs 17.5 um outside the core. The core holds
# the 18-bit register at about the 2-bit block's density.
export DIE_AREA = 0 0 112 112
export CORE_AREA = 20.16 22.68 91.20 90.72
export PLACE_DENSITY = 0.5

# clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
