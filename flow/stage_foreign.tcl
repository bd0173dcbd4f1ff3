#!/usr/bin/env tclsh
# Stage a foreign (PDK) standard-cell library for the kit: one folder per cell under OUT with
#   <cell>.mag    symlink to $PDK_ROOT/sky130A/libs.ref/<lib>/mag/<cell>.mag (read in place)
#   <cell>.lef    the cell's MACRO cut out of libs.ref/<lib>/lef/<lib>.lef
#   <cell>.spice  the cell's .subckt cut out of libs.ref/<lib>/spice/<lib>.spice
#   <cell>.gds    (with -gds) the cell and its subtree cut out of libs.ref/<lib>/gds/<lib>.gds by KLayout
# Everything written lands under OUT (inside build/, git-ignored); nothing of the kit library is
# copied into the repository.  A cell missing from one of the sources simply lacks that view:
# the kit then says so per cell.
#   tclsh flow/stage_foreign.tcl -lib sky130_fd_sc_hd -out build/foreign/sky130_fd_sc_hd/lib ?-gds? ?cell ...?
proc die {msg} { puts stderr "stage_foreign: error: $msg"; exit 2 }

set lib ""; set out ""; set gds 0; set want {}
while {[llength $argv]} {
    set a [lindex $argv 0]; set argv [lrange $argv 1 end]
    switch -- $a {
        -lib { set lib [lindex $argv 0]; set argv [lrange $argv 1 end] }
        -out { set out [lindex $argv 0]; set argv [lrange $argv 1 end] }
        -gds { set gds 1 }
        default { if {[string match -* $a]} { die "unknown option $a" }; lappend want $a }
    }
}
if {$lib eq "" || $out eq ""} { die "usage: stage_foreign.tcl -lib LIB -out DIR ?-gds? ?cell ...?" }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set ref [file join $env(PDK_ROOT) sky130A libs.ref $lib]
if {![file isdirectory $ref]} { die "$ref: library not found" }
set leff [file join $ref lef $lib.lef]
set spif [file join $ref spice $lib.spice]
set gdsf [file join $ref gds $lib.gds]
foreach f [list $leff $spif] { if {![file readable $f]} { die "$f: not readable" } }

# MACRO blocks of the library LEF, verbatim, with the LEF header lines before the first MACRO
set fh [open $leff]; set text [read $fh]; close $fh
set header ""; set macros [dict create]; set cur ""; set block ""
foreach line [split $text \n] {
    if {$cur eq ""} {
        if {[regexp {^MACRO\s+(\S+)} $line -> cur]} { set block "$line\n"; continue }
        if {![dict size $macros] && ![regexp {^END LIBRARY} $line]} { append header "$line\n" }
        continue
    }
    append block "$line\n"
    if {[regexp "^END\\s+[string map {. \\.} $cur]\\s*\$" $line]} { dict set macros $cur $block; set cur "" }
}
if {$cur ne ""} { die "$leff: MACRO $cur has no END" }

# .subckt blocks of the library SPICE
set fh [open $spif]; set text [read $fh]; close $fh
set subckts [dict create]; set cur ""
foreach line [split $text \n] {
    if {$cur eq ""} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} { set block "$line\n" }
        continue
    }
    append block "$line\n"
    if {[regexp -nocase {^\.ends} $line]} { dict set subckts $cur $block; set cur "" }
}

set cells $want
if {![llength $cells]} { set cells [lsort [lmap m [dict keys $macros] {expr {[string match ${lib}__* $m] ? $m : [continue]}}]] }
# a cell asked for by name and found in none of the sources is a misspelt name, not a cell without
# views: refused before anything is staged
foreach c $want {
    if {![file exists [file join $ref mag $c.mag]] && ![dict exists $macros $c] && ![dict exists $subckts $c]} {
        die "$leff: no MACRO $c (nor $c in $spif or [file join $ref mag]): not a cell of $lib"
    }
}
file mkdir $out
set out [file normalize $out]
set nm 0; set nl 0; set ns 0
foreach c $cells {
    set d [file join $out $c]
    file delete -force $d
    file mkdir $d
    set mag [file join $ref mag $c.mag]
    if {[file exists $mag]} {
        file link -symbolic [file join $d $c.mag] $mag; incr nm
        # subcells a layout uses (macro_sparecell) are found beside it, as the kit's .mag reader expects
        set fh [open $mag]; set mtext [read $fh]; close $fh
        foreach {- sub} [regexp -all -inline -line {^use\s+(\S+)} $mtext] {
            set sf [file join $ref mag $sub.mag]
            if {[file exists $sf] && ![file exists [file join $d $sub.mag]]} { file link -symbolic [file join $d $sub.mag] $sf }
        }
    }
    if {[dict exists $macros $c]} {
        set fh [open [file join $d $c.lef] w]; puts -nonewline $fh "$header[dict get $macros $c]END LIBRARY\n"; close $fh; incr nl
    }
    if {[dict exists $subckts $c]} {
        # a hierarchical cell (macro_sparecell) takes the subcircuits it instantiates along
        set need [list $c]; set text ""
        for {set i 0} {$i < [llength $need]} {incr i} {
            set blk [dict get $subckts [lindex $need $i]]
            append text $blk
            foreach {- m} [regexp -all -inline -line {(\S+)\s*$} [string map [list "\n+" " "] $blk]] {
                if {[dict exists $subckts $m] && $m ni $need} { lappend need $m }
            }
        }
        set fh [open [file join $d $c.spice] w]; puts -nonewline $fh "* $c from $lib.spice\n$text"; close $fh; incr ns
    }
}
set ng 0
if {$gds} {
    if {![file readable $gdsf]} { die "$gdsf: not readable" }
    # KLayout cuts every cell out of the library GDS in one run (Tcl cannot read GDS)
    set py [file join $out .split_gds.py]
    set fh [open $py w]
    puts $fh {import klayout.db as db
ly = db.Layout()
ly.read(gds)
for name in open(cells).read().split():
    c = ly.cell(name)
    if c is None:
        print("GDS_MISSING " + name)
        continue
    o = db.SaveLayoutOptions()
    o.add_cell(c.cell_index())
    ly.write("%s/%s/%s.gds" % (out, name, name), o)
    print("GDS_OK " + name)
print("SPLIT_DONE")}
    close $fh
    set lst [file join $out .cells.txt]
    set fh [open $lst w]; puts $fh [join $cells \n]; close $fh
    catch {exec klayout -b -r $py -rd gds=$gdsf -rd cells=$lst -rd out=$out 2>@1} log
    if {[string first SPLIT_DONE $log] < 0} { die "klayout did not split $gdsf: [lindex [split $log \n] end]" }
    set ng [regexp -all {GDS_OK } $log]
}
puts "stage_foreign: [llength $cells] cells of $lib in $out: $nm .mag (in place), $nl .lef, $ns .spice, $ng .gds"
