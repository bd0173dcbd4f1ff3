# Deliberate test bug (planted fault): the ground pin VGND of fill_1's LEF copy says USE POWER instead of GROUND.
set f plumbrow__fill_1/plumbrow__fill_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN VGND\n    (?:DIRECTION [A-Z]+ ;\n    )?USE )GROUND ;} $t {\1POWER ;} t]} {
    puts stderr "mutate: $f: no 'USE GROUND ;' at the head of PIN VGND"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
