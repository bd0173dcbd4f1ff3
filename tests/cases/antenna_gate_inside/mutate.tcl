# Deliberate test change, not a fault (a figure within the tolerance): this script makes the copy for the passing counterpart antenna_gate_inside (tests/cases/antenna_gate_inside/case says what the kit must do with it).
# (passing counterpart) nand2_1's PIN A ANTENNAGATEAREA becomes 0.2610003 and PIN B's 0.2609997: 3e-7 um2 off, just inside antenna_tolerance.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__nand2_1 A {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0.2610003}
mut::lef_pin plumbrow__nand2_1 B {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0.2609997}
