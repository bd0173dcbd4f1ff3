# Deliberate test bug: this script makes the faulty copy for the planted case lib_regen_changed (tests/cases/lib_regen_changed/case says what must catch it).
# Planted fault for char/check.tcl (regen): the last digit of the first cell_leakage_power changed.
#   tclsh mutate.tcl IN.lib OUT.lib
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: mutate.tcl IN.lib OUT.lib"; exit 2 }
if {![file readable $in]} { puts stderr "mutate.tcl: $in: Liberty not found"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
if {![regexp -indices {cell_leakage_power : [0-9.]*([0-9]);} $t -> d]} { puts stderr "mutate.tcl: $in: no cell_leakage_power"; exit 2 }
set digit [string range $t {*}$d]
set t [string replace $t {*}$d [expr {($digit + 1) % 10}]]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
