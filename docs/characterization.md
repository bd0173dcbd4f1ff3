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
- per storage cell a chain of constraint decks (`char/cons.tcl`), one per bisection step: setup,
  hold and minimum pulse width, each test bisected on a 0.01 ns grid over its range (setup/hold
  -0.6 to 1.0 ns, pulse width 0.1 to 1.7 ns).  The first step puts every test at the top of its
  range (it must pass, and gives the reference CLK->Q delay of the flip-flop pushout criterion);
  each later step halves the interval between a test's largest failing and smallest passing
  offset, until they are one grid step apart; the constraint is the smallest passing offset (the
  grid floor when that passes).  A step's deck holds one instance per test still open, each at
  its own offset, and one transient: 8-9 transients a test.  This is the constraint wherever
  pass/fail is monotonic in the offset (fails below one boundary, passes above), which is the
  assumption; a failing offset above a passing one would go unseen.  It replaced a 0.1 ns sweep
  (17 transients) and a 0.01 ns sweep below its boundary (10): all 37 tests were monotonic on the
  0.1 ns grid at tt and ss, and bisection gives every constraint of tt, ss and ff the sweeps gave.

In each arc deck the models are parsed once and every (slew, load) point is a transient changed
with `alter`.  Every deck (arc, leakage, constraint, and funcheck's) has `save` lines naming only
the vectors its measurements read; without them ngspice keeps every node of the R+C networks.
The measurements are the same to the last printed digit; the arc decks take about 20% less CPU,
the constraint and funcheck decks 10-15% less.  The solver is KLU (`.options method=gear klu`):
on the R+C networks the sparse solve dominates, and KLU is about twice as fast as Sparse 1.3 on
tpdice_1.

Why a deck per storage cell: in one shared circuit every cell takes the time steps of the
stiffest one (tpdice_1 alone takes 9.6 s per table point, 2.4 s of it KLU analysis, and about
1.5 min per point inside the shared circuit), and adding a cell moves every other cell's figures
in the last digits.  The combinational cells still share their deck, so a new combinational cell
moves the others in the 6th digit: the committed Liberty is regenerated, every corner, whenever
a cell joins.

## Job pool
At most `CHAR_JOBS` decks run at a time (default: the core count), the longest first: the first
constraint step of every storage cell, then the arc decks by the size of the netlists they
include, then the leakage deck.  When a constraint step ends, the cell's next step goes to the
front of the queue, so each cell's chain runs on its own (its next step starts when its last one
ended, not when every cell's did) and no chain waits behind the queue.
`char::ncores` asks `nproc` with OMP_NUM_THREADS unset: GNU nproc reports OMP_NUM_THREADS when it
is set, and charlib sets it to 1 for ngspice, which would make the pool run one deck at a time.
The decks are independent (a constraint step depends only on its own cell's earlier steps), so
the Liberty does not depend on the job count or the order decks end in.  The pool prints its
progress on stderr (`char <corner> (<run>): <done>/<total> decks done, <s> s (<deck> done, <c> s
CPU)`; the total grows as constraint steps are queued) when a deck ends and at least once a
minute, so libcheck's regeneration shows where it is; char.tcl's last line sums the CPU of the
arc, leakage and constraint decks.  An error in a step (a test that fails at the top of its
range) stops the pool from starting decks; the run ends with it (exit 2, one line) once the
running decks have ended.

## ngspice set-up (.spiceinit)
Every ngspice run of the project (char/, sim/, meas/) reads a `.spiceinit` written by
`flow/spiceinit.tcl`: the PDK's `spinit` (sky130 BSIM behaviour, `ngbehavior=hsa`) and
`set num_threads=1`.
- **Models by .include.** A deck loads the corner's models from `models_<section>.spice` in its
  folder, which `spice_models` in `flow/spiceinit.tcl` writes from the section of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`: the section's lines, each `.include`
  made absolute.  `.lib` on that library took about 4.5 s of CPU per ngspice start, the same files
  by `.include` 0.25 s, with the same measurements (a dff_1 arc deck, make recovery, make
  measure-check).  A library without the section, or a section naming a file that is not there,
  stops the run with the library named (cases spice_models_bad, spice_models_clean).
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
  re-simulated at an off-index point and must lie within 10% of the table (char.tcl at that one
  point with `-cons 0 -leak 0`: no constraint decks, no leakage deck, which the check never
  reads); a regeneration must be byte-identical to the committed file (a difference names the
  first differing line, so a CI log alone says what moved).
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
written during the run.  `-resimulated FILE` does the same for resim: it compares with the
re-simulation libcheck wrote (`build/char/check_tt/resim.lib`) instead of simulating again, and
says so (`resim: compared with FILE (-resimulated, an earlier re-simulation)`).  A FILE that is
missing, is the `-liberty` file itself, or is not a re-simulation of that corner at that file's
point (char.tcl's header with the corner and `Partial run (-slews S -loads L -cons 0 -leak 0)`,
and a one-point `delay_x1` template at the point check.tcl takes from the Liberty) is exit 2
naming it, before anything is compared.  `lib_resim_clean`, `lib_delay_halved` and
`lib_resim_first_only` read libcheck's tt re-simulation this way and simulate nothing: what
they catch (a table off by 50%, a comparison loop that skips cells) is on the table side and in
the count, and libcheck's own resim check runs the simulation in the same `make test`.
`char/funcheck.tcl` ends with `funcheck: 29 cells, 58 checks at tt_025C_1v80 and ss_100C_1v60,
320 values compared, 0 failures`; a listed cell with no verdict at a corner, a verdict that
compared nothing, or a run with no check fails.

Planted cases: `tests/cases/lib_delay_halved`, `lib_regen_changed`, `lib_check_nan`,
`lib_check_dotted`, `lib_check_short_row`, `lib_check_constraint`, `lib_check_capacitance`,
`lib_untimed_output`, `lib_no_arc_cells`, `lib_resim_first_only`, `lib_only_unknown`,
`lib_regen_self`, `lib_resim_earlier_bad`, `lib_sta_cross_missing`, `char_funcheck_skipped`,
`char_funcheck_none`;
counterparts `lib_resim_clean`, `lib_sta_clean`, `lib_regen_earlier`, `char_funcheck_clean`,
`read_lib_clean`.  The
Verilog reader (`char::verilog_model`) evaluates every function once and stops with the file and
output named when one is malformed (`tests/cases/char_bad_function`).  `build/lib/.netlist`
depends on `cells/*/*.v`, so an edited model is restaged.

## Reading a Liberty file
Every Liberty file the project reads (char/check.tcl, meas/vs_hs.tcl, the OpenSTA cross-check of vs_hs, the unmet list, and, before they hand the file to OpenROAD, the block's `block-views` step and block/signoff.tcl through `tclsh char/libread.tcl FILE ...`) is first read whole by `lib_validate` in char/libread.tcl, statement by statement with line numbers: group headers, simple and complex attributes, comments, quoted strings and backslash continuations. Braces must balance, every statement must end with `;` (a simple attribute on its own line unless a backslash continues it), and a brace inside a string or comment is refused, because the extraction that follows matches groups by their braces. A file cut short names the line where the innermost open group began, and any statement left unfinished. Every entry of `values` and `index_1/2/3` must be a number: NaN, inf, an empty entry or a word stops the run rather than being skipped. A table's `values` must have the shape of its own indices, or its template's where it has none, and the template must be defined before the table. The number attributes (area, pin capacitances, max_transition, cell_leakage_power, leakage_power value, `nom_*`, thresholds) must each be one number.  Any fault ends the run with exit 2 and one line: `<file>:<line>: cell <c>, <group path>: <what>`. Planted cases: `read_lib_truncated`, `read_lib_garbled`, `read_lib_nan`, `read_lib_shape`; counterpart `read_lib_clean`. Reading the 72 MB sky130_fd_sc_hs Liberty this way takes 5-6.5 s.

## Run time
CPU seconds of ngspice at tt, from char.tcl's last line (`ngspice CPU: arcs .., leakage ..,
constraints ..`) and its progress lines, in `CHAR_JOBS=4 taskset -c 2-5 tclsh char/char.tcl ...
-corner tt_025C_1v80` with every cell, alone on four cores of an 8-core EPYC shared with other
jobs (a deck's CPU moves by up to 15% from run to run with the machine's load):
- arc decks 270 s: tpdice_1 60, tpdiceff_1 60, diffdice_1 46, combinational cells 39,
  setdice_1 31, dice_1 15, dff_1 10, dlatch_1 9;
- leakage deck 37 s;
- constraints 173 s in 62 step decks (308 test transients, 8-9 a test): tpdiceff_1 81 s,
  tpdice_1 33, diffdice_1 20, setdice_1 15, dff_1 10, dice_1 9, dlatch_1 5.  A step deck starts
  in well under a second (dlatch_1: 9 steps in 5.4 s).

That is 480 s of CPU and 130 s of wall time for tt; ss takes 558 s (arcs 364, leakage 30,
constraints 164) and 147 s.  The same decks take 15-30% more CPU when more of them run than there
are cores: tt and ss regenerated side by side on two cores took 1139 s of CPU and 574 s of wall
time with CHAR_JOBS=2 each (all the cores each, as `make libcheck` ran them then), 963 s and
489 s with CHAR_JOBS=1 each, byte-identical; `make libcheck` and `make liberty` now give each
corner half the cores (CHAR_JOBS, unless it is set).

`make libcheck` on two cores (`taskset -c 2,3 make -s libcheck`, the same machine, the tree of
commit 8db864f before its halving of CHAR_JOBS): 634 s -
funcheck 39 s (two decks, 70 s of CPU), sta and yosys about a second, the re-simulation 20 s a
corner (17 s of CPU: 8 arc decks at one point, no leakage deck), the regeneration 574 s for tt and
ss together (1139 s of CPU, both cores busy to the end).  On four cores (`taskset -c 2-5`): 331 s
(funcheck 30 s, re-simulation 7.5 s, regeneration 293 s).  In `.ci/run` of commit 8db864f on two
cores (reports/ci_time.txt) libcheck took 595 s and 1179 s of CPU; it is still the longest part
of `make test` on two cores (limits.md).
