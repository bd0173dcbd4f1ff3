# Deliberate test bug: this script makes the faulty copy for the planted case pin_layer_met1 (tests/cases/pin_layer_met1/case says what must catch it).
# In the staged inv_1 LEF, PIN A's PORT shape is moved from li1 to met1 (the LAYER line of the pin).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__inv_1 A {^\s*LAYER li1 ;\s*$} map {li1 met1}
