# Deliberate test bug (planted fault): every metal1, viali (mcon) and locali rect of tpdiceff_1
# that lies within the top VGND rail's met1 band (y 6.42..6.90, .mag y 1284..1380 in units of
# 0.005 um) moves up by one unit: the rail on both layers, with its mcons, one grid step higher.
set f plumbrow__tpdiceff_1/plumbrow__tpdiceff_1.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
if {[lsearch -exact $lines "magscale 1 2"] < 0} { puts stderr "mutate: $f is not at magscale 1 2"; exit 1 }
set out {}; set cur ""; set n 0; set full 0
foreach line $lines {
    if {[regexp {^<< (\S+) >>$} $line -> cur]} { lappend out $line; continue }
    if {$cur in {metal1 viali locali} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] && $y1 >= 1284 && $y2 <= 1380} {
        set line "rect $x1 [expr {$y1+1}] $x2 [expr {$y2+1}]"
        incr n
        if {$cur eq "metal1" && $x1 == 0 && $x2 == 4800} { incr full }
    }
    lappend out $line
}
# the rail's two full-width strips (y 1284..1315 and 1349..1380) must have been among them
if {$full != 2} { puts stderr "mutate: expected the 2 full-width met1 strips of the top VGND rail in $f, moved $full ($n rects)"; exit 1 }
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
