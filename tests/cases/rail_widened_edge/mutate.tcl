# Deliberate test bug (planted fault): a met1 rect x 1.34..1.44 (the right cell edge),
# y 0.24..0.245 on top of nor2_1's met1 VGND rail (.mag units of 0.005 um).
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__nor2_1/plumbrow__nor2_1.mag metal1 "rect 0 17 288 48" [list "rect 0 17 288 48" "rect 268 48 288 49"]
