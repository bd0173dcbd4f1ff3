#!/usr/bin/env tclsh
# Area the hardening floor costs (issue 4): for each storage cell with a no-floor column order
# in meas/nofloor/<cell>.mag.tcl, draw that variant with Magic into build/nofloor/<cell>/ (never
# build/lib: it is not the library cell), check it with the kit (e: LVS against the cell's
# schematic, f: the vulnerable-pair distances), and compare its width with the library cell's
# (build/lib/<cell>/<cell>.lef).  Writes the report whole.
#   tclsh meas/floor_cost.tcl -lib build/lib -report reports/floor_cost.txt
# (its own file: make measure rewrites reports/storage_measure.txt whole)
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo
set lib build/lib; set report reports/floor_cost.txt
foreach {k v} $argv {
    switch -- $k {
        -lib { set lib $v }
        -report { set report $v }
        default { puts stderr "usage: tclsh meas/floor_cost.tcl ?-lib DIR? ?-report FILE?"; exit 2 }
    }
}
proc die {msg} { puts stderr "floor_cost: error: $msg"; exit 2 }
proc lef_width {f cell} {
    if {![file readable $f]} { die "$f: no LEF" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp "MACRO $cell\\M.*?SIZE (\[0-9.\]+) BY" $t -> w]} { die "$f: no SIZE for $cell" }
    return $w
}
set cells [lsort [lmap f [glob -nocomplain meas/nofloor/*.mag.tcl] {file rootname [file rootname [file tail $f]]}]]
if {![llength $cells]} { die "meas/nofloor: no variant scripts" }
set out build/nofloor
file delete -force $out
file mkdir $out
# one Magic run draws every variant (flow/layout.tcl, cwd build/nofloor/<cell> as build/lib/<cell>)
set env(CELLS) $cells; set env(LAYOUT_SRC) meas/nofloor/%c.mag.tcl; set env(LAYOUT_OUT) $out
set rc [catch {exec nice magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl </dev/null >& $out/draw.log}]
set fh [open $out/draw.log]; set log [read $fh]; close $fh
if {[string first LAYOUT_DONE $log] < 0} { die "Magic did not finish, see $out/draw.log" }
set rows {}
set kitcells {}
foreach c $cells {
    if {[regexp -line "^LAYOUT_ERROR $c: (.*)$" $log -> err]} { die "meas/nofloor/$c.mag.tcl: variant does not route: $err" }
    if {![regexp -line "^LAYOUT_OK $c$" $log]} { die "meas/nofloor/$c.mag.tcl: variant not drawn, see $out/draw.log" }
    foreach ext {sch spice v} { if {[file exists $lib/$c/$c.$ext]} { file copy -force $lib/$c/$c.$ext $out/$c/ } }
    lappend kitcells $c
}
# the implant step of make lib (Makefile), on the variants' GDS
set tpl template/plumbrow_hs.tcl
proc tplv {k} { return [exec tclsh flow/tpl.tcl $::tpl $k] }
set gds [join [lmap c $kitcells {file join $out $c $c.gds}] " "]
catch {exec klayout -b -r kit/gds_implants.py -rd gds=$gds -rd nsdm=[tplv nsdm_y] -rd psdm=[tplv psdm_y] \
    -rd margin=[tplv tap_implant_margin] -rd row=[tplv row_height] >& $out/implants.log}
set fh [open $out/implants.log]; set ilog [read $fh]; close $fh
foreach c $kitcells {
    if {[string first "IMPLANT_OK $out/$c/$c.gds" $ilog] < 0} { die "$out/$c/$c.gds: implants not added, see $out/implants.log" }
}
# the tap cell (kit (b)/(k) place it in the abutment rows)
set tap [tplv tap_cell]
if {![file isdirectory $lib/$tap]} { die "$lib/$tap: tap cell missing (run make lib)" }
file copy -force $lib/$tap $out/$tap
catch {exec nice tclsh kit/plumbrow check -template $tpl -lib $out -out $out/kit -only a,b,d,e,f,k {*}$kitcells} kitout
if {![file readable $out/kit/library.txt]} { die "$out/kit: kit did not run: [lindex [split $kitout \n] end]" }
foreach c $kitcells {
    if {![file readable $out/kit/$c.txt]} { die "$out/kit/$c.txt: no kit report" }
    set fh [open $out/kit/$c.txt]; set t [read $fh]; close $fh
    if {![regexp -line {^PASS \(e\)} $t]} { die "$out/kit/$c.txt: variant $c fails LVS (e)" }
    foreach k {a b d k} {
        if {![regexp -line "^PASS \\($k\\)" $t]} { die "$out/kit/$c.txt: variant $c fails ($k)" }
    }
    if {![regexp -line {^\S+ \(f\) .*?: (X.*)$} $t -> d]} { die "$out/kit/$c.txt: no (f) distances for $c" }
    regexp {\(all pairs: ([^)]*)\)} $d -> d
    dict set rows $c f $d
}
set lines {}
lappend lines "Hardening floor cost (meas/floor_cost.tcl; regenerate: make floor-cost)"
lappend lines "  with floor: the library cell (build/lib, harden_min_distance [exec tclsh flow/tpl.tcl template/plumbrow_hs.tcl harden_min_distance] um kept by its column order)."
lappend lines "  without floor: the narrowest column order found without the floor, meas/nofloor/<cell>.mag.tcl,"
lappend lines "  drawn by the same generator into build/nofloor (not a library cell); (e) LVS and (f) distances by the kit."
lappend lines "  every variant: kit (a),(b) Magic DRC in the abutment array,(d),(e) LVS,(k) KLayout DRC pass; (f) fails by design."
lappend lines "  a cell without a variant: its library layout's own (f) distances; where every pair is already farther"
lappend lines "  apart than the floor, the floor adds no width to that layout (cost 0, not binding)."
lappend lines [format "  %-22s %9s %9s %15s  %s" cell "floor um" "none um" "cost um     %" "(f) pair distances without the floor"]
# every storage cell with a layout and declared vulnerable pairs; one without a variant script
# gets a row saying so
set storage {}
foreach sch [lsort [glob -nocomplain $lib/*/*.sch]] {
    set c [file rootname [file tail $sch]]
    if {![file exists $lib/$c/$c.lef]} continue
    set fh [open $sch]; set t [read $fh]; close $fh
    if {[string first plumbrow_vulnerable_pairs= $t] >= 0} { lappend storage $c }
}
# a storage cell without a variant: its own (f) distances from the kit; where its closest pair
# is already farther apart than the floor, the floor adds no width to this layout (not binding)
set floor [tplv harden_min_distance]
set novar {}
foreach c $storage { if {$c ni $cells} { lappend novar $c } }
if {[llength $novar]} {
    catch {exec nice tclsh kit/plumbrow check -template $tpl -lib $lib -out $out/kit_lib -only f {*}$novar} kitout
    foreach c $novar {
        set w [lef_width $lib/$c/$c.lef $c]
        if {![file readable $out/kit_lib/$c.txt]} { die "$out/kit_lib/$c.txt: no kit report: [lindex [split $kitout \n] end]" }
        set fh [open $out/kit_lib/$c.txt]; set t [read $fh]; close $fh
        if {![regexp -line {^PASS \(f\) [^:]*: (.*)$} $t -> d]} { die "$out/kit_lib/$c.txt: library cell $c does not pass (f)" }
        set dmin [tcl::mathfunc::min {*}[lmap {- v} [regexp -all -inline {([0-9.]+) um} $d] {set v}]]
        if {$dmin > $floor} {
            lappend lines [format "  %-22s %9.2f %9.2f %5.2f um %5.1f%%  %s" $c $w $w 0 0 \
                "floor not binding: closest pair [format %.3f $dmin] um in the library layout; no narrower order found"]
        } else {
            lappend lines [format "  %-22s %9.2f %9s %8s %6s  %s" $c $w - - - "no no-floor order that routes yet (closest pair [format %.3f $dmin] um)"]
        }
    }
}
foreach c $cells {
    set wf [lef_width $lib/$c/$c.lef $c]
    set wn [lef_width $out/$c/$c.lef $c]
    lappend lines [format "  %-22s %9.2f %9.2f %5.2f um %5.1f%%  %s" $c $wf $wn [expr {$wf-$wn}] [expr {100.0*($wf-$wn)/$wn}] [dict get $rows $c f]]
}
set sec [join $lines \n]
set fh [open $report w]; puts -nonewline $fh "$sec\n"; close $fh
puts $sec
