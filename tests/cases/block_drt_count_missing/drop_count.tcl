# Deliberate test bug: removes every "Number of violations = N." line (DRT-0199) from a COPY of the route log (build/tests/block_drt_count_missing/orfs), never from build/block.
#   tclsh tests/cases/block_drt_count_missing/drop_count.tcl <copied 5_2_route.log>
lassign $argv f
set h [open $f]; set t [read $h]; close $h
set n [regsub -all -line {^\[INFO DRT-0199\]\s+Number of violations = \d+\.\n} $t "" t]
if {!$n} { puts stderr "drop_count: $f: no Number of violations line"; exit 2 }
set h [open $f w]; puts -nonewline $h $t; close $h
puts "drop_count: $f: $n lines removed"
