# Deliberate test bug: this script makes the faulty copy for the planted case antenna_gate_missing (tests/cases/antenna_gate_missing/case says what must catch it).
# In the staged dff_1 LEF, the ANTENNAGATEAREA line of PIN CLK (input) is deleted.
set f plumbrow__dff_1/plumbrow__dff_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set L [split [read $fh] \n]; close $fh
# the pin is found by name, not by line: the LEF's pin order follows the layout's port numbering
set p [lsearch -regexp $L {^\s*PIN CLK\s*$}]
set e [lsearch -start [expr {$p + 1}] -regexp $L {^\s*END CLK\s*$}]
if {$p < 0 || $e < 0} { puts stderr "mutate: no PIN CLK in $f"; exit 1 }
set i [lsearch -start $p -regexp [lrange $L 0 $e] {^\s*ANTENNAGATEAREA\s}]
if {$i < 0} { puts stderr "mutate: PIN CLK of $f has no ANTENNAGATEAREA"; exit 1 }
set L [lreplace $L $i $i]
set fh [open $f w]; puts -nonewline $fh [join $L \n]; close $fh
