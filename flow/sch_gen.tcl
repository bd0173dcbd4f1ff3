#!/usr/bin/env tclsh
# Writes cells/<cell>/<cell>.sch for the row cells from the device table in docs/row.md
# ("Row-cell devices").  The .sch files are the committed source of truth; this script
# only saves typing them.  Run from the repo root: tclsh flow/sch_gen.tcl
# Connections are lab_pin labels placed exactly on the device pins (no wires), so the
# netlist depends only on the labels, never on drawing geometry.

set repo [file dirname [file dirname [file normalize [info script]]]]

# Port lists: inputs, power/body (always VGND VNB VPB VPWR), outputs.
set power {VGND VNB VPB VPWR}

# Device: {type d g s w l}; type n or p; or {r node1 node2}, a 0-ohm tie.  Bodies are fixed: n -> VNB, p -> VPB.
# Internal nets avoid names that differ from a port only in case (SPICE is case-blind: x vs X).
proc fingers {n type d g s w l} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [list $type $d $g $s $w $l] }
    return $r
}
proc inv {n in out} {
    concat [fingers $n n $out $in VGND 0.74 0.15] [fingers $n p $out $in VPWR 1.00 0.15]
}
proc decap {n l} {
    concat [fingers $n n VGND VPWR VGND 0.71 $l] [fingers $n p VPWR VGND VPWR 1.00 $l]
}

# cell -> {inputs outputs devices}
set cells [dict create]
dict set cells inv_1   [list A Y [inv 1 A Y]]
dict set cells inv_2   [list A Y [inv 2 A Y]]
dict set cells inv_4   [list A Y [inv 4 A Y]]
dict set cells inv_8   [list A Y [inv 8 A Y]]
dict set cells buf_1   [list A X [concat [inv 1 A n1] [inv 1 n1 X]]]
dict set cells buf_2   [list A X [concat [inv 1 A n1] [inv 2 n1 X]]]
dict set cells buf_4   [list A X [concat [inv 1 A n1] [inv 4 n1 X]]]
dict set cells buf_8   [list A X [concat [inv 2 A n1] [inv 8 n1 X]]]
dict set cells nand2_1 [list {A B} Y [list \
    {n Y A int 0.74 0.15} {n int B VGND 0.74 0.15} \
    {p Y A VPWR 1.00 0.15} {p Y B VPWR 1.00 0.15}]]
dict set cells nor2_1  [list {A B} Y [list \
    {n Y A VGND 0.74 0.15} {n Y B VGND 0.74 0.15} \
    {p int A VPWR 1.00 0.15} {p Y B int 1.00 0.15}]]
# drive 2: two series stacks side by side (internal nodes int1, int2: separate diffusions)
dict set cells nand2_2 [list {A B} Y [list \
    {n Y A int1 0.74 0.15} {n int1 B VGND 0.74 0.15} {n Y A int2 0.74 0.15} {n int2 B VGND 0.74 0.15} \
    {p Y A VPWR 1.00 0.15} {p Y B VPWR 1.00 0.15} {p Y A VPWR 1.00 0.15} {p Y B VPWR 1.00 0.15}]]
dict set cells nor2_2  [list {A B} Y [list \
    {n Y A VGND 0.74 0.15} {n Y B VGND 0.74 0.15} {n Y A VGND 0.74 0.15} {n Y B VGND 0.74 0.15} \
    {p int1 A VPWR 1.00 0.15} {p Y B int1 1.00 0.15} {p int2 A VPWR 1.00 0.15} {p Y B int2 1.00 0.15}]]
dict set cells tiehi_1 [list {} HI [list {p HI lo VPWR 1.00 0.15} {n lo HI VGND 0.74 0.15}]]
dict set cells tielo_1 [list {} LO [list {n LO hi VGND 0.74 0.15} {p hi LO VPWR 1.00 0.15}]]
dict set cells decap_4 [list {} {} [decap 1 1.12]]
dict set cells decap_8 [list {} {} [decap 2 1.38]]
# The tap ties the wells to the rails inside; like sky130_fd_sc_hs__tapvpwrvgnd_1 it has
# only the rail pins (see power_of).
dict set cells tap_1   [list {} {} {}]
foreach c {fill_1 fill_2 fill_4 fill_8} { dict set cells $c [list {} {} {}] }

source [file join [file dirname [file normalize [info script]]] sch_write.tcl]

foreach {c spec} $cells {
    set cell plumbrow__$c
    file mkdir [file join $repo cells $cell]
    write_sch [file join $repo cells $cell $cell.sch] $cell {*}$spec
}
puts "sch_gen: wrote [dict size $cells] schematics"
