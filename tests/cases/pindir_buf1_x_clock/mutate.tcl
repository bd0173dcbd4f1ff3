# Deliberate test bug (planted fault): the output X of buf_1's LEF copy says USE CLOCK instead of SIGNAL.
set f plumbrow__buf_1/plumbrow__buf_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN X\n    (?:DIRECTION [A-Z]+ ;\n    )?USE )SIGNAL ;} $t {\1CLOCK ;} t]} {
    puts stderr "mutate: $f: no 'USE SIGNAL ;' at the head of PIN X"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
