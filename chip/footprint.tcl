# Pad ring of asdrvck_chip (ORFS FOOTPRINT_TCL, sourced by floorplan.tcl after initialize_floorplan).
# Follows the ihp-sg13g2 platform's pad.tcl (make_io_sites, place_pad, place_corners, place_io_fill,
# connect_by_abutment, place_bondpad), with our ring cells placed in the same IO rows.
# Widths are read from the masters at run time; each row is packed left to right (bottom to top) with
# equal whole-micron gaps that the kit IO fillers close.

# chip/constraint.sdc set dont_touch on every instance so that floorplan's eliminate_dead_logic keeps them;
# it also blocks global connections, so it ends here
unset_dont_touch [get_cells u_*]

set IO_OFFSET [expr { $::env(IO_BONDPAD_SIZE) + $::env(IO_SEALRING_OFFSET) }]

# padframe supplies: kit pads (vdd, vss, iovdd, iovss) and our cells (VDD, VSS, VDDIO, VSSIO) are the
# same four nets; ls_up's VDDIO is excluded (it is the routed net vddls, below)
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground
add_global_connection -net {IOVDD} -pin_pattern {^iovdd$} -power
add_global_connection -net {IOVSS} -pin_pattern {^iovss$} -ground
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {IOVDD} -inst_pattern {^u_(?!lsu_).*} -pin_pattern {^VDDIO$} -power
add_global_connection -net {IOVSS} -pin_pattern {^VSSIO$} -ground

# ls_up's VDDIO: a net of its own, vddls, from the core-side `padres` pin of the analog pad u_vddls (the
# pad pin through the pad's series resistor), routed like a signal: neither the kit's pads nor ours bring
# iovdd to a core-side pin. (On the pad net itself the router also had to reach the chip terminal on the
# bond pad, which it could not.)
set block [ord::get_db_block]
set vddls [odb::dbNet_create $block vddls]
# The detailed router connects a signal net only to signal pins: in this run's database (not in lef/) ls_up's
# VDDIO terminal is typed SIGNAL.
set ls_up [[ord::get_db] findMaster ls_up]
[$ls_up findMTerm VDDIO] setSigType SIGNAL
[[$block findInst u_vddls] findITerm padres] connect $vddls
foreach inst [$block getInsts] {
  if { [$inst getMaster] == $ls_up } { [$inst findITerm VDDIO] connect $vddls }
}

make_fake_io_site -name IOLibSite -width 1 -height $::env(IO_LENGTH)
make_fake_io_site -name IOLibCSite -width $::env(IO_LENGTH) -height $::env(IO_LENGTH)
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite \
  -offset $IO_OFFSET

set block [ord::get_db_block]
set dbu [$block getDefUnits]

# rows: instance names in order (south/north: left to right; east/west: bottom to top)
set rows [dict create \
  IO_SOUTH {u_hybrid u_lvds_tx u_lvds_c u_vm} \
  IO_NORTH {u_iref u_bias u_biasx u_vc u_ea_n u_slice u_ea_p u_vso u_lvds_rx u_isrc u_lshift
            u_rt_ppd u_rt1p u_rt1n u_rt_sil u_rt2p u_rt2n u_cmfb} \
  IO_EAST  {u_vdd0 u_vss0 u_vmp u_vmn u_hyp u_hyn u_vddls u_iovdd0} \
  IO_WEST  {u_iovss0 u_vdd1 u_clk u_rst u_err u_vss1 u_iovdd1 u_iovss1}]

proc find_row { name } {
  foreach r [[ord::get_db_block] getRows] {
    if { [$r getName] == $name } { return $r }
  }
  error "footprint: no row $name"
}

proc row_length { name } {
  set r [find_row $name]
  set bb [$r getBBox]
  if { [$r getDirection] == "HORIZONTAL" } { return [$bb dx] }
  return [$bb dy]
}

# our CLASS BLOCK ring cells cannot go through place_pad (it takes CLASS PAD masters); they are placed
# with the orientation place_pad gives a pad in the same row (read from a reference placement)
proc place_block_in_row { inst row loc orient } {
  set rbb [[find_row $row] getBBox]
  set m [$inst getMaster]
  $inst setOrient $orient
  set w [$m getWidth]; set h [$m getHeight]
  switch $row {
    IO_SOUTH { set x [expr { [$rbb xMin] + $loc }]; set y [$rbb yMin] }
    IO_NORTH { set x [expr { [$rbb xMin] + $loc }]; set y [expr { [$rbb yMax] - $h }] }
    default  { error "block $inst in $row: only south/north rows hold CLASS BLOCK cells (no R90 symmetry)" }
  }
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

set row_orient [dict create IO_SOUTH R0 IO_NORTH MX IO_EAST R90 IO_WEST R270]
dict for {row names} $rows {
  set total 0
  foreach n $names {
    set inst [$block findInst $n]
    if { $inst == "NULL" } { error "footprint: no instance $n" }
    incr total [[$inst getMaster] getWidth]
  }
  set len [row_length $row]
  set um [expr { $dbu }]
  set gap [expr { (($len - $total) / ([llength $names] + 1)) / $um * $um }]
  if { $gap < 0 } { error "footprint: row $row overfull: [expr {$total / $dbu}] um in [expr {$len / $dbu}] um" }
  set loc $gap
  foreach n $names {
    set inst [$block findInst $n]
    set m [$inst getMaster]
    if { [$m isPad] } {
      # place_pad -location: lower-left coordinate along the row, from the die origin
      set rbb [[find_row $row] getBBox]
      set start [expr { $row == "IO_SOUTH" || $row == "IO_NORTH" ? [$rbb xMin] : [$rbb yMin] }]
      place_pad -row $row -location [expr { double($start + $loc) / $dbu }] $n
      dict set row_orient $row [$inst getOrient]
    } else {
      place_block_in_row $inst $row $loc [dict get $row_orient $row]
    }
    incr loc [expr { [$m getWidth] + $gap }]
  }
}

# Pins of our ring cells a router cannot reach. Reachable: a shape touching the core edge (y = cell height),
# or a TopMetal2 shape above the highest TopMetal2 rail (iovss 127.5-132.5 um in the kit pads and ours,
# /work/shared/notes/sg13g2_io.md), i.e. y >= 133 um, which a TopMetal2 wire reaches from the core side.
# Pad pins (y = 0) are reached by their bond pad. Any other pin is enclosed by the rails (Metal3...TopMetal2)
# and by the kit pads' OBS: it is disconnected here and listed in reports/.../chip_pins.txt; so is a
# pad-only pin whose net also has core-side terminals.
set TM2_FREE_Y [expr { round(133.0 * $dbu) }]
proc pin_class { mterm height ymin_tm2 } {
  set core 0; set pad 0
  foreach mp [$mterm getMPins] {
    foreach box [$mp getGeometry] {
      set l [[$box getTechLayer] getName]
      if { [$box yMax] >= $height } { set core 1 }
      if { $l == "TopMetal2" && [$box yMin] >= $ymin_tm2 } { set core 1 }
      if { [$box yMin] == 0 } { set pad 1 }
    }
  }
  if { $core } { return core }
  if { $pad } { return pad }
  return enclosed
}
set pinlog [open $::env(REPORTS_DIR)/chip_pins.txt w]
puts $pinlog "# pins of our ring cells disconnected (chip/footprint.tcl): instance pin class net"
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if { [string match sg13g2_* [$m getName]] || [$m getType] == "CORE" } { continue }
  foreach it [$inst getITerms] {
    set net [$it getNet]
    set mt [$it getMTerm]
    if { $net == "NULL" || [$mt getSigType] == "POWER" || [$mt getSigType] == "GROUND" } { continue }
    set cls [pin_class $mt [$m getHeight] $TM2_FREE_Y]
    set others [expr { [llength [$net getITerms]] - 1 }]
    if { $cls == "enclosed" || ($cls == "pad" && $others > 0) } {
      puts $pinlog "[$inst getName] [$mt getName] $cls [$net getName]"
      $it disconnect
    }
  }
}
close $pinlog

place_corners sg13g2_Corner
set iofill [regexp -all -inline {\S+} $::env(IO_FILLER_CELLS)]
foreach row {IO_NORTH IO_EAST IO_SOUTH IO_WEST} {
  place_io_fill -row $row {*}$iofill
}
connect_by_abutment

# bond pads: kit pads as in the platform's pad.tcl; our CLASS PAD cells get one per pad pin
set IO_BONDPAD_Y [expr { double($::env(IO_BONDPAD_SIZE)) * -1.0 }]
set kit_pads {}
set our_pads {}
foreach inst [$block getInsts] {
  set mn [[$inst getMaster] getName]
  if { [string match sg13g2_IOPad* $mn] } {
    lappend kit_pads [$inst getName]
  } elseif { [[$inst getMaster] isPad] && ![string match sg13g2_* $mn] } {
    lappend our_pads $inst
  }
}
place_bondpad -bond $::env(IO_BONDPAD_NAME) $kit_pads -offset "5.0 $IO_BONDPAD_Y"
# our CLASS PAD cells: one bond pad on each pad pin (a TopMetal2 pin shape starting at y = 0), in cell
# coordinates x = pin xMin .. +size, y = -size .. 0, transformed with the instance; orientation as the cell's
# (what place_bondpad gives the kit pads)
proc cell_to_die { inst x y } {
  set lx [lindex [$inst getLocation] 0]; set ly [lindex [$inst getLocation] 1]
  set w [[$inst getMaster] getWidth]; set h [[$inst getMaster] getHeight]
  switch [$inst getOrient] {
    R0    { return [list [expr {$lx + $x}] [expr {$ly + $y}]] }
    MX    { return [list [expr {$lx + $x}] [expr {$ly + $h - $y}]] }
    R180  { return [list [expr {$lx + $w - $x}] [expr {$ly + $h - $y}]] }
    MY    { return [list [expr {$lx + $w - $x}] [expr {$ly + $y}]] }
    R90   { return [list [expr {$lx + $h - $y}] [expr {$ly + $x}]] }
    R270  { return [list [expr {$lx + $y}] [expr {$ly + $w - $x}]] }
    MXR90 { return [list [expr {$lx + $y}] [expr {$ly + $x}]] }
    MYR90 { return [list [expr {$lx + $h - $y}] [expr {$ly + $w - $x}]] }
  }
}
set bond_master [[ord::get_db] findMaster $::env(IO_BONDPAD_NAME)]
set bsize [$bond_master getWidth]
foreach inst $our_pads {
  foreach mt [[$inst getMaster] getMTerms] {
    set done 0
    foreach mp [$mt getMPins] {
      foreach box [$mp getGeometry] {
        if { $done || [[$box getTechLayer] getName] != "TopMetal2" || [$box yMin] != 0 } { continue }
        set p1 [cell_to_die $inst [$box xMin] [expr { -$bsize }]]
        set p2 [cell_to_die $inst [expr { [$box xMin] + $bsize }] 0]
        set bp [odb::dbInst_create $block $bond_master "IO_BOND_[$inst getName]_[$mt getName]"]
        $bp setOrient [$inst getOrient]
        $bp setLocation [expr { min([lindex $p1 0], [lindex $p2 0]) }] [expr { min([lindex $p1 1], [lindex $p2 1]) }]
        $bp setPlacementStatus FIRM
        # the chip terminal of that net on the bond pad, as place_bondpad makes it for the kit pads
        set net [[$inst findITerm [$mt getName]] getNet]
        if { $net != "NULL" } {
          foreach bt [$net getBTerms] {
            if { [llength [$bt getBPins]] } { continue }
            set pin [odb::dbBPin_create $bt]
            set bb [$bp getBBox]
            odb::dbBox_create $pin [[[ord::get_db] getTech] findLayer TopMetal2] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]
            $pin setPlacementStatus FIRM
          }
        }
        set done 1
      }
    }
  }
}

remove_io_rows

# no routing between the IO rows and the die edge (bond pads, seal-ring space) below TopMetal2: the global
# router otherwise reached a pad cell's pad pin (y = 0) from outside for a net that also has core pins
set die [$block getDieArea]
set io [expr { round($IO_OFFSET * $dbu) }]
foreach lname {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1} {
  set layer [[[ord::get_db] getTech] findLayer $lname]
  foreach r [list [list 0 0 [$die xMax] $io] [list 0 [expr {[$die yMax] - $io}] [$die xMax] [$die yMax]] \
                  [list 0 0 $io [$die yMax]] [list [expr {[$die xMax] - $io}] 0 [$die xMax] [$die yMax]]] {
    odb::dbObstruction_create $block $layer {*}$r
  }
}

# connecting pg pins makes a net POWER and special; vddls is routed by the signal router (the routers skip
# special nets: an earlier run left it unrouted)
$vddls setSigType SIGNAL
$vddls clearSpecial

