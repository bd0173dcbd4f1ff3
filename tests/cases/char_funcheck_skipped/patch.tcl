# Deliberate test bug: this script writes a copy of char/funcheck.tcl whose verdict loop passes over the first cell of the list, for the planted cases char_funcheck_skipped and char_funcheck_none (their case files say what must catch it).
# The copy lives outside char/, so the charlib.tcl it sources is named by the repo's char folder;
# the rest of the copy is char/funcheck.tcl as it is (the cell is simulated, never judged).
#   tclsh tests/cases/char_funcheck_skipped/patch.tcl char/funcheck.tcl OUT.tcl
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] script_patch.tcl]
patch_open [lindex $argv 0] [lindex $argv 1]
patch {source [file join [file dirname [info script]] charlib.tcl]} [list source [file join $chardir charlib.tcl]]
# the bug: the verdict loop (the one reading the ngspice results) starts at the second cell
patch "    foreach c \$cells \{\n        set ci \[dict get \$info \$c\]\n        set class \[dict get \$ci class\]\n        if \{\[dict get \$expect" \
      "    foreach c \[lrange \$cells 1 end\] \{\n        set ci \[dict get \$info \$c\]\n        set class \[dict get \$ci class\]\n        if \{\[dict get \$expect"
patch_save
