# Deliberate test bug (planted fault): inv_1's nwell ends 0.06 um inside its right edge (x 0.90 for 0.96 + 0.19 overhang) in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__inv_1/plumbrow__inv_1.mag nwell {rect -38 332 230 704} {{rect -38 332 180 704}}
