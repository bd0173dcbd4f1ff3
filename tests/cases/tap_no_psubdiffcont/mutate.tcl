# Deliberate test bug (planted fault): the tap cell's only psubdiffcont (the p+ substrate contact
# to VGND) becomes psubdiff: the p tap diffusion stays, with no contact on it.
set f plumbrow__tap_1/plumbrow__tap_1.mag
set fh [open $f]; set t [read $fh]; close $fh
set old "<< psubdiffcont >>\nrect 31 88 65 122\n"
if {[string first $old $t] < 0} { puts stderr "mutate: psubdiffcont rect 31 88 65 122 not found in $f"; exit 1 }
set t [string map [list $old "" "<< psubdiff >>\n" "<< psubdiff >>\nrect 31 88 65 122\n"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
