# ---------------------------------------------------------------------------
# route_region.tcl
# Rows cut down to the tree's placement region
# ---------------------------------------------------------------------------

# The platform's power grid needs a core of about 100 um, far more than a
# tree needs, so rows are kept only inside the region beside the ports.
# Placement uses rows alone, and the cells then stay together.
if {![info exists ::env(WHITTLE_REGION)] || [llength $::env(WHITTLE_REGION)] != 4} {
    error "route_region.tcl: WHITTLE_REGION is not four numbers in um"
}
set block [ord::get_db_block]
lassign [lmap value $::env(WHITTLE_REGION) {$block micronsToDbu $value}] x0 y0 x1 y1

set kept 0
foreach row [$block getRows] {
    set box [$row getBBox]
    set site [$row getSite]
    set site_width [$site getWidth]
    set bottom [$box yMin]
    set top [$box yMax]
    set name [$row getName]
    set origin_x [$box xMin]
    set orient [$row getOrient]
    set direction [$row getDirection]
    odb::dbRow_destroy $row

    if {$bottom < $y0 || $top > $y1} {
        continue
    }
    set first [expr {max(0, ($x0 - $origin_x + $site_width - 1) / $site_width)}]
    set last  [expr {($x1 - $origin_x) / $site_width}]
    if {$last <= $first} {
        continue
    }
    odb::dbRow_create $block $name $site [expr {$origin_x + $first * $site_width}] $bottom \
        $orient $direction [expr {$last - $first}] $site_width
    incr kept
}

if {$kept == 0} {
    error "route_region.tcl: no row lies inside the region $::env(WHITTLE_REGION)"
}
puts "route_region.tcl: $kept rows inside the region $::env(WHITTLE_REGION)"
