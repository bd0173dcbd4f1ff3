# Deliberate test bug: this script makes the faulty copy for the planted case lef_size_mismatch (tests/cases/lef_size_mismatch/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {SIZE ([0-9.]+) BY} $t all w]} { puts stderr "mutate: no SIZE"; exit 1 }
set t [string map [list $all "SIZE [format %.3f [expr {$w+0.48}]] BY"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
