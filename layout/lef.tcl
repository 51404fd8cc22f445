# ---------------------------------------------------------------------------
# lef.tcl
# Magic script writing a cell's LEF abstract
# ---------------------------------------------------------------------------

set cell    $env(WHITTLE_CELL)
set gds     $env(WHITTLE_GDS)
set lef     $env(WHITTLE_LEF)
set inputs  $env(WHITTLE_INPUTS)
set outputs $env(WHITTLE_OUTPUTS)

drc off
gds read $gds
if {[cellname list exists $cell] eq 0} {
    puts stderr "lef: error: $gds holds no cell $cell"
    exit 1
}
load $cell
select top cell

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set wanted [concat $inputs $outputs VDD VSS]
set found  {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    lappend found [port $index name]
}
foreach name $wanted {
    if {[lsearch -exact $found $name] < 0} {
        puts stderr "lef: error: $cell has no port $name"
        exit 1
    }
}
foreach name $found {
    if {[lsearch -exact $wanted $name] < 0} {
        puts stderr "lef: error: $cell has a port $name that its schematic lacks"
        exit 1
    }
}

foreach name $inputs {
    port $name class input
    port $name use signal
}
foreach name $outputs {
    port $name class output
    port $name use signal
}
port VDD class inout
port VDD use power
port VDD shape abutment
port VSS class inout
port VSS use ground
port VSS shape abutment

# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------

property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"

# Pins are the labelled Metal1 boxes alone, so poly goes to OBS
lef write $lef -pinonly

# ---------------------------------------------------------------------------
# One PORT per pin
# ---------------------------------------------------------------------------

# Magic writes each labelled box as a PORT of its own. A pin's boxes abut,
# so they are joined into one PORT as in the kit's LEF. With a PORT per box
# OpenROAD's pin access on wt_tgmux2_1 took five times as long.
set handle [open $lef]
set text [read $handle]
close $handle
regsub -all {\n    END\n    PORT\n} $text "\n" text
set handle [open $lef w]
puts -nonewline $handle $text
close $handle

quit -noprompt
