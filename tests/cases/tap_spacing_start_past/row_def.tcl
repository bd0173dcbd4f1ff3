# Writes this case's placed row (a DEF we wrote for the case) to the file named on the command
# line, under the case's run folder in build/: the test input is this source, the DEF is built.
set fh [open [lindex $argv 0] w]
puts -nonewline $fh {# tests/cases/tap_spacing_start_past: ROW_0's first tap at site 29 (its centre 14.16 um from the row start, one site past half of tap_max_spacing: 14.0 um); ROW_1 as in tap_spacing_ends_inside
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taprow ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 42240 6660 ) ;
ROW ROW_0 unit 0 0 N DO 88 BY 1 STEP 480 0 ;
ROW ROW_1 unit 0 3330 FS DO 87 BY 1 STEP 480 0 ;
ROW ROW_dbl unitdbl 0 0 N DO 88 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
- TAP_0 plumbrow__tap_1 + PLACED ( 13920 0 ) N ;
- TAP_1 plumbrow__tap_1 + PLACED ( 41760 0 ) N ;
- U_0 plumbrow__inv_1 + PLACED ( 14400 0 ) N ;
- F_1 plumbrow__fill_8 + PLACED ( 15360 0 ) N ;
- TAP_2 plumbrow__tap_1 + PLACED ( 0 3330 ) FS ;
- TAP_3 plumbrow__tap_1 + PLACED ( 27840 3330 ) FS ;
- U_2 plumbrow__inv_1 + PLACED ( 480 3330 ) FS ;
- F_3 plumbrow__fill_8 + PLACED ( 1440 3330 ) FS ;
- U_4 plumbrow__inv_1 + PLACED ( 28320 3330 ) FS ;
- F_5 plumbrow__fill_8 + PLACED ( 29280 3330 ) FS ;
END COMPONENTS
END DESIGN
}
close $fh
