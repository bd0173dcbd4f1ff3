# Testing, the unmet list and releases

## make test
`make test` (and CI, `.ci/run`) runs four stages, each to its end whatever the others did:

| stage | what |
|---|---|
| lib | the library from source (Magic layouts, xschem netlists) into build/lib |
| libcheck | every cell after R+C extraction (tt, ss), OpenSTA and Yosys read each Liberty, one arc per cell re-simulated (10 %), the committed tt and ss Liberty byte-identical to their regeneration, committed LEF equal to the layout's |
| block | the routed block (ORFS on platform/plumbrow_hs) and its signoff: router violations, Magic DRC, KLayout deck, netgen LVS (reports/block.txt) |
| cases | tests/run.tcl: the unit tests (tests/unit_*.tcl) and every case in tests/cases |

`flow/ci_stage.sh` keeps each stage's exit status, wall and CPU time and output in build/ci.
The runner counts each stage as a test, writes every result to build/ci/results.txt, prints
the time table (stage, wall s, CPU s) and the unmet list, and ends with `N passed, N failed`.
Long steps print progress at least once a minute: the characterizer's deck pool (decks done of
how many) and the runner (which cases are running, for how long).

A case is a folder in tests/cases with a file `case` (format in the header of tests/run.tcl):
a planted fault that must be caught, a passing counterpart that must pass, or a shell command.
Nothing counts that did not run: a case folder without its `case` file fails; a case asked for
by name that does not exist fails; a shell case must state what its output holds (`expect_text`,
`expect_count`), so a command that checks nothing (`true`) is refused; a case that checks a
summary states the count it expects (`expect_count 29 ^plumbrow: (\d+) cells, 0 violations`), since
"0 failed" alone is met by a run that did nothing; a unit test declares its number of checks in
its first lines (`# checks: N`) and fails when fewer passed; a run of no test fails.
tests/unit_runner.tcl runs a copy of the runner on made-up cases for each of these.
Test inputs the project writes itself live in tests/cases; files from elsewhere in
tests/fixtures.  Kit cells a case needs are read from $PDK_ROOT or $FLOW_HOME at run time into
build/tests, never committed.

## The unmet list
spec/brief.tcl holds one row for every item the library promises: the cells of the brief (the
row cells, the eight storage cells, the next release's eight-node latch and its 3x3 array), the
kit invariants with their planted cases, the planted faults and CI damages of the brief, the
KLayout XOR against the kit cells, the simulation proofs, the Liberty corners and their
regeneration, the routed block, the CI time and the figures against sky130_fd_sc_hs.  Each row
names how it is decided (probes, listed in the header of spec/brief.tcl): a cell that passes
every invariant in reports/plumbrow_hs.txt, sits in every committed Liberty as a cell (an area,
a pin for each port of its Verilog model, a delay arc into each output that is not a constant)
and is placed in the routed block; a case that passed, with the lines and counts it must have
printed; a stage; a log line; a figure read from a report line against its goal.
spec/unmet.tcl evaluates every row and prints the ones whose probes do not all pass, with the
measured value or the missing thing.  A row leaves the list only when its probe passes; no row
is marked done without one.

Rows are decided by what this commit's `make test` ran, never by a file's presence, a case's
name or a line an older run wrote.  The runner keeps what each case printed in
build/ci/cases/<case>.txt and each stage's output in build/ci/<stage>.out; results count only
when build/ci/commit is HEAD (a tree with uncommitted changes counts for the list, not for a
release); a log counts only when written after the run began; the committed library report
counts only when this run's library_clean found it current, reports/block.txt only when this
run's block stage passed.  A Liberty regeneration counts only when the file the log names is not
the committed file, was written in this run and equals it; the re-simulation only when every
cell of the Liberty with a delay arc has its PASS line; the CI time only for a run in which every
stage and test passed.  tests/unit_unmet.tcl holds both sides: each probe kind at and just past
its goal on a made-up tree, and the rows of spec/brief.tcl on copies of the committed files with a
change that leaves the promise undone (a stub (g) that passes every cell, dice_1's vulnerable
pairs deleted, an ff Liberty of empty cell groups, a README of a table header only, a damage or
spec case that runs `true`, one cell re-simulated of twenty, the ff Liberty compared with itself,
a CI record of 300 s in which every stage failed, report lines of names only, and the flow items
below), each beside the unchanged copy where the row is met.

    make unmet      # the list against the tree and the last make test (build/ci)
    make release    # tags HEAD; refused while the list holds a row or while the last
                    # make test is not of this commit with a clean tree (spec/unmet.tcl
                    # -release exits 1; make reports "Error 1" and exits 2, as make does)

The figures against sky130_fd_sc_hs come from `make vs-hs` (meas/vs_hs.tcl): areas from the LEF
SIZE of both libraries, the worst-arc delay interpolated at input slew 0.05 ns and load 5 fF
from both tt Liberty files, the D pin capacitance of the latch and the flip-flop.  The case
vs_hs_current keeps reports/vs_hs.txt equal to what the committed Liberty gives; vs_hs_sta
has OpenSTA time every cell of the report from both Liberty files and agree within 0.02 ps (a
figure moved 0.03 ps away fails: vs_hs_sta_off).

The CI time figure is measured by the run itself: .ci/run sets PLUMBROW_CI_T0, the runner
writes the end time and the core count (nproc, so `taskset -c 0,1` counts as 2).  It is met
only on a run of at most 2 cores within 30 minutes.  The runner prints a time table at the end
(each stage of make test and the cases, wall and CPU seconds, and the ten cases that cost the
most CPU) and keeps it in build/ci/time_table.txt; reports/ci_time.txt is the table of one
measured run, with the run named in its first line.

## No cell equal to a kit cell
`make xor-kit` (flow/xor_kit.py, KLayout) XORs diffusion (with tap), poly and met1 of every
plumbrow cell against every sky130_fd_sc_hs and sky130_fd_sc_hd cell of the same width, at the
origin and mirrored, and writes reports/xor_kit.txt: per cell the nearest kit cell and the XOR
area per layer.  A pair below 0.2 um2 fails: one shape of the widest kit cell (18.24 um) moved by
one 0.005 um grid step leaves 0.1824 um2.  The planted copies (xor_kit_copy: hd inv_1 as drawn,
hs nand2_1 mirrored; xor_kit_nudge: a rail moved to just below the threshold; xor_kit_nudge_pass:
just above) are read from the kits at run time into build/tests, never committed.

Every cell with transistors is at least 0.83 um2 from every kit cell (inv_1 against hs tap_2).
Five cells are below the threshold, so row xor.kit of the unmet list holds them:
fill_1/2/4/8 differ from the hs fill of the same width only by the met1 rail height (0.48 um,
the template's, against hs's 0.49: 0.02 um2 per um of width) and are equal on li1, mcon and
nwell, because a fill cell is the row's rails and nothing else; any fill cell on this row is as
near to hs's.  tap_1 is 0.18 um2 from hs fill_1: its two tap squares (0.21 x 0.41 um) are its
whole drawing on these layers besides the rails (it differs from hs tap_1 on every layer: licon,
li1, implants).  The check cannot tell a cell made from the row template from a copy when the
template is all there is; the rows stay on the list until the project decides how such cells
are to be judged.

## CI on a new machine
`.ci/run` installs from Debian what the machine lacks (the commands it names, mapped to their
packages), checks that KLayout's Python imports klayout.db (the project's only Python runs
inside KLayout; no pip package is needed), makes ~/.xschem, starts every tool of `make tools`
under the run's HOME and reports its version, then runs `make test`.  It passes with an empty
HOME: `d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) bash .ci/run`.
