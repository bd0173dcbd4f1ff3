# Known limits and open findings

What is known and left as it is, with its measured numbers.  Each item says where its details
are when another page has them.

## Cells
- **Storage cells are wide** against the sky130_fd_sc_hs cells of the same function
  (`reports/plumbrow_hs.txt`, um): dlatch_1 8.64 against hs dlxtp_1 7.68, dff_1 13.44 against
  hs dfxtp_1 8.16, maj3_1 6.72 against hs maj3_1 3.84.  gen/stdgen.tcl places one device per column on
  the 0.24 um half pitch and gives every net its own met1 track; maj3_1 has a pin column per
  input.  Shared-gate columns and track reuse would shrink them.
- **dff_1's D pin is 10.1 fF** (`lib/plumbrow__tt_025C_1v80.lib`; dfxtp_1: 1.8 fF): D drives the
  open master node through the transmission gate.  A D input buffer would fix it at some delay.
- **Write margin of the multi-path cells.** A write line must never also drive a gate (dice_1,
  storage.md section 1; tpdice_1 and tpdiceff_1 have a driver per write line).  setdice_1 and
  diffdice_1 pass the function check (tt, ss) and the benches (`make recovery`, `make spread`),
  but their write margin at sf/ss with real write transitions is not measured.
- **TPDICE locks instead of flipping.** A struck same-value pair leaves tpdice_1 and tpdiceff_1
  in neither state (storage.md section 2).  Why (floating nodes near +-0.28 V are seen in the
  ngspice log) is not analysed node by node against the paper's Table I.
- **No-floor layouts** of diffdice_1, tpdice_1 and tpdiceff_1: whether a narrower layout exists
  without the hardening floor is not known (storage.md section 3).
- gen/handgen.tcl: tpdiceff_1's slave run-1 rail/column list has the shape of the write block's
  run 2 (other slots and widths) and is not folded into a shared piece.

## Characterization
- Setup and hold are single values at the middle slew (scalar tables), not 5x5 tables.
- Storage-cell leakage is a transient average 9-10 ns after a write (the DC operating point of
  the hold loop lands in a false state): an upper bound, still falling.

## Kit
- **(b) coverage on large libraries**: merged shapes straddling a join and three-cell
  interactions (kit.md).
- **hd double-height cells**: `template/sky130_fd_sc_hd.tcl` has no `max_rows`, so the hd run
  skips its 7 double-height cells in (b).  Adding `max_rows 2` and `site_name_dbl unithddbl`
  there would check them; it would change the foreign test cases and their CI time.
- **Cuts off the router's track grid are not checked**: a cut (mcon and up) inside a pin's net
  that is off the router's track grid.  The router drops its own via on the track beside such a
  cut, and the union can be a cut of illegal size (a via1 0.02 um off the met2 track and the
  router's via1 on it make a 0.17 x 0.15 cut: KLayout via.1a, Magic "can't abut or partially
  overlap between subcells").  Every signal pin is li1 only, so the router's vias on a pin are
  mcons at its access points; tpdiceff_1's CLK crossings keep via1/via2 cuts off the met2 track
  (at the p pad) under the LEF's OBS, and route clean in the block.  A (c) rule for such cuts
  would also have to decide about the many li pins' mcons off the li1 track.
- A DRC message without a rule id can still be blamed on every cell under the error box (kit.md).
- **Tap spacing of a placed block** (block/taps.tcl, block.md): it counts instances of the
  template's `tap_cell` only (a tap cell of another master, or a tap inside another cell, which a
  template with `tapless 0` allows, is not counted), judges each DEF ROW on its own (a row split in
  two at one y has two more row ends, which it judges as ends: stricter, never weaker) and
  requires every one-row row to hold its own taps; the latch-up distance to a tap in the row above
  or below, on which the untapped middle row of (b)'s arrays relies, is not counted in a block.

## Flow
- Concurrent `make lib` runs share the `build/lib` stamps and can leave a stale netlist: run one
  at a time.
- **CI time** (`.ci/run` runs `make test`; the goal is 30 minutes on 2 cores, row ci.time of the
  unmet list; reports/ci_time.txt is the time table of a measured run).  On two cores the
  regeneration of the tt and ss Liberty in libcheck is the longest part (characterization.md, run
  time), then the whole-library kit run (library_clean) and `make recovery`.  Left as they are:
  - the constraint tests assume pass/fail monotonic in the offset (bisection, cons.tcl); a failing
    offset above a passing one would go unseen;
  - (k) spends about half its time on the double-height band (the deck alone on it: 31 s, li.3
    20 s of it, two cores): the band is one piece with rows 3.4 mm long, not cut into short rows
    as the walk of (b) is;
  - the block signoff cases (block_*) each run Magic, KLayout and netgen again on a copy (about
    17 CPU s each): a patch to the copy's script is what they test, so they cannot share one run.
  - the (e) tolerance, port-order and m/nf cases and the `alone` cases of (p) and d.antenna run the
    whole kit on one cell each (about 8-10 CPU s, half of it (k)'s deck on the one-cell array):
    at 3a8a4b0 the cases stage took 717 s of the run's 1399 s on two cores (reports/ci_time.txt),
    against 414 s of 933 s at 715b1f1 before them.
  - at e8d0a1c (reports/ci_time.txt) the cases stage took 1032 s of 1660 s (380 cases; another
    worktree's make measure on two other cores of the machine): the swing and transfer benches
    (sim/swing.tcl, about 150 CPU s over their 11 cases, bypass_diffdice_nologic 41 s alone), the
    session cases of sim/recovery.tcl (ngspice_sessions_periods 24 s), the tap and pin-layer cases
    and the well and implant cases were added.  The run before it, at 986333c on the same cores
    with the machine quieter, took 1438 s (cases 896 s).  1660 s leaves 140 s of the 30 minutes.
- **make measure takes 70-100 min** (5963 s on two busy cores; 4104 s at 91a3a44 on two cores): tpdiceff_1's 24 pair slots
  double the shared transient (301 ns); a second instance of the cell in the same transient would
  keep it at about 157 ns.
