# rowblock (ORFS POST_MACRO_PLACE_TCL), after chip/ls_place.tcl: our double-height row cells are placed here,
# FIRM, on even (R0) core rows (VSS at both edges, VDD in the middle), before the PDN is made (so that
# pdn_guard.tcl knows where they are). ls_up: side by side from LS_X0 um right of the core edge, LS_GAP um
# apart, on even row LS_ROW; ls_dn: at LS_DN_X (um from the core edge, one per instance) two even rows lower.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set rows_even {}
foreach r [$block getRows] {
  if { [$r getOrient] == "R0" && [[$r getBBox] yMin] > [$core yMin] } { lappend rows_even $r }
}
proc rowblock_place { inst row x } {
  set site [[$row getSite] getWidth]
  set x [expr { ($x / $site) * $site }]
  $inst setOrient R0
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  return $x
}
set lsrow [lindex $rows_even $::env(LS_ROW)]
set dnrow [lindex $rows_even [expr { $::env(LS_ROW) - 2 }]]
set x [expr { [$core xMin] + round($::env(LS_X0) * $dbu) }]
set dn_x $::env(LS_DN_X)
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { $m == "ls_up" } {
    set x [rowblock_place $inst $lsrow $x]
    set x [expr { $x + [[$inst getMaster] getWidth] + round($::env(LS_GAP) * $dbu) }]
  } elseif { $m == "ls_dn" } {
    rowblock_place $inst $dnrow [expr { [$core xMin] + round([lindex $dn_x 0] * $dbu) }]
    set dn_x [lrange $dn_x 1 end]
  }
}
