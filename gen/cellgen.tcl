# cellgen: Magic Tcl drawing primitives for plumbrow row cells.
# Coordinates are in micrometres; Magic works in internal units of 0.005 um (magscale 1 2).
# The row numbers come from the template (sourced into ::tpl by the caller).
namespace eval cg {
    variable W 0                 ;# cell width (um)
    variable H 3.33
    variable rows 1              ;# 2: a double-height cell (cg::finish ... rows 2)
    variable flip 0              ;# 1: draw in the upper, mirrored row (y -> 2H - y)
    # vertical plan of a row cell (um), chosen in docs/row.md "Vertical plan"
    variable ndiff_y0 0.27       ;# bottom of n diffusion (W grows upward); 0.27 from the row edge
                                 ;# so a tap diffusion reaching the edge in the next row keeps diff/tap.3
    variable pdiff_y1 3.06       ;# top of p diffusion (W grows downward)
    variable pcL {1.22 1.39}     ;# lower poly-contact level (pc cut y range)
    variable pcH {1.65 1.82}     ;# upper poly-contact level
    variable hy0 1.58            ;# output bar (li) at level H: covers the met1 track at y 1.665
    variable hy1 1.93
    variable gate_ext 0.13       ;# poly past diffusion (poly.8)
}

proc cg::u {v} { return [expr {round($v / 0.005)}] }

proc cg::rect {layer x1 y1 x2 y2} {
    lassign [fy $y1 $y2] y1 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# y range in the current row: as given in the lower row, mirrored about y = 2H in the upper.
# A double-height cell draws each row in row coordinates; cg::row 1 switches to the upper one.
proc cg::fy {y1 y2} {
    variable flip; variable H
    if {!$flip} { return [list $y1 $y2] }
    return [list [expr {2*$H - $y2}] [expr {2*$H - $y1}]]
}
proc cg::row {r} { variable flip $r }

# Start a new cell of nsites sites.
# Start a new, empty cell.
proc cg::begin {name} {
    variable H
    set H $::tpl::row_height
    variable flip 0
    reset_ports $name
    # start from nothing: a stale .mag of the same name must not leak paint into the new one
    file delete -force $name.mag
    load $name -silent
    box values -100000 -100000 100000 100000
    catch {::erase *}
}

# Close the cell at nsites sites: boundary, rails, wells, properties; save.
proc cg::finish {nsites {nwell 1} {body 1} {rows 1}} {
    variable W; variable H; variable flip 0
    set W [expr {$nsites * $::tpl::site_width}]
    rails $nwell $body $rows
    property FIXED_BBOX "0 0 [u $W] [u [expr {$rows * $H}]]"
    property LEFclass CORE
    property LEFsite [expr {$rows == 2 ? $::tpl::site_name_dbl : $::tpl::site_name}]
    property LEFsymmetry "X Y"
    box values 0 0 [u $W] [u [expr {$rows * $H}]]
    save
}
proc cg::sites {w} { return [expr {int(ceil($w/$::tpl::site_width - 1e-6))}] }

# Rails on li1 and met1 with mcons, nwell, and the body labels.
proc cg::rails {{nwell 1} {body 1} {rows 1}} {
    variable W; variable H
    set hl [expr {$::tpl::rail_li1_width / 2.0}]
    set hm [expr {$::tpl::rail_met1_width / 2.0}]
    set ys [list 0 $H]; set nets {VGND VPWR}
    if {$rows == 2} { lappend ys [expr {2*$H}]; lappend nets VGND }
    foreach y $ys net $nets {
        rect locali 0 [expr {$y-$hl}] $W [expr {$y+$hl}]
        rect metal1 0 [expr {$y-$hm}] $W [expr {$y+$hm}]
        for {set x 0.24} {$x < $W} {set x [expr {$x + 0.48}]} {
            rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        }
        pin $net metal1 0 [expr {$y-$hm}] $W [expr {$y+$hm}] [expr {$net eq "VGND" ? "ground" : "power"}] inout
    }
    lassign $::tpl::nwell_y n0 n1
    # nwell overhangs the cell by 0.19 (like the kit cells) so a cell at a row end still encloses its pdiff
    # (double height: the mirrored row's nwell joins it into one band about the VPWR rail)
    if {$nwell} { rect nwell -0.19 $n0 [expr {$W+0.19}] [expr {$rows == 2 ? 2*$H - $n0 : $n1}] }
    # body labels: VPB on the nwell, VNB on a pwell marker under the VGND rail.  The tap
    # cell ties the bodies to the rails, so it has no body pins (as sky130_fd_sc_hs__tapvpwrvgnd_1).
    if {$body} {
        rect pwell 0 -0.085 $W 0.085
        pin VNB pwell 0.155 -0.085 0.325 0.085 ground inout
        if {$nwell} { pin VPB nwell 0.155 [expr {$H-0.085}] 0.325 [expr {$H+0.085}] power inout }
    }
}

# A port label: net on layer over rect; use signal/power/ground, dir input/output/inout.
# The port index is the net's place in the schematic's port list (cg::begin reads it), so that
# the extracted layout's .subckt lists its ports in the schematic netlist's order: whatever
# calls the cell by position (a deck, a block netlist) is wired the same on either netlist.
# A net the schematic does not list comes after them, in drawing order ((e) then fails it).
variable cg::portn 0
proc cg::pin {net layer x1 y1 x2 y2 {use signal} {dir input}} {
    variable portn
    lassign [fy $y1 $y2] y1 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    select area label
    # one port index per net
    if {![info exists ::cg::portidx($net)]} {
        set i [lsearch -exact $::cg::schports $net]
        set ::cg::portidx($net) [expr {$i >= 0 ? $i + 1 : [llength $::cg::schports] + [incr portn]}]
    }
    port make $::cg::portidx($net)
    port use $use
    port class [dict get {input input output output inout bidirectional} $dir]
    select clear
}
proc cg::reset_ports {{name ""}} {
    variable portn 0; array unset ::cg::portidx
    set ::cg::schports [sch_ports $name]
}
# Port names of a cell's schematic in the order of its pin symbols, the order in which xschem
# writes them on the .subckt line (cwd is build/lib/<cell>); empty for a cell without one (a
# variant drawn under another name, meas/floor_cost.tcl).
proc cg::sch_ports {name} {
    set f ../../../cells/$name/$name.sch
    if {$name eq "" || ![file exists $f]} { return {} }
    set fh [open $f]; set text [read $fh]; close $fh
    set r {}
    foreach line [split $text \n] {
        if {[regexp {^C \{devices/(ipin|opin|iopin)\.sym\}.*\ylab=([^\s\}]+)} $line -> - lab]} { lappend r $lab }
    }
    return $r
}

# Diffusion strip (type ndiff/pdiff) from x0 to x1 with device width w, placed in its half row.
proc cg::diff {type x0 x1 w} {
    variable ndiff_y0; variable pdiff_y1
    if {$type eq "ndiff"} { rect ndiff $x0 $ndiff_y0 $x1 [expr {$ndiff_y0+$w}]
    } else { rect pdiff $x0 [expr {$pdiff_y1-$w}] $x1 $pdiff_y1 }
}
proc cg::diff_y {type w} {
    variable ndiff_y0; variable pdiff_y1
    if {$type eq "ndiff"} { return [list $ndiff_y0 [expr {$ndiff_y0+$w}]] }
    return [list [expr {$pdiff_y1-$w}] $pdiff_y1]
}

# Diffusion contact column centred at x over a diffusion of width w; li strip over it.
# to_rail: 1 runs the li to the row's rail (VGND for ndiff, VPWR for pdiff).
proc cg::dcont {type x w {to_rail 0}} {
    lassign [diff_y $type $w] y0 y1
    set c [expr {$type eq "ndiff" ? "ndiffc" : "pdiffc"}]
    # cut 0.095 inside the diffusion at the rail end (its li, 0.08 past the cut, stays 0.17 off
    # the li rail) and 0.12 inside at the row-middle end (li stays 0.17 off the level-L/H li)
    if {$type eq "ndiff"} { set cy0 [expr {$y0+0.095}]; set cy1 [expr {$y1-0.12}]
    } else { set cy0 [expr {$y0+0.12}]; set cy1 [expr {$y1-0.095}] }
    rect $c [expr {$x-0.085}] $cy0 [expr {$x+0.085}] $cy1
    # li overlaps the contact by 0.08 vertically (li.5), 0 sideways
    set ly0 [expr {$cy0-0.08}]; set ly1 [expr {$cy1+0.08}]
    if {$to_rail} {
        if {$type eq "ndiff"} { set ly0 0 } else { set ly1 $::tpl::row_height }
    }
    rect locali [expr {$x-0.085}] $ly0 [expr {$x+0.085}] $ly1
}

# Vertical gate of length l centred at x over the diffusion(s): spans ndiff and/or pdiff.
proc cg::gate {x l ylo yhi} {
    set h [expr {$l/2.0}]
    rect poly [expr {$x-$h}] $ylo [expr {$x+$h}] $yhi
}
proc cg::gate_n {x l wn} { variable gate_ext; lassign [diff_y ndiff $wn] y0 y1; return [list [expr {$y0-$gate_ext}] $y1] }
proc cg::gate_p {x l wp} { variable gate_ext; lassign [diff_y pdiff $wp] y0 y1; return [list $y0 [expr {$y1+$gate_ext}]] }

# Poly contact with its cut centred at (x, level L or H); poly pad encloses by 0.08 in x, 0.05 in y.
proc cg::pcont {x level} {
    variable pcL; variable pcH
    lassign [expr {$level eq "L" ? $pcL : $pcH}] y0 y1
    rect poly [expr {$x-0.165}] [expr {$y0-0.05}] [expr {$x+0.165}] [expr {$y1+0.05}]
    rect polycont [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    return [list $y0 $y1]
}

proc cg::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }


# ---------------------------------------------------------------------------
# Inverter chains (inv_k, buf_k): stages {in out fingers} from left to right.
# Contacts on a 0.44 um pitch (contact 0.17 + 2 x 0.06 to gate + gate 0.15).
# Even contacts go to the rails, odd contacts carry the stage output through the
# middle of the row.  Each stage's gates hang on a poly bar at level L; its input
# poly contact sits just left of its first gate.
proc cg::chain {stages wn wp} {
    variable pcL; variable pcH; variable hy0; variable hy1
    set x 0.26
    set prev_out ""
    set si 0
    set hbars {}
    foreach st $stages {
        lassign $st in out k
        if {$si > 0} { set x [expr {$prev_last + 0.52}] }
        set cs {}; set gs {}
        for {set i 0} {$i <= $k} {incr i} { lappend cs [expr {$x + 0.44*$i}] }
        for {set i 0} {$i < $k} {incr i} { lappend gs [expr {$x + 0.22 + 0.44*$i}] }
        set x0 [expr {[lindex $cs 0]-0.125}]; set x1 [expr {[lindex $cs end]+0.125}]
        diff ndiff $x0 $x1 $wn
        diff pdiff $x0 $x1 $wp
        set outs {}
        set i 0
        foreach c $cs {
            if {$i % 2 == 0} {
                dcont ndiff $c $wn 1; dcont pdiff $c $wp 1
            } else {
                dcont ndiff $c $wn 0; dcont pdiff $c $wp 0
                lassign [diff_y ndiff $wn] ny0 ny1
                lassign [diff_y pdiff $wp] py0 py1
                li [expr {$c-0.085}] [expr {$ny0+0.095}] [expr {$c+0.085}] [expr {$py1-0.095}]
                lappend outs $c
            }
            incr i
        }
        lassign [gate_n 0 0 $wn] gy0 -
        lassign [gate_p 0 0 $wp] - gy1
        foreach g $gs { gate $g 0.15 $gy0 $gy1 }
        # input poly contact and poly bar at level L
        set pcx [expr {[lindex $gs 0] - 0.12}]
        lassign [pcont $pcx L] ly0 ly1
        rect poly [expr {$pcx-0.165}] [expr {$ly0-0.05}] [expr {[lindex $gs end]+0.075}] [expr {$ly1+0.05}]
        # li of the input: a pad at level L covering a met1 track (y 1.295)
        # li over the cut: 0.08 past it vertically (li.5); covers the met1 track at y 1.295
        set pady0 [expr {$ly0 - 0.08}]; set pady1 [expr {$ly1 + 0.08}]
        if {$si == 0} {
            li 0.155 $pady0 [expr {$pcx+0.085}] $pady1
            pin $in locali 0.155 $pady0 [expr {$pcx+0.085}] $pady1 signal input
        } else {
            li [expr {$prev_out-0.085}] $pady0 [expr {$pcx+0.085}] $pady1
        }
        # output bar at level H joining the output columns
        set bx0 [expr {[lindex $outs 0]-0.085}]; set bx1 [expr {[lindex $outs end]+0.085}]
        lappend hbars [list $bx0 $bx1 $out]
        set prev_out [lindex $outs end]
        set prev_last [lindex $cs end]
        incr si
    }
    set W [expr {[sites [expr {$prev_last + 0.125 + 0.135}]] * $::tpl::site_width}]
    # final output bar: stretch over the nearest li1 track so the pin is reachable on a track
    lassign [lindex $hbars end] bx0 bx1 out
    set t [expr {0.24 + 0.48*floor(($bx1 - 0.24)/0.48)}]
    if {$t - 0.085 < $bx0} { set bx0 [expr {$t-0.085}] }
    if {$t + 0.085 > $bx1} { set bx1 [expr {$t+0.085}] }
    lset hbars end [list $bx0 $bx1 $out]
    foreach hb $hbars {
        lassign $hb a b net
        li $a $hy0 $b $hy1
    }
    pin $out locali $bx0 $hy0 $bx1 $hy1 signal output
    return [sites $W]
}

# Contact column at x joining a diffusion contact to a li point at height y (through the row middle).
proc cg::col {type x w yto} {
    dcont $type $x $w 0
    lassign [diff_y $type $w] y0 y1
    if {$type eq "ndiff"} { li [expr {$x-0.085}] [expr {$y0+0.095}] [expr {$x+0.085}] $yto
    } else { li [expr {$x-0.085}] $yto [expr {$x+0.085}] [expr {$y1-0.095}] }
}

# nand2 / nor2 in three sites.  Contacts 0.26 0.70 1.14, gates A 0.48, B 0.92.
# The series stack has no middle contact; the output runs from the parallel side's
# middle contact over the series diffusion to the series stack's end contact.
proc cg::nandnor {kind wn wp} {
    set c0 0.26; set c1 0.70; set c2 1.14; set gA 0.48; set gB 0.92
    foreach t {ndiff pdiff} w [list $wn $wp] { diff $t 0.135 1.265 $w }
    # parallel side (p for nand, n for nor): rails at c0 and c2, output at c1
    if {$kind eq "nand"} { set par pdiff; set ser ndiff; set wpar $wp; set wser $wn } else { set par ndiff; set ser pdiff; set wpar $wn; set wser $wp }
    dcont $par $c0 $wpar 1; dcont $par $c2 $wpar 1; dcont $par $c1 $wpar 0
    dcont $ser $c0 $wser 1; dcont $ser $c2 $wser 0
    # output: c1 column into the series diffusion, across to the c2 contact
    lassign [diff_y $ser $wser] sy0 sy1
    lassign [diff_y $par $wpar] py0 py1
    set ym [expr {($sy0+$sy1)/2.0}]
    if {$kind eq "nand"} {
        li [expr {$c1-0.085}] [expr {$ym-0.085}] [expr {$c1+0.085}] [expr {$py1-0.095}]
    } else {
        li [expr {$c1-0.085}] [expr {$py0+0.095}] [expr {$c1+0.085}] [expr {$ym+0.085}]
    }
    li [expr {$c1-0.085}] [expr {$ym-0.085}] [expr {$c2+0.085}] [expr {$ym+0.085}]
    # widen the output above level L so it covers the li1 track x=0.72 (met1 track y=2.035)
    li [expr {$c1-0.085}] 1.64 0.805 2.20
    pin Y locali [expr {$c1-0.085}] 1.64 0.805 2.20 signal output
    lassign [gate_n 0 0 $wn] gy0 -
    lassign [gate_p 0 0 $wp] - gy1
    gate $gA 0.15 $gy0 $gy1
    gate $gB 0.15 $gy0 $gy1
    # inputs at level L: the left gate's contact left of it, the right gate's right of it;
    # the input next to the output in the series stack is A (docs/row.md: nand Y-NA-int-NB-VGND,
    # nor VPWR-PA-int-PB-Y); the series stack's output contact is at c2 for nand, c0 side for nor
    set nets [expr {$kind eq "nand" ? {B A} : {A B}}]
    foreach g [list $gA $gB] pcx [list [expr {$gA-0.12}] [expr {$gB+0.12}]] net $nets {
        lassign [pcont $pcx L] y0 y1
        set ly0 [expr {$y0-0.08}]; set ly1 [expr {$y1+0.08}]
        if {$g == $gA} { set lx0 0.155; set lx1 [expr {$pcx+0.085}] } else { set lx0 [expr {$pcx-0.085}]; set lx1 1.285 }
        li $lx0 $ly0 $lx1 $ly1
        pin $net locali $lx0 $ly0 $lx1 $ly1 signal input
    }
    return 3
}

# nand2 / nor2 with two fingers per input in five sites.  Contacts c0..c4 at 0.26 + 0.44 k,
# gates at 0.48 (outer input), 0.92, 1.36 (inner input), 1.80 (outer input).  The series side
# (n for nand, p for nor) folds its stack about the output: rail c0, int, output c2, int, rail c4
# (no contacts at c1/c3); the parallel side has its rails at c0, c2, c4 and the output at c1, c3.
# The inner input is the one next to the output in the series stack (nand A, nor B, as in
# cg::nandnor).  The output bar (0.17 tall, 0.17 off the pads of the other level) lies on the
# level next to the series side (nand L, nor H); the
# inner input's gates share a poly bar with one contact at c2 on the other level; the outer
# input has a contact beside each of its gates on the bar's level, joined by met1 over the bar.
proc cg::nandnor2 {kind wn wp} {
    set cs {0.26 0.70 1.14 1.58 2.02}
    set go {0.48 1.80}; set gi {0.92 1.36}
    foreach t {ndiff pdiff} w [list $wn $wp] { diff $t 0.135 2.145 $w }
    if {$kind eq "nand"} {
        set par pdiff; set ser ndiff; set wpar $wp; set wser $wn; set inner A; set outer B
        set ybar {1.21 1.38}; set lvo L; set lvi H
    } else {
        set par ndiff; set ser pdiff; set wpar $wn; set wser $wp; set inner B; set outer A
        set ybar {1.64 1.81}; set lvo H; set lvi L
    }
    lassign $ybar yb0 yb1
    foreach c {0 2 4} { dcont $par [lindex $cs $c] $wpar 1 }
    foreach c {0 4} { dcont $ser [lindex $cs $c] $wser 1 }
    lassign [diff_y $par $wpar] py0 py1
    lassign [diff_y $ser $wser] sy0 sy1
    # output: the parallel side's c1/c3 and the series side's c2 run to the bar
    foreach c {1 3} {
        set x [lindex $cs $c]
        dcont $par $x $wpar 0
        if {$par eq "pdiff"} { li [expr {$x-0.085}] $yb0 [expr {$x+0.085}] [expr {$py0+0.12}] } else { li [expr {$x-0.085}] [expr {$py1-0.12}] [expr {$x+0.085}] $yb1 }
    }
    set x [lindex $cs 2]
    dcont $ser $x $wser 0
    if {$ser eq "ndiff"} { li [expr {$x-0.085}] [expr {$sy1-0.12}] [expr {$x+0.085}] $yb1 } else { li [expr {$x-0.085}] $yb0 [expr {$x+0.085}] [expr {$sy0+0.12}] }
    li [expr {[lindex $cs 1]-0.085}] $yb0 [expr {[lindex $cs 3]+0.085}] $yb1
    # Y reachable on the li1 track x = 0.72: c1's column widened to cover it across the other level
    lassign [expr {$lvi eq "H" ? {1.57 1.90} : {1.14 1.47}}] wy0 wy1
    li [expr {[lindex $cs 1]-0.085}] $wy0 0.805 $wy1
    pin Y locali [expr {[lindex $cs 1]-0.085}] $wy0 0.805 $wy1 signal output
    # gates, full height
    lassign [gate_n 0 0 $wn] gy0 -
    lassign [gate_p 0 0 $wp] - gy1
    foreach g [concat $go $gi] { gate $g 0.15 $gy0 $gy1 }
    # inner input: poly bar between its gates, contact at c2 (li pad 0.975-1.305 covers x 1.20)
    lassign [pcont [lindex $cs 2] $lvi] y0 y1
    rect poly [expr {[lindex $gi 0]-0.075}] [expr {$y0-0.05}] [expr {[lindex $gi 1]+0.075}] [expr {$y1+0.05}]
    li 0.975 [expr {$y0-0.08}] 1.305 [expr {$y1+0.08}]
    pin $inner locali 0.975 [expr {$y0-0.08}] 1.305 [expr {$y1+0.08}] signal input
    # outer input: a contact left of the left gate and right of the right gate, met1 between
    set mx {}
    foreach pcx [list [expr {[lindex $go 0]-0.12}] [expr {[lindex $go 1]+0.12}]] lx [list {0.155 0.445} {1.835 2.245}] {
        lassign [pcont $pcx $lvo] y0 y1
        set ly0 [expr {$y0-0.08}]; set ly1 [expr {$y1+0.08}]
        li [lindex $lx 0] $ly0 [lindex $lx 1] $ly1
        pin $outer locali [lindex $lx 0] $ly0 [lindex $lx 1] $ly1 signal input
        # the LEF pin is li1 only (template pin_layers) and the strap an obstruction there: the
        # pad reaches over the next met1 track away from the strap (1.665 above a pad at level
        # L, 1.295 below one at H), where a via pad keeps 0.14 from the strap
        set ya [expr {$lvo eq "L" ? 1.665 : 1.295}]
        li [lindex $lx 0] [expr {min($ly0, $ya-0.085)}] [lindex $lx 1] [expr {max($ly1, $ya+0.085)}]
        # mcon on the met1 track of the pad (1.295 / 1.665), not the cut's centre
        set ym [expr {0.185 + 0.37*round(($y0+$y1)/2.0/0.37 - 0.5)}]
        set xm [expr {([lindex $lx 0]+[lindex $lx 1])/2.0}]
        rect viali [expr {$xm-0.085}] [expr {$ym-0.085}] [expr {$xm+0.085}] [expr {$ym+0.085}]
        lappend mx $xm
    }
    # 0.23 tall (mcon enclosed 0.03 above and below, 0.06 at the ends): the met1 tracks 0.37 above
    # and below keep room for a via pad (0.14 off)
    rect metal1 [expr {[lindex $mx 0]-0.145}] [expr {$ym-0.115}] [expr {[lindex $mx 1]+0.145}] [expr {$ym+0.115}]
    return 5
}

# Tie cell in three sites: the n device (gate 0.48) and the p device (gate 0.92) sit side by side.
# n: S=VGND (0.26) D=nd (0.70);  p: S=VPWR (0.70) D=pd (1.14).  nd drives the p gate at level L,
# pd drives the n gate at level H.  tiehi: pin = pd (HI); tielo: pin = nd (LO).
proc cg::tie {pin wn wp} {
    diff ndiff 0.135 0.825 $wn
    diff pdiff 0.575 1.265 $wp
    dcont ndiff 0.26 $wn 1
    dcont pdiff 0.70 $wp 1
    col ndiff 0.70 $wn 1.38
    col pdiff 1.14 $wp 1.58
    lassign [gate_n 0 0 $wn] gy0 -
    lassign [gate_p 0 0 $wp] - gy1
    # n gate up to its contact at level H (cut 0.355-0.525, 1.65-1.82)
    gate 0.48 0.15 $gy0 1.87
    rect poly 0.255 1.60 0.585 1.87
    rect polycont 0.335 1.65 0.505 1.82
    li 0.255 1.58 1.225 1.90
    # p gate down to its contact at level L (cut 0.875-1.045, 1.17-1.34)
    gate 0.92 0.15 1.15 $gy1
    rect poly 0.795 1.15 1.125 1.42
    rect polycont 0.875 1.20 1.045 1.37
    li 0.615 1.20 1.125 1.38
    if {$pin eq "HI"} { pin HI locali 0.255 1.58 1.225 1.90 signal output
    } else { pin LO locali 0.615 1.20 1.125 1.38 signal output }
    return 3
}

# Decoupling capacitor: fingers of one wide n gate (to VPWR) and one wide p gate (to VGND).
# Contacts at 0.26 and every (L+0.28) um; n contacts are VGND, p contacts VPWR.
# Even contacts run VPWR down to level L (n-gate contacts); odd contacts run VGND up to level H.
proc cg::decap {nsites nf wn wp} {
    set W [expr {$nsites * $::tpl::site_width}]
    set L [expr {($W - 0.52)/$nf - 0.28}]
    set cs {}; for {set i 0} {$i <= $nf} {incr i} { lappend cs [expr {0.26 + $i*($L+0.28)}] }
    foreach t {ndiff pdiff} w [list $wn $wp] { diff $t 0.135 [expr {$W-0.135}] $w }
    set i 0
    foreach c $cs {
        if {$i % 2 == 0} { dcont ndiff $c $wn 1; col pdiff $c $wp 1.17 ; dcont pdiff $c $wp 1
        } else { dcont pdiff $c $wp 1; col ndiff $c $wn 1.82; dcont ndiff $c $wn 1 }
        incr i
    }
    lassign [gate_n 0 0 $wn] gy0 -
    lassign [gate_p 0 0 $wp] - gy1
    for {set i 0} {$i < $nf} {incr i} {
        set ca [lindex $cs $i]; set cb [lindex $cs [expr {$i+1}]]
        set g [expr {($ca+$cb)/2.0}]; set h [expr {$L/2.0}]
        rect poly [expr {$g-$h}] $gy0 [expr {$g+$h}] 1.39
        rect poly [expr {$g-$h}] 1.60 [expr {$g+$h}] $gy1
        # the n-gate contact leans to the even (VPWR) column, the p-gate contact to the odd (VGND) one
        set even_left [expr {$i % 2 == 0}]
        set xn [expr {$even_left ? $g-0.2 : $g+0.2}]
        set xp [expr {$even_left ? $g+0.2 : $g-0.2}]
        rect polycont [expr {$xn-0.085}] 1.17 [expr {$xn+0.085}] 1.34
        rect polycont [expr {$xp-0.085}] 1.65 [expr {$xp+0.085}] 1.82
        if {$even_left} {
            li [expr {$ca-0.085}] 1.17 [expr {$xn+0.165}] 1.34
            li [expr {$xp-0.165}] 1.65 [expr {$cb+0.085}] 1.82
        } else {
            li [expr {$xn-0.165}] 1.17 [expr {$cb+0.085}] 1.34
            li [expr {$ca-0.085}] 1.65 [expr {$xp+0.165}] 1.82
        }
    }
    return $nsites
}

# Tap cell: p+ tap under VGND, n+ tap under VPWR (inside the nwell), one site.
proc cg::tap {} {
    # taps sit inside the row (0.32 from its edge) so that stacked rows never bring a tap
    # next to another row's diffusion; cuts enclosed by 0.12 vertically (licon.7)
    rect psubdiff 0.135 0.32 0.345 0.73
    rect psubdiffcont 0.155 0.44 0.325 0.61
    li 0.155 0.0 0.325 0.69
    rect nsubdiff 0.135 2.60 0.345 3.01
    rect nsubdiffcont 0.155 2.72 0.325 2.89
    li 0.155 2.64 0.325 3.33
    return 1
}
