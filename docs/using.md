# Using the slices in OpenROAD

The slices are row cells: CLASS CORE on a site of their own, `ApscanSite`, 0.48 um wide
(the kit's CoreSite width) and 7.56 um high (two kit rows). Rows of `ApscanSite` lie
over the kit's even CoreSite rows, the ones that start at a VSS rail, so a slice's rails
(VSS on both edges, VDD on its centre line) fall on the kit's Metal1 followpins. This
page tells how to put them into a design: with OpenROAD-flow-scripts (ORFS) on the kit's
ihp-sg13g2 platform, and with plain OpenROAD.

## 1. Build the library once

    git clone <apscan> && cd apscan
    make            # every cell through DRC, LVS, extraction, simulation; views; build/gds/apscan.gds
    make gds        # only the library GDS (runs the cells' flow first if it has not run)

The committed views are `views/lef/apscan.lef`, `views/lib/apscan_*.lib` and
`views/verilog/apscan.v`; the GDS is built, never committed: `build/gds/apscan.gds`.

## 2. ORFS: one include in the design's config.mk

    export DESIGN_NAME = mydesign
    export PLATFORM    = ihp-sg13g2
    export VERILOG_FILES = $(DESIGN_HOME)/src/mydesign/mydesign.v
    export SDC_FILE      = $(DESIGN_HOME)/ihp-sg13g2/mydesign/constraint.sdc
    export CORE_UTILIZATION = 30

    export APSCAN_HOME = /path/to/apscan
    include $(APSCAN_HOME)/views/orfs/apscan.mk

Then run the platform's flow as usual (`make DESIGN_CONFIG=.../config.mk` in
`$FLOW_HOME`). The Verilog instantiates the slices by name (`apscan_celem_1 c0 (.A(a),
.B(b), .Z(z));`); their pins are in `views/verilog/apscan.v` and the datasheets.

What `views/orfs/apscan.mk` sets, and why:

| variable | value | why |
|---|---|---|
| `ADDITIONAL_LEFS` | `views/lef/apscan.lef` | the slices and their site |
| `ADDITIONAL_TYP_LIBS`, `_SLOW_`, `_FAST_` | `apscan_tt_1p20V_27C`, `apscan_ss_1p08V_125C`, `apscan_ff_1p32V_m40C` | the platform's three corners; it ignores `ADDITIONAL_LIBS` |
| `ADDITIONAL_GDS` | `build/gds/apscan.gds` | the final GDS merge |
| `ADDITIONAL_SITES` | `ApscanSite` | rows of our site beside the kit's (floorplan's `-additional_sites`) |
| `PRE_PDN_TCL`, `POST_PDN_TCL` | `views/orfs/apscan_pdn_pre.tcl`, `_post.tcl` | pdngen lays a followpin on both edges of every row and takes an R0 row's top edge for VDD: from a 7.56 um slice row it would put VDD on a VSS rail. Our rows are set aside while pdngen runs and put back after, whole, so the followpins come from the kit's rows alone. A slice may sit under a power stripe: its Metal2/Metal3 keep clear of the via stack there |
| `PRE_DETAIL_PLACE_TCL`, `PRE_REPAIR_TIMING_POST_PLACE_TCL`, `PRE_CTS_TCL`, `PRE_GLOBAL_ROUTE_TCL` | `views/orfs/apscan_pad.tcl` | every detailed placement of the flow keeps one free site on each side of a scan slice (`set_placement_padding -masters`), so no two scan slices abut (below) |
| `DONT_USE_CELLS` | `apscan_*` | synthesis, repair and CTS never insert a slice of their own accord |

The fragment stops with one line if `APSCAN_HOME` is not set, if `PLATFORM` is not
ihp-sg13g2, or if `build/gds/apscan.gds` has not been built. If your design has its own
`PRE_PDN_TCL`, `POST_PDN_TCL` or one of the four placement hooks, source ours from them
(the fragment sets them with `?=`).

The worked examples: the demonstrator block `block/` (every cell and drive among kit cells,
with its timing specification; `make block`, [docs/block.md](block.md)) and the smaller
`tests/cases/orfs_mixed/` (`make orfs`, into `build/orfs/`).

**Pins and tracks.** Signal pins are horizontal Metal2 strips 0.21 um tall (the platform's
Via2 landing) and at least 0.71 um long, on y = 0.42 t inside the slice: a vertical
platform Metal2 track (0.42 um pitch) crosses every pin wherever the slice sits. The
platform's horizontal Metal3 tracks are 0.48 um apart and cannot meet every row (rows are
3.78 um apart), so the pins stay on the tech LEF's own 0.42 um Metal3 grid; the router
reaches all of them (no pin without an access point in the example's run).

**Scan slices** join a scan path by abutment (SI on the left edge, SO = Z on the right, on
one Metal2 track). Placed freely, two scan slices side by side are joined that way whether
the netlist says so or not. The fragment's placement hook keeps every scan slice one site
apart from its neighbours, so they never abut in the flow and the router joins the path;
`apscan_check_scan_abutment` (views/orfs/apscan_rails.tcl) lists every abutting pair the
netlist does not join, and the examples' runs check it. In plain OpenROAD, source
`views/orfs/apscan_pad.tcl` before `detailed_placement`.

## 3. Plain OpenROAD

    read_lef $PLATFORM_DIR/lef/sg13g2_tech.lef
    read_lef $PLATFORM_DIR/lef/sg13g2_stdcell.lef
    read_lef $APSCAN_HOME/views/lef/apscan.lef
    read_liberty $PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    read_liberty $APSCAN_HOME/views/lib/apscan_tt_1p20V_27C.lib
    read_verilog mydesign.v
    link_design mydesign
    initialize_floorplan -die_area {0 0 100 100} -core_area {20 20 80 80} \
      -site CoreSite -additional_sites ApscanSite
    source $PLATFORM_DIR/make_tracks.tcl
    source $APSCAN_HOME/views/orfs/apscan_pdn_pre.tcl
    source $PLATFORM_DIR/pdn.tcl
    pdngen
    source $APSCAN_HOME/views/orfs/apscan_pdn_post.tcl
    place_pins -hor_layers Metal3 -ver_layers Metal2
    global_placement -density 0.5
    source $APSCAN_HOME/views/orfs/apscan_pad.tcl   ;# scan slices one site apart
    detailed_placement
    check_placement
    check_power_grid -net VDD
    check_power_grid -net VSS
    source $APSCAN_HOME/views/orfs/apscan_rails.tcl
    apscan_check_rails              ;# {slices checked, then any rail off its followpin}
    apscan_check_scan_abutment      ;# scan slices side by side that the netlist does not join

The power grid comes before placement, as in ORFS. Our rows come back whole: a slice may
sit under a power stripe, since its own Metal2 and Metal3 keep clear of the via stack that
pdngen drops on every rail there (docs/template.md, "Rails and the power grid"). `apscan/flow/rows.tcl` is this script as the tests run it
(`python -m apscan.flow.rows`).

## What is checked (tests/test_orfs.py)

- the LEF: every slice CLASS CORE on `ApscanSite`, scan slices never mirrored left to
  right (SYMMETRY X), read by OpenROAD without a warning;
- antenna data from the drawn layout, against a hand count for apscan_celem_1;
- Metal2 pins 0.21 um tall (the platform's Via2 landing) and at least 0.71 um long (a
  platform Metal2 track crosses each, wherever the slice sits);
- placement among kit cells with rails on the followpins, and a slice forced onto a row
  that starts at VDD flagged by check_placement, check_power_grid and the rails check;
  two scan slices put side by side: flagged unless the netlist joins them that way;
- the kit's density deck measures a merged array of slices and kit cells over its extent
  (the slices' outlines are on prBoundary.boundary, 189/4, as the kit's);
- the fragment: what it sets and its one-line errors; the ORFS run of the example (in CI,
  about 4 minutes on one core): placement, routing, antenna, the final power-grid check,
  every slice's rails and scan abutments clean. The kit's DRC on its final GDS is measured
  too: it still finds NW.d where a slice's NWell overhang meets some kit cells' NMOS, held in
  the unmet list (spec row check.orfs_block_kit_drc) for the kit-neighbour template work.
