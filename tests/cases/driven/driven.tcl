# ---------------------------------------------------------------------------
# driven.tcl
# OpenSTA delays of the driven wt_tgmux2_1 paths
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "driven: error: $message"
    exit 1
}

foreach name {DRIVEN_LIBERTY DRIVEN_NETLIST DRIVEN_SLEW DRIVEN_LOAD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

foreach path [concat $::env(DRIVEN_LIBERTY) [list $::env(DRIVEN_NETLIST)]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach liberty $::env(DRIVEN_LIBERTY) {
    if {[catch {read_liberty $liberty} message]} {
        fail "read_liberty $liberty: $message"
    }
}
if {[catch {read_verilog $::env(DRIVEN_NETLIST)} message]} {
    fail "read_verilog: $message"
}
if {[catch {link_design driven} message]} {
    fail "link_design driven: $message"
}

set_input_transition $::env(DRIVEN_SLEW) [all_inputs]
set_load $::env(DRIVEN_LOAD) [get_ports {y_data y_select}]

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

# Arrival at the end of the one path, in seconds
proc delay {name start edge end end_edge} {
    set ends [find_timing_paths -unconstrained -path_delay max \
                  -${edge}_from [get_ports $start] -${end_edge}_to [get_ports $end]]
    if {[llength $ends] != 1} {
        fail "[llength $ends] paths from a $edge at $start to a $end_edge at $end"
    }
    set points [get_property [lindex $ends 0] points]
    puts "case $name [[lindex $points end] arrival]"
}

# A1 low through its inverter, S = 0 and S_N = 1
set_case_analysis 1 [get_ports hold]
set_case_analysis 0 [get_ports s_data]
set_case_analysis 1 [get_ports sn_data]
delay data_rise din rise y_data fall
delay data_fall din fall y_data rise

# The when of each select arc follows the held data pins
foreach {pattern d0 d1 rise_to fall_to} {a1_high 1 0 rise fall a0_high 0 1 fall rise} {
    set_case_analysis $d0 [get_ports d0]
    set_case_analysis $d1 [get_ports d1]
    delay select_${pattern}_rise sin rise y_select $rise_to
    delay select_${pattern}_fall sin fall y_select $fall_to
}
puts "end"
