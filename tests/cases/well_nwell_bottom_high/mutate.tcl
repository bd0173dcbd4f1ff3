# Deliberate test bug (planted fault): inv_1's nwell bottom edge one grid step (0.005 um) above the template's nwell_y (1.665 for 1.66) in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__inv_1/plumbrow__inv_1.mag nwell {rect -38 332 230 704} {{rect -38 333 230 704}}
