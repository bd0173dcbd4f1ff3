# Tap cells in aligned columns, every tap_pitch sites in every one-row (unit) row, and at its end.
# OpenROAD's tapcell staggers the taps of alternate rows (a checkerboard), which leaves no
# column free in two rows at once for a double-height cell wider than half the tap spacing
# (plumbrow__tpdiceff_1: 24.00 um).  Aligned columns 58 sites (27.84 um) apart leave 27.36 um
# between two taps in every row and keep every point within 13.92 um of a tap in its own row
# (LU.2/LU.3: 15 um; the template's tap_max_spacing 28 um).
set tap_pitch 58
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { error "tapcell.tcl: no master $::env(TAP_CELL_NAME)" }
set n 0
foreach row [$block getRows] {
    # the double-height rows (ADDITIONAL_SITES) overlap the one-row rows: taps go in the latter
    if {[[$row getSite] getName] ne $::env(PLACE_SITE)} continue
    lassign [$row getOrigin] x0 y0
    set sw [[$row getSite] getWidth]
    set sites [$row getSiteCount]
    # every tap_pitch sites from the row start, and one on the last site (the row end)
    set ks {}
    for {set k 0} {$k < $sites} {incr k $tap_pitch} { lappend ks $k }
    set last [expr {$sites - [$master getWidth] / $sw}]
    if {[lindex $ks end] < $last} { lappend ks $last }
    foreach k $ks {
        set inst [odb::dbInst_create $block $master "TAP_$n"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $k * $sw}] $y0
        $inst setPlacementStatus LOCKED
        incr n
    }
}
puts "tapcell.tcl: $n taps in aligned columns every $tap_pitch sites"
