# Deliberate test bug: nand2_1's Verilog model names its second input BN instead of B (header and body), for the planted case ports_verilog_renamed.
set f plumbrow__nand2_1/plumbrow__nand2_1.v
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -all {\mB\M} $t BN t] != 2} { puts stderr "mutate: $f: not exactly two B (port and assign)"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
