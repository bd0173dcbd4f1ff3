# The row

plumbrow cells sit on the SKY130 3.33 um row of sky130_fd_sc_hs: site `unit` 0.48 um,
met1 tracks every 0.37 um (offset 0.185), li1 and met2 tracks every 0.48 um (offset 0.24).
Every number the kit checks is in `template/plumbrow_hs.tcl`; this page gives the plan that
`gen/cellgen.tcl` draws (the variables at its top) and the reasons behind its numbers.

## Vertical plan (um)
| item | value | why |
|---|---|---|
| rails | VGND y = 0, VPWR y = 3.33; met1 0.48 wide, li1 0.17 wide, an mcon every 0.48 on the li1 tracks | met1 0.48 is the width of the ORFS sky130hs PDN followpins, so rail and strap coincide; the first signal met1 track (y 0.555) stays 0.245 off the rail |
| n diffusion | from y 0.27 upward (device width W) | 0.27 from the row edge: a tap diffusion reaching the edge in the next row keeps diff/tap.3 |
| p diffusion | from y 3.06 downward (W) | the same at the top edge |
| nwell | y 1.66-3.52, x -0.19 to W + 0.19 | overhangs the cell so that a cell at a row end still encloses its pdiff; merges with the mirrored row's nwell |
| poly-contact level L | cut y 1.22-1.39, li pad 1.14-1.47 | the pad covers the met1 track y 1.295 |
| output level H | li 1.58-1.93 | covers the met1 track y 1.665 |

A poly-contact li pad keeps 0.17 (li.3) from a vertical li column: its centre lies at least
0.34 from a contact column that runs through the row middle.

## Horizontal plan
- Contacts on a 0.44 pitch: cut 0.17, 0.06 to the gate on each side, gate 0.15.
- The first contact at x 0.26, so the diffusion ends 0.135 from the cell edge: half of
  diff/tap.3, which two abutting cells then keep together.
- Diffusion contact cuts sit 0.095 inside the diffusion at the rail end (their li, 0.08 past the
  cut, stays 0.17 off the li rail) and 0.12 inside at the row-middle end (the li stays 0.17 off
  the level L/H li).

## Row-cell devices
Schematic and layout agree on these (L = 0.15 unless said).  Every logic finger is one device
(nf = 1): nfet `sky130_fd_pr__nfet_01v8` W 0.74, pfet `sky130_fd_pr__pfet_01v8` W 1.00.

| cell | devices |
|---|---|
| inv_1 / inv_2 / inv_4 / inv_8 | 1 / 2 / 4 / 8 fingers of (N, P), all parallel, A -> Y |
| buf_1 / buf_2 / buf_4 / buf_8 | stage 1 (A -> n1): 1 / 1 / 1 / 2 fingers; stage 2 (n1 -> X): 1 / 2 / 4 / 8 fingers |
| nand2_1 | N A, N B in series (Y-NA-int-NB-VGND); P A, P B in parallel |
| nor2_1 | N A, N B in parallel; P in series (VPWR-PA-int-PB-Y) |
| nand2_2 | two nand2_1 finger sets: N VGND-B-int1-A-Y-A-int2-B-VGND (one folded diffusion), P VPWR-B-Y-A-VPWR-A-Y-B-VPWR |
| nor2_2 | two nor2_1 finger sets: N VGND-A-Y-B-VGND-B-Y-A-VGND, P VPWR-A-int1-B-Y-B-int2-A-VPWR |
| tiehi_1 | P: S=VPWR D=HI G=lo; N: S=VGND D=lo G=HI |
| tielo_1 | N: S=VGND D=LO G=hi; P: S=VPWR D=hi G=LO |
| decap_4 / decap_8 | decap_4: 1 finger L 1.12; decap_8: 2 fingers L 1.38; each finger one N (G=VPWR, S=D=VGND, W 0.71) and one P (G=VGND, S=D=VPWR, W 1.00) |
| tap_1, fill_1/2/4/8 | no devices; the tap has only the VGND and VPWR ports (its wells are tied to the rails inside) |

Bodies: every nfet on VNB, every pfet on VPB.  Port order in the schematics: inputs,
VGND VNB VPB VPWR, outputs.  The drive ladders are inv 1/2/4/8, buf 1/2/4/8, nand2 and
nor2 1/2, at the widths of the sky130_fd_sc_hs cells of the same name (inv_1: 0.96 um
against hs 1.44; reports/plumbrow_hs.txt lists every width against its hs reference).

The committed `.sch` files are the source of truth.  `flow/sch_gen.tcl` writes the row cells'
schematics from its own copy of this table and `flow/sch_storage_gen.tcl` the storage cells'
(storage.md), both through `write_sch` in `flow/sch_write.tcl`.

## Implants
Magic derives nsdm/psdm per cell from the diffusions, which leaves 0.02 um gaps between
abutting cells; the KLayout deck flags them (nsdm.2/psdm.2).  So the `.mag` carries no implant
layers, and `kit/gds_implants.py` (run by `make lib` on every cell GDS) replaces Magic's implants
with the template's edge-to-edge bands, as sky130_fd_sc_hs does: nsdm y -0.19..1.66, psdm
1.66..3.52 (`nsdm_y`, `psdm_y`).  A tap diffusion gets the opposite implant over the diffusion
grown by `tap_implant_margin` (0.13, above the 0.125 enclosure of psd.5a/nsd.5a), full cell
width.  A double-height cell gets the bands of each row, the upper row's mirrored.  The kit
compares every cell's nwell (layout, a.well) and its GDS's nwell, nsdm and psdm (d.implant) with
these y values, cell by cell (kit.md).

## Tap
`plumbrow__tap_1`, one site: a p+ tap under VGND and an n+ tap under VPWR, both 0.32 inside
the row (so stacked rows never bring a tap next to another row's diffusion), tied to the rails
inside.  Like sky130_fd_sc_hs__tapvpwrvgnd_1 it has no VPB/VNB pins.

**Spacing.** `tap_max_spacing` (28.0 um) is the largest distance between two consecutive taps of
a row, origin to origin (the taps are one master: centre to centre alike).  Every point between
two taps is then within 14 um of a tap centre (LU.2/LU.3 allow 15 um), and the cells between two
taps are at most 28.0 - 0.48 = 27.52 um wide: the widest run kit (b) places between two taps in
its abutment arrays (`tap_max_spacing` minus the tap's width).  A row end is read as a mirror,
beyond which the next tap would lie as far again: a row end is at most half of `tap_max_spacing`
(14.0 um) from the centre of its nearest tap.  On the 0.48 um site the pitch is the largest whole
number of sites within `tap_max_spacing`: 58 sites, 27.84 um.  `block/taps.tcl` checks every
one-row row of a placed block against this rule (block.md); its planted rows are
`tap_spacing_past` (taps 59 sites apart) beside `tap_spacing_inside` (58), and
`tap_spacing_start_past` and `tap_spacing_end_past` (a row end 14.16 um from its tap's centre)
beside `tap_spacing_ends_inside` (13.68 um).

**Tapless.** `tapless 1`: only the tap cell may hold tap diffusion or tap contacts.  Every other
cell takes its body ties from the taps the row places at `tap_max_spacing`; kit (b) fails a cell
that holds a tap of its own (b.tapless, kit.md).  No cell of the library but tap_1 holds one (`make check` at
commit 30429f9: 29 cells, 0 violations).
