# Deliberate test bug (planted fault): the labels X0 and X2 of the staged dice_1 layout change
# places, so each names the other storage node's net.
set f plumbrow__dice_1/plumbrow__dice_1.mag
set fh [open $f]; set t [read $fh]; close $fh
set n0 [regsub -line {^(rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+) X0$} $t {\1 @X2@} t]
set n2 [regsub -line {^(rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+) X2$} $t {\1 X0} t]
if {$n0 != 1 || $n2 != 1} { puts stderr "$f: want one label X0 and one X2, found $n0 and $n2"; exit 1 }
set t [string map {@X2@ X2} $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
