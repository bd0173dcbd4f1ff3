# Deliberate test bug: inv_1's layout gets a seventh port label, A2 (signal input), on the li1 of its input A, for the planted case ports_mag_extra_label.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
set lab "rlabel locali 31 228 89 294 0 A\nport 1 nsew signal input\n"
mut::replace plumbrow__inv_1 mag $lab "${lab}rlabel locali 31 228 89 294 0 A2\nport 7 nsew signal input\n"
