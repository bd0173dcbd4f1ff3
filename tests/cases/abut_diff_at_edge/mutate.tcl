# Deliberate test bug (planted fault): an ndiff strip x 0-0.135 um at inv_1's left cell edge.
set f plumbrow__inv_1/plumbrow__inv_1.mag
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {<< ndiff >>\n} $t]} { puts stderr "mutate: no ndiff"; exit 1 }
# 0 .. 0.135 um wide strip at the left edge, across the n diffusion's height (0.27-1.01 um)
set t [string map [list "<< ndiff >>\n" "<< ndiff >>\nrect 0 54 27 202\n"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
