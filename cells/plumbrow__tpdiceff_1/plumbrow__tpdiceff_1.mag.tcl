# plumbrow__tpdiceff_1 layout: double-height TPDICE flip-flop, every device and wire placed by this script with gen/handgen.tcl / gen/cellgen.tcl
# primitives in the style of plumbrow__tpdice_1 (the pieces both draw, its whole write part included, live in gen/handgen.tcl).
# Lower row: the master, one block per path (clock inverter CLK->CN, write buffer, master TGs
# and ring nodes t/c); upper row (drawn in row coordinates, cg::row 1 mirrors y about 3.33):
# the slave, one block per path (m->s inverters, slave TGs and ring nodes, output inverter).
# Same block base in both rows: 4, 36, 68 (pitch 32 slots = 7.68 um); slot g at x = 0.26 + 0.24 g.
#   path A: master t=m0 c=m3, slave t=s0 c=s3;  B: m2 m5 / s2 s5;  C: m4 m1 / s4 s1.
# Master block, relative slots (as tpdice_1 without its output inverter):
#   run 1  n: VGND(0) tn(1) t(2) CN(3) . . . DP(7) DI(8) VGND(9.5) CLK(11) CN(12)
#          p: VPWR(0) tp(1) t(2) . . . CLK(6) DP(7) DI(8) VPWR(9.5) CLK(11) CN(12)
#   run 2  DI(15) D(16) VGND(17) D(18) DN(19) CLK(20p) CN(23n) c(24) cn(25) VGND(26)
# Slave block:
#   run 1  VGND(0) tn(1) t(2) CLK(3n) CN(6p) SA(7) mc(8) VGND(9.5) mt(11) SAN(12) CN(13p)
#          CLK(16n) c(17) cn(18) VGND(19)
#   run 2  output inverter: VGND(24) c(25) Q(26)
# Met1 tracks inside a block: T1 DI (master), T2 the TG p gates, T3 the TG n gates (master:
# T2 = CLK, T3 = CN; slave: T2 = CN, T3 = CLK).  Ring nodes on met2 tracks 0-3, 5, 6 across each
# row; met2 track 4 (y 2.035, mirrored 4.625) is kept free for the row crossings: per block four
# met3 verticals cross the shared VPWR rail: CLK (slot 4), mc (8.5), mt (11.2), CN (14),
# each landing on a via2 (stacked on via1 where it meets met1) on track 4 or on the master
# node's own met2 wire.  The master t nodes sit on tracks 0-2 so their via2 keeps clear of
# the met2 on track 4.
namespace eval ff {
    namespace path ::hg      ;# gen/handgen.tcl primitives and TPDICE pieces
}
proc ff::via2 {x y} {
    r metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
# A ring node's met2 wire on track 0 opened around the li1 track x (a Q pin's column) and
# carried over the gap on met3: a via2 on the wire 0.49 each side of x, met3 between them.  The
# gap leaves the router a met2 path from a via1 on the pin's access track 0 straight up over the
# row's VGND rail and out of the cell (0.14 from a 0.32 via1 pad at x).
proc ff::bridge {x} {
    set y [Y 0]
    foreach xv [list [expr {$x-0.49}] [expr {$x+0.49}]] { via2 $xv $y }
    lassign [cg::fy [expr {$y-0.07}] [expr {$y+0.07}]] y0 y1
    box values [cg::u [expr {$x-0.305}]] [cg::u $y0] [cg::u [expr {$x+0.305}]] [cg::u $y1]
    erase metal2
    r metal3 [expr {$x-0.655}] [expr {$y-0.165}] [expr {$x+0.655}] [expr {$y+0.165}]
}
# met2 on track 4 between x0 and x1 (a crossing's landing)
proc ff::m2t4 {x0 x1} {
    set y [Y 4]
    r metal2 [expr {min($x0,$x1)-0.16}] [expr {$y-0.13}] [expr {max($x0,$x1)+0.16}] [expr {$y+0.13}]
}

# ---- master block (lower row)
proc ff::mblock {b nets} {
    dict with nets {}
    array set X [slots $b]
    # the write part (gen/handgen.tcl) with CLK on the TG p gates' track T2 (the CLK pin's
    # router access on met1 track 2.035), the clock inverter's output CN on T3
    set xgn1 [write_block $b $D $CLK 2]
    # CLK up to track 4 at the t TG's p pad (crossing to the slave)
    r locali [expr {$xgn1-0.085}] 1.13 [expr {$xgn1+0.085}] 2.12
    mcon $xgn1 [Y 4]
    via1 $xgn1 [Y 4]
    # CN up to track 4 at the clock inverter's output column (crossing to the slave)
    mcon $X(12) [Y 4]
    r metal1 [expr {$X(12)-0.145}] [Y 3] [expr {$X(12)+0.145}] [Y 4]
    via1 $X(12) [Y 4]
    ring_drops $b $nets 24
    # crossings: CLK and CN on met2 track 4 to their via2; the master nodes' via2 on their wires
    m2t4 $X(4) $xgn1
    via2 $X(4) [Y 4]
    m2t4 $X(12) $X(14)
    via2 $X(14) [Y 4]
    via2 [expr {$X(8.5)-0.03}] [track $c]
    via2 $X(11.2) [track $t]
    land $c [expr {$X(8.5)-0.03}]
    land $t $X(11.2)
    # met3 verticals (absolute coordinates: master track y up to the slave's track 4)
    set yt4 [expr {6.66 - [Y 4]}]
    foreach {x y} [list $X(4) [Y 4] [expr {$X(8.5)-0.03}] [track $c] $X(11.2) [track $t] $X(14) [Y 4]] {
        r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$yt4+0.165}]
    }
}

# ---- slave block (upper row, row coordinates)
proc ff::sblock {b nets} {
    dict with nets {}
    array set X [slots $b]
    set x12m [expr {$X(12)-0.09}]
    set x7p [expr {$X(7)+0.09}]
    set x17p [expr {$X(17)+0.09}]
    foreach {row w1 w2} {n 0.74 0.42 p 1.00 0.64} {
        diff $row [expr {$X(0)-0.125}] [expr {$X(2)-0.09}] 0.42
        diff $row [expr {$X(2)-0.09}] $x7p $w1
        diff $row $x7p $x12m $w2
        diff $row $x12m $x17p $w1
        diff $row $x17p [expr {$X(19)+0.125}] 0.42
    }
    rail $X(0)
    column $X(2) 0.42 0.42
    column $X(7) 0.42 0.64
    rail $X(9.5)
    column $X(12) 0.42 0.64
    column $X(17) 0.42 0.42
    rail $X(19)
    ring $X(1) $X(0) $X(-2)
    # TG t: n gate CLK (pad right, li to X(4)), p gate CN (pad left)
    tg_n $X(3) 1 $X(4)
    # CLK from the master: met1 up to track 4
    r metal1 [expr {$X(4)-0.145}] [Y 3] [expr {$X(4)+0.145}] [Y 4]
    via1 $X(4) [Y 4]
    via2 $X(4) [Y 4]
    set xgn1 [tg_p $X(6) -1]
    # SA inverter (gate mc, from the master's c node)
    gate $X(8) 0.14 3.19
    pad $X(8.5) [Y 2]
    r locali [expr {$X(8.5)-0.085}] 1.13 [expr {$X(8.5)+0.085}] 2.12
    mcon $X(8.5) [Y 4]
    via1 $X(8.5) [Y 4]
    # via2 0.03 left of the via1: its met2 keeps 0.14 from the mt landing
    via2 [expr {$X(8.5)-0.03}] [Y 4]
    # SAN inverter (gate mt, from the master's t node)
    gate $X(11) 0.14 3.19
    pad $X(10.5) [Y 3]
    r locali [expr {$X(10.5)-0.085}] 1.5 [expr {$X(10.5)+0.085}] 2.12
    mcon $X(10.5) [Y 4]
    via1 $X(10.5) [Y 4]
    m2t4 $X(10.5) $X(11.2)
    via2 $X(11.2) [Y 4]
    # TG c: p gate CN (pad right), n gate CLK (pad left, li to X(15))
    set xgn2 [tg_p $X(13) 1]
    # CN from the master: li up to track 4
    r locali [expr {$xgn2-0.085}] 1.13 [expr {$xgn2+0.085}] 2.12
    mcon $xgn2 [Y 4]
    via1 $xgn2 [Y 4]
    m2t4 $xgn2 $X(14)
    via2 $X(14) [Y 4]
    tg_n $X(16) -1 $X(15)
    tg_join $X(4) $X(15) $xgn1 $xgn2
    ring $X(18) $X(19) $X(21)
    # output inverter: VGND(24) c(25) Q(26)
    out_inv $b 24 $Q
    # ring drops, c also to the output inverter's gate
    ring_drops $b $nets 17 24
}

cg::begin plumbrow__tpdiceff_1
# met2 track of each ring node (master m and slave s alike); track 4 is the row crossings'
hg::rings {m0 0 m2 1 m4 2 m1 3 m3 5 m5 6  s0 0 s2 1 s4 2 s1 3 s3 5 s5 6}
cg::row 0
ff::mblock 4  {D DA CLK CLKA t m0 c m3 tn m1 tp m5 cn m4 cp m2}
ff::mblock 36 {D DB CLK CLKB t m2 c m5 tn m3 tp m1 cn m0 cp m4}
ff::mblock 68 {D DC CLK CLKC t m4 c m1 tn m5 tp m3 cn m2 cp m0}
hg::wires m
cg::row 1
ff::sblock 4  {Q QA t s0 c s3 tn s1 tp s5 cn s4 cp s2}
ff::sblock 36 {Q QB t s2 c s5 tn s3 tp s1 cn s0 cp s4}
ff::sblock 68 {Q QC t s4 c s1 tn s5 tp s3 cn s2 cp s0}
hg::wires s
# Q pins (li1, the template's pin layer): every met1 track over each Q column is free of the
# cell's met1, and QC lies right of every slave ring wire; QA and QB lie under all six, so s0's
# wire on track 0 is opened over their columns (ff::bridge)
foreach b {4 36} { ff::bridge [expr {0.24 + 0.48*round(([hg::sx $b 26] - 0.24)/0.48)}] }
cg::finish 50 1 1 2
