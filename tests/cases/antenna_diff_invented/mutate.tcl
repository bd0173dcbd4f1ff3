# Deliberate test bug: this script makes the faulty copy for the planted case antenna_diff_invented (tests/cases/antenna_diff_invented/case says what must catch it).
# In the staged inv_1 LEF, PIN A (input) gets the line ANTENNADIFFAREA 0.200000 after its ANTENNAGATEAREA.
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set L [split [read $fh] \n]; close $fh
# the pin is found by name, not by line: the LEF's pin order follows the layout's port numbering
set p [lsearch -regexp $L {^\s*PIN A\s*$}]
set e [lsearch -start [expr {$p + 1}] -regexp $L {^\s*END A\s*$}]
if {$p < 0 || $e < 0} { puts stderr "mutate: no PIN A in $f"; exit 1 }
set i [lsearch -start $p -regexp [lrange $L 0 $e] {^\s*ANTENNAGATEAREA\s}]
if {$i < 0} { puts stderr "mutate: PIN A of $f has no ANTENNAGATEAREA"; exit 1 }
set L [linsert $L [expr {$i + 1}] "    ANTENNADIFFAREA 0.200000 ;"]
set fh [open $f w]; puts -nonewline $fh [join $L \n]; close $fh
