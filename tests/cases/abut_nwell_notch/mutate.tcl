# Deliberate test bug (planted fault): a notch in inv_1's nwell at its left cell edge.
# cut a 0.3 x 0.5 um notch out of the nwell at the left cell edge (magscale 1 2: 0.005 um units)
set f plumbrow__inv_1/plumbrow__inv_1.mag
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {<< nwell >>\nrect (-?\d+) (\d+) (\d+) (\d+)\n} $t all x1 y1 x2 y2]} { puts stderr "mutate: no nwell rect"; exit 1 }
# keep everything but x<60 (0.3 um), 400<y<500 (2.0-2.5 um)
set new "<< nwell >>\nrect $x1 $y1 $x2 400\nrect 60 400 $x2 500\nrect $x1 500 $x2 $y2\n"
set fh [open $f w]; puts -nonewline $fh [string map [list $all $new] $t]; close $fh
