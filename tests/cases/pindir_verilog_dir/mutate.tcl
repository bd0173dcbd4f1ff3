# Deliberate test bug (planted fault): inv_1's schematic copy is deleted (so the kit reads the
# Verilog model's ports), and the input A of its LEF copy says DIRECTION OUTPUT.
set s plumbrow__inv_1/plumbrow__inv_1.sch
if {![file exists $s]} { puts stderr "mutate: $s not found"; exit 1 }
file delete $s
set f plumbrow__inv_1/plumbrow__inv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n  PIN A\n    DIRECTION )INPUT ;} $t {\1OUTPUT ;} t]} {
    puts stderr "mutate: $f: no 'DIRECTION INPUT ;' at the head of PIN A"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
