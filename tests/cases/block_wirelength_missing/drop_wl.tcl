# Deliberate test bug: removes the "Total wire length = L um." lines after the router's last "Complete detail routing." from a COPY of the route log (build/tests/block_wirelength_missing/orfs), never from build/block.
#   tclsh tests/cases/block_wirelength_missing/drop_wl.tcl <copied 5_2_route.log>
lassign $argv f
set h [open $f]; set t [read $h]; close $h
set ends [regexp -all -inline -indices -line {^\[INFO DRT-0198\] Complete detail routing\.$} $t]
if {![llength $ends]} { puts stderr "drop_wl: $f: no Complete detail routing line"; exit 2 }
set e [lindex $ends end 0]
set tail [string range $t $e end]
if {![regsub -all -line {^Total wire length = [0-9.]+ um\.\n} $tail "" tail]} { puts stderr "drop_wl: $f: no Total wire length line after it"; exit 2 }
set h [open $f w]; puts -nonewline $h "[string range $t 0 [expr {$e - 1}]]$tail"; close $h
puts "drop_wl: $f"
