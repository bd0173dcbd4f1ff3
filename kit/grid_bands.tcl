# The row's wells and implants as the template states them, cell by cell (sourced by (a) for the
# layout's nwell, a.well, and by (d) for the library GDS's nwell, nsdm and psdm, d.implant).
# A row's nwell and implants are bands across the whole row: each cell draws them at the
# template's y (nwell_y, nsdm_y, psdm_y; row r of a multi-row cell r row heights up, every odd row
# mirrored, as placed rows are), so that they join edge to edge with any neighbour.  A band edge
# off the template's y by one grid step still joins a neighbour drawn the same way, and an array
# of one cell holds no other cell to show the step: so each cell is compared with the template
# itself, whatever else is in the run.
#   ::bands::expected key nrows        the template's intervals of entry key, merged, geom units
#   ::bands::judge rects x1 x2 E why layer outside
#                                      what differs between the layer's rects and the band E over
#                                      the cell's width x1..x2 (a list of messages, empty: none;
#                                      why: the template entries E comes from, for the message)
#   ::bands::implants R x1 x2 nrows    the same for nwell, nsdm and psdm of a cell GDS (R: dict
#                                      layer -> rects), the tap's opposite implant included
if {[info commands ::bands::judge] ne ""} return
namespace eval ::bands {
    variable max_pieces 3     ;# x ranges named per message before "and N more"
}

# The template's band of entry key (two y values in um inside one row) in a cell nrows rows high.
proc ::bands::expected {key nrows} {
    set tf [set ::tpl::_file]
    set v [kit::tpl $key]
    set row [geom::parse_um [kit::tpl row_height]]
    if {![string is list $v] || [llength $v] != 2} { kit::die "$tf: '$key' must be two y values (um), got '$v'" }
    lassign [lmap y $v {geom::parse_um $y}] a b
    if {$a eq "" || $b eq "" || $a >= $b} { kit::die "$tf: '$key' must be two increasing y values (um), got '$v'" }
    if {$row eq "" || $row <= 0} { kit::die "$tf: 'row_height' is not a positive number" }
    set ivs {}
    for {set r 0} {$r < $nrows} {incr r} {
        if {$r % 2} { lappend ivs [list [expr {($r+1)*$row - $b}] [expr {($r+1)*$row - $a}]] } \
        else        { lappend ivs [list [expr {$r*$row + $a}] [expr {$r*$row + $b}]] }
    }
    return [geom::merge_intervals $ivs]
}

# How the layer's intervals I in one vertical slab differ from the band E: a list of phrases.
proc ::bands::differences {I E} {
    set out {}
    foreach e $E {
        lassign $e a b
        set hit {}
        foreach i $I { if {[lindex $i 1] > $a && [lindex $i 0] < $b} { lappend hit $i } }
        if {![llength $hit]} { lappend out "missing in y [geom::um $a]..[geom::um $b]"; continue }
        set lo [lindex $hit 0 0]; set hi [lindex $hit end 1]
        if {$lo != $a} { lappend out "bottom edge at y [geom::um $lo], not the template's [geom::um $a]" }
        if {$hi != $b} { lappend out "top edge at y [geom::um $hi], not the template's [geom::um $b]" }
        for {set k 1} {$k < [llength $hit]} {incr k} {
            lappend out "a gap in y [geom::um [lindex $hit $k-1 1]]..[geom::um [lindex $hit $k 0]]"
        }
    }
    foreach i $I {
        lassign $i c d
        set in 0
        foreach e $E { if {$d > [lindex $e 0] && $c < [lindex $e 1]} { set in 1; break } }
        if {!$in} { lappend out "in y [geom::um $c]..[geom::um $d], outside the template's band" }
    }
    return $out
}

# rects: the layer's shapes (geom units, flat); x1 x2: the cell's boundary; E: the band;
# outside: what may lie left or right of the boundary, "band" (the band itself, e.g. the nwell's
# overhang into the neighbour, which the neighbour draws too) or "none".  Slabs of equal findings
# are joined; returns one message per finding with the x ranges it holds over.
proc ::bands::judge {rects x1 x2 E why layer outside} {
    variable max_pieces
    set found [dict create]
    set ybot [lindex $E 0 0]
    # the boundary as a second set, so that every x of the cell is a slab even where the layer
    # has no shape at all
    foreach s [geom::slabs $rects [list [list $x1 $ybot $x2 [expr {$ybot+1}]]]] {
        lassign $s sx0 sx1 I -
        if {$sx1 <= $x1 || $sx0 >= $x2} {
            if {![llength $I]} continue
            if {$outside eq "band"} {
                set diffs [differences $I $E]
            } else {
                set diffs [list "past the cell's edge (y [join [lmap i $I {format %s..%s [geom::um [lindex $i 0]] [geom::um [lindex $i 1]]}] {, }])"]
            }
        } else {
            set diffs [differences $I $E]
        }
        foreach d $diffs {
            set xs [expr {[dict exists $found $d] ? [dict get $found $d] : {}}]
            if {[llength $xs] && [lindex $xs end 1] == $sx0} { lset xs end 1 $sx1 } else { lappend xs [list $sx0 $sx1] }
            dict set found $d $xs
        }
    }
    set out {}
    dict for {d xs} $found {
        set txt [lmap x [lrange $xs 0 [expr {$max_pieces-1}]] {format "%s..%s" [geom::um [lindex $x 0]] [geom::um [lindex $x 1]]}]
        if {[llength $xs] > $max_pieces} { lappend txt "and [expr {[llength $xs]-$max_pieces}] more" }
        lappend out "$layer $d ($why), over x [join $txt {, }]"
    }
    return $out
}

# A cell GDS's nwell, nsdm and psdm (R: dict nwell|nsdm|psdm|tap -> rects, geom units) against the
# template: nwell as a.well judges the layout's; nsdm and psdm are the template's bands over the
# cell's width and nothing past its edges (the implant step draws them from edge to edge), except
# that a tap diffusion gets the opposite implant from tap_implant_margin below to
# tap_implant_margin above it, full width (a tap inside nwell is an n+ well tap: nsdm; outside,
# a p+ substrate tap: psdm).  This is the template's rule restated in Tcl, apart from the implant
# step (kit/gds_implants.py) that draws it.
proc ::bands::implants {R x1 x2 nrows} {
    foreach l {nwell nsdm psdm tap} { set S($l) [expr {[dict exists $R $l] ? [dict get $R $l] : {}}] }
    set nw $S(nwell); set tap $S(tap)
    set m [geom::parse_um [kit::tpl tap_implant_margin]]
    if {$m eq "" || $m < 0} { kit::die "[set ::tpl::_file]: 'tap_implant_margin' is not a number >= 0" }
    set NT {}; set PT {}
    foreach t $tap {
        lassign $t tx1 ty1 tx2 ty2
        set in 0
        foreach w $nw { if {[lindex $w 0] < $tx2 && [lindex $w 2] > $tx1 && [lindex $w 1] < $ty2 && [lindex $w 3] > $ty1} { set in 1; break } }
        lappend [expr {$in ? "NT" : "PT"}] [list [expr {$ty1 - $m}] [expr {$ty2 + $m}]]
    }
    set NT [geom::merge_intervals $NT]; set PT [geom::merge_intervals $PT]
    set N [expected nsdm_y $nrows]; set P [expected psdm_y $nrows]
    set Ens [geom::interval_minus [geom::merge_intervals [concat $N $NT]] $PT]
    set Eps [geom::interval_minus [geom::merge_intervals [concat $P $PT]] $NT]
    set tapwhy [expr {[llength $tap] ? ", the tap's opposite implant tap_implant_margin [kit::tpl tap_implant_margin] around it" : ""}]
    set out {}
    lappend out {*}[judge $nw $x1 $x2 [expected nwell_y $nrows] "nwell_y [kit::tpl nwell_y]" nwell band]
    lappend out {*}[judge $S(nsdm) $x1 $x2 $Ens "nsdm_y [kit::tpl nsdm_y]$tapwhy" nsdm none]
    lappend out {*}[judge $S(psdm) $x1 $x2 $Eps "psdm_y [kit::tpl psdm_y]$tapwhy" psdm none]
    return $out
}
