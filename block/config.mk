# The demonstrator block (block/apscan_block.v) as an ORFS design on the ihp-sg13g2 platform,
# with the one include a user's design takes (views/orfs/apscan.mk, docs/using.md). Run by
# `make block` and tests/test_block.py (apscan/flow/block.py), which set APSCAN_HOME and
# APSCAN_BLOCK_SDC (the SDC written from block/spec.yaml, the block's timing specification).
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = apscan_block
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(BLOCK_DIR)/apscan_block.v
ifeq ($(strip $(APSCAN_BLOCK_SDC)),)
$(error APSCAN_BLOCK_SDC is not set: the block's SDC is written from block/spec.yaml by apscan.flow.block)
endif
export SDC_FILE = $(APSCAN_BLOCK_SDC)

# about 2,300 um2 of cells (docs/block.md: why 45 %); the platform's ring takes its 17.5 um margin
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# one of each of our physical slices (tap, fills), placed by the placer (block/physical.tcl)
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/physical.tcl

# The detailed router (these replace the flow's default arguments, of which the platform
# sets none but the iterations): -no_pin_access takes the pin access the global-route stage
# computed and stored (the same access points; half of the flow's time on our slices);
# 16 iterations, where this block's routes converge in four: a run that has not by then
# stops with its violations counted (the flow's verdict fails) instead of grinding through
# the default 64
export DETAILED_ROUTE_ARGS = -droute_end_iter 16 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the platform's metal fill (fill.json), as the platform does it
export USE_FILL = 1

include $(APSCAN_HOME)/views/orfs/apscan.mk
