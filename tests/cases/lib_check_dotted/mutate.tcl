# Deliberate test bug: this script makes the damaged Liberty copy for the planted case lib_check_dotted (tests/cases/lib_check_dotted/case says what must catch it).
# Planted fault for the Liberty readers: the second entry of row 1 of plumbrow__dff_1's first rise_power (a power table) replaced by 1.2.3.
#   tclsh tests/cases/lib_check_dotted/mutate.tcl IN.lib OUT.lib
source [file join [file dirname [info script]] .. .. lib_edit.tcl]
set d [lsearch -regexp $L {^\s*cell \("plumbrow__dff_1"\) \{}]
set p [expr {$d < 0 ? -1 : [lsearch -start $d -regexp $L {^\s*rise_power \(}]}]
if {$p < 0} { puts stderr "mutate.tcl: $in: no rise_power table of plumbrow__dff_1"; exit 2 }
set r [expr {$p + 1}]
if {![regsub {^(\s*values \("[-+0-9.eE]+, )[-+0-9.eE]+,} [lindex $L $r] {\11.2.3,} new]} { puts stderr "mutate.tcl: $in: row 1 not as expected"; exit 2 }
lset L $r $new
lib_save
