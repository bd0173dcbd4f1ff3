#!/usr/bin/env tclsh
# Tap spacing of a placed block: in every one-row row (the template's site_name; the
# double-height rows of site_name_dbl overlap them and hold no taps) the template's tap cells
# keep every point of the row within half of tap_max_spacing of a tap's centre:
#   - two consecutive taps at most tap_max_spacing apart, origin to origin (the tap cells are one
#     master: centre to centre alike).  This is the spacing of kit (b)'s abutment arrays, whose
#     runs between two taps are at most tap_max_spacing minus the tap's width wide;
#   - each row end at most tap_max_spacing / 2 from the centre of its nearest tap: a row end
#     is read as a mirror, beyond which the next tap would lie as far again.
#   tclsh block/taps.tcl -template T.tcl (-odb F.odb | -def F.def -lef cells.lef ...)
# With -def the template's tech_lef is read first, then each -lef, then the DEF.  OpenROAD reads
# the design and prints the rows and the tap instances; this script judges them.
# Prints a FAIL line per fault (naming the row and the x range) and one verdict line
# "tap spacing: PASS: ..." or "tap spacing: FAIL: ..."; exit 0 PASS, 1 FAIL, 2 bad input (one
# line on stderr naming the file).  Nothing checked is never a pass: no one-row row, a row
# without a tap, a tap in no row or not placed fail; a design OpenROAD cannot read, a template
# without the entries, or a line of OpenROAD's output this script does not read exit 2.
proc die {msg} { if {[info exists ::work]} { catch {file delete -force $::work} }; puts stderr "tap spacing: error: $msg"; exit 2 }
set opt [dict create template "" odb "" def "" lef {}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    set k [string range $a 1 end]
    if {[string index $a 0] ne "-" || ![dict exists $opt $k] || $i + 1 >= [llength $argv]} { die "$a: unknown option or no value (tclsh block/taps.tcl -template T (-odb F | -def F -lef L ...))" }
    if {$k eq "lef"} { dict lappend opt lef [lindex $argv [incr i]] } else { dict set opt $k [lindex $argv [incr i]] }
}
set tplf [dict get $opt template]
if {$tplf eq ""} { die "-template missing" }
if {([dict get $opt odb] eq "") == ([dict get $opt def] eq "")} { die "give one of -odb and -def" }
if {![file readable $tplf]} { die "$tplf: template not found" }
namespace eval ::tpl {}
if {[catch {namespace eval ::tpl [list source $tplf]} e]} { die "$tplf: [lindex [split $e \n] 0]" }
foreach v {name tap_cell tap_max_spacing site_name tech_lef} {
    if {![info exists ::tpl::$v]} { die "$tplf: missing entry '$v'" }
}
set tap $::tpl::tap_cell
set smax $::tpl::tap_max_spacing
if {![string is double -strict $smax] || $smax <= 0} { die "$tplf: tap_max_spacing '$smax' is not a positive number" }
set site $::tpl::site_name
# the design and the LEFs OpenROAD reads
set design [expr {[dict get $opt odb] ne "" ? [dict get $opt odb] : [dict get $opt def]}]
if {![file readable $design]} { die "$design: file not found" }
set lefs {}
if {[dict get $opt def] ne ""} {
    set tl $::tpl::tech_lef
    foreach {- e} [regexp -all -inline {\$([A-Z_]+)} $tl] { if {![info exists ::env($e)]} { die "$tplf: tech_lef needs \$$e, which is not set" } }
    set tl [subst -nocommands -nobackslashes [regsub -all {\$([A-Z_]+)} $tl {$::env(\1)}]]
    foreach f [concat [list $tl] [dict get $opt lef]] {
        if {![file readable $f]} { die "$f: LEF not found" }
        lappend lefs [file normalize $f]
    }
}
set dname $design
set design [file normalize $design]

# ---- OpenROAD: rows and tap instances, in database units
# OpenROAD's script and log: under the repository's build/ folder, removed after the run
set work [file join [file dirname [file dirname [file normalize [info script]]]] build taps [pid]]
if {[catch {file mkdir $work} e]} { die "$work: cannot make the run folder: $e" }
set s "set tapname [list $tap]\nif {\[catch {\n"
if {[dict get $opt odb] ne ""} {
    append s "    read_db [list $design]\n"
} else {
    foreach f $lefs { append s "    read_lef [list $f]\n" }
    append s "    read_def [list $design]\n"
}
append s "} e\]} { puts \"TAPS_READ_ERROR \[string map {\\n { }} \$e\]\"; exit }
set block \[ord::get_db_block\]
if {\$block eq {NULL} || \$block eq {}} { puts TAPS_NO_BLOCK; exit }
puts \"TAPS_DBU \[\$block getDbUnitsPerMicron\]\"
set m \[\[ord::get_db\] findMaster \$tapname\]
if {\$m ne {NULL} && \$m ne {}} { puts \"TAPS_MASTER \[\$m getWidth\]\" }
foreach row \[\$block getRows\] {
    set st \[\$row getSite\]
    puts \[list TAPS_ROW \[\$row getName\] \[\$st getName\] {*}\[\$row getOrigin\] \[\$row getSiteCount\] \[\$row getSpacing\] \[\$st getWidth\] \[\$st getHeight\] \[\$row getDirection\]\]
}
set n 0
foreach inst \[\$block getInsts\] {
    incr n
    if {\[\[\$inst getMaster\] getName\] ne \$tapname} continue
    set b \[\$inst getBBox\]
    puts \[list TAPS_INST \[\$inst getName\] \[\$inst getPlacementStatus\] \[\$b xMin\] \[\$b yMin\] \[\$b xMax\] \[\$b yMax\]\]
}
puts \"TAPS_DONE \$n\"
"
set fh [open [file join $work taps.tcl] w]; puts $fh $s; close $fh
set log [file join $work taps.log]
catch {exec openroad -no_init -exit [file join $work taps.tcl] < /dev/null >& $log}
if {![file readable $log]} { file delete -force $work; die "$dname: OpenROAD wrote no output (openroad on PATH?)" }
set fh [open $log]; set out [read $fh]; close $fh
file delete -force $work
if {[regexp -line {^TAPS_READ_ERROR (.*)$} $out -> e]} {
    # the reader's first complaint says where (a DEF parser error names the line)
    set from [string first {Reading DEF file} $out]
    set why [lindex [lsearch -all -inline -regexp [split [string range $out [expr {max($from, 0)}] end] \n] {ERROR \(|\] error: |^\[ERROR }] 0]
    regsub {^\[(WARNING|ERROR) [A-Z]+-[0-9]+\] } $why {} why
    die "$dname: OpenROAD could not read it ($e): [string range [expr {$why ne "" ? $why : $e}] 0 300]"
}
if {[regexp -line {^TAPS_NO_BLOCK$} $out]} { die "$dname: OpenROAD read no design from it" }
if {![regexp -line {^TAPS_DONE (\d+)$} $out -> ninst]} {
    set last [lindex [lsearch -all -inline -regexp [split $out \n] {ERROR|Error}] 0]
    die "$dname: OpenROAD did not list the rows and taps to its end[expr {$last ne "" ? ": [string range $last 0 300]" : ""}]"
}
if {![regexp -line {^TAPS_DBU (\d+)$} $out -> dbu] || $dbu <= 0} { die "$dname: no database units per micron in OpenROAD's listing" }
set rows {}; set taps {}; set tapw ""
foreach line [split $out \n] {
    if {[string match TAPS_ROW* $line]} {
        if {[catch {llength $line} n] || $n != 10} { die "$dname: a row OpenROAD listed does not read: '$line'" }
        lassign $line - name st x y ns sp sw sh dir
        foreach v [list $x $y $ns $sp $sw $sh] { if {![string is integer -strict $v]} { die "$dname: row $name: '$v' is not a number" } }
        lappend rows [list $name $st $x $y $ns $sp $sw $sh $dir]
    } elseif {[string match TAPS_INST* $line]} {
        if {[catch {llength $line} n] || $n != 7} { die "$dname: a tap instance OpenROAD listed does not read: '$line'" }
        lassign $line - name st x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] { if {![string is integer -strict $v]} { die "$dname: tap $name: '$v' is not a number" } }
        lappend taps [list $name $st $x1 $y1 $x2 $y2]
    } elseif {[regexp {^TAPS_MASTER (\d+)$} $line -> tapw]} {
    } elseif {[string match TAPS_* $line] && ![regexp {^TAPS_(DBU|DONE) } $line]} {
        die "$dname: a line of the listing this script does not read: '$line'"
    }
}

# ---- the rule, in database units
set smax_dbu [expr {round($smax * $dbu)}]
if {abs($smax * $dbu - $smax_dbu) > 1e-6} { die "$tplf: tap_max_spacing $smax um is not a whole number of database units (1/$dbu um)" }
proc um {v} { global dbu; set t [format %.3f [expr {double($v) / $dbu}]]; regsub {\.?0+$} $t {} t; return $t }
set fails {}
proc fail {msg} { global fails; lappend fails $msg; puts "FAIL $msg" }
set one {}; set other [dict create]
foreach r $rows {
    lassign $r name st x y ns sp sw sh dir
    if {$st ne $site} { dict incr other $st; continue }
    if {$dir ne "HORIZONTAL"} { fail "row $name (site $st) runs $dir: a one-row row runs horizontally"; continue }
    if {$ns < 1} { fail "row $name (site $st) has $ns sites"; continue }
    lappend one [list $name $x $y [expr {$x + ($ns - 1) * $sp + $sw}] [expr {$y + $sh}] $sp]
}
if {![llength $one]} {
    fail "$dname: no one-row row (site $site) in the design[expr {[dict size $other] ? " (rows of other sites: [dict keys $other])" : ""}]: nothing to check"
    puts "tap spacing: FAIL: no one-row row (site $site) in [file tail $design] (template $::tpl::name: $tap, tap_max_spacing $smax um)"
    exit 1
}
# each tap into the one-row row that holds it
set inrow [dict create]
set nplaced 0; set ntapbad 0
foreach t $taps {
    lassign $t name st x1 y1 x2 y2
    if {$st in {NONE UNPLACED}} { fail "tap $name is not placed ($st)"; incr ntapbad; continue }
    set hit ""
    foreach r $one {
        lassign $r rn rx1 ry1 rx2 ry2
        if {$y1 == $ry1 && $y2 == $ry2 && $x1 >= $rx1 && $x2 <= $rx2} { set hit $rn; break }
    }
    if {$hit eq ""} { fail "tap $name at x [um $x1]-[um $x2] um, y [um $y1]-[um $y2] um lies in no one-row row"; incr ntapbad; continue }
    dict lappend inrow $hit [list $x1 $x2 $name]
    incr nplaced
}
set badrows {}; set worst 0; set worst_end 0
set gaps [dict create]   ;# spacing in sites -> count
foreach r $one {
    lassign $r rn rx1 ry1 rx2 ry2 sp
    set where "row $rn (y [um $ry1] um, x [um $rx1]-[um $rx2] um)"
    if {![dict exists $inrow $rn]} { fail "$where: no tap ($tap) in the row"; lappend badrows $rn; continue }
    set ts [lsort -integer -index 0 [dict get $inrow $rn]]
    set bad 0
    # row start to the first tap's centre, the last tap's centre to the row end: at most smax/2
    lassign [lindex $ts 0] a1 a2 an
    set d2 [expr {$a1 + $a2 - 2 * $rx1}]
    set worst_end [expr {max($worst_end, $d2)}]
    if {$d2 > $smax_dbu} {
        fail "$where: the row start x [um $rx1] um is [um [expr {$d2 / 2.0}]] um from the centre of its first tap $an (x [um $a1]-[um $a2] um), more than half of tap_max_spacing ([um [expr {$smax_dbu / 2.0}]] um): x [um $rx1]-[um $a1] um"
        set bad 1
    }
    lassign [lindex $ts end] b1 b2 bn
    set d2 [expr {2 * $rx2 - $b1 - $b2}]
    set worst_end [expr {max($worst_end, $d2)}]
    if {$d2 > $smax_dbu} {
        fail "$where: the row end x [um $rx2] um is [um [expr {$d2 / 2.0}]] um from the centre of its last tap $bn (x [um $b1]-[um $b2] um), more than half of tap_max_spacing ([um [expr {$smax_dbu / 2.0}]] um): x [um $b2]-[um $rx2] um"
        set bad 1
    }
    # consecutive taps, origin to origin
    foreach p [lrange $ts 0 end-1] q [lrange $ts 1 end] {
        lassign $p p1 p2 pn; lassign $q q1 q2 qn
        set d [expr {$q1 - $p1}]
        set worst [expr {max($worst, $d)}]
        dict incr gaps [expr {$d % $sp ? "[um $d] um" : $d / $sp}]
        if {$d > $smax_dbu} {
            fail "$where: taps $pn and $qn are [um $d] um apart (x [um $p1] and [um $q1] um, origin to origin), more than tap_max_spacing $smax um: x [um $p2]-[um $q1] um between them"
            set bad 1
        }
    }
    if {$bad} { lappend badrows $rn }
}
set lim "tap_max_spacing $smax um between consecutive taps, [um [expr {$smax_dbu / 2.0}]] um from a row end to a tap centre (template $::tpl::name)"
set oth [expr {[dict size $other] ? "; rows of other sites not checked: [join [lmap {k v} $other {string cat "$v $k"}] {, }]" : ""}]
set spacings [join [lmap k [lsort -dictionary -decreasing [dict keys $gaps]] {string cat "$k x [dict get $gaps $k]"}] {, }]
puts "tap spacings (sites x count): [expr {$spacings eq "" ? "none (at most one tap per row)" : $spacings}]"
if {[llength $fails]} {
    puts "tap spacing: FAIL: [llength $badrows] of [llength $one] one-row rows fail[expr {$ntapbad ? ", $ntapbad taps unplaced or in no one-row row" : ""}] ([llength $fails] FAIL line[expr {[llength $fails] > 1 ? "s" : ""}]); $lim$oth"
    exit 1
}
set sw [lindex $one 0 5]
puts "tap spacing: PASS: [llength $one] one-row rows (site $site), $nplaced taps ($tap); consecutive taps at most [um $worst] um apart[expr {$worst % $sw == 0 && $worst > 0 ? " ([expr {$worst / $sw}] sites)" : ""}], row ends at most [um [expr {$worst_end / 2.0}]] um from a tap centre; $lim$oth"
exit 0
