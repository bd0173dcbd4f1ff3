# Deliberate test bug (planted fault): in the staged dice_1 schematic netlist the output nfet
# XM19 is gated by X3 instead of X1 (the layout is unchanged).
set f plumbrow__dice_1/plumbrow__dice_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^XM19 Q X1 } $t {XM19 Q X3 } t] != 1} { puts stderr "$f: no line 'XM19 Q X1 ...'"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
