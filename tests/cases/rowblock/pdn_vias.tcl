# The power-grid vias (special-net SBoxes that are vias) that overlap an ls_up / ls_dn instance, in an ODB after
# the PDN stage (reports/rowblock.md): `openroad -exit -no_splash -no_init pdn_vias.tcl` with ODB=<file.odb>.
# Prints one line per instance with the count, one line per via inside, and "pdn_vias total N" at the end.
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set boxes {}
foreach net [$block getNets] {
  if { ![$net isSpecial] } { continue }
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if { ![$sb isVia] } { continue }
      set v [$sb getTechVia]
      if { $v == "NULL" } { set v [$sb getBlockVia] }
      lappend boxes [list [$net getName] [$v getName] [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
    }
  }
}
set total 0
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { [lsearch {ls_up ls_dn} $m] < 0 } { continue }
  set bb [$inst getBBox]
  set n 0
  foreach b $boxes {
    lassign $b net via x1 y1 x2 y2
    if { $x1 < [$bb xMax] && $x2 > [$bb xMin] && $y1 < [$bb yMax] && $y2 > [$bb yMin] } {
      incr n
      puts [format "  %s %s: %s %s (%.3f %.3f %.3f %.3f)" [$inst getName] $m $net $via \
        [expr {double($x1)/$dbu}] [expr {double($y1)/$dbu}] [expr {double($x2)/$dbu}] [expr {double($y2)/$dbu}]]
    }
  }
  puts [format "pdn_vias %s %s %s at (%.3f %.3f): %d" [$inst getName] $m [$inst getPlacementStatus] \
    [expr {double([$bb xMin])/$dbu}] [expr {double([$bb yMin])/$dbu}] $n]
  incr total $n
}
puts "pdn_vias total $total (of [llength $boxes] power-grid vias)"
