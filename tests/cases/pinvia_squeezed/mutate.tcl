# Deliberate test bug: this script makes the faulty copy for the planted case pinvia_squeezed (tests/cases/pinvia_squeezed/case says what must catch it).
# Add a met1 OBS strap over pin Q's column, 0.015 below the met1 track above Q's access track.
set f plumbrow__dlatch_1/plumbrow__dlatch_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(\n\s*OBS\s*\n)} $t "\\1      LAYER met1 ;\n        RECT 7.595 1.165 8.545 1.395 ;\n" t]} {
    puts stderr "$f: no OBS block"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
