# Deliberate test bug (planted fault): the body pin VPB of fill_4's LEF copy says DIRECTION OUTPUT instead of INOUT.
set f plumbrow__fill_4/plumbrow__fill_4.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN VPB\n    DIRECTION )INOUT ;} $t {\1OUTPUT ;} t]} {
    puts stderr "mutate: $f: no 'DIRECTION INOUT ;' at the head of PIN VPB"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
