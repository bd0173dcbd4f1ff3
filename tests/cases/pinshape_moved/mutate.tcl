# Deliberate test bug: this script makes the faulty copy for the planted case pinshape_moved (tests/cases/pinshape_moved/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.lef
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {PIN A\n.*?RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $t all x1 y1 x2 y2]} { puts stderr "mutate: no PIN A rect"; exit 1 }
set r "RECT [format %.3f [expr {$x1+0.48}]] $y1 [format %.3f [expr {$x2+0.48}]] $y2 ;"
set new [string map [list "RECT $x1 $y1 $x2 $y2 ;" $r] $all]
set t [string map [list $all $new] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
