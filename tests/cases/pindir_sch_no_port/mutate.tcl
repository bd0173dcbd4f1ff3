# Deliberate test bug (planted fault): every port symbol line is deleted from inv_1's schematic copy.
set f plumbrow__inv_1/plumbrow__inv_1.sch
set fh [open $f]; set t [read $fh]; close $fh
set n [regsub -all -line {^C \{devices/i?o?pin\.sym\}[^\n]*\n} $t "" t]
if {!$n} { puts stderr "mutate: $f: no port symbol line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
