# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_swap_body (tests/cases/lvs_port_swap_body/case says what must catch it).
# Swap ports VNB and VPB on the .subckt line of the schematic netlist of dice_1.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::subckt_swap plumbrow__dice_1 VNB VPB
