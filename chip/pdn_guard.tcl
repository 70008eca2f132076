# chip/config.mk and tests/cases/rowblock/config.mk (ORFS PRE_PDN_TCL and POST_PDN_TCL): keep the PDN's via
# stacks off our row cells (reports/rowblock.md).
# The platform's pdn.tcl connects the Metal1 followpins to the TopMetal1 stripes with a stack of vias
# (Via1...TopVia1, Metal2...Metal5 pads 2.2 x 0.44 um) wherever a stripe crosses a rail, also over a standard
# cell: pdngen does not read a CORE cell's LEF OBS, on metals or on cut layers (it assumes a kit cell, Metal1
# only; checked with the Via1..TopVia2 OBS our LEFs carry since d46b8d4: 45 vias over 6 cells). Our double-height
# cells (ls_up, ls_dn) carry Metal2/Metal3 wiring and Via1 on and across their rails, so a stack there merges
# with their vias (V1.a, V1.b, M2.b) or shorts a net to the rail (ls_up's XB, VDDIO). pdngen does respect
# routing obstructions: PRE PDN puts one on every via layer of the stack and its metals over each of our row
# cells (its box grown by GUARD um), POST PDN removes them again, so the router still reaches the pins.
# The row cells must be placed (FIRM) before the PDN: chip/ls_place.tcl, tests/cases/rowblock/ls_place.tcl.
# ROWBLOCK_PDN_GUARD=0 leaves it out (to see the faults it prevents).
set rowblock_guard_layers {Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5 TopVia1}
set rowblock_guard_um 0.5
if { ![info exists ::rowblock_guard_obs] } {
  set ::rowblock_guard_obs {}
  if { ![info exists ::env(ROWBLOCK_PDN_GUARD)] || $::env(ROWBLOCK_PDN_GUARD) } {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set g [expr { round($rowblock_guard_um * [$block getDefUnits]) }]
    foreach inst [$block getInsts] {
      if { [lsearch {ls_up ls_dn} [[$inst getMaster] getName]] < 0 } { continue }
      set bb [$inst getBBox]
      foreach l $rowblock_guard_layers {
        lappend ::rowblock_guard_obs [odb::dbObstruction_create $block [$tech findLayer $l] \
          [expr { [$bb xMin] - $g }] [expr { [$bb yMin] - $g }] [expr { [$bb xMax] + $g }] [expr { [$bb yMax] + $g }]]
      }
    }
    puts "pdn_guard: [llength $::rowblock_guard_obs] obstructions over our row cells during pdngen"
  }
} else {
  foreach o $::rowblock_guard_obs { odb::dbObstruction_destroy $o }
  puts "pdn_guard: [llength $::rowblock_guard_obs] obstructions removed after pdngen"
  unset ::rowblock_guard_obs
}
