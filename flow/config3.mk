# CISTAP 3-bit control logic on the stock flow

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = cistap3_ctrl
export DESIGN_NICKNAME = cistap3_ctrl

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cistap_decode.sv $(PROJECT_DIR)/rtl/cistap_trim_chain.sv \
  $(PROJECT_DIR)/rtl/cistap3_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint3.sdc

# floorplan of the 18-bit register at about the 2-bit block's density
export DIE_AREA = 0 0 112 112
export CORE_AREA = 20.16 22.68 91.20 90.72
