# Deliberate test bug: writes a reformatted copy of the router report of block_drt_short (its "violation type:" line spelled "Violation Type:") to the given file in build/tests; the committed report is only read.
#   tclsh tests/cases/block_drt_reformatted/reformat.tcl <out 5_route_drc.rpt>
# A reader that counts only the lines it recognizes counts 0 violations in it.
lassign $argv out
set h [open tests/cases/block_drt_short/5_route_drc.rpt]; set t [read $h]; close $h
if {![regsub -line {^violation type: } $t {Violation Type: } t]} { puts stderr "reformat: no violation type line"; exit 2 }
set h [open $out w]; puts -nonewline $h $t; close $h
puts "reformat: $out"
