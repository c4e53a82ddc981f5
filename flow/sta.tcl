# rt_trim: the final timing of the routed design at one corner (flow/run.sh runs it once for
# each corner, in its own openroad session: one corner loaded at a time, as the sign-off tool
# times). Environment:
#   RT_ODB     the routed design (ORFS's 6_final.odb)
#   RT_LIB     the corner's Liberty file
#   RT_RC      the corner's factor on extracted R and C (1.11 slow, 0.89 fast)
#   RT_RULES   OpenRCX's rules of the platform
#   RT_SDC     flow/rt_trim.sdc
#   RT_OUT     a folder for this corner's parasitics and path reports
# Prints 'RT name value' lines for run.sh; any error stops it with a non-zero exit.
foreach v {RT_ODB RT_LIB RT_RC RT_RULES RT_SDC RT_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
foreach f [list $::env(RT_ODB) $::env(RT_LIB) $::env(RT_RULES) $::env(RT_SDC)] {
    if {![file readable $f]} { error "sta.tcl: $f is missing" }
}
file mkdir $::env(RT_OUT)

read_liberty $::env(RT_LIB)
read_db $::env(RT_ODB)

# Parasitics: OpenRCX with the platform's (nominal) rules, then R and C scaled to the corner.
# The kit's RC corners lie about 11 % either side of nominal (the sign-off tool's note on SKY130's
# extraction corners, 'signoff help timing'): slow with R and C high, fast with them low.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RT_RULES)
set rc $::env(RT_RC)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
set spef [file join $::env(RT_OUT) rt_trim.spef]
write_spef $spef
read_spef $spef

# the SDC with the tree built: clocks propagated, port budgets from the tree's mean arrival
set ::clock_tree_built 1
source $::env(RT_SDC)

# Endpoints without a setup or a hold check: every output port and every register's data and
# asynchronous pin must have a finite slack both ways (a false path or a missing delay would
# leave one infinite). A register input tied to a constant (conb_1) has no path and is counted
# apart, not as unconstrained.
set unconstrained 0
set tied 0
set endpoints [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins]]
foreach pin $endpoints {
    if {[sta::object_type $pin] eq "Pin"} {
        set driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction==output"]
        if {[llength $driver] == 1
            && [string match *__conb_* [get_property [get_cells -of_objects $driver] ref_name]]} {
            incr tied
            puts "tied to a constant: [get_full_name $pin]"
            continue
        }
    }
    foreach side {slack_max slack_min} {
        set slack [get_property $pin $side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            incr unconstrained
            puts "unconstrained ($side): [get_full_name $pin]"
        }
    }
}
if {[llength $endpoints] < 40} { error "sta.tcl: only [llength $endpoints] endpoints found" }
puts "RT endpoints [llength $endpoints]"
puts "RT tied_endpoints $tied"
puts "RT unconstrained_endpoints $unconstrained"

set rpt [file join $::env(RT_OUT) paths.rpt]
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt

# worst slack of every timing check (setup and recovery, hold and removal, on registers and on
# output ports), in ns
puts "RT setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "RT hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
# electrical limits of the corner's Liberty and the SDC
puts "RT max_slew_violations [sta::max_slew_violation_count]"
puts "RT max_cap_violations [sta::max_capacitance_violation_count]"
puts "RT max_fanout_violations [sta::max_fanout_violation_count]"
# the clock tree's mean latency at the registers (the port budgets' reference)
puts "RT clock_latency_ns [format %.4f [mean_clock_arrival clk]]"

# Cells of the final design: every standard-cell instance, and the logic alone (without the
# physical-only fill, decap, well-tap and antenna-diode cells)
set all 0
set logic 0
set regs 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    incr all
    set name [$master getName]
    if {[string match *__fill_* $name] || [string match *__decap_* $name]
        || [string match *__tapvpwrvgnd_* $name] || [string match *__diode_* $name]
        || [$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL}} {
        continue
    }
    incr logic
    if {[string match *__df* $name]} { incr regs }
}
puts "RT cells $all"
puts "RT logic_cells $logic"
puts "RT registers $regs"
