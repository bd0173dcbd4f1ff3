# Drawing the cells

Every layout is a Magic Tcl script, `cells/<cell>/<cell>.mag.tcl`.  `make lib` runs all of them
in one Magic (`flow/layout.tcl`), which saves `<cell>.mag` and writes `<cell>.lef` and
`<cell>.gds` into `build/lib/<cell>/`; `kit/gds_implants.py` then redraws the implants in each GDS
(row.md).  `make views` copies the LEFs into `cells/`, where they are committed (`make libcheck`
fails when a committed LEF differs from the layout's).

## Three tool levels
| file | what it is | cells |
|---|---|---|
| `gen/cellgen.tcl` (`cg::`) | the primitives of the row plan (rails, wells, diffusion, contacts, gates, poly contacts, pins; `cg::begin`, `cg::finish`) and the hand-placed row cells | `cg::chain`: inv_1/2/4/8, buf_1/2/4/8; `cg::nandnor`: nand2_1, nor2_1; `cg::nandnor2`: nand2_2, nor2_2; `cg::tie`, `cg::decap`, `cg::tap`; the fill cells |
| `gen/stdgen.tcl` (`sg::cell`) | netlist-driven placement and routing on cellgen | dlatch_1, dff_1, dice_1, setdice_1, diffdice_1, maj3_1 |
| `gen/handgen.tcl` (`hg::`) | hand-drawn blocks on cellgen, shared by the two TPDICE cells | tpdice_1, tpdiceff_1 |

**cellgen cells.** `cg::chain` draws inverter chains (stages of fingers, contacts on the 0.44
pitch, even contacts to the rails, odd contacts carrying the stage output through the row
middle).  `cg::nandnor2` draws the drive-2 nand/nor in 2.40 um, the width of
sky130_fd_sc_hs__nand2_2/nor2_2: two finger sets, the series stack folded about the output, the
outer input's two poly contacts joined by a met1 strap on a met1 track.  The strap is 0.23 tall,
so the met1 tracks 0.37 above and below keep room for a via pad; the outer input's li1 pads reach
over the next track away from the strap (1.665 above nand2_2's, 1.295 below nor2_2's), where the
router lands on the li1 pin (the strap is an obstruction in the LEF).  gen/stdgen.tcl places the same
netlist in 5.28 um (pin columns and half-pitch slots), so stdgen is kept for the storage cells.

**stdgen.** A cell script names its devices column by column, left to right; stdgen reads the
devices from the schematic netlist, orients each device so that it shares its diffusion with its
neighbour where the nets allow, gives every multi-point net one horizontal met1 track and draws
li1 stubs from contacts and poly pads to it.  Slots lie on a 0.24 um half pitch (slot k at
x = 0.26 + 0.24 k); signal pins are li1 pads in pin columns of their own, at even slots (0.02 off
the li1 track).  Each pin net takes, besides its own met1 track, an access track in its pin
column: a second li1 pad there, joined to the first by li1, where the via pad the router drops
(an mcon's met1, 0.29 x 0.23) keeps met1.2 from every met1 of the cell.  The search treats that
pad as a piece of the pin's net on the access track, so it meets the other nets' tracks, pads and
li stubs as any piece of route does; the LEF pin is li1 only, and its own met1 track is an
obstruction there (LEF pins, below).  The track assignment is a backtracking search that fails
naming the conflicting slot; the cell script then changes its column order.  Keywords in a
column list: `{narrow}` draws met1 tracks 0.14 wide between their mcon pads (dff_1, setdice_1,
maj3_1), `{exact}` widens only where a contact's li certainly crosses the middle band (where the
search then opens a slot between two li stubs, the pin columns move back to even slots), `{met2
net ...}` routes long nets on met2.  maj3_1 has a pin column per
input (6.72 um).  diffdice_1 gives Q(i-1) and D(i)/GATE(i) pin columns of their own (27.36 um,
the width between two taps of the routed block): three pins in one column, with two ring nets
crossing it, leave fewer free tracks than three pins and their access tracks take.

**Why tpdice_1 is hand-drawn.** gen/stdgen.tcl cannot route tpdice_1 within the tap spacing.
In one slot and its neighbours a net reaching its track from an n contact must lie on a lower
track than a net reaching it from a p contact, so every column list orders the nets.  A
common-gate inverter orders its output below its input on the n side and above it on the p side:
a cycle, paid with a gap slot per inverter output (15 of them); the six-node ring makes a cycle of
its own; and a 0.74/1.00 column has no room for two poly pads, so the six TG pairs take columns
of their own.  With the generator as it is, the column orders measured either need more than
the 112 half-pitch slots that fit between two taps before any routing (at least 113 with the
inverters in columns of their own), or, where narrower, find no track assignment.  tpdice_1 is therefore placed by its own script (cells/plumbrow__tpdice_1/plumbrow__tpdice_1.mag.tcl) on cellgen (storage.md
section 6): the six ring nodes run on met2 across the cell, which removes the ordering cycles.

**handgen.** The pieces tpdice_1 and tpdiceff_1 share live in gen/handgen.tcl: the write part of
a path block (`hg::write_block`), ring devices and transmission gates (`hg::ring`, `hg::tg_n`,
`hg::tg_p`, `hg::tg_join`), the output inverter (`hg::out_inv`) and the met2 ring nodes with their
drops (`hg::rings`, `hg::drop`, `hg::wires`, `hg::ring_drops`).  A cell's namespace reaches them
with `namespace path ::hg`; tpdice_1's script is three `tpd::block` lines on these.

## Double-height cells
A cell may be two rows high: the template names the tech LEF's double-height site
(`site_name_dbl unitdbl`, 0.48 x 6.66 um) and `max_rows 2`.  The cell script draws its lower row
as usual, switches with `cg::row 1` to the upper row, which it draws in row coordinates (every y
mirrored about the middle rail, y -> 6.66 - y), and closes with `cg::finish <sites> 1 1 2`: rails
VGND 0 / VPWR 3.33 / VGND 6.66, one nwell band around the middle rail, LEF SITE unitdbl.
kit/gds_implants.py draws the implant bands per row.  tpdiceff_1 is the one such cell (storage.md
section 7).

## LEF pins
`flow/layout.tcl` writes each LEF with `lef write` (a cell script may set `::lef_write_options`;
none does), which puts every shape of a port's net into its PIN: li1, and the met1 straps and
tracks, met2 and met3 the net also runs on.  `flow/lef_pins.tcl` then keeps each signal pin's
shapes on the template's `pin_layers` (li1) and moves the rest into the macro's OBS, so the router
sees them as obstructions; the supply and body pins (`pin_use`, `body_pins`) stay as written, and
a pin with no shape on a pin layer is left whole, for the kit to name.  Every signal pin of the
library is li1 only (kit c.layer, kit.md) and has li1 access of its own: the stdgen access track,
the nandnor2 pads, the TPDICE enable and data pins up to track 4, and tpdiceff_1's Q columns
(storage.md section 7, block.md).
