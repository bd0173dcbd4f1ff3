# Deliberate test change, not a fault (a valid variant within the setup's tolerance): this script makes the copy for the passing counterpart lvs_tol_dice1_pfet_l_above_inside.
# XM1 of plumbrow__dice_1: L just inside the tolerance, above.
set cell plumbrow__dice_1; set dev XM1; set prop L; set side above; set where inside
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lvs_tolerance.tcl]
