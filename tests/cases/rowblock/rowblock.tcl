# rowblock (ORFS FOOTPRINT_TCL, sourced by floorplan.tcl after initialize_floorplan and make_tracks).
# As chip/footprint.tcl: ls_up's VDDIO is a net routed like a signal (here the block port vddio), its VDDIO
# terminal typed SIGNAL in this run's database (not in lef/).
unset_dont_touch [get_cells u_*]
set block [ord::get_db_block]
set vddio [$block findNet vddio]
set ls_up [[ord::get_db] findMaster ls_up]
[$ls_up findMTerm VDDIO] setSigType SIGNAL
foreach inst [$block getInsts] {
  if { [$inst getMaster] == $ls_up } { [$inst findITerm VDDIO] connect $vddio }
}
