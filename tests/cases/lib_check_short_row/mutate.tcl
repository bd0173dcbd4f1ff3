# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_check_short_row (tests/cases/lib_check_short_row/case says what must catch it).
# Planted fault for the Liberty readers: the last number of row 4 of plumbrow__nand2_1's first fall_transition (a transition table) removed (4 where index_2 has 5).
#   tclsh tests/cases/lib_check_short_row/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set d [lsearch -regexp $L {^\s*cell \("plumbrow__nand2_1"\) \{}]
set p [expr {$d < 0 ? -1 : [lsearch -start $d -regexp $L {^\s*fall_transition \(}]}]
if {$p < 0} { puts stderr "mutate.tcl: $in: no fall_transition table of plumbrow__nand2_1"; exit 2 }
set r [expr {$p + 4}]
if {![regsub {, [-+0-9.eE]+", \\$} [lindex $L $r] {", \\} new]} { puts stderr "mutate.tcl: $in: row 4 not as expected"; exit 2 }
lset L $r $new
lib_save
