#!/usr/bin/env tclsh
# Post-extraction measurement of the storage cells, tt, one table.
#   tclsh meas/measure.tcl ?-lib build/lib? ?-out build/meas? ?-report FILE? ?-check? ?cell ...?
# From the repo root.  Steps:
#   1. the kit reference cells sky130_fd_sc_hd__dlxtp_1 / __maj3_1 are cut out of the kit GDS
#      by KLayout (flow/stage_foreign.tcl -gds) into <out>/ref (reference only, never copied
#      into the library);
#   2. ONE Magic run extracts R+C of every measured cell (flow/pex.tcl) into <out>/pex;
#   3. ONE ngspice session (models parsed once) holds one testbench per cell; this script
#      drives it through a pipe: every bisection step is one transient in which all cells
#      advance their setup and critical-charge bisections at once (critical charge of every
#      single storage node, and of every vulnerable pair the cell's schematic declares,
#      both nodes struck together);
#   4. the table goes to -report (default reports/storage_measure.txt).
# A storage cell without a staged layout is listed as "no layout yet".
# -check: the reduced CI check (dlatch_1 only, see check_result at the end).
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow pex.tcl]
source [file join $here .. flow spiceinit.tcl]
proc die {msg} { puts stderr "measure: error: $msg"; exit 2 }
# the declared vulnerable pairs are read by the kit's own parser (::inv::f::declared_pairs)
namespace eval kit {}
proc kit::die {msg} { die $msg }
source [file join $here .. kit inv_harden.tcl]
proc readfile {f} { if {![file readable $f]} { die "$f: file not found" }; set h [open $f]; set t [read $h]; close $h; return $t }
proc writefile {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
proc elapsed {} { format %.1f [expr {([clock milliseconds] - $::t_start) / 1000.0}] }
proc say {msg} { puts "measure \[[elapsed] s\]: $msg"; flush stdout }
set t_start [clock milliseconds]

set lib build/lib; set out build/meas; set report reports/storage_measure.txt; set check 0; set want {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -lib    { set lib [lindex $argv [incr i]] }
        -out    { set out [lindex $argv [incr i]] }
        -report { set report [lindex $argv [incr i]] }
        -check  { set check 1 }
        default { if {[string match -* $a]} { die "unknown option $a" }; lappend want $a }
    }
}
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} { die "$models: model library not found" }
# ngspice is built with OpenMP; one thread is faster for these small circuits
set env(OMP_NUM_THREADS) 1

# ------------------------------------------------------------------ conditions
set vdd   1.8
set temp  25
set ramp  0.1      ;# ns, 0-100 % input ramp (10-90 % = 80 ps)
set cload 5        ;# fF on every output
set tr_q  5        ;# ps, rise time constant of the injected current
set tf_q  50       ;# ps, fall time constant
set qmin  0.1      ;# fC, critical-charge bisection range (geometric)
set qmax  100.0
set ts_lo -0.3     ;# ns, setup bisection range
set ts_hi 1.5
set n_iter 11      ;# bisection steps after the two bracket runs
set tstep 10       ;# ps, transient print step
set tmax  [expr {[info exists env(MEAS_TMAX)] ? $env(MEAS_TMAX) : 10}]  ;# ps, largest time step

# ------------------------------------------------------------------ cells
# kind latch: enables active high; ff: rising-edge clocks; comb: combinational.
# data/out: pin -> polarity (+ carries D's value, - its complement).
# latches: storage nodes with polarity; for ff the first latch is the master (holds while
# the clock is 1), the second the slave (holds while it is 0).
# paper: latch transistor count in \[SET\] Table IV, where the cell has one.
set spec [dict create]
dict set spec plumbrow__dlatch_1   {kind latch en {GATE} data {D +} out {Q +} latches {{M + MB -}} paper -}
dict set spec plumbrow__dff_1      {kind ff en {CLK} data {D +} out {Q +} latches {{M + MB -} {S - SB +}} paper -}
dict set spec plumbrow__maj3_1     {kind comb in {A B C} out {X +} paper -}
dict set spec plumbrow__dice_1     {kind latch en {GATE} data {D +} out {Q +} latches {{X0 + X1 - X2 + X3 -}} paper -}
dict set spec plumbrow__setdice_1  {kind latch en {GATEA GATEB} data {DA + DB +} out {QA + QB +} latches {{X0 + X1 - X2 + X3 -}} paper 12}
dict set spec plumbrow__diffdice_1 {kind latch en {GATE0 GATE1 GATE2 GATE3} data {D0 + D1 - D2 + D3 -} out {Q0 + Q1 - Q2 + Q3 -} latches {{X0 - X1 + X2 - X3 +}} paper 16}
dict set spec plumbrow__tpdice_1   {kind latch en {GATEA GATEB GATEC} data {DA + DB + DC +} out {QA + QB + QC +} latches {{n0 + n1 - n2 + n3 - n4 + n5 -}} paper 24}
dict set spec plumbrow__tpdiceff_1 {kind ff en {CLKA CLKB CLKC} data {DA + DB + DC +} out {QA + QB + QC +} latches {{m0 + m1 - m2 + m3 - m4 + m5 -} {s0 + s1 - s2 + s3 - s4 + s5 -}} paper {2x24}}
# kit reference cells; their storage nodes have no labels, so they carry Magic's
# coordinate names (a_560_47# = the latch node written from D, a_713_21# = its inverse)
dict set spec sky130_fd_sc_hd__dlxtp_1 {kind latch en {GATE} data {D +} out {Q +} latches {{a_560_47# + a_713_21# -}} paper - ref 1}
dict set spec sky130_fd_sc_hd__maj3_1  {kind comb in {A B C} out {X +} paper - ref 1}

# the CI check: one small cell, report kept in build/
if {$check} { set want {plumbrow__dlatch_1}; if {$report eq "reports/storage_measure.txt"} { set report [file join $out check.txt] } }
if {![llength $want]} { set want [dict keys $spec] }
foreach c $want { if {![dict exists $spec $c]} { die "unknown cell '$c' (known: [dict keys $spec])" } }

# which cells have a layout: ours from the staged library, the references from the kit GDS
set cells {}; set nolayout {}
set refcells {}
foreach c $want {
    if {[dict exists $spec $c ref]} { lappend refcells $c; lappend cells $c; continue }
    set mag [file join $lib $c $c.mag]
    if {[file readable $mag]} { lappend cells $c; continue }
    if {[file exists [file join cells $c $c.mag.tcl]]} { die "$mag: layout script cells/$c/$c.mag.tcl exists but is not built (run make lib)" }
    lappend nolayout $c
}
say "[llength $cells] cells with a layout: $cells; no layout yet: [expr {[llength $nolayout] ? $nolayout : "none"}]"

# declared vulnerable pairs (schematic line plumbrow_vulnerable_pairs, docs/storage.md
# section 2) of every measured cell: cell -> list of {latch-index a b}; both nodes must be
# storage nodes of one latch of the cell's spec
set pairs [dict create]
foreach c $cells {
    if {$c in $refcells || [dict get $spec $c kind] eq "comb"} continue
    set sch [file join $lib $c $c.sch]
    if {![file exists $sch]} { die "$sch: schematic not found (run make lib)" }
    set decl [::inv::f::declared_pairs $sch]
    if {$decl eq ""} continue
    set lp {}
    foreach pr $decl {
        set li -1; set k 0
        foreach latch [dict get $spec $c latches] {
            if {[dict exists $latch [lindex $pr 0]] && [dict exists $latch [lindex $pr 1]]} { set li $k }
            incr k
        }
        if {$li < 0} { die "$sch: vulnerable pair '$pr' is not two storage nodes of one latch of $c (meas/measure.tcl knows [join [dict get $spec $c latches] {, }])" }
        lappend lp [list $li {*}$pr]
    }
    dict set pairs $c $lp
}
file mkdir $out

# ------------------------------------------------------------------ 1. reference GDS
set refdir [file join $out ref]
if {[llength $refcells]} {
    if {[catch {exec tclsh [file join [file dirname $here] flow stage_foreign.tcl] -lib sky130_fd_sc_hd -out $refdir -gds {*}$refcells 2>@1} msg]} {
        die "flow/stage_foreign.tcl: [lindex [split $msg \n] end]"
    }
    foreach c $refcells { if {![file readable [file join $refdir $c $c.gds]]} { die "[file join $refdir $c $c.gds]: KLayout did not write the single-cell GDS" } }
    say "reference cells cut out of the kit GDS into $refdir"
}

# ------------------------------------------------------------------ 2. extraction
set pex [file join $out pex]
set jobs {}
foreach c $cells {
    if {$c in $refcells} { lappend jobs [list $c [file normalize [file join $refdir $c $c.gds]]] } else { lappend jobs [list $c [file normalize [file join $lib $c $c.mag]]] }
}
if {[catch {pex::run $jobs $pex} res]} { die $res }
dict for {c why} $res { if {$why ne ""} { die "[file join $pex extract.log]: extraction of $c failed: $why" } }
say "R+C extraction of [llength $cells] cells (one Magic run) into $pex"

# ------------------------------------------------------------------ per-cell facts
# LEF size, device count, ports; the storage nodes are made extra ports of a copy of the
# extracted subcircuit so that the testbench can inject current into them.
proc lef_size {f cell} {
    # (the ';' anchors the height: the leading non-greedy .*? makes every quantifier of a Tcl
    # regexp non-greedy, and without it the height read "3" for 3.330)
    if {![regexp "MACRO $cell\\M.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" [readfile $f] -> w h]} { die "$f: no SIZE for MACRO $cell" }
    return [list $w $h]
}
set deckdir [file join $out deck]
file mkdir $deckdir
set info [dict create]
foreach c $cells {
    set s [dict get $spec $c]
    set lef [expr {$c in $refcells ? [file join $refdir $c $c.lef] : [file join $lib $c $c.lef]}]
    dict set info $c size [lef_size $lef $c]
    set net [file join $pex ${c}_pex.spice]
    set t [regsub -all {\n\+} [readfile $net] " "]
    set ports {}; set ndev 0; set body {}
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$name ne $c} { die "$net: subcircuit $name, expected $c" }
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            set head $line; continue
        }
        if {[regexp {^X\S*\s.*\ssky130_fd_pr__\S+} $line]} { incr ndev }
        lappend body $line
    }
    if {![info exists head]} { die "$net: no .subckt $c" }
    set nodes {}
    if {[dict exists $s latches]} { foreach l [dict get $s latches] { foreach {n p} $l { lappend nodes $n } } }
    set pins [concat [expr {[dict exists $s data] ? [dict keys [dict get $s data]] : [dict get $s in]}] [dict keys [dict get $s out]]]
    if {[dict exists $s en]} { lappend pins {*}[dict get $s en] }
    foreach p [concat $pins VPWR VGND VPB VNB] { if {$p ni $ports} { die "$net: port $p missing on .subckt $c" } }
    set words [dict create]
    foreach line $body { foreach w [split $line " \t"] { dict set words $w 1 } }
    foreach n $nodes {
        if {$n in $ports} continue
        if {![dict exists $words $n]} { die "$net: storage node $n is no node of the extracted netlist (label it in the layout)" }
    }
    dict set info $c ports $ports
    dict set info $c ndev $ndev
    dict set info $c xports [concat $ports [lmap n $nodes { if {$n in $ports} continue; set n }]]
    writefile [file join $deckdir ${c}_tb.sub] "[join [concat [list "$head [lmap n $nodes { if {$n in $ports} continue; set n }]"] $body] \n]\n"
    unset head
}

# ------------------------------------------------------------------ waveforms
# Signals are event lists {t v} (ns, 0/1); each change is a linear ramp of $ramp starting at t.
proc pwl_of {events pol} {
    global vdd ramp
    set v0 [lindex $events 0 1]; if {$pol eq "-"} { set v0 [expr {1 - $v0}] }
    set pts [list 0 [expr {$v0 * $vdd}]]; set prev $v0
    foreach e [lrange $events 1 end] {
        lassign $e t v
        if {$pol eq "-"} { set v [expr {1 - $v}] }
        if {$v == $prev} continue
        lappend pts [format %.4fn $t] [expr {$prev * $vdd}] [format %.4fn [expr {$t + $ramp}]] [expr {$v * $vdd}]
        set prev $v
    }
    return $pts
}

# Time plan of one cell.  Bisection part first (setup slots, then critical-charge slots: every
# single node, then every declared pair), the fixed timing part from tt (common to all cells)
# on.  Records, per cell:
#   base events of D and EN, setup slots {kind tc old}, qcrit slots {latch nodes state td reads}
#   (nodes: the struck node, or the two nodes of a pair), timing measurements.
proc plan_bisect {c} {
    global spec plan pairs
    set s [dict get $spec $c]
    set kind [dict get $s kind]
    set D {{0 0}}; set E {{0 0}}
    set setup {}; set qslots {}
    set T 0.0
    if {$kind eq "latch"} {
        foreach old {0 1} {
            # enable open from T+0.3 (writes old), closes with its 50 % point at tc
            lappend D [list $T $old]
            lappend E [list [expr {$T+0.3}] 1] [list [expr {$T+2.45}] 0]
            lappend setup [list $old [expr {$T+2.5}] [expr {$T+4.5}]]
            set T [expr {$T+5.0}]
        }
        set li 0
        foreach latch [dict get $s latches] {
            foreach st {0 1} {
                foreach {n pol} $latch {
                    lappend D [list $T $st]
                    lappend E [list [expr {$T+0.3}] 1] [list [expr {$T+1.3}] 0]
                    lappend qslots [list $li $n $st [expr {$T+2.5}] [list [expr {$T+4.0}] [expr {$T+5.8}]]]
                    set T [expr {$T+6.0}]
                }
            }
            incr li
        }
    } elseif {$kind eq "ff"} {
        foreach old {0 1} {
            lappend D [list $T $old]
            lappend E [list [expr {$T+0.5}] 1] [list [expr {$T+1.5}] 0] [list [expr {$T+3.45}] 1] [list [expr {$T+4.5}] 0]
            lappend setup [list $old [expr {$T+3.5}] [expr {$T+5.8}]]
            set T [expr {$T+6.0}]
        }
        set li 0
        foreach latch [dict get $s latches] {
            foreach st {0 1} {
                foreach {n pol} $latch {
                    lappend D [list $T $st]
                    # master holds while the clock is 1, slave while it is 0
                    if {$li == 0} {
                        lappend E [list [expr {$T+0.5}] 1] [list [expr {$T+5.85}] 0]
                    } else {
                        lappend E [list [expr {$T+0.5}] 1] [list [expr {$T+1.5}] 0]
                    }
                    lappend qslots [list $li $n $st [expr {$T+2.5}] [list [expr {$T+4.0}] [expr {$T+5.8}]]]
                    set T [expr {$T+6.0}]
                }
            }
            incr li
        }
    }
    # pair slots: the same write, hold and reads as a single-node slot of that latch, both
    # nodes of the pair struck at the same time
    if {[dict exists $pairs $c]} {
        for {set li 0} {$li < [llength [dict get $s latches]]} {incr li} {
            set lp {}
            foreach p [dict get $pairs $c] { if {[lindex $p 0] == $li} { lappend lp [lrange $p 1 2] } }
            foreach st {0 1} {
                foreach pr $lp {
                    lappend D [list $T $st]
                    if {$kind eq "latch"} {
                        lappend E [list [expr {$T+0.3}] 1] [list [expr {$T+1.3}] 0]
                    } elseif {$li == 0} {
                        lappend E [list [expr {$T+0.5}] 1] [list [expr {$T+5.85}] 0]
                    } else {
                        lappend E [list [expr {$T+0.5}] 1] [list [expr {$T+1.5}] 0]
                    }
                    lappend qslots [list $li $pr $st [expr {$T+2.5}] [list [expr {$T+4.0}] [expr {$T+5.8}]]]
                    set T [expr {$T+6.0}]
                }
            }
        }
    }
    dict set plan $c D $D; dict set plan $c E $E; dict set plan $c setup $setup; dict set plan $c qslots $qslots; dict set plan $c tend $T
}

# Fixed timing part from tt.  Measurements:
#   dly {name from-signal edge t-from} : 50 % of the input after t-from to 50 % of the first output
#   energy {name t0 t1}, leak {name t0 t1}
proc plan_timing {c tt} {
    global spec plan
    set s [dict get $spec $c]
    set kind [dict get $s kind]
    set m {}
    if {$kind eq "comb"} {
        array unset ev
        foreach p {A B C} { set ev($p) [list {0 0}] }
        for {set k 0} {$k < 8} {incr k} {
            foreach p {A B C} b {0 1 2} { lappend ev($p) [list [expr {$tt + 4*$k}] [expr {($k >> $b) & 1}]] }
            lappend m [list leak leak_v$k [expr {$tt + 4*$k + 3.0}] [expr {$tt + 4*$k + 4.0}]]
        }
        set t [expr {$tt + 32}]
        lappend ev(A) [list $t 0] [list [expr {$t+1}] 1] [list [expr {$t+3}] 0]
        lappend ev(B) [list $t 1]; lappend ev(C) [list $t 0]
        lappend m [list dly a_rise A [expr {$t+1}]] [list dly a_fall A [expr {$t+3}]]
        lappend m [list energy e_rise [expr {$t+0.95}] [expr {$t+2.95}]] [list energy e_fall [expr {$t+2.95}] [expr {$t+4.95}]]
        foreach p {A B C} { dict set plan $c ev$p $ev($p) }
        dict set plan $c tend [expr {$t+5}]
    } else {
        set D [dict get $plan $c D]; set E [dict get $plan $c E]
        set t $tt
        if {$kind eq "latch"} {
            lappend D [list $t 0]; lappend E [list [expr {$t+0.5}] 1] [list [expr {$t+1.5}] 0]
            lappend D [list [expr {$t+2}] 1]; lappend E [list [expr {$t+3}] 1] [list [expr {$t+4}] 0]
            lappend m [list dly en_rise E [expr {$t+3}]] [list energy e_w1 [expr {$t+1.95}] [expr {$t+4.95}]]
            lappend D [list [expr {$t+5}] 0]; lappend E [list [expr {$t+6}] 1] [list [expr {$t+7}] 0]
            lappend m [list dly en_fall E [expr {$t+6}]] [list energy e_w0 [expr {$t+4.95}] [expr {$t+7.95}]]
            lappend E [list [expr {$t+8}] 1] [list [expr {$t+11}] 0]
            lappend D [list [expr {$t+9}] 1] [list [expr {$t+10}] 0]
            lappend m [list dly d_rise D [expr {$t+9}]] [list dly d_fall D [expr {$t+10}]]
            lappend m [list leak leak_s0 [expr {$t+19}] [expr {$t+20}]]
            lappend D [list [expr {$t+20}] 1]; lappend E [list [expr {$t+20.5}] 1] [list [expr {$t+21.5}] 0]
            lappend m [list leak leak_s1 [expr {$t+29.5}] [expr {$t+30.5}]]
            set tend [expr {$t+30.5}]
        } else {
            lappend D [list $t 0]; lappend E [list [expr {$t+0.5}] 1] [list [expr {$t+1.5}] 0]
            lappend D [list [expr {$t+2.5}] 1]; lappend E [list [expr {$t+3.5}] 1] [list [expr {$t+4.5}] 0]
            lappend m [list dly en_rise E [expr {$t+3.5}]] [list energy e_w1 [expr {$t+2.45}] [expr {$t+5.45}]]
            lappend D [list [expr {$t+5.5}] 0]; lappend E [list [expr {$t+6.5}] 1] [list [expr {$t+7.5}] 0]
            lappend m [list dly en_fall E [expr {$t+6.5}]] [list energy e_w0 [expr {$t+5.45}] [expr {$t+8.45}]]
            lappend m [list leak leak_s0 [expr {$t+15.5}] [expr {$t+16.5}]]
            lappend D [list [expr {$t+16.5}] 1]; lappend E [list [expr {$t+17}] 1] [list [expr {$t+18}] 0]
            lappend m [list leak leak_s1 [expr {$t+26}] [expr {$t+27}]]
            set tend [expr {$t+27}]
        }
        dict set plan $c D $D; dict set plan $c E $E; dict set plan $c tend $tend
    }
    dict set plan $c timing $m
}

# setup pulse (second series source on every data pin): for old value o, the new value
# arrives with its 50 % point ts before tc and leaves 0.5 ns after tc
# ts: one shift for every slot, or a dict old value -> shift
proc setup_pwl {c ts pol} {
    global plan vdd ramp
    set pts {0 0}
    set tsd $ts
    foreach sl [dict get $plan $c setup] {
        lassign $sl old tc
        set ts [expr {[llength $tsd] == 1 ? $tsd : [dict get $tsd $old]}]
        set a [expr {$old ? -$vdd : $vdd}]
        if {$pol eq "-"} { set a [expr {-$a}] }
        set t1 [expr {$tc - $ts - $ramp/2}]; set t2 [expr {$tc + 0.5 - $ramp/2}]
        lappend pts [format %.4fn $t1] 0 [format %.4fn [expr {$t1+$ramp}]] $a [format %.4fn $t2] $a [format %.4fn [expr {$t2+$ramp}]] 0
    }
    return $pts
}

# ------------------------------------------------------------------ deck
set plan [dict create]
set tb 0.0
foreach c $cells { plan_bisect $c; set tb [expr {max($tb, [dict get $plan $c tend])}] }
set tt [expr {ceil($tb) + 1.0}]
set tfull 0.0
foreach c $cells { plan_timing $c $tt; set tfull [expr {max($tfull, [dict get $plan $c tend])}] }

# the tt section of the PDK's combined library, read by .include (flow/spiceinit.tcl spice_models)
if {[catch {spice_models $deckdir tt} modinc]} { die $modinc }
set deck "* plumbrow storage-cell measurement, tt, one testbench per cell\n.include \"$modinc\"\n.temp $temp\n.option method=gear\n"
set i 0
foreach c $cells {
    set s [dict get $spec $c]
    set p "c${i}_"
    dict set info $c prefix $p
    append deck "\n* ---- $c\n.include [file normalize [file join $deckdir ${c}_tb.sub]]\n"
    append deck "Vdd$i ${p}vpwr 0 $vdd\n"
    set conn {}
    set nodes {}
    if {[dict exists $s latches]} { foreach l [dict get $s latches] { foreach {n pol} $l { lappend nodes $n } } }
    foreach port [dict get $info $c xports] {
        switch -- $port {
            VPWR - VPB { lappend conn ${p}vpwr }
            VGND - VNB { lappend conn 0 }
            default {
                set k [lsearch -exact $nodes $port]
                if {$k >= 0} { lappend conn ${p}s$k } else { lappend conn $p[string tolower $port] }
            }
        }
    }
    append deck "Xdut$i [join $conn] $c\n"
    foreach {o pol} [dict get $s out] { append deck "Cl${i}_$o $p[string tolower $o] 0 ${cload}f\n" }
    if {[dict get $s kind] eq "comb"} {
        foreach pin {A B C} { append deck "V${i}_$pin $p[string tolower $pin] 0 PWL([pwl_of [dict get $plan $c ev$pin] +])\n" }
    } else {
        foreach {pin pol} [dict get $s data] {
            set n $p[string tolower $pin]
            append deck "Vb${i}_$pin ${n}_b 0 PWL([pwl_of [dict get $plan $c D] $pol])\n"
            append deck "Vs${i}_$pin $n ${n}_b PWL([setup_pwl $c $ts_hi $pol])\n"
        }
        foreach pin [dict get $s en] {
            append deck "V${i}_$pin $p[string tolower $pin] 0 PWL([pwl_of [dict get $plan $c E] +])\n"
        }
        # one current source per struck node: Iq<cell>_<slot>, the second node of a pair Iq<cell>_<slot>_1
        set k 0
        foreach sl [dict get $plan $c qslots] {
            lassign $sl li ns st td
            set j 0
            foreach n $ns {
                set ni [lsearch -exact $nodes $n]
                append deck "Iq${i}_$k[expr {$j ? "_$j" : ""}] 0 ${p}s$ni EXP(0 0 ${td}n ${tr_q}p ${td}n ${tf_q}p)\n"
                incr j
            }
            incr k
        }
    }
    incr i
}
append deck ".end\n"
writefile [file join $deckdir measure.spice] $deck
spiceinit_write $deckdir

# ------------------------------------------------------------------ ngspice session
set nlog [open [file join $out ngspice.log] w]
set ng [open "|sh -c {cd '$deckdir' && exec ngspice -p measure.spice 2>&1}" r+]
fconfigure $ng -buffering line
set seq 0
# send commands, return the lines printed up to a sentinel; dies if ngspice ends
proc ng {cmds} {
    global ng nlog seq
    incr seq
    foreach c $cmds { puts $ng $c }
    puts $ng "echo MEAS_SYNC_$seq"; flush $ng
    set lines {}
    while {1} {
        if {[gets $ng line] < 0} { die "[file join $::out ngspice.log]: ngspice ended unexpectedly" }
        puts $nlog $line
        if {$line eq "MEAS_SYNC_$seq"} break
        lappend lines $line
    }
    return $lines
}
proc meas_values {lines} {
    set r [dict create]
    foreach l $lines { if {[regexp {^(m_\S+)\s+=\s+(\S+)} $l -> k v]} { dict set r $k $v } }
    return $r
}
ng {}
say "ngspice session up (models parsed once), deck [file join $deckdir measure.spice]"

# bisection state per cell: setup {old -> {lo hi}}, qcrit {slot -> {lo hi}}
set bis [dict create]
foreach c $cells {
    if {[dict get $spec $c kind] eq "comb"} continue
    foreach sl [dict get $plan $c setup] { dict set bis $c su [lindex $sl 0] [list $ts_lo $ts_hi] }
    set k 0
    foreach sl [dict get $plan $c qslots] { dict set bis $c q $k [list $qmin $qmax]; incr k }
}
# a storage cell measured without a setup or a critical-charge bisection has no result for them:
# it is named, its table entries read "-", and the run fails (exit 1; -check: MEAS_CHECK FAIL)
set nobis {}
foreach c $cells {
    if {[dict get $spec $c kind] eq "comb"} continue
    set why {}
    if {![dict exists $bis $c su] || ![dict size [dict get $bis $c su]]} { lappend why setup }
    if {![dict exists $bis $c q] || ![dict size [dict get $bis $c q]]} { lappend why "critical charge" }
    if {[llength $why]} { dict set nobis $c "no [join $why { and no }] bisection data" }
}
dict for {c why} $nobis { say "$c: $why" }

# one transient: every cell's setup shift and injected charges set from the trial values
proc trial {su_val q_val tstop timing} {
    global cells spec plan info vdd tr_q tf_q tstep tmax
    set cmds {}
    set i 0
    set saves {}
    foreach c $cells {
        set s [dict get $spec $c]; set p [dict get $info $c prefix]
        foreach {o pol} [dict get $s out] { lappend saves "v($p[string tolower $o])" }
        if {[dict get $s kind] ne "comb"} {
            foreach {pin pol} [dict get $s data] {
                lappend cmds "alter @Vs${i}_$pin\[pwl\] = \[ [setup_pwl $c [dict get $su_val $c] $pol] \]"
                lappend saves "v($p[string tolower $pin])"
            }
            lappend saves "v($p[string tolower [lindex [dict get $s en] 0]])"
            set nodes {}
            foreach l [dict get $s latches] { foreach {n pol} $l { lappend nodes $n $pol } }
            set k 0
            foreach sl [dict get $plan $c qslots] {
                lassign $sl li ns st td
                # every struck node gets the slot's charge
                set j 0
                foreach n $ns {
                    set pol [dict get $nodes $n]
                    set val [expr {$pol eq "+" ? $st : 1 - $st}]
                    # a node at 1 is pulled down, a node at 0 pulled up; Q = amplitude*(tf-tr)
                    set amp [expr {[dict get $q_val $c $k] * 1e-15 / (($tf_q - $tr_q) * 1e-12) * ($val ? -1 : 1)}]
                    lappend cmds "alter @Iq${i}_$k[expr {$j ? "_$j" : ""}]\[exp\] = \[ 0 $amp ${td}n ${tr_q}p ${td}n ${tf_q}p \]"
                    incr j
                }
                incr k
            }
            for {set k 0} {$k < [llength $nodes]/2} {incr k} { lappend saves "v(${p}s$k)" }
        } else {
            foreach pin {A B C} { lappend saves "v($p[string tolower $pin])" }
        }
        if {$timing} { lappend saves "vdd$i#branch" }
        incr i
    }
    lappend cmds "save [join $saves]" "tran ${tstep}p ${tstop}n 0 ${tmax}p"
    set lines [ng $cmds]
    foreach l $lines { if {[regexp -nocase {error|singular|too small|abort} $l]} { say "ngspice: $l" } }
    # reads
    set mc {}
    set i 0
    foreach c $cells {
        set s [dict get $spec $c]; set p [dict get $info $c prefix]
        set o [string tolower [lindex [dict get $s out] 0]]
        if {[dict get $s kind] ne "comb"} {
            set j 0
            foreach sl [dict get $plan $c setup] {
                lassign $sl old tc tread
                foreach {oo pol} [dict get $s out] { lappend mc "meas tran m_su_${i}_${j}_[string tolower $oo] find v($p[string tolower $oo]) at=${tread}n" }
                incr j
            }
            set nodes {}
            foreach l [dict get $s latches] { foreach {n pol} $l { lappend nodes $n } }
            set k 0
            foreach sl [dict get $plan $c qslots] {
                lassign $sl li n st td reads
                set latch [lindex [dict get $s latches] $li]
                foreach r $reads ri {0 1} {
                    foreach {nn pol} $latch {
                        lappend mc "meas tran m_q_${i}_${k}_${ri}_[lsearch -exact $nodes $nn] find v(${p}s[lsearch -exact $nodes $nn]) at=${r}n"
                    }
                }
                incr k
            }
        }
        if {$timing} {
            array unset ins
            if {[dict get $s kind] eq "comb"} { set ins(A) $p[string tolower A] } else {
                set ins(D) $p[string tolower [lindex [dict get $s data] 0]]
                set ins(E) $p[string tolower [lindex [dict get $s en] 0]]
            }
            foreach mm [dict get $plan $c timing] {
                lassign $mm what name a b
                switch -- $what {
                    dly {
                        lappend mc "meas tran m_t_${i}_${name}_in when v($ins($a))=[expr {$vdd/2}] cross=1 td=[expr {$b-0.01}]n"
                        lappend mc "meas tran m_t_${i}_${name}_out when v($p$o)=[expr {$vdd/2}] cross=1 td=[expr {$b-0.01}]n"
                    }
                    energy { lappend mc "meas tran m_t_${i}_$name integ vdd$i#branch from=${a}n to=${b}n" }
                    leak   { lappend mc "meas tran m_t_${i}_$name avg vdd$i#branch from=${a}n to=${b}n" }
                }
            }
        }
        incr i
    }
    set r [meas_values [ng $mc]]
    ng {{destroy all}}
    return $r
}

# did the cell flip: every node of the latch on the opposite side of VDD/2 at both reads
proc flipped {r i c k} {
    global spec plan vdd
    set s [dict get $spec $c]
    lassign [lindex [dict get $plan $c qslots] $k] li n st
    set nodes {}
    foreach l [dict get $s latches] { foreach {nn pol} $l { lappend nodes $nn } }
    set all 1; set orig 1
    foreach ri {0 1} {
        foreach {nn pol} [lindex [dict get $s latches] $li] {
            set key m_q_${i}_${k}_${ri}_[lsearch -exact $nodes $nn]
            if {![dict exists $r $key]} { die "ngspice gave no value for $key (see [file join $::out ngspice.log])" }
            set hi [expr {[dict get $r $key] > $vdd/2}]
            set want [expr {$pol eq "+" ? $st : 1 - $st}]
            if {$hi == $want} { set all 0 } else { set orig 0 }
        }
    }
    return [expr {$all ? 1 : ($orig ? 0 : -1)}]
}
proc stored {r i c j} {
    global spec plan vdd
    set s [dict get $spec $c]
    set old [lindex [dict get $plan $c setup] $j 0]
    foreach {o pol} [dict get $s out] {
        set key m_su_${i}_${j}_[string tolower $o]
        if {![dict exists $r $key]} { die "ngspice gave no value for $key (see [file join $::out ngspice.log])" }
        set want [expr {$pol eq "+" ? 1 - $old : $old}]
        if {([dict get $r $key] > $vdd/2) != $want} { return 0 }
    }
    return 1
}

set oddq [dict create]
# upset kind at the smallest charge found so far that upsets: 1 every node flipped, -1 neither state
set qkind [dict create]
set ntran 0
set tran_s {}
# run: bracket runs at the range ends, then bisection steps
set steps [concat {hi lo} [lrepeat $n_iter mid]]
set bracket [dict create]
foreach step $steps {
    set su_val [dict create]; set q_val [dict create]
    foreach c [dict keys $bis] {
        # each setup slot (old value 0, 1) has its own bisection; one source carries both
        foreach old [dict keys [dict get $bis $c su]] {
            lassign [dict get $bis $c su $old] lo hi
            dict set su_val $c $old [expr {$step eq "hi" ? $ts_hi : ($step eq "lo" ? $ts_lo : ($lo + $hi) / 2.0)}]
        }
        foreach k [dict keys [dict get $bis $c q]] {
            lassign [dict get $bis $c q $k] lo hi
            dict set q_val $c $k [expr {$step eq "hi" ? $qmax : ($step eq "lo" ? $qmin : sqrt($lo * $hi))}]
        }
    }
    foreach c $cells { if {![dict exists $su_val $c]} { dict set su_val $c {} } }
    set t0 [clock milliseconds]
    set timing [expr {$step eq "hi"}]
    set r [trial $su_val $q_val [expr {$timing ? $tfull : $tt}] $timing]
    lappend tran_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    incr ntran
    if {$timing} { set rtiming $r }
    set i 0
    foreach c $cells {
        if {[dict exists $bis $c]} {
            set j 0
            foreach old [dict keys [dict get $bis $c su]] {
                set ok [stored $r $i $c $j]
                set v [dict get $su_val $c $old]
                lassign [dict get $bis $c su $old] lo hi
                switch -- $step {
                    hi  { dict set bracket $c su $old hi $ok }
                    lo  { dict set bracket $c su $old lo $ok }
                    mid { if {$ok} { set hi $v } else { set lo $v } }
                }
                dict set bis $c su $old [list $lo $hi]
                incr j
            }
            foreach k [dict keys [dict get $bis $c q]] {
                set f [flipped $r $i $c $k]
                set v [dict get $q_val $c $k]
                lassign [dict get $bis $c q $k] lo hi
                # upset: the latch does not hold its value (every node flipped, or left in neither
                # state: some nodes flipped and others not, as TPDICE's lockout)
                if {$f < 0} {
                    # the lowest charge of the slot that left neither state (one note per slot)
                    if {![dict exists $oddq $c $k] || $v < [dict get $oddq $c $k]} { dict set oddq $c $k $v }
                }
                set up [expr {$f != 0}]
                switch -- $step {
                    hi  { dict set bracket $c q $k hi $up; if {$up} { dict set qkind $c $k $f } }
                    lo  { dict set bracket $c q $k lo $up }
                    mid { if {$up} { set hi $v; dict set qkind $c $k $f } else { set lo $v } }
                }
                dict set bis $c q $k [list $lo $hi]
            }
        }
        incr i
    }
    say "transient $ntran/[llength $steps] ($step, to [expr {$timing ? $tfull : $tt}] ns): [lindex $tran_s end] s"
}
puts $ng quit; flush $ng
catch {close $ng}
close $nlog
say "ngspice: $ntran transients, [format %.1f [tcl::mathop::+ {*}$tran_s]] s"

# ------------------------------------------------------------------ results
proc tval {c name} {
    global rtiming info cells
    set i [lsearch -exact $cells $c]
    set key m_t_${i}_$name
    if {![dict exists $rtiming $key]} { die "ngspice gave no value for $key ($c, see [file join $::out ngspice.log])" }
    return [dict get $rtiming $key]
}
# an output that does not switch is a result, not an error: "nosw" plus a note
proc dly_ps {c name} {
    global rtiming cells notes
    set i [lsearch -exact $cells $c]
    if {![dict exists $rtiming m_t_${i}_${name}_out]} {
        lappend notes "  $c: [dict get {en_rise "EN->Q rise" en_fall "EN->Q fall" d_rise "D->Q rise" d_fall "D->Q fall" a_rise "A->X rise" a_fall "A->X fall"} $name]: the output did not switch (nosw)"
        return nosw
    }
    format %.0f [expr {([tval $c ${name}_out] - [tval $c ${name}_in]) * 1e12}]
}
# bisection result: smallest passing value, or the bracket that was not crossed
proc su_ps {c old} {
    global bis bracket ts_lo ts_hi
    if {![dict exists $bracket $c su $old]} { return - }
    if {![dict get $bracket $c su $old hi]} {
        lappend ::notes "  $c: setup [expr {$old ? "f" : "r"}]: the new value is not stored even when D arrives [format %.0f [expr {$ts_hi*1000}]] ps before the edge"
        return ">[format %.0f [expr {$ts_hi*1000}]]"
    }
    if {[dict get $bracket $c su $old lo]} { return "<[format %.0f [expr {$ts_lo*1000}]]" }
    return [format %.0f [expr {[lindex [dict get $bis $c su $old] 1] * 1000}]]
}
proc q_fc {c k} {
    global bis bracket qmin qmax qkind
    if {![dict get $bracket $c q $k hi]} { return ">[format %g $qmax]" }
    # n: at the charge found the latch was left in neither state, not flipped
    set n [expr {[dict exists $qkind $c $k] && [dict get $qkind $c $k] < 0 ? "n" : ""}]
    if {[dict get $bracket $c q $k lo]} { return "<[format %g $qmin]$n" }
    return "[format %.2f [lindex [dict get $bis $c q $k] 1]]$n"
}

set notes {}
set res [expr {pow($qmax / $qmin, 1.0 / pow(2, $n_iter)) - 1}]
set sres [expr {($ts_hi - $ts_lo) / pow(2, $n_iter) * 1000}]
set L {}
lappend L "plumbrow storage cells measured after R+C extraction.  Regenerate: make measure"
lappend L "(meas/measure.tcl; the kit cells sky130_fd_sc_hd__dlxtp_1 / __maj3_1 are references only, extracted from"
lappend L "the kit GDS the same way and never copied into the library)."
lappend L ""
lappend L "Conditions: models \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt; VDD [format %.2f $vdd] V;"
lappend L "  [set temp] C; Magic R+C extraction (extresist, cthresh 0, rthresh 0) of the layout; every input an ideal"
lappend L "  linear ramp of [expr {round($ramp*1000)}] ps 0-100 % ([expr {round($ramp*800)}] ps 10-90 %); [set cload] fF on every output; VPB tied to VPWR and"
lappend L "  VNB to VGND; one supply source per cell.  Multi-path cells run with their paths tied (DA=DB=DC,"
lappend L "  GATEA=GATEB=..., diffdice D1=D3=!D0=!D2), i.e. as SEU-hardened latches; delays are read on the first"
lappend L "  output (Q, QA, Q0, X), setup on all outputs."
lappend L "Definitions:"
lappend L "  area, width   LEF SIZE (width x height: one row, two for tpdiceff_1).  T: transistors in the extracted netlist; paper: latch"
lappend L "                count in \[SET\] Table IV (12 SET-tolerant DICE, 16 diff-DICE, 24 TPDICE), for comparison only."
lappend L "  delays        50 % of the input to 50 % of the output, r/f = output rising/falling.  D->Q: D changes while"
lappend L "                the latch is transparent; EN->Q: D changed while closed, the enable (GATE) opens; for a"
lappend L "                flip-flop CLK->Q at the rising clock edge; for maj3 A->X with B=1, C=0."
lappend L "  setup         smallest time from D (50 %) to the enable closing (GATE falling 50 %; flip-flop: CLK rising"
lappend L "                50 %) at which the new value is stored: D returns to the old value 0.5 ns after that edge"
lappend L "                and the outputs are read 2.0 ns (flip-flop 2.3 ns) after it.  Bisection over"
lappend L "                \[[expr {round($ts_lo*1000)}], [expr {round($ts_hi*1000)}]\] ps, [set n_iter] steps, resolution [format %.1f $sres] ps; r = writing 1 over 0, f = 0 over 1."
lappend L "  E write       energy from VPWR (VDD x integral of the supply current) over one write cycle that changes"
lappend L "                the stored value: 3 ns window from 50 ps before the D change, containing the 1 ns enable"
lappend L "                (clock) pulse and 1 ns after it; includes charging the output load and the leakage;"
lappend L "                average of writing 1 and writing 0.  maj3: same over 2 ns per A transition, average r/f."
lappend L "  leakage       mean VPWR current over 1 ns starting 8 ns after the write (enable or clock low, D equal"
lappend L "                to the stored value), per stored state 0 / 1 and their average; maj3: average over the"
lappend L "                8 input vectors (each held 3 ns before a 1 ns window)."
lappend L "  Qcrit         per storage node and stored state: a double-exponential current pulse"
lappend L "                I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = [set tr_q] ps, tf = [set tf_q] ps, into the node (pulling"
lappend L "                a node at 1 down, a node at 0 up) 1.2 ns after the write (flip-flop: master with CLK high,"
lappend L "                slave with CLK low).  The cell is upset when its latch does not hold the stored value: not"
lappend L "                every node of that latch back at its value (VDD/2) both 1.5 ns and 3.3 ns after the pulse;"
lappend L "                either every node flipped, or (suffix n) the latch was left in neither state, some nodes"
lappend L "                flipped and others not (TPDICE's lockout, a wrong output majority).  Geometric bisection over"
lappend L "                \[[format %g $qmin], [format %g $qmax]\] fC, [set n_iter] steps after checking both ends: the smallest charge that upsets,"
lappend L "                relative resolution [format %.2f [expr {$res*100}]] %.  \">[format %g $qmax]\" = no upset at [format %g $qmax] fC (the node recovers)."
lappend L "  Qcrit pair    per vulnerable pair declared in the cell's schematic (plumbrow_vulnerable_pairs, the pairs"
lappend L "                the hardening floor keeps apart) and stored state (1 / 0 = the value written on D, DA, D0):"
lappend L "                both nodes of the pair struck at the same time, each by the pulse above with the same charge"
lappend L "                Q (each node pulled toward its opposite rail); same slots, upset criterion and bisection as"
lappend L "                Qcrit; the value is the charge per node (the pair collects 2 Q).  \">[format %g $qmax]\" = no upset at"
lappend L "                [format %g $qmax] fC per node."
lappend L "  accuracy      transient time step at most [set tmax] ps, gear integration; all cells share one transient, so a"
lappend L "                cell's time points depend on the others: critical charges move by about 2 % with that"
lappend L "                (dlatch_1 M at 1: 11.86 fC alone at 10 ps, 12.02 fC at 2 ps or 1 ps), delays and setup by ~1 ps."
lappend L ""
set fmt "%-26s %6s %6s %4s %6s %9s %9s %9s %7s %16s"
lappend L [format $fmt cell area width T paper D->Q EN->Q setup "E write" "leakage 0/1 avg"]
lappend L [format $fmt "" um2 um "" "" "ps r/f" "ps r/f" "ps r/f" fJ nA]
foreach c [dict keys $spec] {
    if {$c in $nolayout} { lappend L [format "%-26s %s" $c "no layout yet"]; continue }
    if {$c ni $cells} continue
    set s [dict get $spec $c]
    lassign [dict get $info $c size] w h
    set area [format %.2f [expr {$w * $h}]]
    set T [dict get $info $c ndev]
    if {[dict get $s kind] eq "comb"} {
        set dq "[dly_ps $c a_rise]/[dly_ps $c a_fall]"; set eq - ; set su -
        set e [expr {-$vdd * ([tval $c e_rise] + [tval $c e_fall]) / 2 * 1e15}]
        set ls {}
        for {set k 0} {$k < 8} {incr k} { lappend ls [expr {-[tval $c leak_v$k] * 1e9}] }
        set leak "[format %.2f [expr {[tcl::mathop::+ {*}$ls] / 8}]] (8 vec)"
    } else {
        set dq [expr {[dict get $s kind] eq "ff" ? "-" : "[dly_ps $c d_rise]/[dly_ps $c d_fall]"}]
        set eq "[dly_ps $c en_rise]/[dly_ps $c en_fall]"
        set su "[su_ps $c 0]/[su_ps $c 1]"
        set e [expr {-$vdd * ([tval $c e_w1] + [tval $c e_w0]) / 2 * 1e15}]
        set l0 [expr {-[tval $c leak_s0] * 1e9}]; set l1 [expr {-[tval $c leak_s1] * 1e9}]
        set leak "[format %.2f $l0]/[format %.2f $l1] [format %.2f [expr {($l0 + $l1) / 2}]]"
    }
    lappend L [format $fmt $c $area [format %.2f $w] $T [dict get $s paper] $dq $eq $su [format %.1f $e] $leak]
}
lappend L ""
lappend L "Critical charge (fC) per storage node: node at 1 (pulled down) / node at 0 (pulled up)"
foreach c [dict keys $spec] {
    if {$c ni $cells || [dict get $spec $c kind] eq "comb"} continue
    set s [dict get $spec $c]
    set parts {}
    set li 0
    foreach latch [dict get $s latches] {
        foreach {n pol} $latch {
            # slot of (latch li, node n, state st); node value = st for +, !st for -
            set q(1) -; set q(0) -
            set k 0
            foreach sl [dict get $plan $c qslots] {
                lassign $sl sli sn st
                if {$sli == $li && [llength $sn] == 1 && $sn eq $n} { set q([expr {$pol eq "+" ? $st : 1 - $st}]) [q_fc $c $k] }
                incr k
            }
            lappend parts "$n $q(1)/$q(0)"
        }
        incr li
    }
    # a few nodes per line
    set line [format "  %-26s" $c]
    set n 0
    foreach p $parts {
        if {$n && $n % 4 == 0} { lappend L [string trimright $line]; set line [format "  %-26s" ""] }
        append line [format "  %-22s" $p]; incr n
    }
    lappend L [string trimright $line]
}
if {[dict size $pairs]} {
    lappend L ""
    lappend L "Critical charge per declared vulnerable pair (fC per node, both nodes struck together): state 1 / state 0"
    foreach c [dict keys $spec] {
        if {![dict exists $pairs $c]} continue
        # one line per three pairs, a new line for each latch (tpdiceff_1: master m, slave s)
        set line [format "  %-26s" $c]; set n 0; set lprev -1
        foreach p [dict get $pairs $c] {
            lassign $p li a b
            set q(1) -; set q(0) -
            set k 0
            foreach sl [dict get $plan $c qslots] {
                lassign $sl sli sn st
                if {$sli == $li && $sn eq [list $a $b]} { set q($st) [q_fc $c $k] }
                incr k
            }
            if {$n && ($n % 3 == 0 || $li != $lprev)} { lappend L [string trimright $line]; set line [format "  %-26s" ""]; set n 0 }
            append line [format "  %-22s" "$a+$b $q(1)/$q(0)"]; incr n; set lprev $li
        }
        lappend L [string trimright $line]
    }
}
foreach c [dict keys $oddq] {
    dict for {k v} [dict get $oddq $c] {
        lassign [lindex [dict get $plan $c qslots] $k] li ns st
        lappend notes "  $c: slot $k ([join $ns +] struck, state $st): latch left in neither state at the reads from [format %.3g $v] fC (lowest charge tried)"
    }
}
dict for {c why} $nobis { lappend notes "  $c: $why (its setup or critical charge reads -)" }
if {[llength $notes]} { lappend L "" "Notes:" {*}$notes }
writefile $report "[join $L \n]\n"
puts [join $L \n]
say "report written to $report; total runtime [elapsed] s"

# -check: the cell was measured and has its bisections (one per setup slot and per
# critical-charge slot), every one of them found its threshold inside its range (the cell flips at
# the top charge and not at the bottom one; the value is stored when D is early and not when it
# is late), every delay was measured, and a critical charge lies in a plausible 1-100 fC.  A run
# that checks no cell fails.
if {$check} {
    set bad {}; set checked {}; set nsu 0; set nq 0
    foreach c $want {
        if {$c ni $cells} { lappend bad "$c: not measured (no layout yet)"; continue }
        if {[dict get $spec $c kind] eq "comb"} { lappend bad "$c: combinational, no bisection to check"; continue }
        # a cell without bisection data is named by its note (read with the notes below)
        if {[dict exists $nobis $c]} continue
        lappend checked $c
        foreach k [dict keys [dict get $bis $c q]] {
            if {![dict get $bracket $c q $k hi] || [dict get $bracket $c q $k lo]} { lappend bad "$c qcrit slot $k not bracketed" }
            set qv [lindex [dict get $bis $c q $k] 1]
            if {$qv < 1 || $qv > 100} { lappend bad "$c qcrit slot $k = $qv fC outside 1-100" }
            incr nq
        }
        foreach o [dict keys [dict get $bis $c su]] {
            if {![dict get $bracket $c su $o hi] || [dict get $bracket $c su $o lo]} { lappend bad "$c setup $o not bracketed" }
            incr nsu
        }
    }
    if {![llength $checked]} { lappend bad "no cell checked" }
    foreach n $notes { lappend bad [string trim $n] }
    if {[llength $bad]} {
        foreach b $bad { puts "MEAS_CHECK FAIL $b" }
        puts "MEAS_CHECK: [llength $checked] cells checked of [llength $want], [llength $bad] failures"
        exit 1
    }
    puts "MEAS_CHECK PASS: [llength $checked] cells, [expr {$nsu+$nq}] bisections bracketed ([join $checked]: $nsu setup, $nq critical charge; [elapsed] s)"
}
if {[dict size $nobis]} { say "FAIL: [join [dict keys $nobis] {, }] measured without bisection data (see the notes)"; exit 1 }
exit 0
