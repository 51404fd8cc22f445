# ---------------------------------------------------------------------------
# timing.tcl
# OpenSTA run of the routed block at one corner
# ---------------------------------------------------------------------------

# python -m whittle.timing sets the variables used here in run.tcl before it
# sources this file, and reads back every line that starts with "timing: ".

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

foreach library $liberty_files {
    read_liberty $library
}
read_verilog $netlist
link_design -no_black_boxes $top
read_spef $spef
read_sdc $sdc
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

# A driver may go without parasitics only while its pin is open, as the
# outputs of the flow's clock-tree load cells are
report_parasitic_annotation -report_unannotated > $annotation_report
set annotation [open $annotation_report]
foreach line [split [read $annotation] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    puts "timing: annotation $line"
    if {[regexp {^ (\S+)$} $line -> name]} {
        set pin [sta::find_pin $name]
        if {$pin eq "NULL"} {
            error "timing.tcl: no pin $name, named by report_parasitic_annotation"
        }
        if {[$pin net] eq "NULL"} {
            puts "timing: unannotated $name open"
        } else {
            puts "timing: unannotated $name connected"
        }
    }
}
close $annotation

# ---------------------------------------------------------------------------
# Select-arc margin
# ---------------------------------------------------------------------------

sta::find_delays
set scene [sta::cmd_scene]

proc instances_of {cell} {
    return [get_cells -quiet -filter "ref_name == $cell" *]
}

# The margin is the greatest delay that a real driver adds, so it goes on
# the max delay of every arc from a select pin. The min delay keeps the
# ideal-source table, the lower bound that hold needs. OpenSTA annotates an
# arc only with a whole delay, so the computed one is read and written back
# with the margin added.
proc add_margin {cell instance from_port to_ports margin scene} {
    set count 0
    set name [get_full_name $instance]
    foreach from_vertex [[$instance find_pin $from_port] vertices] {
        set edges [$from_vertex out_edge_iterator]
        while {[$edges has_next]} {
            set edge [$edges next]
            set to_port [[[$edge to] pin] port_name]
            if {[lsearch -exact $to_ports $to_port] < 0 || [$edge role] eq "wire"
                || [sta::timing_role_is_check [$edge role]]} {
                continue
            }
            foreach arc [$edge timing_arcs] {
                if {[$edge delay_annotated $arc $scene max]} {
                    error "timing.tcl: $name $from_port to $to_port is annotated already"
                }
                set before [$edge arc_delay $arc $scene max]
                sta::set_arc_delay $edge $arc $scene max [expr {$before + $margin * 1e-9}]
                set after [$edge arc_delay $arc $scene max]
                puts [format "timing: arc %s %s %s %s %s %s %.6f %.6f" $cell $name $from_port $to_port \
                          [$arc from_edge_name] [$arc to_edge_name] [expr {$before * 1e9}] \
                          [expr {$after * 1e9}]]
                incr count
            }
        }
        $edges finish
    }
    return $count
}

dict for {cell entry} $margins {
    lassign $entry margin selects outputs
    set instances [instances_of $cell]
    set arcs 0
    if {$apply_margin} {
        foreach instance $instances {
            foreach select $selects {
                incr arcs [add_margin $cell $instance $select $outputs $margin $scene]
            }
        }
    }
    puts [format "timing: margin %s %s %d %d" $cell $margin [llength $instances] $arcs]
}

dict for {cell outputs} $pass_outputs {
    foreach instance [instances_of $cell] {
        foreach output $outputs {
            puts "timing: pass [get_full_name $instance]/$output $cell $output"
        }
    }
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

set options {-format end -digits 6 -no_line_splits}

foreach {section flag} {setup -max_delay hold -min_delay recovery -recovery removal -removal} {
    puts "timing: section $section"
    report_check_types $flag {*}$options
}

foreach {section flag} {max_slew -max_slew max_capacitance -max_capacitance
                        max_fanout -max_fanout} {
    puts "timing: section $section"
    report_check_types $flag -max_count 1000000 {*}$options
}

# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------

foreach probe $probes {
    lassign $probe from to
    foreach edge {rise fall} {
        foreach path {max min} {
            puts "timing: probe $from $to $edge $path"
            report_checks -through [get_pins $from] -${edge}_through [get_pins $to] \
                -path_delay $path {*}$options
        }
    }
}

puts "timing: end"
