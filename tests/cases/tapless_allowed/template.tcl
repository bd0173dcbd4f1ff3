# Template for tests/cases/tapless_allowed: the plumbrow_hs row with tapless 0 (any cell may hold
# tap diffusion or tap contacts).  plumbrow_hs itself is tapless.
source template/plumbrow_hs.tcl
set tapless 0
