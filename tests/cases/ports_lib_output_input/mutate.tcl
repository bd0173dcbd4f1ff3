# Deliberate test bug: a copy of the committed tt Liberty whose plumbrow__inv_1 declares its output Y 'direction : input', written beside the staged library (../output_input.lib) for the planted case ports_lib_output_input; its template (tpl.tcl) names the copy in place of the tt file.
set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set src [file join $repo lib plumbrow__tt_025C_1v80.lib]
set fh [open $src]; set t [read $fh]; close $fh
set c [string first {cell ("plumbrow__inv_1")} $t]
set p [string first {pin ("Y") } $t $c]
if {$c < 0 || $p < 0} { puts stderr "mutate: $src: no pin Y in cell plumbrow__inv_1"; exit 1 }
set d [string first {direction : output;} $t $p]
if {$d < 0 || $d > $p + 80} { puts stderr "mutate: $src: pin Y of plumbrow__inv_1 does not begin with 'direction : output;'"; exit 1 }
set t [string replace $t $d [expr {$d + [string length {direction : output;}] - 1}] {direction : input;}]
set fh [open [file join [pwd] .. output_input.lib] w]; puts -nonewline $fh $t; close $fh
