# Deliberate test bug (planted fault): a 0.1 x 0.1 um li1 square added to inv_1's GDS at
# x 0.4-0.5, y 2.5-2.6 um of the cell (li.1 width, li.6 area; 0.055 um from the cell's own li1:
# li.3).  Only the KLayout deck (k) reads the GDS.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not staged"; exit 1 }
set out [exec klayout -b -r $here/inject.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd box=0.4\ 2.5\ 0.5\ 2.6 -rd clear=0 2>@1]
if {[string first INJECT_DONE $out] < 0} { puts stderr "mutate: $out"; exit 1 }
