# ---------------------------------------------------------------------------
# hold.tcl
# Do-not-touch on library and stage instances and their nets
# ---------------------------------------------------------------------------

# The resizer and the buffer passes leave do-not-touch instances and nets as
# they are, so the cells stay as the Verilog places them. The masters come
# from the design's config.mk, because study cells are named by their widths.
if {![info exists ::env(WHITTLE_HELD_CELLS)] || $::env(WHITTLE_HELD_CELLS) eq ""} {
    error "hold.tcl: WHITTLE_HELD_CELLS is not set"
}
set held_cells     $::env(WHITTLE_HELD_CELLS)
set held_instances 0
set held_nets      [dict create]

foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $held_cells [[$inst getMaster] getName]] < 0} {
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
    error "hold.tcl: the design has no instance of $held_cells"
}
puts "hold.tcl: do-not-touch on $held_instances instances and [dict size $held_nets] nets"
