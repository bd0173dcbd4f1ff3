# Deliberate test bug: a copy of the committed tt Liberty whose plumbrow__inv_1 output Y has lost its 'function' (its delay arcs stay), written beside the staged library (../no_function.lib) for the planted case ports_lib_no_function; its template (tpl.tcl) names the copy in place of the tt file.
set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set src [file join $repo lib plumbrow__tt_025C_1v80.lib]
set fh [open $src]; set t [read $fh]; close $fh
set c [string first {cell ("plumbrow__inv_1")} $t]
set p [string first {pin ("Y") } $t $c]
set f [string first {function : "!A";} $t $p]
if {$c < 0 || $p < 0 || $f < 0 || $f > $p + 120} { puts stderr "mutate: $src: pin Y of plumbrow__inv_1 has no 'function : \"!A\";'"; exit 1 }
set t [string replace $t $f [expr {$f + [string length {function : "!A";}] - 1}] ""]
set fh [open [file join [pwd] .. no_function.lib] w]; puts -nonewline $fh $t; close $fh
