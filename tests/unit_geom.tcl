# Unit tests of the kit's pure-Tcl geometry and readers:  tclsh tests/unit_geom.tcl
# Prints 'N passed, N failed'; exit 1 on any failure.
# checks: 71
set here [file dirname [file normalize [info script]]]
set kitdir [file join [file dirname $here] kit]
namespace eval ::kit { variable kitdir }
set ::kit::kitdir $kitdir
source [file join $here harness.tcl]
foreach f {geom.tcl lefread.tcl magread.tcl} { source [file join $kitdir $f] }

# numbers: exact, no float, no octal
check parse1 [geom::parse_um 0.005] 5000000
check parse2 [geom::parse_um -010.25] -10250000000
check parse3 [geom::parse_um 1.2.3] ""
check um1 [geom::um [geom::parse_um 0.0025]] 0.0025
check um2 [geom::um [geom::parse_um -3.33]] -3.330

# areas, differences, coverage, components
set A {{0 0 10 10} {5 5 15 15}}
check area [geom::area $A] 175
check xor [geom::xor $A {{0 0 10 10}}] {75 {5 5 15 15} 0 {}}
check diff [geom::diff {{0 0 10 10}} {{0 0 5 10}}] {50 {5 0 10 10}}
check covered1 [geom::covered {2 2 12 12} $A] 0
check covered2 [geom::covered {2 2 9 9} $A] 1
check covered3 [geom::covered {0 0 10 20} {{0 0 10 10} {0 10 10 20}}] 1
check within_pt [geom::within {10 10 10 10} {{0 0 10 10}}] 1
check within_out [geom::within {11 10 11 10} {{0 0 10 10}}] 0
check comps1 [llength [geom::components {{0 0 1 1} {1 0 2 1} {5 5 6 6}}]] 2
check comps_corner [llength [geom::components {{0 0 1 1} {1 1 2 2}}]] 2
check poly [geom::polygon_rects {0 0 2 0 2 1 1 1 1 2 0 2}] {{0 0 2 1} {0 1 1 2}}
check poly_diag [geom::polygon_rects {0 0 2 0 0 2}] ""

# random cross-check of xor area against a raster count
expr {srand(7)}
proc rnd_set {n} {
    set s {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {int(rand()*20)}]; set y [expr {int(rand()*20)}]
        lappend s [list $x $y [expr {$x+1+int(rand()*6)}] [expr {$y+1+int(rand()*6)}]]
    }
    return $s
}
proc raster {S} {
    set cells {}
    foreach r $S { lassign $r a b c d; for {set x $a} {$x < $c} {incr x} { for {set y $b} {$y < $d} {incr y} { dict set cells $x,$y 1 } } }
    return $cells
}
for {set t 0} {$t < 30} {incr t} {
    set A [rnd_set 6]; set B [rnd_set 6]
    set ra [raster $A]; set rb [raster $B]
    set only_a 0; set only_b 0
    foreach k [dict keys $ra] { if {![dict exists $rb $k]} { incr only_a } }
    foreach k [dict keys $rb] { if {![dict exists $ra $k]} { incr only_b } }
    lassign [geom::xor $A $B] ga - gb -
    check "xor_random$t" "$ga $gb" "$only_a $only_b"
}

# LEF reader
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] unit_geom_[pid]]
file mkdir $tmp
proc lef_text {body} { return "VERSION 5.7 ;\nMACRO m\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 0.960 BY 3.330 ;\n$body\nEND m\nEND LIBRARY\n" }
set n 0
proc lef_file {body} {
    set f [file join $::tmp t[incr ::n].lef]
    set fh [open $f w]; puts $fh [lef_text $body]; close $fh
    return $f
}
set f [lef_file "  PIN A\n    DIRECTION INPUT ;\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.2 0.3 0.4 ;\n        POLYGON 0 0 2 0 2 1 1 1 1 2 0 2 ;\n    END\n    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\n  OBS\n    LAYER li1 ;\n      RECT 0.5 0.5 0.6 0.6 ;\n  END"]
set m [lef::macro $f m]
check lef_size [dict get $m size] {960000000 3330000000}
check lef_ports [llength [dict get $m pins A ports]] 2
check lef_shapes [llength [lef::shapes $m]] 5
check lef_dir [dict get $m pins A direction] INPUT
check_die lef_rect3 {lef::read [lef_file "  OBS\n    LAYER li1 ;\n      RECT 1 2 3 ;\n  END"]} "RECT needs 4 numbers, got 3"
check_die lef_badnum {lef::read [lef_file "  OBS\n    LAYER li1 ;\n      RECT 1 2 3 x4 ;\n  END"]} "bad number 'x4'"
check_die lef_unknown {lef::read [lef_file "  WIBBLE 3 ;"]} "unknown statement 'WIBBLE'"
check_die lef_noend {lef::read [lef_file "  PIN A\n    DIRECTION INPUT ;"]} "missing END A"
check_die lef_nolayer {lef::read [lef_file "  OBS\n      RECT 1 2 3 4 ;\n  END"]} "RECT before any LAYER"
check_die lef_diag {lef::read [lef_file "  OBS\n    LAYER li1 ;\n      POLYGON 0 0 2 0 0 2 ;\n  END"]} "not rectilinear"
check_die lef_line {lef::read [lef_file "  OBS\n    LAYER li1 ;\n      RECT 1 2 3 ;\n  END"]} ".lef:8: RECT"

# .mag reader (needs the sky130A tech file)
if {[info exists ::env(PDK_ROOT)] && [file readable $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]} {
    proc mag_file {name body} {
        set f [file join $::tmp $name.mag]
        set fh [open $f w]; puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$body"; close $fh
        return $f
    }
    set body "<< locali >>\nrect 0 0 100 34\n<< viali >>\nrect 10 0 44 34\n<< ndiffc >>\nrect 60 0 94 34\n<< labels >>\nrlabel locali 0 0 10 34 0 A\nport 1 nsew\n<< properties >>\nstring FIXED_BBOX 0 0 96 666\n<< end >>"
    set c [mag::read [mag_file c1 $body]]
    check mag_bbox [dict get $c fixed_bbox] {0 0 480000000 3330000000}
    check mag_li1 [geom::area [mag::layer $c li1]] [expr {100*34*5000000*5000000}]
    check mag_mcon [llength [mag::layer $c mcon]] 1
    check mag_met1 [llength [mag::layer $c met1]] 1
    check mag_diff [llength [mag::layer $c diff]] 1
    check mag_label [dict get [lindex [dict get $c labels] 0] layers] li1
    check mag_port [dict get [lindex [dict get $c labels] 0] port] 1
    # magscale 1 4: 0.0025 um units; an odd coordinate is off the 0.005 grid
    set c [mag::read [string map {c1 c2} [mag_file c2 "magscale 1 4\n<< metal1 >>\nrect 1 0 10 10\n<< end >>"]]]
    check mag_scale4 [lindex [dict get $c types metal1] 0] {2500000 0 25000000 25000000}
    # subcell flattened with its transform
    mag_file sub "<< metal1 >>\nrect 0 0 10 10\n<< end >>"
    set c [mag::read [mag_file top "use sub sub_0\ntransform -1 0 100 0 1 0\nbox 0 0 10 10\n<< end >>"]]
    check mag_use [dict get $c types metal1] {{450000000 0 500000000 50000000}}
    check_die mag_layer {mag::read [mag_file bad1 "<< metal9 >>\nrect 0 0 1 1\n<< end >>"]} "unknown layer 'metal9'"
    check_die mag_rect3 {mag::read [mag_file bad2 "<< metal1 >>\nrect 0 0 1\n<< end >>"]} "needs 4 numbers"
    check_die mag_nosub {mag::read [mag_file bad3 "use nothere n_0\ntransform 1 0 0 0 1 0\n<< end >>"]} "subcell 'nothere' not found"
    check_die mag_noend {mag::read [mag_file bad4 "<< metal1 >>\nrect 0 0 1 1"]} "missing '<< end >>'"
} else {
    puts "note: PDK_ROOT not set, .mag reader tests not run"
}
file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
