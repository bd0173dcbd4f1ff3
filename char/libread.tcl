# The project's Liberty reader lives in kit/libread.tcl (the kit reads Liberty for its invariant (p)
# and is self-contained under kit/).  This file keeps the name the callers use (char/check.tcl,
# spec/unmet.tcl, tests/cases/vs_hs_sta/sta_cross.tcl source it; flow/block.mk and
# block/signoff.tcl run it as a program: tclsh char/libread.tcl FILE ...).
source [file join [file dirname [file dirname [file normalize [info script]]]] kit libread.tcl]
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} { libread::main $::argv }
