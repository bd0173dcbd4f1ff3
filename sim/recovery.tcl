#!/usr/bin/env tclsh
# Simulation proof of the hardened storage cells, ngspice, run from the repo root.
#   tclsh sim/recovery.tcl ?-corners tt,ss? ?-tests recovery,bypass,periods? ?-mc N?
#                          ?-cells c1,c2? ?-view cell=file? ?-report file? ?-work dir?
#
# recovery  Each DICE-family cell holds the states 1010 and 0101 (ring nodes X0 X1 X2 X3, or
#           n0..n5 for the six-node TPDICE ring); the node pairs of the recovery table (Table I
#           of "Schemes for Eliminating Transient-Width Clock Overhead From SET-Tolerant
#           Memory-Based Systems", section V) are struck together by double-exponential
#           current pulses: a node at 1 loses charge (n-drain hit), a node at 0 gains it (p-drain).
#           The cell must come back to its state, no unstruck node crossing VDD/2.  The struck nodes must reach the opposite
#           rail (else the strike proves nothing and the case FAILs as "strike too weak").
# bypass    TPDICE: one data path held at the wrong value (200 ps and 500 ps SET) during a write
#           of 1 and of 0, at the bench clock period; the correct value must be stored.
#           The SET-tolerant DICE at the same period and SET must NOT store (it pauses while
#           the SET lasts, as the paper says): proof that the SET really reaches the cell.
# periods   Table II of the paper: minimum clock period with no SET, 200 ps and 500 ps SET for
#           TPDICE and the SET-tolerant DICE (bisection in the corner's ngspice session).
#
# Netlist of each cell: the R+C netlist extracted by Magic from build/lib/<cell>/<cell>.mag
# (into build/sim/pex/) when the layout exists, else the schematic netlist
# build/lib/<cell>/<cell>.spice ("schematic only": not counted as proven).  -view cell=FILE
# replaces a cell by another .sch (netlisted with xschem), .mag (extracted) or .spice.
# One ngspice process per corner (pipe mode) runs every test of that corner: the recovery and
# bypass circuit (every strike and bypass case its own cell instance, so one transient covers
# them all), then the Table II periods (one transient per bisection step), and for tt_mm every
# Monte Carlo sample.  spice_open, the one place that starts ngspice, keeps the process id of each
# session per corner; the run prints "ngspice sessions: <corner> <n>, ..." (also in the report),
# and a corner the plan gives a check or period without exactly one session, or a session for a
# corner the plan gives nothing, is a FAIL line ("FAIL ngspice sessions: <corner>: <n> sessions,
# ...") counted as failed.
# With -report the report also holds the storage-core transistor counts of meas/tcount.tcl.
# The checks are planned before anything runs (cells x corners and Monte Carlo samples x tests x
# cases, printed as "plan: ..." lines); every planned check must come back with one verdict.
# Prints PASS/FAIL per cell and case, FAIL for a planned check with no verdict, and the line
# "recovery: <n> cells, corners <c ...>[, Monte Carlo tt_mm <n> samples], tests <t ...>: <n> checks
# planned, <n> passed, <n> failed" before the closing "<n> passed, <n> failed".  Exit 0 all
# planned checks passed, 1 a check failed, had no verdict, or nothing was planned, 2 bad input.

set repo [pwd]
proc die {msg} { puts stderr "recovery: error: $msg"; exit 2 }
if {![file exists [file join $repo sim recovery.tcl]]} { die "run from the repo root" }
source [file join $repo flow pex.tcl]
source [file join $repo flow spiceinit.tcl]
if {![info exists ::env(PDK_ROOT)]} { die "environment variable PDK_ROOT is not set" }
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} { die "$models: model library not found" }

# ---------------------------------------------------------------- settings
set vdd 1.8
set band [expr {0.1*$vdd}]      ;# "at a rail" = within 10 % of VDD of it
# Strike: I(t) = Ipk (exp(-t/tf) - exp(-t/tr)), charge q_strike.  tr/tf are the usual 130 nm
# double-exponential constants; the charge is several times what a 0.42 um DICE node needs
# to reach the opposite rail, and every strike is checked to really get there.
set tau_rise 5e-12
set tau_fall 50e-12
set q_strike 100e-15
set t_strike 2.0e-9
set t_recover 2.5e-9            ;# the cell is read this long after the strike
# Bypass bench: one write cycle of period bench_period (enable high for the first half).
set bench_period 1.0e-9
set set_widths {200e-12 500e-12}
set t_write 1.5e-9              ;# start of the measured write (after an initial write + hold)
set t_hold 2.5e-9               ;# the cell is read this long after the measured cycle
set tstep 10p                   ;# print step; also the largest internal step

# cell -> kind, enables, data pins (polarity vs. the written value), outputs, rings
# (storage nodes with polarity: + equals the written value).  Ring order = DICE order: node i
# is pulled up by a pMOS gated by node i-1 and down by an nMOS gated by node i+1.
set spec [dict create]
dict set spec plumbrow__dice_1    {kind latch en {GATE} data {D +} out {Q +} rings {{X0 + X1 - X2 + X3 -}}}
dict set spec plumbrow__setdice_1 {kind latch en {GATEA GATEB} data {DA + DB +} out {QA + QB +} rings {{X0 + X1 - X2 + X3 -}}}
dict set spec plumbrow__diffdice_1 {kind latch en {GATE0 GATE1 GATE2 GATE3} data {D0 + D1 - D2 + D3 -} out {Q0 + Q1 - Q2 + Q3 -} rings {{X0 - X1 + X2 - X3 +}}}
dict set spec plumbrow__tpdice_1  {kind latch en {GATEA GATEB GATEC} data {DA + DB + DC +} out {QA + QB + QC +} rings {{n0 + n1 - n2 + n3 - n4 + n5 -}}}
dict set spec plumbrow__tpdiceff_1 {kind ff en {CLKA CLKB CLKC} data {DA + DB + DC +} out {QA + QB + QC +} rings {{m0 + m1 - m2 + m3 - m4 + m5 -} {s0 + s1 - s2 + s3 - s4 + s5 -}}}
# data path per multi-path cell: data pin, output, storage nodes it writes
set paths [dict create plumbrow__tpdice_1 {A {DA QA {n0 n3}} B {DB QB {n2 n5}} C {DC QC {n4 n1}}} plumbrow__setdice_1 {A {DA QA {X0}} B {DB QB {X2}}}]

# ---------------------------------------------------------------- arguments
set corners {tt ss}; set pcorners ""; set jobs 2; set tests {recovery bypass}; set mc 0; set cells [dict keys $spec]
set views [dict create]; set report ""; set work [file join $repo build sim]
foreach {opt val} $argv {
    switch -- $opt {
        -corners { set corners [split $val ,] }
        -tests { set tests [split $val ,] }
        -mc { set mc $val }
        -cells { set cells [split $val ,] }
        -view { if {![regexp {^([^=]+)=(.+)$} $val -> c f]} { die "-view wants cell=file" }; dict set views $c $f }
        -report { set report $val }
        -work { set work $val }
        -tstep { set tstep $val }
        -jobs { set jobs $val }
        -pcorners { set pcorners [split $val ,] }
        default { die "unknown option $opt" }
    }
}
if {[llength $argv] % 2} { die "option [lindex $argv end] lacks a value" }
if {$pcorners eq ""} { set pcorners $corners }
foreach c $cells { if {![dict exists $spec $c]} { die "$c: not a DICE-family cell (known: [join [dict keys $spec]])" } }
foreach t $tests { if {$t ni {recovery bypass periods}} { die "unknown test $t" } }
foreach c {tt ss ff sf fs tt_mm} { set known($c) 1 }
foreach c $corners { if {![info exists known($c)]} { die "unknown corner $c" } }
if {![string is integer -strict $mc] || $mc < 0} { die "-mc wants a sample count" }
set work [file normalize $work]
file mkdir $work
set t_start [clock milliseconds]
proc elapsed {} { format "%.0f s" [expr {([clock milliseconds]-$::t_start)/1000.0}] }
proc say {msg} { puts $msg; flush stdout }

# ---------------------------------------------------------------- netlists
# Returns dict cell -> {file source}; source: "extracted R+C" / "schematic only" / "view ...".
proc read_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

proc xschem_netlist {sch cell outdir} {
    file mkdir $outdir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    catch {exec xschem -n -s -q -x --rcfile $rc --tcl "set lvs_netlist 1; set top_subckt 1" \
        -o $outdir -N $cell.spice $sch 2>@1} msg
    set f [file join $outdir $cell.spice]
    if {![file readable $f]} { die "$sch: xschem wrote no netlist" }
    if {[string match "*IS MISSING*" [read_file $f]]} { die "$sch: xschem: a symbol is missing" }
    return $f
}

# One Magic run extracts every listed layout with R and C (flow/pex.tcl) into outdir.
proc extract_pex {mags outdir} {
    if {![dict size $mags]} return
    set jobs {}
    dict for {cell mag} $mags { lappend jobs [list $cell $mag] }
    if {[catch {pex::run $jobs $outdir} res]} { die $res }
    dict for {cell why} $res { if {$why ne ""} { die "[dict get $mags $cell]: magic: $why" } }
}

proc pick_netlists {cells} {
    global repo work views
    set r [dict create]; set mags [dict create]
    foreach c $cells {
        if {[dict exists $views $c]} {
            set f [dict get $views $c]
            if {![file readable $f]} { die "$f: view not found" }
            switch -- [file extension $f] {
                .sch { dict set r $c [list [xschem_netlist $f $c [file join $work view]] "view $f (schematic)"] }
                .mag { dict set mags $c $f; dict set r $c [list [file join $work pex ${c}_pex.spice] "view $f (extracted R+C)"] }
                .spice { dict set r $c [list $f "view $f"] }
                default { die "$f: -view wants a .sch, .mag or .spice" }
            }
            continue
        }
        set mag [file join $repo build lib $c $c.mag]
        set sch [file join $repo build lib $c $c.spice]
        if {[file readable $mag]} {
            dict set mags $c $mag
            dict set r $c [list [file join $work pex ${c}_pex.spice] "extracted R+C"]
        } elseif {[file readable $sch]} {
            dict set r $c [list $sch "schematic only"]
        } else { die "$sch: no netlist (run make lib)" }
    }
    extract_pex $mags [file join $work pex]
    return $r
}

# The cell's subcircuit renamed <cell>__probe with its storage nodes added as ports, so the
# strikes and probes reach them.  Magic's R+C netlist keeps the bare node name on the
# network of a labelled node; a node missing from the netlist is bad input.
proc probe_subckt {cell file nodes} {
    set text [read_file $file]
    regsub -all {\n\+} $text " " text
    set out {}; set ports {}; set found 0; set body {}
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $toks 0]] eq ".subckt" && [lindex $toks 1] eq $cell} {
            set found 1; set ports [lrange $toks 2 end]
            lappend out ".subckt ${cell}__probe [join $ports] [join $nodes]"
            continue
        }
        if {[string tolower [lindex $toks 0]] in {.end}} continue
        lappend out $line
        append body " [join $toks] "
    }
    if {!$found} { die "$file: no '.subckt $cell'" }
    foreach n $nodes { if {[string first " $n " $body] < 0} { die "$file: storage node $n not in the netlist (label it in the layout)" } }
    return [list [join $out \n] $ports]
}

# ---------------------------------------------------------------- deck pieces
set drvinv {.subckt drvinv a y vgnd vpwr
XN y a vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
.ends
}
proc lv {v pol} { expr {$pol eq "+" ? $v : 1-$v} }
proc ps {t} { format %.1fp [expr {$t*1e12}] }
# PWL from {t v} breakpoints (v in 0/1), 30 ps edges.
proc pwl {pts} {
    global vdd
    set s "0 [expr {[lindex $pts 0 1]*$vdd}]"; set prev [lindex $pts 0 1]
    foreach p [lrange $pts 1 end] {
        lassign $p t v
        if {$v == $prev} continue
        append s " [ps $t] [expr {$prev*$vdd}] [ps [expr {$t+30e-12}]] [expr {$v*$vdd}]"
        set prev $v
    }
    return "PWL($s)"
}
# Every input is driven through two inv_1-size inverters (the paper's Fig. 13 buffers).
proc src {net wave} {
    return "V_$net ${net}_s 0 $wave\nXb1_$net ${net}_s ${net}_m VGND VPWR drvinv\nXb2_$net ${net}_m $net VGND VPWR drvinv\n"
}
# Instance k of cell: pins by name, nets k<k>_<pin>; storage nodes k<k>_<node>.
proc inst {k cell ports nodes} {
    set conn {}
    foreach p $ports {
        if {$p in {VPWR VPB}} { lappend conn VPWR } elseif {$p in {VGND VNB}} { lappend conn VGND } else { lappend conn k${k}_$p }
    }
    foreach n $nodes { lappend conn k${k}_$n }
    return "X$k [join $conn] ${cell}__probe\n"
}
proc all_nodes {cell} {
    set r {}
    foreach ring [dict get $::spec $cell rings] { lappend r {*}[dict keys $ring] }
    return $r
}

# ---------------------------------------------------------------- recovery cases
# Table I pairs: from a state, the struck pairs that the table lists as recoverable are
# (node at 1, its successor in the ring order): in 1010 (X0 X1) and (X2 X3), in 0101
# (X1 X2) and (X3 X0).  The six-node ring gets the same rule: three pairs per state.
proc recovery_cases {cell} {
    set r {}
    set ri 0
    foreach ring [dict get $::spec $cell rings] {
        set nodes [dict keys $ring]; set n [llength $nodes]
        foreach state {1 0} {
            # value written so that the first ring node holds `state`
            set v [lv $state [dict get $ring [lindex $nodes 0]]]
            set bits ""
            foreach nd $nodes { append bits [lv $v [dict get $ring $nd]] }
            for {set i 0} {$i < $n} {incr i} {
                if {[string index $bits $i] ne "1"} continue
                lappend r [list $ri $v $bits [list [lindex $nodes $i] [lindex $nodes [expr {($i+1)%$n}]]]]
            }
        }
        incr ri
    }
    return $r
}

# The name of a recovery case (as printed on its PASS/FAIL line and planned before the run).
proc recovery_label {cell case} {
    lassign $case ri v bits pair
    set which ""
    if {[dict get $::spec $cell kind] eq "ff"} { set which [expr {$ri == 0 ? " master" : " slave"}] }
    return "state $bits$which strike [join $pair +]"
}

# Returns {deck-text checks}; checks: list of dicts describing what to verify per instance.
proc recovery_part {cell ports kstart} {
    global spec vdd t_strike t_recover tau_rise tau_fall q_strike band
    set s [dict get $spec $cell]
    set nodes [all_nodes $cell]
    set deck ""; set checks {}; set k $kstart
    set ipk [expr {$q_strike/($tau_fall-$tau_rise)}]
    set tend [expr {$t_strike+$t_recover}]
    foreach c [recovery_cases $cell] {
        lassign $c ri v bits pair
        set ring [lindex [dict get $s rings] $ri]
        append deck [inst $k $cell $ports $nodes]
        # The state is written by a real transition (the opposite value first), so a cell that
        # cannot be written fails here instead of being set up by the DC operating point.
        foreach {p pol} [dict get $s data] { append deck [src k${k}_$p [pwl [list [list 0 [lv [expr {1-$v}] $pol]] [list 0.5e-9 [lv $v $pol]]]]] }
        if {[dict get $s kind] eq "latch"} {
            set ew {{0 1} {1.0e-9 0}}
        } else {
            # ff: master (ring 0) holds while CLK=1, slave (ring 1) while CLK=0; the slave takes
            # !v at 0.2 ns and v at 1.0 ns, the master takes v at 0.5 ns
            set ew [expr {$ri == 0 ? {{0 0} {0.2e-9 1} {0.4e-9 0} {1.0e-9 1}} : {{0 0} {0.2e-9 1} {0.4e-9 0} {1.0e-9 1} {1.4e-9 0}}}]
        }
        foreach p [dict get $s en] { append deck [src k${k}_$p [pwl $ew]] }
        set meas ""
        foreach nd [dict keys $ring] {
            set x [lv $v [dict get $ring $nd]]
            set net k${k}_$nd
            if {$nd in $pair} {
                set dir [expr {$x ? "$net 0" : "0 $net"}]
                append deck "I_k${k}_$nd $dir EXP(0 $ipk [ps $t_strike] [ps $tau_rise] [ps $t_strike] [ps $tau_fall])\n"
                append meas ".meas tran k${k}_pk_$nd [expr {$x ? "min" : "max"}] v($net) from=[ps $t_strike] to=[ps [expr {$t_strike+0.5e-9}]]\n"
            } else {
                append meas ".meas tran k${k}_ex_$nd [expr {$x ? "min" : "max"}] v($net) from=[ps $t_strike] to=[ps $tend]\n"
            }
            append meas ".meas tran k${k}_fin_$nd find v($net) at=[ps $tend]\n"
            append meas ".meas tran k${k}_pre_$nd find v($net) at=[ps [expr {$t_strike-10e-12}]]\n"
            set lvl [expr {$x ? $vdd-$band : $band}]
            append meas ".meas tran k${k}_tr_$nd when v($net)=$lvl cross=last from=[ps $t_strike]\n"
        }
        foreach {o pol} [dict get $s out] {
            append meas ".meas tran k${k}_fin_$o find v(k${k}_$o) at=[ps $tend]\n"
        }
        append deck $meas
        lappend checks [dict create k $k cell $cell test recovery ring $ring v $v out [dict get $s out] \
            label [recovery_label $cell $c] pair $pair]
        incr k
    }
    return [list $deck $checks $k]
}

# ---------------------------------------------------------------- bypass cases
# One write of `new` at t_write (data and enables switch together at the buffer inputs,
# enables high for half the period), after an initial write of !new.  SET on path A: the
# data of path A stays at the old value for `w` from the start of the write ("start"), or
# returns to the old value for `w` ending 100 ps after the enable closes ("end", the pulse
# covers the latching edge).
proc bypass_instance {k cell ports new per w align} {
    global spec t_write
    set s [dict get $spec $cell]
    set deck [inst $k $cell $ports [all_nodes $cell]]
    set old [expr {1-$new}]
    foreach {p pol} [dict get $s data] {
        set pts [list [list 0 [lv $old $pol]] [list $t_write [lv $new $pol]]]
        if {$w > 0 && $p eq [lindex [dict get $::paths $cell A] 0]} {
            if {$align eq "start"} {
                set pts [list [list 0 [lv $old $pol]] [list [expr {$t_write+$w}] [lv $new $pol]]]
            } else {
                set te [expr {$t_write+$per/2+100e-12}]
                set ts [expr {max($t_write, $te-$w)}]
                set pts [list [list 0 [lv $old $pol]] [list $t_write [lv $new $pol]]]
                if {$ts > $t_write} {
                    lappend pts [list $ts [lv $old $pol]]
                } else { set pts [list [list 0 [lv $old $pol]]] }
                lappend pts [list $te [lv $new $pol]]
            }
        }
        append deck [src k${k}_$p [pwl $pts]]
    }
    set ew [list {0 1} {1.0e-9 0} [list $t_write 1] [list [expr {$t_write+$per/2}] 0]]
    foreach p [dict get $s en] { append deck [src k${k}_$p [pwl $ew]] }
    return $deck
}
proc bypass_meas {k cell per} {
    global spec t_write t_hold
    set s [dict get $spec $cell]
    set meas ""
    set tc [expr {$t_write+$per}]; set tend [expr {$tc+$t_hold}]
    foreach {o pol} [dict get $s out] {
        append meas ".meas tran k${k}_cyc_$o find v(k${k}_$o) at=[ps $tc]\n"
        append meas ".meas tran k${k}_fin_$o find v(k${k}_$o) at=[ps $tend]\n"
    }
    foreach nd [all_nodes $cell] {
        append meas ".meas tran k${k}_fin_$nd find v(k${k}_$nd) at=[ps $tend]\n"
        # value of the node when the enables close (SET still on the path): shows the SET arrived
        append meas ".meas tran k${k}_cl_$nd find v(k${k}_$nd) at=[ps [expr {$t_write+$per/2}]]\n"
    }
    return $meas
}
# The bypass cases {cell new w align want} of the cells among `cells` (TPDICE and the SET-DICE).
proc bypass_cases {cells} {
    global set_widths
    set cases {}
    foreach new {1 0} {
        lappend cases [list plumbrow__tpdice_1 $new 0 start pass]
        foreach w $set_widths {
            foreach al {start end} { lappend cases [list plumbrow__tpdice_1 $new $w $al pass] }
        }
        lappend cases [list plumbrow__setdice_1 $new 0 start pass]
        lappend cases [list plumbrow__setdice_1 $new [lindex $set_widths end] start pause]
    }
    return [lmap c $cases { if {[lindex $c 0] ni $cells} continue; set c }]
}
proc bypass_label {case} {
    global bench_period
    lassign $case cell new w al want
    return "write $new, [expr {$w > 0 ? "[expr {round($w*1e12)}] ps SET on path A ([expr {$al eq "start" ? "from the data edge" : "over the closing edge"}])" : "no SET"}], period [expr {round($bench_period*1e12)}] ps"
}
proc bypass_part {netl kstart} {
    global bench_period
    set deck ""; set checks {}; set k $kstart
    foreach c [bypass_cases [dict keys $netl]] {
        lassign $c cell new w al want
        set ports [dict get $netl $cell ports]
        append deck [bypass_instance $k $cell $ports $new $bench_period $w $al]
        append deck [bypass_meas $k $cell $bench_period]
        lappend checks [dict create k $k cell $cell test bypass new $new w $w want $want label [bypass_label $c]]
        incr k
    }
    return [list $deck $checks $k]
}

# ---------------------------------------------------------------- ngspice session (pipe)
# spice_open is the one place that starts ngspice.  It keeps the process id of every session it
# starts, per corner (::sessions), and the summary counts them: a corner must have had exactly
# one session (see "sessions" below).  The log of a corner's session is ngspice_<corner>.log (a
# second session of one corner, which fails the run, writes ngspice_<corner>_2.log).
set sessions [dict create]   ;# corner -> process ids of the sessions started for it
proc spice_open {corner} {
    global work
    spiceinit_write $work
    set here [pwd]; cd $work
    set f [open "|ngspice -p 2>@1" r+]
    cd $here
    dict lappend ::sessions $corner [pid $f]
    set n [llength [dict get $::sessions $corner]]
    set name [expr {$n == 1 ? $corner : "${corner}_$n"}]
    # Read as it comes, whatever session is waited for: ngspice writes progress lines while it
    # simulates, and a session whose pipe is not read stops when the pipe fills (the second
    # corner used to wait for the first that way, so the corners ran one after the other).
    fconfigure $f -buffering line -blocking 0
    set ::spice_log($f) [open [file join $work ngspice_$name.log] w]
    set ::spice_name($f) $name
    set ::spice_buf($f) ""
    set ::spice_end($f) 0
    fileevent $f readable [list spice_read $f]
    return $f
}
proc spice_send {f cmds} {
    foreach c [split $cmds \n] { if {[string trim $c] ne ""} { puts $f $c } }
    puts $f "echo @@END@@"; flush $f
}
proc spice_read {f} {
    while {[gets $f line] >= 0} {
        puts $::spice_log($f) $line
        if {[string trim $line] eq "@@END@@"} { set ::spice_end($f) 1; continue }
        append ::spice_buf($f) $line\n
    }
    if {[eof $f]} { fileevent $f readable {}; set ::spice_end($f) -1 }
    # a corner's session runs as a coroutine (below): wake the one waiting on this pipe
    if {$::spice_end($f) && [info exists ::spice_waiter($f)]} {
        after 0 [list $::spice_waiter($f)]
        unset ::spice_waiter($f)
    }
}
proc spice_recv {f} {
    while {!$::spice_end($f)} {
        if {[info coroutine] ne ""} { set ::spice_waiter($f) [info coroutine]; yield } else { vwait ::spice_end($f) }
    }
    if {$::spice_end($f) < 0} { die "ngspice ended unexpectedly (see [file join $::work ngspice_$::spice_name($f).log])" }
    set out $::spice_buf($f)
    set ::spice_buf($f) ""; set ::spice_end($f) 0
    return $out
}
proc spice {f cmds} { spice_send $f $cmds; return [spice_recv $f] }
proc spice_close {f} { fileevent $f readable {}; fconfigure $f -blocking 1; puts $f quit; flush $f; catch {close $f}; close $::spice_log($f) }
proc parse_meas {text} {
    set r [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(k\d+_\S+)\s*=\s*([-+0-9.eE]+)} $line -> n v]} { dict set r [string tolower $n] $v }
    }
    return $r
}
proc m {r name} { set n [string tolower $name]; expr {[dict exists $r $n] ? [dict get $r $n] : ""} }
# a value for a FAIL line: a measurement ngspice did not give is said so (it fails the check)
proc volts {v} { expr {$v eq "" ? "no value from ngspice" : "[format %.2f $v] V"} }

# ---------------------------------------------------------------- verdicts
set nfail 0
set results {}   ;# list of dicts: corner sample cell test label ok margin trec msg src
proc bypass_eval {res k cell new w} {
    global vdd band
    set why {}
    set outs [dict get $::spec $cell out]
    set seta [lindex [dict get $::paths $cell A] 1]
    # at the next clock edge: every output of a path without SET correct (for the 2-path
    # SET-DICE both outputs: its outputs only change when both paths agree)
    set cyc_ok 1
    foreach {o pol} $outs {
        if {$w > 0 && $o eq $seta && $cell eq "plumbrow__tpdice_1"} continue
        set val [m $res k${k}_cyc_$o]
        if {$val eq "" || abs($val-[lv $new $pol]*$vdd) > $band} { set cyc_ok 0; lappend why "$o [volts $val] at the next edge" }
    }
    set fin_ok 1
    foreach {o pol} $outs {
        set val [m $res k${k}_fin_$o]
        if {$val eq "" || abs($val-[lv $new $pol]*$vdd) > $band} { set fin_ok 0; lappend why "$o [volts $val] after the hold" }
    }
    foreach nd [all_nodes $cell] {
        set pol [lindex [dict get $::spec $cell rings] 0]
        set x [lv $new [dict get $pol $nd]]
        set val [m $res k${k}_fin_$nd]
        if {$val eq "" || abs($val-$x*$vdd) > $band} { set fin_ok 0; lappend why "$nd [volts $val] after the hold" }
    }
    set vals {}
    foreach nd [lindex [dict get $::paths $cell A] 2] { lappend vals "$nd [volts [m $res k${k}_cl_$nd]]" }
    return [list [expr {$cyc_ok && $fin_ok}] $why [join $vals {, }]]
}

proc verdict {res corner sample chk} {
    global vdd band t_strike nfail results netl
    set cell [dict get $chk cell]; set k [dict get $chk k]
    set src [dict get $netl $cell src]
    set ok 1; set why {}; set margin ""; set trec ""
    if {[dict get $chk test] eq "recovery"} {
        set v [dict get $chk v]; set margin 1e9; set trec 0
        dict for {nd pol} [dict get $chk ring] {
            set x [lv $v $pol]
            set pre [m $res k${k}_pre_$nd]
            if {$pre eq "" || abs($pre-$x*$vdd) > $band} { set ok 0; lappend why "state not held before the strike: $nd at [volts $pre]" }
            if {$nd in [dict get $chk pair]} {
                set pk [m $res k${k}_pk_$nd]
                if {$pk eq ""} { die "ngspice gave no k${k}_pk_$nd (see the ngspice log)" }
                if {($x && $pk > $band) || (!$x && $pk < $vdd-$band)} { set ok 0; lappend why "strike too weak: $nd only reached [format %.2f $pk] V" }
            } else {
                set ex [m $res k${k}_ex_$nd]
                if {$ex eq ""} { die "ngspice gave no k${k}_ex_$nd" }
                set d [expr {$x ? $ex-$vdd/2 : $vdd/2-$ex}]
                if {$d < $margin} { set margin $d }
            }
            set fin [m $res k${k}_fin_$nd]
            if {$fin eq "" || abs($fin-$x*$vdd) > $band} { set ok 0; lappend why "$nd ended at [volts $fin], wanted $x" }
            set tr [m $res k${k}_tr_$nd]
            if {$tr ne "" && $tr-$t_strike > $trec} { set trec [expr {$tr-$t_strike}] }
        }
        foreach {o pol} [dict get $chk out] {
            set x [lv $v $pol]; set fin [m $res k${k}_fin_$o]
            if {$fin eq "" || abs($fin-$x*$vdd) > $band} { set ok 0; lappend why "$o ended at [volts $fin], wanted $x" }
        }
        # the unstruck nodes restore the cell: one that crosses VDD/2 means the strike spread past
        # the struck pair and the cell came back only by winning a race, which is no recovery
        if {$margin < 0} { set ok 0; lappend why [format "an unstruck node crossed VDD/2 (margin %.3f V)" $margin] }
        set info [format "margin %.3f V, recovery %.0f ps" $margin [expr {$trec*1e12}]]
    } else {
        set new [dict get $chk new]; set w [dict get $chk w]
        lassign [bypass_eval $res $k $cell $new $w] stored why cl
        if {[dict get $chk want] eq "pass"} {
            set ok $stored
            set info [expr {$w > 0 ? "path A nodes when the enables close: $cl" : "stored"}]
        } else {
            # the SET-DICE must pause: old value kept, i.e. the SET did reach the cell
            set ok [expr {!$stored}]
            set why [expr {$ok ? {} : {"stored the new value through a SET: the SET did not reach the cell"}}]
            set info "paused (did not store) as the paper says"
        }
    }
    set tag [expr {$src eq "schematic only" ? " \[schematic only, not proven\]" : ""}]
    set where $corner[expr {$sample ne "" ? " sample $sample" : ""}]
    if {$ok} {
        say "PASS $cell [dict get $chk test] $where: [dict get $chk label]: $info$tag"
    } else {
        incr nfail
        say "FAIL $cell [dict get $chk test] $where: [dict get $chk label]: [join $why {; }]$tag"
    }
    lappend results [dict create corner $corner sample $sample k $k cell $cell test [dict get $chk test] \
        label [dict get $chk label] ok $ok margin $margin trec $trec src $src \
        key "$cell [dict get $chk test] $where: [dict get $chk label]"]
}

# ---------------------------------------------------------------- plan
# Every check is planned here, before a netlist is read or ngspice started: one name per cell,
# test, corner or Monte Carlo sample and case, the text its PASS/FAIL line starts with.  After
# the runs every planned name must have come back with one verdict and nothing unplanned may
# have: a check that did not run is a failure, never a pass, and a run that plans no check, or
# a requested test that plans none, fails (exit 1).
if {$mc > 0 && "recovery" ni $tests} { die "-mc runs the recovery test: add recovery to -tests" }
set plan [dict create]      ;# check name -> test
set plan_periods {}         ;# "period <corner> <cell> SET <w> ps"
set plan_corners {}         ;# the corners a check or period is planned at: one ngspice session each
set plan_bad {}             ;# why the plan itself is wrong (each one a failure)
if {![llength $cells]} { lappend plan_bad "no cell" }
if {![llength $tests]} { lappend plan_bad "no test" }
if {"recovery" in $tests} {
    set nrec 0
    foreach c $cells {
        set cases [recovery_cases $c]
        # Table I: in each of the two states every node at 1 is struck with its successor, so a
        # ring of n nodes gives n cases; another count is a broken case list
        set want 0
        foreach ring [dict get $spec $c rings] { incr want [dict size $ring] }
        if {[llength $cases] != $want} { lappend plan_bad "$c: [llength $cases] recovery cases, its rings give $want" }
        incr nrec [llength $cases]
        foreach x $cases {
            set l [recovery_label $c $x]
            foreach corner $corners { dict set plan "$c recovery $corner: $l" recovery; dict set plan_corners $corner 1 }
            for {set i 1} {$i <= $mc} {incr i} { dict set plan "$c recovery tt_mm sample $i: $l" recovery; dict set plan_corners tt_mm 1 }
        }
    }
    say "plan: recovery: $nrec cases x corners [expr {[llength $corners] ? [join $corners] : "none"}][expr {$mc ? " and Monte Carlo tt_mm $mc samples (seeds 1..$mc)" : ""}] = [expr {$nrec*([llength $corners]+$mc)}] checks"
}
if {"bypass" in $tests} {
    set byp [bypass_cases $cells]
    foreach x $byp {
        foreach corner $corners { dict set plan "[lindex $x 0] bypass $corner: [bypass_label $x]" bypass; dict set plan_corners $corner 1 }
    }
    say "plan: bypass: [llength $byp] cases (tpdice_1, setdice_1) x corners [expr {[llength $corners] ? [join $corners] : "none"}] = [expr {[llength $byp]*[llength $corners]}] checks"
}
if {"periods" in $tests} {
    set pc {}
    foreach cell {plumbrow__tpdice_1 plumbrow__setdice_1} { if {$cell in $cells} { lappend pc $cell } }
    foreach corner $pcorners {
        foreach cell $pc {
            foreach w [concat 0 $set_widths] { lappend plan_periods "period $corner $cell SET [expr {round($w*1e12)}] ps"; dict set plan_corners $corner 1 }
        }
    }
    say "plan: periods: [llength $pc] cells (tpdice_1, setdice_1) x [llength [concat 0 $set_widths]] SET widths x corners [expr {[llength $pcorners] ? [join $pcorners] : "none"}] = [llength $plan_periods] periods"
}
foreach t $tests {
    set n [expr {$t eq "periods" ? [llength $plan_periods] : [llength [dict filter $plan value $t]]}]
    if {!$n} { lappend plan_bad "test $t plans no check (cells [join $cells], corners [join [expr {$t eq "periods" ? $pcorners : $corners}]])" }
}
set run_desc "[llength $cells] cells, corners [expr {[llength $corners] ? [join $corners] : "none"}][expr {$mc ? ", Monte Carlo tt_mm $mc samples" : ""}], tests [expr {[llength $tests] ? [join $tests] : "none"}]"
say "plan: $run_desc: [dict size $plan] checks planned[expr {[llength $plan_periods] ? ", [llength $plan_periods] periods" : ""}]"
foreach b $plan_bad { say "FAIL plan: $b" }
# a wrong plan runs nothing: the summary below still states it and the report is written
set plan_tests $tests
if {[llength $plan_bad]} { set cells {}; set tests {}; set mc 0; set plan_corners {} }

# ---------------------------------------------------------------- transistor counts
# A report carries the storage-core transistor counts of meas/tcount.tcl (counted from the
# schematic netlists of build/lib, every storage cell whatever -cells says) beside the memory
# column of the paper's Table IV; counted before anything is simulated.
if {$report ne ""} {
    source [file join $repo meas tcount.tcl]
    set tcount_lines [::tcount::lines [::tcount::table build/lib template/plumbrow_hs.tcl] build/lib]
    say "transistor counts: [llength $::tcount::cells] storage cells counted (meas/tcount.tcl), for the report"
}

# ---------------------------------------------------------------- main
set picked [pick_netlists $cells]
set netl [dict create]
set subckts ""
dict for {c fs} $picked {
    lassign $fs file src
    lassign [probe_subckt $c $file [all_nodes $c]] text ports
    dict set netl $c [dict create ports $ports src $src file $file]
    append subckts $text\n
    say "netlist $c: $src ([file tail $file])"
}

# The recovery + bypass circuit (one per run, the corner is a .lib section); the Monte Carlo
# runs the recovery part only.
set head "$drvinv$subckts\nVPWR VPWR 0 $vdd\nVGND VGND 0 0\n"
set rec_body ""; set byp_body ""; set rec_checks {}; set byp_checks {}; set k 0
if {"recovery" in $tests} {
    foreach c $cells {
        lassign [recovery_part $c [dict get $netl $c ports] $k] d ch k
        append rec_body $d; lappend rec_checks {*}$ch
    }
}
if {"bypass" in $tests} {
    lassign [bypass_part $netl $k] byp_body byp_checks k
}
set checks [concat $rec_checks $byp_checks]
set tstop [expr {max($t_strike+$t_recover, [llength $byp_checks] ? $t_write+$bench_period+$t_hold : 0)+0.1e-9}]

# The models of the corner's section are read by .include (flow/spiceinit.tcl spice_models);
# only the vectors the .meas lines read are kept (.save).  KLU solves the R+C networks, as in
# char/char.tcl: the tt circuit of make recovery (44 instances) took 281 s of CPU with Sparse 1.3
# and 78 s with KLU; its 858 measurements moved by at most 24 uV (a struck node's peak), every
# verdict, margin and recovery time printed the same.
proc write_deck {name corner body tstop} {
    global work
    set f [file join $work $name.spice]
    set vecs [lsort -unique [regexp -all -inline {\m[vi]\([^()]+\)} [join [regexp -all -inline -line {^\.meas .*$} $body] \n]]]
    if {![llength $vecs]} { die "$f: a deck that measures nothing" }
    if {[catch {spice_models $work $corner} models]} { die $models }
    set fh [open $f w]
    puts $fh "* plumbrow storage-cell proof, corner $corner (sim/recovery.tcl)\n.include \"$models\"\n.option method=gear klu\n$body\n.save [join $vecs]\n.tran $::tstep [ps $tstop]\n.end"
    close $fh
    return $f
}

# ---------------------------------------------------------------- sessions
# One ngspice session per corner: every test the plan gives a corner runs in that corner's
# session, in this order: the recovery and bypass circuit (one transient for all of its cases),
# the Table II periods (one transient per bisection step, the deck re-sourced), and for tt_mm
# the Monte Carlo samples (setseed, mc_source, run per sample).  The corners run side by side,
# at most $jobs sessions at a time, each session a coroutine that waits on its own pipe.
# The corners that get a session: those of -corners when the recovery/bypass circuit has a case,
# those of -pcorners when periods are planned, and tt_mm when Monte Carlo samples are; the count
# below holds them against the corners of the plan.
set sess_corners {}
if {[llength $checks]} { foreach c $corners { if {$c ni $sess_corners} { lappend sess_corners $c } } }
if {"periods" in $tests && [llength $plan_periods]} { foreach c $pcorners { if {$c ni $sess_corners} { lappend sess_corners $c } } }
if {$mc > 0 && [llength $rec_checks] && "tt_mm" ni $sess_corners} { lappend sess_corners tt_mm }

# The recovery and bypass circuit of a corner: one transient, one verdict per case.
proc run_main {sp corner} {
    global head rec_body byp_body tstop checks
    set t0 [clock milliseconds]
    set f [write_deck main_$corner $corner "$head$rec_body$byp_body" $tstop]
    set res [parse_meas [spice $sp "source [file normalize $f]\nrun"]]
    say [format "corner %s: %d cases simulated, %.0f s (total %s)" $corner [llength $checks] [expr {([clock milliseconds]-$t0)/1000.0}] [elapsed]]
    foreach chk $checks { verdict $res $corner "" $chk }
}

# Mismatch Monte Carlo (tt_mm, mismatch on): the recovery part only; mc_source re-draws every
# device for each sample from the seed set before it.
proc run_mc {sp} {
    global head rec_body rec_checks mc nfail t_strike t_recover
    set f [write_deck mc_tt_mm tt_mm "$head$rec_body" [expr {$t_strike+$t_recover+0.1e-9}]]
    spice $sp "source [file normalize $f]"
    for {set i 1} {$i <= $mc} {incr i} {
        set t0 [clock milliseconds]
        set res [parse_meas [spice $sp "setseed $i\nmc_source\nrun"]]
        set before $nfail
        foreach chk $rec_checks { verdict $res tt_mm $i $chk }
        say [format "tt_mm sample %d/%d: %s, %.0f s (total %s)" $i $mc [expr {$nfail > $before ? "FAILED" : "all recovered"}] [expr {([clock milliseconds]-$t0)/1000.0}] [elapsed]]
    }
}

# ---------------------------------------------------------------- periods (Table II)
# Minimum clock period per (cell, SET width): the largest over a write of 1 and of 0 of the
# smallest period that still stores (bypass_eval: next-edge outputs and the value after a
# hold).  SET from the data edge, as an SET arriving with the data.  Bisection from
# [100 ps, 3000 ps] to 5 ps, all cases in parallel in one circuit; each step re-sources the
# deck in the corner's session.  Assumes pass/fail is monotonic in the period.
set periods {}
set pcases {}
if {"periods" in $tests} {
    foreach cell {plumbrow__tpdice_1 plumbrow__setdice_1} {
        if {![dict exists $netl $cell]} continue
        foreach w [concat 0 $set_widths] { foreach new {1 0} { lappend pcases [list $cell $w $new] } }
    }
}
proc run_periods {sp corner} {
    global pcases drvinv subckts vdd netl t_write t_hold set_widths spec work periods
    set n [llength $pcases]
    for {set i 0} {$i < $n} {incr i} { set lo($i) 100e-12; set hi($i) 3000e-12; set hiok($i) 0 }
    set step 0
    while {1} {
        # step 0 checks the upper end; later steps bisect
        set body "$drvinv$subckts\nVPWR VPWR 0 $vdd\nVGND VGND 0 0\n"
        set active 0; set tmax 0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $pcases $i] cell w new
            set per($i) [expr {$step == 0 ? $hi($i) : round(($lo($i)+$hi($i))/2e-12)*1e-12}]
            if {$step > 0 && ($hi($i)-$lo($i) <= 5e-12 || !$hiok($i))} continue
            incr active
            append body [bypass_instance $i $cell [dict get $netl $cell ports] $new $per($i) $w start]
            append body [bypass_meas $i $cell $per($i)]
            set tmax [expr {max($tmax, $t_write+$per($i)+$t_hold)}]
        }
        if {!$active} break
        set f [write_deck periods_$corner $corner $body [expr {$tmax+0.1e-9}]]
        set t0 [clock milliseconds]
        set res [parse_meas [spice $sp "source [file normalize $f]\nrun"]]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $pcases $i] cell w new
            if {$step > 0 && ($hi($i)-$lo($i) <= 5e-12 || !$hiok($i))} continue
            if {[m $res k${i}_fin_[lindex [dict get $spec $cell out] 0]] eq ""} { die "ngspice gave no result for period case $i (see [file join $work ngspice_$::spice_name($sp).log])" }
            set ok [lindex [bypass_eval $res $i $cell $new $w] 0]
            if {$step == 0} { set hiok($i) $ok } elseif {$ok} { set hi($i) $per($i) } else { set lo($i) $per($i) }
        }
        say [format "periods %s: step %d, %d cases, %.0f s (total %s)" $corner $step $active [expr {([clock milliseconds]-$t0)/1000.0}] [elapsed]]
        incr step
    }
    foreach cell {plumbrow__tpdice_1 plumbrow__setdice_1} {
        foreach w [concat 0 $set_widths] {
            set pmin 0; set found 0
            for {set i 0} {$i < $n} {incr i} {
                lassign [lindex $pcases $i] c ww new
                if {$c ne $cell || $ww != $w} continue
                incr found
                set pmin [expr {$hiok($i) ? max($pmin, $hi($i)) : 1e9}]
            }
            if {!$found} continue
            set txt [expr {$pmin >= 1e9 ? "> 3000 ps" : "[expr {round($pmin*1e12)}] ps"}]
            lappend periods [list $corner $cell [expr {round($w*1e12)}] $txt [dict get $netl $cell src]]
            say "period $corner $cell SET [expr {round($w*1e12)}] ps: $txt"
        }
    }
}

# A corner's session: start ngspice, run every test the corner has, close.
proc session {corner} {
    global corners pcorners checks pcases mc rec_checks
    set sp [spice_open $corner]
    if {$corner in $corners && [llength $checks]} { run_main $sp $corner }
    if {$corner in $pcorners && [llength $pcases]} { run_periods $sp $corner }
    if {$corner eq "tt_mm" && $mc > 0 && [llength $rec_checks]} { run_mc $sp }
    spice_close $sp
}
# an error inside a session (a coroutine woken from the event loop) stops the run: never a
# silent end of one corner
proc bgerror {msg} { puts stderr "recovery: internal error: $::errorInfo"; exit 2 }
set sess_queue $sess_corners
set sess_running 0
proc session_next {} {
    global sess_queue sess_running jobs
    while {$sess_running < $jobs && [llength $sess_queue]} {
        set c [lindex $sess_queue 0]; set sess_queue [lrange $sess_queue 1 end]
        incr sess_running
        coroutine session_$c apply {{c} { session $c; incr ::sess_running -1; after 0 session_next }} $c
    }
}
session_next
while {$sess_running > 0 || [llength $sess_queue]} { vwait sess_running }

# Sessions per corner, counted where they were started (spice_open), against the corners the plan
# gave a check or period (before anything ran): exactly one for each of those, none for any other.
set plan_corners [dict keys $plan_corners]
set sess_bad {}
set sess_text {}
# (listed in the order the sessions were queued, then any other planned or started corner)
set shown {}
foreach c [concat $sess_corners $plan_corners [dict keys $sessions]] { if {$c ni $shown} { lappend shown $c } }
foreach c $shown {
    set n [expr {[dict exists $sessions $c] ? [llength [dict get $sessions $c]] : 0}]
    lappend sess_text "$c $n"
    set what "$n session[expr {$n == 1 ? "" : "s"}]"
    if {$c ni $plan_corners} {
        lappend sess_bad "ngspice sessions: $c: $what for a corner with nothing planned"
    } elseif {$n != 1} {
        lappend sess_bad "ngspice sessions: $c: $what, one planned (every test of a corner runs in one session)"
    }
}
set sess_line "ngspice sessions: [expr {[llength $sess_text] ? [join $sess_text {, }] : "none"}]"
# verdicts in the order of the plan (session order, sample, case), whatever session ended first
set results [lsort -index 0 [lmap r $results { list [format "%03d %05d %05d" [lsearch $sess_corners [dict get $r corner]] \
    [expr {[dict get $r sample] eq "" ? 0 : [dict get $r sample]}] [dict get $r k]] $r }]]
set results [lmap r $results { lindex $r 1 }]

# ---------------------------------------------------------------- summary
# Every planned check back with one verdict, nothing unplanned; every planned period measured.
set got [dict create]
foreach r $results { dict incr got [dict get $r key] }
set missing {}
dict for {name t} $plan {
    if {![dict exists $got $name]} { lappend missing "$name: planned, no result came back" }
}
dict for {name n} $got {
    if {![dict exists $plan $name]} { lappend missing "$name: a result that was not planned" } elseif {$n > 1} { lappend missing "$name: $n results for one planned check" }
}
set pgot [dict create]
foreach p $periods { dict incr pgot "period [lindex $p 0] [lindex $p 1] SET [lindex $p 2] ps" }
set pmissing {}
foreach name $plan_periods { if {![dict exists $pgot $name]} { lappend pmissing "$name: planned, not measured" } }
dict for {name n} $pgot {
    if {$name ni $plan_periods} { lappend pmissing "$name: measured, not planned" } elseif {$n > 1} { lappend pmissing "$name: measured $n times" }
}
if {[llength $plan_bad]} {
    say "FAIL plan: nothing was run ([dict size $plan] planned checks and [llength $plan_periods] planned periods not run)"
} else {
    foreach m [concat $missing $pmissing] { say "FAIL $m" }
}
foreach b $sess_bad { say "FAIL $b" }
set npass [expr {[llength $results]-$nfail}]
# failed: checks that failed or came back wrong or not at all, period misses, plan faults, corners
# without exactly one session
set nbad [expr {$nfail+[llength $missing]+[llength $pmissing]+[llength $plan_bad]+[llength $sess_bad]}]
set summary "recovery: $run_desc: [dict size $plan] checks planned, $npass passed, $nbad failed"
if {"periods" in $plan_tests} {
    append summary "; periods at [join $pcorners]: [llength $plan_periods] planned, [llength [lmap n $plan_periods { if {![dict exists $pgot $n]} continue; set n }]] measured"
}
set worst ""; array set wc {}
foreach r $results {
    if {[dict get $r test] ne "recovery"} continue
    set c [dict get $r corner]
    if {![info exists wc($c)] || [dict get $r margin] < [dict get $wc($c) margin]} { set wc($c) $r }
    if {$worst eq "" || [dict get $r margin] < [dict get $worst margin]} { set worst $r }
}
proc where {r} {
    format "%s%s, %s, %s" [dict get $r corner] [expr {[dict get $r sample] ne "" ? " sample [dict get $r sample]" : ""}] \
        [dict get $r cell] [dict get $r label]
}
set sch {}
dict for {c d} $netl { if {[dict get $d src] eq "schematic only"} { lappend sch $c } }
set lines {}
if {$worst ne ""} {
    foreach c [lsort [array names wc]] {
        lappend lines [format "worst recovery margin at %-6s %.3f V, recovery %.0f ps (%s)" $c: [dict get $wc($c) margin] \
            [expr {[dict get $wc($c) trec]*1e12}] [where $wc($c)]]
    }
    lappend lines [format "worst recovery margin overall: %.3f V (%s)" [dict get $worst margin] [where $worst]]
}
foreach l $lines { say $l }
if {[llength $sch]} { say "schematic only (not proven, no layout yet): [join $sch]" }
say "runtime: [elapsed]"
say $sess_line
say $summary
say "$npass passed, $nbad failed"

if {$report ne ""} {
    set paper {plumbrow__tpdice_1 {434 545 552} plumbrow__setdice_1 {515 1010 1310}}
    set fh [open $report w]
    puts $fh "plumbrow storage cells: simulation spread (make spread; sim/recovery.tcl)"
    puts $fh "ngspice, sky130A combined models, VDD $vdd V.  Corners: [join $corners {, }][expr {$mc ? ", mismatch Monte Carlo tt_mm $mc samples (seeds 1..$mc)" : ""}]."
    puts $fh "Strike: double-exponential current on both nodes of a recovery-table pair, tau rise [expr {round($tau_rise*1e12)}] ps,"
    puts $fh "tau fall [expr {round($tau_fall*1e12)}] ps, [expr {round($q_strike*1e15)}] fC per node (every struck node checked to reach the opposite rail)."
    puts $fh "Recovery margin: minimum over the [expr {round($t_recover*1e12)}] ps after the strike of the distance of the unstruck"
    puts $fh "storage nodes from VDD/2 on their correct side (the nodes that restore the cell); recovery time:"
    puts $fh "last entry of every storage node into 10 % of its rail after the strike.  A case fails if a struck node"
    puts $fh "does not reach the opposite rail, an unstruck node crosses VDD/2 (negative margin) or any node ends wrong."
    puts $fh ""
    puts $fh "Netlists:"
    dict for {c d} $netl { puts $fh [format "  %-22s %s" $c [dict get $d src]] }
    puts $fh ""
    puts $fh $summary
    puts $fh $sess_line
    foreach b $plan_bad { puts $fh "  FAIL plan: $b" }
    foreach b $sess_bad { puts $fh "  FAIL $b" }
    puts $fh "Checks: $npass passed, $nbad failed."
    foreach r $results {
        if {![dict get $r ok]} { puts $fh "  FAIL [where $r]" }
    }
    if {![llength $plan_bad]} { foreach m [concat $missing $pmissing] { puts $fh "  FAIL $m" } }
    foreach l $lines { puts $fh $l }
    if {[llength $periods]} {
        puts $fh ""
        puts $fh "Minimum clock period (Table II style; write of 1 and of 0, enable high half the period, SET on"
        puts $fh "data path A from the data edge; TPDICE: outputs of paths B, C correct at the next edge, the"
        puts $fh "SET-DICE: both outputs; every case: all nodes correct after a hold).  Paper: Table II of \"Schemes for"
        puts $fh "Eliminating Transient-Width Clock Overhead From SET-Tolerant Memory-Based Systems\" (section VII), the paper's process."
        puts $fh [format "  %-6s %-22s %10s %10s %10s   %s" corner cell "no SET" "200ps SET" "500ps SET" "paper (no/200/500)"]
        foreach pc $pcorners {
            foreach cell {plumbrow__tpdice_1 plumbrow__setdice_1} {
                set row {}
                foreach p $periods { if {[lindex $p 0] eq $pc && [lindex $p 1] eq $cell} { lappend row [lindex $p 3] } }
                if {[llength $row] == 3} {
                    puts $fh [format "  %-6s %-22s %10s %10s %10s   %s ps" $pc $cell {*}$row [join [dict get $paper $cell] /]]
                }
            }
        }
    }
    puts $fh ""
    foreach l $tcount_lines { puts $fh $l }
    if {[llength $sch]} { puts $fh "\nSchematic only (no layout yet, not proven): [join $sch {, }]" }
    close $fh
    say "report: $report"
}
exit [expr {$nbad ? 1 : 0}]
