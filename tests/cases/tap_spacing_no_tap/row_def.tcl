# Writes this case's placed row (a DEF we wrote for the case) to the file named on the command
# line, under the case's run folder in build/: the test input is this source, the DEF is built.
set fh [open [lindex $argv 0] w]
puts -nonewline $fh {# tests/cases/tap_spacing_no_tap: ROW_1 holds cells and no tap; ROW_0 as in tap_spacing_inside
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taprow ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 28320 6660 ) ;
ROW ROW_0 unit 0 0 N DO 59 BY 1 STEP 480 0 ;
ROW ROW_1 unit 0 3330 FS DO 59 BY 1 STEP 480 0 ;
ROW ROW_dbl unitdbl 0 0 N DO 59 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
- TAP_0 plumbrow__tap_1 + PLACED ( 0 0 ) N ;
- TAP_1 plumbrow__tap_1 + PLACED ( 27840 0 ) N ;
- U_0 plumbrow__inv_1 + PLACED ( 480 0 ) N ;
- F_1 plumbrow__fill_8 + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
}
close $fh
