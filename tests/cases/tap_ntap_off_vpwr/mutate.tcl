# Deliberate test bug (planted fault): the li1 strip from the tap cell's nsubdiffcont
# (y 2.72-2.89 um) up to the VPWR rail (y 3.245 um) is removed, so the contact no longer ties the
# well to VPWR.
set f plumbrow__tap_1/plumbrow__tap_1.mag
set fh [open $f]; set t [read $fh]; close $fh
set old "rect 31 578 65 649\n"
if {[string first "<< locali >>\n" $t] < 0 || [string first $old $t] < 0} { puts stderr "mutate: li1 rect 31 578 65 649 not found in $f"; exit 1 }
set t [string map [list $old ""] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
