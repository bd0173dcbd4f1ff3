# Unit tests of the unmet list (spec/unmet.tcl) on a made-up tree:  tclsh tests/unit_unmet.tcl
# Each probe kind just past its goal (unmet) beside its counterpart at the goal (met).
# Prints 'N passed, N failed'; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set unmet [file join [file dirname $here] spec unmet.tcl]
set root [file join [file dirname $here] build tests unit_unmet]
file delete -force $root
proc put {f text} {
    file mkdir [file dirname [file join $::root $f]]
    set fh [open [file join $::root $f] w]; puts -nonewline $fh $text; close $fh
}
set npass 0; set nfail 0
proc check {name cond} { if {$cond} { incr ::npass } else { incr ::nfail; puts "FAIL $name" } }
# run the list; returns {exit-status output}
proc run {args} {
    set rc [catch {exec tclsh $::unmet -root $::root -brief [file join $::root brief.tcl] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2]; regsub {\nchild process exited abnormally$} $out "" out }
    return [list $rc $out]
}
proc unmet_ids {out} { return [lmap {- id} [regexp -all -inline -line {^  (\S+)} $out] {set id}] }

# the tree: a report with a ratio at 1.100 and one at 1.105; a case passed, one failed, one not run
put reports/fig.txt "# header\narea plumbrow__a 1.0 ref 1.0 ratio 1.100\narea plumbrow__b 1.0 ref 1.0 ratio 1.105\nmargin overall: 0.000 V\n"
put tests/cases/c_pass/case "shell_pass true\n"
put tests/cases/c_fail/case "shell_pass true\n"
put tests/cases/c_notrun/case "shell_pass true\n"
put build/ci/results.txt "PASS c_pass\nFAIL c_fail\n"
put build/ci/stages.txt "lib 0 1 1\nblock 1 5 5\n"
put build/ci/t0 "1000\n"
put build/ci/t1 "4600\n"
put build/ci/cores "2\n"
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
row stage.ok    "a stage that passed"   {stage lib}
row stage.bad   "a stage that failed"   {stage block}
row log.ok      "a log line present"    {log build/ci/x.log {^PASS regen: }}
row log.bad     "a log line absent"     {log build/ci/x.log {^PASS resim }}
row nolog.bad   "a forbidden line"      {nolog build/ci/x.log {^FAIL resim }}
row target.ok   "a make target"         {target spread}
row target.bad  "no such target"        {target release}
row ci.at       "CI at its limit"       {ci_time 3600 2}
row ci.past     "CI 1 s over"           {ci_time 3599 2}
row ci.cores    "CI on too many cores"  {ci_time 3600 1}
row two.probes  "one probe of two fails" {case c_pass} {case c_fail}
}
lassign [run] rc out
set ids [unmet_ids $out]
check exit0 [expr {$rc == 0}]
foreach id {fig.at case.pass stage.ok log.ok target.ok ci.at} { check "met $id" [expr {$id ni $ids}] }
foreach id {fig.past fig.missing fig.gt0 case.fail case.notrun case.none stage.bad log.bad nolog.bad target.bad ci.past ci.cores two.probes} {
    check "unmet $id" [expr {$id in $ids}]
}
check count [string match "unmet: 13 of 19 rows*" $out]
check measured [regexp {fig\.past .*measured 1\.105, goal <= 1\.10} $out]
check ci_measured [regexp {ci\.past .*measured 3600 s on 2 cores, goal <= 3599 s} $out]

# -release: exit 1 while a row is left; 0 only when none is (and the results are of this commit)
lassign [run -release] rc out
check release_refuses [expr {$rc == 1}]
put brief.tcl {row fig.at "at the goal" {figure reports/fig.txt {area plumbrow__a } ratio <= 1.10}}
lassign [run] rc out
check empty_list [string match "unmet: 0 of 1 rows*" $out]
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

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
