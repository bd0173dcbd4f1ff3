# The kit: rules beyond the README

The README gives the command, the invariants (a)-(k) and how each is checked.  This page adds
the rules that need more words.  Every row-specific number comes from the template; nothing
row-specific is in the kit.

## (a) Double-height cells
A cell may be 1..`max_rows` rows high (template; plumbrow_hs: 2) on the matching site:
`site_name` for one row, `site_name_dbl` for more.  A template without `max_rows` allows one row.

## (b) Abutment arrays
- **Small libraries** (plumbrow_hs): one Magic `drc(full)` run on three rail-sharing rows
  holding an Eulerian circuit of all ordered (cell, orientation) pairs.
- **Large libraries**: when (2 x cells)^2 exceeds `abut_max_joins` (template, default 20000),
  every vertical cell edge is classed by its edge profile (per Magic type, the shapes within the
  template's reach `abut_reach` of the edge, plus shapes touching the edge up to
  `abut_reach_touching`); every class is placed facing every cell edge, in parallel Magic shards.
  The argument that this covers every ordered pair, and its numbers on sky130_fd_sc_hd, are in
  `reports/sky130_fd_sc_hd.txt`.  Limits, in either mode: rules that see a whole merged shape
  straddling a join (width, area, context beyond the reach) are covered for edge-touching shapes
  only up to 1.3 um on the hd template, and interactions of three cells (a cell narrower than a
  rule distance between two others) are not covered.
- **Double-height band** (`::inv::b::band` in `kit/inv_abut.tcl`): every double-height cell is
  placed beside every one-row cell, in both of its rows and both orientations, with tap columns
  for the band's nwell.  Two cells wider together than the tap spacing allows are never joined
  (they cannot abut in a tapped row); the (b) line says so.

**Blame.** A DRC error in the array is reported on the cells it belongs to:
- a message with a rule id, e.g. `(met5.2)`: the cells of any array row that have a shape of the
  rule's layer at the error box;
- a message without one (`can't abut or partially overlap between subcells`): the cells whose
  geometry at the box reaches past their own boundary (li1/met1 by more than half a rail width);
- when no cell qualifies: every cell under the box, so no error is dropped.  A few errors may
  therefore still be blamed on a neighbour.

On sky130_fd_sc_hd this puts the errors of probe_p_8/probec_p_8 metal reaching past their
boundary on those two cells instead of their neighbours (`tests/cases/foreign_hd_blame`).

## (c) Pin access
- Every LEF pin lies inside a labelled layout shape of the same net and layer.
- OpenROAD finds an access point on a track: for an li1 pin on an li1 x track and a met1 y
  track; for a pin above li1 on its own layer's tracks or the next layer's
  (`tests/cases/pinaccess_met3_offtrack`).
- **c.via** (`kit/pin_via.tcl`): at some on-track access point a via of the tech LEF fits.  Its
  lower pad must lie inside the pin's shapes on the access layer (li1: the router draws no
  wires there; on met1 and up the pad may stick out), and every pad keeps the layer's minimum
  spacing from all other shapes of the cell, rails and OBS included.  An access point alone
  does not say the router can land: a met1 pin strap between met1 OBS has on-track points, but
  the via1 pad dropped on it reaches the OBS.  The rule is what the library's `{narrow}` tracks
  and maj3_1's pin columns are drawn for (layout.md); planted cases `pinvia_squeezed`,
  `pinvia_clean`.  On sky130_fd_sc_hd it adds 62 pins on 47 cells to those OpenROAD fails:
  there the 0.17 mcon li1 pad at every on-track point overhangs the pin's li1 by a few nm.
  OpenROAD may use an off-track point for such a pin; the kit reports it, not hides it.

## Run time
The kit prints its run time per invariant at the end of a run.  On the 29-cell library
(`make check`): 595.3 s, of which (b) 220.6 s and (k) 353.1 s.  Both work on the abutment array,
which grows with the square of the cell count, and tpdice_1 is wide.  On sky130_fd_sc_hd (a)-(e)
take 485 s on 4 Magic shards (`reports/sky130_fd_sc_hd.txt`).
