# Deliberate test bug (planted fault): a plumbrow_storage=unhardened line is added to the staged
# dice_1 schematic, beside its plumbrow_vulnerable_pairs line.
set f plumbrow__dice_1/plumbrow__dice_1.sch
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^(T \{plumbrow_vulnerable_pairs=[^\}]*\}.*)$} $t "\\1\nT {plumbrow_storage=unhardened} -400 -560 0 0 0.3 0.3 {}" t] != 1} { puts stderr "$f: no plumbrow_vulnerable_pairs line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
