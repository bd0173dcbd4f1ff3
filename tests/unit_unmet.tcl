# Unit tests of the unmet list (spec/unmet.tcl):  tclsh tests/unit_unmet.tcl
# checks: 111
# Part 1: each probe kind just past its goal (unmet) beside its counterpart at the goal (met), on a
# made-up tree.  Part 2: the rows of spec/brief.tcl, read as they are, on copies of the
# committed files: each change that would leave a promised thing undone (a patch applied to the
# copy: a stub, a deleted declaration, a no-op target, an emptied file) must leave its row on the
# list, beside the unchanged copy where the row is met.  The make test record of each copy
# (build/ci: results, stage and case outputs) is written here as make test writes it, with the
# lines the changed tool prints; where the change is to a case or a make target that runs in
# seconds, the copy's own tests/run.tcl runs it.
# Prints 'N passed, N failed'; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set unmet [file join $repo spec unmet.tcl]
set work [file join $repo build tests unit_unmet]
file delete -force $work
set npass 0; set nfail 0
proc check {name cond} { if {$cond} { incr ::npass } else { incr ::nfail; puts "FAIL $name" } }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc put {f text} {
    file mkdir [file dirname [file join $::root $f]]
    set fh [open [file join $::root $f] w]; puts -nonewline $fh $text; close $fh
}
# a copy of a committed file of the repo into the tree
proc cp {f} {
    file mkdir [file dirname [file join $::root $f]]
    file copy -force [file join $::repo $f] [file join $::root $f]
}
# a new made-up tree: a git repository with one commit, so that make test records can be "of HEAD"
proc tree {name} {
    set ::root [file join $::work $name]
    file mkdir $::root
    exec git -C $::root init -q
    exec git -C $::root -c user.name=t -c user.email=t@t commit -q --allow-empty -m tree
    set ::head [exec git -C $::root rev-parse HEAD]
}
# the make test record of the tree: results {name PASS|FAIL ...}, stages {name rc ...}, case
# outputs {name text ...} (stage outputs as stage:NAME), started t0 (default: now - 100 s)
proc record {results stages outputs args} {
    set o [dict merge [dict create t0 [expr {[clock seconds] - 100}] t1 "" cores 2 commit $::head] $args]
    set ci [file join $::root build ci]
    file delete -force $ci
    file mkdir [file join $ci cases]
    set r ""
    foreach {n s} $results { append r "$s $n\n" }
    foreach {n rc} $stages { append r "[expr {$rc ? "FAIL" : "PASS"}] stage:$n\n" }
    put build/ci/results.txt $r
    set s ""
    foreach {n rc} $stages { append s "$n $rc 10 10\n" }
    put build/ci/stages.txt $s
    foreach {n t} $outputs {
        if {[regexp {^stage:(.+)$} $n -> sn]} { put build/ci/$sn.out $t } else { put build/ci/cases/$n.txt $t }
    }
    foreach k {t0 t1 cores commit} { if {[dict get $o $k] ne ""} { put build/ci/$k "[dict get $o $k]\n" } }
}
# the brief of the tree: the rows of spec/brief.tcl with these ids, as they are
proc brief_rows {args} {
    set ::picked {}
    namespace eval ::realbrief {}
    proc ::realbrief::row {id text args} { if {$id in $::want} { lappend ::picked [list row $id $text {*}$args] } }
    set ::want $args
    namespace eval ::realbrief [list source [file join $::repo spec brief.tcl]]
    namespace delete ::realbrief
    if {[llength $::picked] != [llength $args]} { error "brief_rows: not all of $args in spec/brief.tcl" }
    put brief.tcl [join $::picked \n]\n
}
# run the list on the tree; returns {exit-status output}
proc run {args} {
    set rc [catch {exec tclsh $::unmet -root $::root -brief [file join $::root brief.tcl] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2]; regsub {\nchild process exited abnormally$} $out "" out }
    return [list $rc $out]
}
proc unmet_ids {out} { return [lmap {- id} [regexp -all -inline -line {^  (\S+)} $out] {set id}] }
proc listed {} { lassign [run] rc out; return [unmet_ids $out] }
# the reason printed for a row
proc why {id} { lassign [run] rc out; regexp -line "^  [string map {. \\.} $id] +(.*)$" $out -> w; return [expr {[info exists w] ? $w : ""}] }

# =============================================================================================
# Part 1: the probe kinds
tree probes
put reports/fig.txt "# header\narea plumbrow__a 1.0 ref 1.0 ratio 1.100\narea plumbrow__b 1.0 ref 1.0 ratio 1.105\nmargin overall: 0.000 V\nrow  3 1.5/2 >100 29.00n x\n"
foreach c {c_pass c_fail c_notrun c_silent} { put tests/cases/$c/case "shell_pass true\nexpect_text x\n" }
put build/ci/x.log "PASS regen: a\nFAIL resim b\n"
put Makefile "all: check\nspread: lib\n\t@true\n"
put brief.tcl {
row fig.at      "at the goal"           {figure reports/fig.txt {area plumbrow__a } ratio <= 1.10}
row fig.past    "just past the goal"    {figure reports/fig.txt {area plumbrow__b } ratio <= 1.10}
row fig.missing "a figure not reported" {figure reports/fig.txt {area plumbrow__c } ratio <= 1.10}
row fig.gt0     "margin must be > 0"    {figure reports/fig.txt {margin overall:} overall: > 0}
row case.pass   "a case that passed"    {case c_pass}
row case.fail   "a case that failed"    {case c_fail}
row case.notrun "a case not run"        {case c_notrun}
row case.none   "a case not written"    {case c_none}
row case.silent "a case that printed nothing" {case c_silent}
row out.ok      "two lines as wanted"   {out c_pass {^hit } 2}
row out.few     "one line short"        {out c_pass {^hit } 3}
row count.at    "a count at its goal"   {count c_pass {^checked (\d+) cells} 7}
row count.past  "a count one short"     {count c_pass {^checked (\d+) cells} 8}
row stage.ok    "a stage that passed"   {stage lib}
row stage.bad   "a stage that failed"   {stage block}
row stageout.ok "a stage's output"      {out stage:lib {^lib done}}
row log.ok      "a log line present"    {log build/ci/x.log {^PASS regen: }}
row log.bad     "a log line absent"     {log build/ci/x.log {^PASS resim }}
row nolog.bad   "a forbidden line"      {nolog build/ci/x.log {^FAIL resim }}
row num.at      "five numbers"          {numbers reports/fig.txt {^row } 5}
row num.past    "six numbers wanted"    {numbers reports/fig.txt {^row } 6}
row target.ok   "a make target"         {target spread}
row target.bad  "no such target"        {target release}
row two.probes  "one probe of two fails" {case c_pass} {case c_fail}
}
record {c_pass PASS c_fail FAIL c_silent PASS} {lib 0 block 1} \
    {c_pass "hit 1\nhit 2\nchecked 7 cells\n" c_silent "" stage:lib "lib done\n"}
put build/ci/x.log "PASS regen: a\nFAIL resim b\n"
lassign [run] rc out
set ids [unmet_ids $out]
check exit0 [expr {$rc == 0}]
foreach id {fig.at case.pass out.ok count.at stage.ok stageout.ok log.ok num.at target.ok} { check "met $id" [expr {$id ni $ids}] }
foreach id {fig.past fig.missing fig.gt0 case.fail case.notrun case.none case.silent out.few count.past stage.bad log.bad nolog.bad num.past target.bad two.probes} {
    check "unmet $id" [expr {$id in $ids}]
}
check count [string match "unmet: 15 of 24 rows*" $out]
check measured [regexp {fig\.past .*measured 1\.105, goal <= 1\.10} $out]
check count_measured [regexp {count\.past .*counted 7, goal >= 8} $out]
# results of another commit, a log older than the run: nothing of the run counts
record {c_pass PASS} {lib 0} {c_pass "hit 1\nhit 2\nchecked 7 cells\n" stage:lib "lib done\n"} commit [string repeat 0 40]
set ids [listed]
foreach id {case.pass out.ok count.at stage.ok log.ok} { check "other commit: $id unmet" [expr {$id in $ids}] }
check other_commit_said [string match "*results are of 0000000000, HEAD is*" [why case.pass]]
record {c_pass PASS} {lib 0} {c_pass "hit 1\nhit 2\nchecked 7 cells\n" stage:lib "lib done\n"} commit "$head+dirty"
check "dirty tree of HEAD: case.pass met" [expr {"case.pass" ni [listed]}]
record {c_pass PASS} {lib 0} {c_pass "x\n"} t0 [expr {[clock seconds] + 100}]
put build/ci/x.log "PASS regen: a\n"
check old_log [string match "*written before this make test began*" [why log.ok]]
file delete [file join $root build ci results.txt]
check no_results [string match "*no make test results*" [why case.pass]]

# ci_time: the whole run passed, on at most the cores, within the time
put brief.tcl {
row ci.at       "CI at its limit"       {ci_time 3600 2}
row ci.past     "CI 1 s over"           {ci_time 3599 2}
row ci.cores    "CI on too many cores"  {ci_time 3600 1}
}
set all {a PASS b PASS c PASS d PASS}
record $all {lib 0 libcheck 0 block 0} {} t0 1000 t1 4600
set ids [listed]
check "met ci.at" [expr {"ci.at" ni $ids}]
check "unmet ci.past" [expr {"ci.past" in $ids}]
check "unmet ci.cores" [expr {"ci.cores" in $ids}]
check ci_measured [string match "*measured 3600 s on 2 cores, goal <= 3599 s*" [why ci.past]]

# -release: exit 1 while a row is left; 0 only when none is (and the results are of this commit)
lassign [run -release] rc out
check release_refuses [expr {$rc == 1}]
put brief.tcl {row fig.at "at the goal" {figure reports/fig.txt {area plumbrow__a } ratio <= 1.10}}
lassign [run] rc out
check empty_list [string match "unmet: 0 of 1 rows*" $out]
lassign [run -release] rc out
check release_when_met [expr {$rc == 0}]
record {} {} {} commit [string repeat 0 40]
lassign [run -release] rc out
check release_needs_results_of_head [expr {$rc == 1 && [string match "*release.tested*" $out]}]

# a malformed brief: one line naming it, exit 2
put brief.tcl {row x "no probe"}
lassign [run] rc out
check no_probe [expr {$rc == 2 && [string match "*brief.tcl: row x has no probe*" $out] && [llength [split [string trim $out] \n]] == 1}]
put brief.tcl {row x "bad probe" {frobnicate 1}}
lassign [run] rc out
check bad_probe [expr {$rc == 2 && [string match "*unknown probe 'frobnicate'*" $out]}]
put brief.tcl {row x "bad op" {figure reports/fig.txt {area plumbrow__a } ratio =< 1}}
lassign [run] rc out
check bad_op [expr {$rc == 2 && [string match "*figure operator*" $out]}]
file delete -force [file join $root brief.tcl]
lassign [run] rc out
check no_brief [expr {$rc == 2 && [string match "*brief not found*" $out]}]

# =============================================================================================
# Part 2: the rows of spec/brief.tcl against the changes that leave their promise undone

# ---- a stub invariant (g) that passes every cell (kit.g): the planted case fails, or, with its
# case file changed to pass, prints no (g) FAIL
tree stub_g
brief_rows kit.g
cp kit/core.tcl
cp reports/plumbrow_hs.txt
# Deliberate test bug (on the copy): a (g) invariant that passes every cell, in the kit's list
# and as a report column of passes
set k [slurp [file join $root kit/core.tcl]]
check "stub g: kit/core.tcl has the invariant list" [regsub {(variable invariants \{\n)} $k "\\1        g  {stub: passes every cell}\n" k]
put kit/core.tcl $k
set r ""
foreach l [split [slurp [file join $root reports/plumbrow_hs.txt]] \n] {
    if {[regexp {^cell\s} $l]} { append l "  (g)" } elseif {[regexp {^plumbrow__\S+\s} $l]} { append l "  pass" }
    append r $l \n
}
put reports/plumbrow_hs.txt $r
foreach c {line_through_set line_clear} { put tests/cases/$c/case "only g\ncells plumbrow__inv_1\n" }
set stub_out "plumbrow: 1 cells, 0 violations (0 of them checks not run); report x\n"
record {line_through_set FAIL line_clear PASS} {} [list line_through_set $stub_out line_clear $stub_out]
check "stub g: the kit and the report hold (g) (the stub is in place)" [expr {[string first "kit has no invariant (g)" [why kit.g]] < 0 && [string first "has no column (g)" [why kit.g]] < 0}]
check "stub g: kit.g listed (planted case failed)" [string match "*line_through_set: failed*" [why kit.g]]
record {line_through_set PASS line_clear PASS} {} [list line_through_set $stub_out line_clear $stub_out]
check "stub g, planted case made to pass: kit.g listed (no (g) FAIL printed)" [string match "*line_through_set: no line*" [why kit.g]]
record {line_through_set PASS line_clear PASS} {} [list line_through_set "FAIL plumbrow__mndt_3x3 (g) a line crosses n0 n2 n4\nplumbrow: 1 cells, 1 violations (0 of them checks not run); report x\n" line_clear $stub_out]
check "counterpart: (g) that fails the planted case meets kit.g" [expr {"kit.g" ni [listed]}]

# ---- dice_1's vulnerable-pair declaration deleted (cell.dice_1)
tree dice_decl
brief_rows cell.dice_1
foreach f [glob -directory [file join $repo cells plumbrow__dice_1] *] { cp cells/plumbrow__dice_1/[file tail $f] }
foreach f [glob -directory [file join $repo lib] *.lib] { cp lib/[file tail $f] }
cp reports/plumbrow_hs.txt
cp reports/block.txt
set lc_out "plumbrow: 29 cells, 0 violations (0 of them checks not run); report x\n0 violations\nREPORT_CURRENT\n"
record {library_clean PASS} {block 0} [list library_clean $lc_out stage:block "SIGNOFF PASS\n"]
put tests/cases/library_clean/case "shell_pass true\nexpect_text x\n"
check "counterpart: the committed dice_1 meets cell.dice_1" [expr {"cell.dice_1" ni [listed]}]
# Deliberate test bug (on the copy): the schematic's vulnerable-pair declaration deleted
set s [slurp [file join $root cells/plumbrow__dice_1/plumbrow__dice_1.sch]]
check "dice_1 declaration present before the change" [regsub -line {^T \{plumbrow_vulnerable_pairs=[^\n]*$} $s "" s]
put cells/plumbrow__dice_1/plumbrow__dice_1.sch $s
check "dice_1 without its declaration: cell.dice_1 listed" [string match "*declares no vulnerable pairs*" [why cell.dice_1]]
# the committed report without this run's library_clean does not count
cp cells/plumbrow__dice_1/plumbrow__dice_1.sch
record {library_clean FAIL} {block 0} [list stage:block "SIGNOFF PASS\n"]
check "library_clean failed: cell.dice_1 listed" [string match "*not current*" [why cell.dice_1]]

# ---- an ff Liberty of empty cell groups (lib.ff and every cell row)
tree ff_empty
brief_rows lib.ff cell.inv_1 cell.dff_1
foreach c [glob -nocomplain -type d -directory [file join $repo cells] *] {
    set n [file tail $c]
    foreach e {sch mag.tcl v lef} { if {[file exists $c/$n.$e]} { cp cells/$n/$n.$e } }
}
foreach f [glob -directory [file join $repo lib] *.lib] { cp lib/[file tail $f] }
cp reports/plumbrow_hs.txt
cp reports/block.txt
record {library_clean PASS} {block 0} [list library_clean $lc_out stage:block "SIGNOFF PASS\n"]
put tests/cases/library_clean/case "shell_pass true\nexpect_text x\n"
set ids [listed]
foreach id {lib.ff cell.inv_1 cell.dff_1} { check "counterpart: the committed ff Liberty meets $id" [expr {$id ni $ids}] }
# Deliberate test bug (on the copy): every cell group of the ff Liberty emptied
set f [file join $root lib/plumbrow__ff_n40C_1v95.lib]
set t [slurp $f]
set out ""; set i 0
while {[regexp -start $i -indices {\n    cell \("[^"]+"\) \{} $t m]} {
    append out [string range $t $i [lindex $m 1]] "\n    \}"
    # skip to the group's closing brace
    set depth 1; set j [expr {[lindex $m 1] + 1}]
    while {$depth} { set ch [string index $t $j]; if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }; incr j }
    set i $j
}
append out [string range $t $i end]
put lib/plumbrow__ff_n40C_1v95.lib $out
check "ff emptied: still 29 cell groups" [expr {[regexp -all {\n    cell \("} $out] == [regexp -all {\n    cell \("} $t] && [regexp -all {\n    cell \("} $t] > 20}]
set ids [listed]
foreach id {lib.ff cell.inv_1 cell.dff_1} { check "ff emptied: $id listed" [expr {$id in $ids}] }
check "ff emptied: says what the cell lacks" [string match "*plumbrow__ff_n40C_1v95.lib: cell plumbrow__inv_1 has no area*" [why cell.inv_1]]

# ---- `foreign:` replaced by a no-op (kit.hd): the copy's runner runs foreign_hd_make on the
# copy's make files, patched with tests/cases/foreign_hd_make/noop_foreign.sed
tree foreign_noop
brief_rows kit.hd
cp Makefile
foreach f [glob -directory [file join $repo flow] *.mk] { cp flow/[file tail $f] }
cp char/char.mk
cp tests/run.tcl
cp reports/sky130_fd_sc_hd.txt
cp template/sky130_fd_sc_hd.tcl
foreach f [glob -directory [file join $repo tests cases foreign_hd_make] *] { cp tests/cases/foreign_hd_make/[file tail $f] }
set hdcases {foreign_hd_classes foreign_hd_blame foreign_hd_hier foreign_hd_hier_leaf foreign_hd_reduced foreign_make_kit_silent stage_unknown_cell}
set res {}; set outs {}
foreach c $hdcases { lappend res $c PASS; lappend outs $c "ran\n"; put tests/cases/$c/case "shell_pass true\nexpect_text ran\n" }
set sample "plumbrow: 7 cells, 18 violations (14 of them checks not run); report /x/build/tests/foreign_hd_make/reports/library.txt\n"
record [concat $res {foreign_hd_make PASS}] {} [concat $outs [list foreign_hd_make $sample]]
check "counterpart: make foreign on the sample meets kit.hd" [expr {"kit.hd" ni [listed]}]
set mk [file join $root flow foreign.mk]
exec sed -f [file join $root tests cases foreign_hd_make noop_foreign.sed] $mk > $mk.noop
file rename -force $mk.noop $mk
check "no-op foreign: the recipe is gone" [regexp {\nforeign:\n\t@true\n\n} [slurp $mk]]
catch {exec tclsh [file join $root tests run.tcl] -one [file join $root tests cases foreign_hd_make] 2>@1} o
check "no-op foreign: foreign_hd_make fails" [regexp -line {^FAIL foreign_hd_make} $o]
set p [file join $root build tests .output foreign_hd_make.txt]
record [concat $res [list foreign_hd_make [expr {[regexp -line {^PASS foreign_hd_make} $o] ? "PASS" : "FAIL"}]]] {} \
    [concat $outs [list foreign_hd_make [expr {[file exists $p] ? [slurp $p] : ""}]]]
check "no-op foreign: kit.hd listed" [string match "*foreign_hd_make: failed*" [why kit.hd]]
record [concat $res {foreign_hd_make PASS}] {} [concat $outs [list foreign_hd_make "\n"]]
check "no-op foreign counted as a pass: kit.hd listed" [string match "*foreign_hd_make: printed nothing*" [why kit.hd]]

# ---- recovery run with no tests, or at one corner (sim.recovery)
tree recovery
brief_rows sim.recovery
foreach c {storage_recovery recovery_no_tests recovery_lost_result recovery_dice_tt} { put tests/cases/$c/case "shell_pass true\nexpect_text x\n" }
set full "ngspice sessions: tt 1, ss 1\nrecovery: 5 cells, corners tt ss, tests recovery bypass: 88 checks planned, 88 passed, 0 failed\n88 passed, 0 failed\n"
set others {recovery_no_tests PASS recovery_lost_result PASS recovery_dice_tt PASS}
set oouts {recovery_no_tests "x\n" recovery_lost_result "x\n" recovery_dice_tt "x\n"}
record [concat $others {storage_recovery PASS}] {} [concat $oouts [list storage_recovery $full]]
check "counterpart: 88 checks at tt and ss meet sim.recovery" [expr {"sim.recovery" ni [listed]}]
# Deliberate test bug (tests/cases/recovery_no_tests/notests.patch, on a copy of sim/recovery.tcl):
# every test dropped; the copy runs with make recovery's options (it plans nothing, so it
# simulates nothing)
file mkdir [file join $root sim]
file copy [file join $repo sim recovery.tcl] [file join $root sim recovery.tcl]
exec patch -s [file join $root sim recovery.tcl] < [file join $repo tests cases recovery_no_tests notests.patch]
set rc [catch {exec tclsh [file join $root sim recovery.tcl] -corners tt,ss -tests recovery,bypass -jobs 1 -work [file join $root build sim] 2>@1} o]
check "no tests: the patched copy exits nonzero" $rc
record [concat $others [list storage_recovery [expr {$rc ? "FAIL" : "PASS"}]]] {} [concat $oouts [list storage_recovery $o]]
check "no tests: sim.recovery listed" [string match "*storage_recovery: failed*" [why sim.recovery]]
record [concat $others {storage_recovery PASS}] {} [concat $oouts [list storage_recovery $o]]
check "no tests counted as a pass: sim.recovery listed" [string match "*storage_recovery: no line*" [why sim.recovery]]
record [concat $others {storage_recovery PASS}] {} [concat $oouts [list storage_recovery "0 passed, 0 failed\n"]]
check "0 passed, 0 failed: sim.recovery listed" [expr {"sim.recovery" in [listed]}]
# a run at one corner (the line a run with -corners tt prints), counted as a pass
record [concat $others {storage_recovery PASS}] {} [concat $oouts [list storage_recovery \
    "recovery: 5 cells, corners tt, tests recovery bypass: 44 checks planned, 44 passed, 0 failed\n44 passed, 0 failed\n"]]
check "one corner: sim.recovery listed" [string match "*storage_recovery: no line*" [why sim.recovery]]
record [concat $others {storage_recovery PASS}] {} [concat $oouts [list storage_recovery \
    "recovery: 5 cells, corners tt ss, tests recovery bypass: 87 checks planned, 87 passed, 0 failed\n"]]
check "one check short: sim.recovery listed" [string match "*counted 87, goal >= 88*" [why sim.recovery]]

# ---- make spread without the Monte Carlo (sim.spread)
tree spread
brief_rows sim.spread
cp reports/spread.txt
cp Makefile
foreach f [glob -directory [file join $repo flow] *.mk] { cp flow/[file tail $f] }
cp char/char.mk
put tests/cases/spread_sample/case "shell_pass true\nexpect_text x\n"
set mc "plan: 1 cells, corners ff sf fs, Monte Carlo tt_mm 2 samples, tests recovery: 20 checks planned\ntt_mm sample 1/2: all recovered, 9 s (total 9 s)\ntt_mm sample 2/2: all recovered, 9 s (total 18 s)\nrecovery: 1 cells, corners ff sf fs, Monte Carlo tt_mm 2 samples, tests recovery: 20 checks planned, 20 passed, 0 failed\n20 passed, 0 failed\n"
record {spread_sample PASS} {} [list spread_sample $mc]
check "counterpart: the sample with its Monte Carlo meets sim.spread" [expr {"sim.spread" ni [listed]}]
# Deliberate test bug (on the copy of flow/sim.mk): the spread recipe without the Monte Carlo
set mk [file join $root flow sim.mk]
set s [slurp $mk]
check "sim.mk: spread recipe runs the Monte Carlo" [regsub { -mc \$\(SPREAD_MC\)} $s "" s]
put flow/sim.mk $s
check "no Monte Carlo: the recipe lost -mc" [expr {[string first "-mc" [slurp $mk]] < 0}]
# the lines the recipe without -mc prints on the sample (the recovery test at ff, sf, fs)
set nomc "recovery: 1 cells, corners ff sf fs, tests recovery: 12 checks planned, 12 passed, 0 failed\n12 passed, 0 failed\n"
record {spread_sample FAIL} {} [list spread_sample $nomc]
check "no Monte Carlo: sim.spread listed" [string match "*spread_sample: failed*" [why sim.spread]]
record {spread_sample PASS} {} [list spread_sample $nomc]
check "no Monte Carlo counted as a pass: sim.spread listed" [string match "*spread_sample: no line*tt_mm*" [why sim.spread]]

# ---- a README holding only a table header (gates.edges)
tree readme
brief_rows gates.edges
set gates {}
namespace eval ::g {}
proc ::g::row {id text args} { if {$id eq "gates.edges"} { set ::gates [lrange [lindex $args 0] 2 end] } }
namespace eval ::g [list source [file join $repo spec brief.tcl]]
namespace delete ::g
check "gates.edges names gates" [expr {[llength $gates] > 10}]
set res {}; set outs {}
set table "| gate | limit | fails just past | passes just inside |\n|---|---|---|---|\n"
foreach g $gates {
    set n [string map {. _} $g]
    append table "| $g | the limit | ${n}_past | ${n}_inside |\n"
    foreach c [list ${n}_past ${n}_inside] { lappend res $c PASS; lappend outs $c "ran\n"; put tests/cases/$c/case "shell_pass true\nexpect_text ran\n" }
}
put tests/README.md $table
set tt $table
record $res {} $outs
check "counterpart: every gate with passing cases on both sides meets gates.edges" [expr {"gates.edges" ni [listed]}]
# Deliberate test bug (on the copy): the README cut to its table header
put tests/README.md "| gate | limit | fails just past | passes just inside |\n|---|---|---|---|\n"
check "README header only: gates.edges listed" [string match "*no row for gate*" [why gates.edges]]
put tests/README.md $tt
set r2 [lreplace $res 1 1 FAIL]
record $r2 {} $outs
check "one gate's failing case failed: gates.edges listed" [expr {"gates.edges" in [listed]}]

# ---- a case named damage_contact_removed or block_spec that runs `true`
tree true_case
brief_rows damage.contact block.spec
file mkdir [file join $root tests]
cp tests/run.tcl
cp template/plumbrow_hs.tcl
foreach c {damage_contact_removed block_spec} {
    # Deliberate test bug (on the copy): the case runs `true`
    put tests/cases/$c/case "shell_pass true\n"
}
set res {}; set outs {}
foreach c {damage_contact_removed block_spec} {
    catch {exec tclsh [file join $root tests run.tcl] -one [file join $root tests cases $c] 2>@1} o
    lappend res $c [expr {[regexp -line "^PASS $c" $o] ? "PASS" : "FAIL"}]
    set p [file join $root build tests .output $c.txt]
    lappend outs $c [expr {[file exists $p] ? [slurp $p] : ""}]
}
check "a case running true fails in the runner" [expr {[dict get $res damage_contact_removed] eq "FAIL" && [dict get $res block_spec] eq "FAIL"}]
record $res {} $outs
set ids [listed]
foreach id {damage.contact block.spec} { check "case runs true: $id listed" [expr {$id in $ids}] }
# even counted as passed (a runner that let it through), it printed nothing the row wants
record {damage_contact_removed PASS block_spec PASS} {} {damage_contact_removed "\n" block_spec "ok\n"}
set ids [listed]
foreach id {damage.contact block.spec} { check "true counted as a pass: $id listed" [expr {$id in $ids}] }
record {damage_contact_removed PASS block_spec PASS} {} [list damage_contact_removed \
    "FAIL plumbrow__nand2_1 (e) LVS: net A has no contact\nFAIL plumbrow__dlatch_1 (e) LVS: net D has no contact\n" \
    block_spec "block_spec: 12 values compared with the spec, 0 differ\n"]
set ids [listed]
foreach id {damage.contact block.spec} { check "counterpart: evidence meets $id" [expr {$id ni $ids}] }
record {damage_contact_removed PASS block_spec PASS} {} [list damage_contact_removed \
    "FAIL plumbrow__nand2_1 (e) LVS: net A has no contact\n" block_spec "block_spec: 7 values compared with the spec, 0 differ\n"]
set ids [listed]
foreach id {damage.contact block.spec} { check "one cell, 7 values: $id listed" [expr {$id in $ids}] }

# ---- re-simulating one cell of twenty (lib.resim)
tree resim
brief_rows lib.resim
foreach f [glob -directory [file join $repo lib] *.lib] { cp lib/[file tail $f] }
set arcs {}
set lt [slurp [file join $repo lib plumbrow__tt_025C_1v80.lib]]
foreach chunk [lrange [split [string map [list "\n    cell (\"" \x01] $lt] \x01] 1 end] {
    if {[regexp {^([^"]+)"} $chunk -> c] && [string first cell_rise $chunk] >= 0} { lappend arcs $c }
}
check "the tt Liberty has many cells with a delay arc" [expr {[llength $arcs] >= 20}]
proc resim_log {cells} {
    set l ""
    foreach c $cells { foreach k {cell_rise cell_fall rise_transition fall_transition} { append l "PASS resim $c A->Y $k at slew 0.1 load 0.01: table 1, simulated 1, 0.0% (limit 10%)\n" } }
    append l "resim: 29 cells: [llength $cells] re-simulated, [expr {29 - [llength $cells]}] without a delay arc (7 without an output pin, 2 with constant outputs only, 0 with a non-constant output)\n"
    return $l
}
record {} {libcheck 0} {}
put build/char/check_tt.log [resim_log $arcs]
put build/char/check_ss.log [resim_log $arcs]
check "counterpart: every cell with an arc re-simulated meets lib.resim" [expr {"lib.resim" ni [listed]}]
# Deliberate test bug (the log of a check.tcl patched to re-simulate its first cell only)
put build/char/check_tt.log [resim_log [lrange $arcs 0 0]]
check "one cell re-simulated: lib.resim listed" [string match "*cells of plumbrow__tt_025C_1v80.lib with a delay arc not re-simulated*" [why lib.resim]]

# ---- the committed ff Liberty compared with itself (lib.regen.ff)
tree regen
brief_rows lib.regen.ff
cp lib/plumbrow__ff_n40C_1v95.lib
record {} {libcheck 0} {}
# Deliberate test bug (the log of a check.tcl given -regenerated lib/... equal to -liberty)
put build/char/check_ff.log "PASS regen: lib/plumbrow__ff_n40C_1v95.lib (-regenerated, an earlier regeneration) equals plumbrow__ff_n40C_1v95.lib\n"
check "ff compared with itself: lib.regen.ff listed" [string match "*is plumbrow__ff_n40C_1v95.lib itself*" [why lib.regen.ff]]
cp lib/plumbrow__ff_n40C_1v95.lib
file mkdir [file join $root build char check_ff]
file copy -force [file join $repo lib plumbrow__ff_n40C_1v95.lib] [file join $root build char check_ff regen.lib]
file mtime [file join $root build char check_ff regen.lib] [clock seconds]
put build/char/check_ff.log "PASS regen: build/char/check_ff/regen.lib (char/char.tcl, this run, 29 cells) equals plumbrow__ff_n40C_1v95.lib\n"
check "counterpart: a regeneration of this run equal to the file meets lib.regen.ff" [expr {"lib.regen.ff" ni [listed]}]
file mtime [file join $root build char check_ff regen.lib] [expr {[clock seconds] - 1000}]
check "a regeneration older than the run: lib.regen.ff listed" [string match "*written before this make test began*" [why lib.regen.ff]]

# ---- a CI record of 300 s on 2 cores in which every stage failed (ci.time)
tree ci
brief_rows ci.time
record {a PASS b PASS c PASS d PASS} {lib 1 libcheck 1 block 1} {} t0 1000 t1 1300
check "every stage failed in 300 s: ci.time listed" [string match "*stage lib failed*" [why ci.time]]
record {a PASS b FAIL c PASS d PASS} {lib 0 libcheck 0 block 0} {} t0 1000 t1 1300
check "one test failed in 300 s: ci.time listed" [string match "*1 tests failed*" [why ci.time]]
record {a PASS b PASS c PASS d PASS} {lib 0 libcheck 0 block 0} {} t0 1000 t1 1300
check "counterpart: a whole run in 300 s on 2 cores meets ci.time" [expr {"ci.time" ni [listed]}]

# ---- report lines holding only cell names (meas.storage, meas.peer, meas.peer.hd)
tree meas
brief_rows meas.storage meas.peer.hd meas.peer
cp reports/storage_measure.txt
cp Makefile
foreach f [glob -directory [file join $repo flow] *.mk] { cp flow/[file tail $f] }
cp char/char.mk
put tests/cases/storage_measure_sanity/case "shell_pass true\nexpect_text x\n"
record {storage_measure_sanity PASS} {} {storage_measure_sanity "MEAS_CHECK PASS\n"}
set before [listed]
check "counterpart: the committed report meets meas.peer.hd" [expr {"meas.peer.hd" ni $before}]
# Deliberate test bug (on the copy): every table line cut to its cell name
set t ""
foreach l [split [slurp [file join $root reports/storage_measure.txt]] \n] {
    if {[regexp {^((?:plumbrow|sky130_fd_sc_h[sd])__\S+)\s} $l -> c]} { set l $c }
    append t $l \n
}
put reports/storage_measure.txt $t
set ids [listed]
foreach id {meas.storage meas.peer.hd} { check "names only: $id listed" [expr {$id in $ids}] }
check "names only: meas.storage says numbers" [string match "*0 numbers, wanted 13 (plumbrow__dice_1)*" [why meas.storage]]
# the row's peers (sky130_fd_sc_hs) as lines of names only, then with their figures
set t [slurp [file join $repo reports/storage_measure.txt]]
set hs "sky130_fd_sc_hs__dlxtp_1\nsky130_fd_sc_hs__dfxtp_1\nsky130_fd_sc_hs__maj3_1\n"
put reports/storage_measure.txt "$t$hs"
check "hs peers as names only: meas.peer listed" [string match "*0 numbers, wanted 13 (sky130_fd_sc_hs__dlxtp_1)*" [why meas.peer]]
set hs ""
foreach {p from} {dlxtp_1 plumbrow__dlatch_1 dfxtp_1 plumbrow__dff_1 maj3_1 plumbrow__maj3_1} {
    regexp -line "^$from\\s(.*)$" $t -> rest
    append hs "sky130_fd_sc_hs__$p $rest\n"
}
put reports/storage_measure.txt "$t$hs"
check "counterpart: hs peers with their figures meet meas.peer" [expr {"meas.peer" ni [listed]}]

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
