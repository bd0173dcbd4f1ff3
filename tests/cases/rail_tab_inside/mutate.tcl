# Deliberate test bug (planted change, a legal one): a met1 rect x 1.335..1.435 y 0.24..0.245
# (0.005 um from the right cell edge) and a met1 tab x 0.6..0.75 y 0.24..0.54 on top of
# nor2_1's met1 VGND rail (.mag units of 0.005 um).
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__nor2_1/plumbrow__nor2_1.mag metal1 "rect 0 17 288 48" [list "rect 0 17 288 48" "rect 267 48 287 49" "rect 120 48 150 108"]
