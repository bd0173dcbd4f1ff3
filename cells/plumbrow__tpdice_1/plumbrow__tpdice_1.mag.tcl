# plumbrow__tpdice_1 layout, every device and wire placed by this script with the gen/handgen.tcl and gen/cellgen.tcl primitives (no generator);
# the block's pieces (write part, output inverter, ring drops) are shared with tpdiceff_1 in gen/handgen.tcl.
# Three identical blocks, one per path (A: t=n0 c=n3, B: t=n2 c=n5, C: t=n4 c=n1); slot = 0.24 um,
# slot g at x = 0.26 + 0.24 g.  Block, relative slots:
#   run 1  n: VGND(0) tn(1) t(2) G(3) . . . DP(7) DI(8) VGND(9.5) G(11) GN(12)
#          p: VPWR(0) tp(1) t(2) . . . GN(6) DP(7) DI(8) VPWR(9.5) G(11) GN(12)
#   run 2  n: DI(15) D(16) VGND(17) D(18) DN(19) . . . G(23) c(24) cn(25) VGND(26)
#          p: DI(15) D(16) VPWR(17) D(18) DN(19) GN(20) . . . c(24) cp(25) VPWR(26)
#   run 3  OUT inverter: rail(30) c(31) Q(32)
# (t: the block's true node, c: its complement node; tn/tp and cn/cp: the nodes gating the ring
# pull-down/pull-up of t and c.)  The transmission gates are staggered (n gate and p gate at
# different slots, 0.74/1.00 leaves no room for two pads in one column), so every gate has
# its poly pad in the row middle, beside the gate where no contact column runs through; the
# ring gates have their pads beside the gate over the rail column (n) or two slots away (p).
# The six ring nodes run on met2 across the cell (each node gates devices of both other
# paths), dropped to li with mcon + via1 (and a met1 jog) in the two ring regions of each
# block, where no local met1 runs; local nets on met1 tracks T1 (DI), T2 (GN), T3 (G).
# Pins on li1: D (pad of both D gates) and G reach T4 on a li1 track, Q its output column.
# Block pitch 36 slots; blocks at slots 4, 40, 76 (the first p pad at x 0.74, so its npc
# keeps npc.2 to a mirrored neighbour): 56 sites = 26.88 um.  Same-value node pairs sit in
# different blocks (>= 7.5 um apart, invariant f).
namespace eval tpd {
    namespace path ::hg      ;# gen/handgen.tcl primitives and TPDICE pieces
}

# One block at base slot b with its nets: the write part (gen/handgen.tcl, G on the TG n gates'
# track T3), the output inverter at slot 30 (its gate c) and the ring drops.
proc tpd::block {b nets} {
    dict with nets {}
    write_block $b $D $G 3
    # ---- run 3: output inverter
    out_inv $b 30 $Q
    ring_drops $b $nets 24 30
}

cg::begin plumbrow__tpdice_1
# met2 track of each ring node
hg::rings {n0 0 n1 1 n2 2 n3 4 n4 5 n5 6}
tpd::block 4 {D DA G GATEA Q QA t n0 c n3 tn n1 tp n5 cn n4 cp n2}
tpd::block 40 {D DB G GATEB Q QB t n2 c n5 tn n3 tp n1 cn n0 cp n4}
tpd::block 76 {D DC G GATEC Q QC t n4 c n1 tn n5 tp n3 cn n2 cp n0}
# met2: one wire per ring node between its outermost drops
hg::wires
cg::finish 56
