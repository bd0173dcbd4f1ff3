# Timing constraints of storage cells (sourced by char/char.tcl): setup, hold and minimum
# pulse width, each test found by bisection of its offset (data or pulse timing) on a 0.01 ns
# grid, one instance per test in a small deck per step.
#   ff:    setup/hold to the rising CLK edge; pass = Q ends at the captured value and the
#          CLK->Q delay is at most 10% above the delay with the data 1 ns early (pushout);
#          min_pulse_width_high/low of CLK.
#   latch: setup/hold to the closing (falling) GATE edge; pass = Q ends at the captured value;
#          min_pulse_width_high of GATE.
# Data and clock ramps are the middle slew index (both pins); pulse-width ramps the second index.
# A constraint is the smallest offset of the grid from which every larger one passes, found by
# bisection (cons::start/next/update): the top of the range first (it must pass, and gives the
# reference CLK->Q delay of the pushout criterion), then the interval between the largest failing
# and the smallest passing offset is halved until the two are one grid step apart; the constraint
# is the smallest passing offset (the grid floor when that passes).  8-9 transients a test.
# Assumption: pass/fail is monotonic in the offset (fails below one boundary, passes above it).
# There bisection gives what a sweep of every grid point gives; a failing offset above a passing
# one would go unseen.  Every test of the committed tt and ss Liberty was monotonic on the 0.1 ns
# sweep this replaced (17 points each), and bisection gave every constraint of tt, ss and ff that
# the sweep did (char/README).
namespace eval cons {
    variable tc 2.5e-9           ;# capture edge
    variable tend 5.2e-9         ;# the widest pulse (offsets_mpw 1.7 ns) closes at 4.2 ns: 1 ns to settle
                                 ;# (tpdiceff_1's slave at ss needs more than the 0.3 ns that 4.5 ns left)
    variable step 0.01           ;# ns: the grid of the offsets
    variable offsets_sh {-0.6 1.0}
    variable offsets_mpw {0.1 1.7}
}

# the grid of a test: {first offset in grid steps, number of points}; offset i of it (ns, as
# %.4f, from whole steps: the offset 0 prints as 0.0000, never -0.0000)
proc cons::range {test} {
    variable offsets_sh; variable offsets_mpw; variable step
    lassign [expr {[string match mpw_* $test] ? $offsets_mpw : $offsets_sh}] lo hi
    return [list [expr {round($lo / $step)}] [expr {round(($hi - $lo) / $step) + 1}]]
}
proc cons::offset {test i} {
    variable step
    lassign [range $test] lo
    return [format %.4f [expr {($lo + $i) * $step}]]
}

# Bisection state of a test: {lo hi} grid indices, lo the largest failing (-1: none yet), hi the
# smallest passing (the top of the range, which the first step tests).  next: the index the next
# step tests, "" when lo and hi are one step apart (the constraint is offset hi).
proc cons::start {test} {
    lassign [range $test] - n
    return [list -1 [expr {$n - 1}]]
}
proc cons::next {st} {
    lassign $st lo hi
    if {$hi - $lo <= 1} { return "" }
    return [expr {($lo + $hi) / 2}]
}
proc cons::update {st i pass} {
    lassign $st lo hi
    return [expr {$pass ? [list $lo $i] : [list $i $hi]}]
}

# Tests of one storage cell: list of {test} names
proc cons::tests {class} {
    if {$class eq "ff"} { return {setup_rise setup_fall hold_rise hold_fall mpw_high mpw_low} }
    return {setup_rise setup_fall hold_rise hold_fall mpw_high}
}

# PWL text from a list of {time value} with 50% edges: edges {t50 from to ramp}
proc cons::pwl {v0 edges} {
    set pts [list 0 $v0]
    foreach e $edges {
        lassign $e t from to r
        lappend pts [format %.5e [expr {$t - $r / 2.0}]] $from [format %.5e [expr {$t + $r / 2.0}]] $to
    }
    return $pts
}

# Waveforms of one instance: returns {enable_pwl d_pwl expected_q check_pushout}
proc cons::stimulus {class test off vdd rc rm} {
    variable tc
    set V $vdd
    set o [expr {$off * 1e-9}]
    set init_edges [list [list 0.2e-9 0 $V $rc] [list 0.6e-9 $V 0 $rc]]
    switch -glob -- $test {
        setup_* - hold_* {
            set rise [string match *_rise $test]
            if {[string match setup_* $test]} {
                # D moves to the captured value `off` before the edge
                set q [expr {$rise ? 1 : 0}]; set init [expr {1 - $q}]
                set d [pwl [expr {$init * $V}] [list [list [expr {$tc - $o}] [expr {$init * $V}] [expr {$q * $V}] $rc]]]
            } else {
                # D leaves the captured value `off` after the edge; rise: D rises, 0 captured
                set q [expr {$rise ? 0 : 1}]; set init [expr {1 - $q}]
                # init written with D=init, then D = q from 0.9 ns, moves away at tc+off
                set d [pwl [expr {$init * $V}] [list [list 0.9e-9 [expr {$init * $V}] [expr {$q * $V}] $rc] \
                                                  [list [expr {$tc + $o}] [expr {$q * $V}] [expr {$init * $V}] $rc]]]
            }
            if {$class eq "ff"} {
                set en [pwl 0 [concat $init_edges [list [list $tc 0 $V $rc]]]]
            } else {
                set en [pwl 0 [concat $init_edges [list [list [expr {$tc - 1.2e-9}] 0 $V $rc] [list $tc $V 0 $rc]]]]
            }
            return [list $en $d $q [expr {$class eq "ff"}] $init]
        }
        mpw_high {
            # D = 1 from 0.9 ns (Q holds 0); one enable pulse of width off
            set d [pwl 0 [list [list 0.9e-9 0 $V $rm]]]
            set en [pwl 0 [concat $init_edges [list [list $tc 0 $V $rm] [list [expr {$tc + $o}] $V 0 $rm]]]]
            return [list $en $d 1 0 0]
        }
        mpw_low {
            # CLK high from 1.0 ns (Q stays 0), D = 1 at 1.3 ns, one low pulse of width off
            set d [pwl 0 [list [list 1.3e-9 0 $V $rm]]]
            set en [pwl 0 [concat $init_edges [list [list 1.0e-9 0 $V $rm] [list $tc $V 0 $rm] [list [expr {$tc + $o}] 0 $V $rm]]]]
            return [list $en $d 1 0 0]
        }
    }
}

# Deck of one step: one instance per test ({cell test}), each at its own offset (offs), one
# transient; the results are echoed under the test numbers ids.  Only the vectors read are
# saved (every node of the R+C network otherwise).  Returns the deck text.
proc cons::deck {header info tests offs ids vdd rc rm} {
    variable tc; variable tend
    set d $header
    lappend d "Vchi hi 0 $vdd"
    set k 0
    set vh [expr {$vdd / 2.0}]
    set saves {}
    set meas {}
    foreach t $tests off $offs id $ids {
        lassign $t c test
        set ci [dict get $info $c]
        lassign [stimulus [dict get $ci class] $test $off $vdd $rc $rm] en dd
        set E [dict get $ci seq enable]
        lappend d "Vce$k ce$k 0 pwl([join $en { }])" "Vcd$k cd$k 0 pwl([join $dd { }])"
        if {[dict exists $ci seq multi]} {
            # multi-path cell: every path together, complement data pins from cd's inverse
            set m [dict create VPWR hi VPB hi VGND 0 VNB 0]
            foreach e $E { dict set m $e ce$k }
            lappend d "Ecdn$k cdn$k 0 hi cd$k 1"
            foreach p [dict get $ci seq data] { dict set m $p [expr {$p in [dict get $ci seq dinv] ? "cdn$k" : "cd$k"}] }
        } else {
            set m [dict create VPWR hi VPB hi VGND 0 VNB 0 $E ce$k D cd$k]
        }
        foreach o [dict get $ci outputs] { dict set m $o cq${k}_$o }
        lappend d [char::instance XC$k [dict get $ci pexports] $c $m [dict get $ci pex]]
        # every output loaded (one inv_1-size load each); the first one is timed
        foreach o [lrange [dict get $ci outputs] 0 [expr {[dict exists $ci seq multi] ? "end" : 0}]] {
            lappend d "Ccl$k[expr {$o eq [lindex [dict get $ci outputs] 0] ? "" : "_$o"}] cq${k}_$o 0 [format %.4e [expr {0.006e-12 * [dict get $ci drive]}]]"
        }
        set qn cq${k}_[lindex [dict get $ci outputs] 0]
        lappend saves v($qn)
        lappend meas "meas tran cf$k find v($qn) at=[format %.4e [expr {$tend - 10e-12}]]"
        lappend meas "meas tran ct$k when v($qn)=$vh td=[format %.4e [expr {$tc - 0.3e-9}]]"
        lappend meas "echo CONS $id \$&cf$k \$&ct$k"
        if {[dict exists $ci seq multi]} {
            # the other outputs must end at the captured value too
            foreach o [lrange [dict get $ci outputs] 1 end] {
                lappend saves v(cq${k}_$o)
                lappend meas "meas tran co${k}_$o find v(cq${k}_$o) at=[format %.4e [expr {$tend - 10e-12}]]"
                lappend meas "echo CONSO $id $o \$&co${k}_$o"
            }
        }
        incr k
    }
    lappend d ".control" "set noaskquit" "save $saves"
    lappend d "tran 10p [format %.4e $tend] 0 10p"
    lappend d {*}$meas
    lappend d "echo CHAR_NGSPICE_DONE" "quit" ".endc" ".end"
    return "[join $d \n]\n"
}

# Parse CONS lines: dict id -> {final tq} (tq "" when Q never crossed); other {id} -> o -> final
proc cons::parse {text} {
    set r {}
    foreach line [split $text \n] {
        if {[regexp {^CONS (\d+) (\S+) ?(\S*)$} $line -> k f t]} {
            if {![string is double -strict $t]} { set t "" }
            dict set r $k [list $f $t]
        }
        if {[regexp {^CONSO (\d+) (\S+) (\S+)$} $line -> k o f]} { dict set r other $k $o $f }
    }
    return $r
}

# Pass (1) or fail (0) of each test ({cell test}) at its offset in offs, from the parsed results r
# under the test numbers ids; refd: the reference CLK->Q delay (s) of each test
proc cons::verdicts {info tests offs ids r vdd refd} {
    variable tc
    set ok {}
    foreach t $tests off $offs id $ids ref $refd {
        lassign $t c test
        lassign [stimulus [dict get $info $c class] $test $off $vdd 1e-10 1e-10] - - q push
        set pass 0
        if {[dict exists $r $id]} {
            lassign [dict get $r $id] f tq
            set ci [dict get $info $c]
            set q0 [expr {[dict exists $ci seq multi] && [lindex [dict get $ci outputs] 0] in [dict get $ci seq qinv] ? 1 - $q : $q}]
            if {[string is double -strict $f] && ($f > $vdd / 2.0) == $q0} {
                set pass 1
                if {[dict exists $ci seq multi]} {
                    foreach o [lrange [dict get $ci outputs] 1 end] {
                        set fo ""
                        if {[dict exists $r other $id $o]} { set fo [dict get $r other $id $o] }
                        set qo [expr {$o in [dict get $ci seq qinv] ? 1 - $q : $q}]
                        if {![string is double -strict $fo] || ($fo > $vdd / 2.0) != $qo} { set pass 0 }
                    }
                }
                if {$push} { set pass [expr {$tq ne "" && ($tq - $tc) <= 1.1 * $ref}] }
            }
        }
        lappend ok $pass
    }
    return $ok
}
