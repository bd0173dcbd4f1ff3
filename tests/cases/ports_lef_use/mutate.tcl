# Deliberate test bug: inv_1's LEF gives its body pin VNB 'USE POWER' (the template's pin_use, the layout's port use and the Liberty pg_type pwell say ground), for the planted case ports_lef_use.
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN VNB\n    DIRECTION INOUT ;\n    USE )GROUND ;} $t {\1POWER ;} t]} {
    puts stderr "mutate: $f: no 'USE GROUND ;' at the head of PIN VNB"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
