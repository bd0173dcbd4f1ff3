# Deliberate test bug (planted fault, allowed): the schematic copies of inv_1 and dff_1 are
# deleted, so (c) reads the port kinds from their Verilog models.
foreach c {plumbrow__inv_1 plumbrow__dff_1} {
    set s $c/$c.sch
    if {![file exists $s]} { puts stderr "mutate: $s not found"; exit 1 }
    file delete $s
}
