# Deliberate test bug: inv_1's layout gets a seventh port label, A2 (signal input), on the li1 of its input A, for the planted case ports_mag_extra_label.
set f plumbrow__inv_1/plumbrow__inv_1.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
set lab "rlabel locali 31 228 89 294 0 A\nport 1 nsew signal input\n"
if {[string first $lab $t] < 0} { puts stderr "mutate: $f: no port label A on locali 31 228 89 294"; exit 1 }
set t [string map [list $lab "${lab}rlabel locali 31 228 89 294 0 A2\nport 7 nsew signal input\n"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
