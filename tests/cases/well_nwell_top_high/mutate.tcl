# Deliberate test bug (planted fault): nand2_1's nwell top edge one grid step (0.005 um) above the template's nwell_y (3.525 for 3.52) in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__nand2_1/plumbrow__nand2_1.mag nwell {rect -38 332 326 704} {{rect -38 332 326 705}}
