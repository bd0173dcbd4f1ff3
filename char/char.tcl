#!/usr/bin/env tclsh
# plumbrow characterizer: NLDM Liberty for one corner from the extracted R+C netlists.
#   tclsh char/char.tcl -lib build/lib -pex build/char/pex -corner tt_025C_1v80 \
#         -work build/char/tt_025C_1v80 -out lib/plumbrow__tt_025C_1v80.lib ?cell ...?
# One ngspice process per deck: an arc deck per storage cell and one for the combinational
# cells, in each of which the models are parsed once and every (slew, load) point is a transient
# of the deck's benches, changed with 'alter'; a leakage deck; per storage cell a chain of small
# constraint decks, one per bisection step (cons.tcl).  Every deck saves only the vectors its
# measurements read.  At most CHAR_JOBS decks run at a time (default: the core count).
# -cons 0 / -leak 0 leave out the constraints / the leakage (the re-simulation check's run).
# Measurement conventions (also written into the Liberty header):
#   delay 50% in -> 50% out; transition 20%-80% (slew_derate 1.0); input slew indices are
#   20-80 times, the ramp driven is slew/0.6 long (0-100%).
#   internal energy = supply energy over the switching window - C_load*V^2 (output rising)
#   - leakage*window; pin capacitance = input charge over the rising window / V.
source [file join [file dirname [info script]] charlib.tcl]
source [file join [file dirname [info script]] cons.tcl]

# Table indices: input slew (ns) and output load (pF, times the drive strength).
set slews {0.01000 0.05000 0.15000 0.40000 1.00000}
set loads {0.00050 0.00200 0.00600 0.01500 0.04000}

proc usage {} {
    puts stderr "usage: char.tcl -lib DIR -pex DIR -corner NAME -work DIR -out FILE.lib ?-libname NAME? ?-slews LIST -loads LIST? ?-cons 0|1? ?-leak 0|1? ?cell ...?"
    exit 2
}

# -cons 0: no constraint decks; -leak 0: no leakage deck (the Liberty then has no leakage
# entries): the re-simulation check reads one arc a cell and nothing else
set opt [dict create lib "" pex "" corner "" work "" out "" libname "" slews "" loads "" cons 1 leak 1]
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        set k [string range $a 1 end]
        if {![dict exists $opt $k]} usage
        dict set opt $k [lindex $argv [incr i]]
    } else { lappend cells $a }
}
foreach k {lib pex corner work out} { if {[dict get $opt $k] eq ""} usage }
foreach k {cons leak} { if {[dict get $opt $k] ni {0 1}} usage }
# -slews/-loads replace the table indices (the re-simulation check uses one off-index point)
if {[dict get $opt slews] ne ""} { set slews [lmap x [dict get $opt slews] {format %.5f $x}] }
if {[dict get $opt loads] ne ""} { set loads [lmap x [dict get $opt loads] {format %.5f $x}] }
set corner [dict get $opt corner]
lassign [char::corner $corner] modsec temp vdd
set libname [dict get $opt libname]
if {$libname eq ""} { set libname [file rootname [file tail [dict get $opt out]]] }
set cells [char::cells_of [dict get $opt lib] $cells]
set work [file normalize [dict get $opt work]]
file mkdir $work
set t_start [clock milliseconds]

# ---------------------------------------------------------------- cells and arcs
set info {}
foreach c $cells {
    set ci [char::cell_info [dict get $opt lib] $c]
    set pex [file normalize [file join [dict get $opt pex] ${c}_pex.spice]]
    if {![file readable $pex]} { char::die "$pex: extracted netlist not found (run the extraction first)" }
    dict set ci pex $pex
    dict set ci pexports [char::subckt_ports $pex $c]
    dict set info $c $ci
}

# Arc testbenches: list of dicts {cell out pin sense sides kind}
#   kind comb:  pin driven by the global stimulus, sides static
#   kind clkq:  storage cell, enable/clock edge launches Q (own PWL sources), qinit 0/1
#   kind mcomb: multi-path latch, every data pin driven together (complement pins from the
#               inverted stimulus), every enable on; all outputs measured in the one bench
#   kind mclkq: multi-path storage cell, every enable/clock pin driven together, qinit 0/1
set arcs {}
foreach c $cells {
    set ci [dict get $info $c]
    if {[dict exists $ci seq multi]} {
        set sq [dict get $ci seq]
        if {[dict get $sq kind] eq "latch"} {
            lappend arcs [dict create cell $c kind mcomb pins [dict get $sq data] outs [dict get $ci outputs]]
        }
        foreach q {0 1} {
            lappend arcs [dict create cell $c kind mclkq qinit $q pins [dict get $sq enable] outs [dict get $ci outputs]]
        }
        continue
    }
    switch -- [dict get $ci class] {
        comb {
            foreach o [dict get $ci outputs] {
                foreach p [dict get $ci inputs] {
                    set s [char::sensitize $ci $o $p]
                    if {$s eq ""} continue
                    lappend arcs [dict create cell $c out $o pin $p sense [lindex $s 0] sides [lindex $s 1] kind comb]
                }
            }
        }
        latch {
            set en [dict get $ci seq enable]
            set o [lindex [dict get $ci outputs] 0]
            # D -> Q while transparent
            set act [expr {$en eq "GATE" ? 1 : 0}]
            lappend arcs [dict create cell $c out $o pin D sense positive_unate sides [list $en $act] kind comb]
            foreach q {0 1} {
                lappend arcs [dict create cell $c out $o pin $en sense [expr {$act ? "rising_edge" : "falling_edge"}] \
                                  sides {} kind clkq qinit $q]
            }
        }
        ff {
            # rising CLK launches Q towards D (written before the edge)
            set o [lindex [dict get $ci outputs] 0]
            foreach q {0 1} {
                lappend arcs [dict create cell $c out $o pin [dict get $ci seq enable] sense rising_edge sides {} kind clkq qinit $q]
            }
        }
    }
}

# ---------------------------------------------------------------- deck
set t0 1.0e-9          ;# first measured edge; the time before it writes the storage state
proc combo_times {slew load} {
    global t0
    set ramp [expr {$slew / 0.6 * 1e-9}]
    # settle: ramp plus a margin that grows with the load (RC of a 1x driver ~ 10 kohm at ss)
    set settle [expr {$ramp + 1.0e-9 + $load * 1e-12 * 40e3}]
    set tf [expr {$t0 + $ramp + $settle}]
    set tend [expr {$tf + $ramp + $settle}]
    return [list $ramp $tf $tend]
}

set vh [expr {$vdd / 2.0}]; set v2 [expr {$vdd * 0.2}]; set v8 [expr {$vdd * 0.8}]
# deck header: models, options and the extracted netlists of the cells cs.
# KLU: the R+C networks make the sparse solve dominate (tpdice_1: 2x faster than Sparse 1.3)
proc deck_header {cs} {
    global corner modsec temp info work
    set d [list "* plumbrow characterization deck, corner $corner (generated by char/char.tcl)" \
               [char::models_line $work $modsec] ".temp $temp" ".options method=gear klu"]
    foreach c $cs { lappend d ".include \"[dict get $info $c pex]\"" }
    return $d
}

# node map for a cell instance: power pins, then signal pins by name
proc pinmap {ci vp extra} {
    set m [dict create VPWR $vp VPB $vp VGND 0 VNB 0]
    return [dict merge $m $extra]
}

# the complement of the stimulus, for data pins that carry !D in normal use
# multi-path bench: own supply, one ammeter per driven pin, every output loaded
proc multi_bench {k a ci vdd} {
    set c [dict get $a cell]; set sq [dict get $ci seq]
    set m {}
    set d [list "Vp$k vp$k 0 $vdd"]
    foreach o [dict get $a outs] { dict set m $o out${k}_$o; lappend d "Cl${k}_$o out${k}_$o 0 1f" }
    if {[dict get $a kind] eq "mcomb"} {
        foreach p [dict get $a pins] {
            lappend d "Vi${k}_$p [expr {$p in [dict get $sq dinv] ? "stimn" : "stim"}] in${k}_$p 0"
            dict set m $p in${k}_$p
        }
        foreach e [dict get $sq enable] { dict set m $e hi }
    } else {
        lappend d "Ven$k en$k 0 pwl(0 0 1n 0)"
        foreach p [dict get $a pins] { lappend d "Vi${k}_$p en$k in${k}_$p 0"; dict set m $p in${k}_$p }
        lappend d "Vd$k dd$k 0 [expr {[dict get $a qinit] ? $vdd : 0}]"
        lappend d "Edn$k ddn$k 0 hi dd$k 1"
        foreach p [dict get $sq data] {
            lappend d "Vd${k}_$p [expr {$p in [dict get $sq dinv] ? "ddn$k" : "dd$k"}] id${k}_$p 0"
            dict set m $p id${k}_$p
        }
    }
    lappend d [char::instance X$k [dict get $ci pexports] $c [pinmap $ci vp$k $m] [dict get $ci pex]]
    return $d
}
# leakage testbenches, in their own deck run next to the arc deck (a second core):
# every input state of every cell; ties, taps, fills, decaps have one state.
# Storage cells: the enable is pulsed active first so the stored value equals D.
set ld [deck_header $cells]
lappend ld "Vhi hi 0 $vdd"
set leaks {}
set tranleak {}
set j 0
foreach c $cells {
    set ci [dict get $info $c]
    set ins [dict get $ci inputs]
    set en ""
    if {[dict get $ci seq] ne ""} { set en [dict get $ci seq enable] }
    # input states: every vector; a multi-path cell only its normal-use ones (paths together:
    # data 0/1 (complement pins the opposite) x enables 0/1)
    set states {}
    if {[dict exists $ci seq multi]} {
        foreach {dv ev} {0 0 1 0 0 1 1 1} {
            set state {}
            foreach p $ins {
                if {$p in $en} { dict set state $p $ev } else { dict set state $p [expr {$dv ^ ($p in [dict get $ci seq dinv])}] }
            }
            lappend states $state
        }
    } else {
        for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
            set state {}; set b 0
            foreach p $ins { dict set state $p [expr {($v >> $b) & 1}]; incr b }
            lappend states $state
        }
    }
    foreach state $states {
        set m {}
        dict for {p x} $state { dict set m $p [expr {$x ? "hi" : "0"}] }
        if {$en ne ""} {
            # storage: write D with an enable pulse, then hold (DC op finds a false
            # crowbar state of the hold loop; the transient holds the written value)
            # (multi-path: every enable/clock is active high and driven by the one source)
            set act [expr {[lindex $en 0] ni {GATE_N CLK_N} ? 1 : 0}]
            set fin [dict get $state [lindex $en 0]]
            set va [expr {$act ? $vdd : 0}]; set vi [expr {$act ? 0 : $vdd}]; set vf [expr {$fin ? $vdd : 0}]
            lappend ld "Vle$j le$j 0 pwl(0 $vi 0.2n $vi 0.25n $va 0.6n $va 0.65n $vf)"
            foreach e $en { dict set m $e le$j }
            lappend tranleak $j
        }
        foreach o [dict get $ci outputs] { dict set m $o lk${j}_$o }
        lappend ld "Vl$j vl$j 0 $vdd"
        lappend ld [char::instance XL$j [dict get $ci pexports] $c [pinmap $ci vl$j $m] [dict get $ci pex]]
        lappend leaks [list $c $state]
        incr j
    }
}
lappend ld ".control" "set noaskquit"
# only the supply currents are read (one save line per ten states)
set sv {}
for {set j 0} {$j < [llength $leaks]} {incr j} {
    lappend sv i(vl$j)
    if {[llength $sv] == 10 || $j == [llength $leaks] - 1} { lappend ld "save $sv"; set sv {} }
}
lappend ld "op"
for {set j 0} {$j < [llength $leaks]} {incr j} {
    if {$j in $tranleak} continue
    lappend ld "let lk$j = -i(vl$j)"
    lappend ld "echo LEAK $j \$&lk$j"
}
if {[llength $tranleak]} {
    # storage cells: mean supply current 9-10 ns after the write (an upper bound: still decaying)
    lappend ld "tran 20p 10n"
    foreach j $tranleak {
        lappend ld "meas tran lk$j avg i(vl$j) from=9n to=10n"
        lappend ld "let lk$j = -lk$j"
        lappend ld "echo LEAK $j \$&lk$j"
    }
}
lappend ld "echo CHAR_NGSPICE_DONE" "quit" ".endc" ".end"

# measurements of a multi-path bench: per output delay/transition in window 1 (data or
# enable rising) and window 2 (data falling; nothing switches for mclkq), the bench supply
# energy per window, and the input charge of every driven pin over the window it rises in
# .meas lines of one arc n: delay/slew of the first output edge e1 after the rising
# stimulus src (from td on), and of the second edge e2 after its fall ("none": 0).
proc arc_meas {n src vh v2 v8 td e1 e2} {
    set d {}
    lappend d "meas tran d1_$n trig $src val=$vh td=$td rise=1 targ v(out$n) val=$vh td=$td $e1=1"
    lappend d "meas tran s1_$n trig v(out$n) val=[expr {$e1 eq "rise" ? $v2 : $v8}] td=$td $e1=1 targ v(out$n) val=[expr {$e1 eq "rise" ? $v8 : $v2}] td=$td $e1=1"
    if {$e2 ne "none"} {
        lappend d "meas tran d2_$n trig $src val=$vh fall=1 targ v(out$n) val=$vh $e2=1"
        lappend d "meas tran s2_$n trig v(out$n) val=[expr {$e2 eq "rise" ? $v2 : $v8}] $e2=1 targ v(out$n) val=[expr {$e2 eq "rise" ? $v8 : $v2}] $e2=1"
    } else {
        lappend d "let d2_$n = 0" "let s2_$n = 0"
    }
    return $d
}

proc multi_meas {k a ci si li tf tend} {
    global t0 vh v2 v8
    set sq [dict get $ci seq]
    set d {}
    set td [format %.4e [expr {$t0 - 0.1e-9}]]
    set src [expr {[dict get $a kind] eq "mcomb" ? "v(stim)" : "v(en$k)"}]
    foreach o [dict get $a outs] {
        set inv [expr {$o in [dict get $sq qinv]}]
        if {[dict get $a kind] eq "mcomb"} {
            set e1 [expr {$inv ? "fall" : "rise"}]; set e2 [expr {$inv ? "rise" : "fall"}]
        } else {
            set e1 [expr {[dict get $a qinit] != $inv ? "rise" : "fall"}]; set e2 none
        }
        set n "${k}_$o"
        lappend d {*}[arc_meas $n $src $vh $v2 $v8 $td $e1 $e2]
        lappend d "echo MARC $k $o $si $li \$&d1_$n \$&s1_$n \$&d2_$n \$&s2_$n"
    }
    lappend d "meas tran e1_$k integ i(vp$k) from=$t0 to=$tf"
    lappend d "meas tran e2_$k integ i(vp$k) from=$tf to=$tend"
    lappend d "meas tran i1_$k find i(vp$k) at=[format %.4e [expr {$tf - 2e-12}]]"
    lappend d "meas tran i2_$k find i(vp$k) at=[format %.4e [expr {$tend - 2e-12}]]"
    lappend d "echo MPOW $k $si $li \$&e1_$k \$&e2_$k \$&i1_$k \$&i2_$k"
    foreach p [dict get $a pins] {
        # a complement pin rises in window 2
        if {$p in [dict get $sq dinv]} { set w "from=$tf to=$tend" } else { set w "from=$t0 to=$tf" }
        lappend d "meas tran q_${k}_$p integ i(vi${k}_$p) $w"
        lappend d "echo MPIN $k $p $si $li \$&q_${k}_$p"
    }
    if {[dict get $a kind] eq "mclkq"} {
        # data step at 0.5 ns (towards qinit): pins rising in it give their charge
        foreach p [dict get $sq data] {
            lappend d "meas tran qd_${k}_$p integ i(vd${k}_$p) from=0.45n to=0.95n"
            lappend d "echo MDCHG $k $p $si $li \$&qd_${k}_$p"
        }
    }
    return $d
}

# `save` lines of the arc benches ks: the vectors their measurements read (arc_meas, multi_meas
# and the energy/charge lines of the arc deck), one line per bench
proc arc_saves {ks} {
    global arcs info
    set d {}
    if {[llength [lmap k $ks {expr {[dict get [lindex $arcs $k] kind] in {comb mcomb} ? 1 : [continue]}}]]} { lappend d "save v(stim)" }
    foreach k $ks {
        set a [lindex $arcs $k]
        set sv [list i(vp$k)]
        switch -- [dict get $a kind] {
            comb { lappend sv v(out$k) i(vi$k) }
            clkq { lappend sv v(in$k) v(out$k) i(vi$k) i(vd$k) }
            mcomb - mclkq {
                if {[dict get $a kind] eq "mclkq"} { lappend sv v(en$k) }
                foreach o [dict get $a outs] { lappend sv v(out${k}_$o) }
                foreach p [dict get $a pins] { lappend sv i(vi${k}_$p) }
                if {[dict get $a kind] eq "mclkq"} {
                    foreach p [dict get [dict get $info [dict get $a cell]] seq data] { lappend sv i(vd${k}_$p) }
                }
            }
        }
        lappend d "save $sv"
    }
    return $d
}

# Arc decks: one per storage cell and one for the combinational cells.  A shared transient
# steps at the pace of its stiffest circuit (the multi-path latches' R+C rings), so the cells
# are kept apart; the decks run in parallel.  Arc numbers k stay global across the decks.
set groups [dict create]
set k 0
foreach a $arcs {
    set c [dict get $a cell]
    dict lappend groups [expr {[dict get $info $c class] in {latch ff} ? $c : "comb"}] $k
    incr k
}
set decks {}
dict for {g ks} $groups {
    set gcells [lsort -unique [lmap k $ks {dict get [lindex $arcs $k] cell}]]
    set d [deck_header $gcells]
    lappend d "Vstim stim 0 pulse(0 $vdd $t0 10p 10p 1n 10n)"
    lappend d "Vhi hi 0 $vdd"

    set need_stimn 0
    foreach c $gcells {
        set sq [dict get $info $c seq]
        if {[dict exists $sq dinv] && [llength [dict get $sq dinv]]} { set need_stimn 1 }
    }
    if {$need_stimn} { lappend d "Estimn stimn 0 hi stim 1" }
    foreach k $ks { set a [lindex $arcs $k]
        set c [dict get $a cell]; set ci [dict get $info $c]
        if {[dict get $a kind] in {mcomb mclkq}} { lappend d {*}[multi_bench $k $a $ci $vdd]; incr k; continue }
        set m [dict create [dict get $a out] out$k]
        foreach o [dict get $ci outputs] { if {$o ne [dict get $a out]} { dict set m $o nc${k}_$o } }
        lappend d "Vp$k vp$k 0 $vdd"
        if {[dict get $a kind] eq "comb"} {
            lappend d "Vi$k stim in$k 0"
            dict set m [dict get $a pin] in$k
            dict for {s v} [dict get $a sides] { dict set m $s [expr {$v ? "hi" : "0"}] }
        } else {
            # own enable and data sources; written per combo with alter
            lappend d "Vi$k en$k in$k 0"
            lappend d "Ven$k en$k 0 pwl(0 0 1n 0)"
            lappend d "Vd$k dd$k 0 [expr {[dict get $a qinit] ? $vdd : 0}]"
            dict set m [dict get $a pin] in$k
            dict set m D dd$k
        }
        lappend d [char::instance X$k [dict get $ci pexports] $c [pinmap $ci vp$k $m] [dict get $ci pex]]
        lappend d "Cl$k out$k 0 1f"
        incr k
    }
    lappend d ".control"
    lappend d "set noaskquit"
    # only the vectors the measurements below read (every node of the R+C networks otherwise)
    lappend d {*}[arc_saves $ks]
    set si 0
    foreach slew $slews {
        set li 0
        foreach load $loads {
            lassign [combo_times $slew $load] ramp tf tend
            set w [expr {$tf - $t0 - $ramp}]
            lappend d "alter @vstim\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp $w 1 \]"
            set k 0
            foreach k $ks { set a [lindex $arcs $k]
                set c [dict get $a cell]
                set cl [expr {$load * [dict get $info $c drive] * 1e-12}]
                if {[dict get $a kind] in {mcomb mclkq}} {
                    foreach o [dict get $a outs] { lappend d "alter cl${k}_$o = $cl" }
                } else {
                    lappend d "alter cl$k = $cl"
                }
                if {[dict get $a kind] in {clkq mclkq}} {
                    # write the opposite of qinit before t0 (fast enable pulse), then set D = qinit
                    set q [dict get $a qinit]
                    set dv [expr {$q ? 0 : $vdd}]; set dq [expr {$q ? $vdd : 0}]
                    lappend d "alter @vd$k\[pwl\] = \[ 0 $dv 0.5n $dv 0.52n $dq \]"
                    lappend d "alter @ven$k\[pwl\] = \[ 0 0 0.1n 0 0.12n $vdd 0.4n $vdd 0.42n 0 $t0 0 [expr {$t0+$ramp}] $vdd $tf $vdd [expr {$tf+$ramp}] 0 \]"
                }
                incr k
            }
            # step limit from the fastest edge: the input ramp or the expected output transition
            set tmax [expr {max(1e-12, min(20e-12, min($ramp, 20e-12 + $load * 1e-12 * 8e3) / 8.0))}]
            lappend d "tran [expr {$tmax}] $tend 0 $tmax"
            set k 0
            foreach k $ks { set a [lindex $arcs $k]
                if {[dict get $a kind] in {mcomb mclkq}} {
                    lappend d {*}[multi_meas $k $a [dict get $info [dict get $a cell]] $si $li $tf $tend]
                    incr k; continue
                }
                set sense [dict get $a sense]
                set src [expr {[dict get $a kind] eq "comb" ? "v(stim)" : "v(in$k)"}]
                # edge of the output in window 1 (input rising) and window 2 (input falling)
                switch -- $sense {
                    positive_unate - rising_edge { set e1 rise; set e2 fall }
                    negative_unate - falling_edge { set e1 fall; set e2 rise }
                    non_unate { set e1 rise; set e2 fall }
                }
                if {[dict get $a kind] eq "clkq"} {
                    # enable edge launches Q towards qinit; nothing switches in window 2
                    set e1 [expr {[dict get $a qinit] ? "rise" : "fall"}]
                    set e2 none
                }
                set td [format %.4e [expr {$t0 - 0.1e-9}]]
                set t1 [format %.4e [expr {$tf - 2e-12}]]
                set t2 [format %.4e [expr {$tend - 2e-12}]]
                lappend d {*}[arc_meas $k $src $vh $v2 $v8 $td $e1 $e2]
                lappend d "meas tran e1_$k integ i(vp$k) from=$t0 to=$tf"
                lappend d "meas tran e2_$k integ i(vp$k) from=$tf to=$tend"
                lappend d "meas tran i1_$k find i(vp$k) at=$t1"
                lappend d "meas tran i2_$k find i(vp$k) at=$t2"
                lappend d "meas tran q1_$k integ i(vi$k) from=$t0 to=$tf"
                if {[dict get $a kind] eq "clkq"} {
                    lappend d "meas tran qd_$k integ i(vd$k) from=0.45n to=0.95n"
                    lappend d "echo DCHG $k $si $li \$&qd_$k"
                }
                lappend d "echo ARC $k $si $li \$&d1_$k \$&s1_$k \$&d2_$k \$&s2_$k \$&e1_$k \$&e2_$k \$&i1_$k \$&i2_$k \$&q1_$k"
                incr k
            }
            lappend d "echo COMBO_DONE $si $li"
            lappend d "destroy all"
            incr li
        }
        incr si
    }
    lappend d "echo CHAR_NGSPICE_DONE"
    lappend d "quit"
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $work char_${corner}_$g.spice]
    char::writefile $deck "[join $d \n]\n"
    lappend decks $deck [file join $work char_${corner}_$g.log]
}
set ldeck [file join $work leak_$corner.spice]
set llog [file join $work leak_$corner.log]
if {[dict get $opt leak]} {
    char::writefile $ldeck "[join $ld \n]\n"
    set leakwhat "[llength $leaks] leakage states"
} else {
    set leakwhat "leakage not simulated (-leak 0)"
}
puts "char: $corner: [llength $cells] cells, [llength $arcs] arc testbenches, $leakwhat, [expr {[llength $slews]*[llength $loads]}] points; ngspice running ..."
set t_sim [clock milliseconds]
# storage constraints (cons.tcl): every test of a storage cell bisected on the 0.01 ns grid; per
# cell a chain of small decks, one per step, each with one instance per test still open.  A
# cell's next step is queued (at the front of the pool) when its last one ends, so the chains
# run beside the arc and leakage decks and none waits for another cell.
set cons {}
set ctests {}
if {[dict get $opt cons]} {
    foreach c $cells {
        if {[dict get $info $c class] ni {ff latch}} continue
        foreach t [cons::tests [dict get $info $c class]] { lappend ctests [list $c $t] }
    }
}
set rc_ramp [expr {[lindex $slews [expr {[llength $slews] / 2}]] / 0.6 * 1e-9}]
set rm_ramp [expr {[lindex $slews [expr {min(1, [llength $slews] - 1)}]] / 0.6 * 1e-9}]
set simruns $decks
if {[dict get $opt leak]} { lappend simruns $ldeck $llog }
set runs $simruns
# the text of a deck's log; an error (not an exit: the pool's callbacks) if it did not run to its end
proc log_text {log} {
    if {[catch {open $log} fh]} { error "$log: ngspice log not found" }
    set t [read $fh]; close $fh
    if {[string first CHAR_NGSPICE_DONE $t] < 0} { error "$log: ngspice did not run to its end" }
    return $t
}
# the logs of decks (deck log ...) as one text; each must have run to its end
proc read_logs {pairs} {
    set text ""
    foreach {deck log} $pairs {
        if {[catch {log_text $log} t]} { char::die $t }
        append text $t \n
    }
    return $text
}
# bisection of test k (its index in ctests): cstate k -> {lo hi} (cons::start), crefd k -> the
# reference CLK->Q delay (s) from the first step
set cstate {}; set crefd {}
set cdecks {}; set ctran 0
# the deck of step s of cell c, its open tests ks each at its next grid index; returns
# {deck log command} for the pool
proc cons_step {c s ks} {
    global ctests cstate work corner info vdd rc_ramp rm_ramp cdecks ctran
    set tests [lmap k $ks {lindex $ctests $k}]
    # step 0: the top of the range (the state's hi)
    set is [lmap k $ks {expr {$s == 0 ? [lindex [dict get $cstate $k] 1] : [cons::next [dict get $cstate $k]]}}]
    set offs [lmap t $tests i $is {cons::offset [lindex $t 1] $i}]
    set f [file join $work cons_${corner}_${c}_$s]
    char::writefile $f.spice [cons::deck [deck_header [list $c]] $info $tests $offs $ks $vdd $rc_ramp $rm_ramp]
    lappend cdecks $f.spice
    incr ctran [llength $ks]
    return [list $f.spice $f.log [list cons_step_ended $c $s $ks $is]]
}
# a step ended: the verdict of each test at its offset narrows its interval; the tests still open
# go into the cell's next step
proc cons_step_ended {c s ks is log} {
    global ctests cstate crefd info vdd corner opt
    set r [cons::parse [log_text $log]]
    set tests [lmap k $ks {lindex $ctests $k}]
    if {$s == 0} {
        # the top of every range (data earliest, widest pulse): the reference CLK->Q delay
        foreach k $ks {
            set tq ""
            if {[dict exists $r $k]} { set tq [lindex [dict get $r $k] 1] }
            dict set crefd $k [expr {$tq eq "" ? 0 : $tq - $cons::tc}]
        }
    }
    set offs [lmap t $tests i $is {cons::offset [lindex $t 1] $i}]
    set ok [cons::verdicts $info $tests $offs $ks $r $vdd [lmap k $ks {dict get $crefd $k}]]
    set open {}
    foreach k $ks t $tests i $is off $offs pass $ok {
        if {$s == 0 && !$pass} { error "[file join [dict get $opt lib] $c]: [lindex $t 1] never passes up to $off ns at $corner" }
        if {$s > 0} { dict set cstate $k [cons::update [dict get $cstate $k] $i $pass] }
        if {[cons::next [dict get $cstate $k]] ne ""} { lappend open $k }
    }
    if {[llength $open]} { char::pool_add {*}[cons_step $c [expr {$s + 1}] $open] front }
}
# deck/log pairs ordered heaviest first: constraint decks before the others, then by the
# bytes of the extracted netlists the deck includes
proc by_weight {pairs} {
    set w {}
    foreach {deck log} $pairs {
        set bytes 0
        foreach {- f} [regexp -all -inline -line {^\.include "([^"]+)"} [char::readfile $deck]] { incr bytes [file size $f] }
        lappend w [list [string match cons* [file tail $deck]] $bytes $deck $log]
    }
    set out {}
    foreach e [lsort -integer -decreasing -index 0 [lsort -integer -decreasing -index 1 $w]] { lappend out [lindex $e 2] [lindex $e 3] }
    return $out
}
set then {}
for {set k 0} {$k < [llength $ctests]} {incr k} { dict set cstate $k [cons::start [lindex $ctests $k 1]] }
foreach c [lsort -unique [lmap t $ctests {lindex $t 0}]] {
    lassign [cons_step $c 0 [lsearch -all -exact -index 0 $ctests $c]] deck log cmd
    lappend runs $deck $log
    dict set then $deck $cmd
}
if {[llength $ctests]} {
    puts "char: $corner: constraints, [llength $ctests] tests by bisection on a $cons::step ns grid"
}
# longest first (the pool's last deck sets the end): the first constraint steps (each cell's
# chain follows), then the arc decks by the size of the netlists they include, the leakage deck
char::pool_start "char $corner ([file tail $work])"
foreach {deck log} [by_weight $runs] {
    char::pool_add $deck $log [expr {[dict exists $then $deck] ? [dict get $then $deck] : ""}]
}
char::pool_wait
if {[llength $ctests]} {
    for {set k 0} {$k < [llength $ctests]} {incr k} {
        lassign [lindex $ctests $k] c test
        dict set cons $c $test [cons::offset $test [lindex [dict get $cstate $k] 1]]
    }
    dict for {c v} $cons { puts "char: $corner: $c constraints (ns): $v" }
}
set text [read_logs $simruns]
set sim_s [expr {([clock milliseconds] - $t_sim) / 1000.0}]

# ---------------------------------------------------------------- results
set res {}
set nbad 0
foreach line [split $text \n] {
    if {[regexp {^LEAK (\d+) (\S+)$} $line -> j v]} { dict set res leak $j $v }
    if {[regexp {^DCHG (\d+) (\d+) (\d+) (\S+)$} $line -> k si li v]} { dict set res dchg $k $si $li $v }
    # multi-path benches: MARC k out si li d1 s1 d2 s2 / MPOW k si li e1 e2 i1 i2 / MPIN, MDCHG k pin si li q
    if {[regexp {^(MARC|MPIN|MDCHG) (\d+) (\S+) (\d+) (\d+) (.*)$} $line -> kind k x si li vals] ||
        [regexp {^(MPOW) (\d+)() (\d+) (\d+) (.*)$} $line -> kind k x si li vals]} {
        set nv [dict get {MARC 4 MPOW 4 MPIN 1 MDCHG 1} $kind]
        if {[llength $vals] != $nv || [llength [lmap v $vals {expr {[string is double -strict $v] ? $v : [continue]}}]] != $nv} {
            set a [lindex $arcs $k]
            puts "char: $corner: FAIL [dict get $a cell] [dict get $a kind] $kind $x at slew [lindex $slews $si] load [lindex $loads $li]: measurement failed ($vals)"
            incr nbad; continue
        }
        dict set res [string tolower $kind] $k $x $si $li $vals
    }
    if {[regexp {^ARC (\d+) (\d+) (\d+) (.*)$} $line -> k si li vals]} {
        if {[llength $vals] != 9 || ![string is double -strict [lindex $vals 0]]} {
            set a [lindex $arcs $k]
            puts "char: $corner: FAIL [dict get $a cell] [dict get $a pin]->[dict get $a out] at slew [lindex $slews $si] load [lindex $loads $li]: measurement failed ($vals)"
            incr nbad; continue
        }
        foreach v $vals { if {![string is double -strict $v]} { incr nbad; puts "char: bad number '$v' in: $line"; continue } }
        dict set res arc $k $si $li $vals
    }
}
if {$nbad} { char::die "[file join $work char_$corner]_*.log: $nbad measurements failed" }

# ---------------------------------------------------------------- Liberty
proc f5 {x} { return [format %.5f $x] }
proc f6 {x} { return [format %.6f $x] }
proc qlist {l} { return "\"[join $l {, }]\"" }
proc table {ind name tpl rows} {
    set s "$ind$name (\"$tpl\") \{\n$ind    values ("
    set r {}
    foreach row $rows { lappend r "\"[join $row {, }]\"" }
    append s "[join $r ", \\\n$ind            "]);\n$ind\}\n"
    return $s
}
# per-arc tables: kind in {d1 s1 d2 s2 p1 p2}; values in ns / pJ
proc arc_tables {k drive} {
    global res slews loads vdd
    set t {}
    foreach key {d1 s1 d2 s2 p1 p2} { dict set t $key {} }
    for {set si 0} {$si < [llength $slews]} {incr si} {
        set r {}
        foreach key {d1 s1 d2 s2 p1 p2} { set row($key) {} }
        for {set li 0} {$li < [llength $loads]} {incr li} {
            lassign [combo_times [lindex $slews $si] [lindex $loads $li]] ramp tf tend
            global t0
            lassign [dict get $res arc $k $si $li] d1 s1 d2 s2 e1 e2 i1 i2 q1
            set cl [expr {[lindex $loads $li] * $drive * 1e-12}]
            lappend row(d1) [f5 [expr {$d1 * 1e9}]]
            lappend row(s1) [f5 [expr {$s1 * 1e9}]]
            lappend row(d2) [f5 [expr {$d2 * 1e9}]]
            lappend row(s2) [f5 [expr {$s2 * 1e9}]]
            # supply energy (J) minus leakage; pJ
            set E1 [expr {-$vdd * ($e1 - $i1 * ($tf - $t0))}]
            set E2 [expr {-$vdd * ($e2 - $i2 * ($tend - $tf))}]
            lappend row(p1) $E1
            lappend row(p2) $E2
        }
        foreach key {d1 s1 d2 s2 p1 p2} { dict lappend t $key $row($key) }
    }
    return $t
}

set L {}
append L "/* plumbrow standard cells, corner $corner: generated by char/char.tcl from the magic R+C\n"
append L "   extraction; ngspice with \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section $modsec, $temp C, $vdd V.\n"
append L "   internal_power: supply energy of the switching window minus C_load*V^2 (rising output)\n"
append L "   and minus leakage; pin capacitance from the input charge of a rising ramp."
# a partial run (the re-simulation check's) says so; a full characterization has no such line
set partial [lmap k {slews loads cons leak} {expr {[dict get $opt $k] ni {"" 1} ? "-$k [dict get $opt $k]" : [continue]}}]
if {[llength $partial]} { append L "\n   Partial run ([join $partial { }]): the tables at these indices only, not a library for use." }
append L " */\n"
append L "library (\"$libname\") \{\n"
append L "    technology (\"cmos\");\n"
append L "    delay_model : \"table_lookup\";\n"
append L "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
append L "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n"
append L "    capacitive_load_unit (1.0, \"pf\");\n"
append L "    nom_process : 1.0;\n    nom_temperature : [f5 $temp];\n    nom_voltage : [f5 $vdd];\n"
foreach e {rise fall} {
    append L "    input_threshold_pct_$e : 50.0;\n    output_threshold_pct_$e : 50.0;\n"
    append L "    slew_lower_threshold_pct_$e : 20.0;\n    slew_upper_threshold_pct_$e : 80.0;\n"
}
append L "    slew_derate_from_library : 1.0;\n"
append L "    default_max_transition : [f5 [lindex $slews end]];\n"
append L "    default_input_pin_cap : 0.0;\n    default_output_pin_cap : 0.0;\n    default_inout_pin_cap : 0.0;\n"
append L "    default_cell_leakage_power : 0.0;\n    default_leakage_power_density : 0.0;\n    default_fanout_load : 1.0;\n"
append L "    operating_conditions (\"$corner\") \{\n        process : 1.0;\n        temperature : [f5 $temp];\n        voltage : [f5 $vdd];\n    \}\n"
append L "    default_operating_conditions : \"$corner\";\n"
append L "    voltage_map (\"VPWR\", [f5 $vdd]);\n    voltage_map (\"VPB\", [f5 $vdd]);\n"
append L "    voltage_map (\"VGND\", 0.0);\n    voltage_map (\"VNB\", 0.0);\n"
set drives [lsort -integer -unique [lmap c $cells {dict get $info $c drive}]]
foreach dr $drives {
    set li [lmap x $loads {f5 [expr {$x * $dr}]}]
    append L "    lu_table_template (\"delay_x$dr\") \{\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n"
    append L "        index_1 ([qlist $slews]);\n        index_2 ([qlist $li]);\n    \}\n"
    append L "    power_lut_template (\"power_x$dr\") \{\n        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;\n"
    append L "        index_1 ([qlist $slews]);\n        index_2 ([qlist $li]);\n    \}\n"
}

# Liberty body of a multi-path storage cell after its pg pins: the latch/ff group, inputs
# (capacitance, clock, min pulse width, setup/hold of every data pin to every enable/clock),
# outputs (every data pin -> every output for a latch, every enable/clock -> every output),
# all from the benches that drive the paths together (one table set per bench and output).
# Internal energy of a bench window: supply energy minus leakage minus C*V^2 of the outputs
# rising in it, shared evenly by the arcs that window triggers (driven pins x outputs), so a
# tied toggle sums to the measured energy.
proc multi_liberty {c ci mine} {
    global res arcs slews loads vdd cons t0
    set sq [dict get $ci seq]; set class [dict get $sq kind]; set dr [dict get $ci drive]
    set outs [dict get $ci outputs]; set ens [dict get $sq enable]; set dats [dict get $sq data]
    set mid [expr {[llength $slews] / 2}]
    set bench {}
    foreach a $mine {
        set arc [lindex $arcs $a]
        if {[dict get $arc kind] eq "mcomb"} { dict set bench comb $a } else { dict set bench q[dict get $arc qinit] $a }
    }
    # 5x5 tables of bench a: delay/transition of output o (field 0..3 = d1 s1 d2 s2) in ns
    proc mtab {a o f} {
        global res slews loads
        set rows {}
        for {set si 0} {$si < [llength $slews]} {incr si} {
            set r {}
            for {set li 0} {$li < [llength $loads]} {incr li} { lappend r [f5 [expr {[lindex [dict get $res marc $a $o $si $li] $f] * 1e9}]] }
            lappend rows $r
        }
        return $rows
    }
    # energy (pJ) table of bench a, window w (1/2), minus nrise*C*V^2, divided by nshare
    proc mpow {a w nrise nshare dr} {
        global res slews loads vdd t0
        set rows {}
        for {set si 0} {$si < [llength $slews]} {incr si} {
            set r {}
            for {set li 0} {$li < [llength $loads]} {incr li} {
                lassign [combo_times [lindex $slews $si] [lindex $loads $li]] ramp tf tend
                lassign [dict get $res mpow $a {} $si $li] e1 e2 i1 i2
                set E [expr {$w == 1 ? -$vdd * ($e1 - $i1 * ($tf - $t0)) : -$vdd * ($e2 - $i2 * ($tend - $tf))}]
                set cl [expr {[lindex $loads $li] * $dr * 1e-12}]
                lappend r [f6 [expr {($E - $nrise * $cl * $vdd * $vdd) / $nshare * 1e12}]]
            }
            lappend rows $r
        }
        return $rows
    }
    set qinv [dict get $sq qinv]; set dinv [dict get $sq dinv]
    set L ""
    if {$class eq "latch"} {
        append L "        latch (\"IQ\", \"IQN\") \{\n            enable : \"[dict get $sq enfunc]\";\n            data_in : \"[dict get $sq datafunc]\";\n        \}\n"
    } else {
        append L "        ff (\"IQ\", \"IQN\") \{\n            clocked_on : \"[dict get $sq enfunc]\";\n            next_state : \"[dict get $sq datafunc]\";\n        \}\n"
    }
    foreach p [lsort [concat $dats $ens]] {
        if {$p in $ens} {
            set caps [lmap q {0 1} {expr {abs([dict get $res mpin [dict get $bench q$q] $p $mid 0]) / $vdd * 1e12}}]
        } elseif {$class eq "latch"} {
            set caps [list [expr {abs([dict get $res mpin [dict get $bench comb] $p $mid 0]) / $vdd * 1e12}]]
        } else {
            # flip-flop data pin: the bench whose data step (towards qinit) makes this pin rise
            set q [expr {$p in $dinv ? 0 : 1}]
            set caps [list [expr {abs([dict get $res mdchg [dict get $bench q$q] $p $mid 0]) / $vdd * 1e12}]]
        }
        set cap [expr {[::tcl::mathop::+ {*}$caps] / [llength $caps]}]
        append L "        pin (\"$p\") \{\n            direction : input;\n            capacitance : [f5 $cap];\n"
        append L "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {$p in $ens} {
            append L "            clock : true;\n"
            foreach hl {high low} {
                if {[dict exists $cons $c mpw_$hl]} { append L "            min_pulse_width_$hl : [f5 [dict get $cons $c mpw_$hl]];\n" }
            }
        } elseif {[dict exists $cons $c setup_rise]} {
            # measured with the data of every path moving together; a complement pin rises
            # when the data falls
            set edge [expr {$class eq "ff" ? "rising" : "falling"}]
            set rf [expr {$p in $dinv ? {rise fall fall rise} : {rise rise fall fall}}]
            foreach e $ens {
                foreach kind {setup hold} {
                    append L "            timing () \{\n                related_pin : \"$e\";\n                timing_type : ${kind}_$edge;\n"
                    foreach {lib meas} $rf {
                        append L "                ${lib}_constraint (\"scalar\") \{\n                    values (\"[f5 [dict get $cons $c ${kind}_$meas]]\");\n                \}\n"
                    }
                    append L "            \}\n"
                }
            }
        }
        append L "        \}\n"
    }
    set ind "                "
    set tp "delay_x$dr"; set pp "power_x$dr"
    set nout [llength $outs]
    foreach o [lsort $outs] {
        set oinv [expr {$o in $qinv}]
        append L "        pin (\"$o\") \{\n            direction : output;\n            function : \"[expr {$oinv ? "IQN" : "IQ"}]\";\n"
        append L "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append L "            max_capacitance : [f5 [expr {[lindex $loads end] * $dr}]];\n"
        append L "            max_transition : [f5 [lindex $slews end]];\n"
        set rel [expr {$class eq "latch" ? [concat $dats $ens] : $ens}]
        foreach p [lsort $rel] {
            append L "            timing () \{\n                related_pin : \"$p\";\n"
            if {$p in $ens} {
                # rise tables from the bench whose write makes o rise
                set br [dict get $bench q[expr {1 - $oinv}]]; set bf [dict get $bench q$oinv]
                append L "                timing_type : rising_edge;\n"
                set cr [mtab $br $o 0]; set tr [mtab $br $o 1]; set cf [mtab $bf $o 0]; set tf [mtab $bf $o 1]
                # outputs rising in bench q: those with q != qinv
                set nr1 [llength [lmap x $outs {expr {($x in $qinv) == $oinv ? $x : [continue]}}]]
                set pr [mpow $br 1 $nr1 [expr {[llength $ens] * $nout}] $dr]
                set pf [mpow $bf 1 [expr {$nout - $nr1}] [expr {[llength $ens] * $nout}] $dr]
            } else {
                set b [dict get $bench comb]
                set pinv [expr {$p in $dinv}]
                append L "                timing_sense : [expr {$pinv == $oinv ? "positive_unate" : "negative_unate"}];\n"
                # window 1 = data rising: o rises in it unless o is a complement output
                set wr [expr {$oinv ? 2 : 1}]; set wf [expr {3 - $wr}]
                set cr [mtab $b $o [expr {$wr == 1 ? 0 : 2}]]; set tr [mtab $b $o [expr {$wr == 1 ? 1 : 3}]]
                set cf [mtab $b $o [expr {$wf == 1 ? 0 : 2}]]; set tf [mtab $b $o [expr {$wf == 1 ? 1 : 3}]]
                set nq [llength $qinv]
                # window 1 raises the true outputs, window 2 the complement ones
                set share [expr {[llength $dats] * $nout}]
                set pr [mpow $b $wr [expr {$wr == 1 ? $nout - $nq : $nq}] $share $dr]
                set pf [mpow $b $wf [expr {$wf == 1 ? $nout - $nq : $nq}] $share $dr]
            }
            append L [table $ind cell_rise $tp $cr]
            append L [table $ind rise_transition $tp $tr]
            append L [table $ind cell_fall $tp $cf]
            append L [table $ind fall_transition $tp $tf]
            append L "            \}\n"
            append L "            internal_power () \{\n                related_pin : \"$p\";\n"
            append L [table $ind rise_power $pp $pr]
            append L [table $ind fall_power $pp $pf]
            append L "            \}\n"
        }
        append L "        \}\n"
    }
    return $L
}

set leakj 0
set k 0
foreach c $cells {
    set ci [dict get $info $c]
    set class [dict get $ci class]
    set dr [dict get $ci drive]
    append L "    cell (\"$c\") \{\n"
    append L "        area : [f5 [expr {[dict get $ci w] * [dict get $ci h]}]];\n"
    switch -- $class {
        fill  { append L "        is_filler : true;\n        dont_use : true;\n" }
        tap   { append L "        is_tap : true;\n        dont_use : true;\n" }
        decap { append L "        is_decap : true;\n        dont_use : true;\n" }
    }
    # leakage: one group per input state, cell value = mean (none with -leak 0)
    set ins [dict get $ci inputs]
    set sum 0.0; set n 0; set lg ""
    foreach lk [expr {[dict get $opt leak] ? $leaks : {}}] {
        lassign $lk lc state
        if {$lc ne $c} continue
        set j [lsearch -exact $leaks $lk]
        set p [expr {[dict get $res leak $j] * $vdd * 1e9}]
        set sum [expr {$sum + $p}]; incr n
        if {[llength $ins]} {
            set w [join [lmap {pn x} $state {expr {$x ? $pn : "!$pn"}}] "&"]
            append lg "        leakage_power () \{\n            when : \"$w\";\n            value : [f5 $p];\n        \}\n"
        }
    }
    if {$n} { append L "        cell_leakage_power : [f5 [expr {$sum / $n}]];\n" }
    append L $lg
    foreach pg [lsort [dict get $ci pg]] {
        set type [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} $pg]
        append L "        pg_pin (\"$pg\") \{\n            voltage_name : \"$pg\";\n            pg_type : $type;\n        \}\n"
    }
    if {[dict exists $ci seq multi]} {
        set mine {}
        for {set a 0} {$a < [llength $arcs]} {incr a} { if {[dict get [lindex $arcs $a] cell] eq $c} { lappend mine $a } }
        append L [multi_liberty $c $ci $mine]
        append L "    \}\n"
        continue
    }
    if {$class eq "latch"} {
        set en [dict get $ci seq enable]
        set enexpr [expr {$en eq "GATE" ? "GATE" : "!GATE_N"}]
        append L "        latch (\"IQ\", \"IQN\") \{\n            enable : \"$enexpr\";\n            data_in : \"D\";\n        \}\n"
    }
    if {$class eq "ff"} {
        append L "        ff (\"IQ\", \"IQN\") \{\n            clocked_on : \"[dict get $ci seq enable]\";\n            next_state : \"D\";\n        \}\n"
    }
    # arcs of this cell
    set mine {}
    for {set a 0} {$a < [llength $arcs]} {incr a} { if {[dict get [lindex $arcs $a] cell] eq $c} { lappend mine $a } }
    foreach p [lsort $ins] {
        # pin capacitance: input charge of the rising window, at the middle slew and smallest load
        set caps {}
        foreach a $mine { if {[dict get [lindex $arcs $a] pin] eq $p} { lappend caps [expr {abs([lindex [dict get $res arc $a [expr {[llength $slews] / 2}] 0] 8]) / $vdd * 1e12}] } }
        if {![llength $caps] && [dict get $ci seq] ne "" && $p eq "D"} {
            # storage data pin without a D->Q arc (flip-flop): the charge of the D step in the clkq benches
            foreach a $mine {
                set arc [lindex $arcs $a]
                if {[dict get $arc kind] eq "clkq" && [dict get $arc qinit] == 1} {
                    lappend caps [expr {abs([dict get $res dchg $a [expr {[llength $slews] / 2}] 0]) / $vdd * 1e12}]
                }
            }
        }
        if {![llength $caps]} { char::die "$c: input $p has no arc (function does not depend on it?)" }
        set cap [expr {[::tcl::mathop::+ {*}$caps] / [llength $caps]}]
        append L "        pin (\"$p\") \{\n            direction : input;\n            capacitance : [f5 $cap];\n"
        append L "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {$class in {latch ff} && $p eq [dict get $ci seq enable]} {
            append L "            clock : true;\n"
            foreach hl {high low} {
                if {[dict exists $cons $c mpw_$hl]} { append L "            min_pulse_width_$hl : [f5 [dict get $cons $c mpw_$hl]];\n" }
            }
        }
        if {$class in {latch ff} && $p eq "D" && [dict exists $cons $c setup_rise]} {
            # constraints at one point (clock and data slew = the mid index): scalar tables
            set edge [expr {$class eq "ff" ? "rising" : "falling"}]
            foreach kind {setup hold} {
                append L "            timing () \{\n                related_pin : \"[dict get $ci seq enable]\";\n                timing_type : ${kind}_$edge;\n"
                append L "                rise_constraint (\"scalar\") \{\n                    values (\"[f5 [dict get $cons $c ${kind}_rise]]\");\n                \}\n"
                append L "                fall_constraint (\"scalar\") \{\n                    values (\"[f5 [dict get $cons $c ${kind}_fall]]\");\n                \}\n"
                append L "            \}\n"
            }
        }
        append L "        \}\n"
    }
    foreach o [lsort [dict get $ci outputs]] {
        append L "        pin (\"$o\") \{\n            direction : output;\n"
        if {$class in {latch ff}} {
            append L "            function : \"IQ\";\n"
        } else {
            append L "            function : \"[char::liberty_func [dict get $ci func $o]]\";\n"
        }
        append L "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {$class in {comb latch ff}} {
            append L "            max_capacitance : [f5 [expr {[lindex $loads end] * $dr}]];\n"
            append L "            max_transition : [f5 [lindex $slews end]];\n"
        }
        # group arcs by related pin (storage: clkq arcs of qinit 1 and 0 merge into one group)
        set bypin {}
        foreach a $mine {
            set arc [lindex $arcs $a]
            if {[dict get $arc out] ne $o} continue
            dict lappend bypin [dict get $arc pin] $a
        }
        foreach p [lsort [dict keys $bypin]] {
            set ids [dict get $bypin $p]
            set arc [lindex $arcs [lindex $ids 0]]
            set ind "                "
            set tp "delay_x$dr"; set pp "power_x$dr"
            if {[dict get $arc kind] eq "comb"} {
                set t [arc_tables [lindex $ids 0] $dr]
                set sense [dict get $arc sense]
                # window 1 = input rising; which output edge it produced depends on the sense
                if {$sense eq "negative_unate"} { set rk {d2 s2 p2}; set fk {d1 s1 p1} } else { set rk {d1 s1 p1}; set fk {d2 s2 p2} }
                set ttype ""
            } else {
                # storage enable arcs: qinit 1 gives the rise tables, qinit 0 the fall tables
                foreach a $ids { set byq([dict get [lindex $arcs $a] qinit]) $a }
                set tr [arc_tables $byq(1) $dr]; set tfl [arc_tables $byq(0) $dr]
                set t [dict create rd [dict get $tr d1] rs [dict get $tr s1] rp [dict get $tr p1] \
                           fd [dict get $tfl d1] fs [dict get $tfl s1] fp [dict get $tfl p1]]
                set sense positive_unate; set rk {rd rs rp}; set fk {fd fs fp}
                set ttype [dict get $arc sense]
            }
            append L "            timing () \{\n                related_pin : \"$p\";\n"
            if {$ttype ne ""} { append L "                timing_type : $ttype;\n" } else { append L "                timing_sense : $sense;\n" }
            append L [table $ind cell_rise $tp [dict get $t [lindex $rk 0]]]
            append L [table $ind rise_transition $tp [dict get $t [lindex $rk 1]]]
            append L [table $ind cell_fall $tp [dict get $t [lindex $fk 0]]]
            append L [table $ind fall_transition $tp [dict get $t [lindex $fk 1]]]
            append L "            \}\n"
            # internal power: rising output subtracts the load energy C*V^2
            set prise {}; set pfall {}
            for {set si 0} {$si < [llength $slews]} {incr si} {
                set r1 {}; set r2 {}
                for {set li 0} {$li < [llength $loads]} {incr li} {
                    set cl [expr {[lindex $loads $li] * $dr * 1e-12}]
                    lappend r1 [f6 [expr {([lindex [dict get $t [lindex $rk 2]] $si $li] - $cl * $vdd * $vdd) * 1e12}]]
                    lappend r2 [f6 [expr {[lindex [dict get $t [lindex $fk 2]] $si $li] * 1e12}]]
                }
                lappend prise $r1; lappend pfall $r2
            }
            append L "            internal_power () \{\n                related_pin : \"$p\";\n"
            append L [table $ind rise_power $pp $prise]
            append L [table $ind fall_power $pp $pfall]
            append L "            \}\n"
        }
        append L "        \}\n"
    }
    append L "    \}\n"
}
append L "\}\n"
char::writefile [dict get $opt out] $L
set tot [expr {([clock milliseconds] - $t_start) / 1000.0}]
# CPU of the ngspice runs by kind (the pool's record of each deck)
set cpu [list "arcs [format %.0f [char::cpu_of [dict keys $decks]]] s"]
if {[dict get $opt leak]} { lappend cpu "leakage [format %.0f [char::cpu_of [list $ldeck]]] s" }
if {[llength $ctests]} { lappend cpu "constraints [format %.0f [char::cpu_of $cdecks]] s ([llength $cdecks] decks, $ctran test transients)" }
puts "char: $corner: wrote [dict get $opt out] ([llength $cells] cells); ngspice [format %.1f $sim_s] s, total [format %.1f $tot] s; ngspice CPU: [join $cpu {, }]"
