#!/usr/bin/env tclsh
# Functional and node-upset simulation of the storage cells (issue 4), ngspice, tt.
#   tclsh sim/storage_func.tcl ?cell ...?        (from the repo root)
# Reads the schematic netlists build/lib/<cell>/<cell>.spice (xschem, LVS form),
# writes decks and logs to build/storage_sim/, prints one line per check and exits 1
# if a functional check fails.
#  func   write/hold sequence: outputs checked after every write and during every hold.
#  upset  (storage cells) the cell holds a value; one node or a pair of nodes is forced
#         to the opposite rail through a 50 ohm switch for 1 ns (the worst case of the
#         paper: "both affected nodes pushed to the respective opposite rails"), released,
#         and the outputs are read 4 ns later.  A pair that flips the cell is mutually
#         vulnerable; the list is compared with the pairs declared in the .sch.
#  set    (hardened multi-path cells) one data path held at the wrong value for a whole
#         write, or one enable pulsed alone, as in the paper.
set repo [pwd]
set vdd 1.8
set work [file join $repo build storage_sim]
file mkdir $work
if {![info exists ::env(PDK_ROOT)]} { puts stderr "storage_func: PDK_ROOT not set"; exit 2 }
source [file join [file dirname [file dirname [file normalize [info script]]]] flow spiceinit.tcl]

# cell -> dict: kind latch|ff|comb, en (enable/clock pins), data (pin -> polarity),
# out (pin -> polarity), nodes (storage node -> polarity, per latch), pol + : equals D.
set spec [dict create]
dict set spec plumbrow__dlatch_1  {kind latch en {GATE} data {D +} out {Q +} latches {{M + MB -}}}
dict set spec plumbrow__dff_1     {kind ff en {CLK} data {D +} out {Q +} latches {{M + MB -} {S - SB +}}}
dict set spec plumbrow__dice_1    {kind latch en {GATE} data {D +} out {Q +} latches {{X0 + X1 - X2 + X3 -}}}
dict set spec plumbrow__setdice_1 {kind latch en {GATEA GATEB} data {DA + DB +} out {QA + QB +} latches {{X0 + X1 - X2 + X3 -}}}
dict set spec plumbrow__diffdice_1 {kind latch en {GATE0 GATE1 GATE2 GATE3} data {D0 + D1 - D2 + D3 -} out {Q0 + Q1 - Q2 + Q3 -} latches {{X0 - X1 + X2 - X3 +}}}
dict set spec plumbrow__tpdice_1  {kind latch en {GATEA GATEB GATEC} data {DA + DB + DC +} out {QA + QB + QC +} latches {{n0 + n1 - n2 + n3 - n4 + n5 -}}}
dict set spec plumbrow__tpdiceff_1 {kind ff en {CLKA CLKB CLKC} data {DA + DB + DC +} out {QA + QB + QC +} latches {{m0 + m1 - m2 + m3 - m4 + m5 -} {s0 + s1 - s2 + s3 - s4 + s5 -}}}
dict set spec plumbrow__maj3_1    {kind comb data {A + B + C +} out {X +}}

set nfail 0
proc check {ok what} {
    global nfail
    if {!$ok} { incr nfail }
    puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $what]
}

# The cell netlist flattened to top level (ports become top-level nets), so the
# forcing switches can reach the internal storage nodes.
proc flat_netlist {cell} {
    global repo
    set f [file join $repo build lib $cell $cell.spice]
    if {![file readable $f]} { puts stderr "storage_func: $f: netlist missing (netlist the .sch first)"; exit 2 }
    set fh [open $f]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\.subckt|\.ends|\*)} $line]} continue
        lappend out $line
    }
    return [join $out \n]
}

# PWL text from a list of {t v} breakpoints with 50 ps edges.
proc pwl {pts} {
    set s "0 [lindex $pts 0 1]"
    set prev [lindex $pts 0 1]
    foreach p [lrange $pts 1 end] {
        lassign $p t v
        append s " [format %.3fn $t] $prev [format %.3fn [expr {$t+0.05}]] $v"
        set prev $v
    }
    return "PWL($s)"
}

# Run one deck; returns dict measure -> value.
proc run_deck {name deck} {
    global work
    set f [file join $work $name.spice]
    set fh [open $f w]; puts $fh $deck; close $fh
    spiceinit_write $work
    set log [file join $work $name.log]
    catch {exec sh -c "cd '$work' && ngspice -b '$name.spice' > '$name.log' 2>&1"}
    set fh [open $log]; set text [read $fh]; close $fh
    set r [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(m_\S+)\s*=\s*(\S+)} $line -> k v]} { dict set r $k $v }
    }
    if {![dict size $r]} { puts stderr "storage_func: ngspice gave no measurements, see $log"; exit 2 }
    return $r
}

proc deck_head {cell} {
    global work vdd
    return "* $cell\n.include \"[spice_models $work tt]\"\n.option method=gear\n[flat_netlist $cell]\nVPWR VPWR 0 $vdd\nVPB VPB 0 $vdd\nVGND VGND 0 0\nVNB VNB 0 0\n$::driver"
}
# Every cell input is driven through two inverters of inv_1 size (nMOS 0.74, pMOS 1.00),
# like the buffers in the data and enable paths of the paper's test bench (Fig. 13), so
# the access devices must win against a real gate, not an ideal source.
set driver {.subckt drvinv a y vgnd vpwr
XN y a vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
.ends
}
proc src {p wave} {
    return "V$p ${p}_src 0 $wave\nXd1_$p ${p}_src ${p}_mid VGND VPWR drvinv\nXd2_$p ${p}_mid $p VGND VPWR drvinv\n"
}
proc lv {v pol} { expr {$pol eq "+" ? $v : 1-$v} }

# ---------------------------------------------------------------- functional
# Sequence of operations; every op is a 4 ns slot.  op: {write v} enable pulse with D=v;
# {hold v} D=v with the enable off (the stored value must not change).  Outputs read
# at the end of each slot.  ff: {write v} = CLK rising edge with D=v, then D changes.
proc func_test {cell} {
    global spec vdd
    set s [dict get $spec $cell]
    set kind [dict get $s kind]
    set deck [deck_head $cell]
    set meas ""; set expect {}
    if {$kind eq "comb"} {
        set pins [dict keys [dict get $s data]]
        set t 0
        foreach p $pins { set pts($p) {{0 0}} }
        for {set k 0} {$k < 8} {incr k} {
            set bits {}
            foreach p $pins i {0 1 2} {
                set b [expr {($k >> $i) & 1}]; lappend bits $b
                lappend pts($p) [list [expr {$k*2.0}] [expr {$b*$vdd}]]
            }
            set x [expr {([lindex $bits 0]+[lindex $bits 1]+[lindex $bits 2]) >= 2}]
            append meas ".meas tran m_${k}_X find v(X) at=[expr {$k*2.0+1.9}]n\n"
            lappend expect $k X $x "A B C = $bits"
        }
        foreach p $pins { append deck [src $p [pwl $pts($p)]] }
        append deck $meas ".tran 10p 16n\n.end\n"
    } else {
        set ops {{write 1} {hold 0} {write 0} {hold 1} {write 1} {write 0} {hold 1} {write 1} {hold 0}}
        set en [dict get $s en]; set data [dict get $s data]
        set dpts {}; set epts {{0 0}}
        if {$kind eq "ff"} { set epts {{0 0}} }
        set t 0.0; set k 0
        foreach op $ops {
            lassign $op what v
            lappend dpts [list $t $v]
            if {$kind eq "latch" && $what eq "write"} {
                lappend epts [list [expr {$t+0.5}] 1] [list [expr {$t+2.0}] 0]
            }
            if {$kind eq "ff"} {
                # write: rising edge at t+1.5 with D=v stable, D changes to !v at t+2.5 (CLK still high)
                # hold: D=v toggles while CLK stays low; then a high phase without edge-relevant data? no:
                #       for hold the clock stays low the whole slot.
                if {$what eq "write"} {
                    lappend epts [list [expr {$t+1.5}] 1] [list [expr {$t+3.5}] 0]
                    lappend dpts [list [expr {$t+2.5}] [expr {1-$v}]]
                }
            }
            set tm [expr {$t+3.9}]
            foreach {o pol} [dict get $s out] {
                append meas ".meas tran m_${k}_$o find v($o) at=${tm}n\n"
            }
            lappend ops_done [list $k $what $v]
            set t [expr {$t+4.0}]; incr k
        }
        # expected stored value after each slot
        set q 0; set k 0
        foreach op $ops {
            lassign $op what v
            if {$what eq "write"} { set q $v }
            foreach {o pol} [dict get $s out] { lappend expect $k $o [lv $q $pol] "$what $v" }
            incr k
        }
        foreach {p pol} $data {
            set pp {}
            foreach d $dpts { lappend pp [list [lindex $d 0] [expr {[lv [lindex $d 1] $pol]*$vdd}]] }
            append deck [src $p [pwl $pp]]
        }
        set ep {}
        foreach e $epts { lappend ep [list [lindex $e 0] [expr {[lindex $e 1]*$vdd}]] }
        foreach p $en { append deck [src $p [pwl $ep]] }
        append deck $meas ".tran 10p [expr {int($t)}]n\n.end\n"
    }
    set r [run_deck ${cell}_func $deck]
    set bad {}
    foreach {k o x what} $expect {
        set v [dict get $r [string tolower m_${k}_$o]]
        if {($x && $v < 0.9*$vdd) || (!$x && $v > 0.1*$vdd)} { lappend bad "slot $k ($what): $o=[format %.2f $v] want $x" }
    }
    check [expr {![llength $bad]}] "$cell func: [expr {[llength $expect]/4}] output reads[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
}

# ---------------------------------------------------------------- upsets
# One deck per (cell, stored value, latch): slots of 10 ns: write v (enable 0.5-2 ns,
# for a flip-flop a clock edge), force the node set 3-4 ns, read outputs at 8 ns.
proc upset_test {cell} {
    global spec vdd
    set s [dict get $spec $cell]
    set kind [dict get $s kind]
    set en [dict get $s en]; set data [dict get $s data]
    set flips {}
    set li 0
    foreach latch [dict get $s latches] {
        set nodes [dict keys $latch]
        set sets {}
        foreach a $nodes { lappend sets [list $a] }
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            for {set j [expr {$i+1}]} {$j < [llength $nodes]} {incr j} {
                lappend sets [list [lindex $nodes $i] [lindex $nodes $j]]
            }
        }
        foreach v {0 1} {
            set deck [deck_head $cell]
            set meas ""
            set ep {{0 0}}; set ctl [dict create]
            foreach n $nodes { dict set ctl $n {{0 0}} }
            set t 0.0; set k 0
            foreach ns $sets {
                if {$kind eq "latch"} {
                    lappend ep [list [expr {$t+0.5}] $vdd] [list [expr {$t+2.0}] 0]
                } elseif {$li == 0} {
                    # master holds while CLK=1: rising edge at t+0.5, CLK stays high through the force
                    lappend ep [list [expr {$t+0.2}] 0] [list [expr {$t+0.5}] $vdd] [list [expr {$t+9.5}] 0]
                } else {
                    # slave holds while CLK=0: edge at t+0.5 loads it, CLK low again at 2 ns
                    lappend ep [list [expr {$t+0.5}] $vdd] [list [expr {$t+2.0}] 0]
                }
                foreach n $ns { dict lappend ctl $n [list [expr {$t+3.0}] $vdd] [list [expr {$t+4.0}] 0] }
                foreach {o pol} [dict get $s out] {
                    append meas ".meas tran m_${k}_$o find v($o) at=[expr {$t+8.0}]n\n"
                }
                set t [expr {$t+10.0}]; incr k
            }
            foreach {p pol} $data { append deck [src $p [expr {[lv $v $pol]*$vdd}]] }
            foreach p $en { append deck [src $p [pwl $ep]] }
            foreach n $nodes {
                set pol [dict get $latch $n]
                set force [expr {(1-[lv $v $pol])*$vdd}]
                append deck "Vf_$n f_$n 0 $force\nVc_$n c_$n 0 [pwl [dict get $ctl $n]]\nS_$n $n f_$n c_$n 0 swforce\n"
            }
            append deck ".model swforce sw vt=0.9 vh=0.1 ron=50 roff=1e12\n"
            append deck $meas ".tran 10p [expr {int($t)}]n\n.end\n"
            set r [run_deck ${cell}_upset_l${li}_v$v $deck]
            set k 0
            foreach ns $sets {
                set flipped 0
                foreach {o pol} [dict get $s out] {
                    set x [lv $v $pol]
                    set val [dict get $r [string tolower m_${k}_$o]]
                    if {($x && $val < 0.5*$vdd) || (!$x && $val > 0.5*$vdd)} { set flipped 1 }
                }
                if {$flipped} { dict lappend fl [join $ns " "] $v }
                incr k
            }
        }
        incr li
    }
    if {![info exists fl]} { set fl {} }
    return $fl
}

proc declared_pairs {cell} {
    global repo
    set fh [open [file join $repo cells $cell $cell.sch]]; set t [read $fh]; close $fh
    set r {}
    if {[regexp {(?n)^T \{plumbrow_vulnerable_pairs=([^\}]*)\}} $t -> p]} {
        foreach pr [split $p ,] { lappend r [lsort [string trim $pr]] }
    }
    return $r
}

# SET cases of the paper for the multi-path cells: {label data-overrides enable-set expected}
# Start state !v; write v with the listed enables while one data pin is held at !v.
proc set_test {cell} {
    global spec vdd
    set s [dict get $spec $cell]
    set en [dict get $s en]; set data [dict get $s data]
    set cases {}
    set dpins [dict keys $data]
    foreach v {0 1} {
        # one data path wrong for the whole write, all enables on
        foreach bad $dpins { lappend cases [list "write $v, $bad held at [expr {1-$v}]" $v $bad $en] }
        # one enable alone (an SET on that enable line), data = v opposite to the stored !v
        foreach e $en { lappend cases [list "stored [expr {1-$v}], SET pulse on $e alone, data $v" $v {} [list $e]] }
    }
    set deck [deck_head $cell]
    set meas ""; set t 0.0; set k 0
    set dp [dict create]; set epd [dict create]
    foreach p $dpins { dict set dp $p {{0 0}} }
    foreach p $en { dict set epd $p {{0 0}} }
    set expect {}
    foreach c $cases {
        lassign $c label v bad ens
        # 0-2 ns: write !v with all enables; 3-5 ns: the case; read at 9.5 ns
        foreach {p pol} $data { dict lappend dp $p [list $t [expr {[lv [expr {1-$v}] $pol]*$vdd}]] }
        foreach p $en { dict lappend epd $p [list [expr {$t+0.3}] $vdd] [list [expr {$t+2.0}] 0] }
        foreach {p pol} $data {
            set dv [expr {$p eq $bad ? 1-$v : $v}]
            dict lappend dp $p [list [expr {$t+2.5}] [expr {[lv $dv $pol]*$vdd}]]
        }
        foreach p $ens { dict lappend epd $p [list [expr {$t+3.0}] $vdd] [list [expr {$t+5.0}] 0] }
        # data paths agree again after the write
        foreach {p pol} $data { dict lappend dp $p [list [expr {$t+6.0}] [expr {[lv $v $pol]*$vdd}]] }
        set want [expr {[llength $ens] == [llength $en] ? $v : 1-$v}]
        foreach {o pol} [dict get $s out] {
            append meas ".meas tran m_${k}_$o find v($o) at=[expr {$t+9.5}]n\n"
        }
        lappend expect $k $label $want
        set t [expr {$t+10.0}]; incr k
    }
    foreach p $dpins { append deck [src $p [pwl [dict get $dp $p]]] }
    foreach p $en { append deck [src $p [pwl [dict get $epd $p]]] }
    append deck $meas ".tran 10p [expr {int($t)}]n\n.end\n"
    set r [run_deck ${cell}_set $deck]
    set res {}
    foreach {k label want} $expect {
        set got {}
        foreach {o pol} [dict get $s out] {
            set val [dict get $r [string tolower m_${k}_$o]]
            lappend got [expr {[lv [expr {$val > 0.5*$vdd}] $pol]}]
        }
        lappend res $label $want $got
    }
    return $res
}

set cells $argv
if {![llength $cells]} { set cells [dict keys $spec] }
foreach cell $cells {
    if {![dict exists $spec $cell]} { puts stderr "storage_func: unknown cell $cell"; exit 2 }
    func_test $cell
    set s [dict get $spec $cell]
    if {![dict exists $s latches]} continue
    set fl [upset_test $cell]
    # A strike pulls a node at 1 down through an n-drain and a node at 0 up through a
    # p-drain; charge sharing acts between diffusions of one type (one well), so a pair
    # can be upset by one particle when both nodes hold the same value: those pairs,
    # when they flip the cell, are the mutually vulnerable ones.  Pairs holding opposite
    # values need an n-drain and a p-drain hit together (across the well edge): listed
    # for information only.
    set pol [dict create]
    foreach latch [dict get $s latches] { foreach {n p} $latch { dict set pol $n $p } }
    set singles {}; set pairs {}; set cross {}
    foreach {ns vs} $fl {
        if {[llength $ns] == 1} { lappend singles "$ns (stored $vs)"; continue }
        lassign $ns a b
        if {[dict get $pol $a] eq [dict get $pol $b]} { lappend pairs [lsort $ns] } else { lappend cross "$a $b (stored $vs)" }
    }
    set pairs [lsort -unique $pairs]
    puts "     $cell single-node upsets that flip: [expr {[llength $singles] ? [join $singles {, }] : "none"}]"
    puts "     $cell same-value pairs that flip (vulnerable): [expr {[llength $pairs] ? [join $pairs {, }] : "none"}]"
    puts "     $cell opposite-value pairs that flip (n- and p-drain together, info): [expr {[llength $cross] ? [join $cross {, }] : "none"}]"
    set decl [lsort -unique [declared_pairs $cell]]
    if {[llength $decl]} {
        check [expr {$pairs eq $decl && ![llength $singles]}] "$cell upset: declared pairs {[join $decl {, }]} equal the simulated ones, no single-node upset"
    }
    if {[llength [dict get $s en]] > 1 && [dict get $s kind] eq "latch"} {
        # enable SET alone: the stored value must stay.  One data path wrong for a
        # whole write: the bypass cells (diffdice, tpdice) must store the new value;
        # the basic SET-tolerant DICE may keep the old one (it pauses, as the paper
        # says) but its outputs must agree.
        set bypass [expr {$cell ne "plumbrow__setdice_1"}]
        foreach {label want got} [set_test $cell] {
            set u [lsort -unique $got]
            if {[string match "*alone*" $label] || $bypass} {
                check [expr {$u eq $want}] "$cell SET: $label -> outputs $got, want $want"
            } else {
                check [expr {[llength $u] == 1}] "$cell SET: $label -> outputs $got ([expr {$u eq $want ? "written" : "paused, old value kept"}])"
            }
        }
    }
}
puts "storage_func: $nfail failed"
exit [expr {$nfail ? 1 : 0}]
