# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_swap_nand2 (tests/cases/lvs_port_swap_nand2/case says what must catch it).
# Swap ports A and B on the .subckt line of the schematic netlist of nand2_1.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::subckt_swap plumbrow__nand2_1 A B
