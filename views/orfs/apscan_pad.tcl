# Apscan: sourced before every detailed placement of the flow (ORFS: PRE_DETAIL_PLACE_TCL,
# PRE_REPAIR_TIMING_POST_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL, set by apscan.mk).
# A scan slice's SI and SO are Metal2 stubs on its left and right edges on one track, so
# two scan slices side by side join the left one's Z to the right one's SI: right for the
# scan path's own neighbours, a short for any other pair. The placer cannot tell them
# apart, so every scan slice keeps one site free on each side; the router joins the scan
# path, and the platform's filler fills the gaps. apscan_rails.tcl's
# apscan_check_scan_abutment checks the result.
# A scan slice is an Apscan master with an SI pin, as apscan_check_scan_abutment takes it.
set apscan_scan_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    if {[string match apscan_* [$m getName]] && [$m findMTerm SI] ne "NULL"} {
      lappend apscan_scan_masters [$m getName]
    }
  }
}
if {[llength $apscan_scan_masters]} {
  set_placement_padding -masters $apscan_scan_masters -left 1 -right 1
}
