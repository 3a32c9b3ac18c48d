# Apscan slices in OpenROAD-flow-scripts, platform ihp-sg13g2 (docs/using.md).
# In your design's config.mk, after PLATFORM:
#
#   export APSCAN_HOME = /path/to/apscan      # the library's folder
#   include $(APSCAN_HOME)/views/orfs/apscan.mk
#
# and build the library's GDS once in APSCAN_HOME: `make gds` (build/gds/apscan.gds).
ifeq ($(strip $(APSCAN_HOME)),)
$(error APSCAN_HOME is not set: set it to the Apscan library's folder before including apscan.mk)
endif
ifneq ($(PLATFORM),ihp-sg13g2)
$(error Apscan slices are drawn for the ihp-sg13g2 platform, not '$(PLATFORM)': set PLATFORM before including apscan.mk)
endif
APSCAN_VIEWS := $(APSCAN_HOME)/views
APSCAN_GDS := $(APSCAN_HOME)/build/gds/apscan.gds
ifeq ($(wildcard $(APSCAN_GDS)),)
$(error $(APSCAN_GDS) is missing: run `make gds` in $(APSCAN_HOME) first)
endif

# LEF (CLASS CORE on the site ApscanSite, 0.48 x 7.56 um), Liberty at the platform's three
# corners (the platform reads ADDITIONAL_TYP/SLOW/FAST_LIBS, not ADDITIONAL_LIBS), GDS
export ADDITIONAL_LEFS += $(APSCAN_VIEWS)/lef/apscan.lef
export ADDITIONAL_TYP_LIBS += $(APSCAN_VIEWS)/lib/apscan_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(APSCAN_VIEWS)/lib/apscan_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(APSCAN_VIEWS)/lib/apscan_ff_1p32V_m40C.lib
export ADDITIONAL_GDS += $(APSCAN_GDS)

# Rows of our site beside the kit's CoreSite rows: a slice lands only where its VSS rails
# meet VSS followpins (rows that start at VSS)
export ADDITIONAL_SITES += ApscanSite
# pdngen lays followpins on every row's edges; it must see the kit's rows only (a slice
# row has VSS on both edges): our rows are set aside around pdngen
export PRE_PDN_TCL ?= $(APSCAN_VIEWS)/orfs/apscan_pdn_pre.tcl
export POST_PDN_TCL ?= $(APSCAN_VIEWS)/orfs/apscan_pdn_post.tcl

# Two scan slices side by side join one's Z to the other's SI (their edge stubs): every
# detailed placement of the flow keeps a site free on each side of a scan slice
APSCAN_PAD_TCL := $(APSCAN_VIEWS)/orfs/apscan_pad.tcl
export PRE_DETAIL_PLACE_TCL ?= $(APSCAN_PAD_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL ?= $(APSCAN_PAD_TCL)
export PRE_CTS_TCL ?= $(APSCAN_PAD_TCL)
export PRE_GLOBAL_ROUTE_TCL ?= $(APSCAN_PAD_TCL)

# Synthesis, repair and CTS never insert a slice of their own accord: slices are placed
# where the design instantiates them
export DONT_USE_CELLS += apscan_*
