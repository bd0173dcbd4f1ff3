# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_order_stated (tests/cases/lvs_port_order_stated/case says what must catch it).
# Put inv_1's output Y first and its input A last, in the schematic netlist and in the layout alike.
set cell plumbrow__inv_1; set a A; set b Y
set f $cell/$cell.spice
set fh [open $f]; set t [read $fh]; close $fh
set re "(?n)^(\\.subckt [list $cell] .*)$"
if {![regexp $re $t -> line]} { puts stderr "$f: no .subckt $cell"; exit 1 }
set toks [split $line " "]
set i [lsearch -exact $toks $a]; set j [lsearch -exact $toks $b]
if {$i < 2 || $j < 2} { puts stderr "$f: .subckt $cell has no port $a or $b"; exit 1 }
lset toks $i $b; lset toks $j $a
set t [string map [list $line [join $toks " "]] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
set index {Y 1 A 6}
# set the port index of each named label in the .mag (a "port N ..." line follows its label)
set f $cell/$cell.mag
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set done {}
for {set k 0} {$k < [llength $lines] - 1} {incr k} {
    set l [lindex $lines $k]
    if {![regexp {^rlabel \S+ (?:-?\d+ ){4}\d+ (\S+)$} $l -> net] || ![dict exists $index $net]} continue
    set n [lindex $lines $k+1]
    if {![regsub {^port \d+ } $n "port [dict get $index $net] " n]} { puts stderr "$f: label $net has no port line"; exit 1 }
    lset lines $k+1 $n; lappend done $net
}
if {[llength [lsort -unique $done]] != [dict size $index]} { puts stderr "$f: labels [dict keys $index] not all found (found $done)"; exit 1 }
set fh [open $f w]; puts -nonewline $fh [join $lines \n]; close $fh
