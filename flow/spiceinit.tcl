# The .spiceinit of every ngspice run of the project (char/, sim/, meas/): the PDK's spinit (sky130
# BSIM behaviour, no model check) and one OpenMP thread.  ngspice starts 2 OpenMP threads unless
# num_threads is set (OMP_NUM_THREADS does not reach it), and libgomp spins its idle worker whenever
# the process may use two cores: four decks on a two-core machine ran about 7x slower (4 copies of
# dff_1's tt constraint deck on 2 cores: 461 s with 2 threads, 68 s with 1; the same results).
# Decks of one folder start while others are starting: the file is written only when it differs,
# and then whole (a temporary file renamed over it), so no ngspice reads it half written.  An
# ngspice that read it empty (no ngbehavior=hsa) moved dice_1's ss delays by ~1e-4 relative: enough
# to change the Liberty's printed figures, and once made CI's byte-identical regeneration fail.
proc spiceinit_write {dir} {
    set fh [open [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]]; set t [read $fh]; close $fh
    set want "$t\n* one OpenMP thread per ngspice (flow/spiceinit.tcl)\nset num_threads=1\n"
    set f [file join $dir .spiceinit]
    if {[file exists $f]} {
        set fh [open $f]; set have [read $fh]; close $fh
        if {$have eq $want} return
    }
    set tmp $f.[pid].tmp
    set fh [open $tmp w]; puts -nonewline $fh $want; close $fh
    file rename -force $tmp $f
}

# The models of one section of the PDK's combined library, as a file of .include lines written in
# dir (models_<section>.spice), for decks to .include instead of `.lib sky130.lib.spice <section>`:
# the same files in the same order, with the section's .param lines, so the same circuit (the
# results of a deck are the same to the last digit either way; char/README).  ngspice 45 takes
# about 4.5 s of CPU to take a section out of the library with .lib and 0.25 s to read the same
# files by .include, and the project starts well over a hundred ngspice runs in make test.
# Written like .spiceinit: only when it differs, and whole.  A section the library lacks, or a
# file it names that is not there, stops the caller (an error naming the library and section).
proc spice_models {dir section} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {[catch {open $lib} fh]} { error "$lib: ngspice model library not found" }
    set t [read $fh]; close $fh
    if {![regexp -line "^\\.lib\\s+[string map {. \\.} $section]\\s*\$\\n((?:.*\\n)*?)\\.endl\\s+[string map {. \\.} $section]\\s*\$" $t -> body]} {
        error "$lib: no section '$section' (.lib $section ... .endl $section)"
    }
    set out [list "* [file tail $lib] section $section, its .include lines made absolute (flow/spiceinit.tcl spice_models)"]
    foreach line [split $body \n] {
        if {[regexp {^\s*\.lib\s} $line]} { error "$lib: section '$section' holds a .lib line, which spice_models does not expand: $line" }
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> f]} {
            set p [file join [file dirname $lib] $f]
            if {![file readable $p]} { error "$lib: section '$section' includes $f, which is not there ($p)" }
            lappend out ".include \"$p\""
        } else {
            lappend out $line
        }
    }
    set want "[join $out \n]\n"
    set f [file normalize [file join $dir models_$section.spice]]
    if {[file exists $f]} {
        set fh [open $f]; set have [read $fh]; close $fh
        if {$have eq $want} { return $f }
    }
    set tmp $f.[pid].tmp
    set fh [open $tmp w]; puts -nonewline $fh $want; close $fh
    file rename -force $tmp $f
    return $f
}
