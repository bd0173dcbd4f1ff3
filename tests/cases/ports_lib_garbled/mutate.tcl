# Deliberate test bug: a copy of a Liberty file (argument 1, written to argument 2) whose plumbrow__nand2_1 pin Y lacks the ';' ending 'direction : output', for the planted case ports_lib_garbled.
lassign $argv src dst
set fh [open $src]; set t [read $fh]; close $fh
set c [string first {cell ("plumbrow__nand2_1")} $t]
set p [string first {pin ("Y") } $t $c]
set d [string first {direction : output;} $t $p]
if {$c < 0 || $p < 0 || $d < 0 || $d > $p + 80} { puts stderr "mutate: $src: no 'direction : output;' at the head of pin Y of plumbrow__nand2_1"; exit 1 }
set e [expr {$d + [string length {direction : output}]}]
set t [string replace $t $e $e ""]
set fh [open $dst w]; puts -nonewline $fh $t; close $fh
