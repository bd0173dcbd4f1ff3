# Deliberate test bug: this script makes the faulty copy for the planted case pinaccess_met3_offtrack (tests/cases/pinaccess_met3_offtrack/case says what must catch it).
set f plumbrow__tpdiceff_1/plumbrow__tpdiceff_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
set old "LAYER met3 ;\n        RECT 14.715 4.460 16.005 4.790 ;"
if {![regexp {PIN QB\n.*?END QB\n} $t pin] || [string first $old $pin] < 0} { puts stderr "mutate: no met3 rect 14.715 4.460 16.005 4.790 in PIN QB"; exit 1 }
set new [string map [list $old "LAYER met3 ;\n        RECT 15.195 4.460 15.525 4.790 ;"] $pin]
set t [string map [list $pin $new] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
