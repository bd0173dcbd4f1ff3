# Deliberate test bug: this script makes the faulty copy for the planted case antenna_diff_missing (tests/cases/antenna_diff_missing/case says what must catch it).
# In the staged inv_1 LEF, the ANTENNADIFFAREA line of PIN Y (output) is deleted.
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set L [split [read $fh] \n]; close $fh
# the pin is found by name, not by line: the LEF's pin order follows the layout's port numbering
set p [lsearch -regexp $L {^\s*PIN Y\s*$}]
set e [lsearch -start [expr {$p + 1}] -regexp $L {^\s*END Y\s*$}]
if {$p < 0 || $e < 0} { puts stderr "mutate: no PIN Y in $f"; exit 1 }
set i [lsearch -start $p -regexp [lrange $L 0 $e] {^\s*ANTENNADIFFAREA\s}]
if {$i < 0} { puts stderr "mutate: PIN Y of $f has no ANTENNADIFFAREA"; exit 1 }
set L [lreplace $L $i $i]
set fh [open $f w]; puts -nonewline $fh [join $L \n]; close $fh
