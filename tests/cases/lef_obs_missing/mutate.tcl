# Deliberate test bug: this script makes the faulty copy for the planted case lef_obs_missing (tests/cases/lef_obs_missing/case says what must catch it).
set f plumbrow__buf_2/plumbrow__buf_2.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set out {}; set inobs 0; set done 0
foreach line $lines {
    if {[string trim $line] eq "OBS"} { set inobs 1 }
    if {$inobs && !$done && [string match "*RECT *" $line]} { set done 1; continue }
    lappend out $line
}
if {!$done} { puts stderr "mutate: no OBS rect"; exit 1 }
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
