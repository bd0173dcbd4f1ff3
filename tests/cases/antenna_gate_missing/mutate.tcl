# Deliberate test bug: this script makes the faulty copy for the planted case antenna_gate_missing (tests/cases/antenna_gate_missing/case says what must catch it).
# In the staged dff_1 LEF, the ANTENNAGATEAREA line of PIN CLK (input) is deleted.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__dff_1 CLK {^\s*ANTENNAGATEAREA\s} delete
