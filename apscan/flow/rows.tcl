# Slices as row cells in plain OpenROAD (apscan/flow/rows.py runs it; never by hand).
# Rows of the kit's CoreSite and of our site, the platform's power grid, global and
# detailed placement of a netlist of every slice among kit cells, then three checks:
# check_placement, check_power_grid and every slice's rails against the followpins.
#
#   PLATFORM_DIR  ORFS's ihp-sg13g2 platform (tech LEF, stdcell LEF and Liberty, pdn.tcl)
#   APSCAN_LEF APSCAN_LIB SITE   our LEF, a Liberty of ours, our site's name
#   ORFS_VIEWS    views/orfs: the hooks apscan.mk gives ORFS around pdngen
#   VERILOG TOP   the netlist; DIE CORE  "x0 y0 x1 y1" in um
#   RAILS         "NET:offset ..." our rails' centre lines from a slice's lower edge (um)
#   FORCE         an instance to force onto a row that starts at VDD, or "" (the fault)
#   ABUT          "left right": two scan slices put side by side, or ""
#   OUT           results, one "key value..." line each, and the placed DEF beside it
proc env {name} { return $::env($name) }
set out [open [env OUT] w]
proc say {args} { puts $::out [join $args " "]; puts "rows: [join $args " "]" }

read_lef [env PLATFORM_DIR]/lef/sg13g2_tech.lef
read_lef [env PLATFORM_DIR]/lef/sg13g2_stdcell.lef
read_lef [env APSCAN_LEF]
read_liberty [env PLATFORM_DIR]/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty [env APSCAN_LIB]
read_verilog [env VERILOG]
link_design [env TOP]

initialize_floorplan -die_area [env DIE] -core_area [env CORE] -site CoreSite \
  -additional_sites [env SITE]
source [env PLATFORM_DIR]/make_tracks.tcl
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
# the power grid before placement, as ORFS builds it with views/orfs/apscan.mk: our rows
# set aside for pdngen, then back, clear of the power stripes' via stacks
source [env ORFS_VIEWS]/apscan_pdn_pre.tcl
source [env PLATFORM_DIR]/pdn.tcl
pdngen
source [env ORFS_VIEWS]/apscan_pdn_post.tcl
foreach row [$block getRows] {
  say row [[$row getSite] getName] [lindex [$row getOrigin] 1] [$row getOrient] \
    [expr {double([[$row getBBox] xMin]) / $dbu}] [expr {double([[$row getBBox] xMax]) / $dbu}]
}
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
set pe [catch {check_placement -verbose} msg]
say check_placement [expr {$pe ? "FAIL $msg" : "ok"}]

# the lowest free spot w wide, h high on a row of `site` and orientation `orient`: {x y}
proc free_spot {site orient w h skip} {
  set block [ord::get_db_block]
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne $site || [$row getOrient] ne $orient} continue
    set y [lindex [$row getOrigin] 1]
    if {$y + $h > [[$block getCoreArea] yMax]} continue
    set x1 [[$row getBBox] xMax]
    for {set x [[$row getBBox] xMin]} {$x + $w <= $x1} {incr x [[$row getSite] getWidth]} {
      set free 1
      foreach other [$block getInsts] {
        if {[lsearch -exact $skip $other] >= 0} continue
        set b [$other getBBox]
        if {[$b xMin] < $x + $w && $x < [$b xMax] && [$b yMin] < $y + $h && $y < [$b yMax]} {
          set free 0
          break
        }
      }
      if {$free} { return [list $x $y] }
    }
  }
  return {}
}
proc put {inst x y} {
  $inst setPlacementStatus NONE
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

# the fault: one slice on the lowest free spot of a row that starts at VDD (an odd
# CoreSite row), FIRM so that nothing moves it back
if {[env FORCE] ne ""} {
  set inst [$block findInst [env FORCE]]
  set spot [free_spot CoreSite MX [[$inst getMaster] getWidth] [[$inst getMaster] getHeight] [list $inst]]
  set done [llength $spot]
  if {$done} {
    put $inst {*}$spot
    say forced [$inst getName] {*}[lmap v $spot {expr {double($v) / $dbu}}]
  }
  if {!$done} { say forced none }
  set pe [catch {check_placement -verbose} msg]
  say check_placement_forced [expr {$pe ? "FAIL $msg" : "ok"}]
}

foreach net {VDD VSS} {
  set pe [catch {check_power_grid -net $net} msg]
  say check_power_grid $net [expr {$pe ? "FAIL $msg" : "ok"}]
}

# two scan slices side by side, ABUT = "left right", on a free spot of our rows
if {[env ABUT] ne ""} {
  lassign [lmap n [env ABUT] {$block findInst $n}] left right
  set w [expr {[[$left getMaster] getWidth] + [[$right getMaster] getWidth]}]
  set spot [free_spot [env SITE] R0 $w [[$left getMaster] getHeight] [list $left $right]]
  if {[llength $spot]} {
    lassign $spot x y
    put $left $x $y
    put $right [expr {$x + [[$left getMaster] getWidth]}] $y
    say forced [$left getName] [$right getName] [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]
  } else {
    say forced none
  }
}

source [env ORFS_VIEWS]/apscan_rails.tcl
set bad [apscan_check_rails [env RAILS] [env SITE]]
foreach b [lrange $bad 1 end] { say rail_bad {*}$b }
say slices_checked [lindex $bad 0]
foreach p [apscan_check_scan_abutment] { say scan_bad {*}$p }
write_def [file rootname [env OUT]].def
close $out
