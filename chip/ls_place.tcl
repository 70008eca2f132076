# ORFS POST_MACRO_PLACE_TCL (chip/config.mk): after the macro placer, before global placement.
# ls_up is double height with VSS on both edges and VDD in the middle: it belongs on a row pair whose outer
# boundaries are VSS (the even rows, R0, in these kit rows: VSS at the bottom of an R0 row). Detailed
# placement put it on odd (MX) rows, VSS pins on VDD rails; so the ls_up cells are placed here, FIRM, on
# an even core row, side by side with 10 um between them; ls_dn (double height too) after them on the same row,
# so that every row cell of ours is in place before the PDN (chip/pdn_guard.tcl keeps the PDN's vias off them).
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set rows_even {}
foreach r [$block getRows] {
  if { [$r getOrient] == "R0" && [[$r getBBox] yMin] > [$core yMin] } { lappend rows_even $r }
}
set lsrow [lindex $rows_even 2]
set x [expr { [$core xMin] + round(20 * $dbu) }]
foreach inst [$block getInsts] {
  if { [lsearch {ls_up ls_dn} [[$inst getMaster] getName]] < 0 } { continue }
  set site [[$lsrow getSite] getWidth]
  set x [expr { ($x / $site) * $site }]
  $inst setOrient R0
  $inst setLocation $x [[$lsrow getBBox] yMin]
  $inst setPlacementStatus FIRM
  set x [expr { $x + [[$inst getMaster] getWidth] + round(10 * $dbu) }]
}

