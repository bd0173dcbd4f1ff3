# Deliberate test bug: this script makes the faulty copy for the planted case pinvia_squeezed (tests/cases/pinvia_squeezed/case says what must catch it).
# Add a met1 OBS strap just above pin Q's met1 strap (next met1 track), over its whole length.
set f plumbrow__dlatch_1/plumbrow__dlatch_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n\s*OBS\s*\n)} $t "\\1      LAYER met1 ;\n        RECT 6.595 0.810 8.545 1.040 ;\n" t]} {
    puts stderr "$f: no OBS block"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
