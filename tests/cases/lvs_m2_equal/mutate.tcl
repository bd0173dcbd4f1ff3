# Deliberate test bug: this script makes the copy for the case lvs_m2_equal (tests/cases/lvs_m2_equal/case says what the kit must do with it).
# Replace inv_2's parallel nfets XM1 and XM2 (W=0.74 each) by one device XM1 W=0.74 m=2: equal by the setup.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::replace plumbrow__inv_2 spice "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1\nXM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1\n" "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=2\n"
