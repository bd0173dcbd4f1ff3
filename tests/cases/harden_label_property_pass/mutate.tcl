# Deliberate test bug (planted change, must pass (f)): in the staged dice_1 schematic netlist the
# output nfet XM19 is 0.84 um wide instead of 0.74 um (the layout is unchanged).
set f plumbrow__dice_1/plumbrow__dice_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^(XM19 Q X1 .* W=)0\.74 } $t {\10.84 } t] != 1} { puts stderr "$f: no line 'XM19 Q X1 ... W=0.74 ...'"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
