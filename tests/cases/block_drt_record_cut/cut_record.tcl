# Deliberate test bug: writes a copy of the router report of block_drt_short without its last line (the violation's bbox), as a router stopped while writing leaves it, to the given file in build/tests; the committed report is only read.
#   tclsh tests/cases/block_drt_record_cut/cut_record.tcl <out 5_route_drc.rpt>
lassign $argv out
set h [open tests/cases/block_drt_short/5_route_drc.rpt]; set t [string trimright [read $h] \n]; close $h
set e [string last \n $t]
if {$e < 0 || ![string match *bbox* [string range $t $e end]]} { puts stderr "cut_record: the report does not end with a bbox line"; exit 2 }
set h [open $out w]; puts $h [string range $t 0 [expr {$e - 1}]]; close $h
puts "cut_record: $out"
