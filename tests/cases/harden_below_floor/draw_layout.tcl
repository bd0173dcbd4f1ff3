# How the plumbrow__dice_1.mag of the harden_* cases were drawn (not read by the runner):
#   cd tests/cases/<case>/lib/plumbrow__dice_1 && LAYOUT=pass|fail|nolabel magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../harden_below_floor/draw_layout.tcl </dev/null
# pass: harden_above_floor, fail: harden_below_floor, nolabel: harden_node_unlabelled.
# n- and p-fets whose drains carry the DICE storage node labels.  The storage nodes are pins of
# this test structure; its schematic (plumbrow__dice_1.sch beside each .mag, with the DICE's pair
# declaration) and the xschem netlist of it (.spice) are staged with the layout, so that the
# label check of (f) (rule f.label) finds a layout that LVS-matches its schematic.
units microns
set mode $env(LAYOUT)
load plumbrow__dice_1
# fet at x0,y0: source [0,0.45] gate [0.45,0.6] drain [0.6,1.05], W 0.74
proc fet {type x0 y0 node {lab 1}} {
    set d [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set c [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set rail [expr {$type eq "n" ? "VGND" : "VPWR"}]
    box $x0 $y0 [expr {$x0+1.05}] [expr {$y0+0.74}]; paint $d
    box [expr {$x0+0.45}] [expr {$y0-0.13}] [expr {$x0+0.6}] [expr {$y0+0.87}]; paint poly
    foreach {cx net} [list 0.14 $rail 0.74 $node] {
        box [expr {$x0+$cx}] [expr {$y0+0.285}] [expr {$x0+$cx+0.17}] [expr {$y0+0.455}]; paint $c
        box [expr {$x0+$cx}] [expr {$y0+0.2}] [expr {$x0+$cx+0.17}] [expr {$y0+0.54}]; paint locali
        if {$lab || $net eq $rail} { label $net c locali }
        # the storage nodes are pins of the test structure, so that netgen, which takes a net
        # with one connection for an open one, still tells its fets apart
        if {$lab && $net ne $rail} { port make }
    }
}
box -0.5 1.5 6 3.2; paint nwell
switch $mode {
    pass    { fet n 0 0 X0; fet n 2.8 0 X2; fet p 1.4 2.0 X1; fet p 4.2 2.0 X3 }
    fail    { fet n 0 0 X0; fet n 1.4 0 X2; fet p 0 2.0 X1; fet p 1.4 2.0 X3 }
    nolabel { fet n 0 0 X0; fet n 2.8 0 X2; fet p 1.4 2.0 X1; fet p 4.2 2.0 X3 0 }
}
save plumbrow__dice_1
puts LAYOUT_DONE
