# Tap cells in aligned columns in every one-row row, at the pitch the row template states, and
# at the row's end.  OpenROAD's tapcell staggers the taps of alternate rows (a checkerboard),
# which leaves no column free in two rows at once for a double-height cell wider than half the
# tap spacing (plumbrow__tpdiceff_1: 24.00 um).
# The pitch is the template's (PLUMBROW_TEMPLATE, set by config.mk): the largest whole number of
# sites that keeps consecutive taps (origin to origin, docs/block.md) within tap_max_spacing.
# On plumbrow_hs: tap_max_spacing 28.0 um, site 0.48 um: 58 sites (27.84 um), which leaves
# 27.36 um between two taps and keeps every point within 13.92 um of a tap centre in its own row
# (LU.2/LU.3: 15 um).  The tap cell and the one-row site are the template's too: the platform's
# TAP_CELL_NAME and PLACE_SITE must name them.
foreach v {PLUMBROW_TEMPLATE TAP_CELL_NAME PLACE_SITE} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "tapcell.tcl: $v is not set (platform config.mk)" }
}
set tpl_file $::env(PLUMBROW_TEMPLATE)
if {![file readable $tpl_file]} { error "tapcell.tcl: $tpl_file: template not readable" }
namespace eval ::plumbrow_tpl {}
if {[catch {namespace eval ::plumbrow_tpl [list source $tpl_file]} err]} { error "tapcell.tcl: $tpl_file: $err" }
foreach v {tap_cell tap_max_spacing site_name} {
    if {![info exists ::plumbrow_tpl::$v]} { error "tapcell.tcl: $tpl_file: no entry $v" }
}
set tap_cell $::plumbrow_tpl::tap_cell
set tap_max $::plumbrow_tpl::tap_max_spacing
if {$tap_cell ne $::env(TAP_CELL_NAME)} { error "tapcell.tcl: TAP_CELL_NAME $::env(TAP_CELL_NAME) is not the template's tap_cell $tap_cell ($tpl_file)" }
if {$::plumbrow_tpl::site_name ne $::env(PLACE_SITE)} { error "tapcell.tcl: PLACE_SITE $::env(PLACE_SITE) is not the template's site_name $::plumbrow_tpl::site_name ($tpl_file)" }
if {![string is double -strict $tap_max] || $tap_max <= 0} { error "tapcell.tcl: $tpl_file: tap_max_spacing '$tap_max' is not a positive number" }
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
# tap_max_spacing in database units, exactly (a value off the database grid is refused)
set max_dbu [expr {round($tap_max * $dbu)}]
if {abs($tap_max * $dbu - $max_dbu) > 1e-6} { error "tapcell.tcl: $tpl_file: tap_max_spacing $tap_max um is not a whole number of database units (1/$dbu um)" }
set master [[ord::get_db] findMaster $tap_cell]
if {$master eq "NULL"} { error "tapcell.tcl: no master $tap_cell" }
set n 0; set pitches {}
foreach row [$block getRows] {
    # the double-height rows (ADDITIONAL_SITES) overlap the one-row rows: taps go in the latter
    if {[[$row getSite] getName] ne $::env(PLACE_SITE)} continue
    lassign [$row getOrigin] x0 y0
    set sw [[$row getSite] getWidth]
    set sites [$row getSiteCount]
    # the template's pitch in this row's sites
    set tap_pitch [expr {$max_dbu / $sw}]
    if {$tap_pitch < 1} { error "tapcell.tcl: tap_max_spacing $tap_max um is less than one site ([expr {double($sw) / $dbu}] um)" }
    lappend pitches $tap_pitch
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
if {!$n} { error "tapcell.tcl: no row of site $::env(PLACE_SITE): no tap placed" }
puts "tapcell.tcl: $n taps in aligned columns every [lsort -unique $pitches] sites (template [file tail $tpl_file]: $tap_cell, tap_max_spacing $tap_max um)"
