# ---------------------------------------------------------------------------
# route_hold.tcl
# Do-not-touch on the stage instances of a study tree
# ---------------------------------------------------------------------------

# The stage masters come from the study's config.mk, because the candidate
# cells are named by their widths
if {![info exists ::env(WHITTLE_STAGE_CELLS)] || $::env(WHITTLE_STAGE_CELLS) eq ""} {
    error "route_hold.tcl: WHITTLE_STAGE_CELLS is not set"
}
set stage_cells $::env(WHITTLE_STAGE_CELLS)
set held_instances 0
set held_nets      [dict create]

foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $stage_cells [[$inst getMaster] getName]] < 0} {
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
    error "route_hold.tcl: the tree has no instance of $stage_cells"
}
puts "route_hold.tcl: do-not-touch on $held_instances instances and [dict size $held_nets] nets"
