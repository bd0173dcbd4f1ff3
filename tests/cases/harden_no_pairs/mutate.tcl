# Deliberate test bug (planted fault): the plumbrow_vulnerable_pairs line of the staged dice_1
# schematic is deleted.
set f plumbrow__dice_1/plumbrow__dice_1.sch
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^T \{plumbrow_vulnerable_pairs=[^\}]*\}.*\n} $t {} t] != 1} { puts stderr "$f: no plumbrow_vulnerable_pairs line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
