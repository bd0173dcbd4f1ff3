# Deliberate test bug: this script makes the faulty copy for the planted case pin_layer_strap_met1 (tests/cases/pin_layer_strap_met1/case says what must catch it; pin_layer_strap_listed runs it too).
# In the staged nand2_2 LEF, the met1 strap of input B (its only OBS rect) moves into PIN B's PORT.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
set c plumbrow__nand2_2
set strap "RECT 0.155 1.180 2.185 1.410 ;"
mut::replace $c lef "  OBS\n      LAYER met1 ;\n        $strap\n  END\n" ""
mut::lef_pin $c B {^\s*END\s*$} map [list END "  LAYER met1 ;\n        $strap\n    END"]
