# R+C extraction

One extraction serves every step that simulates a layout: the characterizer and its checks
(`make pex`, `char/pex.tcl`), the storage-cell benches (`sim/recovery.tcl`: `make recovery`,
`make spread`) and the measurements (`meas/measure.tcl`: `make measure`).  All of them call
`pex::run` in `flow/pex.tcl`, which runs `flow/extract_pex.tcl` once in Magic for all cells.

What it extracts: capacitance, coupling capacitance and resistance (`extresist`), written by
`ext2spice` in ngspice format with `cthresh 0` and `rthresh 0`, one `<cell>_pex.spice` per cell.
Given the schematic netlist (`readspice`), the extracted subcircuit takes its port order, since
the testbenches connect by position.  Magic exits 0 when it fails: `pex::run` requires the
sentinel `PEX_DONE` and a `PEX_OK` line per cell, and returns the reason for each cell that
failed.

## Why it is made repeatable
The committed Liberty must regenerate byte for byte (characterization.md), so one layout must
give the same netlist on every run and in every checkout.  Magic's output alone does not:

1. **Addresses.** Magic walks its hash tables in address order, so device order and coupling
   sums change from run to run.  `pex::run` starts Magic under `setarch <arch> -R` (no address
   randomization).  Where a container refuses the personality call it says so and runs
   without it.
2. **Path and environment lengths.** The output order also follows the lengths of the paths and
   environment strings Magic holds: a clone at another path extracted setdice_1 with other
   `.tN` node numbers, and the regeneration check failed.  `pex::run` copies the views into a
   temporary staging folder whose name has a fixed length and runs Magic there with relative
   paths and a fixed minimal environment (`env -i` with PATH, HOME and PDK_ROOT only).
3. **Element order.** Magic writes devices and R/C elements in a run-dependent order, the two
   terminals of an R or C either way round, and a transistor's drain and source either way
   round.  `pex::canon` writes one canonical form (terminals sorted, drain <= source with ad/as
   and pd/ps swapped along), then sorts and renumbers.

With the three together, a checkout and a clone of it at another path extract byte-identical
netlists.
