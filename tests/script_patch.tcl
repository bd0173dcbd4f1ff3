# Writing a patched copy of a script, for planted faults (sourced by a planted-fault script, whose
# first line says it is a deliberate test bug).  The copy lives outside the script's folder, so
# files the script sources from its own folder are named by that folder in the copy.
#   source tests/script_patch.tcl
#   patch_open IN OUT     read IN (exit 2 naming it when unreadable); ::chardir is IN's folder
#   patch FROM TO         replace FROM, which must occur exactly once in the text, by TO
#   patch_save            write the copy to OUT
proc patch_open {in out} {
    global t patch_in patch_out chardir
    if {$in eq "" || $out eq ""} { puts stderr "usage: [file tail $::argv0] IN.tcl OUT.tcl"; exit 2 }
    if {![file readable $in]} { puts stderr "[file tail $::argv0]: $in: not found"; exit 2 }
    set fh [open $in]; set t [read $fh]; close $fh
    set patch_in $in; set patch_out $out
    set chardir [file dirname [file normalize $in]]
}
proc patch {from to} {
    global t patch_in
    set n 0; set i 0
    while {[set i [string first $from $t $i]] >= 0} { incr n; incr i }
    if {$n != 1} { puts stderr "[file tail $::argv0]: $patch_in: '$from' found $n times, not once ([file tail $patch_in] changed: update this patch)"; exit 2 }
    set t [string map [list $from $to] $t]
}
proc patch_save {} {
    global t patch_out
    set fh [open $patch_out w]; puts -nonewline $fh $t; close $fh
}
