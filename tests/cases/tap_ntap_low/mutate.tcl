# Deliberate test bug (planted fault): the tap cell's nsubdiffcont (y 2.72-2.89 um) and its
# nsubdiff (y 2.60-3.01 um) moved down by 1.06 um, the contact to y 1.66-1.83 um; the li1 from
# the contact to the VPWR rail is stretched down to keep it on VPWR.
set f plumbrow__tap_1/plumbrow__tap_1.mag
set fh [open $f]; set t [read $fh]; close $fh
set map {
    "<< nsubdiff >>\nrect 27 578 69 602\nrect 27 544 31 578\nrect 65 544 69 578\nrect 27 520 69 544\n"
    "<< nsubdiff >>\nrect 27 366 69 390\nrect 27 332 31 366\nrect 65 332 69 366\nrect 27 308 69 332\n"
    "<< nsubdiffcont >>\nrect 31 544 65 578\n"
    "<< nsubdiffcont >>\nrect 31 332 65 366\n"
    "rect 31 578 65 649\n"
    "rect 31 366 65 649\n"
    "rect 31 528 65 544\n"
    "rect 31 316 65 332\n"
}
foreach {a b} $map {
    if {[string first $a $t] < 0} { puts stderr "mutate: '[string trim $a]' not found in $f"; exit 1 }
}
set t [string map $map $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
