# The tap pitch is the row template's, in the routed block and in the platform's tapcell script.
#   tclsh tests/cases/block_tap_pitch/pitch.tcl -tapcell <tapcell.tcl> -work <folder under build/>
# The template's pitch is the largest whole number of sites within tap_max_spacing
# (floor(tap_max_spacing / site_width)).
#  1. The routed block of this run (build/block, make block): block/taps.tcl on its 6_final.odb
#     must pass, and the largest spacing of two consecutive taps in its one-row rows, in sites,
#     must be the pitch of template/plumbrow_hs.tcl.
#  2. The tapcell script given, run by OpenROAD on a floorplan of its own (two one-row rows of 207
#     sites and a double-height row over them, the tech LEF and the tap cell's LEF), once under
#     template/plumbrow_hs.tcl and once under a copy of it with tap_max_spacing 20.0 (written in
#     the work folder): block/taps.tcl must pass each result, and its largest spacing must be that
#     template's pitch.  A script that places taps at a number of its own fails here even when its
#     number is today's template's (58 sites): the copy's pitch is 41.
# Prints one line per comparison and "PITCH PASS" or "PITCH FAIL" (exit 0 / 1); exit 2 when an
# input is missing or a run gives no verdict.
proc die {msg} { puts stderr "block_tap_pitch: error: $msg"; exit 2 }
set opt [dict create tapcell "" work ""]
foreach {k v} $argv {
    set k [string range $k 1 end]
    if {![dict exists $opt $k] || $v eq ""} { die "usage: pitch.tcl -tapcell F -work DIR" }
    dict set opt $k $v
}
set tapcell [dict get $opt tapcell]; set work [dict get $opt work]
if {$tapcell eq "" || $work eq ""} { die "usage: pitch.tcl -tapcell F -work DIR" }
if {![file readable $tapcell]} { die "$tapcell: not found" }
file mkdir $work
set tpl0 template/plumbrow_hs.tcl
proc tplval {f name} {
    namespace eval ::t [list source $f]
    set v [set ::t::$name]
    namespace delete ::t
    return $v
}
proc pitch_of {f} {
    set s [tplval $f tap_max_spacing]; set w [tplval $f site_width]
    return [expr {int(floor($s / double($w) + 1e-9))}]
}
# block/taps.tcl on a design: its verdict and the largest spacing, in sites, of its "tap spacings" line
proc taps {tpl args} {
    set rc [catch {exec tclsh block/taps.tcl -template $tpl {*}$args 2>@1} out]
    if {![regexp -line {^tap spacing: (PASS|FAIL): } $out -> v]} { die "block/taps.tcl -template $tpl $args gave no verdict: [string range $out 0 300]" }
    set max ""
    if {[regexp -line {^tap spacings \(sites x count\): (.*)$} $out -> l]} {
        foreach item [split $l ,] {
            if {[regexp {^\s*(\d+) x \d+\s*$} $item -> n] && ($max eq "" || $n > $max)} { set max $n }
        }
    }
    return [list $v $max $out]
}
set ok 1
proc judge {what verdict got want} {
    global ok
    set pass [expr {$verdict eq "PASS" && $got ne "" && $got == $want}]
    if {!$pass} { set ok 0 }
    puts "block_tap_pitch: $what: tap spacing $verdict, largest spacing [expr {$got eq "" ? "not read" : "$got sites"}], template pitch $want sites: [expr {$pass ? "PASS" : "FAIL"}]"
}
set p0 [pitch_of $tpl0]
# 1. the routed block
set odb build/block/results/plumbrow_hs/plumbrow_block/base/6_final.odb
if {![file readable $odb]} { die "$odb: missing (make block)" }
lassign [taps $tpl0 -odb $odb] v m out
judge "routed block ($odb)" $v $m $p0
# 2. the tapcell script on a floorplan of its own, under the template and under a copy
set tpl20 [file join $work tpl_20.tcl]
set fh [open $tpl20 w]
puts $fh "# plumbrow_hs with tap_max_spacing 20.0 (written by tests/cases/block_tap_pitch/pitch.tcl)\nsource [list [file normalize $tpl0]]\nset tap_max_spacing 20.0"
close $fh
set tl [tplval $tpl0 tech_lef]
set tl [subst -nocommands -nobackslashes [regsub -all {\$([A-Z_]+)} $tl {$::env(\1)}]]
set tap [tplval $tpl0 tap_cell]
set taplef cells/$tap/$tap.lef
foreach tpl [list $tpl0 $tpl20] tag {hs tpl20} {
    set v [file join $work top.v]
    set fh [open $v w]; puts $fh "module taps_top ();\nendmodule"; close $fh
    set def [file join $work $tag.def]
    file delete -force $def
    set s "read_lef [list $tl]
read_lef [list $taplef]
read_verilog [list $v]
link_design taps_top
initialize_floorplan -die_area {0 0 110 20} -core_area {5 5 105 15} -site [list [tplval $tpl site_name]] -additional_sites [list [tplval $tpl site_name_dbl]]
set ::env(PLUMBROW_TEMPLATE) [list [file normalize $tpl]]
set ::env(TAP_CELL_NAME) [list [tplval $tpl tap_cell]]
set ::env(PLACE_SITE) [list [tplval $tpl site_name]]
source [list [file normalize $tapcell]]
write_def [list $def]
puts PITCH_FP_DONE
"
    set sf [file join $work $tag.tcl]
    set fh [open $sf w]; puts $fh $s; close $fh
    catch {exec openroad -no_init -exit $sf < /dev/null >& [file join $work $tag.log]}
    set fh [open [file join $work $tag.log]]; set log [read $fh]; close $fh
    if {![regexp -line {^PITCH_FP_DONE$} $log]} {
        die "[file join $work $tag.log]: OpenROAD did not place the taps with $tapcell under [file tail $tpl]: [string range [lindex [lsearch -all -inline -regexp [split $log \n] {[Ee]rror}] 0] 0 300]"
    }
    foreach l [lsearch -all -inline -regexp [split $log \n] {^tapcell}] { puts "  $l" }
    lassign [taps $tpl -def $def -lef $taplef] v m out
    judge "$tapcell under [file tail $tpl] (tap_max_spacing [tplval $tpl tap_max_spacing] um)" $v $m [pitch_of $tpl]
}
puts [expr {$ok ? "PITCH PASS" : "PITCH FAIL"}]
exit [expr {$ok ? 0 : 1}]
