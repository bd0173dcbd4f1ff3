# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_check_nan (tests/cases/lib_check_nan/case says what must catch it).
# Planted fault for the Liberty readers: the third entry of row 2 of plumbrow__inv_1's first cell_rise (a delay table) replaced by nan.
#   tclsh tests/cases/lib_check_nan/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set r [expr {$c + 2}]
if {![regsub {^(\s*"[-+0-9.eE]+, [-+0-9.eE]+, )[-+0-9.eE]+,} [lindex $L $r] {\1nan,} new]} { puts stderr "mutate.tcl: $in: row 2 not as expected"; exit 2 }
lset L $r $new
lib_save
