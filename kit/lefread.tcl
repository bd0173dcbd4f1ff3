# LEF reader (pure Tcl).  Reads cell LEFs written by Magic's `lef write` and whole
# library LEFs (many MACROs, plus SITE/LAYER/VIA blocks which it skips).
#   lef::read file  -> dict macro-name -> macro dict (cached per file)
# A macro dict holds:
#   name class origin {x y} size {w h} site symmetry file line
#   pins   dict pin -> {direction use ports line direction_line use_line tristate antenna}
#          ports: list of port, a port is a list of {layer rect line}; line: the PIN statement's
#          line, direction_line/use_line: those statements' lines ("" when absent); tristate 1 for
#          DIRECTION OUTPUT TRISTATE (direction then reads OUTPUT); antenna: the pin's ANTENNA*
#          statements in file order, each {keyword value text layer model line}: value a double
#          (um2 for the area figures, a ratio for ANTENNAMAX*CAR), text the number as written (its
#          decimals say how it was rounded), layer "" without LAYER, model the ANTENNAMODEL in
#          force (OXIDE1 until one is given)
#   obs    list of {layer rect line}
#   vias   list of {name x y line}             (VIA statements inside PORT/OBS; not expanded)
# Coordinates are integers in geom::unit per um (exact).  Bad input -> ::kit::die "<file>:<line>: <what>".
if {[info commands ::lef::read] ne ""} return
namespace eval ::lef {
    variable cache [dict create]
    variable toks {}
    variable lines {}
    variable pos 0
    variable file ""
}

proc ::lef::read {path} {
    variable cache
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    if {![file readable $path]} { ::kit::die "$path: LEF not readable" }
    set fh [open $path]; set text [::read $fh]; close $fh
    set macros [parse $path $text]
    dict set cache $path $macros
    return $macros
}

# Split into tokens (quoted strings kept whole, ';' its own token, '#' comments dropped).
proc ::lef::tokenize {text} {
    variable toks; variable lines
    set toks {}; set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        foreach t [regexp -all -inline {"[^"]*"|#.*|;|[^\s;]+} $line] {
            if {[string index $t 0] eq "#"} break
            lappend toks $t
            lappend lines $n
        }
    }
}

proc ::lef::err {msg {at ""}} {
    variable file; variable lines; variable pos
    if {$at eq ""} { set at [expr {min($pos, [llength $lines]-1)}] }
    set ln [lindex $lines $at]
    if {$ln eq ""} { set ln "end" }
    ::kit::die "$file:$ln: $msg"
}

# The file ends inside a block opened at token index at: named at the file's last line (a
# file cut short), with the line the block opened on.
proc ::lef::err_eof {what at} {
    variable file; variable lines
    set last [expr {[llength $lines] ? [lindex $lines end] : 1}]
    ::kit::die "$file:$last: the file ends inside $what (opened on line [lindex $lines $at]; cut short?)"
}

proc ::lef::peek {} { variable toks; variable pos; return [lindex $toks $pos] }
proc ::lef::eof {} { variable toks; variable pos; return [expr {$pos >= [llength $toks]}] }
proc ::lef::next {what} {
    variable toks; variable pos
    if {$pos >= [llength $toks]} { err "unexpected end of file (in $what)" }
    set t [lindex $toks $pos]; incr pos
    return $t
}
proc ::lef::line {} { variable lines; variable pos; return [lindex $lines $pos] }

# Skip a simple statement up to and including its ';'.  An END, or a keyword that opens a
# statement of the enclosing block (stops, glob patterns), before the ';' means the ';' is
# missing: the statement would otherwise swallow the next one (a LAYER or RECT of a port,
# the DIRECTION of a pin) and that data would be lost without a word.
proc ::lef::skip_statement {what {stops {}}} {
    variable pos; variable toks
    set start $pos
    while {1} {
        if {[eof]} { err "missing ';' after $what" [expr {$start-1}] }
        set t [next $what]
        if {$t eq ";"} return
        if {$t eq "END"} { err "missing ';' after $what" [expr {$start-1}] }
        foreach k $stops {
            if {[string match $k $t]} { err "missing ';' after $what (the next statement $t begins before it)" [expr {$start-1}] }
        }
    }
}

# Skip a block ending in "END name" (SITE, LAYER, VIA, UNITS ...).
proc ::lef::skip_block {endname what} {
    variable pos; variable toks
    set start $pos
    while {1} {
        if {[eof]} { err_eof "$what, no END $endname" [expr {$start-1}] }
        set t [next $what]
        if {$t eq "END" && [peek] eq $endname} { incr pos; return }
    }
}

# Numbers up to ';' -> list of integers (geom units); optional leading MASK n skipped.
proc ::lef::numbers {what} {
    variable pos
    set start [expr {$pos-1}]
    set out {}
    if {[peek] eq "MASK"} {
        incr pos
        set mk [next $what]
        if {![string is integer -strict $mk] || $mk < 1} { err "bad MASK '$mk' in $what" [expr {$pos-1}] }
    }
    while {1} {
        if {[eof]} { err "missing ';' after $what" $start }
        set t [next $what]
        if {$t eq ";"} break
        set v [geom::parse_um $t]
        if {$v eq ""} {
            if {[regexp {^[A-Z]+$} $t]} { err "missing ';' after $what" $start }
            err "bad number '$t' in $what" [expr {$pos-1}]
        }
        lappend out $v
    }
    return $out
}

proc ::lef::parse {path text} {
    variable file $path
    variable pos 0
    variable toks; variable lines
    tokenize $text
    set macros [dict create]
    # Statements and blocks the kit does not need are skipped: the library-level settings below
    # and the SITE, LAYER, VIA, VIARULE, NONDEFAULTRULE, UNITS, PROPERTYDEFINITIONS, SPACING and
    # BEGINEXT blocks of a tech LEF.  The LEF grammar makes this harmless: none of them holds a
    # MACRO or changes a macro's geometry or pins, and the kit takes every rule it checks from
    # the template's tech LEF, which kit/pin_via.tcl and pin_access.tcl read themselves.
    set simple {VERSION BUSBITCHARS DIVIDERCHAR NAMESCASESENSITIVE MANUFACTURINGGRID USEMINSPACING
                CLEARANCEMEASURE NOWIREEXTENSIONATPIN FIXEDMASK MAXVIASTACK}
    set stops [concat {MACRO SITE LAYER VIA VIARULE NONDEFAULTRULE UNITS PROPERTYDEFINITIONS SPACING BEGINEXT} $simple]
    set ended 0
    while {![eof]} {
        set at $pos
        set t [next "library"]
        switch -- $t {
            MACRO {
                set name [next MACRO]
                if {[dict exists $macros $name]} { err "MACRO $name defined twice" $at }
                dict set macros $name [parse_macro $name $at]
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                set n [next $t]
                skip_block $n "$t $n"
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                skip_block $t $t
            }
            BEGINEXT { while {[next BEGINEXT] ne "ENDEXT"} {} }
            END {
                set n [next END]
                if {$n ne "LIBRARY"} { err "END $n outside any block" $at }
                # a tool stops reading at END LIBRARY: a MACRO after it would be lost
                if {![eof]} { err "text after END LIBRARY ('[peek]')" }
                set ended 1
                break
            }
            default {
                if {$t in $simple} { skip_statement $t $stops } else { err "unknown statement '$t'" $at }
            }
        }
    }
    # The LEF grammar lets END LIBRARY out since 5.6, but Magic's `lef write` and the PDK's
    # LEFs end with it; without it a file cut between two MACROs would pass with the later
    # macros missing.
    if {!$ended} {
        set last [expr {[llength $toks] ? [lindex $lines end] : 1}]
        ::kit::die "$file:$last: the file ends without END LIBRARY (cut short?)"
    }
    return $macros
}

proc ::lef::parse_macro {name at} {
    variable pos; variable file; variable lines
    set m [dict create name $name class "" origin {0 0} size "" site "" symmetry "" \
               file $file line [lindex $lines $at] pins [dict create] obs {} vias {}]
    # FOREIGN EEQ LEQ SOURCE POWER FIXEDMASK PROPERTY are skipped: they name another view or
    # cell, or carry a property; none of them changes the macro's size, pins or geometry.
    set simple {FOREIGN EEQ LEQ SOURCE POWER FIXEDMASK PROPERTY}
    set stops [concat {CLASS ORIGIN SIZE SYMMETRY SITE PIN OBS DENSITY MACRO} $simple]
    while {1} {
        if {[eof]} { err_eof "MACRO $name, no END $name" $at }
        set sat $pos
        set t [next "MACRO $name"]
        switch -- $t {
            CLASS {
                set c {}
                while {[set x [next "CLASS"]] ne ";"} {
                    if {$x in $stops || $x eq "END"} { err "missing ';' after CLASS" $sat }
                    lappend c $x
                }
                # the classes and subclasses of the LEF grammar
                set ok [expr {[llength $c] == 1 && [lindex $c 0] in {COVER RING BLOCK PAD CORE ENDCAP}}]
                if {[llength $c] == 2} {
                    lassign $c k sub
                    set ok [expr {($k eq "COVER" && $sub eq "BUMP")
                        || ($k eq "BLOCK" && $sub in {BLACKBOX SOFT})
                        || ($k eq "PAD" && $sub in {INPUT OUTPUT INOUT POWER SPACER AREAIO})
                        || ($k eq "CORE" && $sub in {FEEDTHRU TIEHIGH TIELOW SPACER ANTENNACELL WELLTAP})
                        || ($k eq "ENDCAP" && $sub in {PRE POST TOPLEFT TOPRIGHT BOTTOMLEFT BOTTOMRIGHT})}]
                }
                if {!$ok} { err "bad CLASS '[join $c]' in MACRO $name" $sat }
                dict set m class $c
            }
            ORIGIN {
                set v [numbers "ORIGIN"]
                if {[llength $v] != 2} { err "ORIGIN needs 2 numbers, got [llength $v]" $sat }
                dict set m origin $v
            }
            SIZE {
                set w [geom::parse_um [next SIZE]]
                set by [next SIZE]
                set h [geom::parse_um [next SIZE]]
                if {$w eq "" || $h eq "" || $by ne "BY"} { err "SIZE must read 'SIZE w BY h ;'" $sat }
                if {[next SIZE] ne ";"} { err "missing ';' after SIZE" $sat }
                dict set m size [list $w $h]
            }
            SYMMETRY {
                set s {}
                while {[set x [next SYMMETRY]] ne ";"} {
                    if {$x ni {X Y R90}} {
                        if {$x in $stops || $x eq "END"} { err "missing ';' after SYMMETRY" $sat }
                        err "bad SYMMETRY '$x'" [expr {$pos-1}]
                    }
                    lappend s $x
                }
                dict set m symmetry $s
            }
            SITE {
                set s [next SITE]
                if {$s eq ";" || $s in $stops || $s eq "END"} { err "SITE without a name" $sat }
                dict set m site $s
                if {[peek] ne ";"} { site_pattern $sat } else { incr pos }
            }
            PIN {
                set pn [next PIN]
                set pins [dict get $m pins]
                if {[dict exists $pins $pn]} { err "PIN $pn defined twice in MACRO $name" $sat }
                set p [parse_pin $pn $sat m]
                dict set m pins $pn $p
            }
            OBS {
                set g [parse_geometry "OBS of $name" $sat m]
                dict set m obs [concat [dict get $m obs] $g]
            }
            DENSITY { skip_block_plain "DENSITY" $sat }
            END {
                set n [next END]
                if {$n ne $name} { err "END $n does not close MACRO $name (missing END $name?)" $sat }
                if {[dict get $m size] eq ""} { err "MACRO $name has no SIZE" $at }
                return $m
            }
            default {
                if {$t in $simple} { skip_statement $t $stops } else { err "unknown statement '$t' in MACRO $name" $sat }
            }
        }
    }
}

# The rest of a SITE statement with a site pattern: x y orient [DO n BY m [STEP dx dy]] ;
# (LEF macro SITE).  The kit uses only the site's name; the pattern is read so that a
# garbled one is bad input, not skipped.
proc ::lef::site_pattern {sat} {
    variable pos
    foreach k {x y} { if {[geom::parse_um [next SITE]] eq ""} { err "bad SITE pattern origin" $sat } }
    if {[next SITE] ni {N S E W FN FS FE FW}} { err "bad SITE pattern orientation" $sat }
    if {[peek] eq "DO"} {
        incr pos
        set n [next SITE]; set by [next SITE]; set mm [next SITE]
        if {![string is integer -strict $n] || $by ne "BY" || ![string is integer -strict $mm]} { err "SITE pattern must read 'DO n BY m'" $sat }
        if {[peek] eq "STEP"} {
            incr pos
            foreach k {x y} { if {[geom::parse_um [next SITE]] eq ""} { err "bad SITE pattern STEP" $sat } }
        }
    }
    if {[next SITE] ne ";"} { err "missing ';' after SITE" $sat }
}

# A block ended by a bare END (DENSITY: density figures per layer, which the kit does not
# check and which hold no geometry of the macro).
proc ::lef::skip_block_plain {what at} {
    while {1} {
        if {[eof]} { err_eof "$what, no END" $at }
        if {[next $what] eq "END"} return
    }
}

proc ::lef::parse_pin {pn at mvar} {
    upvar 1 $mvar m
    variable pos; variable lines
    set p [dict create direction "" use "" ports {} line [lindex $lines $at] direction_line "" use_line "" tristate 0 antenna {}]
    set model OXIDE1
    # Skipped pin statements: SHAPE, TAPERRULE, MUSTJOIN, NETEXPR, SUPPLYSENSITIVITY,
    # GROUNDSENSITIVITY and PROPERTY.  They describe the pin for a router; none holds a port's
    # geometry, DIRECTION, USE or antenna figure, which is all the kit reads.  The ANTENNA*
    # statements are read in full (kit/lef_antenna.tcl compares the gate and diffusion areas with
    # the layout): a router's antenna check and repair take the figures from here.
    set simple {SHAPE TAPERRULE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY PROPERTY}
    set stops [concat {DIRECTION USE PORT PIN OBS MACRO ANTENNA*} $simple]
    while {1} {
        if {[eof]} { err_eof "PIN $pn, no END $pn" $at }
        set sat $pos
        set t [next "PIN $pn"]
        switch -glob -- $t {
            DIRECTION {
                set d [next DIRECTION]
                if {[peek] eq "TRISTATE"} { incr pos; dict set p tristate 1 }
                if {$d ni {INPUT OUTPUT INOUT FEEDTHRU}} { err "bad DIRECTION '$d' in PIN $pn" $sat }
                if {[next DIRECTION] ne ";"} { err "missing ';' after DIRECTION" $sat }
                dict set p direction $d
                dict set p direction_line [lindex $lines $sat]
            }
            USE {
                set u [next USE]
                if {$u ni {SIGNAL ANALOG POWER GROUND CLOCK}} { err "bad USE '$u' in PIN $pn" $sat }
                if {[next USE] ne ";"} { err "missing ';' after USE" $sat }
                dict set p use $u
                dict set p use_line [lindex $lines $sat]
            }
            PORT {
                dict lappend p ports [parse_geometry "PORT of PIN $pn" $sat m]
            }
            ANTENNA* {
                set a [antenna_statement $t $pn $sat $stops model]
                if {$a ne ""} { dict lappend p antenna $a }
            }
            END {
                set n [next END]
                if {$n ne $pn} { err "END $n does not close PIN $pn (missing END $pn?)" $sat }
                return $p
            }
            default {
                if {$t in $simple} { skip_statement $t $stops } else { err "unknown statement '$t' in PIN $pn (missing END $pn?)" $sat }
            }
        }
    }
}

# One ANTENNA* statement of a pin (LEF 5.8 macro pin antenna grammar), the keyword read; returns
# {keyword value text layer model line}, or "" for ANTENNAMODEL (which sets the model in force for
# the figures after it, in the caller's modelvar).
#   ANTENNAGATEAREA | ANTENNADIFFAREA | ANTENNAPARTIALMETALAREA | ANTENNAPARTIALMETALSIDEAREA |
#   ANTENNAPARTIALCUTAREA  value [LAYER name] ;
#   ANTENNAMAXAREACAR | ANTENNAMAXSIDEAREACAR | ANTENNAMAXCUTCAR  value LAYER name ;
#   ANTENNAMODEL OXIDE1|OXIDE2|OXIDE3|OXIDE4 ;
#   ANTENNASIZE | ANTENNAMETALAREA | ANTENNAMETALLENGTH  value [LAYER name] ;   (LEF 5.3 forms)
# Anything else (an unknown ANTENNA keyword, a value that is no number or is negative, a LAYER
# without its name, a missing ';') is bad input: a figure the kit cannot read would otherwise be
# a figure the router reads and nothing checks.
proc ::lef::antenna_statement {kw pn sat stops modelvar} {
    upvar 1 $modelvar model
    variable lines
    set what "$kw in PIN $pn"
    if {$kw eq "ANTENNAMODEL"} {
        set m [next $what]
        if {$m ni {OXIDE1 OXIDE2 OXIDE3 OXIDE4}} { err "bad ANTENNAMODEL '$m' in PIN $pn (OXIDE1..OXIDE4)" $sat }
        if {[next $what] ne ";"} { err "missing ';' after $what" $sat }
        set model $m
        return ""
    }
    set valued {ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA ANTENNAPARTIALMETALSIDEAREA
                ANTENNAPARTIALCUTAREA ANTENNAMAXAREACAR ANTENNAMAXSIDEAREACAR ANTENNAMAXCUTCAR
                ANTENNASIZE ANTENNAMETALAREA ANTENNAMETALLENGTH}
    if {$kw ni $valued} { err "unknown statement '$kw' in PIN $pn" $sat }
    set text [next $what]
    if {$text eq ";" || $text eq "END" || [regexp {^[A-Z]+$} $text]} { err "$what without its value" $sat }
    if {![string is double -strict $text] || ![regexp {^[0-9.eE+-]+$} $text]} { err "bad number '$text' in $what" $sat }
    if {$text < 0} { err "negative value '$text' in $what" $sat }
    set layer ""
    set t [next $what]
    if {$t eq "LAYER"} {
        set layer [next $what]
        if {$layer in {; END LAYER} || [string match ANTENNA* $layer]} { err "LAYER without a name in $what" $sat }
        set t [next $what]
    }
    if {$t ne ";"} {
        foreach k [concat END $stops] {
            if {[string match $k $t]} { err "missing ';' after $what (the next statement $t begins before it)" $sat }
        }
        err "unexpected '$t' in $what (value \[LAYER name\] ;)" $sat
    }
    if {$layer eq "" && [string match ANTENNAMAX* $kw]} { err "$what needs LAYER name" $sat }
    return [list $kw [expr {double($text)}] $text $layer $model [lindex $lines $sat]]
}

# LAYER / RECT / POLYGON / VIA ... up to END.  Returns list of {layer rect line}.
proc ::lef::parse_geometry {what at mvar} {
    upvar 1 $mvar m
    variable pos; variable lines
    set layer ""
    set out {}
    set stops {LAYER RECT POLYGON PATH VIA WIDTH CLASS PORT PIN OBS MACRO DIRECTION USE}
    while {1} {
        if {[eof]} { err_eof "$what, no END" $at }
        set sat $pos
        set ln [lindex $lines $pos]
        set t [next $what]
        switch -- $t {
            LAYER {
                set layer [next LAYER]
                if {$layer eq ";" || $layer in $stops || $layer eq "END"} { err "LAYER without a name" $sat }
                # LAYER name [EXCEPTPGNET] [SPACING d | DESIGNRULEWIDTH d] [MASK n] ;  the
                # options are router spacing hints; the shapes that follow are read in full
                while {[set x [next "LAYER $layer"]] ne ";"} {
                    switch -- $x {
                        EXCEPTPGNET { }
                        SPACING - DESIGNRULEWIDTH {
                            if {[geom::parse_um [next "LAYER $layer"]] eq ""} { err "bad $x value in LAYER $layer" $sat }
                        }
                        MASK {
                            if {![string is integer -strict [next "LAYER $layer"]]} { err "bad MASK in LAYER $layer" $sat }
                        }
                        default { err "missing ';' after LAYER $layer (read '$x')" $sat }
                    }
                }
            }
            RECT {
                if {[peek] eq "ITERATE"} { err "RECT ITERATE is not supported" $sat }
                if {$layer eq ""} { err "RECT before any LAYER in $what" $sat }
                set v [numbers RECT]
                if {[llength $v] != 4} { err "RECT needs 4 numbers, got [llength $v]" $sat }
                lassign $v x1 y1 x2 y2
                set r [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
                lappend out [list $layer $r $ln]
            }
            POLYGON {
                if {[peek] eq "ITERATE"} { err "POLYGON ITERATE is not supported" $sat }
                if {$layer eq ""} { err "POLYGON before any LAYER in $what" $sat }
                set v [numbers POLYGON]
                if {[llength $v] % 2 || [llength $v] < 6} { err "POLYGON needs at least 3 x y pairs, got [llength $v] numbers" $sat }
                set rs [geom::polygon_rects $v]
                if {$rs eq ""} { err "POLYGON is not rectilinear (only horizontal and vertical edges are supported)" $sat }
                foreach r $rs { lappend out [list $layer $r $ln] }
            }
            PATH { err "PATH is not supported in $what" $sat }
            VIA {
                set x [geom::parse_um [next VIA]]
                set y [geom::parse_um [next VIA]]
                set vn [next VIA]
                if {$x eq "" || $y eq ""} { err "bad VIA position" $sat }
                if {$vn in $stops || $vn in {; END}} { err "VIA without a via name" $sat }
                if {[next VIA] ne ";"} { err "missing ';' after VIA $vn" $sat }
                dict lappend m vias [list $vn $x $y $ln]
            }
            WIDTH - CLASS {
                # WIDTH (of a PATH, which is refused) and the port's CLASS: no geometry
                skip_statement $t $stops
            }
            END { return $out }
            default { err "unknown statement '$t' in $what (missing END?)" $sat }
        }
    }
}

# Convenience: one macro, or "" when absent.
proc ::lef::macro {path name} {
    set ms [read $path]
    if {[dict exists $ms $name]} { return [dict get $ms $name] }
    return ""
}

# All geometry of a macro: list of {kind pin layer rect line}, kind PIN or OBS.
proc ::lef::shapes {m} {
    set out {}
    dict for {pn p} [dict get $m pins] {
        foreach port [dict get $p ports] {
            foreach g $port { lappend out [list PIN $pn {*}$g] }
        }
    }
    foreach g [dict get $m obs] { lappend out [list OBS "" {*}$g] }
    return $out
}

# The MACRO <cell> of the cell's own LEF view, "" when the cell has no .lef.
# A .lef that lacks the MACRO is bad input.
proc ::lef::cell_macro {cell} {
    set f [::kit::view $cell lef]
    if {$f eq ""} { return "" }
    set m [macro $f $cell]
    if {$m eq ""} { ::kit::die "$f: no MACRO $cell" }
    return $m
}
