# Deliberate test bug (planted fault): the supply pin VPWR of fill_2's LEF copy says DIRECTION OUTPUT instead of INOUT.
set f plumbrow__fill_2/plumbrow__fill_2.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN VPWR\n    DIRECTION )INOUT ;} $t {\1OUTPUT ;} t]} {
    puts stderr "mutate: $f: no 'DIRECTION INOUT ;' at the head of PIN VPWR"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
