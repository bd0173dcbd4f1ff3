# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_check_capacitance (tests/cases/lib_check_capacitance/case says what must catch it).
# Planted fault for the Liberty readers: the capacitance of plumbrow__dff_1's pin D (a number attribute meas/vs_hs.tcl reads) written 0.009.65.
#   tclsh tests/cases/lib_check_capacitance/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set d [lsearch -regexp $L {^\s*cell \("plumbrow__dff_1"\) \{}]
set p [expr {$d < 0 ? -1 : [lsearch -start $d -regexp $L {^\s*pin \("D"\) \{}]}]
if {$p < 0} { puts stderr "mutate.tcl: $in: no pin D of plumbrow__dff_1"; exit 2 }
set r [lsearch -start $p -regexp $L {^\s*capacitance : }]
if {$r < 0 || ![regsub {^(\s*capacitance : [0-9]+\.[0-9][0-9][0-9])([0-9]+;)$} [lindex $L $r] {\1.\2} new]} { puts stderr "mutate.tcl: $in: the capacitance of pin D not as expected"; exit 2 }
lset L $r $new
lib_save
