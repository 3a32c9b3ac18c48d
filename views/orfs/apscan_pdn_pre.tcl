# Apscan: sourced before pdngen (ORFS: PRE_PDN_TCL, set by apscan.mk).
# pdngen lays a Metal1 followpin on both edges of every row and takes a row's lower edge
# for ground in R0 and for power in MX. Our slice rows (site ApscanSite, 7.56 um: VSS on
# both edges, VDD on the centre line) would so put VDD on a VSS rail. The followpins
# belong to the kit's CoreSite rows alone, which lie under ours: our rows are set aside
# here and put back, as they were, by apscan_pdn_post.tcl.
set ::apscan_rows {}
foreach row [[ord::get_db_block] getRows] {
  if {[[$row getSite] getName] ne "ApscanSite"} continue
  lappend ::apscan_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
    [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
puts "apscan: [llength $::apscan_rows] ApscanSite rows set aside for pdngen"
