# Deliberate test bug: this script makes the faulty copy for the planted case lvs_series_removed (tests/cases/lvs_series_removed/case says what must catch it).
# Delete XM2, the lower device of nand2_1's series nfet chain (Y-A-int-B-VGND), from the schematic netlist.
set f plumbrow__nand2_1/plumbrow__nand2_1.spice
set fh [open $f]; set t [read $fh]; close $fh
set dev "XM2 int B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1\n"
if {[string first $dev $t] < 0} { puts stderr "$f: no series nfet XM2 int B VGND"; exit 1 }
set t [string map [list $dev ""] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
