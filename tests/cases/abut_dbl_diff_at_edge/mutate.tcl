# Deliberate test bug (planted fault): dblinv_1's upper n diffusion stretched to its right cell edge.
# stretch the upper row's ndiff (y 5.77-6.295 um) from x 0.405 to the cell edge 0.96 (0.005 um units)
set f plumbrow__dblinv_1/plumbrow__dblinv_1.mag
set fh [open $f]; set t [read $fh]; close $fh
if {![string match "*<< ndiff >>\nrect 27 1259 81 1278\n*" $t]} { puts stderr "mutate: upper ndiff not found"; exit 1 }
set t [string map [list "<< ndiff >>\n" "<< ndiff >>\nrect 81 1154 192 1259\n"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
