# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_check_constraint (tests/cases/lib_check_constraint/case says what must catch it).
# Planted fault for the Liberty readers: plumbrow__dff_1's setup rise_constraint (a scalar constraint table) holds inf.
#   tclsh tests/cases/lib_check_constraint/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set d [lsearch -regexp $L {^\s*cell \("plumbrow__dff_1"\) \{}]
set p [expr {$d < 0 ? -1 : [lsearch -start $d -regexp $L {^\s*rise_constraint \(}]}]
if {$p < 0} { puts stderr "mutate.tcl: $in: no rise_constraint table of plumbrow__dff_1"; exit 2 }
set r [expr {$p + 1}]
if {![regsub {^(\s*values \(")[-+0-9.eE]+("\);)$} [lindex $L $r] {\1inf\2} new]} { puts stderr "mutate.tcl: $in: the constraint value not as expected"; exit 2 }
lset L $r $new
lib_save
