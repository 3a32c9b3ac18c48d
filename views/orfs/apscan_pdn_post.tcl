# Apscan: sourced after pdngen (ORFS: POST_PDN_TCL, set by apscan.mk). Our slice rows
# come back as apscan_pdn_pre.tcl found them. A slice may sit under a power stripe: its
# Metal2 and Metal3 keep clear of the via stack pdngen drops on every rail there
# (apscan.template.RAIL_METAL_TRACKS; tests/test_via_stack.py draws the stack at every
# position on every slice).
foreach r $::apscan_rows {
  lassign $r name site x0 y orient dir count spacing
  odb::dbRow_create [ord::get_db_block] $name $site $x0 $y $orient $dir $count $spacing
}
puts "apscan: [llength $::apscan_rows] ApscanSite rows back"
