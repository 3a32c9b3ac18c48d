# apscan_block: floorplan, power grid, pins, routing and metal fill in OpenROAD.
# Run by apscan/flow/block.py (never by hand): every path and number comes from
# the environment it sets, the placement from the script it writes (PLACE_TCL).
#
#   TECH_LEF    the kit's tech LEF (layers, vias, rules)
#   SITE_LEF    the kit's stdcell LEF, read for SITE CoreSite only (no kit cell is used)
#   APSCAN_LEF  our slices (CLASS CORE, SITE ApscanSite), written from the built GDS by apscan.flow.lef
#   VERILOG TOP the block's netlist (block/apscan_block.v)
#   DIE_W DIE_H block size (um); PLACE_TCL the slices' places (apscan.flow.block)
#   VDD_X VSS_X STRAP_W  centres and width of the Metal2 power straps (over apscan_tap slices)
#   PIN_LEN PIN_EXCLUDE  the edge pins' length and the edge stretches kept free of them
#   SI_Y        the scan-path track (Metal2 track 2); FILL_JSON a run-time copy of the
#               platform's fill.json with its TopMetal1-2 rules only (apscan.flow.block)
#   OUT_DEF DRC_RPT      outputs
proc env {name} { return $::env($name) }

read_lef [env TECH_LEF]
read_lef [env SITE_LEF]
read_lef [env APSCAN_LEF]
read_verilog [env VERILOG]
link_design [env TOP]

set W [env DIE_W]
set H [env DIE_H]
# rows of CoreSite (3.78 um): a slice is two of them, its rails sit on the row edges
initialize_floorplan -die_area "0 0 $W $H" -core_area "0 0 $W $H" -site CoreSite

# Tracks. The platform's make_tracks.tcl puts Metal2 at x 0.42, Metal3 at 0.48 and
# Metal4 at 0.42; our pins need: signal pins on Metal2 at y = 0.42 t (reached from
# Metal3 on the same 0.42 y-grid), SC lanes on Metal3 at x = 0.48 k from a slice
# edge, slices on the 0.48 grid (reached by Metal4 on a 0.48 x-grid). So every
# routing layer gets x-pitch 0.48 and y-pitch 0.42, offset 0, which are also the
# tech LEF's pitches of the layers in their preferred direction.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

source [env PLACE_TCL]

# Power. Our slices are row cells (CLASS CORE on ApscanSite); pdngen's followpins on the
# kit's CoreSite row edges are the slices' own rails (VSS on a slice's edges, VDD on its
# centre line, as it is placed on even rows).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal2}
# Metal1 rails on every row edge: exactly the slices' own rails (0.44 wide, same
# centres), so they join the rows' rails end to end and carry the vias
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
# one VDD and one VSS Metal2 strap over the two apscan_tap slices of every row
add_pdn_stripe -grid core -layer Metal2 -width [env STRAP_W] -offset [env VDD_X] \
  -spacing [expr {[env VSS_X] - [env VDD_X] - [env STRAP_W]}] -pitch [expr {2 * $W}] \
  -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal2}
# the floorplan adds rows of our site (ApscanSite) for the slices; pdngen must see the
# kit's rows only, as in a user's flow (views/orfs/apscan.mk: the same two hooks)
set orfs_views [file join [file dirname [file normalize [info script]]] .. views orfs]
source $orfs_views/apscan_pdn_pre.tcl
pdngen
source $orfs_views/apscan_pdn_post.tcl

# Pins. SI on Metal2 where stage 1's SI stub meets the left edge (the scan path
# enters by abutment); SO on Metal3 on the right edge, on the same track (it
# leaves stage 8's SO stub over the tap slices, which carry the power straps).
# The rest on the top and bottom edges, Metal4 (PIN_LEN long: Mn.d alone), where
# place_pins puts them, off the stretches where a slice's Metal4 comes within a pin's
# length plus Mn.b of the edge (PIN_EXCLUDE, from apscan.flow.block.pin_keepout).
set_routing_layers -signal Metal2-Metal5
set si_y [env SI_Y]
place_pin -pin_name SI -layer Metal2 -location "0.1 $si_y" -pin_size {0.2 0.2}
place_pin -pin_name SO -layer Metal3 -location "[expr {$W - 0.1}] $si_y" -pin_size {0.2 0.2}
set_pin_length -ver_length [env PIN_LEN]
set exclude {-exclude left:* -exclude right:*}
foreach e [env PIN_EXCLUDE] { lappend exclude -exclude $e }
place_pins -hor_layers Metal3 -ver_layers Metal4 {*}$exclude

global_route
detailed_route -output_drc [env DRC_RPT] -verbose 1

# TopMetal1-2 fill with the platform's rules (ORFS runs the same at its final step).
# Metal1-5 are filled after DEF -> GDS by apscan.flow.block.metal_fill (the kit's
# filler rules, to 40-50 % density), Activ/GatPoly/TopMetal then by the kit's filler
density_fill -rules [env FILL_JSON] -area "0 0 $W $H"
write_def [env OUT_DEF]
