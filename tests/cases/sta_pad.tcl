# OpenSTA: a path through our Liberty and the kit's sg13g2_io Liberty (reports/liberty.md, tests/test_liberty.py).
#   sta -no_init -exit tests/cases/sta_pad.tcl          (from the repository root; PDK_ROOT set)
# Corner: env ASDRVCK_CORNER (default typ_1p2V_3p3V_25C); our library folder: env ASDRVCK_LIBDIR (default lib).
set corner typ_1p2V_3p3V_25C
if {[info exists ::env(ASDRVCK_CORNER)]} { set corner $::env(ASDRVCK_CORNER) }
set libdir lib
if {[info exists ::env(ASDRVCK_LIBDIR)]} { set libdir $::env(ASDRVCK_LIBDIR) }
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_$corner.lib
read_liberty $libdir/asdrvck_$corner.lib
read_verilog tests/cases/sta_pad.v
link_design sta_pad
# inputs: 0.2 ns transition (inside both libraries' slew indices); pads: 1 pF (below the kit pad's max_capacitance)
set_input_transition 0.2 [all_inputs]
set_load 1.0 [get_ports {PAD_RX PAD_LS}]
report_checks -unconstrained -path_delay max -from [get_ports INP] -to [get_ports PAD_RX] -fields {slew cap input_pins} -digits 3
report_checks -unconstrained -path_delay max -from [get_ports D] -to [get_ports PAD_LS] -fields {slew cap input_pins} -digits 3
