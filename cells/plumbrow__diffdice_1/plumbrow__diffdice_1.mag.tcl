# plumbrow__diffdice_1 layout: devices column by column (gen/stdgen.tcl places and routes them).
# One block per path i, both rows one diffusion run each:
#   n: GNi [enable inv] VGND [data inv] DNi [TG n] Xi [ring pull-down] VGND [out] Qi
#   p: GNi [enable inv] VPWR [data inv] DNi [TG p] Xi [ring pull-up]   VPWR [out] Qi
# The TG p device (1.00, gate GNi) has a column of its own (a 0.74/1.00 split column has no
# room for two pads); the split column {TG n, ring p} puts GATEi (n pad, low) under X(i-1)
# (p 0.42, pad high), so no ring net is ordered both ways; the ring pull-down sits alone.
# Path order 0 1 2 3 keeps X0-X2 and X1-X3 a block apart (invariant f).
# Q(i-1) and D(i)/GATE(i) take pin columns of their own: each pin needs an access track beside
# its own in its column (gen/stdgen.tcl), and three pins with the ring nets crossing there leave
# too few of the seven tracks.
source ../../../gen/stdgen.tcl
cg::finish [sg::cell plumbrow__diffdice_1 {
    exact {met2 *}
    {pin D0 GATE0}
    {M17 M18} {M9 M10} {- M26} {M25 M1} {M2 -} {M33 M34}
    {pin Q0} {pin D1 GATE1}
    {M19 M20} {M11 M12} {- M28} {M27 M3} {M4 -} {M35 M36}
    {pin Q1} {pin D2 GATE2}
    {M21 M22} {M13 M14} {- M30} {M29 M5} {M6 -} {M37 M38}
    {pin Q2} {pin D3 GATE3}
    {M23 M24} {M15 M16} {- M32} {M31 M7} {M8 -} {M39 M40}
    {pin Q3}
}]
