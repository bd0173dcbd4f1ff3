# Unit tests of the test runner (tests/run.tcl) on a made-up tree:  tclsh tests/unit_runner.tcl
# checks: 20
# A copy of the runner runs made-up unit tests and cases: what did not run, or ran and checked
# nothing, must fail; each beside a counterpart that passes.
# Prints 'N passed, N failed'; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set root [file join $repo build tests unit_runner]
set npass 0; set nfail 0
proc check {name cond} { if {$cond} { incr ::npass } else { incr ::nfail; puts "FAIL $name" } }
proc put {f text} {
    file mkdir [file dirname [file join $::root $f]]
    set fh [open [file join $::root $f] w]; puts -nonewline $fh $text; close $fh
}
# a fresh tree holding a copy of the runner; returns nothing
proc fresh {} {
    file delete -force $::root
    file mkdir [file join $::root tests cases]
    file copy [file join $::repo tests run.tcl] [file join $::root tests run.tcl]
}
# run the copy; returns {exit-status output}
proc run {args} {
    set rc [catch {exec env PLUMBROW_TEST_JOBS=1 tclsh [file join $::root tests run.tcl] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc $out]
}
proc has {out re} { return [regexp -line -- $re $out] }

# ---- unit tests: the count a unit test declares
fresh
put tests/unit_a.tcl "# checks: 3\nputs {3 passed, 0 failed}\n"
lassign [run] rc out
check "unit test with its declared count passes" [has $out {^PASS unit_a$}]
put tests/unit_a.tcl "# checks: 3\nputs {0 passed, 0 failed}\n"
lassign [run] rc out
check "unit test printing 0 passed fails" [expr {[has $out {^FAIL unit_a: 0 passed, 0 failed}] && $rc == 1}]
put tests/unit_a.tcl "# checks: 3\nputs {2 passed, 0 failed}\n"
lassign [run] rc out
check "unit test one check short fails" [has $out {^FAIL unit_a: 2 passed, 0 failed, exit 0 \(declares 3 checks\)}]
put tests/unit_a.tcl "puts {3 passed, 0 failed}\n"
lassign [run] rc out
check "unit test declaring no count fails" [has $out {^FAIL unit_a: no '# checks: N' line}]
put tests/unit_a.tcl "# checks: 1\nputs {all good}\n"
lassign [run] rc out
check "unit test without a count line fails" [has $out {^FAIL unit_a: no 'N passed, N failed' line}]

# ---- case folders and shell cases
fresh
put tests/cases/c_ok/case "shell_pass echo checked 5 cells, 0 failed\nexpect_count 5 ^checked (\\d+) cells, 0 failed\n"
lassign [run] rc out
check "shell case with its count passes" [expr {[has $out {^PASS c_ok}] && $rc == 0}]
put tests/cases/c_ok/case "shell_pass echo checked 4 cells, 0 failed\nexpect_count 5 ^checked (\\d+) cells, 0 failed\n"
lassign [run] rc out
check "shell case one short of its count fails" [has $out {^FAIL c_ok.*count 4, wanted at least 5}]
put tests/cases/c_ok/case "shell_pass echo 0 passed, 0 failed\nexpect_count 1 ^(\\d+) passed, 0 failed\n"
lassign [run] rc out
check "an empty run (0 passed, 0 failed) fails" [has $out {^FAIL c_ok.*count 0, wanted at least 1}]
put tests/cases/c_ok/case "shell_pass echo nothing\nexpect_count 1 ^(\\d+) passed, 0 failed\n"
lassign [run] rc out
check "no count line fails" [has $out {^FAIL c_ok.*no line}]
put tests/cases/c_ok/case "shell_pass true\n"
lassign [run] rc out
check "a shell case that checks nothing (true) fails" [has $out {^FAIL c_ok.*states no expect_text or expect_count}]
put tests/cases/c_ok/case "shell_pass echo x\nexpect_count 1 no group here\n"
lassign [run] rc out
check "expect_count without a (\\d+) group fails" [has $out {^FAIL c_ok.*expect_count wants}]
put tests/cases/c_ok/case "shell_pass echo checked 5 cells\nexpect_count 5 ^checked (\\d+) cells\n"
file mkdir [file join $root tests cases c_nocase]
lassign [run] rc out
check "a case folder without its case file fails" [expr {[has $out {^FAIL c_nocase: tests/cases/c_nocase/case not found}] && $rc == 1}]
file delete -force [file join $root tests cases c_nocase]
lassign [run c_ok c_missing] rc out
check "a case asked for by name that does not exist fails" [expr {[has $out {^FAIL c_missing: tests/cases/c_missing not found}] && [has $out {^PASS c_ok}]}]

# ---- nothing ran
fresh
lassign [run] rc out
check "a run of no test fails" [expr {$rc == 1 && [has $out {^FAIL tests/run.tcl: no test ran}]}]

# ---- make test keeps each case's output for the unmet list
fresh
put tests/cases/c_ok/case "shell_pass echo checked 5 cells\nexpect_count 5 ^checked (\\d+) cells\n"
lassign [run -ci [file join $root ci]] rc out
set kept [file join $root ci cases c_ok.txt]
check "the case's output is kept in the record" [expr {[file exists $kept] && [string match "*checked 5 cells*" [exec cat $kept]]}]
check "the record names the result" [expr {[file exists [file join $root ci results.txt]] && [string match "*PASS c_ok*" [exec cat [file join $root ci results.txt]]]}]

# ---- alone: the expected check is the only one that fails, the whole kit running
fresh
put template/t.tcl "set tap_cell tap\n"
put kit/plumbrow "puts {FAIL c1 (e) port order: x}\nputs {FAIL c1 (d) other}\nexit 1\n"
put tests/cases/k_alone/case "template template/t.tcl\ncells c1\nalone\nexpect c1 e port order\n"
lassign [run] rc out
check "alone: another check's FAIL line fails the case" [has $out {^FAIL k_alone \(not alone: FAIL c1 \(d\) other\)}]
put kit/plumbrow "puts {FAIL c1 (e) port order: x}\nexit 1\n"
lassign [run] rc out
check "alone: the expected check alone passes" [expr {[has $out {^PASS k_alone$}] && $rc == 0}]
put tests/cases/k_alone/case "template template/t.tcl\ncells c1\nonly e\nalone\nexpect c1 e port order\n"
lassign [run] rc out
check "alone beside only is refused" [has $out {^FAIL k_alone: .*'alone' runs the whole kit}]
put tests/cases/k_alone/case "template template/t.tcl\ncells c1\nalone\n"
lassign [run] rc out
check "alone without an expect line is refused" [has $out {^FAIL k_alone: .*'alone' without an expect line}]

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
