# Deliberate test bug (planted fault): a PIN Z (input, signal, one nwell rect) is added to
# inv_1's LEF copy before its PIN VPB; the schematic has no port Z.
set f plumbrow__inv_1/plumbrow__inv_1.lef
set fh [open $f]; set t [read $fh]; close $fh
set z "  PIN Z\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER nwell ;\n        RECT 0.000 2.000 0.480 2.400 ;\n    END\n  END Z\n"
if {![regsub {\n(  PIN VPB\n)} $t "\n[string map {\\ \\\\ & \\&} $z]\\1" t]} {
    puts stderr "mutate: $f: no PIN VPB"; exit 1
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
