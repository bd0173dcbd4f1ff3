# Deliberate test bug (planted fault): the label X0 of the staged dice_1 layout is moved onto
# the spot of the label X1, i.e. onto X1's net; X0's own net is left without its label.
set f plumbrow__dice_1/plumbrow__dice_1.mag
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp -line {^rlabel (\S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+) X1$} $t -> at1]} { puts stderr "$f: no label X1"; exit 1 }
if {[regsub -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ X0$} $t "rlabel $at1 X0" t] != 1} { puts stderr "$f: want one label X0"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
