# plumbrow_hs with a tap_contacts entry that names no rail of the template (VDD): bad input
source template/plumbrow_hs.tcl
set tap_contacts {psubdiffcont VGND nsubdiffcont VDD}
