# plumbrow row template: the SKY130 3.33 um row (sky130_fd_sc_hs geometry).
# Every row-specific number the kit checks against lives here, in micrometres.
# The kit reads this file with `source` inside namespace ::tpl.

set name          plumbrow_hs
set lib_prefix    plumbrow__
set row_height    3.33
set site_name     unit            ;# the site of the sky130hs tech LEF, so ORFS rows take our cells as they are
# Double-height cells (two rows, the upper one mirrored: VGND VPWR VGND rails) sit on the
# sky130hs tech LEF's SITE unitdbl (0.48 x 6.66); ORFS adds its rows with ADDITIONAL_SITES.
set site_name_dbl unitdbl
set max_rows      2
set site_width    0.48
set grid          0.005           ;# manufacturing grid (sky130 GDS grid)

# Routing tracks (direction, pitch, offset) as in $FLOW_HOME/platforms/sky130hs/make_tracks.tcl
set tracks {
    li1  {dir V pitch 0.48 offset 0.24}
    met1 {dir H pitch 0.37 offset 0.185}
    met2 {dir V pitch 0.48 offset 0.24}
    met3 {dir H pitch 0.74 offset 0.37}
    met4 {dir V pitch 0.96 offset 0.48}
}
# Layers a signal pin's LEF shapes may lie on (kit c.layer): every cell's signal pins are li1 only,
# tpdiceff_1's included; flow/lef_pins.tcl writes the rest of a pin's net (met1 and up) as OBS.
set pin_layers {li1}

# Power rails.  met1 rails 0.48 wide, centred on the row edges (0.24 each side):
# the ORFS sky130hs PDN draws its met1 followpins 0.48 wide, so the cell rail and the
# PDN strap coincide; 0.24 also keeps the first signal met1 track (y=0.555, edge 0.485)
# 0.245 clear of the rail, above met1.2 (0.14).  li1 rails 0.17 wide under them.
set rail_met1_width 0.48
set rail_li1_width  0.17
set rails {VGND 0.0 VPWR 3.33}
set body_pins {VNB VGND VPB VPWR}  ;# body pin -> rail it is tied to through the tap cell
# LEF USE of the supply and body pins (the schematic draws them as iopin: LEF DIRECTION INOUT);
# every other pin is USE SIGNAL, or USE CLOCK where its name matches one of clock_pins.
set pin_use    {VGND GROUND VNB GROUND VPWR POWER VPB POWER}
# Port order of a cell's subcircuit (schematic netlist and extracted layout alike): every input
# port in the schematic's order, then the supply and body pins the cell has, in this order,
# then every output in the schematic's order.  Anything that calls a cell by position (a
# characterization deck, a block's SPICE netlist, a CDL) relies on it; (e) checks it.
set port_order {input VGND VNB VPB VPWR output}
set clock_pins {CLK* GATE*}

# Wells and implants (y of the edges inside one row; x spans the whole cell).
# Magic derives implants per cell from the diffusions, which leaves 0.02 um gaps between
# abutting cells; so the cell GDS carries implant bands drawn edge to edge instead
# (kit/gds_implants.py), as the sky130_fd_sc_hs cells do.  A tap gets the opposite implant
# over its tap diffusion grown by tap_implant_margin, full cell width.
set nwell_y   {1.66 3.52}         ;# nwell from mid-row to 0.19 above the VPWR rail (merges with the mirrored row)
set nsdm_y    {-0.19 1.66}        ;# n+ implant band
set psdm_y    {1.66 3.52}         ;# p+ implant band
set tap_implant_margin 0.13       ;# > psd.5a/nsd.5a enclosure of a tap (0.125)
set gds_implant_bands 1            ;# (d.gds) the cell GDS carries these bands: the kit draws them (kit/gds_implants.py) on Magic's GDS of each .mag before the XOR

# Tap cell and its maximum spacing.  sky130 latch-up rules LU.2/LU.3 (periphery rule
# manual, also enforced by Magic's sky130A.tech): no N-diff farther than 15 um from a
# P-tap, no P-diff farther than 15 um from an N-tap.  A tap every 28 um of row puts every
# diffusion within 14 um of a tap (the 14 um half-distance used by the sky130hs tapcell.tcl).
set tap_cell       plumbrow__tap_1
set tap_max_spacing 28.0
set tapless        1              ;# only the tap cell may contain ntap/ptap
# What the tap cell must hold: per Magic contact type, the rail net it ties to the body
# (a p+ substrate contact on VGND in the lower half row, an n+ well contact on VPWR in the upper).
set tap_contacts {psubdiffcont VGND nsubdiffcont VPWR}

# Devices a cell may use (SPICE model names).
set devices_allowed  {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
set devices_optional {sky130_fd_pr__nfet_01v8_lvt}

# (d.antenna) How far a LEF pin's ANTENNAGATEAREA / ANTENNADIFFAREA may lie from the layout's own
# figure for its net (Magic's extraction of the .mag: the sum of L x W of the transistor gates on
# the net, its n/p diffusion area): |LEF - layout| <= rel x layout + abs (um2), plus half a unit in
# the last decimal the figure is written with.  Magic's `lef write` adds up the same shapes' areas
# exactly (multiples of 0.000025 um2 on the 0.005 um grid, which 6 decimals hold) and prints them
# through float32: its only error is float32 rounding, at most about 2e-7 of the figure (which the
# 6-decimal print removes below about 2 um2).  Measured: all 81 figures of the 29 cells equal the
# extraction exactly.  rel 1e-6
# leaves that rounding a margin of 5 and nothing more: a figure further off was not computed from
# this layout (a halved gate area is off by 0.5).
set antenna_tolerance {rel 1e-6 abs 0}

# Hardening check (f): minimum drain-diffusion separation of declared vulnerable node pairs.
# 2.0 um: charge sharing between same-type drains in 130 nm bulk CMOS reaches about 2 um
# (Amusan et al., "Charge collection and charge sharing in a 130 nm CMOS technology",
# IEEE TNS 53(6), 2006, as cited for that figure by Qi et al.); source and limits in docs/storage.md.
set harden_min_distance 2.0
# Cells that are hardened: each must declare its vulnerable pairs in its schematic.  Any other
# cell whose schematic holds a storage loop must declare itself unhardened (docs/storage.md).
set hardened_cells {plumbrow__dice_1 plumbrow__setdice_1 plumbrow__diffdice_1 plumbrow__tpdice_1 plumbrow__tpdiceff_1}

# The library's Liberty files, read by (p) for the cells' pins (a path relative to this file's
# folder, or one with $PDK_ROOT/$FLOW_HOME; -liberty on the kit's command line takes their place).
set liberty {../lib/plumbrow__tt_025C_1v80.lib ../lib/plumbrow__ss_100C_1v60.lib ../lib/plumbrow__ff_n40C_1v95.lib}
# The library's Verilog file, read per module by (p); empty: each cell's own <cell>.v is its model.
set verilog {}

# Tool set-up (environment variables are expanded by the kit).
set magicrc   {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
set netgen_setup {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl}
set xschemrc  {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
set klayout_drc {$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc}
set tech_lef  {$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef}
set make_tracks {$FLOW_HOME/platforms/sky130hs/make_tracks.tcl}
set compare_lef {$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef}
set compare_prefix sky130_fd_sc_hs__
set compare_map {tiehi_1 conb_1 tielo_1 conb_1 dlatch_1 dlxtp_1 dff_1 dfxtp_1}   ;# functions named differently in the comparison library

# Entries that do not apply to this row are written empty (the kit reads every entry; a template
# without one is taken as cut short).
set abut_reach {}            ;# 29 cells: (b) places every pair of cells, no edge classes needed
set abut_reach_touching {}
set abut_max_joins {}
set nwell_gap_ok {}          ;# the row nwell is never cut: a cell without nwell fails (b)
