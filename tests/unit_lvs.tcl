# Unit tests of (e)'s readers, the SPICE netlist reader and netgen's report reader, on damaged
# inputs written here:  tclsh tests/unit_lvs.tcl
# Prints 'N passed, N failed'; exit 1 on any failure.
# checks: 28
set here [file dirname [file normalize [info script]]]
set kitdir [file join [file dirname $here] kit]
source [file join $here harness.tcl]
namespace eval ::inv::e {}
source [file join $kitdir inv_lvs.tcl]
set tmp [file join [file dirname $here] build tests unit_lvs]
file delete -force $tmp; file mkdir $tmp
proc spice {name text} {
    set f [file join $::tmp $name.spice]
    set fh [open $f wb]; puts -nonewline $fh $text; close $fh
    return $f
}

set good "* a cell\n.subckt c A Y VGND VPWR\nXM1 Y A VGND VGND n L=0.15 W=0.74\n+ nf=1\nXM2 Y A VPWR VPWR p L=0.15 W=1e+06u\n.ends\n"
set f [spice good $good]
set d [::inv::e::read_spice $f c]
check ports [dict get $d ports] {A Y VGND VPWR}
check elems [lmap el [dict get $d elems] {lrange $el 0 2}] {{XM1 n {Y A VGND VGND}} {XM2 p {Y A VPWR VPWR}}}
check cont [lindex [dict get $d elems] 0 3] {L=0.15 W=0.74 nf=1}
check line [lindex [dict get $d elems] 1 4] 5
check wl [::inv::e::wl [lindex [dict get $d elems] 1]] {1.0 0.15}
check num1 [::inv::e::number 650000u] 0.65
check num2 [::inv::e::number 2.5meg] 2500000.0
check num3 [::inv::e::number 1.0O] ""
check none [::inv::e::read_spice $f other] ""

# the reader fails closed, naming the file and the line
check_die cut {::inv::e::read_spice [spice cut [string range $good 0 [expr {[string first "XM1 Y A VGND" $good] + 11}]]] c} "cut.spice:3: the file ends inside '.subckt c' of line 2"
check_die nul {::inv::e::read_spice [spice nul [string map {"VPWR VPWR" "\x00\x00"} $good]] c} "nul.spice:5: garbled line: byte 0x00"
check_die hibyte {::inv::e::read_spice [spice hi [string map {"Y A VGND" "Y \xe9 VGND"} $good]] c} "hi.spice:3: garbled line: byte 0xe9"
check_die value {::inv::e::read_spice [spice val [string map {W=0.74 W=0.7O} $good]] c} "val.spice:3: garbled line: parameter W of XM1 is '0.7O', not a number"
check_die param {::inv::e::read_spice [spice par [string map {W=0.74 W=} $good]] c} "par.spice:3: garbled line: 'W=' of XM1 is no parameter"
check_die order {::inv::e::read_spice [spice ord [string map {"L=0.15 W=0.74" "L=0.15 VPWR W=0.74"} $good]] c} "ord.spice:3: garbled line: 'VPWR' after the parameters of XM1"
check_die arity {::inv::e::read_spice [spice ar [string map {"XM2 Y A VPWR VPWR n" "XM2 Y A VPWR n"} [string map {" p " " n "} $good]]] c} "ar.spice:5: garbled line: XM2 of n has 3 nodes, XM1 (line 3) has 4"
check_die few {::inv::e::read_spice [spice few [string map {"XM1 Y A VGND VGND n L=0.15 W=0.74" "XM1 L=0.15 W=0.74"} $good]] c} "few.spice:3: garbled line: XM1 has 0 nodes and model"
check_die dot {::inv::e::read_spice [spice dot [string map {.ends .edns} $good]] c} "dot.spice:6: garbled line: unknown control line '.edns'"
check_die nest {::inv::e::read_spice [spice nest [string map {.ends ".subckt d A\n.ends"} $good]] c} "nest.spice:6: '.subckt' inside '.subckt c' of line 2"
check_die plus {::inv::e::read_spice [spice plus "+ A\n$good"] c} "plus.spice:1: garbled line: a continuation"
check_die ends {::inv::e::read_spice [spice ends "$good.ends\n"] c} "ends.spice:7: '.ends' outside any '.subckt'"

# netgen's report: every line understood, exactly one known final result
set ok "Subcircuit summary:\nCircuit 1: c      |Circuit 2: c      \n-----|-----\nNumber of devices: 2     |Number of devices: 2     \n---------\nNetlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n"
proc report {name text} {
    set f [file join $::tmp $name.out]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
check ok [::inv::e::verdict [report ok $ok]] ""
check prop [::inv::e::verdict [report prop [string map {"Netlists match uniquely.\n" "Netlists match uniquely with property errors.\nn:0 vs. n:M1:\n w circuit1: 0.74   circuit2: 0.64   (delta=14.5%, cutoff=1%)\n"} $ok]]] "property errors: w 0.74 in layout (n:0), 0.64 in schematic (n:M1)"
check_die missing {::inv::e::verdict [file join $tmp none.out]} "none.out: netgen wrote no report"
check_die nofinal {::inv::e::verdict [report nofinal [string range $ok 0 100]]} "nofinal.out: netgen's report has no 'Final result' line"
check_die unknown {::inv::e::verdict [report unknown [string map {"Netlists match uniquely." "Netlists match, mostly."} $ok]]} "unknown.out:6: a line of netgen's report the kit does not understand"
check_die final {::inv::e::verdict [report final [string map {"Circuits match uniquely." "Circuits match, mostly."} $ok]]} "final.out:8: netgen's final result 'Circuits match, mostly.' is not one the kit knows"
check_die two {::inv::e::verdict [report two "$ok$ok"]} "two.out:17: a second 'Final result'"

file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
