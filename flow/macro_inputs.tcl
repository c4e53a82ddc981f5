# The setup and hold that the macro's input stage asks of CEN, WEN, A and D, about CLK at the
# macro's pin, at the flow's two corners: the basis of the output delays in flow/rt_trim.sdc.
# Run from the project's root: sta -no_init -exit flow/macro_inputs.tcl
# The stage is rt_ctrl's cells (flow/macro_inputs.v); its CLK buffer carries about 30 fF of
# clock pins and wire (rt_ctrl's comment); data and clock edges of 0.2 and 0.15 ns.
set dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners ss ff
read_liberty -corner ss $dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner ff $dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog flow/macro_inputs.v
link_design macro_inputs
create_clock -name clk -period 5 [get_ports CLK]
set_propagated_clock [all_clocks]
set_clock_transition 0.15 [all_clocks]
set_load 0.030 [get_nets clkb]
set_input_transition 0.2 [get_ports {A CEN WEN}]
set_input_delay 0 -clock clk [get_ports {A CEN WEN}]
# with the inputs changing at the edge: setup = period - setup slack, hold = - hold slack
foreach corner {ss ff} {
    foreach port {A CEN WEN} {
        set from [get_ports $port]
        set s_max [get_property [find_timing_paths -from $from -path_delay max -corner $corner] slack]
        set s_min [get_property [find_timing_paths -from $from -path_delay min -corner $corner] slack]
        puts [format "%s %-4s setup %.3f ns  hold %.3f ns" $corner $port [expr {5.0 - $s_max}] [expr {-$s_min}]]
    }
}
