# The routed block

`make block` places and routes `block/plumbrow_block.v` with ORFS (`$FLOW_HOME`) on the platform
`platform/plumbrow_hs`, with the cells of the committed tt Liberty; `make block-signoff` signs the
result off into `reports/block.txt`.  Both run in `make test`.

## The block
`block/plumbrow_block.v` instantiates every library cell directly; the flow adds tap, fill,
decap and, for constants, tie cells.  A storage cell is instantiated when the Liberty has it
(`flow/block.mk` defines `PLUMBROW_HAS_<cell>` for every cell of the committed Liberty; a
missing one drives its outputs low instead), and signoff fails if a library cell is not placed.
The combinational path ends at y[0] through nand2_2, nor2_2, buf_1 and inv_8, so the ends of
the drive ladders are routed too; the resizer may also use library cells (it picks buf_1 for
five buffers).

Every instance `u_*` is dont-touch, so the resizer neither swaps nor removes the cells the block
is there to place (`block/dont_touch.tcl`, ORFS PRE_FLOORPLAN_TCL).  `block/pdn_pre.tcl` releases
them for the PDN (global connections skip dont-touch cells: ODB-0383) and `block/pdn_post.tcl`
holds them again.  Two rules follow:
- the flip-flops (`u_ff`, `u_tpf`) are never dont-touch: clock tree synthesis must move their
  clock pins onto its buffers (ODB-0370);
- no net drives more than four dont-touch cells: the resizer may not buffer a net whose loads it
  may not move (RSZ-3006), so some storage-cell inputs are wired from other nets.

## Platform
`platform/plumbrow_hs` is the ORFS platform of the library: rows on site `unit`, the
double-height site `unitdbl` added with `ADDITIONAL_SITES`, tap cell `plumbrow__tap_1`.
`make block-views` merges the LEFs (`block/merge_lef.tcl`) and GDS (`block/merge_gds.py`) of the
Liberty's cells into `build/platform/`.

**Taps in aligned columns.** `platform/plumbrow_hs/tapcell.tcl` places a tap every P sites from
the start of every one-row row, and one on its last site.  P is the template's pitch: the largest
whole number of sites within `tap_max_spacing` (row.md), 28.0 um / 0.48 um rounded down, 58 sites
(27.84 um).  The script reads the template named by `PLUMBROW_TEMPLATE` (the platform's config.mk
sets it to template/plumbrow_hs.tcl and takes `TAP_CELL_NAME` from the template's `tap_cell`
through flow/tpl.tcl) and stops when `TAP_CELL_NAME` or `PLACE_SITE` is not the template's.
OpenROAD's tapcell staggers the taps of alternate rows, which leaves no column free in two rows at
once for a double-height cell wider than half the tap spacing (tpdiceff_1, 24.00 um).  Aligned
columns leave 27.36 um between two taps in every row and keep every point within 13.92 um of a
tap centre in its own row (LU.2/LU.3: 15 um).  `tests/cases/block_tap_pitch` requires the routed
block's largest spacing of consecutive taps to be the template's pitch, and runs tapcell.tcl on a
floorplan of its own under the template (58 sites) and under a copy with `tap_max_spacing` 20.0
(41 sites), so a pitch the script holds as a number of its own fails even when it equals today's;
planted: `block_tap_pitch_own` (58 of its own) and `block_tap_pitch_other` (57), patched copies
of the script.

## Pins on li1 (tpdiceff_1)
The detailed router lands on a pin's li1 shape at an access point and must then leave it on
met1 or above.  In tpdiceff_1 the Q pins of QA and QB lie under all six slave ring wires of the
upper row (met2 tracks 0-3, 5, 6), so met2 offers no way out above them except where a ring wire
is open.  A layout in which QB's li1 pin also lay between the slave's met1 drops and a via stack
of its own left the router one way out: in a 2-core run it ran met1 through an s0 drop's
obstruction for 64 iterations and left one short, ORFS wrote the GDS anyway, and netgen showed
s0 as an extra port joined to QB (the report `tests/cases/block_drt_short` plants keeps that
short).  The cell now gives each Q pin a way out of its own (storage.md section 7): its pins are
li1 only, like every cell's (template `pin_layers`, kit c.layer), every met1 track over each Q
column is free of the cell's met1, and s0's wire on track 0 is opened over the QA and QB columns
and carried on met3, so a via1 on the pin's track 0 leaves the cell on met2 straight over the
VGND rail; QC lies right of every ring wire.

Runs (`make block` and block/signoff.tcl, cores 2,3, at commit 91a3a44): 0 router violations,
Magic DRC 0, KLayout 0 markers, LVS match; tpdiceff_1 is placed FS and QA, QB and QC are reached
on track 0 of the upper row, QB and QC by met2 straight out of the cell.  The same layouts with
the ORFS place density changed (`make block PLACE_DENSITY=0.30`, `0.50`, `0.60`, at commit
a6710b9) place tpdiceff_1 N once and FS twice elsewhere in the block: 0 router violations, DRC 0,
LVS match in each.

## Signoff (block/signoff.tcl)
Each tool's run must print its own sentinel line.  The block passes only when all of these hold:
| check | planted fault |
|---|---|
| the detailed router's report (`5_route_drc.rpt`) has 0 violations: ORFS writes the GDS after its last iteration even with violations left, and a short to a cell's obstruction shows in LVS only as a port | `tests/cases/block_drt_short` |
| Magic `drc(full)` of the merged GDS: 0 errors | `block_drc_sliver` |
| KLayout `sky130A_mr.drc` (feol, beol, offgrid): 0 markers | |
| netgen LVS of the Magic extraction against OpenROAD's `write_cdl` with the schematic cell netlists: match | `block_lvs_swapped` |
| the taps of every one-row row keep the template's spacing (block/taps.tcl, below) | `block_taps_past` |
| every library cell placed | |

The report also gives area, cell counts and the worst setup/hold slack at tt and ss.  The
current result is in `reports/block.txt`: 0 router violations, DRC 0/0, LVS match, tap spacing
PASS (`tests/cases/block_clean` is the passing counterpart).

### Tap spacing (block/taps.tcl)
```
tclsh block/taps.tcl -template template/plumbrow_hs.tcl (-odb 6_final.odb | -def F.def -lef cell.lef ...)
```
OpenROAD reads the routed database (or the template's tech LEF, the cell LEFs and a DEF) and lists
the rows and the tap cells (`tap_cell`); the script judges every row of the template's one-row
site (`site_name`; the double-height rows of `site_name_dbl` overlap them and hold no taps) by the
rule of row.md: two consecutive taps at most `tap_max_spacing` apart origin to origin, each row
end at most half of it from its nearest tap's centre.  Each fault is a FAIL line naming the row,
its y and x extent, the taps and the x range; a row without a tap, a tap in no one-row row or
not placed, and a design without a one-row row fail too (exit 1).  A design OpenROAD cannot read
(a DEF cut short or empty, an unknown cell) exits 2 with one line naming the file and the
parser's complaint.  It prints every spacing it measured, in sites, and one verdict line, which
signoff copies into the report after the LVS line (with the FAIL lines); no verdict line stops the
signoff (exit 2).  On the routed block (`make block block-signoff` at commit a2a7f31): 14 one-row rows, 42 taps,
spacings 58 sites (14) and 44 sites (14, the last tap of each row on its last site), row ends
0.24 um from a tap centre; 7 double-height rows not checked.  Planted cases (placed rows written
in tests/cases on the cells' LEFs and the sky130hs tech LEF): `tap_spacing_past` (taps 59 sites
apart) beside `tap_spacing_inside` (58), `tap_spacing_start_past` and `tap_spacing_end_past` (a
row end 14.16 um from its tap) beside `tap_spacing_ends_inside` (13.68 um), `tap_spacing_no_tap`,
`tap_spacing_off_row`, `tap_spacing_no_rows`, `tap_spacing_cut`, `tap_spacing_empty`; on the routed
block `block_taps_past` (a copy of its database with one tap moved a site, 59 sites from the
previous one) and `block_taps_silent` (a copy of the checker that prints no verdict).

### Every value read, or the signoff stops
Signoff reads the detailed router first.  The route log's last "Complete detail routing."
(DRT-0198) must come after a final "Number of violations = N." (DRT-0199) and before "Total wire
length = L um." (the figure reported: the router prints one after every iteration).  The router
report (empty when the route is clean) must list exactly N violations, each as a `violation
type:` line, a `srcs:` line, an optional comment line and one `bbox` line; any other line, a
missing log or report, or a count that disagrees exits 2 naming file(:line).  OpenROAD runs next,
once per corner: each run must give the worst setup and hold slack, the die and the placed
instances; then block/taps.tcl must give one verdict line, and its exit 2 stops the signoff with
its line.  Magic must print DRC_COUNT (`drc list count total`, error tiles), its DRC_RULE lines
(`drc listall why`, boxes per rule) and DRC_DONE; the two counts differ in number
(block_drc_sliver: 2 and 3), so both are reported, both must be 0 to pass, and one 0 beside one
non-zero exits 2.  The KLayout report must be whole and every item's rule readable.  netgen's
lvs.out must hold a "Final result" line: none means the comparison did not run, which is not a
mismatch.  A value that cannot be read is one line on stderr and exit 2, never a 0, a "?" or a
line left out.  Planted cases (tests/cases/block_*): block_drt_empty, block_drt_count_missing,
block_drt_log_truncated, block_drt_log_missing, block_drt_report_missing, block_drt_reformatted,
block_drt_record_cut, block_wirelength_missing, block_cells_none, block_option_unknown,
block_slack_missing, block_die_missing, block_inst_missing, block_magic_count_missing,
block_magic_count_garbled, block_magic_done_missing, block_magic_rules_missing,
block_lyrdb_no_category, block_lyrdb_cut, block_lvs_no_verdict, block_taps_silent; passing counterparts block_clean
and block_copy_clean (a copy of signoff.tcl run as the damaged ones are).  Cases that damage tool
output work on copies made by `tests/cases/block_copy_clean/copy.sh` in build/tests/<case>.
