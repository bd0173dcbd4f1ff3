# Deliberate test bug: cuts a COPY of the route log (build/tests/block_drt_log_truncated/orfs) just before the router's last "Complete detail routing." line, as a router that stopped there leaves it; never build/block's log.
#   tclsh tests/cases/block_drt_log_truncated/cut_log.tcl <copied 5_2_route.log>
lassign $argv f
set h [open $f]; set t [read $h]; close $h
set ends [regexp -all -inline -indices -line {^\[INFO DRT-0198\] Complete detail routing\.$} $t]
if {![llength $ends]} { puts stderr "cut_log: $f: no Complete detail routing line"; exit 2 }
set h [open $f w]; puts -nonewline $h [string range $t 0 [expr {[lindex $ends end 0] - 1}]]; close $h
puts "cut_log: $f: cut before its last Complete detail routing line"
