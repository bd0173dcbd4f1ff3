# Deliberate test bug: this script makes the faulty copy for the planted case pinaccess_met3_offtrack (tests/cases/pinaccess_met3_offtrack/case says what must catch it).
# In the staged tpdiceff_1 LEF, PIN CLKB's PORT (li1) is replaced by one met3 rect, a 0.33 um square
# of the CLK net's met3 crossing of block B (the OBS met3 rect 9.695 1.870 10.025 4.790).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
set c plumbrow__tpdiceff_1
set f $c/$c.lef
set t [mut::text $f]
if {[string first "RECT 9.695 1.870 10.025 4.790 ;" $t] < 0} { mut::die "$f: no met3 rect 9.695 1.870 10.025 4.790" }
if {![regexp {PIN CLKB\n.*?END CLKB\n} $t pin] || ![regexp {\n    PORT\n.*?\n    END\n} $pin port]} { mut::die "$f: no PIN CLKB with a PORT" }
set new [string map [list $port "\n    PORT\n      LAYER met3 ;\n        RECT 9.695 3.400 10.025 3.730 ;\n    END\n"] $pin]
mut::write $f [string map [list $pin $new] $t]
