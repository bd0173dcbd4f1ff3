# Row template for the SkyWater kit library sky130_fd_sc_hd (the 2.72 um row), read by the
# kit exactly like template/plumbrow_hs.tcl.  Numbers from the hd tech LEF
# ($FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef), its make_tracks.tcl and the cells.
# The library is staged from $PDK_ROOT by flow/stage_foreign.tcl (make foreign).

set name          sky130_fd_sc_hd
set lib_prefix    sky130_fd_sc_hd__
set row_height    2.72
set site_name     unithd          ;# SITE unithd 0.46 BY 2.72 of the hd tech LEF
set site_width    0.46
set grid          0.005

# Routing tracks as in $FLOW_HOME/platforms/sky130hd/make_tracks.tcl (preferred direction only)
set tracks {
    li1  {dir V pitch 0.46 offset 0.23}
    met1 {dir H pitch 0.34 offset 0.17}
    met2 {dir V pitch 0.46 offset 0.23}
    met3 {dir H pitch 0.68 offset 0.34}
    met4 {dir V pitch 0.92 offset 0.46}
    met5 {dir H pitch 3.40 offset 1.70}
}
set pin_layers {li1}

# Rails: met1 0.48 wide centred on the row edges, li1 0.17 (as drawn in every hd cell)
set rail_met1_width 0.48
set rail_li1_width  0.17
set rails {VGND 0.0 VPWR 2.72}
set body_pins {VNB VGND VPB VPWR}
# Supplies as the hd Liberty types them: KAPWR is pg_type backup_power (the always-on rail of the
# lpflow cells), VPWRIN and LOWLVPWR primary_power (level shifters).
set pin_use    {VGND GROUND VNB GROUND VPWR POWER VPB POWER KAPWR POWER VPWRIN POWER LOWLVPWR POWER}
# the hd LEF writes USE CLOCK on these; SLEEP_B of lpflow_inputisolatch_1 is its latch enable
# (Liberty: clock : true)
set clock_pins {CLK CLK_N GATE GATE_N SLEEP_B}
# port order of the library's SPICE subcircuits as read in its spice/sky130_fd_sc_hd.spice
# (inputs, the power pins, outputs; VPWRIN before VPWR in the lpflow level shifters)
set port_order {input KAPWR LOWLVPWR VGND VNB VPB VPWRIN VPWR output}
set liberty {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}
# hd ships no Verilog per cell: its one Verilog file, read per module by (p) (every variant of a
# module in it, USE_POWER_PINS or not, read as one port list)
set verilog {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v}

# nwell of the hd cells: y 1.305 to 2.91 (0.19 above the VPWR rail), full cell width + 0.19.
set nwell_y   {1.305 2.91}
set nsdm_y    {-0.19 1.305}
set psdm_y    {1.305 2.91}
set tap_implant_margin 0.13

# Tap cell and spacing: same sky130 latch-up rules LU.2/LU.3 (15 um) as our row; ORFS places
# hd taps with tapcell -distance 14 ($FLOW_HOME/platforms/sky130hd/tapcell.tcl).
set tap_cell        sky130_fd_sc_hd__tapvpwrvgnd_1
set tap_max_spacing 28.0
# hd is tapless: a row takes its body ties from tap cells (ORFS's sky130hd platform places
# tapvpwrvgnd_1 with tapcell).  12 of the 446 .mag files under libs.ref/sky130_fd_sc_hd/mag hold
# tap diffusion: tapvpwrvgnd_1 (the tap cell above), the tap
# cells tap_1, tap_2, tapvgnd_1 and tapvgnd2_1, and the isolated-well level shifters
# lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1/2/4 and lpflow_lsbuf_lh_hl_isowell_tap_1/2/4.
# A template names one tap cell, so (b.tapless) reports the other eleven (docs/kit.md).
set tapless        1
set tap_contacts {psubdiffcont VGND nsubdiffcont VPWR}

# Devices of the hd SPICE netlists (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice):
# hvt pfets, special_* in the latches/flops, a poly resistor in conb_1, a diode in diode_2.
set devices_allowed  {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
set devices_optional {sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__special_pfet_01v8_hvt
                      sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_generic_po sky130_fd_pr__diode_pw2nd_05v5}

# (d.antenna) LEF antenna figures against Magic's extraction of the .mag, as in
# template/plumbrow_hs.tcl.  Measured on all 437 hd cells: the 1760 figures whose net holds what
# they measure equal the extraction exactly (the hd LEF writes them to 6 decimals, which hold every
# area on the 0.005 um grid), so the same float32 margin applies.
set antenna_tolerance {rel 1e-6 abs 0}

set harden_min_distance 2.0
set hardened_cells {}

set magicrc   {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
set netgen_setup {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl}
set xschemrc  {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
set klayout_drc {$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc}
set tech_lef  {$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef}
set make_tracks {$FLOW_HOME/platforms/sky130hd/make_tracks.tcl}

# Abutment (b) on a library this size: every ordered pair of ~874 (cell, orientation) nodes
# would be 760k joins, so the kit covers every (edge class, cell edge) pair instead (see
# kit/inv_abut.tcl).  abut_reach: per Magic type (glob, first match) the half-interaction
# distance h(t) in um, chosen so that h(t1)+h(t2) >= the distance of every Magic sky130A.tech
# drc rule between separate shapes of t1 and t2:
#   nwell 0.64  nwell.2a spacing 1.27 (diff/nwell 0.34 is inside)
#   locali 0.085 li.3 0.17;  metal1 0.07 met1.2 0.14 (wide-metal 0.28 applies to >3 um only: rails are edge-touching)
#   poly 0.105 poly.2 0.21;  contacts 0.1 (licon 0.17, mcon 0.19)
#   fets 0.37 lvtn.9 0.74 (LVTN to HVTP), lvtn.3b 0.415 and hvtp.4 0.36 with diff 0.135
#   taps (*sub*) 0.265 diff/tap.5 0.40 with diff 0.135; diffusions 0.135 diff/tap.3 0.27
#   upper metals/vias 0.2 (met3/4 0.3, via spacings <= 0.4)
#   pwell 0: no Magic drc rule on pwell
# Shapes touching or crossing the edge (rails, wells) are compared up to abut_reach_touching.
set abut_reach {
    pwell 0  nwell 0.64  locali 0.085  metal1 0.07  poly 0.105
    ndiffc 0.1 pdiffc 0.1 polycont 0.1 viali 0.1 psubdiffcont 0.1 nsubdiffcont 0.1 ndiodec 0.1 pdiodec 0.1
    sc* 0.37 *fet* 0.37  *sub* 0.265  metal* 0.2 via* 0.2 rm* 0.2 rmp 0.105
    * 0.135
}
set abut_reach_touching 1.3
set abut_max_joins 20000

# Entries that do not apply to this row are written empty (the kit reads every entry; a template
# without one is taken as cut short).
set site_name_dbl {}         ;# no double-height site: the SITE of a two-row cell is not compared
set max_rows {}              ;# one row: a two-row cell of this library fails (a) and (b) as not one row
set gds_implant_bands {}     ;# the vendor GDS holds its own implants
set compare_lef {}           ;# no comparison library for this row
set compare_prefix {}
set compare_map {}
set nwell_gap_ok {}
