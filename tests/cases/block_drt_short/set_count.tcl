# Deliberate test bug: sets the detailed router's final violation count in a COPY of the route log (build/tests/<case>/orfs, made by block_copy_clean/copy.sh), never in build/block.
#   tclsh tests/cases/block_drt_short/set_count.tcl <copied 5_2_route.log> <count>
# The last "Number of violations = N." before the last "Complete detail routing." becomes the
# given count: a log that agrees with a planted router report (block_drt_short, 1 violation) or
# that disagrees with the empty report of the clean route (block_drt_empty).
lassign $argv f n
set h [open $f]; set t [read $h]; close $h
set ends [regexp -all -inline -indices -line {^\[INFO DRT-0198\] Complete detail routing\.$} $t]
if {![llength $ends]} { puts stderr "set_count: $f: no Complete detail routing line"; exit 2 }
set e [lindex $ends end 0]
set hits [regexp -all -inline -indices -line {^\[INFO DRT-0199\]\s+Number of violations = \d+\.$} [string range $t 0 $e]]
if {![llength $hits]} { puts stderr "set_count: $f: no Number of violations line"; exit 2 }
lassign [lindex $hits end] a b
set t [string replace $t $a $b "\[INFO DRT-0199\]   Number of violations = $n."]
set h [open $f w]; puts -nonewline $h $t; close $h
puts "set_count: $f: final count $n"
