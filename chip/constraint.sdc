# asdrvck_chip: 50 MHz core clock through the kit input pad (pad -> p2c arc of sg13g2_IOPadIn)
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk_pad]
set_input_delay  2.0 -clock clk [get_ports rst_n_pad]
set_output_delay 2.0 -clock clk [get_ports err_pad]
set_load 5.0 [get_ports err_pad]

# OpenROAD only (ORFS reads this file in its own Tcl): keep every instance of the netlist. Without it the
# floorplan step's eliminate_dead_logic removed the two ls_up cells that drive lvds_tx (whose outputs reach
# only inout pad ports). OpenSTA alone skips this block.
if { [info commands set_dont_touch] != "" } {
  set_dont_touch [get_cells u_*]
}

# the driver inputs (ends of the paths core -> ls_up/lshift -> our cells) and the receiver output (start
# of lvds_rx -> core): a clock period less 2 ns of margin, so that the paths through our cells' Liberty
# arcs are checked
set drv_in [get_pins {u_lvds_tx/DP u_lvds_tx/DN u_lvds_c/DP u_lvds_c/DN u_vm/INP u_vm/INN u_hybrid/A u_hybrid/AB
                      u_isrc/A u_isrc/AB}]
set_max_delay [expr { $clk_period - 2.0 }] -to $drv_in
set_max_delay [expr { $clk_period - 2.0 }] -from [get_pins u_lvds_rx/OUT]
