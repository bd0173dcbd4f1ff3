# Deliberate test bug: this script makes the faulty copy for the planted case pin_layer_met2_beside_li1 (tests/cases/pin_layer_met2_beside_li1/case says what must catch it).
# In the staged tpdiceff_1 LEF, PIN CLKA's PORT gets a met2 rect after its li1 rects: the CLK net's
# met2 landing pad where its met3 crossing reaches the upper row (a rect of the LEF's met2 OBS).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
set c plumbrow__tpdiceff_1
set pad "RECT 1.995 4.485 2.365 4.765 ;"
if {[string first $pad [mut::text $c/$c.lef]] < 0} { mut::die "$c/$c.lef: no met2 rect '$pad'" }
mut::lef_pin $c CLKA {^\s*END\s*$} map [list END "  LAYER met2 ;\n        $pad\n    END"]
