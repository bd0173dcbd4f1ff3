# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_untimed_output (tests/cases/lib_untimed_output/case says what must catch it).
# Planted fault for char/check.tcl (sta, resim): the timing group of plumbrow__inv_1's output Y removed; its function "!A" and its internal_power stay.
#   tclsh tests/cases/lib_untimed_output/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set p [lsearch -start $i -regexp $L {^\s*pin \("Y"\) \{}]
set t [expr {$p < 0 ? -1 : [lsearch -start $p -regexp $L {^\s*timing \(\) \{}]}]
if {$t < 0 || $t > $c} { puts stderr "mutate.tcl: $in: no timing group of plumbrow__inv_1 pin Y"; exit 2 }
# the group's last line: where its braces balance
set depth 0
for {set e $t} {$e < [llength $L]} {incr e} {
    set l [lindex $L $e]
    incr depth [expr {[regexp -all {\{} $l] - [regexp -all {\}} $l]}]
    if {$depth == 0} break
}
if {$depth != 0} { puts stderr "mutate.tcl: $in: the timing group of plumbrow__inv_1 is not closed"; exit 2 }
set L [lreplace $L $t $e]
# this cell must have no other timing group left (the fault is one output with no arc at all)
set next [lsearch -start [expr {$i + 1}] -regexp $L {^\s*cell \(}]
if {[lsearch -regexp [lrange $L $i $next] {^\s*timing \(}] >= 0} { puts stderr "mutate.tcl: $in: plumbrow__inv_1 has a second timing group"; exit 2 }
lib_save
