# Deliberate test bug: a copy of a Liberty file (argument 1, written to argument 2) cut short after the line 'direction : output;' of plumbrow__nand2_1's pin Y, for the planted case ports_lib_truncated.
lassign $argv src dst
set fh [open $src]; set t [read $fh]; close $fh
set c [string first {cell ("plumbrow__nand2_1")} $t]
set p [string first {pin ("Y") } $t $c]
set d [string first "direction : output;\n" $t $p]
if {$c < 0 || $p < 0 || $d < 0 || $d > $p + 80} { puts stderr "mutate: $src: no 'direction : output;' at the head of pin Y of plumbrow__nand2_1"; exit 1 }
set fh [open $dst w]; puts -nonewline $fh [string range $t 0 [expr {$d + [string length "direction : output;\n"] - 1}]]; close $fh
