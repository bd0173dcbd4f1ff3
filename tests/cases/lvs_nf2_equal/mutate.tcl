# Deliberate test bug: this script makes the copy for the case lvs_nf2_equal (tests/cases/lvs_nf2_equal/case says what the kit must do with it).
# Replace inv_2's parallel nfets XM1 and XM2 (W=0.74 each) by one two-finger device XM1 W=1.48 nf=2: equal by the setup.
set f plumbrow__inv_2/plumbrow__inv_2.spice
set fh [open $f]; set t [read $fh]; close $fh
set a {XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1}
set b {XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1}
if {[string first $a $t] < 0 || [string first $b $t] < 0} { puts stderr "$f: the parallel nfets XM1 and XM2 (W=0.74) not found"; exit 1 }
set t [string map [list $a {XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.48 nf=2 m=1} "$b\n" ""] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
