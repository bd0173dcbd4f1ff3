# Deliberate test bug: this script makes the faulty copy for the planted case lvs_tol_dice1_pfet_w_below_past (tests/cases/lvs_tol_dice1_pfet_w_below_past/case says what must catch it).
# XM1 of plumbrow__dice_1: W just past the tolerance, below.
set cell plumbrow__dice_1; set dev XM1; set prop W; set side below; set where past
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lvs_tolerance.tcl]
