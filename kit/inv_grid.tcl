# (a) Width in whole sites, height one row (or up to the template's max_rows rows, on the
# template's double-height site), origin 0 0, every coordinate on the grid, the template's
# power rails on met1 and li1 (a.rail, below), and the layout's nwell at the template's nwell_y
# across the whole cell (a.well, kit/grid_bands.tcl).
# Reads the .mag (FIXED_BBOX and every rect, label and subcell offset) and the LEF
# (ORIGIN, SIZE, SITE and every PIN/OBS rect).  Sets kit::widths(cell) in um.
# sourced inside kit::main: use absolute names and no bare variables
namespace eval ::inv::a {
    foreach readerfile {geom.tcl lefread.tcl magread.tcl grid_bands.tcl} { source [file join $::kit::kitdir $readerfile] }
}

namespace eval ::inv::a {
    variable max_grid_reports 10   ;# FAIL lines per view before a summary line
}

proc ::inv::a::run {cells} {
    foreach cell $cells { check_cell $cell }
}

proc ::inv::a::um {v} { return [geom::um $v] }

# Template number (um) -> geom units; a template value that is not a number is bad input.
proc ::inv::a::tplu {name} {
    set v [geom::parse_um [kit::tpl $name]]
    if {$v eq "" || $v <= 0} { kit::die "[set ::tpl::_file]: '$name' is not a positive number" }
    return $v
}

# Width/height/origin checks shared by the .mag FIXED_BBOX and the LEF SIZE.
proc ::inv::a::check_box {cell what llx lly w h} {
    set site [tplu site_width]; set row [tplu row_height]
    set bad 0
    if {$llx != 0 || $lly != 0} {
        kit::fail $cell a "$what origin ([um $llx] [um $lly]) is not 0 0 (a.origin)"; incr bad
    }
    if {$w <= 0 || $w % $site} {
        set sites [format %.4g [expr {double($w)/$site}]]
        kit::fail $cell a "$what width [um $w] um is $sites sites of [kit::tpl site_width] (a.width)"; incr bad
    }
    set maxr [expr {[kit::tpl_has max_rows] ? [kit::tpl max_rows] : 1}]
    if {$h <= 0 || $h % $row || $h / $row > $maxr} {
        set allowed [expr {$maxr > 1 ? "1 to $maxr rows of [kit::tpl row_height] um" : "the row height [kit::tpl row_height]"}]
        kit::fail $cell a "$what height [um $h] um is not $allowed (a.height)"; incr bad
    } else {
        set ::kit::rows($cell) [expr {$h / $row}]
    }
    return $bad
}

proc ::inv::a::offgrid {r} {
    set g [tplu grid]
    foreach v $r { if {$v % $g} { return 1 } }
    return 0
}

# a.rail: the template's power rails, on met1 and on li1, in every cell (fill and tap cells
# included: a row's rails are the cells' rails joined edge to edge).
# Rails: the template's `rails` {net y ...} in each row of the cell; row r of a multi-row cell
# sits r row heights up and every odd row is mirrored, as placed rows are (two rows: VGND VPWR
# VGND at 0, H and 2H).  On each rail layer the rail is a band of exactly the template width
# (rail_met1_width, rail_li1_width) centred on the rail's y, and:
#  - the band is drawn without a gap from the cell's left edge to its right edge (FIXED_BBOX):
#    a notch, a rail narrowed at one end, shortened or shifted leaves part of the band undrawn;
#  - its width is its extent on the cell's two vertical edges, where it meets the neighbour's
#    rail: there the shapes of the layer that overlap or touch the band span exactly the band.
#    A rail wider or shifted at an edge, or a tab drawn at an edge, does not match the
#    neighbour's rail and fails.  Inside the cell, shapes joined to the rail (the li1 tabs down
#    to source contacts, the mcon pads) are connections, not rail width, and are allowed:
#    width is measured where cells join, not in between, since inside the cell a tab cannot
#    be told from a widening.  What such shapes do to spacing is for the abutment
#    and DRC checks (b, k);
#  - nothing of the layer in the band's y range reaches past the cell's left or right edge
#    (the rail ends at the boundary, where the neighbour's rail starts);
#  - the rail carries its net's label: a label of the rail's name on a shape of the rail's net
#    (shapes joined by touching on one layer and by the cuts between layers, li1 up to met5).
#    The plumbrow cells label the met1 rail on met1; their li1 rail carries the name only
#    through its mcons to the met1 rail.
namespace eval ::inv::a {
    variable rail_layers {met1 li1}   ;# rail layer -> template key rail_<layer>_width
    # the conductors a rail's net may reach (physical layer names of mag::read), each with the cut
    # to the next one up: a rail label may sit on any shape of the net
    variable net_stack {li1 mcon met1 via met2 via2 met3 via3 met4 via4 met5 {}}
    variable max_rail_pieces 3        ;# undrawn pieces named per rail before "and N more"
}

# Template rails of a cell nrows rows high: list of {net y} in geom units, bottom to top.
proc ::inv::a::rail_list {nrows} {
    set tf [set ::tpl::_file]
    set spec [kit::tpl rails]
    if {![string is list $spec] || [llength $spec] < 2 || [llength $spec] % 2} {
        kit::die "$tf: 'rails' must be pairs of net name and y (um), got '$spec'"
    }
    set row [tplu row_height]
    set at [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach {net yt} $spec {
            set y [geom::parse_um $yt]
            if {$y eq "" || $y < 0 || $y > $row} { kit::die "$tf: rail $net y '$yt' is not a number from 0 to the row height" }
            set yy [expr {$r % 2 ? ($r+1)*$row - $y : $r*$row + $y}]
            if {[dict exists $at $yy] && [dict get $at $yy] ne $net} {
                kit::die "$tf: rails [dict get $at $yy] and $net meet at y [um $yy] in a $nrows-row cell"
            }
            dict set at $yy $net
        }
    }
    set out {}
    foreach yy [lsort -integer [dict keys $at]] { lappend out [list [dict get $at $yy] $yy] }
    return $out
}

# Closed overlap of two rects (a label point on a shape's edge counts).
proc ::inv::a::meets {r s} {
    lassign $r a b c d; lassign $s e f g h
    return [expr {min($c,$g) >= max($a,$e) && min($d,$h) >= max($b,$f)}]
}

# Nets of the cell's conductors: comps: layer -> list of components (rect lists); net:
# "layer index" -> net id, the components of adjacent layers joined by the cuts between them.
# Built once per cell, when a rail's label is looked for.
proc ::inv::a::rail_nets {c} {
    variable net_stack
    set conds {}; set cuts {}
    foreach {l cut} $net_stack { lappend conds $l; if {$cut ne ""} { lappend cuts $cut $l } }
    set comps [dict create]
    set parent [dict create]
    set at [dict create]
    foreach l $conds {
        set gs [geom::components [mag::layer $c $l]]
        dict set comps $l $gs
        set i 0
        foreach g $gs {
            dict set parent "$l $i" "$l $i"
            foreach r $g { dict set at "$l $r" "$l $i" }
            incr i
        }
    }
    # a contact's rects are on both of its residue layers at the contact's own place (mag::read),
    # so the pads of a cut rect are found by exact lookup; a cut drawn apart from its pads falls
    # back to a scan of the layer
    set k 0
    foreach {cut lo} $cuts {
        set hi [lindex $conds [expr {[lsearch -exact $conds $lo] + 1}]]
        foreach m [mag::layer $c $cut] {
            set hit {}
            foreach l [list $lo $hi] {
                if {[dict exists $at "$l $m"]} { lappend hit [dict get $at "$l $m"]; continue }
                set i 0
                foreach g [dict get $comps $l] {
                    foreach r $g { if {[overlaps $m $r]} { lappend hit "$l $i"; break } }
                    incr i
                }
            }
            set h0 [net_root parent [lindex $hit 0]]
            foreach n [lrange $hit 1 end] {
                set hn [net_root parent $n]
                if {$hn ne $h0} { dict set parent $hn $h0 }
            }
        }
    }
    set net [dict create]
    dict for {k -} $parent { dict set net $k [net_root parent $k] }
    return [dict create comps $comps net $net layers $conds]
}
proc ::inv::a::overlaps {r s} {
    lassign $r a b c d; lassign $s e f g h
    return [expr {min($c,$g) > max($a,$e) && min($d,$h) > max($b,$f)}]
}
proc ::inv::a::net_root {pvar k} {
    upvar 1 $pvar parent
    if {$k eq ""} { return "" }
    while {[dict get $parent $k] ne $k} { set k [dict get $parent $k] }
    return $k
}

# Check every rail of the cell on every rail layer; returns the number of FAIL lines.
# x1..y2: the FIXED_BBOX; nrows: its height in rows.
proc ::inv::a::check_rails {cell c mt x1 y1 x2 y2 nrows} {
    variable rail_layers; variable max_rail_pieces
    set nbad 0
    set nets ""
    set labels [dict get $c labels]
    foreach rl [rail_list $nrows] {
        lassign $rl name y0
        set y [expr {$y1 + $y0}]
        foreach l $rail_layers {
            set w [tplu rail_${l}_width]
            set b1 [expr {$y - $w/2}]; set b2 [expr {$y + $w - $w/2}]
            set band [list $x1 $b1 $x2 $b2]
            set what "$mt $l rail $name ([um $w] um band at y [um $y], y [um $b1]..[um $b2])"
            set S [mag::layer $c $l]
            # shapes of the layer meeting the band's y range (closed), anywhere in x
            set near {}
            foreach r $S { if {[lindex $r 3] >= $b1 && [lindex $r 1] <= $b2} { lappend near $r } }
            # 1. the band drawn without a gap, edge to edge
            set miss [geom::minus [list $band] $near]
            if {[llength $miss]} {
                set pieces [lmap g [geom::components $miss] {geom::bbox $g}]
                set pieces [lsort -integer -index 0 $pieces]
                set txt {}
                foreach p [lrange $pieces 0 [expr {$max_rail_pieces-1}]] {
                    lassign $p px1 py1 px2 py2
                    set where "x [um $px1]..[um $px2] y [um $py1]..[um $py2]"
                    set fullh [expr {$py1 == $b1 && $py2 == $b2}]
                    set fullw [expr {$px1 == $x1 && $px2 == $x2}]
                    set end [expr {$px1 == $x1 ? " at the left end" : ($px2 == $x2 ? " at the right end" : "")}]
                    if {$fullh && $fullw} {
                        set kind "not drawn at all"
                    } elseif {$fullh} {
                        set kind [expr {$end ne "" ? "shortened$end" : "cut"}]
                    } elseif {$fullw} {
                        set kind "narrower or shifted over the whole cell width"
                    } else {
                        set kind "narrowed$end"
                    }
                    lappend txt "$kind: $where undrawn"
                }
                if {[llength $pieces] > $max_rail_pieces} { lappend txt "and [expr {[llength $pieces]-$max_rail_pieces}] more undrawn pieces" }
                kit::fail $cell a "$what [join $txt {; }] (a.rail)"; incr nbad
            }
            # 2. the width at each vertical cell edge is exactly the band
            foreach side {left right} xe [list $x1 $x2] {
                set ivs {}
                foreach r $S {
                    lassign $r rx1 ry1 rx2 ry2
                    if {$side eq "left" ? ($rx1 <= $xe && $rx2 > $xe) : ($rx1 < $xe && $rx2 >= $xe)} { lappend ivs [list $ry1 $ry2] }
                }
                set lo ""; set hi ""
                foreach iv [geom::merge_intervals $ivs] {
                    lassign $iv a b
                    if {$a > $b2 || $b < $b1} continue
                    if {$lo eq "" || $a < $lo} { set lo $a }
                    if {$hi eq "" || $b > $hi} { set hi $b }
                }
                if {$lo ne "" && ($lo < $b1 || $hi > $b2)} {
                    kit::fail $cell a "$what is wider at the $side cell edge x [um $xe]: $l there spans y [um $lo]..[um $hi] (a.rail)"; incr nbad
                }
            }
            # 3. nothing in the band's y range past the left or right cell edge
            foreach side {left right} {
                set far ""
                foreach r $near {
                    lassign $r rx1 - rx2 -
                    if {$side eq "left" ? $rx1 < $x1 && ($far eq "" || $rx1 < [lindex $far 0]) \
                                        : $rx2 > $x2 && ($far eq "" || $rx2 > [lindex $far 2])} { set far $r }
                }
                if {$far ne ""} {
                    set to [um [lindex $far [expr {$side eq "left" ? 0 : 2}]]]
                    kit::fail $cell a "$what reaches past the $side cell edge: $l to x $to (shape [geom::fmt_rect $far]) (a.rail)"; incr nbad
                }
            }
            # 4. the rail's net carries the rail's name
            if {[llength $miss] && [geom::area $miss] == [geom::area [list $band]]} continue
            if {$nets eq ""} { set nets [rail_nets $c] }
            set comps [dict get $nets comps]
            set mine {}
            set i 0
            foreach g [dict get $comps $l] {
                foreach r $g { if {[overlaps $r $band]} { lappend mine [dict get $nets net "$l $i"]; break } }
                incr i
            }
            # the rects of the rail's net on each layer of the stack
            set netr [dict create]
            foreach ll [dict get $nets layers] {
                set i 0
                foreach g [dict get $comps $ll] {
                    if {[dict get $nets net "$ll $i"] in $mine} { dict lappend netr $ll {*}$g }
                    incr i
                }
            }
            set found 0; set others {}
            foreach lb $labels {
                set on 0
                foreach ll [dict get $nets layers] {
                    if {$ll ni [dict get $lb layers] || ![dict exists $netr $ll]} continue
                    foreach r [dict get $netr $ll] { if {[meets [dict get $lb rect] $r]} { set on 1; break } }
                    if {$on} break
                }
                if {!$on} continue
                if {[dict get $lb text] eq $name} { set found 1; break }
                lappend others [dict get $lb text]
            }
            if {!$found} {
                set on [expr {[llength $others] ? "its net is labelled [join [lsort -unique $others] {, }]" : "no label on its net"}]
                kit::fail $cell a "$what carries no $name label ($on) (a.rail)"; incr nbad
            }
        }
    }
    return $nbad
}

# a.well: the layout's nwell is the template's band (nwell_y, each row's, odd rows mirrored) over
# the whole width of the cell, with no edge elsewhere; past the cell's left and right edges it may
# overhang only as that band (where it overlaps the neighbour's).  A cell without nwell is for
# (b) to judge (nwell_gap_ok): a.well says nothing of it here.
proc ::inv::a::check_well {cell c mt x1 x2 nrows} {
    variable welltxt
    set nw [mag::layer $c nwell]
    if {![llength $nw]} {
        set welltxt "no nwell (for (b): nwell_gap_ok)"
        return 0
    }
    set E [bands::expected nwell_y $nrows]
    set bad [bands::judge $nw $x1 $x2 $E "nwell_y [kit::tpl nwell_y]" nwell band]
    foreach m $bad { kit::fail $cell a "$mt $m (a.well)" }
    set welltxt "nwell at y [join [lmap e $E {format %s..%s [um [lindex $e 0]] [um [lindex $e 1]]}] {, }] as the template"
    return [llength $bad]
}

proc ::inv::a::check_cell {cell} {
    variable max_grid_reports
    set magf [kit::view $cell mag]; set leff [kit::view $cell lef]
    if {$magf eq "" && $leff eq ""} { kit::skip $cell a "$cell.mag and $cell.lef missing: width, height, grid and rails not checked"; return }
    set gridtxt [kit::tpl grid]
    set nbad 0
    set summary {}
    set railtxt ""
    if {$magf eq ""} { kit::skip $cell a "$cell.mag missing: the layout's boundary, grid and rails not checked" }
    if {$leff eq ""} { kit::skip $cell a "$cell.lef missing: the LEF's SIZE, ORIGIN, SITE and grid not checked" }
    if {$magf ne ""} {
        set c [mag::read $magf]
        set fb [dict get $c fixed_bbox]
        set mt [file tail $magf]
        if {$fb eq ""} {
            kit::fail $cell a "$mt has no FIXED_BBOX property: cell boundary unknown (a.width)"; incr nbad
        } else {
            lassign $fb x1 y1 x2 y2
            incr nbad [check_box $cell "$mt FIXED_BBOX" $x1 $y1 [expr {$x2-$x1}] [expr {$y2-$y1}]]
            set ::kit::widths($cell) [format %.2f [expr {double($x2-$x1)/$::geom::unit}]]
            # rails only where the boundary is a whole number of allowed rows (else a.height said why)
            set row [tplu row_height]; set h [expr {$y2-$y1}]
            set maxr [expr {[kit::tpl_has max_rows] ? [kit::tpl max_rows] : 1}]
            if {$x2 > $x1 && $h > 0 && $h % $row == 0 && $h / $row <= $maxr} {
                set nr [expr {$h / $row}]
                set k [check_rails $cell $c $mt $x1 $y1 $x2 $y2 $nr]
                incr nbad $k
                if {!$k} { set railtxt "; rails [join [lmap r [rail_list $nr] {lindex $r 0}] { }] on [join $::inv::a::rail_layers { and }] as the template" }
                set k [check_well $cell $c $mt $x1 $x2 $nr]
                incr nbad $k
                if {!$k} { append railtxt "; [set ::inv::a::welltxt]" }
            }
        }
        set n 0; set k 0
        foreach it [dict get $c items] {
            lassign $it desc r ln
            incr n
            if {[offgrid $r]} {
                if {[incr k] <= $max_grid_reports} {
                    kit::fail $cell a "$desc [geom::fmt_rect $r] at $mt:$ln off the $gridtxt um grid (a.grid)"
                }
            }
        }
        foreach ie [dict get $c inexact] {
            lassign $ie desc ln
            if {[incr k] <= $max_grid_reports} {
                kit::fail $cell a "$desc at $mt:$ln: coordinate off the $gridtxt um grid (magscale [dict get $c magscale]) (a.grid)"
            }
        }
        if {$k > $max_grid_reports} { kit::fail $cell a "$mt: [expr {$k-$max_grid_reports}] more shapes off the $gridtxt um grid (a.grid)" }
        incr nbad $k
        lappend summary "$n .mag shapes"
    }
    if {$leff ne ""} {
        set m [lef::cell_macro $cell]
        set lt [file tail $leff]
        lassign [dict get $m origin] ox oy
        lassign [dict get $m size] w h
        # LEF ORIGIN x y puts the macro's lower-left at -x -y
        incr nbad [check_box $cell "$lt SIZE/ORIGIN" [expr {-$ox}] [expr {-$oy}] $w $h]
        if {![info exists ::kit::widths($cell)]} { set ::kit::widths($cell) [format %.2f [expr {double($w)/$::geom::unit}]] }
        set sitek [expr {$h == 2 * [tplu row_height] ? "site_name_dbl" : "site_name"}]
        if {[kit::tpl_has $sitek] && [dict get $m site] ne [kit::tpl $sitek]} {
            kit::fail $cell a "$lt SITE '[dict get $m site]' is not the template site '[kit::tpl $sitek]' (a.site)"; incr nbad
        }
        set n 0; set k 0
        foreach s [concat [list [list SIZE "" "" [list 0 0 $w $h] ""] [list ORIGIN "" "" [list $ox $oy $ox $oy] ""]] [lef::shapes $m]] {
            lassign $s kind pin layer r ln
            incr n
            if {[offgrid $r]} {
                set what [expr {$kind eq "PIN" ? "PIN $pin $layer rect" : ($kind eq "OBS" ? "OBS $layer rect" : $kind)}]
                set at [expr {$ln ne "" ? " at $lt:$ln" : " in $lt"}]
                if {[incr k] <= $max_grid_reports} { kit::fail $cell a "$what [geom::fmt_rect $r]$at off the $gridtxt um grid (a.grid)" }
            }
        }
        if {$k > $max_grid_reports} { kit::fail $cell a "$lt: [expr {$k-$max_grid_reports}] more LEF shapes off the $gridtxt um grid (a.grid)" }
        incr nbad $k
        lappend summary "$n LEF shapes"
    }
    if {!$nbad} {
        set w ?
        if {[info exists ::kit::widths($cell)]} { set w $::kit::widths($cell) }
        set sites [expr {$w ne "?" ? [format %.0f [expr {$w/[kit::tpl site_width]}]] : "?"}]
        set nr [expr {[info exists ::kit::rows($cell)] ? $::kit::rows($cell) : 1}]
        set ht [expr {$nr > 1 ? "$nr rows ([format %.2f [expr {$nr * [kit::tpl row_height]}]] um)" : "[kit::tpl row_height] um"}]
        kit::pass $cell a "width $w um = $sites sites, height $ht, origin 0 0, [join $summary { and }] on the $gridtxt um grid$railtxt"
    }
}
