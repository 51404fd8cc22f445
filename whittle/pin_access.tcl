# ---------------------------------------------------------------------------
# pin_access.tcl
# OpenROAD pin access on placed library cells
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "pin_access: error: $message"
    exit 1
}

foreach name {WHITTLE_TECH_LEF WHITTLE_LEFS WHITTLE_MASTERS WHITTLE_VERILOG
              WHITTLE_PLACEMENTS WHITTLE_TRACKS WHITTLE_DIE WHITTLE_LAYERS
              WHITTLE_RESULT WHITTLE_THREADS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------

foreach lef [concat [list $::env(WHITTLE_TECH_LEF)] $::env(WHITTLE_LEFS)] {
    if {![file readable $lef]} {
        fail "cannot read $lef"
    }
    if {[catch {read_lef $lef} message]} {
        fail "read_lef $lef: $message"
    }
}

set db [ord::get_db]
foreach master $::env(WHITTLE_MASTERS) {
    if {[$db findMaster $master] eq "NULL"} {
        fail "no LEF macro $master was read"
    }
}

# ---------------------------------------------------------------------------
# Rows and tracks
# ---------------------------------------------------------------------------

# Pin access runs its unique instances in parallel
set_thread_count $::env(WHITTLE_THREADS)

read_verilog $::env(WHITTLE_VERILOG)
link_design pin_access_top

lassign $::env(WHITTLE_DIE) width height
initialize_floorplan -die_area "0 0 $width $height" -core_area "0 0 $width $height" -site CoreSite
source $::env(WHITTLE_TRACKS)
set_routing_layers -signal $::env(WHITTLE_LAYERS)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
    dict set rows [lindex [$row getOrigin] 1] [$row getOrient]
}

set handle [open $::env(WHITTLE_PLACEMENTS)]
set placed 0
while {[gets $handle line] >= 0} {
    if {[llength $line] != 4} {
        fail "placement line '$line' is not NAME X Y ORIENT"
    }
    lassign $line name x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        fail "the netlist has no instance $name"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM

    set box [$inst getBBox]
    if {[$box xMin] != $x || [$box yMin] != $y} {
        fail "$name landed at [$box xMin] [$box yMin], not $x $y"
    }
    if {![dict exists $rows $y]} {
        fail "$name at y $y is on no row"
    }
    set row_orient [dict get $rows $y]
    set allowed [dict get {R0 {R0 MY} MX {MX R180}} $row_orient]
    if {[lsearch -exact $allowed $orient] < 0} {
        fail "$name is $orient on a $row_orient row"
    }
    incr placed
}
close $handle
if {$placed != [llength [$block getInsts]]} {
    fail "placed $placed of [llength [$block getInsts]] instances"
}

# ---------------------------------------------------------------------------
# Pin access
# ---------------------------------------------------------------------------

proc signal_terms {block} {
    set terms {}
    foreach inst [$block getInsts] {
        foreach term [$inst getITerms] {
            if {[[$term getMTerm] getSigType] eq "SIGNAL" && [$term getNet] ne "NULL"} {
                lappend terms $term
            }
        }
    }
    return $terms
}

# pin_access reports every pin without an access point and then stops with
# DRT-0073. Each such pin is recorded and taken off its net, which pin_access
# skips, and the run is repeated, so one run can name every failing pin.
set result [open $::env(WHITTLE_RESULT) w]
set limit [expr {[llength [signal_terms $block]] + 1}]
set round 0
while 1 {
    incr round
    if {$round > $limit} {
        fail "pin_access still failed after $limit runs"
    }
    utl::teeStringBegin
    set failed [catch {pin_access} message]
    set log [utl::teeStringEnd]
    if {!$failed} {
        break
    }

    set found [regexp -all -inline {No access point for (\S+)/(\S+) \(} $log]
    if {$found eq ""} {
        fail "pin_access stopped without naming a pin: $message"
    }
    foreach {whole name pin} $found {
        set term [[$block findInst $name] findITerm $pin]
        if {$term eq "NULL" || [$term getNet] eq "NULL"} {
            fail "pin_access named $name/$pin twice or a pin it does not have"
        }
        puts $result "missing $name $pin"
        $term disconnect
    }
}

foreach term [signal_terms $block] {
    set count [llength [$term getPrefAccessPoints]]
    set kind [expr {$count > 0 ? "access" : "nopattern"}]
    puts $result "$kind [[$term getInst] getName] [[$term getMTerm] getName] $count"
}
puts $result "done $round"
close $result
