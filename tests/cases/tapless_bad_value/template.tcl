# Template for tests/cases/tapless_bad_value: plumbrow_hs with a tapless entry that is neither 1
# nor 0 (bad input).
source template/plumbrow_hs.tcl
set tapless yes
