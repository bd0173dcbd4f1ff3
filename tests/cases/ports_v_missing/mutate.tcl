# Deliberate test bug: inv_1's Verilog model is deleted, for the planted case ports_v_missing.
set f plumbrow__inv_1/plumbrow__inv_1.v
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
file delete $f
