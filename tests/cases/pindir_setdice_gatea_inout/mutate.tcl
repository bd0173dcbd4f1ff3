# Deliberate test bug (planted fault): the input GATEA of setdice_1's LEF copy says DIRECTION INOUT instead of INPUT.
set f plumbrow__setdice_1/plumbrow__setdice_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN GATEA\n    DIRECTION )INPUT ;} $t {\1INOUT ;} t]} {
    puts stderr "mutate: $f: no 'DIRECTION INPUT ;' at the head of PIN GATEA"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
