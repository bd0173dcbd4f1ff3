# Deliberate test bug (planted fault): the double-height tpdiceff_1's nwell top edge (the upper row's nwell bottom edge, mirrored: 6.66 - 1.66 = 5.00) one grid step (0.005 um) higher, 5.005, in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__tpdiceff_1/plumbrow__tpdiceff_1.mag nwell {rect -38 332 4838 1000} {{rect -38 332 4838 1001}}
