# Superseded: the cell now has a hand-drawn layout, plumbrow__tpdice_1.mag.tcl (56 sites, passes the kit);
# this file keeps the record of the generator attempts (gen/stdgen.tcl) that did not fit.
# plumbrow__tpdice_1 layout: UNFINISHED, too wide and does not route (not a .mag.tcl, so make lib skips it).
# Attempt 2 (layout-storage branch), in the style that made diffdice_1 pass: one block per path
# (A: n0 n3, B: n2 n5, C: n4 n1), each row one diffusion run per block:
#   n: GNx [enable inv] VGND [DI inv] DxI | VGND [DP inv] DxP [TG n] nk [ring n] VGND [DN inv] DxN [TG n] nj [ring n] VGND [out] Qx
#   p: the same nets; the TG p devices (1.00, gate GNx) sit alone, the split columns {TG n, ring p}
#   put GATEx (n pad low) under the ring node (p 0.42, pad high), the ring pull-downs sit alone.
# Measured (tclsh placement dump, then make lib with this list as .mag.tcl):
#   before routing 132 slots = 32.2 um (limit 27.52 um = 112 slots); the exact router then finds no
#   track assignment ("no track assignment (constraint search, 114 nodes)", 28 s).
#   Without the four pin columns (ports on the nets' own li, an experiment not kept) it is still
#   120 slots = 29.3 um before routing, and routing fails the same way (n5 wipes GATEA).
# Blockers (gen/stdgen.tcl as it is):
# - width: 15 inverter outputs (DxN, DxI, DxP, GNx, Qx) have n and p contacts of one net in one
#   slot, so their li crosses the middle band and needed_gaps opens a slot on each side (~30 slots);
#   a 0.74/1.00 split column has no room for two pads (fit levels 4..6, a split needs 3 half
#   steps), so the 6 TG p devices take 6 columns of their own; 0.42/0.74 width steps in the
#   rows cost a slot each (6); each path needs two diffusion runs (5 breaks).
# - routing: with blocks per path every ring node spans two or three blocks (each node gates
#   devices of both other paths), so the six ring nets and GATEx/GNx overlap almost everywhere;
#   the split-column order (ring node pad above GATEx) and the rail contacts beside the ring gates
#   leave them too few (layer, track) pairs.
# What would fit: a denser generator (two li columns per gate pitch or li jogs around gate pads, so
# inverter outputs need no gap slots; a poly pad beside the gate for a 0.74/1.00 split column), or
# the circuit with TG write devices narrower (a circuit change: not done, see the report).
#
# Attempt 3 (layout-storage, after the merge of main at 481fba2): generator unchanged, placements
# measured with sg::place + sg::needed_gaps (exact) and routed with sg::assign in tclsh.
# (a) Split columns only (every column pairs a 0.74/1.00 device with a 0.42/0.64 one of another
#     gate, no inverter column n+p), list "v1" below in the comment: 102 slots = 25.00 um before
#     routing, no gap slot at all; the exact router fails at its first node (no track assignment).
# (b) One run per path + inverter pairs, list active below: 114 slots = 27.88 um before routing
#     (10 gap slots, one per inverter output), router fails at its first node.
# Why it cannot route (measured from the li items, SGDEBUG=1): in one slot, and in neighbouring
# slots, a net reaching its track from an n contact/n pad must be on a lower track than a net
# reaching it from a p contact/p pad, so every column list defines an order of the nets:
# - common-gate inverter: out < in (n) and in < out (p): a cycle, one gap slot per output
#   (15 inverters: >= 15 slots); the ring's n devices alone give n0<n1<..<n5<n0 (drain below
#   own gate), and so do its p devices: >= 2 more slots;
# - a split column's pads only fit at few levels: 0.42n/1.00p: n pad level 3, p pad level 6 only,
#   so the n net must be on T0/T1 (with {ring n, TG p}, as diffdice does not, all six ring nets
#   end on T0/T1: infeasible, that is what fails in (b)); 0.74n/1.00p: none (the 6 TG pairs);
# - pairing each ring n device with a ring p device of its own path (0.42/0.42, wide pad range)
#   orders the ring nets in a cycle in all 2^3 choices (checked by a script).
# So with this generator the lower bound is ~96 slots of columns/breaks/pins + >= 17 gap slots
# = >= 113 slots > 112 before any routing widening: tpdice_1 cannot fit without a generator change.
# Generator changes that would lift it (not done, measured only as far as said):
# - a met1 strap for an inverter output (n contact mcon at T0, p contact mcon at T6, met1 between):
#   tried as an opt-in {strap net ...} plus "a gate pad beside a strap has its mcon in its other
#   neighbour slot" (strap-experiment.patch here, not applied: DRC/LVS never run on it):
#   (b) with the 9 GN/DI/Q outputs strapped: 102 slots before routing, the router still fails at
#   its first node (the ring/pad order below is unchanged); attempt 2 with the 15 inverter outputs
#   strapped: 108 slots before routing, then 113 slots after widening and no track assignment,
#   now on met1 only: each strap is a wall on met1 T0..T6 at its slot, so every net crossing one
#   must take met2, and met2 (7 tracks, pads 2 slots apart) cannot hold them all;
# - an li jog (0.10 um sideways) for an output at a run end (nothing in the slot beyond): no gap
#   slot needed there (li 0.34 from the gate pad); (b) has its 9 GN/DI/Q outputs at run ends, so
#   about 9 of its 10 gap slots would go; the ring/pad ordering above still blocks routing.
# (c) diffdice style with the inverters in rail-sharing pairs (outputs at run ends), per path
#     {GN}{DI} | {DN}{DP}{- TGPp}{TGPn ringp}{ringn -}{ringn -}{TGNn ringp}{- TGNp}{Q}:
#     108 slots before gaps, 126 (30.76 um) before routing (18 gap slots), no track assignment
#     up to 133 slots; so an li jog for run-end outputs alone (-> ~108) would not route either.
#   v1: {M27 M30} {M43 M14} {M49 M1} {M25 M44} {M15 M7} {M8 M16} {M2 M26} {M13 M28} {M29 -} {- M50}
#       (path A; B, C the same with the A->B->C device map of the list below), pins as below.
# Attempt 2 column list (132 slots before routing):
#   cg::finish [sg::cell plumbrow__tpdice_1 {
#       exact {met2 *}
#       {pin DA GATEA}
#       {M43 M44} {M27 M28} {M29 M30} {- M14} {M13 M1} {M2 -} {M25 M26} {- M16} {M15 M7} {M8 -} {M49 M50}
#       {pin QA DB GATEB}
#       {M45 M46} {M33 M34} {M35 M36} {- M18} {M17 M5} {M6 -} {M31 M32} {- M20} {M19 M11} {M12 -} {M51 M52}
#       {pin QB DC GATEC}
#       {M47 M48} {M39 M40} {M41 M42} {- M22} {M21 M9} {M10 -} {M37 M38} {- M24} {M23 M3} {M4 -} {M53 M54}
#       {pin QC}
#   }]
source ../../../gen/stdgen.tcl
cg::finish [sg::cell plumbrow__tpdice_1 {
    exact {met2 *}
    {pin DA GATEA}
    {M43 M44} {M27 M28}
    {M15 M1} {M8 M14} {M29 M30} {M13 M7} {M2 M16} {M25 M26}
    {M49 M50}
    {pin QA DB GATEB}
    {M45 M46} {M33 M34}
    {M19 M5} {M12 M18} {M35 M36} {M17 M11} {M6 M20} {M31 M32}
    {M51 M52}
    {pin QB DC GATEC}
    {M47 M48} {M39 M40}
    {M23 M9} {M4 M22} {M41 M42} {M21 M3} {M10 M24} {M37 M38}
    {M53 M54}
    {pin QC}
}]
