# Deliberate test bug: this script makes the faulty copy for the planted case harden_bad_declaration (tests/cases/harden_bad_declaration/case says what must catch it).
# break the declaration in the staged schematic: "X1 X3" -> "X1"
set f plumbrow__dice_1/plumbrow__dice_1.sch
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {plumbrow_vulnerable_pairs=X0 X2, X1 X3} $t {plumbrow_vulnerable_pairs=X0 X2, X1} t]} { error "$f: declaration not found" }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
