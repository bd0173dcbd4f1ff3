#!/usr/bin/env tclsh
# Writes cells/<cell>/<cell>.sch for the storage cells (issue 4).  Same drawing style
# as flow/sch_gen.tcl: lab_pin labels placed on the device pins, no wires.
# Run from the repo root: tclsh flow/sch_storage_gen.tcl
set repo [pwd]
set power {VGND VNB VPB VPWR}

# Sizes (um), reasons in docs/storage.md.
set Wcn 0.42 ; set Wcp 0.42      ;# storage core (DICE rings, latch keepers)
set Wan 0.74 ; set Wap 1.00      ;# access: nMOS pass transistor / transmission gate
set Win 0.42 ; set Wip 0.64      ;# internal inverters (complement data, enable, master->slave)
set Won 0.74 ; set Wop 1.00      ;# output inverters (drive 1, as inv_1)
set Wbn 0.74 ; set Wbp 1.00      ;# data-path write buffers (must overdrive the core)
set L 0.15

proc dev {t d g s w} { global L; list $t $d $g $s $w $L }
proc inv {in out {wn ""} {wp ""}} {
    global Win Wip
    if {$wn eq ""} { set wn $Win; set wp $Wip }
    list [dev n $out $in VGND $wn] [dev p $out $in VPWR $wp]
}
proc oinv {in out} { global Won Wop; inv $in $out $Won $Wop }
# transmission gate between a and b, on when en=1 (nMOS gate en, pMOS gate enb)
proc tg {a b en enb} { global Wan Wap; list [dev n $b $en $a $Wan] [dev p $b $enb $a $Wap] }
proc pass {a b en} { global Wan; list [dev n $b $en $a $Wan] }
# DICE-type ring: node i pulled up by a pMOS gated by node i-1, pulled down by an
# nMOS gated by node i+1 (Calin et al. 1996; extended to six nodes for TPDICE).
proc ring {nodes} {
    global Wcn Wcp
    set n [llength $nodes]; set r {}
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $nodes $i]
        set prev [lindex $nodes [expr {($i+$n-1)%$n}]]
        set next [lindex $nodes [expr {($i+1)%$n}]]
        lappend r [dev p $x $prev VPWR $Wcp] [dev n $x $next VGND $Wcn]
    }
    return $r
}
# clocked (tristate) inverter in -> out, enabled when en=1 (enb its complement)
proc cinv {in out en enb tag} {
    global Wcn Wcp
    list [dev p ${tag}p $in VPWR $Wcp] [dev p $out $enb ${tag}p $Wcp] \
         [dev n $out $en ${tag}n $Wcn] [dev n ${tag}n $in VGND $Wcn]
}

set cells [dict create]

# Plain D latch, transparent while GATE=1.  TG D->M, M->MB, keeper MB->M while GATE=0.
# A storage loop that is not hardened: declared so (kit (f) fails a loop without a declaration).
dict set cells dlatch_1 [list {D GATE} Q unhardened [concat \
    [inv GATE GN] [tg D M GATE GN] [inv M MB] [cinv MB M GN GATE fb] [oinv MB Q]]]

# D flip-flop, positive edge: master transparent while CLK=0, slave while CLK=1.
dict set cells dff_1 [list {D CLK} Q unhardened [concat \
    [inv CLK CN] \
    [tg D M CN CLK] [inv M MB] [cinv MB M CLK CN mfb] \
    [tg MB S CLK CN] [inv S SB] [cinv SB S CN CLK sfb] [oinv S Q]]]

# Every data input enters the cell through a gate: a two-inverter buffer per data path
# (the paper's test bench puts two inverters in each data path, Fig. 13) gives both
# polarities and drives the access devices, so the pin never fights the storage core.
proc dbuf {d} { concat [inv $d ${d}N $::Wbn $::Wbp] [inv ${d}N ${d}P $::Wbn $::Wbp] }
# Both polarities as write lines (TPDICE): each write line has its own driver and drives
# no gate (see dice_1 below): D -> DN; D -> DI (gates only) -> DP.
proc wbuf {d} { concat [inv $d ${d}N $::Wbn $::Wbp] [inv $d ${d}I] [inv ${d}I ${d}P $::Wbn $::Wbp] }

# DICE latch (Calin 1996): X0,X2 store D, X1,X3 store !D; all four nodes written
# through nMOS pass transistors (the 0 side does the write, the core completes the 1).
# The two write lines DP, DN each have their own driver and drive no gate: a write line
# that carries a 1 through the nMOS access devices is held near 0.35 V by the two core
# nMOS of the nodes it writes, so a write line that also fed the next buffer inverter
# (DN -> DP, as dbuf does) kept DP from falling and the cell could not be written 1 -> 0.
# D -> DI (internal, gates only) -> DP; D -> DN.
dict set cells dice_1 [list {D GATE} Q {X0 X2, X1 X3} [concat \
    [ring {X0 X1 X2 X3}] [inv D DI] [inv DI DP $Wbn $Wbp] [inv D DN $Wbn $Wbp] \
    [pass DP X0 GATE] [pass DN X1 GATE] [pass DP X2 GATE] [pass DN X3 GATE] [oinv X1 Q]]]

# SET-tolerant DICE (Blum & Delgado-Frias 2006, Fig. 3, 12 T in the latch): path A
# writes X0 from DA, path B writes X2 from DB, each through its own transmission gate
# and enable.  One path alone upsets one node only, which the DICE core restores; the
# cell changes state only when both paths agree (pauses during an SET).  In a 4-node
# DICE every pair of nodes flips the cell in one of the two states (simulated), so a
# path may write one node only.  Writing a 1 through a TG against the node's core
# nMOS failed (X0 stuck at 0.44 V), so the pull-down of each written node is cut by
# its own path's enable (GNA / GNB): +2 T, 14 T in the latch.
proc ring_cut {nodes cut} {
    global Wcn Wcp
    set r {}
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $nodes $i]
        set prev [lindex $nodes [expr {($i+$n-1)%$n}]]
        set next [lindex $nodes [expr {($i+1)%$n}]]
        lappend r [dev p $x $prev VPWR $Wcp]
        if {[dict exists $cut $x]} {
            lappend r [dev n $x $next ${x}k $Wcn] [dev n ${x}k [dict get $cut $x] VGND $Wcn]
        } else {
            lappend r [dev n $x $next VGND $Wcn]
        }
    }
    return $r
}
dict set cells setdice_1 [list {DA DB GATEA GATEB} {QA QB} {X0 X2, X1 X3} [concat \
    [ring_cut {X0 X1 X2 X3} {X0 GNA X2 GNB}] [dbuf DA] [dbuf DB] [inv GATEA GNA] [inv GATEB GNB] \
    [tg DAP X0 GATEA GNA] [tg DBP X2 GATEB GNB] \
    [oinv X1 QA] [oinv X3 QB]]]

# Fully-differential DICE (Fig. 5, 16 T in the latch): four data lines D0..D3 carry
# the four node values (D0, D2 = D; D1, D3 = !D), four independent enables, one TG per
# node.  Path i: Di -> inverter -> TG -> Xi, so Xi holds !Di and Qi = !Xi gives back
# Di's value: every node is sent on by its own output, as the paper transmits the four
# node values independently.
dict set cells diffdice_1 [list {D0 D1 D2 D3 GATE0 GATE1 GATE2 GATE3} {Q0 Q1 Q2 Q3} {X0 X2, X1 X3} [concat \
    [ring {X0 X1 X2 X3}] \
    [inv D0 DN0 $Wbn $Wbp] [inv D1 DN1 $Wbn $Wbp] [inv D2 DN2 $Wbn $Wbp] [inv D3 DN3 $Wbn $Wbp] \
    [inv GATE0 GN0] [inv GATE1 GN1] [inv GATE2 GN2] [inv GATE3 GN3] \
    [tg DN0 X0 GATE0 GN0] [tg DN1 X1 GATE1 GN1] [tg DN2 X2 GATE2 GN2] [tg DN3 X3 GATE3 GN3] \
    [oinv X0 Q0] [oinv X1 Q1] [oinv X2 Q2] [oinv X3 Q3]]]

# TPDICE latch (Fig. 6, 24 T in the latch): six-node ring n0..n5, true nodes n0 n2 n4
# (Va Vb Vc), complement nodes n3 n5 n1 (/Va /Vb /Vc).  Each path drives two opposite,
# non-adjacent nodes: A -> n0,n3; B -> n2,n5; C -> n4,n1.
proc tpdice {pfx dA dB dC dAN dBN dCN en enb} {
    set n [list ${pfx}0 ${pfx}1 ${pfx}2 ${pfx}3 ${pfx}4 ${pfx}5]
    concat [ring $n] \
        [tg $dA ${pfx}0 [lindex $en 0] [lindex $enb 0]] [tg $dAN ${pfx}3 [lindex $en 0] [lindex $enb 0]] \
        [tg $dB ${pfx}2 [lindex $en 1] [lindex $enb 1]] [tg $dBN ${pfx}5 [lindex $en 1] [lindex $enb 1]] \
        [tg $dC ${pfx}4 [lindex $en 2] [lindex $enb 2]] [tg $dCN ${pfx}1 [lindex $en 2] [lindex $enb 2]]
}
dict set cells tpdice_1 [list {DA DB DC GATEA GATEB GATEC} {QA QB QC} {n0 n2, n0 n4, n2 n4, n1 n3, n1 n5, n3 n5} [concat \
    [tpdice n DAP DBP DCP DAN DBN DCN {GATEA GATEB GATEC} {GNA GNB GNC}] \
    [wbuf DA] [wbuf DB] [wbuf DC] [inv GATEA GNA] [inv GATEB GNB] [inv GATEC GNC] \
    [oinv n3 QA] [oinv n5 QB] [oinv n1 QC]]]

# TPDICE flip-flop: TPDICE master (transparent while CLKx=0) and TPDICE slave
# (transparent while CLKx=1); the slave paths are written from the master through
# inverters so a slave write never loads a master storage node.
dict set cells tpdiceff_1 [list {DA DB DC CLKA CLKB CLKC} {QA QB QC} {m0 m2, m0 m4, m2 m4, m1 m3, m1 m5, m3 m5, s0 s2, s0 s4, s2 s4, s1 s3, s1 s5, s3 s5} [concat \
    [inv CLKA CNA] [inv CLKB CNB] [inv CLKC CNC] \
    [wbuf DA] [wbuf DB] [wbuf DC] \
    [tpdice m DAP DBP DCP DAN DBN DCN {CNA CNB CNC} {CLKA CLKB CLKC}] \
    [inv m3 SA] [inv m0 SAN] [inv m5 SB] [inv m2 SBN] [inv m1 SC] [inv m4 SCN] \
    [tpdice s SA SB SC SAN SBN SCN {CLKA CLKB CLKC} {CNA CNB CNC}] \
    [oinv s3 QA] [oinv s5 QB] [oinv s1 QC]]]

# Majority voter X = AB + BC + CA: mirror gate (10 T) + output inverter.
dict set cells maj3_1 [list {A B C} X {} [concat [list \
    [dev n XN C pd1 $Won] [dev n pd1 A VGND $Won] [dev n pd1 B VGND $Won] \
    [dev n XN A pd2 $Won] [dev n pd2 B VGND $Won] \
    [dev p XN C pu1 $Wop] [dev p pu1 A VPWR $Wop] [dev p pu1 B VPWR $Wop] \
    [dev p XN A pu2 $Wop] [dev p pu2 B VPWR $Wop]] [oinv XN X]]]

source [file join [file dirname [file normalize [info script]]] sch_write.tcl]

foreach {c spec} $cells {
    set cell plumbrow__$c
    file mkdir [file join $repo cells $cell]
    lassign $spec ins outs pairs devs
    set n [write_sch [file join $repo cells $cell $cell.sch] $cell $ins $outs $devs $pairs]
    puts "$cell: $n transistors"
}
