# Sourced after the floorplan (ORFS: POST_FLOORPLAN_TCL, block/config.mk). The demonstrator
# carries one of each of the library's physical slices, the tap and the three fills, which
# have no signal pins: ORFS's floorplan eliminates instances without connections, and the
# platform's filler places single-row cells only, so they are added here, unplaced, for
# global and detailed placement to put where they fit (the power grid's global_connect
# joins their rails).
set block [ord::get_db_block]
foreach {name master} {tap0 apscan_tap fill1 apscan_fill_1 fill2 apscan_fill_2 fill4 apscan_fill_4} {
  set m [[ord::get_db] findMaster $master]
  if {$m eq "NULL"} { error "apscan: no master $master (is views/orfs/apscan.mk included?)" }
  odb::dbInst_create $block $m $name
}
puts "apscan: the tap and fill slices added for placement"
