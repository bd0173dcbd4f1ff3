# Deliberate test bug (planted fault): a 0.1 x 0.1 um li1 square added to dff_1's GDS at
# x 0.25-0.35, y 2.25-2.35 um of the cell, at least 0.2 um from any li1 of the cell and 0.25 um
# from its left edge (li.1 width, li.6 area).  Only the KLayout deck (k) reads the GDS.
set here [file dirname [file normalize [info script]]]
set f plumbrow__dff_1/plumbrow__dff_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not staged"; exit 1 }
set out [exec klayout -b -r $here/../klayout_li_sliver/inject.py -rd gds=$f -rd cell=plumbrow__dff_1 -rd box=0.25\ 2.25\ 0.35\ 2.35 -rd clear=0.2 2>@1]
if {[string first INJECT_DONE $out] < 0} { puts stderr "mutate: $out"; exit 1 }
