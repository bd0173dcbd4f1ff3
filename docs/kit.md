# The kit: rules beyond the README

The README gives the command, the invariants (a)-(k) and how each is checked.  This page adds
the rules that need more words.  Every row-specific number comes from the template; nothing
row-specific is in the kit.

## (a) Double-height cells
A cell may be 1..`max_rows` rows high (template; plumbrow_hs: 2) on the matching site:
`site_name` for one row, `site_name_dbl` for more.  A template without `max_rows` allows one row.

## (a) Rails (a.rail)
Every cell, fill and tap included, draws each rail of the template on met1 and on li1. A double-height cell has three rails, at 0, H and 2H, with the upper row mirrored: VGND VPWR VGND. Each rail is a band of exactly `rail_met1_width` / `rail_li1_width` centred on the rail's y, drawn without a gap from the cell's left edge to its right edge (FIXED_BBOX). A notch, a rail narrowed or shortened at one end, or a shifted rail leaves part of the band undrawn and fails, with the undrawn rectangle named. The rail's width is measured on the two vertical cell edges, where it meets the neighbour's rail: there the layer must span exactly the band. Inside the cell, shapes joined to the rail (li1 tabs to source contacts, mcon pads) are connections, not width; their spacing is for (b) and (k). Nothing in the band's y range may reach past a cell edge. The rail's net must carry a label of the rail's name; the net is the shapes joined by touching and by the contacts from li1 up to met5. Planted cases: `rail_met1_narrowed_end`, `rail_li1_shortened`, `rail_shifted`, `rail_widened_edge` and `rail_past_edge` fail, beside `rail_tab_inside` (the same sliver one grid step inside the edge), `rail_clean` and `rail_label_met2`, which pass; `rail_unlabelled` fails and `rail_bad_template` exits 2 on bad input. On sky130_fd_sc_hd it finds one cell, probec_p_8, whose met1 via stack on both rails reaches 0.32 um past its right edge (as its LEF pins do).
The limit: a rail widened inside the cell but exact at both cell edges passes (a).

## (a) Wells (a.well)
Each cell's nwell in the layout is the template's band: `nwell_y` in every row, each odd row mirrored (a double-height cell's two bands merge into one, y 1.66..5.00), over the cell's whole width, with no horizontal edge anywhere else. Past the cell's left and right edges the nwell may overhang only as that same band (it overlaps the neighbour's nwell there). The check compares each cell with the template itself, so it does not depend on the other cells in the run: an nwell edge one grid step off still joins a neighbour drawn the same way, and an array of taps alone has no other cell to show the step. A finding names the edge, its y, the template's y and the x range, for example `nwell top edge at y 3.510, not the template's 3.520 (nwell_y 1.66 3.52), over x -0.190..0.670 (a.well)`. A cell without nwell is left to (b) (`nwell_gap_ok`). Planted cases: `well_tap_top_low` (the tap checked alone, top edge 0.010 um low), `well_nwell_top_high`, `well_nwell_bottom_high`, `well_nwell_bottom_low` (one grid step each), `well_dbl_mirror_high` (the double-height cell) and `well_nwell_short` (the band stops 0.06 um short of the right edge). Passing counterpart: `well_clean`. On sky130_fd_sc_hd (make foreign, only (a)), 13 cells have their nwell's bottom edge raised inside the cell (dlclkp_1/2 to y 1.355, the sdfr* cells to 1.425, the sedf* cells to 1.435; the template's y is 1.305). (a) reports these as findings; the 7 isowell level shifters are two rows high, which the hd template does not allow, so (a.height) fails them before a.well runs.

## (b) Abutment arrays
- **Small libraries** (plumbrow_hs): the rows hold a walk over the (cell, orientation) nodes
  that puts every pair of cell edges against each other exactly once (`::inv::b::pair_walk` in
  `kit/inv_abut.tcl`).  A join and its mirror image are the same geometry and one pair, so of
  the ordered node pairs u|v and mirror(v)|mirror(u) the walk places one: on plumbrow_hs 1596
  joins (56 cell edges, each against each and against itself), a walk of 1597 nodes, where
  every ordered pair of nodes would take 3136 joins.  The walk is Hierholzer's algorithm on the
  edge pairs: from a node it takes the unused pair with the lowest edge number, and a walk that
  has none left is spliced into the one before.  Passing through a cell uses one pair end at each
  of its two edges, and both edges of a cell are in equally many pair ends, so a walk can only
  end where it started and no pair is placed twice.  There is no random draw: every run places
  the same walk.
- **Short rows in shards.** The walk is cut into segments of at most 400 um of cells,
  consecutive segments sharing their end node, so no join is lost at a cut (a cut repeats one
  node).  Each segment is a shard of three rail-sharing rows, rows 4s..4s+2: row 1 (mirrored)
  holds the segment with no tap inside, so every pair abuts there, wide pairs included; rows 0
  and 2 hold the same cells cut into runs between taps, so the latch-up distances of row 1 come
  from the taps of its neighbour rows.  The row length is set by (k): the deck's li1 spacing rule
  (li.3) works on the merged li1 rails, one polygon as long as the row, and its time grows with
  that length.  Rows of 19-22 mm (the circuit of every ordered pair in one shard) took 536 s of li.3 on one
  core; the shards of 400 um rows take about 5 s of it on two cores, 13 s at 1500 um rows, and
  200 um rows gain nothing more while adding placements.  On plumbrow_hs: 26 shards and the
  double-height band, 9929 placements (16090 with the circuit of every ordered pair).
- **Magic runs.** The shards and the band are dealt to at most `PLUMBROW_JOBS` (default 2)
  Magic scripts, the largest first to the script with the fewest placements, and the scripts run
  at once; each script is one Magic start-up, its shards rows apart in one top cell.  (k) builds
  one GDS of all shards and the band (`kit/klayout_array.py`) and runs the deck on it once.
- **Large libraries**: when (2 x cells)^2 exceeds `abut_max_joins` (template, default 20000),
  every vertical cell edge is classed by its edge profile (per Magic type, the shapes within the
  template's reach `abut_reach` of the edge, plus shapes touching the edge up to
  `abut_reach_touching`); every class is placed facing every cell edge, in `PLUMBROW_JOBS`
  shards checked by Magic at once.
  The argument that this covers every ordered pair, and its numbers on sky130_fd_sc_hd, are in
  `reports/sky130_fd_sc_hd.txt`.  Limits, in either mode: rules that see a whole merged shape
  straddling a join (width, area, context beyond the reach) are covered for edge-touching shapes
  only up to 1.3 um on the hd template, and interactions of three cells (a cell narrower than a
  rule distance between two others) are not covered.
- **Double-height band** (`::inv::b::band` in `kit/inv_abut.tcl`, rows 4n+1..4n+4 after the n
  shards): every double-height cell is placed beside every one-row cell, in both of its rows and
  both orientations, with tap columns for the band's nwell.  Two cells wider together than the tap spacing allows are never joined
  (they cannot abut in a tapped row); the (b) line says so.

**Blame.** Each DRC error in the abutment array is put on the cell whose own shape breaks the rule, and the FAIL line names that shape, the edge, and every neighbour it met. The kit reads the rule behind each Magic message from the drc section of the tech file (its kind and the Magic types on each side) and takes the distance from the message. A cell keeps its share of every rule inside its own boundary, so that it can abut any cell. For a spacing rule of distance d, the cell whose shape comes within d/2 of the shared edge is at fault; a shape that keeps d/2 is not. For the width or area of a shape merged across a join, only a shape that reaches its own edge can be at fault. For an enclosure rule, an inner shape within d of its own edge is at fault. The rails and nwell drawn across their template band are never at fault; a band that is cut is judged like any other shape. Where the geometry cannot tell (CIF rules such as LU.2, LU.3, nwell.4 and hvi.5, edge rules, messages without a rule, cells that do not abut), the cells holding the rule's layer at the box are taken. Because the array places every cell beside every other, the errors of one rule then go to the fewest cells that are in all of them, and the line says so. No error is dropped: if the cell at fault is not checked in the run, the checked cells at the box fail with a note. The template's tap cell is also checked on its own (`kit/abut_tap.tcl`). For each Magic contact type in `tap_contacts` (psubdiffcont on VGND, nsubdiffcont on VPWR), the cell must hold such a contact that is on the rail net by Magic's connectivity (`getnode` against the net's label) and lies in the half row of that rail. A tap cell that fails is reported on itself, or on every checked cell when it is not among them, and the kit exits 1. Planted cases: `abut_li_at_edge`, `abut_li_past_half` with `abut_li_half_clean`, `tap_no_psubdiffcont`, `tap_ntap_off_vpwr`, `tap_ntap_low` with `tap_clean`, and `tap_bad_contacts`.

**Tapless (b.tapless).** When the template sets `tapless 1`, no checked cell but the template's
`tap_cell` may hold tap diffusion or a tap contact.  The tap types are the tech file's: every
Magic type whose physical layers include tap (kit/magread.tcl reads them from the tech's
`allnactivetap`/`allpactivetap` aliases, devices such as varactors excluded, and counts a contact
with its residues): on sky130A psubdiff, nsubdiff, their 5 V forms and the contacts on them.
The .mag is read with its subcells flattened; the FAIL line names the cell's file, each tap type
it holds, how many rectangles and where (their bounding box, um from the cell's origin), for
example `psubdiff in 4 rectangles within (0.135, 0.320)-(0.345, 0.730) um; psubdiffcont at
(0.155, 0.440)-(0.325, 0.610) um`.  It runs before the abutment array, which it does not need: a
cell with a tap of its own is DRC clean beside its neighbours, which are not blamed.  `tapless 0`
lets any cell hold taps; another value is bad input (exit 2).  Planted cases: `tapless_own_tap`
(fill_2 with a p+ substrate tap on VGND) and `tapless_own_ntap` (an n+ well tap on VPWR), with
inv_1 beside it clean; passing counterparts `tapless_clean` (the same cells as they are) and
`tapless_allowed` (the faulty fill_2 under a template with `tapless 0`); `tapless_bad_value`.
On sky130_fd_sc_hd (`tapless 1`: a row takes its body ties from tap cells; `make foreign
FOREIGN_ONLY=b` at commit 30429f9, 437 cells staged) it names 11 cells besides
tapvpwrvgnd_1: the tap cells tap_1, tap_2, tapvgnd_1, tapvgnd2_1 and the isolated-well level
shifters lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1/2/4 and
lpflow_lsbuf_lh_hl_isowell_tap_1/2/4.

On sky130_fd_sc_hd this puts the errors of probe_p_8/probec_p_8 metal reaching past their
boundary on those two cells instead of their neighbours (`tests/cases/foreign_hd_blame`).
LU.2/LU.3 errors that a broken tap causes fail the cells at the box as well as the tap.

## (c) Pin access
- Every LEF pin lies inside a labelled layout shape of the same net and layer.
- **c.layer** (`kit/pin_layer.tcl`): every PORT shape of a signal pin lies on one of the
  template's `pin_layers` (plumbrow_hs and sky130_fd_sc_hd: li1).  A signal pin is any pin that is
  none of the template's supply and body pins (the names of `pin_use` and `body_pins`).  A pin
  with a shape on another layer fails, one line per pin and layer, naming the LEF file and the
  line of the first such shape, the pin, the layer, the number of shapes there and the template
  entry, e.g. `plumbrow__inv_1.lef:18: signal pin A has a PORT shape on met1, which is not a pin
  layer (template plumbrow_hs.tcl: pin_layers li1) (c.layer)`.  The layers come from the
  template only; an empty `pin_layers` is bad input (exit 2), and so is a LEF the reader cannot
  read.  Planted cases: `pin_layer_met1` (a pin moved to met1), `pin_layer_strap_met1` (nand2_2's
  met1 strap back in its pin beside the li1 pads), `pin_layer_met2_beside_li1` (tpdiceff_1's CLKA
  with its met2 landing pad in the pin); passing counterparts `pin_layer_clean`,
  `pin_layer_dbl_clean` and `pin_layer_strap_listed` (the strap LEF under a template copy whose
  `pin_layers` is {li1 met1}); `pin_layer_template_empty` exits 2.  The library's LEFs carry their
  signal pins on li1 only because flow/lef_pins.tcl writes every other layer of a pin's net as
  OBS (layout.md).  On sky130_fd_sc_hd (`make foreign FOREIGN_ONLY=c FOREIGN_JOBS=1` at commit
  31878e5) c.layer fails 58 pins on 49 cells (63 lines), none of them with an li1 shape: 56 pins
  drawn on met1 only (SET_B and RESET_B of the set/reset flip-flops, the A/B inputs of fa_*, CLK
  of dlclkp_*, among others), probe_p_8's X on met3-met5 and probec_p_8's X on met2-met5.
- OpenROAD finds an access point on a track: for an li1 pin on an li1 x track and a met1 y
  track; for a pin above li1 on its own layer's tracks or the next layer's
  (`tests/cases/pinaccess_met3_offtrack`: tpdiceff_1's CLKB written as a met3 square off every
  met3 and met4 track; the library itself has no such pin, and c.layer fails one on the
  plumbrow_hs and hd templates; the rule is for a template whose pin_layers lists such a layer,
  and for met1 pins, which sky130_fd_sc_hd has).
- **c.via** (`kit/pin_via.tcl`): at some on-track access point a via of the tech LEF fits.  Its
  lower pad must lie inside the pin's shapes on the access layer (li1: the router draws no
  wires there; on met1 and up the pad may stick out), and every pad keeps the layer's minimum
  spacing from all other shapes of the cell, rails and OBS included.  An access point alone
  does not say the router can land: an li1 pin crossed by the cell's met1 (an obstruction in the
  LEF) has on-track points, but the mcon's met1 pad dropped there reaches that met1, and a met1
  pin strap between met1 OBS likewise.  The rule is what stdgen's access tracks and nandnor2's
  pads are drawn for (layout.md); planted case `pinvia_squeezed` (a met1 obstruction 0.125 um
  from the pad on dlatch_1's Q access track), passing counterpart `pinvia_clean`.  On sky130_fd_sc_hd it adds 62 pins on 47 cells to those OpenROAD fails:
  there the 0.17 mcon li1 pad at every on-track point overhangs the pin's li1 by a few nm.
  OpenROAD may use an off-track point for such a pin; the kit reports it, not hides it.
- **c.dir / c.use** (`kit/pin_dir.tcl`): every LEF pin's DIRECTION matches the kind of its port in the schematic (ipin.sym INPUT, opin.sym OUTPUT, iopin.sym INOUT; never OUTPUT TRISTATE, which a schematic port cannot say). Every LEF pin is a port and every port a LEF pin. A cell without a schematic takes its port kinds from its Verilog model; with neither, c.dir is not checked, which counts as a violation. USE follows the template: `pin_use` gives the supply and body pins; every other pin is USE SIGNAL, or USE CLOCK when its name matches a `clock_pins` glob. A missing DIRECTION or USE fails, because the router would have to guess. Messages name the LEF file and line, the pin and both values. A supply or body pin that the LEF calls a signal is left out of the OpenROAD pin-access run, which would otherwise stop on it (DRT-0073). A pin OpenROAD still finds no access point for at all is failed by name, and the run is repeated without it. Planted cases: `tests/cases/pindir_*`.

## (d) The GDS is the layout (d.gds)
The kit compares each cell's GDS with the layout it checked. One Magic run writes a GDS from every .mag. Where the template sets `gds_implant_bands`, `kit/gds_implants.py` (the same step `make lib` runs) replaces Magic's implants with the template's bands. KLayout (`kit/gds_xor.py`) then XORs every layer/datatype in either file, flattened and merged, and compares every label both ways by string, layer and position. A difference fails with the layer's sky130 name and number, the XOR area and its bounding box. For example, a contact deleted from the GDS alone gives `GDS differs from the layout on licon1 (66/44): 0.0289 um2 within … (d.gds)`, and a shape moved by one 0.005 um grid step fails as well. A .mag that names a vendor GDS (property GDS_FILE, as in the PDK's sky130_fd_sc_hd) makes Magic copy that GDS verbatim instead of writing its paint. For such a cell the GDS is compared both with that copy (every layer and label) and with the .mag's own paint, which Magic writes with the vendor pointer removed. The paint comparison covers the drawn layers (nwell, diff, tap, poly, contacts, vias, metals), and each pin label of the GDS must lie inside a .mag label with the same text and layer. The pass line names the layers the paint cannot hold (implants, pin shapes, boundary, area ids), which are therefore not compared with the layout. A missing .gds is a check not run (counted). An unreadable GDS, a GDS without the cell, or a vendor GDS Magic cannot open is one line naming the file and exit 2. Planted cases: `gds_licon_deleted`, `gds_mcon_moved`, `gds_label_moved`, `gds_hd_edited`; passing counterparts `gds_clean`, `gds_split_clean`, `gds_hd_clean`. On the 29-cell library (d) takes about 3-6 s, about 2-3 s of it KLayout's start-up; on sky130_fd_sc_hd the GDS part adds about 13 s for 437 cells.
Limits: labels are matched by string, layer and position, not by text size or orientation; the
.mag reader flattens subcell labels one level deep.

## (d) Implant bands (d.implant)
Where the template sets `gds_implant_bands`, the library GDS's nwell, nsdm and psdm are also compared with the template itself, not only with the output of the implant step. nwell is judged as (a.well) judges the layout's. nsdm and psdm must each be the template's band (`nsdm_y`, `psdm_y`; odd rows mirrored) across the cell's whole width and nothing past its edges. A tap diffusion is the one exception: it takes the opposite implant from `tap_implant_margin` below it to `tap_implant_margin` above it, across the full width. A tap inside nwell is an n+ well tap and takes nsdm; a tap outside nwell is a p+ substrate tap and takes psdm. `kit/gds_xor.py` prints the band layers of the library GDS, merged and cut into rectangles (`GX_BAND` lines). `kit/grid_bands.tcl` then states the rule again in Tcl and compares. A finding names the layer, the edge, its y, the template's y and the x range. The XOR of d.gds reports the same change by its area. Planted cases, each one grid step (0.005 um) past the limit: `gds_nsdm_bottom_low` (the row's bottom edge), `gds_nsdm_top_high` and `gds_psdm_bottom_low` (the mid-row edge, from either side), `gds_psdm_top_high` (the top edge), `gds_nsdm_moved` and `gds_psdm_moved` (a whole band moved), `gds_nwell_top_low` (the GDS's nwell) and `gds_tap_nsdm_high` (the edge of a tap's opposite implant). Passing counterpart: `gds_clean`, whose cells include the tap and the double-height cell, every edge exactly at the template's y.

## (d) Antenna figures (d.antenna)
Every LEF pin whose port kind is input (from the schematic, else the Verilog model, else the LEF DIRECTION, which c.dir then reports unchecked) and whose net reaches a transistor gate carries ANTENNAGATEAREA; every output whose net reaches diffusion carries ANTENNADIFFAREA. Every such figure, on any pin, equals the layout's own area for that net, and a figure the net cannot support (a gate area where there is no gate, a diffusion area where there is no diffusion) fails. The router's antenna check and repair read these figures and never look at the layout. The kit takes the layout's areas from Magic's extractor, not from `lef write`'s own antenna code: one Magic run flattens each .mag with its own labels and extracts it (`kit/lef_antenna.tcl`). The gate area of a net is the sum of L x W of the transistors whose gate it is; its diffusion area is the net's area in the resistance classes whose types are the tech's antenna diffusion (the extract style's `tiedown` types), plus the area of a diode on the net. The kit reads those classes from the tech file, and they must match the .ext's own `resistclasses` line in count and value, or the run stops. The tolerance is the template's `antenna_tolerance` (plumbrow_hs and hd: rel 1e-6, abs 0) plus half a unit in the figure's last written decimal: Magic adds up the same shapes exactly on the 0.005 um grid, 6 decimals hold every such area, and its only error is float32 rounding, at most about 2e-7 of the figure. All 81 figures of the 29 cells (49 gate, 32 diffusion), and the 1760 figures of sky130_fd_sc_hd whose nets hold what they measure, equal the extraction exactly. A missing ANTENNADIFFAREA on an input, or ANTENNAGATEAREA on an output, is not required, because leaving them out errs on the safe side; when given, they are compared. ANTENNAPARTIAL* and ANTENNAMAX*CAR figures, and figures under an ANTENNAMODEL other than OXIDE1, are read but not compared: Magic writes none of them, and the row's kit library writes only ANTENNAPARTIALMETALSIDEAREA, on 39 of its 3230 pins ($FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef, read). A device whose antenna area the kit cannot read counts as a check not run. A statement that does not parse, an extraction line the kit does not understand, or a Magic run without its sentinel stops the run (exit 2). The check adds about 0.5 s to (d) on the 29 cells and about 3 s on the 437 hd cells. On sky130_fd_sc_hd it finds diode_2's gate area on a net with no gate, and no diffusion figure on the X output of probe_p_8 and probec_p_8 (1.782 um2 of diffusion). Planted cases: `antenna_gate_halved`, `antenna_diff_missing` (both `alone`: only (d) fails, the whole kit running), `antenna_gate_missing`, `antenna_gate_past` (4e-7 past the tolerance, above and below), `antenna_diff_invented`, `antenna_lef_garbled`, `antenna_extract_unfinished`, `antenna_hd_findings`; passing counterparts `antenna_gate_inside` (3e-7 inside), `antenna_clean`.

## (e) LVS
Magic extracts each layout (`ext2spice lvs`, a port shorted to another written as a 0-ohm
resistor) and netgen compares it with the schematic netlist under the PDK's setup
(`sky130A_setup.tcl`, named by the template's `netgen_setup`).
- **Tolerance.** The setup compares W and L of nfet_01v8 and pfet_01v8 with a tolerance of
  1 %, as netgen computes it: 2|a-b|/(a+b), which its report prints as `delta`.  On inv_1's
  nfet (W 0.74) that passes W 0.7327..0.7474 and fails 0.7326 and 0.7475.  The planted cases
  `lvs_tol_<cell>_<nfet|pfet>_<w|l>_<above|below>_<past|inside>` (inv_1 and dice_1, 32 cases)
  move one device to the nearest value on a 0.0001 um grid just past the limit, and just inside
  it, on each side; the limit is read from the setup file at run time
  (`tests/lvs_tolerance.tcl`), so the cases follow the setup.  Each past case runs the whole kit
  and only (e) may fail (`alone` in the case file); each inside case must pass the whole kit.
- **Multipliers and fingers.** The setup reads `m` as m devices in parallel and merges parallel
  devices by adding W, and it ignores `nf` (W is the width of all fingers together).  So one
  schematic device W=0.74 m=2 or W=1.48 nf=2 equals inv_2's two parallel 0.74 fingers
  (`lvs_m2_equal`, `lvs_nf2_equal` pass the whole kit), while W=1.48 m=2 (twice the width) and
  W=0.74 nf=2 (W read as one finger's width: half) fail (`lvs_m2_double`, `lvs_nf2_half`).  To name
  such a device, (e) compares it as the m x nf devices of W/nf a layout holds:
  `XM1 (m=2, device 1 of 2) (layout X0): W 0.74 in layout, 1.48 in schematic (100.00 % wider)`.
  The kit's own device count, which it compares as drawn, counts an element as m x nf devices.
- **Devices without a partner.** When the netlists do not match, the FAIL names every device
  netgen matched to nothing, with its model, terminals, W and L as its netlist writes them: a
  series nfet deleted from nand2_1's schematic gives `no partner for layout device X0
  (sky130_fd_pr__nfet_01v8, terminals a_111_54# B VGND VNB, W 0.74 L 0.15)` (`lvs_series_removed`).
- **Shorts.** A met1 bar joining inv_1's A and Y extracts as a 0-ohm resistor between the two
  ports, and (e) fails `port ties differ: layout shorts A-Y, schematic ties none`
  (`lvs_short_met1`; only (e) runs there, since the copy's LEF and GDS keep the cell as it was).
- **Port order (e.order).** netgen and the kit's other port checks match ports by name, so a
  .subckt line with two ports swapped passes them, and whatever calls the cell by position (a
  characterization deck, a block's SPICE netlist, a CDL) is wired wrong.  The template states
  the order (`port_order`; plumbrow_hs: `input VGND VNB VPB VPWR output`, every input in the
  schematic's order, the supply and body pins the cell has in that order, every output).  (e)
  fails when the extracted layout's .subckt order differs from the schematic netlist's, and when
  the schematic netlist's differs from the template's order; a port the order has no place for
  fails too.  A port's kind comes from the schematic's pin symbols, else the Verilog model, else
  the LEF DIRECTION (a foreign library that ships neither); with none of these views the template's
  term is a check not run, counted (`lvs_port_kinds_missing`).  A template whose order leaves out a pin the cell
  has fails naming it (`lvs_port_order_no_place`).  The layout numbers its ports in the
  schematic's order (`cg::pin`, gen/cellgen.tcl), so the extracted netlist, the LEF pins and the
  schematic netlist list the ports alike.  Planted: nand2_1 with A and B swapped, inv_1 with A
  and Y swapped, dice_1 with VNB and VPB swapped on the schematic netlist's .subckt line (each
  fails (e) alone); a layout numbering B before A (`lvs_port_order_layout`, the layout's term
  alone) and both netlists output-first (`lvs_port_order_stated`, the template's term alone).
- **Limit.** A device in a group of parallel devices is judged by the group, since the setup
  adds their W before it compares: one of inv_8's eight parallel 0.74 um nfets written 1.1 %
  wider in the schematic (0.7482) moves the group by 0.14 %, and (e) passes it (tried on a copy).

## (p) One port list in every view
Per cell, (p) (`kit/inv_ports.tcl`) reads the ports of every view and compares them: the schematic's pin symbols (ipin.sym input, opin.sym output, iopin.sym inout); the layout's port labels (the `port N dirs <use> <class>` line after an rlabel/flabel: class bidirectional reads as inout, tristate as output); the LEF's PIN DIRECTION and USE; each Liberty file's `pin` and `pg_pin` groups; the Verilog model's ports, both branches of `ifdef USE_POWER_PINS` read. The Liberty files are the template's `liberty` (a relative path is taken from the folder of the file that sets it) or those given with `-liberty FILE[,FILE...]`. The Verilog model is `<cell>.v`; when the template's `verilog` names a file, that library Verilog is read per module instead (sky130_fd_sc_hd ships one file). The rules:
- Every port of any view is a port of every view.
- A direction is the same in every view that gives one.
- A use is the same in the layout, the LEF, the Liberty and the template. In Liberty, pg_type primary_power, backup_power and nwell mean power; primary_ground, backup_ground and pwell mean ground; a pin group means signal. In the template, `pin_use` gives the supply and body pins and any other pin is a signal pin. USE CLOCK and Magic's clock/digital count as signal; c.use tells CLOCK from SIGNAL.
- A LEF PIN without DIRECTION or USE, or a Magic port of class or use `default`, takes part as "not stated", which disagrees with any stated value.
- In each Liberty file, a function sits only on output (or inout) pins, and every output pin of a cell with a delay arc has one; an integrated clock gate's gated clock, whose function Liberty gives by `clock_gating_integrated_cell` and `clock_gate_out_pin`, is the exception.

A FAIL names the cell, the port and each view with its file:line and its own words, grouped by value, for example `port Y direction: output in the schematic (plumbrow__inv_1.sch:12 opin), ...; input in Liberty (output_input.lib:3128 pin, direction input)`. (p) does not compare port order, which is (e)'s e.order; a use in the schematic or the Verilog model, which have none; a pg_pin's direction, which Liberty does not give; which supply pin is a well and which a primary supply (both count as power or ground); bus and bundle groups, which the reader does not read and which count as a check not run. A missing view (no `.sch`, `.mag`, `.lef` or Verilog model, or no Liberty named) is a check not run, counted; so is a Liberty cell without any pg_pin, whose supplies are then not compared there. A Liberty file without the cell, or a library Verilog without its module, is a FAIL naming the file. Every Liberty file is read whole by the project's reader (`kit/libread.tcl`, shared with char/ and meas/) before any cell is judged; a file it cannot read stops the run naming file and line. On the 29-cell library (p) takes under a second; on sky130_fd_sc_hd about 9 s for 437 cells (the 13 MB tt Liberty read in about 2 s, the 4 MB Verilog once in under 1 s).

On sky130_fd_sc_hd, (p) finds 1760 direction disagreements, all on supply and body pins (VGND 437, VPWR 436, VPB 436, VNB 428, KAPWR 16, LOWLVPWR 4, VPWRIN 3): the layout's class bidirectional and the LEF's INOUT against the Verilog model's `input`. (p) reports them rather than treat a Verilog supply direction as not stated. It also finds 9 cells absent from the tt Liberty (fill_1/2/4/8, tap_1/2, tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1) and 4 body ports only in the Verilog (VNB of tapvgnd_1 and tapvgnd2_1; VPB and VNB of tapvpwrvgnd_1), and no disagreement of a signal pin's name, direction or use.

Planted cases: `ports_verilog_renamed`, `ports_lib_output_input` (an output declared input, which also carries a function) and `ports_lib_no_function` (an output of a timed cell without one) (only (p) fails, the whole kit running); `ports_lef_use` ((p) and c.use); `ports_mag_extra_label` ((p), c.shape, d.gds and (e): an extra layout port cannot be (p)'s alone); `ports_sch_missing` ((p), c.dir and e.order); `ports_lib_cell_absent`, `ports_v_missing`, `ports_lib_garbled`, `ports_lib_truncated`, `ports_liberty_not_found`. Passing counterparts: `ports_clean`, `ports_liberty_sourced` (a template that sources the row template keeps its Liberty); `ports_hd_sample` shows the hd findings on three cells.

## (f) Storage declarations, pair distance, node labels
Every cell that the template lists in `hardened_cells` declares its vulnerable storage-node pairs in its schematic (`T {plumbrow_vulnerable_pairs=…}`, docs/storage.md). Every other cell whose schematic netlist holds a storage loop declares either its pairs or `T {plumbrow_storage=unhardened}`. A cell without a declaration therefore cannot pass unmeasured. To find a storage loop, the kit groups the netlist's nets into channel-connected components through transistor source/drain; rails and body pins are excluded, and any other element also joins its nets, which is the cautious side. A component gates another when one of its nets gates a transistor in the other, and a cycle of that graph is a storage loop. A component gating itself counts too, unless it does so through a diode-connected transistor. A component that only one rail drives and that holds no pin cannot hold two values and carries no loop, which is why the tie cells' cross-coupled pair is not storage. The loop is named by its feedback nets (dlatch_1: M MB). For each declared pair, the drain diffusions of both nodes must be at least `harden_min_distance` apart. Rule f.label checks that those distances measure the right nets: the same Magic run extracts the layout, and netgen compares layout and schematic netlists as they are and again with the declared nodes added as ports on both sides. Since netgen matches ports by name, a node label on a net other than the one LVS matches to that schematic node is a pin mismatch, and the FAIL names the node and the schematic net its label sits on. On a symmetric circuit, labels that no valid matching accepts make the port copies fail to match, and the FAIL names the declared nodes together. Labels that the circuit's own symmetry maps onto each other pass, since such a layout is a correct match under those names. If the layout does not match its schematic netlist at all (property differences aside), or the netlist is missing, the labels cannot be checked and the cell fails. Planted cases: `harden_*`.

## (k) KLayout deck
(k) builds (b)'s abutment array as one GDS from the cells' GDS files (`kit/klayout_array.py`, which also writes `array.map`: every placement with its transformation and drawn box, and every instance path of a cell below a library cell). It runs `sky130A_mr.drc` on it with feol, beol and offgrid on, and refuses a report with fewer than 50 rule categories. The deck runs in deep (hierarchical) mode: a marker that is the same in every placement of a cell comes back once, in that cell's own coordinates, with the report item naming the cell; markers that differ between placements come back in the top cell. **Blame.** A top-cell marker goes to the cells whose placement box it overlaps; a marker ending on a join does not reach the cell beyond. If no placement box holds it, it goes to the cells whose drawn extent (wells, implants) holds it. A marker in a library cell, or in a cell below one, is that library cell's own. Its FAIL line gives the position in the cell and, for context, one placement in the array (the deck's example placement when the report names one), and names the neighbours when the marker reaches past the cell's edge. A variant name in the report (`cell:variant`, `cell$N`, `cell$VARn`) resolves through the report's cell list to the cell of the array. A marker on the tap is reported even when the tap is not among the cells checked, and counts as a violation of the run. Every item is put on a cell or stops the run (exit 2, one line naming the report and the item): a marker no cell holds, a cell the array does not hold, a value that does not parse. Planted cases: `klayout_li_sliver`, `klayout_wide_sliver`, `klayout_tap_unchecked`, `klayout_sub_sliver`, `klayout_unclaimed`, `klayout_report_unknown_cell`, `klayout_report_bad_value`. Passing counterparts: `klayout_multi_clean`, `klayout_report_forms`.

## A check that cannot run fails
The kit's PASS means the check ran. A check that cannot run is a failure, never a pass and never a silent skip.

**Checks not run.** When a view a check needs is missing (`<cell>.lef`, `<cell>.spice`, `<cell>.gds`, …), the cell's report, the library report and the terminal print `FAIL <cell> (<key>) not checked: <cell>.<ext> missing: …`. Each such line counts as a violation and the kit exits 1. In the library table that invariant's column reads `nochk` unless it also holds a FAIL. Under `violations: N` the library report says `checks not run: K`, and the closing terminal line says `N cells, V violations (K of them checks not run)`. A foreign library that ships no schematic and no Verilog model gets c.dir counted on every cell (`<cell>.sch and <cell>.v missing: LEF DIRECTION not compared with the port kinds (c.dir)`). (k) builds its array from the GDS of every placed cell, the tap included; without one of them it checks no cell, and each cell's line names the missing file. Planted cases: `skip_lef_missing`, `skip_spice_missing`, `gds_missing`, `klayout_gds_missing`, `lvs_mag_missing`, `foreign_hd_missing_view`.

**Input the kit refuses (exit 2, one line naming the file and line).** Every entry the kit reads must be in the template, empty where it does not apply (`set nwell_gap_ok {}`), so that a template cut short at a line boundary, which Tcl reads without an error, stops the run before any check (`template_entry_missing`). An error in the template names its file and the line Tcl stopped at; a template cut short inside a braced value is named at the line where that value starts. A cell folder with no file of its own name (folder X holding Y.mag, …) is named with the files it holds. A path with white space in `-lib`, `-out`, `-build`, `-template`, the kit folder or a template kit file is refused before any tool starts, since OpenROAD does not start from such a path. Planted cases: `template_truncated`, `template_garbled`, `input_folder_misnamed`, `path_space`.

**Readers.** The kit reads LEF, `.mag`, xschem schematics, Verilog models and SPICE netlists itself. A line it does not understand, a number that does not parse, a statement missing its `;`, or a file cut short (a LEF that ends inside a MACRO or lacks `END LIBRARY`, a `.mag` without `<< end >>`, a schematic record whose braces never close, a netlist that ends inside its `.subckt`, a Verilog module without `endmodule`) stops the run. The LEF reader skips only statements that hold no geometry, pin DIRECTION or USE (library settings, tech blocks, ANTENNA figures, SHAPE, PROPERTY, FOREIGN, DENSITY); a skipped statement that runs into the next keyword is a missing `;`, not a skip. Before OpenROAD starts, every LAYER of a cell LEF must be a layer of the tech LEF or a well layer of the Magic tech file (nwell, pwell); otherwise OpenROAD would drop those shapes. Planted cases: `read_*`, `lvs_spice_*`, `pindir_sch_*`, `pindir_verilog_*`, `pinaccess_unknown_layer`, `harden_sch_not_xschem`, `harden_mag_truncated`.

**Tool output.** Every line the kit reads from a tool is understood or stops the run (exit 2, naming the file and line): KLayout's report (missing, empty or cut short: no closing `</items>` and `</report-database>`), OpenROAD's pin-access result (every line field by field, `PA_DONE` at its end, one PIN line per signal pin), netgen's LVS report (every line a known kind, exactly one final result), (f)'s Magic result lines (counted per cell) and extracted netlist (closed by `.ends`), and the GDS the (k) array is built from. Planted cases, each a patch applied to a copy of `kit/`: `input_lyrdb_missing`, `input_lyrdb_empty`, `input_lyrdb_truncated`, `klayout_gds_unreadable`, `pinaccess_report_garbled`, `pinaccess_report_missing_pin`, `pinaccess_report_truncated`, `lvs_report_missing`, `lvs_report_no_verdict`, `lvs_report_unknown_line`, `harden_ext_missing`, `harden_ext_truncated`, `harden_result_garbled`, `harden_lvs_report_truncated`.

**(b) places every join and reads every line.** (b) counts the edge pairs the array must hold and the pairs it holds. An edge is a cell's left or right edge, and for a double-height cell also its row; a join and its mirror image are one pair. In the one-row array every pair of cell edges (tap included, an edge with itself included) is required. In class mode every (edge class, cell edge) pair and each cell's own three pairs are required. In the band, each double-height edge in each row is required against every one-row edge, and against every double-height edge that fits between taps. The placed pairs are read back from the placement list, both counts are printed, and a missing pair fails both of its cells (b.pairs). Pairs of cells together wider than the tap spacing allows are counted apart. Every line (b) reads from Magic must parse, or the run exits 2 with the log file and line: the instance count Magic holds (equal to the placements made), its error count, each error box, and the number of boxes printed. Every error box is put on a cell's FAIL line, the tap's included when it was not asked for; a box that meets no placement stops the run, so the number of boxes blamed equals the total. Magic's own error count is not the number of boxes it lists (abut_li_at_edge: a count of 30 beside 90 listed boxes, 60 unique), so the kit counts listed boxes and requires the two to be both zero or both nonzero. The drc section of the tech file is read with its line numbers, splitting words as Magic does; an unknown rule keyword, a rule without its distance or message, or a section or file cut short exits 2 with the file and line. Planted cases: `abut_pair_dropped`, `abut_log_garbled`, `abut_log_cut`, `abut_err_unplaced`, `abut_tech_garbled`, `abut_tech_cut`; counterparts `abut_pairs_clean`, `abut_log_clean`, `abut_tech_clean`.

**A cell without nwell.** It must hold nothing the tech requires inside nwell: the inner types of the tech's `surround … nwell … absence_illegal` rules (p diffusion, pfets, n taps), read from the tech file with their rule names. It cuts the row's nwell, which a template allows only with `nwell_gap_ok`; plumbrow_hs does not allow it (the mirrored rows share their nwell, and a gap leaves nwell.2a notches at the neighbours' well ends, as `nwell_gap_drc` shows with the gap allowed). A cell that is neither one row nor a double-height cell of the template fails (b.height). Planted cases: `nwell_removed`, `nwell_gap_refused`, `nwell_gap_drc`, `abut_height_odd`. No valid nwell-less cell exists on this row, so no such cell has a passing case.

**(e) names the device and the property.** netgen's own report does not always name a size error: it uses W and L to tell symmetric devices apart, so one narrower pfet in tpdice_1 makes it match the cell rotated and report pins as swapped; and it merges parallel devices only when their L agree, so one longer pfet in inv_8 shows as a W difference of the merged device. When a comparison fails, (e) therefore compares again with W and L deleted and merging off, so that devices match one to one by their connections; netgen's `matching element` gives each schematic device its layout device, and (e) compares their W and L. The FAIL names the schematic device, the layout device, the property and both values, for example `XM34 (layout X29): W 0.64 in layout, 0.6144 in schematic (4.00 % narrower)`. Among parallel devices, equal sizes are paired first; differences within netgen's tolerance, as its report prints it, are left out. A cell whose netlists do not match even without W and L keeps netgen's reason. In a hierarchical netlist (hd macro_sparecell) netgen's element names cannot be looked up, so devices are not named there and netgen's message stays. Planted cases: `lvs_tpdice_xm34_w`, `lvs_inv8_xm15_l`, `lvs_wrong_width`; counterpart `lvs_clean`.

**(c) attaches a label as Magic does.** A layout label is attached to the shape of its layer under its centre, or whose edge its centre is on, with the centre rounded down to Magic's 0.005 um unit: this is what Magic 8.3's extractor does (test cells extracted with Magic: a label that only touches its shape is attached neither by the extractor nor by `lef write`). A label may therefore overhang its shape, as the VNB label does when the pwell is drawn one or two grid steps short (`pinshape_vnb_overhang_nand2`, `pinshape_vnb_overhang_fill4` pass). A label that only touches its shape, or overlaps it with its centre off it, names no shape, and the LEF pin on that shape fails (`pinshape_vnb_off_fill4`). A pin only on the top metal passes c.via with a line saying that a wire on that metal reaches it.

## Run time
The kit prints its run time per invariant at the end of a run.  On the 29-cell library, on two
cores (`taskset -c 0,1 make -s check` at commit bd4f220, other jobs on the machine's other cores):
118.8 s, of which (a) 3.0 s, (b) 52.9 s, (c) 9.3 s, (d) 3.1 s (the antenna extraction included),
(e) 1.1 s, (p) 0.2 s, (f) 2.7 s, (k) 46.4 s.  An earlier run of the kit of commit d7044de, with other
jobs on the machine, took 168.0 s ((b) 71.6 s, (k) 72.3 s).  The same run with the kit of
commit 2af5d1d (the circuit of every ordered pair, one shard of rows 19-22 mm long) took
645.1 s, (b) 217.2 s and (k) 404.6 s.  (b) and
(k) work on the abutment array, which grows with the square of the cell count, and tpdice_1 is
wide.  About half of (k) is the double-height band: run alone, the deck took 31 s on the band
(li.3 20 s: its rows are 3.4 mm long) and 31 s on the 26 shards.  On sky130_fd_sc_hd (a)-(e)
take 1013 s on 3 Magic shards with other runs on the machine (`reports/sky130_fd_sc_hd.txt`).
