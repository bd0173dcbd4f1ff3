# Characterization

`make liberty` writes `lib/plumbrow__tt_025C_1v80.lib` and `lib/plumbrow__ss_100C_1v60.lib` (the
two corners in parallel), `make liberty-ff` writes `lib/plumbrow__ff_n40C_1v95.lib`; both start
from `make pex` (extraction.md).  The measurement conventions (delay, transition, energy,
leakage, the Liberty models of the multi-path cells) are in `char/README` and in the header of
each Liberty.

The cells: `char/cells.tcl` takes every cell of `build/lib` that has a layout, LEF, schematic
netlist and Verilog model; a multi-path storage cell also needs its Liberty model in
`char::multipath` (`char/charlib.tcl`), else it is named on stderr and left out.  A new cell
joins the Liberty, its checks and the routed block by itself.

## Decks
`char/char.tcl` (one corner per call) runs one ngspice process per deck:
- an arc deck for all combinational cells, and one arc deck per storage cell;
- a leakage deck;
- a constraint deck per storage cell (`char/cons.tcl`): setup, hold and minimum pulse width by a
  coarse sweep (0.1 ns steps, 17 transients), then a fine sweep (0.01 ns, 10 transients) below
  each coarse boundary.

In each deck the models are parsed once and every (slew, load) point is a transient changed with
`alter`.  The solver is KLU (`.options method=gear klu`): on the R+C networks the sparse solve
dominates, and KLU is about twice as fast as Sparse 1.3 on tpdice_1.

Why a deck per storage cell: in one shared circuit every cell takes the time steps of the
stiffest one (tpdice_1 alone takes 9.6 s per table point, 2.4 s of it KLU analysis, and about
1.5 min per point inside the shared circuit), and adding a cell moves every other cell's figures
in the last digits.  The combinational cells still share their deck, so a new combinational cell
moves the others in the 6th digit: the committed Liberty is regenerated, every corner, whenever
a cell joins.

## Job pool
At most `CHAR_JOBS` decks run at a time (default: the core count), the longest first.
`char::ncores` asks `nproc` with OMP_NUM_THREADS unset: GNU nproc reports OMP_NUM_THREADS when it
is set, and charlib sets it to 1 for ngspice, which would make the pool run one deck at a time.
The decks are independent, so the Liberty does not depend on the job count.  The pool prints
its progress on stderr (`char <corner> (<run>): <done>/<total> decks done, <s> s (...)`) when a
deck ends and at least once a minute, so libcheck's regeneration shows where it is.

## ngspice set-up (.spiceinit)
Every ngspice run of the project (char/, sim/, meas/) reads a `.spiceinit` written by
`flow/spiceinit.tcl`: the PDK's `spinit` (sky130 BSIM behaviour, `ngbehavior=hsa`) and
`set num_threads=1`.
- **One OpenMP thread.** ngspice starts 2 OpenMP threads unless `num_threads` is set
  (OMP_NUM_THREADS does not reach it), and libgomp spins its idle worker whenever the process may
  use two cores.  With several decks on a two-core machine the spinning workers take the CPU: 4
  copies of dff_1's tt constraint deck on 2 cores took 461 s with 2 threads and 68 s with 1, with
  the same results.  A deck confined to a single core (`taskset -c N`) does not spin, so timing a
  deck alone hides the effect.
- **Written whole, and only when it differs** (a temporary file renamed over it): decks of one
  folder start while others are starting.  An ngspice that reads the file empty (no
  `ngbehavior=hsa`) moves dice_1's ss delays by about 1e-4 relative (2.899058e-10 against
  2.898692e-10 s), enough to change the printed Liberty and fail the regeneration check.  Two ss
  regenerations, one with FMA masked from glibc (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-FMA...`), are
  byte-identical to the committed file, so the host's floating point is not what moves it.

## Checks of the committed Liberty (make libcheck, part of make test)
- `char/funcheck.tcl`: the extracted netlists against the Verilog models, at tt and ss.
- `char/check.tcl`, tt and ss: OpenSTA and Yosys read the Liberty; the first arc of every cell is
  re-simulated at an off-index point and must lie within 10% of the table; a regeneration must
  be byte-identical to the committed file (a difference names the first differing line, so a CI
  log alone says what moved).
- every committed LEF equals the layout's.

`char/check.tcl` names every cell that sta or resim leaves out, with the reason: no output pin
(decap, fill, tap) or constant outputs only (tiehi_1, tielo_1), and ends each check with a count
line, `resim: 29 cells: 20 re-simulated, 9 without a delay arc (7 without an output pin, 2 with
constant outputs only, 0 with a non-constant output)`, and the same for sta with `with a path`.
An output whose function is not a constant, or that has no function (a storage output), and
that has no delay arc is a FAIL; so are zero cells re-simulated or path-checked and counts that
do not add up to the Liberty's cells.  `-only` with an unknown key or none is exit 2.  The
regeneration check compares bytes; its PASS line names the regenerated file, where it came from
(`char/char.tcl, this run` or `-regenerated, an earlier regeneration`) and how many cells and
lines were compared.  `-regenerated` naming the `-liberty` file itself, by path or through a
link, is exit 2; a byte copy cannot be told apart, so the unmet list accepts only a regeneration
written during the run.  `char/funcheck.tcl` ends with `funcheck: 29 cells, 58 checks at
tt_025C_1v80 and ss_100C_1v60, 320 values compared, 0 failures`; a listed cell with no verdict at
a corner, a verdict that compared nothing, or a run with no check fails.

Planted cases: `tests/cases/lib_delay_halved`, `lib_regen_changed`, `lib_check_nan`,
`lib_check_dotted`, `lib_check_short_row`, `lib_check_constraint`, `lib_check_capacitance`,
`lib_untimed_output`, `lib_no_arc_cells`, `lib_resim_first_only`, `lib_only_unknown`,
`lib_regen_self`, `lib_sta_cross_missing`, `char_funcheck_skipped`, `char_funcheck_none`;
counterparts `lib_resim_clean`, `lib_sta_clean`, `lib_regen_earlier`, `char_funcheck_clean`,
`read_lib_clean`.  The
Verilog reader (`char::verilog_model`) evaluates every function once and stops with the file and
output named when one is malformed (`tests/cases/char_bad_function`).  `build/lib/.netlist`
depends on `cells/*/*.v`, so an edited model is restaged.

## Reading a Liberty file
Every Liberty file the project reads (char/check.tcl, meas/vs_hs.tcl, the OpenSTA cross-check of vs_hs, the unmet list, and, before they hand the file to OpenROAD, the block's `block-views` step and block/signoff.tcl through `tclsh char/libread.tcl FILE ...`) is first read whole by `lib_validate` in char/libread.tcl, statement by statement with line numbers: group headers, simple and complex attributes, comments, quoted strings and backslash continuations. Braces must balance, every statement must end with `;` (a simple attribute on its own line unless a backslash continues it), and a brace inside a string or comment is refused, because the extraction that follows matches groups by their braces. A file cut short names the line where the innermost open group began, and any statement left unfinished. Every entry of `values` and `index_1/2/3` must be a number: NaN, inf, an empty entry or a word stops the run rather than being skipped. A table's `values` must have the shape of its own indices, or its template's where it has none, and the template must be defined before the table. The number attributes (area, pin capacitances, max_transition, cell_leakage_power, leakage_power value, `nom_*`, thresholds) must each be one number.  Any fault ends the run with exit 2 and one line: `<file>:<line>: cell <c>, <group path>: <what>`. Planted cases: `read_lib_truncated`, `read_lib_garbled`, `read_lib_nan`, `read_lib_shape`; counterpart `read_lib_clean`. Reading the 72 MB sky130_fd_sc_hs Liberty this way takes 5-6.5 s.

## Run time
Measured with `char/char.tcl` decks run standalone, one per free core, tt: arc decks tpdice_1
110 s, tpdiceff_1 112 s; coarse constraint sweeps tpdice_1 79 s, diffdice_1 57 s, dice_1
18-26 s, dff_1 24-29 s; loading the models 6 s.  That is roughly 1300 s of CPU per corner, half of
it in the constraint sweeps (17 coarse + 10 fine transients per storage cell).  libcheck
regenerates tt and ss, which makes it the longest part of `make test` on two cores; ways to cut
it are in limits.md.
