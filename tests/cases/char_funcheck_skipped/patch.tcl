# Deliberate test bug: this script writes a copy of char/funcheck.tcl whose verdict loop passes over the first cell of the list, for the planted cases char_funcheck_skipped and char_funcheck_none (their case files say what must catch it).
# The copy lives outside char/, so the charlib.tcl it sources is named by the repo's char folder;
# the rest of the copy is char/funcheck.tcl as it is (the cell is simulated, never judged).
#   tclsh tests/cases/char_funcheck_skipped/patch.tcl char/funcheck.tcl OUT.tcl
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: patch.tcl char/funcheck.tcl OUT.tcl"; exit 2 }
if {![file readable $in]} { puts stderr "patch.tcl: $in: not found"; exit 2 }
set fh [open $in]; set t [read $fh]; close $fh
set chardir [file dirname [file normalize $in]]
proc patch {from to} {
    global t in
    set n 0; set i 0
    while {[set i [string first $from $t $i]] >= 0} { incr n; incr i }
    if {$n != 1} { puts stderr "patch.tcl: $in: '$from' found $n times, not once (funcheck.tcl changed: update this patch)"; exit 2 }
    set t [string map [list $from $to] $t]
}
patch {source [file join [file dirname [info script]] charlib.tcl]} [list source [file join $chardir charlib.tcl]]
# the bug: the verdict loop (the one reading the ngspice results) starts at the second cell
patch "    foreach c \$cells \{\n        set ci \[dict get \$info \$c\]\n        set class \[dict get \$ci class\]\n        if \{\[dict get \$expect" \
      "    foreach c \[lrange \$cells 1 end\] \{\n        set ci \[dict get \$info \$c\]\n        set class \[dict get \$ci class\]\n        if \{\[dict get \$expect"
set fh [open $out w]; puts -nonewline $fh $t; close $fh
