# Apscan: every slice's rails against the Metal1 followpins of a placed, powered design.
#   source $APSCAN_HOME/views/orfs/apscan_rails.tcl
#   apscan_check_rails      -> {n {inst net y_um why} ...}: n slices checked, then each
#                              rail that is not on a followpin of its own net alone
# A slice (site ApscanSite, 7.56 um) has VSS centred on its lower and upper edge and VDD
# on its centre line (docs/template.md); each must lie on a Metal1 followpin of that net
# spanning the slice, and on none of the other net.
proc apscan_check_rails {{rails {VSS:0 VSS:7.56 VDD:3.78}} {site ApscanSite}} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  array set follow {}
  foreach net {VDD VSS} {
    foreach sw [[$block findNet $net] getSWires] {
      foreach b [$sw getWires] {
        if {[$b isVia] || [[$b getTechLayer] getName] ne "Metal1" || [$b getDY] >= [$b getDX]} continue
        lappend follow([expr {([$b yMin] + [$b yMax]) / 2}]) [list $net [$b xMin] [$b xMax]]
      }
    }
  }
  set n 0
  set out {}
  foreach inst [$block getInsts] {
    set s [[$inst getMaster] getSite]
    if {$s eq "NULL" || $s eq "" || [$s getName] ne $site} continue
    incr n
    set b [$inst getBBox]
    foreach rail $rails {
      lassign [split $rail :] net off
      set y [expr {[$b yMin] + round($off * $dbu)}]
      set own 0
      set other {}
      if {[info exists follow($y)]} {
        foreach f $follow($y) {
          lassign $f fnet fx0 fx1
          if {$fx0 > [$b xMin] || $fx1 < [$b xMax]} continue
          if {$fnet eq $net} { set own 1 } else { lappend other $fnet }
        }
      }
      if {!$own || $other ne ""} {
        lappend out [list [$inst getName] $net [expr {double($y) / $dbu}] \
          [expr {$other ne "" ? "on $other" : "no followpin"}]]
      }
    }
  }
  return [list $n {*}$out]
}

# Scan slices join their scan path by abutment: SI is a Metal2 stub on the left edge, SO
# (the Z net) one on the right edge of the same track. Two scan slices placed side by side
# therefore join the left one's Z to the right one's SI.
#   apscan_check_scan_abutment -> {{left right} ...}: every such pair whose netlist does
#                                 not make that connection (a short in the layout)
proc apscan_check_scan_abutment {} {
  set block [ord::get_db_block]
  set scan {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] findMTerm SI] ne "NULL"} { lappend scan $inst }
  }
  set out {}
  foreach a $scan {
    foreach b $scan {
      set ba [$a getBBox]
      set bb [$b getBBox]
      if {[$ba xMax] != [$bb xMin] || [$ba yMin] != [$bb yMin]} continue
      set z [[$a findITerm Z] getNet]
      set si [[$b findITerm SI] getNet]
      if {$z eq "NULL" || $si eq "NULL" || [$z getName] ne [$si getName]} {
        lappend out [list [$a getName] [$b getName]]
      }
    }
  }
  return $out
}
