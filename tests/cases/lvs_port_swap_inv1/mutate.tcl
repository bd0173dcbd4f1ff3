# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_swap_inv1 (tests/cases/lvs_port_swap_inv1/case says what must catch it).
# Swap ports A and Y on the .subckt line of the schematic netlist of inv_1.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::subckt_swap plumbrow__inv_1 A Y
