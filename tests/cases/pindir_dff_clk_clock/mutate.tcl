# Deliberate test bug (planted fault, allowed): the clock pin CLK of dff_1's LEF copy says
# USE CLOCK instead of SIGNAL, which the template's clock_pins allow.
set f plumbrow__dff_1/plumbrow__dff_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN CLK\n    DIRECTION INPUT ;\n    USE )SIGNAL ;} $t {\1CLOCK ;} t]} {
    puts stderr "mutate: $f: no 'USE SIGNAL ;' at the head of PIN CLK"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
