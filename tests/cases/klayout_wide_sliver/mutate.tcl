# Deliberate test bug (planted fault): a 0.1 x 0.1 um li1 square added to tpdice_1's GDS in the
# middle of the 26.88 um wide cell (x 14.95-15.05, y 2.30-2.40 um), at least 0.2 um from any li1
# of the cell and 14.95 um from its nearer edge, so no neighbour takes part (li.1 width, li.6
# area).  Only the KLayout deck (k) reads the GDS.
set here [file dirname [file normalize [info script]]]
set f plumbrow__tpdice_1/plumbrow__tpdice_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not staged"; exit 1 }
set out [exec klayout -b -r $here/../klayout_li_sliver/inject.py -rd gds=$f -rd cell=plumbrow__tpdice_1 -rd box=14.95\ 2.30\ 15.05\ 2.40 -rd clear=0.2 2>@1]
if {[string first INJECT_DONE $out] < 0} { puts stderr "mutate: $out"; exit 1 }
