# Deliberate test bug: this script makes the faulty copy for the planted case bad_mag_layer (tests/cases/bad_mag_layer/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.mag
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {<< locali >>} $t "<< frobium >>\nrect 0 0 10 10\n<< locali >>" t]} { puts stderr "mutate: no locali"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
