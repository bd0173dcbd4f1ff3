#!/usr/bin/env tclsh
# plumbrow test runner: every planted fault in tests/cases must be caught, every passing
# counterpart must pass, and the unit tests (tests/unit_*.tcl) must pass.
#   tclsh tests/run.tcl ?case ...?
# Cases run as child processes, PLUMBROW_TEST_JOBS at a time (default: the core count); each
# case's lines are printed whole when it ends.  Most cases are one single-threaded tool run, so
# on two cores two cases at a time roughly halve the wall time.
# A case folder holds a file `case`:
#   cells <cell> ...          cells staged from build/lib (the template's tap cell is added when (b) runs)
#   only <keys>               invariants to run (comma-separated)
#   template <file>           template (default template/plumbrow_hs.tcl)
#   expect <cell> <key> <text>  a "FAIL <cell> (<key>) ...<text>..." line is required, and exit 1
#   clean <cell> <key>        no "FAIL <cell> (<key>)" line may be printed (a neighbour that must
#                             not be blamed for another cell's fault)
#   alone                     the expect lines' cells and keys are the only FAIL lines of the run: a
#                             fault that this check alone must catch (the other invariants run and pass)
#   expect_error <text>       exit 2 with <text> on stderr (bad input)
#   shell <command>           instead of the kit: run a shell command in the repo; it must exit
#                             nonzero (or zero with `shell_pass`), its output must hold each `expect_text`
#   expect_text <text>
#   expect_count <min> <regexp>  a line of the output matches <regexp>, whose one group (\d+) is a
#                             count of at least <min> (cells, cases, corners: "0 failed" alone is met
#                             by a run that did nothing)
#   A shell case states at least one expect_text or expect_count: a command whose output nothing
#   checks (`true`) is no case.
#   lock <name>               never runs beside another case holding the same lock (a shared
#                             build/ folder the two would both write)
#   slow                      started before the others (a long case started last sets the end)
# and optionally lib/<cell>/<cell>.<ext> views copied over the staged ones, and mutate.tcl run
# with tclsh inside the staged library folder.
# Without any expect line, the kit must exit 0 (a passing counterpart).
set self [file normalize [info script]]
set repo [file dirname [file dirname $self]]
cd $repo
# -ci DIR (make test): the stages make ran before (DIR/stages.txt, flow/ci_stage.sh) count as
# tests; every result goes to DIR/results.txt; the time table and the unmet list
# (spec/unmet.tcl) are printed before the closing line
set ci ""
if {[lindex $argv 0] eq "-ci"} { set ci [lindex $argv 1]; set argv [lrange $argv 2 end] }
set only_cases $argv
set npass 0; set nfail 0
set outcome {}   ;# name PASS|FAIL, in the order they ended
set t0 [clock seconds]

proc result {ok name msg} {
    global npass nfail
    if {$ok} { incr npass; puts "PASS $name$msg" } else { incr nfail; puts "FAIL $name$msg" }
    lappend ::outcome $name [expr {$ok ? "PASS" : "FAIL"}]
    flush stdout
}

proc read_case {f} {
    set d [dict create cells {} only {} template template/plumbrow_hs.tcl expect {} clean {} expect_error {} shell {} expect_text {} expect_count {} shell_pass 0 lock {} slow 0 alone 0]
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set key [lindex [split $line] 0]
        set rest [string trim [string range $line [string length $key] end]]
        switch -- $key {
            cells { dict set d cells $rest }
            only { dict set d only $rest }
            template { dict set d template $rest }
            expect { dict lappend d expect $rest }
            clean { dict lappend d clean $rest }
            expect_error { dict set d expect_error $rest }
            shell { dict set d shell $rest }
            shell_pass { dict set d shell_pass 1; dict set d shell $rest }
            expect_text { dict lappend d expect_text $rest }
            expect_count {
                if {![regexp {^(\d+)\s+(.+)$} $rest -> min re] || [catch {regexp -- $re ""}] || ![regexp -- {\(\\d\+\)} $re]} {
                    close $fh; error "$f: expect_count wants <min> <regexp with one group (\\d+)>: '$rest'"
                }
                dict lappend d expect_count [list $min $re]
            }
            lock { dict set d lock $rest }
            slow { dict set d slow 1 }
            alone { dict set d alone 1 }
            default { close $fh; error "$f: unknown line '$key'" }
        }
    }
    close $fh
    if {[dict get $d alone] && ![llength [dict get $d expect]]} { error "$f: 'alone' without an expect line" }
    if {[dict get $d alone] && [dict get $d only] ne ""} { error "$f: 'alone' runs the whole kit: no 'only' line beside it" }
    if {[dict get $d shell] ne "" && ![llength [dict get $d expect_text]] && ![llength [dict get $d expect_count]]} {
        error "$f: a shell case states no expect_text or expect_count (a command whose output nothing checks)"
    }
    return $d
}

# what a case printed (a shell case's output, the kit's stdout and stderr), for make test's record
proc output_file {name} { return [file join build tests .output $name.txt] }

proc run_case {dir} {
    set name [file tail $dir]
    file delete -force [output_file $name]
    if {[catch {read_case [file join $dir case]} d]} { result 0 $name ": $d"; return }
    set work [file join build tests $name]
    file delete -force $work [output_file $name]
    file mkdir $work [file dirname [output_file $name]]
    if {[dict get $d shell] ne ""} {
        # captured outside the case's folder, which its command may write as it likes
        set rc [catch {exec bash -c [dict get $d shell] >& [output_file $name]}]
        set fh [open [output_file $name]]; set out [read $fh]; close $fh
        set ok [expr {[dict get $d shell_pass] ? !$rc : $rc}]
        set why ""
        if {!$ok} { set why " (exit status not as expected)" }
        foreach t [dict get $d expect_text] {
            if {[string first $t $out] < 0} { set ok 0; append why " (missing: $t)" }
        }
        foreach c [dict get $d expect_count] {
            lassign $c min re
            set n ""
            foreach line [split $out \n] { if {[regexp -- $re $line -> n]} break }
            if {$n eq ""} { set ok 0; append why " (no line /$re/)" } elseif {![string is integer -strict $n] || $n < $min} {
                set ok 0; append why " (count $n, wanted at least $min: /$re/)"
            }
        }
        result $ok $name $why
        return
    }
    set lib [file join $work lib]
    file mkdir $lib
    set tpl [dict get $d template]
    namespace eval ::tplcase [list source $tpl]
    set cells [dict get $d cells]
    set stage $cells
    if {[dict get $d only] eq "" || [string match *b* [dict get $d only]] || [string match *k* [dict get $d only]]} {
        lappend stage $::tplcase::tap_cell
    }
    foreach c [lsort -unique $stage] {
        if {[file isdirectory build/lib/$c]} { file copy build/lib/$c $lib/$c }
    }
    namespace delete ::tplcase
    if {[file isdirectory [file join $dir lib]]} {
        foreach cd [glob -nocomplain -type d -directory [file join $dir lib] *] {
            file mkdir $lib/[file tail $cd]
            foreach f [glob -nocomplain -type f -directory $cd *] { file copy -force $f $lib/[file tail $cd]/ }
        }
    }
    if {[file exists [file join $dir mutate.tcl]]} {
        set m [file normalize [file join $dir mutate.tcl]]
        set here [pwd]; cd $lib
        set rc [catch {exec tclsh $m} err]
        cd $here
        if {$rc} { result 0 $name ": mutate.tcl failed: $err"; return }
    }
    set cmd [list tclsh kit/plumbrow check -template $tpl -lib $lib -out [file join $work out]]
    if {[dict get $d only] ne ""} { lappend cmd -only [dict get $d only] }
    lappend cmd {*}$cells
    set rc 0
    if {[catch {exec {*}$cmd > [file join $work stdout.txt] 2> [file join $work stderr.txt]} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set fh [open [file join $work stdout.txt]]; set out [read $fh]; close $fh
    set fh [open [file join $work stderr.txt]]; set errt [read $fh]; close $fh
    set fh [open [output_file $name] w]; puts -nonewline $fh $out$errt; close $fh
    set ok 1; set why ""
    if {[dict get $d expect_error] ne ""} {
        if {$rc != 2} { set ok 0; append why " (exit $rc, wanted 2)" }
        if {[string first [dict get $d expect_error] $errt] < 0} { set ok 0; append why " (stderr lacks: [dict get $d expect_error])" }
        if {[string match "*while executing*" $errt]} { set ok 0; append why " (stack trace on stderr)" }
    } elseif {[llength [dict get $d expect]]} {
        if {$rc != 1} { set ok 0; append why " (exit $rc, wanted 1: [string trim $errt])" }
        foreach e [dict get $d expect] {
            set cell [lindex $e 0]; set key [lindex $e 1]
            set text [string trim [string range $e [string length "$cell $key"] end]]
            set found 0
            foreach line [split $out \n] {
                if {[string match "FAIL $cell ($key) *" $line] && [string first $text $line] >= 0} { set found 1; break }
            }
            if {!$found} { set ok 0; append why " (no FAIL $cell ($key) ...$text...)" }
        }
        if {[dict get $d alone]} {
            set keys [lmap e [dict get $d expect] {lrange $e 0 1}]
            foreach line [split $out \n] {
                if {![regexp {^FAIL (\S+) \(([^)]+)\)} $line -> c k]} continue
                if {[list $c $k] ni $keys} { set ok 0; append why " (not alone: $line)"; break }
            }
        }
    } else {
        if {$rc != 0} { set ok 0; append why " (passing counterpart exited $rc: [string trim [lindex [split $out \n] end-1]] [string trim $errt])" }
    }
    foreach e [dict get $d clean] {
        lassign $e cell key
        foreach line [split $out \n] {
            if {[string match "FAIL $cell ($key) *" $line]} { set ok 0; append why " (blamed: $line)"; break }
        }
    }
    result $ok $name $why
}

# CPU seconds of every child this process waited for (/proc: cutime + cstime), or "?"
proc children_cpu {} {
    if {[catch {set fh [open /proc/self/stat]; set st [read $fh]; close $fh; exec getconf CLK_TCK} hz]} { return ? }
    set f [split [string range $st [expr {[string last ")" $st] + 2}] end]]
    return [expr {round(([lindex $f 13] + [lindex $f 14]) / double($hz))}]
}

# one case in this process (the parent runs every case this way, as a child); its last line
# is the CPU its tools took, for the per-case time line
if {[lindex $argv 0] eq "-one"} {
    run_case [lindex $argv 1]
    puts "CASE_CPU [children_cpu]"
    exit 0
}

# unit tests
foreach u [lsort [glob -nocomplain tests/unit_*.tcl]] {
    if {[llength $only_cases]} break
    # a unit test declares in its first lines how many checks it makes ("# checks: N"); fewer
    # passed (a test that stopped early or found nothing to check) is a failure
    set fh [open $u]; set head [read $fh 2000]; close $fh
    set rc [catch {exec tclsh $u 2>@1} out]
    set why ""
    if {![regexp -line {^# checks: (\d+)$} $head -> want]} {
        set ok 0; set why ": no '# checks: N' line in its first lines"
    } elseif {![regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]} {
        set ok 0; set why ": no 'N passed, N failed' line (exit $rc)"
    } else {
        set ok [expr {!$rc && $nf == 0 && $np >= $want}]
        if {!$ok} { set why ": $np passed, $nf failed, exit $rc (declares $want checks)" }
    }
    result $ok [file rootname [file tail $u]] $why
}

# the cases: slow ones first, then in name order; a case waits while its lock is held
set queue {}
foreach dir [lsort [glob -nocomplain -type d tests/cases/*]] {
    if {[llength $only_cases] && [file tail $dir] ni $only_cases} continue
    set lock ""; set slow 0
    # a case folder without its `case` file is a failure, never skipped
    if {![file exists [file join $dir case]]} { result 0 [file tail $dir] ": tests/cases/[file tail $dir]/case not found"; continue }
    if {![catch {read_case [file join $dir case]} d]} { set lock [dict get $d lock]; set slow [dict get $d slow] }
    lappend queue [list $dir $lock [expr {!$slow}]]
}
set queue [lsort -integer -index 2 $queue]
# a case asked for by name that has no folder is a failure
foreach n $only_cases {
    if {![file isdirectory tests/cases/$n]} { result 0 $n ": tests/cases/$n not found" }
}
if {$ci ne ""} { file delete -force [file join $ci cases]; file mkdir [file join $ci cases] }
proc ncores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] || ![string is integer -strict $n]} { set n 2 }
    return $n
}
set jobs [expr {[info exists env(PLUMBROW_TEST_JOBS)] && [string is integer -strict $env(PLUMBROW_TEST_JOBS)] && $env(PLUMBROW_TEST_JOBS) > 0 ? $env(PLUMBROW_TEST_JOBS) : [ncores]}]
set running [dict create]   ;# channel -> {name lock start output}
set held {}
proc start_ready {} {
    global queue running held jobs
    set rest {}
    foreach q $queue {
        lassign $q dir lock
        if {[dict size $running] >= $jobs || ($lock ne "" && $lock in $held)} { lappend rest $q; continue }
        set ch [open |[list tclsh $::self -one $dir 2>@1] r]
        fconfigure $ch -blocking 0
        dict set running $ch [list [file tail $dir] $lock [clock seconds] ""]
        if {$lock ne ""} { lappend held $lock }
        fileevent $ch readable [list case_output $ch]
    }
    set queue $rest
}
proc case_output {ch} {
    global running held npass nfail
    set r [dict get $running $ch]
    lset r 3 "[lindex $r 3][read $ch]"
    if {![eof $ch]} { dict set running $ch $r; return }
    catch {close $ch}
    lassign $r name lock t1 out
    dict unset running $ch
    set cpu ?
    if {[regexp -line {^CASE_CPU (\S+)$} $out -> cpu]} { regsub -line -all {^CASE_CPU \S+\n?} $out "" out }
    if {$lock ne ""} { set held [lsearch -all -inline -not -exact $held $lock] }
    # the child prints one PASS/FAIL line for its case; anything else (a crash) is a failure
    if {[regexp -line "^PASS ${name}(\\M.*)?$" $out]} { incr npass; lappend ::outcome $name PASS } elseif {[regexp -line "^FAIL ${name}(\\M.*)?$" $out]} { incr nfail; lappend ::outcome $name FAIL } else {
        incr nfail; lappend ::outcome $name FAIL; set out "FAIL $name: the case ended without a result:\n$out"
    }
    # make test keeps what each case printed (the kit's stdout and stderr, or the shell command's
    # output) in DIR/cases/<name>.txt: the unmet list reads a row's evidence there, from this run only
    if {$::ci ne ""} {
        if {[file readable [output_file $name]]} { file copy -force [output_file $name] [file join $::ci cases $name.txt] }
    }
    # per-case time, to see where CI's time goes (and the longest cases in the time table)
    set wall [expr {[clock seconds]-$t1}]
    lappend ::case_times [list $name $wall $cpu]
    puts "[string trimright $out]\n  ($wall s, $cpu s CPU)"
    flush stdout
    set ::said [clock seconds]
    start_ready
}
# a line at least once a minute while cases run: which are running, for how long
set said [clock seconds]
set case_times {}   ;# {case wall cpu} in the order they ended
proc heartbeat {} {
    global running queue said outcome
    if {[clock seconds] - $said >= 55 && [dict size $running]} {
        set now [clock seconds]
        set r [lmap ch [dict keys $running] {set x [dict get $running $ch]; format "%s (%d s)" [lindex $x 0] [expr {$now - [lindex $x 2]}]}]
        puts "tests: [expr {[llength $outcome] / 2}] ended, [llength $queue] waiting; running: [join $r {, }]"
        flush stdout
        set said $now
    }
    after 15000 heartbeat
}
after 15000 heartbeat
# an error in the event handlers must not end the run silently
interp bgerror {} {apply {{msg opts} { global nfail running queue; incr nfail; puts "FAIL tests/run.tcl: $msg"; set running {}; set queue {} }}}
puts "tests: [llength $queue] cases, $jobs at a time"
start_ready
while {[dict size $running] || [llength $queue]} { vwait running }
set t_cases [expr {[clock seconds] - $t0}]
if {$ci ne ""} {
    file mkdir $ci
    # the stages make ran before the runner: each a test, and a row of the time table
    set table {}
    if {[file readable [file join $ci stages.txt]]} {
        set fh [open [file join $ci stages.txt]]
        foreach line [split [read $fh] \n] {
            if {[scan $line "%s %d %d %d" name rc wall cpu] != 4} continue
            result [expr {$rc == 0}] "stage $name" [expr {$rc ? " (exit $rc; its output: [file join $ci $name.out])" : ""}]
            lappend table $name $wall $cpu
        }
        close $fh
    }
    # CPU of every child this runner waited for (/proc: cutime + cstime, in clock ticks)
    lappend table cases $t_cases [children_cpu]
    set fh [open [file join $ci results.txt] w]
    foreach {name st} $outcome { puts $fh "$st [string map {{stage } stage:} $name]" }
    close $fh
    # the commit tested ("+dirty" when tracked files differ from it: make release then refuses)
    set commit [expr {[catch {exec git rev-parse HEAD} h] ? "" : $h}]
    if {[catch {exec git status --porcelain --untracked-files=no} d] || $d ne ""} { append commit +dirty }
    foreach {f v} [list t1 [clock seconds] cores [ncores] commit $commit] {
        set fh [open [file join $ci $f] w]; puts $fh $v; close $fh
    }
    set ci_t0 $t0
    catch {set fh [open [file join $ci t0]]; set ci_t0 [string trim [read $fh]]; close $fh}
    # the time table, also kept in DIR/time_table.txt (reports/ci_time.txt is a copy of one run's)
    set tt [list "time table (stage, wall s, CPU s), [ncores] cores:"]
    foreach {name wall cpu} $table { lappend tt [format "  %-10s %6s %6s" $name $wall $cpu] }
    lappend tt [format "  %-10s %6s" total [expr {[clock seconds] - $ci_t0}]]
    # the cases that cost most, by CPU (they run several at a time: their walls overlap)
    set byc [lsort -decreasing -integer -index 2 [lmap c $case_times {expr {[string is integer -strict [lindex $c 2]] ? $c : [continue]}}]]
    lappend tt "longest cases (case, wall s, CPU s), of [llength $case_times]:"
    foreach c [lrange $byc 0 9] { lappend tt [format "  %-30s %6s %6s" {*}$c] }
    set fh [open [file join $ci time_table.txt] w]; puts $fh [join $tt \n]; close $fh
    puts [join $tt \n]
    if {[catch {exec tclsh spec/unmet.tcl -ci $ci 2>@1} unmet]} { result 0 "unmet list" ": $unmet" } else { puts $unmet }
}
puts "runtime: $t_cases s"
# a run that tested nothing passed nothing
if {$npass + $nfail == 0} { puts "FAIL tests/run.tcl: no test ran"; incr nfail }
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
