# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_kinds_missing (tests/cases/lvs_port_kinds_missing/case says what must catch it).
# Delete the views of inv_1 that state its port kinds: the schematic, the Verilog model, the LEF.
foreach ext {sch v lef} {
    set f plumbrow__inv_1/plumbrow__inv_1.$ext
    if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
    file delete $f
}
