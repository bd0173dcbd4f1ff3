# Deliberate test bug: this script makes the faulty copy for the planted case lvs_tol_dice1_nfet_w_above_past (tests/cases/lvs_tol_dice1_nfet_w_above_past/case says what must catch it).
# XM2 of plumbrow__dice_1: W just past the tolerance, above.
set cell plumbrow__dice_1; set dev XM2; set prop W; set side above; set where past
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lvs_tolerance.tcl]
