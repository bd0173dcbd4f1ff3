# Deliberate test bug: this script writes a copy of char/check.tcl that compares only the first cell with a delay arc, for the planted case lib_resim_first_only (tests/cases/lib_resim_first_only/case says what must catch it).
# The copy lives outside char/, so its own files (charlib.tcl, libread.tcl, char.tcl) are named
# by the repo's char folder; the rest of the copy is char/check.tcl as it is.
#   tclsh tests/cases/lib_resim_first_only/patch.tcl char/check.tcl OUT.tcl
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] script_patch.tcl]
patch_open [lindex $argv 0] [lindex $argv 1]
patch {set chardir [file dirname [file normalize [info script]]]} [list set chardir $chardir]
patch {source [file join [file dirname [info script]] charlib.tcl]} [list source [file join $chardir charlib.tcl]]
patch {source [file join [file dirname [info script]] libread.tcl]} [list source [file join $chardir libread.tcl]]
# the bug: only the first cell is compared (the case reads an earlier re-simulation, so the loop
# that compares is all the copy changes)
patch "foreach c \$arc_cells \{\n            lassign \[first_arc" "foreach c \[lrange \$arc_cells 0 0\] \{\n            lassign \[first_arc"
patch_save
