# Deliberate test bug: this script makes the faulty copy for the planted case pinaccess_offtrack (tests/cases/pinaccess_offtrack/case says what must catch it).
# Shrink the li1 rect of PIN A in the LEF between two vertical li1 tracks.
set f plumbrow__inv_1/plumbrow__inv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub {(PIN A\M.*?LAYER li1 ;\s*RECT )[0-9.]+ ([0-9.]+) [0-9.]+ ([0-9.]+) ;} $t {\10.270 \2 0.440 \3 ;} t]} {
    puts stderr "$f: no li1 RECT in PIN A"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
