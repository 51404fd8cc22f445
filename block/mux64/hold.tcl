# ---------------------------------------------------------------------------
# hold.tcl
# Do-not-touch on library instances and their nets
# ---------------------------------------------------------------------------

# The resizer and the buffer passes leave do-not-touch instances and nets
# as they are, so the library cells stay as the Verilog places them.
set held_instances 0
set held_nets      [dict create]

foreach inst [[ord::get_db_block] getInsts] {
    if {![string match wt_* [[$inst getMaster] getName]]} {
        continue
    }
    $inst setDoNotTouch 1
    incr held_instances

    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        $net setDoNotTouch 1
        dict set held_nets [$net getName] 1
    }
}

if {$held_instances == 0} {
    error "hold.tcl: the block has no wt_ instance"
}
puts "hold.tcl: do-not-touch on $held_instances instances and [dict size $held_nets] nets"
