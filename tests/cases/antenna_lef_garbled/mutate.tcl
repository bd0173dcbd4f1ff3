# Deliberate test bug: this script makes the faulty copy for the planted case antenna_lef_garbled (tests/cases/antenna_lef_garbled/case says what must catch it).
# In the staged inv_1 LEF, PIN A's ANTENNAGATEAREA is written with a decimal comma: 0.261000 -> 0,261000.
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set L [split [read $fh] \n]; close $fh
# the pin is found by name, not by line: the LEF's pin order follows the layout's port numbering
set p [lsearch -regexp $L {^\s*PIN A\s*$}]
set e [lsearch -start [expr {$p + 1}] -regexp $L {^\s*END A\s*$}]
if {$p < 0 || $e < 0} { puts stderr "mutate: no PIN A in $f"; exit 1 }
set i [lsearch -start $p -regexp [lrange $L 0 $e] {^\s*ANTENNAGATEAREA\s+0\.261000}]
if {$i < 0} { puts stderr "mutate: PIN A of $f has no ANTENNAGATEAREA 0.261000"; exit 1 }
lset L $i [string map {0.261000 0,261000} [lindex $L $i]]
set fh [open $f w]; puts -nonewline $fh [join $L \n]; close $fh
