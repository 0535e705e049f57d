# The sequencer (rtl/seq.sv) through the stock OpenROAD flow, platform sky130hd.
# Run by flow/flow.py (make flow), which sets WORK_HOME to build/flow.
FLOW_CFG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_CFG_DIR)/../rtl/seq.sv
export SDC_FILE      = $(FLOW_CFG_DIR)/seq.sdc

# Repair against both timing corners, not the typical library alone: slow is
# ss, 1.60 V, 100 C; fast is ff, 1.95 V, -40 C (the kit's Liberty for each).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.25 ns above zero (on top of the SDC's 0.25 ns uncertainty), so
# that the 5 % derate of the timing in flow.py leaves it positive: a 0.1 ns margin gave
# 0.076 ns there at the fast corner.
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# About 20 cells: a fixed 60 x 60 um die, so that the kit's power grid (met4 and met5
# straps at 27 um pitch) has two straps each way over the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35
