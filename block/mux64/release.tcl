# ---------------------------------------------------------------------------
# release.tcl
# Release of library instances for the power grid
# ---------------------------------------------------------------------------

# global_connect skips do-not-touch instances and would leave their VDD and
# VSS open, so the hold is lifted here and set again after the power grid.
set released 0

foreach inst [[ord::get_db_block] getInsts] {
    if {[string match wt_* [[$inst getMaster] getName]]} {
        $inst setDoNotTouch 0
        incr released
    }
}

puts "release.tcl: do-not-touch lifted on $released instances"
