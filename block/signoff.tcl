#!/usr/bin/env tclsh
# Signoff of the routed plumbrow_block: Magic full DRC and the PDK KLayout deck on the merged
# GDS, netgen LVS of the Magic extraction against the routed netlist (OpenROAD write_cdl with
# our schematic-derived cell netlists), worst slack at tt and ss, and the block report.
#   tclsh block/signoff.tcl -work build/block -lib build/lib -report reports/block.txt cell ...
# Magic, netgen and KLayout exit 0 on failure: every step requires its own sentinel line.
# Exit 0 when the router left no violation, DRC (both) is clean, LVS matches, the taps of every
# one-row row keep the template's tap_max_spacing (block/taps.tcl) and every library cell is
# placed; 1 otherwise; 2 on bad input: every value the report gives or the verdict reads (the
# router's final count, Magic's count, a slack, the die, the cells, a KLayout item's rule,
# netgen's verdict, the tap spacing verdict) is required, and one that is missing or does not read is one line on stderr
# naming the file (and line), never a 0, a "?" or a line left out of the report.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
# The planted faults work on a copy of the -work folder (tests/cases/block_copy_clean/copy.sh: a
# damaged GDS or router report in the copy) or a patched copy of this script, never on a switch here.
set opt [dict create work "" lib "" report ""]
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        set k [string range $a 1 end]
        # a misspelt option would sign off the routed block instead of the file it names
        if {![dict exists $opt $k] || $i + 1 >= [llength $argv]} { puts stderr "signoff: error: $a: unknown option or no value"; exit 2 }
        dict set opt $k [lindex $argv [incr i]]
    } else { lappend cells $a }
}
proc die {msg} { puts stderr "signoff: error: $msg"; exit 2 }
proc readf {f} { if {![file readable $f]} { die "$f: file not found" }; set h [open $f]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
foreach k {work lib report} { if {[dict get $opt $k] eq ""} { die "-$k missing" } }
# no cell named leaves nothing to find unplaced ("library cells not placed: none")
if {![llength $cells]} { die "no library cell named on the command line" }
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set work [file normalize [dict get $opt work]]
set res [file join $work results plumbrow_hs plumbrow_block base]
set top plumbrow_block
foreach f {6_final.gds 6_final.odb 6_final.sdc} { if {![file readable [file join $res $f]]} { die "[file join $res $f]: missing (run make block first)" } }
set so [file join $work signoff]
file delete -force $so
file mkdir $so
set gds [file join $res 6_final.gds]

# ---- the detailed router: its own final count, and the violations its report lists (ORFS goes
# on to write the GDS after its last iteration even when some remain: a short to a cell's
# obstruction shows in LVS only as a port).  The report of a clean route is empty, so an empty
# or reformatted report alone must not read as 0: the route log's final count is required and
# the report must list exactly that many violations.  Read first: these are files, no tool runs.
set drt_log [file join $work logs plumbrow_hs plumbrow_block base 5_2_route.log]
set drt_rpt [file join $work reports plumbrow_hs plumbrow_block base 5_route_drc.rpt]
set dl [readf $drt_log]
# every detailed_route run ends with "Complete detail routing." (DRT-0198), after the last
# iteration's "Number of violations = N." (DRT-0199) and before "Total wire length = L um.";
# ORFS may run it again after antenna repair: the last run counts
set ends [regexp -all -inline -indices -line {^\[INFO DRT-0198\] Complete detail routing\.$} $dl]
if {![llength $ends]} { die "$drt_log: no \"\[INFO DRT-0198\] Complete detail routing.\" line: the detailed router did not run to its end" }
set e [lindex $ends end 0]
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} [string range $dl 0 $e]]
if {![llength $counts]} { die "$drt_log: no \"\[INFO DRT-0199\] Number of violations = N.\" line before the router's last \"Complete detail routing.\": no final violation count" }
set drt_final [lindex $counts end]
if {![string is digit -strict $drt_final]} { die "$drt_log: the router's final violation count is not a number: '$drt_final'" }
if {![regexp -line {^Total wire length = ([0-9]+(?:\.[0-9]+)?) um\.?$} [string range $dl $e end] -> wl]} {
    die "$drt_log: no \"Total wire length = L um\" line after the router's last \"Complete detail routing.\""
}
# the report, line by line: TritonRoute writes per violation "violation type: T", then tab-indented
# "srcs: ...", optionally "comment: ..." or "congestion information: ...", and one
# "bbox = (x0, y0) - (x1, y1) on Layer L"; any other non-blank line is a format this reader does
# not know (exit 2 with file:line, never a count of what happened to match)
set num {-?[0-9]+(?:\.[0-9]+)?}
set drt_n 0; set drt_kinds {}; set drt_where {}; set nbox 0; set ln 0; set rec_ln 0
foreach line [split [readf $drt_rpt] \n] {
    incr ln
    if {[string trim $line] eq ""} continue
    if {[regexp {^violation type: (\S.*)$} $line -> kind]} {
        if {$drt_n && $nbox != 1} { die "$drt_rpt:$rec_ln: a violation with $nbox bbox lines (one wanted)" }
        incr drt_n; set nbox 0; set rec_ln $ln
        dict incr drt_kinds [string trim $kind]
        continue
    }
    set known [expr {[regexp {^\s+srcs:( .*)?$} $line] || [regexp {^\s+(comment|congestion information): } $line]}]
    if {[regexp "^\\s+bbox = \\(\\s*$num,\\s*$num\\s*\\) - \\(\\s*$num,\\s*$num\\s*\\) on Layer \\S+\$" $line]} { set known 1; incr nbox }
    if {!$known} { die "$drt_rpt:$ln: not a line of a TritonRoute violation report: '[string range $line 0 80]'" }
    if {!$drt_n} { die "$drt_rpt:$ln: a violation's detail line before any \"violation type:\" line" }
    if {[regexp {^\s+srcs:} $line] && [llength $drt_where] < 3} { lappend drt_where [string trim $line] }
}
if {$drt_n && $nbox != 1} { die "$drt_rpt:$rec_ln: a violation with $nbox bbox lines (one wanted)" }
if {$drt_n != $drt_final} {
    die "$drt_rpt: $drt_n violations listed, but the detailed router's final count in $drt_log is $drt_final"
}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set t_all [clock milliseconds]
proc run {log sentinel args} {
    set t0 [clock milliseconds]
    catch {exec {*}$args < /dev/null >& $log}
    set text [readf $log]
    if {$sentinel ne "" && [string first $sentinel $text] < 0} { die "$log: [file tail [lindex $args 0]] did not run to its end" }
    puts [format "signoff: %-8s %.1f s" [file rootname [file tail $log]] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $text
}

# ---- routed netlist with our schematic cell netlists; OpenROAD metrics and slack at tt and ss
# (first: a second each, before the long Magic and KLayout runs)
set masters [file join $so cells.spice]
set mt ""
foreach c $cells { append mt [readf [file join [dict get $opt lib] $c $c.spice]] "\n" }
writef $masters $mt
set ttlib [file join $repo lib plumbrow__tt_025C_1v80.lib]
set sslib [file join $repo lib plumbrow__ss_100C_1v60.lib]
# OpenROAD reads the Liberty files and skips what it cannot read: the project's reader reads each
# whole first (exit 2 naming file, line, cell and table on a non-number or a cut)
if {[catch {exec tclsh [file join $repo char libread.tcl] $ttlib $sslib 2>@1} e]} { die [lindex [split [string trim $e] \n] 0] }
# one OpenROAD run per corner (this OpenSTA has no -corner on report_worst_slack)
set slack {}
foreach c {tt ss} lib [list $ttlib $sslib] {
    writef [file join $so openroad_$c.tcl] "read_db [file join $res 6_final.odb]
[expr {$c eq "tt" ? "write_cdl -include_fillers -masters $masters [file join $so $top.cdl]" : ""}]
read_liberty $lib
read_sdc [file join $res 6_final.sdc]
source [file join $::env(FLOW_HOME) platforms sky130hs setRC.tcl]
estimate_parasitics -placement
foreach mm {max min} { puts \"SLACK_OF \$mm\"; report_worst_slack -\$mm -digits 4 }
set block \[ord::get_db_block\]
set die \[\$block getDieArea\]
set dbu \[\$block getDbUnitsPerMicron\]
puts \"DIE \[expr {(\[\$die xMax\] - \[\$die xMin\]) / double(\$dbu)}\] \[expr {(\[\$die yMax\] - \[\$die yMin\]) / double(\$dbu)}\]\"
foreach inst \[\$block getInsts\] {
    set m \[\$inst getMaster\]
    puts \"INST \[\$m getName\] \[expr {\[\$m getWidth\] * \[\$m getHeight\] / double(\$dbu) / \$dbu}\]\"
}
puts OPENROAD_DONE
exit
"
    set ologf [file join $so openroad_$c.log]
    set olog [run $ologf OPENROAD_DONE openroad -no_init -exit [file join $so openroad_$c.tcl]]
    # every value the report gives is required from every run: a slack, the die or the cells
    # missing is a run that did not report them, never a line left out of the report
    foreach mm {max min} {
        if {![regexp "SLACK_OF $mm\\s+worst slack (?:$mm )?(\\S+)" $olog -> v]} { die "$ologf: no worst $mm slack after \"SLACK_OF $mm\" (report_worst_slack)" }
        if {![regexp {^-?[0-9]*\.?[0-9]+$} $v]} { die "$ologf: the worst $mm slack is not a number: '$v'" }
        dict set slack $c $mm $v
    }
    if {![regexp -line {^DIE ([0-9.]+) ([0-9.]+)$} $olog -> die_w die_h]} { die "$ologf: no DIE line (die width and height)" }
    set count {}; set area {}
    foreach l [regexp -all -inline -line {^INST.*$} $olog] {
        if {![regexp {^INST (\S+) ([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)$} $l -> m a]} { die "$ologf: an INST line that does not read as <master> <area>: '$l'" }
        dict incr count $m; dict set area $m [expr {[dict exists $area $m] ? [dict get $area $m] + $a : $a}]
    }
    if {![dict size $count]} { die "$ologf: no INST lines (the placed cells)" }
}

# ---- tap spacing of every one-row row (block/taps.tcl on the routed database, the row template's
# tap cell and tap_max_spacing): its verdict line is required; its exit 2 (a database or template
# it cannot read) stops the signoff with its line
set tplf [file join $repo template plumbrow_hs.tcl]
set tlogf [file join $so taps.log]
set t0 [clock milliseconds]
set trc 0
if {[catch {exec tclsh [file join $here taps.tcl] -template $tplf -odb [file join $res 6_final.odb] > $tlogf 2> [file join $so taps.err]} e opts]} {
    set ec [dict get $opts -errorcode]
    set trc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
}
set tlog [readf $tlogf]
if {$trc ni {0 1}} { die "[string trim [readf [file join $so taps.err]]] (block/taps.tcl exit $trc)" }
set tv [regexp -all -inline -line {^tap spacing: (?:PASS|FAIL): .*$} $tlog]
if {[llength $tv] != 1} { die "$tlogf: [llength $tv] \"tap spacing: PASS|FAIL:\" lines (one wanted): block/taps.tcl gave no verdict" }
set tap_line [lindex $tv 0]
set tap_ok [expr {$trc == 0 && [string match "tap spacing: PASS: *" $tap_line]}]
if {$tap_ok != ($trc == 0)} { die "$tlogf: block/taps.tcl exit $trc beside '$tap_line'" }
set tap_more [regexp -all -inline -line {^(?:FAIL |tap spacings ).*$} $tlog]
puts [format "signoff: %-8s %.1f s" taps [expr {([clock milliseconds] - $t0) / 1000.0}]]

# ---- Magic: full DRC, then extraction for LVS (one run)
writef [file join $so magic.tcl] "gds readonly true
gds read $gds
load $top
select top cell
drc style drc(full)
drc check
drc catchup
select top cell
puts \"DRC_COUNT \[drc list count total\]\"
foreach {msg boxes} \[drc listall why\] { puts \"DRC_RULE \[llength \$boxes\] \$msg\" }
puts DRC_DONE
cd $so
extract all
ext2spice lvs
ext2spice -o $so/$top.layout.spice
puts EXTRACT_DONE
quit -noprompt
"
set mlogf [file join $so magic.log]
set mlog [run $mlogf EXTRACT_DONE magic -dnull -noconsole -rcfile $magicrc [file join $so magic.tcl]]
# Two readings of the one error set: `drc list count total` counts error tiles, `drc listall why`
# gives each rule's boxes; the two numbers differ (block_drc_sliver's one met1 square: 2 tiles,
# 3 rule boxes), so both are required and reported, and the block is clean only when both are 0;
# one reading with errors beside the other without is a listing this reader cannot trust.
# A missing or unreadable line is a listing that did not happen, never a 0.
if {![regexp -line {^DRC_DONE$} $mlog]} { die "$mlogf: no DRC_DONE line: Magic's DRC listing did not run to its end" }
set cl [regexp -all -inline -line {^DRC_COUNT.*$} $mlog]
if {[llength $cl] != 1} { die "$mlogf: [llength $cl] DRC_COUNT lines (one wanted): Magic's error count (drc list count total) is missing" }
if {![regexp {^DRC_COUNT (\d+)$} [lindex $cl 0] -> drc_magic]} { die "$mlogf: the DRC_COUNT line holds no number: '[lindex $cl 0]'" }
set drc_rules {}; set drc_boxes 0
foreach l [regexp -all -inline -line {^DRC_RULE.*$} $mlog] {
    if {![regexp {^DRC_RULE (\d+) (\S.*)$} $l -> n msg]} { die "$mlogf: a DRC_RULE line that does not read as <boxes> <rule>: '$l'" }
    lappend drc_rules $l
    incr drc_boxes $n
}
if {($drc_magic == 0) != ($drc_boxes == 0)} {
    die "$mlogf: Magic's count (drc list count total: $drc_magic) and its rule list (drc listall why: $drc_boxes boxes) disagree on whether there are errors"
}

# ---- KLayout deck (feol, beol, offgrid): a run that checked no category is refused
set rdb [file join $so klayout.lyrdb]
run [file join $so klayout.log] "" klayout -b -r [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc] \
    -rd input=$gds -rd top_cell=$top -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2
set x [readf $rdb]
if {[string trim $x] eq ""} { die "$rdb: the KLayout report is empty" }
if {[string first </items> $x] < 0 || ![regexp {</report-database>\s*$} $x]} { die "$rdb: the KLayout report is cut short: it does not end with </items> and </report-database>" }
set ncat [regexp -all {<category>\s*<name>} $x]
if {$ncat < 50} { die "$rdb: the KLayout deck checked only $ncat rule categories" }
# every marker is counted under the rule it breaks: an item whose category cannot be read is a
# report this reader does not understand, not a marker of no rule
if {[regexp -all {<item>} $x] != [regexp -all {</item>} $x]} { die "$rdb: unbalanced <item> tags" }
set drc_klayout 0; set kcats {}
foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $x] {
    incr drc_klayout
    if {![regexp {<category>([^<]*)</category>} $item -> c] || [set c [string trim $c " \t\n'"]] eq ""} {
        die "$rdb: item $drc_klayout: its category cannot be read"
    }
    dict incr kcats $c
}

# ---- netgen LVS
set ref [file join $so $top.ref.spice]
set reftext "[readf $masters]\n[readf [file join $so $top.cdl]]"
writef $ref $reftext
set lvsout [file join $so lvs.out]
run [file join $so netgen.log] "" netgen -batch lvs "[file join $so $top.layout.spice] $top" "$ref $top" \
    [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl] $lvsout
set lt [readf $lvsout]
# no verdict at all is a comparison that did not run (netgen exits 0 either way), not a mismatch
if {![regexp {Final result: } $lt]} { die "$lvsout: no \"Final result\" line: netgen did not compare the netlists to their end (see [file join $so netgen.log])" }
set lvs_ok [expr {[regexp {Final result: Circuits match uniquely\.} $lt] && ![regexp {Top level cell failed pin matching} $lt]}]
set lvs_line [expr {$lvs_ok ? "match (netgen: Circuits match uniquely)" : "MISMATCH (see [string map [list $repo/ {}] [file join $so lvs.out]])"}]

# ---- report
set logic 0; set nlogic 0; set ntap 0; set nfill 0; set ntot 0; set total_area 0.0
set rows ""
foreach m [lsort [dict keys $count]] {
    set n [dict get $count $m]; set a [dict get $area $m]
    incr ntot $n
    set total_area [expr {$total_area + $a}]
    if {[string match *tap* $m]} { incr ntap $n } elseif {[regexp {fill|decap} $m]} { incr nfill $n } else { incr nlogic $n; set logic [expr {$logic + $a}] }
    append rows [format "  %-24s %5d  %9.2f um2\n" $m $n $a]
}
set missing [lmap c $cells {expr {[dict exists $count $c] || [regexp {fill|decap} $c] ? [continue] : $c}}]
set r "plumbrow_block: routed by ORFS on platform/plumbrow_hs with the plumbrow cells (block/signoff.tcl)\n"
append r [format "die %.2f x %.2f um = %.1f um2; placed cells %.1f um2, logic (no tap/fill/decap) %.1f um2\n" $die_w $die_h [expr {$die_w * $die_h}] $total_area $logic]
append r "cells: $ntot total = $nlogic logic + $ntap tap + $nfill fill/decap; library cells not placed: [expr {[llength $missing] ? $missing : "none"}]\n"
append r "wirelength (detailed route): $wl um\n"
foreach c {tt ss} {
    append r "worst slack $c: setup [dict get $slack $c max] ns, hold [dict get $slack $c min] ns (clock 5.0 ns, placement parasitics)\n"
}
append r "detailed route (TritonRoute, [string map [list $repo/ {}] $drt_rpt]; final count $drt_final in [string map [list $repo/ {}] $drt_log]): $drt_n violations\n"
dict for {k n} $drt_kinds { append r "  $k: $n\n" }
foreach l $drt_where { append r "  [string trim $l]\n" }
append r "Magic drc(full): $drc_magic errors\n"
append r "  error boxes by rule (drc listall why): $drc_boxes\n"
foreach l $drc_rules { append r "  $l\n" }
append r "KLayout sky130A_mr.drc (feol beol offgrid, $ncat categories): $drc_klayout markers\n"
dict for {c n} $kcats { append r "  $c: $n\n" }
append r "LVS (netgen, extracted GDS vs write_cdl + build/lib/<cell>/<cell>.spice): $lvs_line\n"
append r "$tap_line\n"
foreach l [lrange $tap_more 0 9] { append r "  $l\n" }
if {[llength $tap_more] > 10} { append r "  ... and [expr {[llength $tap_more] - 10}] more lines in [string map [list $repo/ {}] $tlogf]\n" }
append r "cells:\n$rows"
file mkdir [file dirname [dict get $opt report]]
writef [dict get $opt report] $r
puts -nonewline $r
puts [format "signoff: %.1f s" [expr {([clock milliseconds] - $t_all) / 1000.0}]]
set ok [expr {$drt_n == 0 && $drc_magic == 0 && $drc_boxes == 0 && $drc_klayout == 0 && $lvs_ok && $tap_ok && ![llength $missing]}]
puts [expr {$ok ? "SIGNOFF PASS" : "SIGNOFF FAIL"}]
exit [expr {$ok ? 0 : 1}]
