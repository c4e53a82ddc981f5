# rt_trim: constraints of the trim state machine (rtl/rt_trim.sv) beside the macro, at 200 MHz.
# Read by the OpenROAD flow (flow/config.mk) at every step, again after the clock tree
# (flow/post_cts.tcl, with ::clock_tree_built set), and by the final timing (flow/sta.tcl), one
# corner at a time. Times in ns, capacitance in pF (the Liberty units of sky130_fd_sc_hd).
#
# Clock reference. clk is the macro's own CLK net: the macro samples its inputs and starts a read
# on the same rising edge. Port budgets count from the mean clock arrival at this block's
# registers (at_mean_arrival, from the sign-off tool's sdc.tcl: '-clock clk' before the tree, a
# reference register pin after it), i.e. the macro's CLK pin and the processor's flops are taken
# to sit on a tree balanced with this block's. Were the macro's CLK taken from the clock port
# ahead of this block's tree instead, q's setup would gain and its hold lose the tree's latency
# (flow/run.sh prints it: clock_latency_slow_ns and _fast_ns, about 0.6 and 0.2 ns), against
# q's hold slack of about 1.9 ns at fast; the macro's inputs would lose it on setup and gain it
# on hold.

# the ORFS synthesis step reads the period from this line
set clk_period 5.0

# 200 MHz, the macro's cycle (specification: the pattern reads under ripple at 200 MHz)
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# jitter of the outside clock source: 150 ps for setup (3 % of the cycle), 50 ps for hold
set_clock_uncertainty -setup 0.15 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# the clock's edge at the port before the tree: the macro's CLK net is driven like a clock
# buffer's output
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation: 5 % on cells and nets, early and late, over the corner's own Liberty
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads (before the port budgets: a later load is timed wrongly until the
# parasitics are read again).
# clk: a clkbuf_8 stands for whatever drives the macro's CLK net
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
# every other input (the processor's flops, the macro's Q driver, the reset) is taken as a buf_2:
# a weak single-stage-sized driver, no stronger than a processor's dfxtp output or the Q driver
# sized for the macro's own 20 fF Q load (architecture, ports)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n start u_cen u_wen u_a[*] u_d[*] q[*]}]
# the macro's inputs: a dfxtp_1 D pin (about 2 fF) behind each of CEN, WEN, A and D, more on
# CEN (the toggle flop's xnor2, the clock gate's nor2) and on TRIM (the replica's transmission
# gates); 20 fF each, wire across the macro's edge included
set macro_inputs [get_ports {cen wen a[*] d[*]}]
set macro_trim [get_ports {trim[*]}]
set_load 0.020 $macro_inputs
set_load 0.020 $macro_trim
# status outputs to the processor's flops: one D pin and a wire
set status_outputs [get_ports {busy done fail sat first[*]}]
set_load 0.010 $status_outputs

# the sign-off tool's helper: at_mean_arrival gives '-clock clk' or '-clock clk -reference_pin P'
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# q, the macro's read data, registered in q_r on the rising edge after the read's edge.
# max 4.0: the specification's read access, clock to data out, at most 4.0 ns at every corner;
# min 1.9: the fast corner's access (trim.access_ns 1.908 ns at ff in the README's table, the
# slowest of eight edges), taken as the earliest the next read's data replaces the last one after
# its edge (Q holds the last read until then). The hold slack on q is about 1.9 ns at the fast
# corner, so it would hold with Q changing at the edge itself.
set_input_delay {*}$outside -max 4.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 1.9 [get_ports {q[*]}]

# The user's port and start, from a processor's flops on the same clock, launched on the
# rising edge: u_* passes the idle mux to the macro, which samples it at the next rising edge
# (one cycle); start is sampled by this block at the next rising edge.
# max 1.5: the processor's clock-to-Q (dfxtp about 0.5 ns at ss) and up to 1 ns of its own
# wiring and output logic (30 % of the cycle); min 0.2: a dfxtp's clock-to-Q at ff with no
# wire (the earliest the port can change after the edge).
set user_inputs [get_ports {start u_cen u_wen u_a[*] u_d[*]}]
set_input_delay {*}$outside -max 1.5 $user_inputs
set_input_delay {*}$outside -min 0.2 $user_inputs
# rst_n: asynchronous assert, but its release is timed (recovery and removal on both the
# rising- and the falling-edge registers): taken as the output of the processor's reset
# synchroniser on the same clock, with the same budget as the user's port.
set_input_delay {*}$outside -max 1.5 [get_ports rst_n]
set_input_delay {*}$outside -min 0.2 [get_ports rst_n]

# The macro's inputs CEN, WEN, A, D, sampled by the macro on CLK's rise. No Liberty view of the
# macro exists; its input stage (rt_ctrl) is sky130_fd_sc_hd cells: a clkbuf_8 on CLK into
# dfxtp_1 flops for WEN, A and D, CEN through an xnor2_1 into the toggle flop's D and (with WEN)
# through a nor2_1 into the clock gate dlclkp_1. Those cells alone, timed by
# flow/macro_inputs.tcl (`sta -no_init -exit flow/macro_inputs.tcl`), ask about CLK at the
# macro's pin:
#   ss_n40C_1v60: setup 0.14 (A), 0.19 (WEN), 0.33 ns (CEN); hold 0.18 ns (A, WEN)
#   ff_n40C_1v95: setup 0.03-0.10 ns; hold 0.07 ns
# Assumed window, at both corners: setup 0.6 ns and hold 0.3 ns, the slow corner's with about
# 0.25 and 0.12 ns of margin for the wire across the macro's edge and the cells' sizes there.
# The state machine's own drive is decoded from its state and changes a clock-to-output after
# CLK's rise: the hold window is met by that delay, the setup window by the cycle. The user's
# port passes the mux in the same cycle and needs this window itself.
set_output_delay {*}$outside -max 0.6 $macro_inputs
set_output_delay {*}$outside -min -0.3 $macro_inputs
# TRIM is sampled by no flop: it sets the replica's load, which counts from RWL's rise, 1.0 ns
# (tt) to 1.6 ns (ss) after CLK (rt_ctrl's comment, CLK to RWL). It must be steady by the edge of the
# access that uses it: max 0.0, no setup, which leaves that CLK-to-RWL delay as margin. Its
# hold is the state machine's: it changes only on a falling edge between accesses (rt_trim's
# header), which no single-cycle check can state; -0.3 as for the other inputs.
set_output_delay {*}$outside -max 0.0 $macro_trim
set_output_delay {*}$outside -min -0.3 $macro_trim

# Status outputs busy, done, fail, sat, first, to the processor's flops on the rising edge:
# max 1.0: a dfxtp's setup at ss (about 0.4 ns) and 0.6 ns of wire and logic on its side;
# min -0.2: a dfxtp's hold, below zero with 0.15 ns clock edges (-0.08 ns at ss) but up to
# about 0.35 ns at ss with the slowest edges of its tables; 0.2 ns taken.
set_output_delay {*}$outside -max 1.0 $status_outputs
set_output_delay {*}$outside -min -0.2 $status_outputs
