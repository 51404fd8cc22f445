# ---------------------------------------------------------------------------
# release.tcl
# Held instances released while the power grid connects
# ---------------------------------------------------------------------------

# global_connect skips do-not-touch instances and would leave their VDD and
# VSS open, so the hold is lifted here and set again after the power grid
if {![info exists ::env(WHITTLE_HELD_CELLS)] || $::env(WHITTLE_HELD_CELLS) eq ""} {
    error "release.tcl: WHITTLE_HELD_CELLS is not set"
}
set released 0

foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $::env(WHITTLE_HELD_CELLS) [[$inst getMaster] getName]] >= 0} {
        $inst setDoNotTouch 0
        incr released
    }
}

puts "release.tcl: do-not-touch lifted on $released instances"
