# Deliberate test bug: this script makes the faulty copy for the planted case lef_malformed (tests/cases/lef_malformed/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
# drop the last number of the first RECT
if {![regsub {(RECT [-0-9.]+ [-0-9.]+ [-0-9.]+) [-0-9.]+ ;} $t {\1 ;} t]} { puts stderr "mutate: no RECT"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
