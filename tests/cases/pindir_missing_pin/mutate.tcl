# Deliberate test bug (planted fault): the whole PIN B block is deleted from nand2_1's LEF copy.
set f plumbrow__nand2_1/plumbrow__nand2_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {\n  PIN B\n.*?\n  END B\n} $t "\n" t]} {
    puts stderr "mutate: $f: no PIN B ... END B block"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
