# Apscan: sourced after pdngen (ORFS: POST_PDN_TCL, set by apscan.mk). Our slice rows
# come back as apscan_pdn_pre.tcl found them, less the sites under a vertical power
# stripe and 0.24 um either side: there pdngen drops a via stack from the stripe to the
# Metal1 rails, and its Metal2-Metal5 pads would sit closer to a slice's own Metal2/Metal3
# next to its rails than the kit's spacing (0.24 um, Mn.b for wide metal). Kit cells have
# no metal above Metal1 and may sit there; a slice row is split around each stripe.
set apscan_block [ord::get_db_block]
set apscan_keep [expr {round(0.24 * [$apscan_block getDbUnitsPerMicron])}]
set apscan_spans {}
foreach net [$apscan_block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} continue
  foreach sw [$net getSWires] {
    foreach b [$sw getWires] {
      if {[$b isVia] || [$b getDY] <= [$b getDX]} continue
      lappend apscan_spans [list [expr {[$b xMin] - $apscan_keep}] [expr {[$b xMax] + $apscan_keep}]]
    }
  }
}
set apscan_made 0
foreach r $::apscan_rows {
  lassign $r name site x0 y orient dir count spacing
  # the runs of sites clear of every stripe
  set run_start -1
  set part 0
  for {set k 0} {$k <= $count} {incr k} {
    set free [expr {$k < $count}]
    set x [expr {$x0 + $k * $spacing}]
    foreach span $apscan_spans {
      lassign $span a b
      if {$free && $x + $spacing > $a && $x < $b} { set free 0 }
    }
    if {$free && $run_start < 0} { set run_start $k }
    if {!$free && $run_start >= 0} {
      odb::dbRow_create $apscan_block ${name}_$part $site [expr {$x0 + $run_start * $spacing}] $y \
        $orient $dir [expr {$k - $run_start}] $spacing
      incr part
      incr apscan_made
      set run_start -1
    }
  }
}
puts "apscan: [llength $::apscan_rows] ApscanSite rows back as $apscan_made, clear of [llength $apscan_spans] power stripes"
