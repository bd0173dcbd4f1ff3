# Deliberate test bug (planted fault): inv_1's .gds is overwritten with a line of text.
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f w]; puts $fh "not a GDS file"; close $fh
