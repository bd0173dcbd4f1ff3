# Deliberate test bug: this script makes the faulty copy for the planted case lvs_wrong_width (tests/cases/lvs_wrong_width/case says what must catch it).
# Change W of the nfet XM1 in the schematic netlist from 0.74 to 0.64.
set f plumbrow__inv_1/plumbrow__inv_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub -line {^(XM1 .*nfet_01v8 .*W=)0\.74} $t {\10.64} t]} { puts stderr "$f: no nfet XM1 with W=0.74"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
