# Deliberate test bug (planted fault): the DIRECTION statement of PIN A is deleted from
# inv_1's LEF copy.
set f plumbrow__inv_1/plumbrow__inv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN A\n)    DIRECTION INPUT ;\n} $t {\1} t]} {
    puts stderr "mutate: $f: no 'DIRECTION INPUT ;' at the head of PIN A"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
