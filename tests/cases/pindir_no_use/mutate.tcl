# Deliberate test bug (planted fault): the USE statement of PIN Y is deleted from inv_1's LEF copy.
set f plumbrow__inv_1/plumbrow__inv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN Y\n    DIRECTION OUTPUT ;\n)    USE SIGNAL ;\n} $t {\1} t]} {
    puts stderr "mutate: $f: no 'USE SIGNAL ;' at the head of PIN Y"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
