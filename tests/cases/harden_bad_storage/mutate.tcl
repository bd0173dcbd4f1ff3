# Deliberate test bug (planted fault): the staged dlatch_1 schematic says
# plumbrow_storage=hardened, a value the declaration does not have.
set f plumbrow__dlatch_1/plumbrow__dlatch_1.sch
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^T \{plumbrow_storage=unhardened\}} $t {T {plumbrow_storage=hardened}} t] != 1} { puts stderr "$f: no plumbrow_storage=unhardened line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
