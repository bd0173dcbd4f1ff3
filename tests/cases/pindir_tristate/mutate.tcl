# Deliberate test bug (planted fault): the output X of buf_1's LEF copy says DIRECTION OUTPUT TRISTATE.
set f plumbrow__buf_1/plumbrow__buf_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN X\n    DIRECTION OUTPUT) ;} $t {\1 TRISTATE ;} t]} {
    puts stderr "mutate: $f: no 'DIRECTION OUTPUT ;' at the head of PIN X"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
