# Deliberate test bug: this script makes the faulty copy for the planted case lib_delay_halved (tests/cases/lib_delay_halved/case says what must catch it).
# Planted fault for char/check.tcl (resim): halve every value of the first cell_rise table.
#   tclsh tests/cases/lib_delay_halved/mutate.tcl IN.lib OUT.lib
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: mutate.tcl IN.lib OUT.lib"; exit 2 }
if {![file readable $in]} { puts stderr "mutate.tcl: $in: Liberty not found"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
if {![regexp -indices {cell_rise \("[^"]*"\) \{\s*values \(([^;]*)\);} $t -> v]} {
    puts stderr "mutate.tcl: $in: no cell_rise table"; exit 2
}
set vals [string range $t {*}$v]
set half [regsub -all {[0-9]+\.[0-9]+} $vals {[format %.5f [expr {\0 / 2.0}]]}]
set t [string replace $t {*}$v [subst -novariables -nobackslashes $half]]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
