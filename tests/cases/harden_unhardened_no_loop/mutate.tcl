# Deliberate test bug (planted fault): a plumbrow_storage=unhardened line is added to the staged
# nand2_1 schematic, after its header line E {}.
set f plumbrow__nand2_1/plumbrow__nand2_1.sch
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -line {^E \{\}$} $t "E {}\nT {plumbrow_storage=unhardened} -400 -520 0 0 0.3 0.3 {}" t] != 1} { puts stderr "$f: no line 'E {}'"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
