# rowblock: 50 MHz, as the chip's core clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  2.0 -clock clk [all_inputs]
set_output_delay 2.0 -clock clk [all_outputs]
# OpenROAD only: keep the level shifters (eliminate_dead_logic, resizer); rowblock.tcl lifts it before the
# global connections
if { [info commands set_dont_touch] != "" } {
  set_dont_touch [get_cells u_*]
}
