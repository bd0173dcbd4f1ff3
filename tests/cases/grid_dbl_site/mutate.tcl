# Deliberate test bug: this script makes the faulty copy for the planted case grid_dbl_site (tests/cases/grid_dbl_site/case says what must catch it).
set f plumbrow__dblinv_1/plumbrow__dblinv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {[string first "SITE unitdbl ;" $t] < 0} { puts stderr "mutate: SITE unitdbl not found"; exit 1 }
set fh [open $f w]; puts -nonewline $fh [string map {"SITE unitdbl ;" "SITE unit ;"} $t]; close $fh
