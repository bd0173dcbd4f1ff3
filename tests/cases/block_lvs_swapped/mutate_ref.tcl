# Deliberate test bug: this script makes the faulty copy for the planted case block_lvs_swapped (tests/cases/block_lvs_swapped/case says what must catch it).
# Planted fault for the block LVS: inputs a[0] and a[1] swapped in the routed reference netlist.
proc mutate_ref {text} {
    if {[string first "a\[0\]" $text] < 0} { error "mutate_ref: no net a\[0\] in the reference netlist" }
    return [string map [list "a\[0\]" "a\[1\]" "a\[1\]" "a\[0\]"] $text]
}
