# stdgen: netlist-driven layout of multi-device row cells (storage cells), built on cellgen.
#
# A cell script names its devices column by column (left to right); stdgen reads the
# devices from the cell's schematic netlist, orients each device so that it shares its
# diffusion with its row neighbour where the nets allow (else the row breaks), assigns
# every multi-point net one horizontal met1 track and draws li1 stubs from contacts and
# poly pads to it.  The plan (um, on a half pitch of 0.24):
#   slot k at x = 0.26 + 0.24 k; contact slots and gate slots alternate (0.24 contact to
#   gate, 0.48 where the diffusion width changes, so the step keeps poly.4 from the
#   narrower gate);
#   met1 tracks T0..T6 at y = 0.555 + 0.37 i; n contacts reach their track from below,
#   p contacts from above, poly pads (li 0.17 x 0.33, poly 0.27 x 0.33) sit on their track
#   in the middle band (T2..T4, wherever they keep licon.14/licon.9/poly.4 from diffusion);
#   li1 shapes in neighbouring slots (0.24 apart, 0.07 sideways) keep li.3 vertically,
#   and two shapes of one net there that overlap by >= 0.17 are bridged into one;
#   pins: li1 pads (0.30 x 0.19, li.6) in a pin column with no diffusion, at an even slot
#   (0.02 off the li1 track x = 0.24 + 0.48 m, widened to cover it), one per pin net on its
#   track; the slot after a pin column stays empty, as the pad reaches 0.195 into it.  The LEF
#   carries a pin on li1 only (the template's pin_layers; flow/lef_pins.tcl writes the rest of
#   its net as OBS), so the router cannot land on the pin's own met1 track: each pin also has an
#   access track, a second pad in its column joined to the first by li, where the via pad the
#   router drops (an mcon's met1, 0.29 x 0.23) keeps met1.2 from every other met1 of the cell.
# The track assignment is a backtracking search; it fails with the conflicting slot
# named, and the cell script then changes its column order.
namespace eval sg {
    variable X0 0.26
    variable DX 0.24
    variable TY {0.555 0.925 1.295 1.665 2.035 2.405 2.775}
    variable LIS 0.17        ;# li.3
    variable narrow_ 0
    variable exact_ 0
}

proc sg::X {k} { variable X0; variable DX; return [expr {$X0 + $DX*$k}] }
proc sg::Y {t} { variable TY; return [lindex $TY $t] }

# Devices of the cell's schematic: dict name -> {type d g s w l}; ports: dict net -> I/O/B.
# xschem writes the netlist here (cwd is build/lib/<cell>) so that the layout depends on the
# schematic alone, whichever make step runs first.
proc sg::read_netlist {cell} {
    set sch [file normalize ../../../cells/$cell/$cell.sch]
    if {![file exists $sch]} { error "$sch: no schematic" }
    set out .stdgen_$cell.spice
    file delete -force $out
    catch {exec xschem -n -s -q -x --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl "set lvs_netlist 1; set top_subckt 1" -o [pwd] -N $out $sch >/dev/null 2>@1}
    if {![file exists $out]} { error "$sch: xschem wrote no netlist" }
    set fh [open $out]; set text [read $fh]; close $fh
    file delete -force $out
    if {[string match "*IS MISSING*" $text]} { error "$sch: a symbol is missing" }
    regsub -all {\n\+} $text " " text
    set devs [dict create]; set ports [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[lindex $toks 0] eq "*.PININFO"} {
            foreach p [lrange $toks 1 end] { lassign [split $p :] n d; dict set ports $n $d }
        }
        if {[string match X* [lindex $toks 0]]} {
            lassign $toks name d g s b model
            set w ""; set l ""
            foreach t [lrange $toks 6 end] {
                regexp {^W=(.*)$} $t -> w; regexp {^L=(.*)$} $t -> l
            }
            set type [expr {[string match *nfet* $model] ? "n" : "p"}]
            dict set devs [string range $name 1 end] [list $type $d $g $s $w $l]
        }
    }
    return [list $devs $ports]
}

# ---------------------------------------------------------------------------------------
# Placement.  cols: list of columns; a column is {ndev pdev} ("-" for none), "|" (break
# both rows) or {pin net ...} (a pin column).  Returns the placement dict.
proc sg::place {devs cols} {
    set used {}
    set gates {}      ;# list {slot row dev gatenet}
    set conts {}      ;# dict "row,slot" -> net
    set diffs {}      ;# list {row x0slot x1slot w gslot}  (contact slots at both ends)
    set pins {}       ;# list {slot net}
    set next 0        ;# first free slot
    foreach row {n p} { set lc($row) ""; set ln($row) ""; set lw($row) 0; set lg($row) -9; set minleft($row) 0 }
    set ncols [llength $cols]
    for {set ci 0} {$ci < $ncols} {incr ci} {
        set col [lindex $cols $ci]
        if {$col eq "|"} {
            # a new run starts 0.72 after the last contact (diff spacing 0.27)
            foreach row {n p} { if {$lc($row) ne ""} { set minleft($row) [expr {$lc($row)+3}] }; set lc($row) "" }
            continue
        }
        if {[lindex $col 0] eq "pin"} {
            set s $next
            foreach row {n p} { if {$lc($row) ne ""} { set s [expr {max($s, $lc($row)+2)}] } }
            if {$s % 2} { incr s }
            foreach net [lrange $col 1 end] { lappend pins [list $s $net] }
            foreach row {n p} { set lc($row) "" }
            set next [expr {$s + 2}]
            continue
        }
        lassign $col dn dp
        # per row: orientation (left right) and left contact slot
        set g $next
        set plan {}
        foreach row {n p} dev [list $dn $dp] {
            if {$dev eq "-"} continue
            # "~dev": a new run starts with the drain on the left (default: the lookahead's choice)
            set force ""
            if {[string index $dev 0] eq "~"} { set force ds; set dev [string range $dev 1 end] }
            if {![dict exists $devs $dev]} { error "device $dev not in the netlist" }
            if {$dev in $used} { error "device $dev placed twice" }
            lappend used $dev
            lassign [dict get $devs $dev] type d gn s w
            if {$type ne $row} { error "device $dev is not a ${row}fet" }
            set share ""
            if {$lc($row) ne ""} {
                if {$s eq $ln($row)} { set share [list $s $d] } elseif {$d eq $ln($row)} { set share [list $d $s] }
            }
            if {$share ne ""} {
                set left $lc($row)
                # diffusion width changes at this contact: the narrower gate keeps 0.48 off it
                if {$w < $lw($row) - 1e-9} { set gmin [expr {$left+2}] } else { set gmin [expr {$left+1}] }
                if {$w > $lw($row) + 1e-9 && $left == $lg($row)+1} {
                    # the previous (narrower) gate is 0.24 off the contact: move the contact right
                    set left [expr {$lg($row)+2}]
                    dict set conts $row,$lc($row) "-moved"
                    set gmin [expr {$left+1}]
                    set lcmoved($row) 1
                }
                set g [expr {max($g, $gmin)}]
                lappend plan [list $row $dev $share $left $w $gn 1]
            } else {
                # new run: orient so the right net is the next device's net in this row, if any
                set nextdev ""
                for {set cj [expr {$ci+1}]} {$cj < $ncols} {incr cj} {
                    set cc [lindex $cols $cj]
                    if {$cc eq "|" || [lindex $cc 0] eq "pin"} break
                    set nd [lindex $cc [expr {$row eq "n" ? 0 : 1}]]
                    if {$nd ne "-"} { set nextdev [string trimleft $nd ~]; break }
                }
                set or [list $s $d]
                if {$nextdev ne ""} {
                    lassign [dict get $devs $nextdev] - d2 - s2
                    if {$s in [list $d2 $s2] && $d ni [list $d2 $s2]} { set or [list $d $s] }
                }
                if {$force eq "ds"} { set or [list $d $s] }
                set left [expr {max($next, $minleft($row))}]
                if {$lc($row) ne ""} { set left [expr {max($left, $lc($row)+3)}] }
                set g [expr {max($g, $left+1)}]
                lappend plan [list $row $dev $or $left $w $gn 0]
            }
        }
        # gate slot g fixed; contacts
        foreach p $plan {
            lassign $p row dev or left w gn shared
            if {!$shared} { set left [expr {$g-1}] }
            if {[info exists lcmoved($row)]} {
                # the moved contact: the previous device's diffusion grows to it
                unset lcmoved($row)
                set last [lindex $diffs $lastd($row)]
                lset diffs $lastd($row) 2 $left
            }
            lassign $or a b
            dict set conts $row,$left $a
            set right [expr {$g+1}]
            dict set conts $row,$right $b
            lappend diffs [list $row $left $right $w $g $dev]
            set lastd($row) [expr {[llength $diffs]-1}]
            lappend gates [list $g $row $dev $gn]
            set lc($row) $right; set ln($row) $b; set lw($row) $w; set lg($row) $g
        }
        set next [expr {$g+2}]
    }
    # contacts that moved leave no contact behind
    foreach k [dict keys $conts] { if {[dict get $conts $k] eq "-moved"} { dict unset conts $k } }
    set left [lsort [dict keys $devs]]
    foreach u $used { set left [lsearch -all -inline -not -exact $left $u] }
    if {[llength $left]} { error "devices not placed: $left" }
    set last 0
    foreach k [dict keys $conts] { set last [expr {max($last, [lindex [split $k ,] 1])}] }
    foreach p $pins { set last [expr {max($last, [lindex $p 0])}] }
    return [dict create gates $gates conts $conts diffs $diffs pins $pins last $last]
}

# ---------------------------------------------------------------------------------------
# Geometry helpers (um).
proc sg::diff_rect {d} {
    lassign $d row l r w
    set x0 [expr {[X $l]-0.125}]; set x1 [expr {[X $r]+0.125}]
    if {$row eq "n"} { return [list $x0 0.27 $x1 [expr {0.27+$w}]] }
    return [list $x0 [expr {3.06-$w}] $x1 3.06]
}
# contact cut y range at a contact of the given row and diffusion width
proc sg::cut_y {row w {net ""}} {
    # {exact} cells: a rail contact is one cut at the rail end, so its li leaves the tracks
    # T1..T5 to the gate pads beside it
    if {$::sg::exact_ && $net in {VGND VPWR}} {
        if {$row eq "n"} { return {0.365 0.535} }
        return {2.795 2.965}
    }
    if {$row eq "n"} { return [list 0.365 [expr {min(0.27+$w-0.12, 0.88)}]] }
    return [list [expr {max(3.06-$w+0.12, 2.45)}] 2.965]
}
# max-norm distance between rectangles
proc sg::rgap {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    return [expr {max($bx0-$ax1, $ax0-$bx1, $by0-$ay1, $ay0-$by1)}]
}

# ---------------------------------------------------------------------------------------
# Terminals and li items.
# Builds, from a placement: terms(net) = list of {slot kind} with kind nc/pc (diffusion
# contact), gn/gp/gc (gate pad: n, p, common), pin; contact widths.
proc sg::terminals {pl} {
    set terms [dict create]
    set cw [dict create]
    dict for {k net} [dict get $pl conts] {
        lassign [split $k ,] row s
        set w 0
        foreach d [dict get $pl diffs] {
            if {[lindex $d 0] eq $row && ([lindex $d 1] == $s || [lindex $d 2] == $s)} { set w [expr {max($w, [lindex $d 3])}] }
        }
        dict set cw $row,$s $w
        dict lappend terms $net [list $s ${row}c]
    }
    # gates: common when the n and p gate of a slot are one net
    set bys [dict create]
    foreach g [dict get $pl gates] { lassign $g s row dev net; dict set bys $s $row $net }
    set ::sg::split_ [dict create]
    dict for {s rn} $bys {
        if {[dict exists $rn n] && [dict exists $rn p] && [dict get $rn n] eq [dict get $rn p]} {
            dict lappend terms [dict get $rn n] [list $s gc]
        } else {
            if {[dict size $rn] == 2} { dict set ::sg::split_ $s 1 }
            dict for {row net} $rn { dict lappend terms $net [list $s g$row] }
        }
    }
    foreach p [dict get $pl pins] { lassign $p s net; dict lappend terms $net [list $s pin] }
    # internal series nodes: two diffusion ends in one contact slot, nothing else -> no contact
    set drop {}
    dict for {net tl} $terms {
        set slots [lsort -unique [lmap t $tl {lindex $t 0}]]
        set kinds [lsort -unique [lmap t $tl {lindex $t 1}]]
        if {$net ni {VGND VPWR} && [llength $slots] == 1 && [llength $kinds] == 1 && $kinds in {nc pc}} {
            lappend drop $net
        }
    }
    foreach net $drop { dict unset terms $net }
    set ::sg::conts_ [dict get $pl conts]; set ::sg::cw_ $cw; set ::sg::drop_ $drop
    return [list $terms $cw $drop]
}

# li items of a net for track t ("" = no track): list {slot y0 y1 mcon pads}, pads a list
# of {kind level} of the gate pads in the item (for the poly order of a split gate).
# ta: a pin net's access track (its pin item reaches over it too), "" for none.
proc sg::net_items {net tl t cw diffs {ta ""}} {
    set items {}
    set byslot [dict create]
    foreach term $tl { lassign $term s k; dict lappend byslot $s $k }
    dict for {s ks} $byslot {
        set its {}; set pads {}
        foreach k $ks {
            switch -- $k {
                nc {
                    lassign [cut_y n [dict get $cw n,$s] $net] c0 c1
                    set y0 [expr {$c0-0.08}]; set y1 [expr {$c1+0.08}]
                    if {$net eq "VGND"} { set y0 0.0 }
                    if {$t ne ""} { set y1 [expr {max($y1, [Y $t]+0.085)}] }
                    lappend its [list $y0 $y1]
                }
                pc {
                    lassign [cut_y p [dict get $cw p,$s] $net] c0 c1
                    set y0 [expr {$c0-0.08}]; set y1 [expr {$c1+0.08}]
                    if {$net eq "VPWR"} { set y1 3.33 }
                    if {$t ne ""} { set y0 [expr {min($y0, [Y $t]-0.085)}] }
                    lappend its [list $y0 $y1]
                }
                gn - gp - gc {
                    set lv [pad_level $k $s $t $diffs]
                    if {$lv eq ""} { return "" }
                    lappend pads [list $k $lv]
                    set y [YL $lv]
                    lappend its [list [expr {min($y-0.165, [Y $t]-0.085)}] [expr {max($y+0.165, [Y $t]+0.085)}]]
                }
                pin {
                    set y0 [expr {[Y $t]-0.095}]; set y1 [expr {[Y $t]+0.095}]
                    if {$ta ne ""} { set y0 [expr {min($y0, [Y $ta]-0.095)}]; set y1 [expr {max($y1, [Y $ta]+0.095)}] }
                    lappend its [list $y0 $y1]
                }
            }
        }
        # one net's shapes in one slot: n and p contact of one net join through the middle
        set y0 [tcl::mathfunc::min {*}[lmap i $its {lindex $i 0}]]
        set y1 [tcl::mathfunc::max {*}[lmap i $its {lindex $i 1}]]
        lappend items [list $s $y0 $y1 [expr {$t ne "" && $net ni {VGND VPWR}}] $pads]
    }
    return $items
}

# Level of the poly pad of a gate terminal of kind k at slot s for a net on track t, in
# half-track steps (YL): the middle-band levels (the tracks T2..T4) nearest the net's track
# first, then the half levels and the levels next to the band, wherever the pad keeps off
# the diffusions; "" when none fits.  A split gate (n and p gate of one slot on two nets)
# stacks its n pad at least 3 half steps (0.555: poly 0.33 + poly.2 0.21) below its p pad,
# so the fitting levels are split at their middle: n pads below, p pads 3 steps above.
proc sg::pad_level {k s t diffs} {
    set pref [expr {2*min(max($t, 2), 4)}]
    set byd [list apply {{p a b} {expr {abs($a-$p) - abs($b-$p)}}}]
    set c0 [lsort -command [list {*}$byd $pref] {4 6 8}]
    set c1 [lsort -command [list {*}$byd [expr {2*$t}]] {3 5 7 2 9 10}]
    set fit {}
    foreach lv [concat $c0 $c1] { if {[pad_fits $s $lv $diffs]} { lappend fit $lv } }
    if {![llength $fit]} { return "" }
    if {$k in {gn gp} && [dict exists $::sg::split_ $s]} {
        set lo [tcl::mathfunc::min {*}$fit]; set hi [tcl::mathfunc::max {*}$fit]
        # split the fitting range so that any n level and any p level keep the 3 steps
        set nmax [expr {($lo + $hi - 3) / 2}]
        if {$k eq "gn"} { set fit [lmap l $fit { if {$l <= $nmax} { set l } else continue }]
        } else { set fit [lmap l $fit { if {$l >= $nmax+3} { set l } else continue }] }
    }
    return [lindex $fit 0]
}
proc sg::YL {lv} { return [expr {0.555 + 0.185*$lv}] }

# Does a poly pad at slot s, level lv keep poly.4, licon.14 and licon.9 from every diffusion?
proc sg::pad_fits {s lv diffs} {
    set x [X $s]; set y [YL $lv]
    set poly [list [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]]
    set pc [list [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]]
    foreach d $diffs {
        set r [diff_rect $d]
        if {[rgap $poly $r] < 0.075 - 1e-9} { return 0 }
        set need [expr {[lindex $d 0] eq "p" ? 0.235 : 0.19}]
        if {[rgap $pc $r] < $need - 1e-9} { return 0 }
    }
    # {exact} cells: the pad's li keeps li.3 from the contacts' li in the neighbouring slots
    if {$::sg::exact_} {
        foreach s2 [list [expr {$s-1}] [expr {$s+1}]] {
            foreach row {n p} {
                if {![dict exists $::sg::conts_ $row,$s2]} continue
                set net [dict get $::sg::conts_ $row,$s2]
                if {$net in $::sg::drop_} continue
                lassign [cut_y $row [dict get $::sg::cw_ $row,$s2] $net] c0 c1
                if {max($c0-0.08-($y+0.165), $y-0.165-($c1+0.08)) < 0.17 - 1e-9} { return 0 }
            }
        }
    }
    return 1
}

# Conflict between two li items of nets a and b (slots s, s' with |s-s'| <= 1)?
proc sg::conflict {a ia b ib} {
    variable LIS
    lassign $ia s1 y01 y11 - p1; lassign $ib s2 y02 y12 - p2
    set ds [expr {abs($s1-$s2)}]
    if {$ds > 1} { return 0 }
    # a split gate: the n pad two levels (0.74) below the p pad keeps the poly apart
    if {$ds == 0} {
        foreach q1 $p1 {
            foreach q2 $p2 {
                lassign $q1 k1 l1; lassign $q2 k2 l2
                if {$k1 eq "gn" && $k2 eq "gp" && $l2 - $l1 < 3} { return 1 }
                if {$k1 eq "gp" && $k2 eq "gn" && $l1 - $l2 < 3} { return 1 }
            }
        }
    }
    set gap [expr {max($y02-$y11, $y01-$y12)}]
    if {$gap >= $LIS - 1e-9} { return 0 }
    if {$a eq $b && $ds == 1 && -$gap >= $LIS - 1e-9} { return 0 }   ;# bridged
    return 1
}

# ---------------------------------------------------------------------------------------
# Track assignment: backtracking over nets in order of their leftmost slot.
proc sg::assign {pl terms cw {met2 {}}} {
    variable solve_nodes 0
    set diffs [dict get $pl diffs]
    set fixed {}     ;# nets without track: rails and single-slot nets
    set tracked {}
    dict for {net tl} $terms {
        set slots [lsort -unique -integer [lmap t $tl {lindex $t 0}]]
        set kinds [lmap t $tl {lindex $t 1}]
        if {$net in {VGND VPWR} || ([llength $slots] == 1 && [lsearch -regexp $kinds {^(g.|pin)$}] < 0)} {
            lappend fixed $net
        } else {
            lappend tracked [list $net [lindex $slots 0] [lindex $slots end]]
        }
    }
    set occ [dict create]    ;# slot -> list of {net item}
    foreach net $fixed {
        foreach it [net_items $net [dict get $terms $net] "" $cw $diffs] {
            dict lappend occ [lindex $it 0] [list $net $it]
        }
    }
    # fixed items must already be clean
    dict for {s l} $occ {
        foreach e $l {
            foreach s2 [list [expr {$s-1}] $s] {
                if {![dict exists $occ $s2]} continue
                foreach e2 [dict get $occ $s2] {
                    if {$e2 eq $e} continue
                    if {[conflict [lindex $e 0] [lindex $e 1] [lindex $e2 0] [lindex $e2 1]]} {
                        error "fixed shapes of [lindex $e 0] and [lindex $e2 0] collide at slot $s"
                    }
                }
            }
        }
    }
    set tracked [lsort -integer -index 1 $tracked]
    # the met2 nets (long, few choices) first
    set tracked [concat [lmap x $tracked { if {[lindex $x 0] in $met2} { set x } else continue }] \
                        [lmap x $tracked { if {[lindex $x 0] ni $met2} { set x } else continue }]]
    # candidate tracks per net (gate pads legal)
    set cands {}
    foreach tn $tracked {
        lassign $tn net lo hi
        set c {}
        # {met2 net ...} of the cell: met2 only; {met2 *}: every net may take met2 after met1
        set layers [expr {$net in $met2 ? "m2" : ("*" in $met2 ? "m1 m2" : "m1")}]
        # a pin net: each track with each access track, the nearest first
        set ps [lmap term [dict get $terms $net] { expr {[lindex $term 1] eq "pin" ? [lindex $term 0] : [continue]} }]
        if {[llength $ps] > 1} { error "net $net: pins in more than one column (slots $ps)" }
        foreach layer $layers {
            foreach t {0 1 2 3 4 5 6} {
                if {[net_items $net [dict get $terms $net] $t $cw $diffs] eq ""} continue
                if {![llength $ps]} { lappend c [list $layer $t "" ""]; continue }
                set tas [lsort -integer -command [list apply {{t a b} {expr {abs($a-$t) == abs($b-$t) ? $a-$b : abs($a-$t)-abs($b-$t)}}} $t] {0 1 2 3 4 5 6}]
                foreach ta $tas { if {$ta != $t} { lappend c [list $layer $t $ta [lindex $ps 0]] } }
            }
        }
        if {![llength $c]} { error "net $net: no track where its gate pads fit" }
        lappend cands $c
    }
    variable best -1
    variable bestfail ""
    variable bestli {}
    set ::sg::diffs_ $diffs
    if {$::sg::exact_} { return [csp $tracked $cands $terms $cw $occ] }
    set res [solve $tracked $cands $terms $cw 0 {} $occ]
    if {$res eq "FAIL"} { error "no track assignment (deepest: [lindex $tracked [expr {$best+1}] 0] after $best nets; $bestfail)" }
    return $res
}

# Slots of a net's mcons: one per group of li items bridged across neighbouring slots.
proc sg::via_slots {its} {
    variable LIS
    set vs {}; set prev ""
    foreach it [lsort -integer -index 0 $its] {
        lassign $it s y0 y1
        set bridged 0
        if {$prev ne ""} {
            lassign $prev ps py0 py1
            if {$ps == $s-1 && min($y1,$py1) - max($y0,$py0) >= $LIS - 1e-9} { set bridged 1 }
        }
        if {!$bridged} { lappend vs $s }
        set prev $it
    }
    return $vs
}

# Routing shapes of a net as assigned, v = {layer t lo hi vias acc} (acc: {access-track slot} of
# a pin net, else empty): met1 pieces {t lo hi kind},
# kind w (a met1 net's track: 0.23 high, or 0.14 between 0.23 mcon pads, kind m, in a cell
# with met2 nets) or l (a met2 net's landing pad, 0.26 high for via1's 0.055 enclosure).
proc sg::m1_pieces {v} {
    lassign $v layer t lo hi vias acc
    if {$layer eq "m1"} {
        set ps [list [list $t $lo $hi w]]
        if {$::sg::narrow_} { foreach s $vias { lappend ps [list $t $s $s m] } }
    } else {
        set ps [lmap s $vias { list $t $s $s l }]
    }
    # a pin's access: the router's via pad, 0.23 high like a wide track
    foreach a $acc { lassign $a ta s; lappend ps [list $ta $s $s w] }
    return $ps
}
# Do two routed nets collide on met1 or met2?  met1: one track keeps 2 slots between pieces
# (0.145 segment ends, 0.165 pad ends, met1.2 0.14).  A landing pad is 0.125 from a 0.23
# piece of the next track: there the next track keeps its slot +-1 free of 0.23 pieces (all
# of a wide track; the mcon pads of a narrow one, whose 0.14 wire passes 0.17 off).  met2
# (wires 0.14, pads 0.26 x 0.32 at the vias): one track keeps 2 slots between wires; on
# neighbouring tracks two pads keep 2 slots apart (a wire passes a pad 0.17 off).
proc sg::route_conflict {va vb} {
    foreach a [m1_pieces $va] {
        lassign $a ta la ha ka
        foreach b [m1_pieces $vb] {
            lassign $b tb lb hb kb
            if {$la > $hb+1 || $lb > $ha+1} continue
            if {$ta == $tb} { return "met1" }
            if {abs($ta-$tb) != 1} continue
            if {$ka eq "l" && ($kb in {l m} || ($kb eq "w" && !$::sg::narrow_))} { return "met1 pad" }
            if {$kb eq "l" && ($ka in {l m} || ($ka eq "w" && !$::sg::narrow_))} { return "met1 pad" }
        }
    }
    lassign $va la ta loa hia via; lassign $vb lb tb lob hib vib
    if {$la eq "m2" && $lb eq "m2"} {
        if {$ta == $tb && $loa <= $hib+1 && $lob <= $hia+1} { return "met2" }
        if {abs($ta-$tb) == 1} {
            foreach s1 $via { foreach s2 $vib { if {abs($s1-$s2) <= 1} { return "met2 pad" } } }
        }
    }
    return ""
}

# The route of a net on a candidate (layer, track t, access track ta at pin slot ps).
proc sg::route_of {layer t lo hi its ta ps} {
    set vias [via_slots $its]
    set acc [expr {$ta eq "" ? {} : [list [list $ta $ps]]}]
    if {$layer eq "m1"} { return [list m1 $t $lo $hi $vias $acc] }
    return [list m2 $t [lindex $vias 0] [lindex $vias end] $vias $acc]
}

proc sg::solve {tracked cands terms cw i asg occ} {
    upvar #0 ::sg::diffs_ diffs
    variable solve_nodes; variable best; variable bestfail; variable bestli
    if {[incr solve_nodes] > 200000} { return FAIL }
    if {$i >= [llength $tracked]} { return $asg }
    lassign [lindex $tracked $i] net lo hi
    set tl [dict get $terms $net]
    foreach cand [lindex $cands $i] {
        lassign $cand layer t ta ps
        set ok 1
        set its [net_items $net $tl $t $cw $diffs $ta]
        set v [route_of $layer $t $lo $hi $its $ta $ps]
        dict for {n2 v2} $asg {
            set c [route_conflict $v $v2]
            if {$c ne ""} { set ok 0; set why "$c $net/$n2 $layer T$t"; break }
        }
        if {!$ok} { if {$i > $best} { set best $i; set bestfail $why }; if {[info exists ::env(SGDEBUG)]} { puts "  [string repeat . $i]$why" }; continue }
        foreach it $its {
            set s [lindex $it 0]
            foreach s2 [list [expr {$s-1}] $s [expr {$s+1}]] {
                if {![dict exists $occ $s2]} continue
                foreach e [dict get $occ $s2] {
                    if {[conflict $net $it [lindex $e 0] [lindex $e 1]]} {
                        set ok 0; set why "li $net/[lindex $e 0] slot $s T$t"
                        if {$s2 != $s} { set lipair [expr {min($s,$s2)}] }
                        break
                    }
                }
                if {!$ok} break
            }
            if {!$ok} break
        }
        if {!$ok} {
            if {$i > $best} { set best $i; set bestfail $why; set bestli {} }
            if {$i == $best && [info exists lipair]} { dict incr bestli $lipair; unset lipair }
            if {[info exists ::env(SGDEBUG)]} { puts "  [string repeat . $i]$why" }
            continue
        }
        set occ2 $occ
        foreach it $its { dict lappend occ2 [lindex $it 0] [list $net $it] }
        set r [solve $tracked $cands $terms $cw [expr {$i+1}] [dict replace $asg $net $v] $occ2]
        if {$r ne "FAIL"} { return $r }
    }
    return FAIL
}

# Track assignment as a constraint search (cells with {exact}): every candidate of every net
# is drawn up front, the net with the fewest candidates left goes next, and each choice
# strikes the candidates of the other nets it collides with (forward checking).  On failure
# bestli counts, per slot pair, the li collisions between neighbouring slots that emptied a
# net's candidates (where an extra slot would help).
proc sg::csp {tracked cands terms cw occ} {
    upvar #0 ::sg::diffs_ diffs
    variable solve_nodes 0
    variable bestli {}
    variable cinfo; array unset cinfo
    variable span; array unset span
    set doms [dict create]
    foreach tn $tracked c $cands {
        lassign $tn net lo hi
        set span($net) [list $lo $hi]
        set ok {}
        set k 0
        foreach cand $c {
            lassign $cand layer t ta ps
            set its [net_items $net [dict get $terms $net] $t $cw $diffs $ta]
            set v [route_of $layer $t $lo $hi $its $ta $ps]
            set bad 0
            foreach it $its {
                set s [lindex $it 0]
                foreach s2 [list [expr {$s-1}] $s [expr {$s+1}]] {
                    if {![dict exists $occ $s2]} continue
                    foreach e [dict get $occ $s2] {
                        if {[conflict $net $it [lindex $e 0] [lindex $e 1]]} {
                            set bad 1
                            if {[info exists ::env(SGDEBUG)]} { puts "  $net $layer T$t: fixed [lindex $e 0] at slot $s2 (item $it)" }
                        }
                    }
                }
            }
            if {!$bad} { set cinfo($net,$k) [list $v $its]; lappend ok $k }
            incr k
        }
        if {![llength $ok]} { error "net $net: every track collides with the rails' shapes" }
        dict set doms $net $ok
        if {[info exists ::env(SGDEBUG)]} { puts "  domain $net: [lmap k $ok {lindex $cinfo($net,$k) 0 0}][lmap k $ok {lindex $cinfo($net,$k) 0 1}] span $lo..$hi" }
    }
    set res [csp_step $doms {}]
    if {$res eq "FAIL"} { error "no track assignment (constraint search, $solve_nodes nodes)" }
    return $res
}
# Collision of candidate a of net n with candidate b of net m: "" or the reason; li
# collisions between neighbouring slots set ::sg::lipair_.
proc sg::cand_conflict {n a m b} {
    variable cinfo; variable span
    lassign $span($n) l1 h1; lassign $span($m) l2 h2
    if {$l1 > $h2+2 || $l2 > $h1+2} { return "" }
    lassign $cinfo($n,$a) va itsa; lassign $cinfo($m,$b) vb itsb
    set r [route_conflict $va $vb]
    if {$r ne ""} { return $r }
    foreach ia $itsa {
        set sa [lindex $ia 0]
        foreach ib $itsb {
            set sb [lindex $ib 0]
            if {abs($sa-$sb) > 1} continue
            if {[conflict $n $ia $m $ib]} {
                if {$sa != $sb} { set ::sg::lipair_ [expr {min($sa,$sb)}] }
                return li
            }
        }
    }
    return ""
}
proc sg::csp_step {doms asg} {
    variable solve_nodes; variable bestli; variable cinfo; variable span
    if {[incr solve_nodes] > 20000} { return FAIL }
    if {![dict size $doms]} { return $asg }
    # fewest candidates first, the longer net on a tie
    set pick ""; set pn 1e9; set pw -1
    dict for {n d} $doms {
        lassign $span($n) lo hi
        if {[llength $d] < $pn || ([llength $d] == $pn && $hi-$lo > $pw)} { set pick $n; set pn [llength $d]; set pw [expr {$hi-$lo}] }
    }
    set rest [dict remove $doms $pick]
    foreach a [dict get $doms $pick] {
        set nd [dict create]
        set dead 0
        dict for {m d} $rest {
            set keep {}
            set pairs {}
            foreach b $d {
                unset -nocomplain ::sg::lipair_
                if {[cand_conflict $pick $a $m $b] eq ""} { lappend keep $b } elseif {[info exists ::sg::lipair_]} { lappend pairs $::sg::lipair_ }
            }
            if {![llength $keep]} {
                set dead 1; foreach p $pairs { dict incr bestli $p }
                if {[info exists ::env(SGDEBUG)]} {
                    puts "  [dict size $asg] $pick [lindex $cinfo($pick,$a) 0 0 0][lindex $cinfo($pick,$a) 0 1] wipes $m: [lmap b $d {list [lindex $cinfo($m,$b) 0 0][lindex $cinfo($m,$b) 0 1] [cand_conflict $pick $a $m $b]}] $pairs"
                }
                break
            }
            dict set nd $m $keep
        }
        if {$dead} continue
        set r [csp_step $nd [dict replace $asg $pick [lindex $cinfo($pick,$a) 0]]]
        if {$r ne "FAIL"} { return $r }
    }
    return FAIL
}

# ---------------------------------------------------------------------------------------
# Drawing.
proc sg::draw {pl terms cw asg drop ports} {
    set diffs [dict get $pl diffs]
    # diffusion
    foreach d $diffs {
        lassign [diff_rect $d] x0 y0 x1 y1
        cg::rect [expr {[lindex $d 0] eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
    }
    # gates: poly over the diffusion of the device, on to its pad or across the row
    set bys [dict create]
    foreach g [dict get $pl gates] { lassign $g s row dev net; dict set bys $s $row [list $dev $net] }
    set wof [dict create]
    foreach d $diffs { dict set wof [lindex $d 5] [lindex $d 3] }
    dict for {s rn} $bys {
        set x [X $s]
        foreach row {n p} {
            if {![dict exists $rn $row]} continue
            lassign [dict get $rn $row] dev net
            set w [dict get $wof $dev]
            set t [lindex [dict get $asg $net] 1]
            set y [YL [pad_level g$row $s $t $diffs]]
            if {$row eq "n"} { cg::gate $x 0.15 0.14 [expr {max($y+0.165, 0.27+$w+0.13)}]
            } else { cg::gate $x 0.15 [expr {min($y-0.165, 3.06-$w-0.13)}] 3.19 }
        }
    }
    # li items, bridges, mcons
    set all {}
    dict for {net tl} $terms {
        set t [expr {[dict exists $asg $net] ? [lindex [dict get $asg $net] 1] : ""}]
        set ta [expr {[dict exists $asg $net] ? [lindex [dict get $asg $net] 5 0 0] : ""}]
        foreach it [net_items $net $tl $t $cw $diffs $ta] { lappend all [list $net $it $t] }
    }
    set mcons {}
    foreach e $all {
        lassign $e net it t
        lassign $it s y0 y1 m
        set x [X $s]
        cg::li [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    }
    # bridges between a net's shapes in neighbouring slots; one mcon per joined group
    set grp [dict create]
    foreach e $all {
        lassign $e net it t
        lassign $it s y0 y1 m
        foreach e2 $all {
            lassign $e2 net2 it2
            lassign $it2 s2 y02 y12
            if {$net2 ne $net || $s2 != $s+1} continue
            set o0 [expr {max($y0,$y02)}]; set o1 [expr {min($y1,$y12)}]
            if {$o1 - $o0 >= 0.17 - 1e-9} {
                cg::li [X $s] $o0 [X $s2] $o1
                dict set grp $net,$s2 1
            }
        }
    }
    foreach e $all {
        lassign $e net it t
        lassign $it s y0 y1 m
        if {!$m || [dict exists $grp $net,$s]} continue
        set x [X $s]; set y [Y $t]
        cg::rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    # diffusion contacts
    dict for {k net} [dict get $pl conts] {
        if {$net in $drop} continue
        lassign [split $k ,] row s
        lassign [cut_y $row [dict get $cw $k] $net] c0 c1
        set x [X $s]
        cg::rect [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x-0.085}] $c0 [expr {$x+0.085}] $c1
    }
    # poly pads
    dict for {net tl} $terms {
        foreach term $tl {
            lassign $term s k
            if {$k ni {gn gp gc}} continue
            set x [X $s]; set y [YL [pad_level $k $s [lindex [dict get $asg $net] 1] $diffs]]
            cg::rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
            cg::rect polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        }
    }
    # met1 tracks, labelled with the net name (signal pins get their port on the li pad);
    # a met2 net: met1 landing pad + via1 over each mcon, a met2 wire between its vias
    dict for {net v} $asg {
        lassign $v layer t lo hi vias
        set y [Y $t]
        if {$layer eq "m1" && !$::sg::narrow_} {
            cg::rect metal1 [expr {[X $lo]-0.145}] [expr {$y-0.115}] [expr {[X $hi]+0.145}] [expr {$y+0.115}]
            continue
        }
        if {$layer eq "m1"} {
            cg::rect metal1 [expr {[X $lo]-0.145}] [expr {$y-0.07}] [expr {[X $hi]+0.145}] [expr {$y+0.07}]
            foreach s $vias { cg::rect metal1 [expr {[X $s]-0.145}] [expr {$y-0.115}] [expr {[X $s]+0.145}] [expr {$y+0.115}] }
            continue
        }
        foreach s $vias {
            set x [X $s]
            cg::rect metal1 [expr {$x-0.165}] [expr {$y-0.13}] [expr {$x+0.165}] [expr {$y+0.13}]
            cg::rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
            cg::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        }
        if {$hi > $lo} { cg::rect metal2 [expr {[X $lo]-0.16}] [expr {$y-0.07}] [expr {[X $hi]+0.16}] [expr {$y+0.07}] }
    }
    foreach p [dict get $pl pins] {
        lassign $p s net
        set x [X $s]; set y [Y [lindex [dict get $asg $net] 1]]
        set r [list [expr {$x-0.105}] [expr {$y-0.095}] [expr {$x+0.195}] [expr {$y+0.095}]]
        cg::li {*}$r
        # the pad again on the pin's access track, joined to it by the pin item's li
        set ya [Y [lindex [dict get $asg $net] 5 0 0]]
        cg::li [expr {$x-0.105}] [expr {$ya-0.095}] [expr {$x+0.195}] [expr {$ya+0.095}]
        set dir [expr {[dict get $ports $net] eq "O" ? "output" : "input"}]
        cg::pin $net locali {*}$r signal $dir
    }
    set pinnets [lmap p [dict get $pl pins] {lindex $p 1}]
    dict for {net v} $asg {
        if {$net in $pinnets} continue
        lassign $v layer t lo hi
        set y [Y $t]
        box values [cg::u [expr {[X $lo]-0.085}]] [cg::u [expr {$y-0.085}]] [cg::u [expr {[X $lo]+0.085}]] [cg::u [expr {$y+0.085}]]
        label $net c [expr {$layer eq "m1" ? "metal1" : "metal2"}]
    }
}

# Insert one empty slot after each slot in the list: every slot index above it moves right
# (a diffusion spanning the gap grows with it).
proc sg::widen {pl after} {
    set after [lsort -integer -unique $after]
    set map [list]
    set sh {}
    proc ::sg::_m {s after} { set n 0; foreach a $after { if {$s > $a} { incr n } }; return [expr {$s+$n}] }
    set gates [lmap g [dict get $pl gates] { lreplace $g 0 0 [_m [lindex $g 0] $after] }]
    set diffs [lmap d [dict get $pl diffs] {
        lassign $d row l r w g dev
        list $row [_m $l $after] [_m $r $after] $w [_m $g $after] $dev }]
    set conts [dict create]
    dict for {k v} [dict get $pl conts] { lassign [split $k ,] row s; dict set conts $row,[_m $s $after] $v }
    set pins [lmap p [dict get $pl pins] { lreplace $p 0 0 [_m [lindex $p 0] $after] }]
    return [dict create gates $gates conts $conts diffs $diffs pins $pins last [_m [dict get $pl last] $after]]
}

# Gaps the plan needs before routing: a gate pad cannot sit 0.24 from a contact slot whose
# n and p contacts are one net (its li runs through the whole middle band); pin columns
# at even slots.  Returns the slots to widen after, or "".
proc sg::needed_gaps {pl {exact 0}} {
    set conts [dict get $pl conts]
    # nets with contacts in both rows: their stubs cross the middle band somewhere
    set rows [dict create]
    dict for {k v} $conts { dict set rows $v [lindex [split $k ,] 0] 1 }
    set lterm [terminals $pl]
    set drop [lindex $lterm 2]
    set cross {}
    dict for {k v} $conts {
        lassign [split $k ,] row s
        if {$v in {VGND VPWR} || $v in $drop} continue
        if {[dict size [dict get $rows $v]] != 2} continue
        # exact: only where the n and p contact of one slot are the net (the li certainly runs
        # through the middle); elsewhere the router's li check decides
        set other [expr {$row eq "n" ? "p" : "n"}]
        if {!$exact || ([dict exists $conts $other,$s] && [dict get $conts $other,$s] eq $v)} { lappend cross $s }
    }
    set gs [lsort -unique [lmap g [dict get $pl gates] {lindex $g 0}]]
    set after {}
    foreach s [lsort -unique -integer $cross] {
        if {[expr {$s-1}] in $gs} { lappend after [expr {$s-1}] }
        if {[expr {$s+1}] in $gs} { lappend after $s }
    }
    if {[llength $after]} { return $after }
    foreach p [dict get $pl pins] { if {[lindex $p 0] % 2} { return [expr {[lindex $p 0]-1}] } }
    return ""
}

# Build a cell: returns the number of sites.
proc sg::cell {cell cols} {
    lassign [read_netlist $cell] devs ports
    # {met2 net ...}: nets routed on met2 (long nets that would fill the met1 tracks)
    set met2 {}
    # {exact}: widen only next to contacts whose li certainly crosses the middle band
    set exact 0
    # {narrow}: met1 tracks 0.14 wide between their mcon pads (as with met2 nets), so a via1
    # pad fits on a pin's track beside the next track (kit (c) c.via)
    set narrow 0
    set cols [lmap c $cols {
        if {$c eq "narrow"} { set narrow 1; continue }
        if {[lindex $c 0] eq "met2"} { lappend met2 {*}[lrange $c 1 end]; continue }
        if {$c eq "exact"} { set exact 1; continue }
        set c }]
    # met1 tracks 0.14 wide between their mcon pads where met2 landing pads sit beside them
    set ::sg::narrow_ [expr {[llength $met2] > 0 || $narrow}]
    set ::sg::exact_ $exact
    set pl [place $devs $cols]
    while {[set gaps [needed_gaps $pl $exact]] ne ""} { set pl [widen $pl $gaps] }
    lassign [terminals $pl] terms cw drop
    # every signal port needs a pin column
    dict for {p d} $ports {
        if {$d in {I O} && [lsearch -exact -index 1 [dict get $pl pins] $p] < 0} { error "port $p has no pin column" }
    }
    # exact: where the routing fails on li between two neighbouring slots, open a slot between
    # them (the most frequent such conflict at the deepest point of the search) and route again
    set tries 0
    while {[catch {assign $pl $terms $cw $met2} asg]} {
        variable bestli
        # an error before the search (no candidate track at all) leaves no li statistics
        if {!$exact || ![info exists bestli] || ![dict size $bestli] || [incr tries] > 40} { error $asg }
        set worst [lindex [lsort -stride 2 -index 1 -integer -decreasing $bestli] 0]
        set pl [widen $pl [list $worst]]
        # the slot opened may have moved a pin column to an odd slot, off the li1 track
        while {[set gaps [needed_gaps $pl $exact]] ne ""} { set pl [widen $pl $gaps] }
        lassign [terminals $pl] terms cw drop
    }
    cg::begin $cell
    draw $pl $terms $cw $asg $drop $ports
    set W [expr {[X [dict get $pl last]] + 0.26}]
    variable report
    set report [list sites [cg::sites $W] tracks $asg]
    return [cg::sites $W]
}
