# ---------------------------------------------------------------------------
# crosscheck.tcl
# OpenSTA path from the S1 select buffer to y
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "crosscheck: error: $message"
    exit 1
}

foreach name {CROSSCHECK_LIBERTY CROSSCHECK_NETLIST CROSSCHECK_TOP CROSSCHECK_SPEF
              CROSSCHECK_SDC CROSSCHECK_SELECT CROSSCHECK_COMPLEMENT CROSSCHECK_OUTPUT
              CROSSCHECK_RECORDS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

foreach path [concat $::env(CROSSCHECK_LIBERTY) [list $::env(CROSSCHECK_NETLIST) \
              $::env(CROSSCHECK_SPEF) $::env(CROSSCHECK_SDC)]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

foreach liberty $::env(CROSSCHECK_LIBERTY) {
    if {[catch {read_liberty $liberty} message]} {
        fail "read_liberty $liberty: $message"
    }
}
if {[catch {read_verilog $::env(CROSSCHECK_NETLIST)} message]} {
    fail "read_verilog: $message"
}
if {[catch {link_design $::env(CROSSCHECK_TOP)} message]} {
    fail "link_design $::env(CROSSCHECK_TOP): $message"
}
if {[catch {read_spef $::env(CROSSCHECK_SPEF)} message]} {
    fail "read_spef: $message"
}
if {[catch {read_sdc $::env(CROSSCHECK_SDC)} message]} {
    fail "read_sdc: $message"
}

# ---------------------------------------------------------------------------
# Pins found through nets
# ---------------------------------------------------------------------------

proc net {name} {
    set found [get_nets -quiet $name]
    if {[llength $found] != 1} {
        fail "no net $name in the routed netlist"
    }
    return $found
}

proc one_pin {net direction} {
    set pins [get_pins -quiet -of_objects $net -filter "direction == $direction"]
    if {[llength $pins] != 1} {
        fail "net [get_full_name $net] has [llength $pins] $direction pins, not one"
    }
    return [lindex $pins 0]
}

set select     [net $::env(CROSSCHECK_SELECT)]
set complement [net $::env(CROSSCHECK_COMPLEMENT)]
set output     [net $::env(CROSSCHECK_OUTPUT)]

# The select buffer is the driver of the select net, its A the start
set buffer  [get_cells -of_objects [one_pin $select output]]
set through [get_pins -quiet [get_full_name $buffer]/A]
if {[llength $through] != 1} {
    fail "[get_full_name $buffer] has no pin A"
}
set data [one_pin $output input]

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

set records [open $::env(CROSSCHECK_RECORDS) w]

proc record {args} {
    puts $::records [join $args " "]
}

proc net_name {pin} {
    set nets [get_nets -quiet -of_objects $pin]
    if {[llength $nets] == 0 || [lindex $nets 0] eq "NULL"} {
        return "-"
    }
    return [get_full_name [lindex $nets 0]]
}

record through [get_full_name $through] [net_name $through]
record data [get_full_name $data] [net_name $data]

# Every instance on the select pair and the output net, with all its pins.
# Instances are kept as objects, because a name such as s_q[1]$_DFF_PN0_
# reads as a pattern.
set names {}
set instances {}
foreach net [list $select $complement $output] {
    foreach pin [get_pins -of_objects $net] {
        set instance [get_cells -of_objects $pin]
        if {[lsearch -exact $names [get_full_name $instance]] < 0} {
            lappend names [get_full_name $instance]
            lappend instances $instance
        }
    }
}
foreach instance $instances {
    foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin direction] eq "internal"} {
            continue
        }
        record pin [get_full_name $instance] [get_property $instance ref_name] \
            [get_property $pin lib_pin_name] [get_property $pin direction] [net_name $pin]
    }
}

# Worst path to each edge at the register's data pin
set nets [list [get_full_name $select] [get_full_name $complement]]
foreach edge {rise fall} {
    set ends [find_timing_paths -through $through -${edge}_to $data -path_delay max]
    if {[llength $ends] != 1} {
        fail "[llength $ends] paths through [get_full_name $through] to a $edge at\
              [get_full_name $data]"
    }
    foreach point [get_property [lindex $ends 0] points] {
        set pin [$point pin]
        record point $edge [expr {[$point edge] eq "^" ? "rise" : "fall"}] [$point arrival] \
            [get_full_name $pin] [net_name $pin]
        if {[lsearch -exact $nets [net_name $pin]] < 0} {
            lappend nets [net_name $pin]
        }
    }
}

# Slews at A, read after the path search has timed the design. OpenSTA 3.1
# crashed on a pin's arrival property read before any timing command.
foreach edge {rise fall} {
    record slew $edge [sta::time_ui_sta [get_property $through slew_max_$edge]]
}

# Load of the select pair and every net on the paths, pins and wire apart
set scene [sta::cmd_scene]
foreach name $nets {
    set net [net $name]
    record load $name [$net pin_capacitance $scene max] [$net wire_capacitance $scene max]
}

record end
close $records
