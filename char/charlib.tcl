# Shared procedures of the characterizer, the function check and the Liberty checks:
# reading a cell's views (schematic netlist, Verilog model, LEF) and classifying the cell.
# Bad input ends the run with one line naming the file (char::die), never a stack trace.
source [file join [file dirname [file dirname [file normalize [info script]]]] flow spiceinit.tcl]
namespace eval char {
    variable power_pins {VPWR VGND VPB VNB}
    # corner name -> {model section, temperature C, supply V}
    variable corners {
        tt_025C_1v80 {tt 25 1.80}
        ss_100C_1v60 {ss 100 1.60}
        ff_n40C_1v95 {ff -40 1.95}
    }
    # Multi-path storage cells (SET-hardened: the paths are duplicated, not derived inside).
    # In normal use every path carries the same data and enable, so each cell is one Liberty
    # latch/ff whose enable (clock) and data are functions of all paths:
    #   enable/clock  when the circuit writes (setdice, diffdice, tpdice: every enable on;
    #                 tpdiceff: the majority of the clocks, as its Verilog model)
    #   data          what it writes (setdice: both paths, exact while they agree - with one
    #                 path disagreeing the cell pauses, which Liberty cannot say; diffdice: 3 of
    #                 the 4 lines; tpdice/tpdiceff: the majority)
    # dinv: data pins carrying the complement in normal use; qinv: outputs giving !Q.
    # Characterization drives the paths together (char/README).
    variable multipath {
        plumbrow__setdice_1 {
            kind latch enable {GATEA GATEB} data {DA DB} dinv {} qinv {}
            enfunc "GATEA&GATEB" datafunc "DA&DB"
        }
        plumbrow__diffdice_1 {
            kind latch enable {GATE0 GATE1 GATE2 GATE3} data {D0 D1 D2 D3} dinv {D1 D3} qinv {Q1 Q3}
            enfunc "GATE0&GATE1&GATE2&GATE3"
            datafunc "(D0&!D1&D2)|(D0&!D1&!D3)|(D0&D2&!D3)|(!D1&D2&!D3)"
        }
        plumbrow__tpdice_1 {
            kind latch enable {GATEA GATEB GATEC} data {DA DB DC} dinv {} qinv {}
            enfunc "GATEA&GATEB&GATEC" datafunc "(DA&DB)|(DB&DC)|(DA&DC)"
        }
        plumbrow__tpdiceff_1 {
            kind ff enable {CLKA CLKB CLKC} data {DA DB DC} dinv {} qinv {}
            enfunc "(CLKA&CLKB)|(CLKB&CLKC)|(CLKA&CLKC)" datafunc "(DA&DB)|(DB&DC)|(DA&DC)"
        }
    }
}

# Is cell a multi-path storage cell with a model above?
proc char::is_multipath {cell} {
    variable multipath
    return [dict exists $multipath $cell]
}
# ngspice is built with OpenMP: several decks at once on few cores thrash (10x slower);
# one thread per deck, the decks themselves run in parallel
set ::env(OMP_NUM_THREADS) 1

proc char::die {msg} {
    puts stderr "char: error: $msg"
    exit 2
}

proc char::readfile {f} {
    if {![file readable $f]} { die "$f: file not found" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc char::writefile {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -translation lf; puts -nonewline $fh $text; close $fh
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { die "unknown corner '$name' (known: [dict keys $corners])" }
    return [dict get $corners $name]
}

# The deck line that loads the models of a section of the PDK's combined library: an .include of
# the section expanded into dir (flow/spiceinit.tcl spice_models: the same files, read in a
# fraction of the time .lib takes)
proc char::models_line {dir section} {
    if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
    file mkdir $dir
    if {[catch {spice_models $dir $section} f]} { die $f }
    return ".include \"$f\""
}

# Ports of the .subckt named cell in a SPICE file (continuation lines joined).
proc char::subckt_ports {file cell} {
    set t [regsub -all {\n\+} [readfile $file] " "]
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest] && $name eq $cell} {
            set ports {}
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            return $ports
        }
    }
    die "$file: no .subckt $cell"
}

# Number of devices (X or M lines) inside the .subckt of cell.
proc char::device_count {file cell} {
    set t [regsub -all {\n\+} [readfile $file] " "]
    set in 0; set n 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set in [expr {$name eq $cell}]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*[xm]} $line]} { incr n }
    }
    return $n
}

# LEF SIZE of the macro -> {w h} in um.
proc char::lef_size {file cell} {
    set t [readfile $file]
    if {![regexp "MACRO\\s+$cell\\M(.*?)END\\s+$cell\\M" $t -> body]} { die "$file: no MACRO $cell" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> w h]} { die "$file: MACRO $cell has no SIZE" }
    return [list $w $h]
}

# Verilog model: pin directions and output functions.
# Returns dict: inputs {..} outputs {..} func {out expr ...} seq {kind ...} ("" if combinational)
# Combinational functions come from 'assign out = expr;' or gate primitives (not/buf/and/...).
proc char::verilog_model {file cell} {
    set t [readfile $file]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    # power pins sit inside `ifdef USE_POWER_PINS: drop the directives, keep the pins (filtered below)
    regsub -all -line {^\s*`.*$} $t "" t
    if {![regexp "module\\s+$cell\\M(.*?)endmodule" $t -> body]} { die "$file: no module $cell" }
    variable power_pins
    set inputs {}; set outputs {}
    # walk tokens: a direction keyword starts a declaration that ends at ';' or ')' or the next keyword
    set dir ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|\S} $body] {
        switch -- $tok {
            input - output - inout { set dir $tok; continue }
            reg - wire - logic - supply0 - supply1 { if {$tok in {supply0 supply1}} { set dir "" }; continue }
            ";" - ")" - "=" - "(" { set dir ""; continue }
            "," { continue }
        }
        if {$dir ne "" && [regexp {^[A-Za-z_]} $tok] && $tok ni $power_pins} {
            if {$dir eq "input"} { lappend inputs $tok } elseif {$dir eq "output"} { lappend outputs $tok } else {
                die "$file: inout pin $tok is not supported"
            }
        }
    }
    set func {}
    foreach {- o e} [regexp -all -inline {assign\s+([A-Za-z_]\w*)\s*=\s*([^;]+);} $body] {
        dict set func $o [string trim $e]
    }
    # gate primitives: name [inst] (out, in...)
    set wires {}
    foreach {- g args} [regexp -all -inline {\m(not|buf|and|nand|or|nor|xor|xnor)\s+(?:[A-Za-z_]\w*\s*)?\(([^)]*)\)\s*;} $body] {
        set a [lmap x [split $args ,] {string trim $x}]
        set o [lindex $a 0]; set in [lrange $a 1 end]
        switch -- $g {
            not  { set e "~([lindex $in 0])" }
            buf  { set e "([lindex $in 0])" }
            and  { set e "([join $in " & "])" }
            nand { set e "~([join $in " & "])" }
            or   { set e "([join $in " | "])" }
            nor  { set e "~([join $in " | "])" }
            xor  { set e "([join $in " ^ "])" }
            xnor { set e "~([join $in " ^ "])" }
        }
        dict set wires $o $e
    }
    # substitute internal wires until only pins remain (primitive chains like nand0 -> buf0)
    foreach o $outputs {
        if {[dict exists $func $o]} continue
        if {![dict exists $wires $o]} continue
        set e [dict get $wires $o]
        for {set i 0} {$i < 20} {incr i} {
            set changed 0
            foreach {w we} $wires {
                if {$w eq $o} continue
                if {[regexp "\\m$w\\M" $e]} { regsub -all "\\m$w\\M" $e "($we)" e; set changed 1 }
            }
            if {!$changed} break
        }
        dict set func $o $e
    }
    set seq ""
    if {[regexp {\malways\M} $body] && [is_multipath $cell]} {
        # multi-path storage cell: the pins of the model above must be the Verilog pins
        variable multipath
        set seq [dict get $multipath $cell]
        dict set seq multi 1
        set want [concat [dict get $seq data] [dict get $seq enable]]
        if {[lsort $want] ne [lsort $inputs]} { die "$file: inputs {$inputs} differ from the multi-path model of $cell in char/charlib.tcl ({$want})" }
        foreach q [dict get $seq qinv] { if {$q ni $outputs} { die "$file: output $q of the multi-path model of $cell is not in the module" } }
        if {([dict get $seq kind] eq "ff") != [regexp {\malways\s*@\s*\(\s*posedge} $body]} { die "$file: $cell edge/level behaviour differs from its multi-path model ([dict get $seq kind])" }
        return [dict create inputs $inputs outputs $outputs func $func seq $seq]
    }
    if {[regexp {\malways\M} $body]} {
        if {"CLK" in $inputs || "CLK_N" in $inputs} {
            set clk [expr {"CLK" in $inputs ? "CLK" : "CLK_N"}]
            if {$clk eq "CLK_N"} { die "$file: negative-edge flip-flop (CLK_N) is not supported yet" }
            set seq [list kind ff enable $clk]
        } elseif {"GATE" in $inputs || "GATE_N" in $inputs} {
            set seq [list kind latch enable [expr {"GATE" in $inputs ? "GATE" : "GATE_N"}]]
        } else {
            die "$file: 'always' block but no CLK or GATE pin: unknown storage cell"
        }
        if {"D" ni $inputs} { die "$file: storage cell without a D pin (a multi-path cell needs a model in char/charlib.tcl)" }
    }
    # every function must evaluate (a malformed one would end later in a Tcl error)
    set zeros {}
    foreach p $inputs { lappend zeros $p 0 }
    dict for {o e} $func {
        if {[try_func $e $zeros] eq ""} { die "$file: output $o: cannot read its function '$e'" }
    }
    return [dict create inputs $inputs outputs $outputs func $func seq $seq]
}

# Verilog expression -> Liberty function string.
proc char::liberty_func {e} {
    set e [string map {"1'b1" 1 "1'b0" 0 "~" "!" " " ""} $e]
    return $e
}

# Evaluate a Verilog expression (0/1 pins) for the values in dict vals.
proc char::eval_func {e vals} {
    set r [try_func $e $vals]
    if {$r eq ""} { die "function '$e': unresolved name or operator" }
    return $r
}
# The value (0/1) of Verilog expression e with the pin values vals, "" when it cannot be read.
proc char::try_func {e vals} {
    set x [string map {"1'b1" 1 "1'b0" 0 "~" "!"} $e]
    foreach {p v} $vals { regsub -all "\\m$p\\M" $x $v x }
    if {![regexp {^[01!&|^() ]+$} $x] || [catch {expr "($x) ? 1 : 0"} r]} { return "" }
    return $r
}

# Everything the tools need to know about a cell, from its views in lib/<cell>/.
# class: comb, latch, ff, tie, tap, fill, decap
proc char::cell_info {lib cell} {
    variable power_pins
    set dir [file join $lib $cell]
    set sp  [file join $dir $cell.spice]
    set v   [file join $dir $cell.v]
    set lef [file join $dir $cell.lef]
    set ports [subckt_ports $sp $cell]
    set ndev [device_count $sp $cell]
    set m [verilog_model $v $cell]
    set inputs [dict get $m inputs]; set outputs [dict get $m outputs]
    foreach p [concat $inputs $outputs] {
        if {$p ni $ports} { die "$v: pin $p is not a port of the schematic $sp" }
    }
    foreach p $ports {
        if {$p ni $power_pins && $p ni $inputs && $p ni $outputs} { die "$sp: port $p is not a pin of the Verilog model $v" }
    }
    if {![llength $inputs] && ![llength $outputs]} {
        if {$ndev == 0} {
            set class [expr {[string match *tap* $cell] ? "tap" : "fill"}]
        } else { set class decap }
    } elseif {![llength $inputs]} {
        set class tie
        foreach o $outputs {
            if {![dict exists $m func $o]} { die "$v: tie output $o has no assign" }
        }
    } elseif {[dict get $m seq] ne ""} {
        set class [dict get $m seq kind]
    } else {
        set class comb
        foreach o $outputs {
            if {![dict exists $m func $o]} { die "$v: output $o has no function (assign or gate primitive)" }
        }
    }
    # drive strength from the name suffix scales the load index
    set drive 1
    regexp {_(\d+)$} $cell -> drive
    lassign [lef_size $lef $cell] w h
    return [dict create name $cell class $class ports $ports inputs $inputs outputs $outputs \
                func [dict get $m func] seq [dict get $m seq] ndev $ndev drive $drive w $w h $h \
                pg [lmap p $ports {expr {$p in $power_pins ? $p : [continue]}}]]
}

# Cells of a staged library folder (sorted), or the given list checked to exist.
proc char::cells_of {lib cells} {
    if {![file isdirectory $lib]} { die "$lib: library folder not found" }
    if {![llength $cells]} {
        foreach d [lsort [glob -nocomplain -type d -directory $lib *]] { lappend cells [file tail $d] }
    }
    foreach c $cells { if {![file isdirectory [file join $lib $c]]} { die "[file join $lib $c]: unknown cell '$c'" } }
    if {![llength $cells]} { die "$lib: no cells" }
    return [lsort $cells]
}

# Instance line for a cell's extracted subckt: connect ports by name via map (port -> node).
proc char::instance {iname pexports cell map pexfile} {
    set nodes {}
    foreach p $pexports {
        if {![dict exists $map $p]} { die "$pexfile: port $p of $cell has no connection in the testbench" }
        lappend nodes [dict get $map $p]
    }
    return "$iname $nodes $cell"
}

# Job pool of ngspice decks: at most CHAR_JOBS (default: the core count) at a time, each in its
# folder with flow/spiceinit.tcl's .spiceinit (one thread).  pool_start names the pool, pool_add
# queues a deck at the back (or at the front: the next step of a chain, so a chain never waits
# behind the queue), pool_wait returns when the queue is empty and every deck has ended.  A deck
# may name a command that is called with its log when it ends; it may queue further decks.  An
# error raised by one stops the pool from starting more decks, and pool_wait ends the run with it
# (char::die) once the running ones have ended, so no ngspice is left behind.
# Progress goes to stderr (decks done of how many so far, at each end and at least once a minute)
# under the pool's name; the CPU seconds each deck took (user + system, sh's `times`) are kept in
# char::cpu(<deck>) and summed by char::cpu_of.
namespace eval char { variable cpu; array set cpu {} }
proc char::pool_start {what} {
    variable queue {}
    variable running 0
    variable done 0
    variable total 0
    variable what_ $what
    variable t0 [clock seconds]
    variable said [clock seconds]
    variable perr ""
    variable jobs [expr {[info exists ::env(CHAR_JOBS)] ? $::env(CHAR_JOBS) : [ncores]}]
    after 30000 [namespace current]::heartbeat
}
proc char::pool_add {deck log {then ""} {where back}} {
    variable queue; variable total
    set job [list $deck $log $then]
    if {$where eq "front"} { set queue [linsert $queue 0 $job] } else { lappend queue $job }
    incr total
    pool_fill
}
proc char::pool_fill {} {
    variable queue; variable running; variable jobs; variable perr; variable out
    while {$running < $jobs && [llength $queue] && $perr eq ""} {
        set queue [lassign $queue job]
        lassign $job deck log then
        set dir [file dirname $deck]
        spiceinit_write $dir
        set here [pwd]; cd $dir
        # sh holds the pipe until ngspice ends (its end of file is the completion event), then
        # prints the CPU time of its child
        set ch [open |[list sh -c "ngspice [file tail $deck] > [file tail $log] 2>&1 < /dev/null; times"] r]
        cd $here
        set out($ch) ""
        incr running
        fileevent $ch readable [list [namespace current]::pool_ended $ch $deck $log $then]
    }
}
proc char::pool_ended {ch deck log then} {
    variable running; variable done; variable cpu; variable perr; variable out
    append out($ch) [read $ch]
    if {![eof $ch]} return
    catch {close $ch}
    # `times`: the shell's own user/system time, then its children's (0m18.230000s 0m0.120000s)
    set s ?
    if {[regexp {^\d+m[\d.]+s \d+m[\d.]+s\s+(\d+)m([\d.]+)s (\d+)m([\d.]+)s} [string trim $out($ch)] -> um us sm ss]} {
        set s [format %.1f [expr {$um * 60 + $us + $sm * 60 + $ss}]]
        set cpu($deck) $s
    }
    unset out($ch)
    incr done
    progress "[file rootname [file tail $deck]] done, $s s CPU"
    if {$then ne "" && $perr eq ""} {
        if {[catch {uplevel #0 [list {*}$then $log]} e]} { set perr $e }
    }
    incr running -1
    pool_fill
}
proc char::pool_wait {} {
    variable queue; variable running; variable perr
    while {$running > 0 || ([llength $queue] && $perr eq "")} { vwait [namespace current]::running }
    after cancel [namespace current]::heartbeat
    if {$perr ne ""} { die $perr }
}
# Run ngspice decks (deck log deck log ...) in a pool named what, the first ones first; return
# when all have ended.
proc char::run_ngspice_all {pairs {what ngspice}} {
    pool_start $what
    foreach {deck log} $pairs { pool_add $deck $log }
    pool_wait
}
# CPU seconds of the decks given that have ended (char::cpu), as one number
proc char::cpu_of {decks} {
    variable cpu
    set s 0.0
    foreach d $decks { if {[info exists cpu($d)]} { set s [expr {$s + $cpu($d)}] } }
    return $s
}
proc char::progress {msg} {
    variable done; variable total; variable what_; variable t0; variable said
    set said [clock seconds]
    puts stderr "$what_: $done/$total decks done, [expr {$said - $t0}] s ($msg)"
    flush stderr
}
proc char::heartbeat {} {
    variable said; variable running
    if {[clock seconds] - $said >= 50} { progress "$running running" }
    after 30000 [namespace current]::heartbeat
}
proc char::ncores {} {
    # without OMP_NUM_THREADS: GNU nproc reports that instead of the cores (this file sets it to 1
    # for ngspice, which made every pool run one deck at a time)
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] || ![string is integer -strict $n]} { set n 2 }
    return $n
}

# For a combinational output o and input p: a side-input vector that makes o depend on p,
# and the sense.  Returns {sense sides} with sides a dict pin -> 0/1.
proc char::sensitize {ci o p} {
    set others [lmap x [dict get $ci inputs] {expr {$x eq $p ? [continue] : $x}}]
    set e [dict get $ci func $o]
    set found {}
    set senses {}
    for {set v 0} {$v < (1 << [llength $others])} {incr v} {
        set sides {}
        set k 0
        foreach x $others { dict set sides $x [expr {($v >> $k) & 1}]; incr k }
        set y0 [char::eval_func $e [dict merge $sides [list $p 0]]]
        set y1 [char::eval_func $e [dict merge $sides [list $p 1]]]
        if {$y0 != $y1} {
            lappend senses [expr {$y1 ? "positive_unate" : "negative_unate"}]
            if {$found eq ""} { set found $sides }
        }
    }
    if {![llength $senses]} { return {} }
    set senses [lsort -unique $senses]
    set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
    return [list $sense $found]
}

