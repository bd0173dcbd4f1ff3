# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_order_layout (tests/cases/lvs_port_order_layout/case says what must catch it).
# Renumber the ports A and B of the nand2_1 layout: B first.
set cell plumbrow__nand2_1; set index {B 1 A 2}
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
