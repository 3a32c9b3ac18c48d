# The mixed block (mixed.v: every Apscan slice with a function among kit cells) as a user's
# ORFS design on the ihp-sg13g2 platform: the one include is all it takes (docs/using.md).
# Run by `make orfs` and tests/test_orfs.py (apscan/flow/orfs.py), which set APSCAN_HOME.
CASE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = mixed
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(CASE_DIR)/mixed.v
export SDC_FILE      = $(CASE_DIR)/constraint.sdc

# about 1,040 um2 of cells; the platform's power grid needs some 54 um of core each way
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

include $(APSCAN_HOME)/views/orfs/apscan.mk
