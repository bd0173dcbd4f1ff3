# Deliberate test change, not a fault (a valid variant within the setup's tolerance): this script makes the copy for the passing counterpart lvs_tol_inv1_nfet_w_above_inside.
# XM1 of plumbrow__inv_1: W just inside the tolerance, above.
set cell plumbrow__inv_1; set dev XM1; set prop W; set side above; set where inside
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lvs_tolerance.tcl]
