# Deliberate test bug (planted fault): a new cell plumbrow_test_sliver holding one 0.1 x 0.1 um
# li1 square, placed once in dff_1's GDS (turned by 90 degrees) so that the square lands at
# x 5.50-5.60, y 1.20-1.30 um of dff_1, at least 0.2 um from any li1 of dff_1 (li.1 width, li.6
# area).  The deck reports it in plumbrow_test_sliver's own coordinates.  Only the KLayout deck
# (k) reads the GDS.
set here [file dirname [file normalize [info script]]]
set f plumbrow__dff_1/plumbrow__dff_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not staged"; exit 1 }
set out [exec klayout -b -r $here/../klayout_li_sliver/inject.py -rd gds=$f -rd cell=plumbrow__dff_1 -rd box=5.50\ 1.20\ 5.60\ 1.30 -rd clear=0.2 -rd sub=plumbrow_test_sliver 2>@1]
if {[string first INJECT_DONE $out] < 0} { puts stderr "mutate: $out"; exit 1 }
