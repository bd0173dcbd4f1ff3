# Deliberate test bug: this script makes the faulty copy for the planted case pinshape_wrong_label (tests/cases/pinshape_wrong_label/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
# every label whose text is A (rlabel/flabel lines end in the text)
if {![regsub -all -line {^((?:rlabel|flabel) .*) A$} $t {\1 AX} t]} { puts stderr "mutate: no label A"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
