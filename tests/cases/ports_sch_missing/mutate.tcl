# Deliberate test bug: nand2_1's schematic loses the ipin symbol of its input B (the wires named B stay), for the planted case ports_sch_missing.
set f plumbrow__nand2_1/plumbrow__nand2_1.sch
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
set pin "C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=B}\n"
if {[string first $pin $t] < 0} { puts stderr "mutate: $f: no ipin of B"; exit 1 }
set t [string map [list $pin ""] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
