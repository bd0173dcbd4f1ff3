# The brief: one row for every item the library promises.  spec/unmet.tcl evaluates each row's
# probes against the tree, the committed reports and the results of the last `make test`
# (build/ci), and prints the rows not yet met.  A row leaves the list only when all its probes
# pass; no row is marked done without them.
# A row is decided by what this commit's `make test` ran: results (build/ci/results.txt,
# stages.txt) count only when build/ci/commit is HEAD; a case counts only with what it printed
# in that run (build/ci/cases/<case>.txt), a log only when written after the run began.  A case's
# name, a file's presence or a line an older run wrote decides nothing alone.
#
#   row ID TEXT PROBE ?PROBE ...?
# Probes (spec/unmet.tcl):
#   {cell C ?hardened?}   cells/C holds its views (.sch .mag.tcl .v .lef); C passes every kit
#                         invariant in reports/plumbrow_hs.txt, which this run's library_clean
#                         found current ((f) too if its schematic declares vulnerable nodes;
#                         hardened: the schematic must declare them); each committed Liberty holds
#                         C as a cell (area, a pin per port of its Verilog model with its direction,
#                         a delay arc into every output that is not a constant); this run's block
#                         stage placed C (reports/block.txt "library cells not placed")
#   {invariant K}         the kit runs invariant K (kit/core.tcl) and reports/plumbrow_hs.txt has its column
#   {case N ...}          case N passed in this run and printed something
#   {out N RE ?MIN?}      case N (or stage:S) passed in this run and at least MIN (1) lines it printed match RE
#   {count N RE MIN}      a line case N (or stage:S) printed in this run matches RE, whose group
#                         (\d+) is at least MIN ("cells": the number of library cells)
#   {stage S}             the make test stage S (lib, libcheck, block) passed in this run
#   {log F RE ?RE ...?}   file F has a line matching each RE (under build/: written in this run)
#   {nolog F RE}          file F has no line matching RE (under build/: written in this run)
#   {resim F L}           log F of this run: a PASS resim line for every cell of Liberty L with a
#                         delay arc, no FAIL resim line
#   {regen F L}           log F of this run: PASS regen for L, naming a file written in this run
#                         that is not L and equals it
#   {line F RE}           the committed file F has a line matching RE
#   {numbers F RE MIN}    the first line of the committed file F matching RE holds MIN numbers
#   {figure F KEY WORD OP GOAL}  the line of F starting with KEY: the number after WORD, OP GOAL
#   {liberty F}           the committed Liberty F holds every library cell as a cell (as {cell})
#   {target T}            the Makefile (or a file it includes) defines target T
#   {instances F SYM N}   the schematic F places N instances of the symbol SYM
#   {gates F GATE ...}    F has a table row | GATE | limit | failing cases | passing cases | for each
#                         GATE, and every case it names passed in this run
#   {ci_time SECONDS CORES}  this commit's make test passed whole (every stage and test) on at most
#                         CORES cores within SECONDS

# ---- the cells of the brief
foreach c {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 nand2_1 nand2_2 nor2_1 nor2_2
           tiehi_1 tielo_1 decap_4 decap_8 tap_1 fill_1 fill_2 fill_4 fill_8} {
    row cell.$c "row cell plumbrow__$c" [list cell plumbrow__$c]
}
# the hardened cells must declare their vulnerable pairs (and pass (f) on them)
foreach {c what hard} {
    dice_1     "DICE latch"                    hardened
    setdice_1  "SET-tolerant DICE latch"       hardened
    diffdice_1 "fully-differential DICE latch" hardened
    tpdice_1   "TPDICE latch"                  hardened
    tpdiceff_1 "TPDICE flip-flop"              hardened
    maj3_1     "majority voter"                {}
    dlatch_1   "plain latch"                   {}
    dff_1      "plain flip-flop"               {}
} {
    row cell.$c "$what plumbrow__$c" [list cell plumbrow__$c {*}$hard]
}
# next release ("Hardened by Design Techniques for Implementing Multiple-Bit Upset Tolerant Static
# Memories": the MNDT latch and its interleaved array)
row cell.mndt_1   "eight-node dual-node-tolerant latch plumbrow__mndt_1" {cell plumbrow__mndt_1 hardened}
row cell.mndt_3x3 "3x3 interleaved array of the eight-node latch plumbrow__mndt_3x3: nine latches, not one renamed" \
    {cell plumbrow__mndt_3x3 hardened} {instances cells/plumbrow__mndt_3x3/plumbrow__mndt_3x3.sch plumbrow__mndt_1 9}

# ---- the kit
row kit.a "kit (a): whole sites, one row, 0.005 um grid" {invariant a} {case grid_half_site grid_offgrid grid_dbl_site}
row kit.b "kit (b): abutment with itself, its mirror and every other cell, nwell continuous" \
    {invariant b} {case abut_clean abut_nwell_notch abut_diff_at_edge abut_dbl_clean abut_dbl_diff_at_edge}
row kit.c "kit (c): LEF pins inside a labelled shape and reachable from a track" \
    {invariant c} {case pinaccess_clean pinaccess_offtrack pinshape_moved pinshape_wrong_label pinvia_clean pinvia_squeezed}
row kit.d "kit (d): LEF SIZE/OBS equal the layout" {invariant d} {case lef_size_mismatch lef_obs_missing}
row kit.e "kit (e): netgen LVS against the xschem schematic" \
    {invariant e} {case lvs_clean lvs_missing_device lvs_wrong_width lvs_stray_tie lvs_device_not_allowed}
row kit.f "kit (f): declared vulnerable storage nodes at least the floor apart" \
    {invariant f} {case harden_above_floor harden_below_floor harden_bad_declaration harden_node_unlabelled}
row kit.g "kit (g): no straight line crosses a set of mutually vulnerable nodes of one latch" {invariant g} \
    {case line_through_set line_clear} {out line_through_set {^FAIL plumbrow__\S+ \(g\) }} {out line_clear {^plumbrow: \d+ cells, 0 violations}}
row kit.k "kit (k): the PDK KLayout deck on the abutment array" {invariant k} {case klayout_li_sliver}
# the kit's blind spots closed (each with its planted cases and passing counterparts)
row kit.blame.b "kit (b): a join error blamed on the cell whose own shape breaks the rule, naming the neighbour met" \
    {case abut_li_at_edge abut_li_past_half abut_li_half_clean abut_diff_at_edge abut_nwell_notch abut_dbl_diff_at_edge foreign_hd_blame}
row kit.blame.k "kit (k): a KLayout marker blamed on the cell that holds it, never dropped" \
    {case klayout_li_sliver klayout_wide_sliver klayout_sub_sliver klayout_tap_unchecked klayout_unclaimed klayout_multi_clean}
row kit.gds "kit (d): every cell's GDS equals the layout the kit checked (XOR per layer, labels)" \
    {case gds_licon_deleted gds_mcon_moved gds_label_moved gds_clean gds_split_clean gds_missing gds_unreadable gds_wrong_cell gds_hd_edited gds_hd_clean gds_hd_vendor_missing}
row kit.rails "kit (a): met1 and li1 rails at the template's width and position, labelled" \
    {case rail_met1_narrowed_end rail_li1_shortened rail_shifted rail_widened_edge rail_past_edge rail_unlabelled rail_tab_inside rail_label_met2 rail_clean rail_bad_template}
row kit.pindir "kit (c): LEF pin DIRECTION and USE as the schematic's port kinds and the template" \
    {case pindir_fill4_vpb_output pindir_fill1_vgnd_power pindir_setdice_gatea_inout pindir_buf1_x_clock pindir_fill2_vpwr_output pindir_nor2_vpb_clock pindir_tpdice_vpb_clock pindir_fill4_vpb_clock pindir_no_direction pindir_no_use pindir_tristate pindir_extra_pin pindir_missing_pin pindir_verilog_dir pindir_sch_not_xschem pindir_sch_no_port pindir_clean pindir_dff_clk_clock pindir_verilog_clean}
row kit.storage "kit (f): every storage loop declared, every hardened cell declares its pairs" \
    {case harden_no_pairs harden_hardened_unhardened harden_loop_undeclared harden_unhardened_no_loop harden_tie_latch harden_self_gate harden_diode_pass harden_bad_storage harden_both_declared harden_storage_pass}
row kit.labels "kit (f): each declared storage-node label on the net LVS matches to that schematic node" \
    {case harden_label_swap harden_label_moved harden_label_swap_sym harden_label_automorph harden_label_lvs_mismatch harden_label_property_pass harden_label_no_netlist}
row kit.tap "kit (b): the tap cell holds the template's substrate and well contacts on its rails" \
    {case tap_no_psubdiffcont tap_ntap_off_vpwr tap_ntap_low tap_clean tap_bad_contacts}
# the kit fails closed: a check that cannot run is a failure, never a pass
row kit.notrun "kit: a check that cannot run counts as a violation (not checked: <view> missing), exit 1" \
    {case skip_lef_missing skip_spice_missing gds_missing klayout_gds_missing lvs_mag_missing foreign_hd_missing_view}
row kit.readers "kit: every reader (template, LEF, .mag, .sch, .v, SPICE, Liberty) stops on a file cut short or a garbled line, naming file and line" \
    {case template_truncated template_garbled template_entry_missing read_lef_truncated read_lef_garbled read_mag_truncated read_mag_garbled read_mag_nan read_mag_noend read_sch_truncated read_sch_garbled harden_sch_not_xschem harden_mag_truncated pindir_sch_truncated pindir_sch_garbled pindir_verilog_truncated pindir_verilog_garbled lvs_spice_truncated lvs_spice_garbled read_lib_truncated read_lib_garbled read_lib_nan read_lib_shape read_clean read_lib_clean}
row kit.toolout "kit: every line read from Magic, netgen, OpenROAD and KLayout understood, every error box blamed, or the run stops" \
    {case input_lyrdb_missing input_lyrdb_empty input_lyrdb_truncated klayout_gds_unreadable pinaccess_report_garbled pinaccess_report_missing_pin pinaccess_report_truncated lvs_report_missing lvs_report_no_verdict lvs_report_unknown_line harden_ext_missing harden_ext_truncated harden_result_garbled harden_lvs_report_truncated abut_log_garbled abut_log_cut abut_err_unplaced abut_tech_garbled abut_tech_cut abut_log_clean abut_tech_clean}
row kit.pairs "kit (b): every ordered edge pair counted and placed, a missing pair fails" {case abut_pair_dropped abut_pairs_clean}
row kit.nwellless "kit (b): a cell without nwell holds nothing that needs nwell and cuts no row nwell the template keeps; a cell of no template height fails" \
    {case nwell_removed nwell_gap_refused nwell_gap_drc abut_height_odd}
row kit.input "kit: a misnamed cell folder, a path with white space, a LEF layer the tech LEF lacks: exit 2 naming it" \
    {case input_folder_misnamed path_space pinaccess_unknown_layer}
row kit.e.names "kit (e): a W or L difference names the schematic device, its layout device and both values" \
    {case lvs_tpdice_xm34_w lvs_inv8_xm15_l lvs_wrong_width lvs_clean}
row kit.e.tol "kit (e): one device's W or L just past the netgen setup's tolerance fails (e) alone and just inside passes the whole kit (nfet and pfet, W and L, above and below, a row cell and a storage cell)" \
    {case lvs_tol_inv1_nfet_w_above_past lvs_tol_inv1_nfet_w_above_inside lvs_tol_inv1_nfet_w_below_past lvs_tol_inv1_nfet_w_below_inside lvs_tol_inv1_nfet_l_above_past lvs_tol_inv1_nfet_l_above_inside lvs_tol_inv1_nfet_l_below_past lvs_tol_inv1_nfet_l_below_inside lvs_tol_inv1_pfet_w_above_past lvs_tol_inv1_pfet_w_above_inside lvs_tol_inv1_pfet_w_below_past lvs_tol_inv1_pfet_w_below_inside lvs_tol_inv1_pfet_l_above_past lvs_tol_inv1_pfet_l_above_inside lvs_tol_inv1_pfet_l_below_past lvs_tol_inv1_pfet_l_below_inside lvs_tol_dice1_nfet_w_above_past lvs_tol_dice1_nfet_w_above_inside lvs_tol_dice1_nfet_w_below_past lvs_tol_dice1_nfet_w_below_inside lvs_tol_dice1_nfet_l_above_past lvs_tol_dice1_nfet_l_above_inside lvs_tol_dice1_nfet_l_below_past lvs_tol_dice1_nfet_l_below_inside lvs_tol_dice1_pfet_w_above_past lvs_tol_dice1_pfet_w_above_inside lvs_tol_dice1_pfet_w_below_past lvs_tol_dice1_pfet_w_below_inside lvs_tol_dice1_pfet_l_above_past lvs_tol_dice1_pfet_l_above_inside lvs_tol_dice1_pfet_l_below_past lvs_tol_dice1_pfet_l_below_inside}
row kit.e.order "kit (e): the extracted layout's .subckt port order is the schematic netlist's, and that is the template's port_order; two ports swapped fail (e) alone" \
    {case lvs_port_swap_nand2 lvs_port_swap_inv1 lvs_port_swap_body lvs_port_order_layout lvs_port_order_stated lvs_port_kinds_missing lvs_port_order_no_place lvs_clean}
row kit.e.regress "kit (e): a met1 short, a multiplier or finger count against parallel devices (equal and unequal), a series device removed: each fails naming the difference" \
    {case lvs_short_met1 lvs_m2_equal lvs_m2_double lvs_nf2_equal lvs_nf2_half lvs_series_removed}
row kit.p "kit (p): one port list in every view (schematic, layout labels, LEF, Liberty, Verilog): a port missing or extra in one view, a direction or a use that differs, a Liberty function on an input or a timed cell's output without one fails naming the port and the views" \
    {invariant p} {case ports_verilog_renamed ports_lib_output_input ports_lib_no_function ports_lef_use ports_mag_extra_label ports_sch_missing ports_lib_cell_absent ports_v_missing ports_lib_garbled ports_lib_truncated ports_liberty_not_found ports_clean ports_liberty_sourced ports_hd_sample}
row kit.antenna "kit (d): LEF ANTENNAGATEAREA on inputs reaching a gate and ANTENNADIFFAREA on outputs reaching diffusion, each equal to the layout's extraction within the template's antenna_tolerance; none the layout does not support" \
    {invariant d} {case antenna_gate_halved antenna_diff_missing antenna_gate_missing antenna_gate_past antenna_gate_inside antenna_diff_invented antenna_lef_garbled antenna_extract_unfinished antenna_clean antenna_hd_findings}
row kit.c.labels "kit (c): a label attached as Magic attaches it (overhanging its shape passes, off its shape fails)" \
    {case pinshape_vnb_overhang_nand2 pinshape_vnb_overhang_fill4 pinshape_vnb_off_fill4}
row kit.library "the kit on the whole library: 0 violations" {case library_clean} {line reports/plumbrow_hs.txt {^violations: 0$}} \
    {count library_clean {^plumbrow: (\d+) cells, 0 violations} cells}
row kit.badinput "bad input: one-line error naming the file, exit 2 (bad .mag layer, malformed LEF, unknown cell, missing view, unknown kit)" \
    {case bad_mag_layer lef_malformed bad_unknown_cell foreign_hd_missing_view kit_nokit}
row kit.hd "the kit run on sky130_fd_sc_hd, the views it does not ship counted as checks not run" {target foreign} {line reports/sky130_fd_sc_hd.txt {^ \(a\) }} \
    {line reports/sky130_fd_sc_hd.txt {437 cells, \d+ FAIL lines, 437 of them checks not run}} \
    {case foreign_hd_classes foreign_hd_blame foreign_hd_hier foreign_hd_hier_leaf foreign_hd_reduced foreign_make_kit_silent stage_unknown_cell} \
    {count foreign_hd_make {^plumbrow: (\d+) cells, \d+ violations \(14 of them checks not run\); report \S*build/tests/foreign_hd_make/reports/library\.txt$} 7}

# ---- the row the cells are drawn on (each promise of the statement with what proves it; a case
# named here and not yet written leaves its row on the list)
row row.rails "every cell's met1 and li1 rails at the template's width and position (kit (a) a.rail)" \
    {case library_clean rail_clean rail_met1_narrowed_end rail_li1_shortened rail_widened_edge} \
    {count library_clean {^plumbrow: (\d+) cells, 0 violations} cells}
row row.pins.li1 "signal pins on li1 (the template's pin layers), a pin on another layer fails" \
    {case pin_layer_met1 pin_layer_clean pin_layer_met2_beside_li1 pin_layer_strap_met1 pin_layer_strap_listed pin_layer_template_empty pin_layer_dbl_clean} \
    {out pin_layer_met1 {^FAIL plumbrow__inv_1 \(c\) .*signal pin A has a PORT shape on met1, which is not a pin layer .*\(c\.layer\)$}} \
    {out pin_layer_met2_beside_li1 {^FAIL plumbrow__tpdiceff_1 \(c\) .*signal pin CLKA has a PORT shape on met2, which is not a pin layer .*\(c\.layer\)$}} \
    {out pin_layer_strap_met1 {^FAIL plumbrow__nand2_2 \(c\) .*signal pin B has a PORT shape on met1, which is not a pin layer .*\(c\.layer\)$}} \
    {out pin_layer_strap_listed {^PASS \(c\) signal pins on the template's pin_layers \(li1 met1\): 3 pins$}} \
    {count pin_layer_dbl_clean {^plumbrow: (\d+) cells, 0 violations} 2} \
    {case library_clean} {line reports/plumbrow_hs.txt {^violations: 0$}}
row row.implants "nwell, nsdm and psdm edges at the template's y in every cell, one grid step off fails, for psdm as for nsdm, at the cell's top, bottom and mid-row edges (kit (a) a.well, (d) d.implant)" \
    {case gds_nsdm_moved gds_psdm_moved gds_nsdm_bottom_low gds_nsdm_top_high gds_psdm_bottom_low gds_psdm_top_high gds_nwell_top_low gds_tap_nsdm_high gds_clean} \
    {case well_nwell_top_high well_nwell_bottom_high well_nwell_bottom_low well_dbl_mirror_high well_nwell_short well_clean}
row row.taps "separate tap cells at the template's spacing: no cell holds its own tap (tapless), a row past tap_max_spacing fails, the block's tap pitch is the template's" \
    {case tapless_own_tap tapless_own_ntap tapless_clean tapless_allowed tap_spacing_past tap_spacing_inside tap_spacing_start_past tap_spacing_end_past tap_spacing_ends_inside tap_spacing_no_tap tap_spacing_cut block_tap_pitch block_tap_pitch_own block_tap_pitch_other block_taps_past} \
    {out tapless_own_tap {^FAIL plumbrow__fill_2 \(b\) .*: holds its own tap: .*psubdiffcont at .*\(b\.tapless\)$}} \
    {out tapless_own_ntap {^FAIL plumbrow__fill_2 \(b\) .*: holds its own tap: .*nsubdiffcont at .*\(b\.tapless\)$}} \
    {out tap_spacing_past {^FAIL row ROW_0 .*: taps TAP_0 and TAP_1 are 28\.32 um apart}} \
    {out tap_spacing_inside {^tap spacing: PASS: .*consecutive taps at most 27\.84 um apart \(58 sites\)}} \
    {out block_tap_pitch {^block_tap_pitch: routed block .*: tap spacing PASS, largest spacing 58 sites, template pitch 58 sites: PASS$}} \
    {out block_tap_pitch {^block_tap_pitch: \S*tapcell\.tcl under tpl_20\.tcl \(tap_max_spacing 20\.0 um\): tap spacing PASS, largest spacing 41 sites, template pitch 41 sites: PASS$}} \
    {out stage:block {^tap spacing: PASS: }}
row row.site "the row's own SITE (name and size in the tech LEF) and tracks (li1 to met4, the platform's make_tracks) as the template states" \
    {case grid_dbl_site site_size_mismatch tracks_met3_mismatch tracks_platform_mismatch}
row sim.sessions "one ngspice session per corner in the storage simulations, counted" \
    {case ngspice_sessions ngspice_sessions_none ngspice_sessions_unplanned ngspice_sessions_pass ngspice_sessions_periods} \
    {out ngspice_sessions {^FAIL ngspice sessions: tt_mm: 2 sessions, one planned}} \
    {out ngspice_sessions_none {^FAIL ngspice sessions: tt_mm: 0 sessions, one planned}} \
    {out ngspice_sessions_pass {^ngspice sessions: tt 1, tt_mm 1$}} \
    {out ngspice_sessions_periods {^ngspice sessions: tt 1$}} \
    {out storage_recovery {^ngspice sessions: tt 1, ss 1$}} \
    {out spread_sample {^ngspice sessions: ff 1, sf 1, fs 1, tt_mm 1$}} \
    {line reports/spread.txt {^ngspice sessions: ff 1, sf 1, fs 1, tt 1, tt_mm 1$}}
row sim.swing "the reduced-swing write (nMOS pass write of the DICE) and the no-logic transfer (fully-differential DICE bypass) tested, as \"Schemes for Eliminating Transient-Width Clock Overhead From SET-Tolerant Memory-Based Systems\" describes them" \
    {case dice_reduced_swing bypass_diffdice_nologic} \
    {count dice_reduced_swing {^swing: 1 cells, corners tt ss, tests swing: \d+ checks planned, (\d+) passed, 0 failed$} 4} \
    {out dice_reduced_swing {^ngspice sessions: tt 1, ss 1 \(one per corner\)$}} \
    {out dice_reduced_swing {^swing at (?:tt|ss): smallest \d\.\d+ V} 2} \
    {count bypass_diffdice_nologic {^swing: 1 cells, corners tt ss, tests transfer: \d+ checks planned, (\d+) passed, 0 failed$} 16} \
    {out bypass_diffdice_nologic {^ngspice sessions: tt 1, ss 1 \(one per corner\)$}} \
    {out bypass_diffdice_nologic {^PASS plumbrow__diffdice_1 transfer (?:tt|ss): .* destination ended (?:1010 \(final 1010\)|0101 \(final 0101\))} 16} \
    {case swing_pass_narrow_past swing_pass_narrow_inside bypass_diffdice_logic bypass_diffdice_buffered swing_corner_skipped swing_session_twice swing_meas_dropped swing_view_missing swing_spec_figure_missing} \
    {out swing_pass_narrow_past {^FAIL plumbrow__dice_1 swing ss: write 0: swing 1\.4[0-3]\d V at the enable fall, below the minimum 1\.44 V}} \
    {out swing_pass_narrow_inside {^swing at ss: smallest 1\.4[4-9]\d V}} \
    {out bypass_diffdice_logic {destination ended 0101 \(final 1010\)} 2}
row meas.tcount "transistor counts of the storage cores beside 12/16/24 of \"Schemes for Eliminating Transient-Width Clock Overhead From SET-Tolerant Memory-Based Systems\", Table IV, counted from the schematic" \
    {case storage_transistor_counts tcount_core_removed tcount_core_added} \
    {count storage_transistor_counts {^tcount: \d+ cells compared with reports/spread.txt, (\d+) equal, 0 differences$} 7} \
    {out storage_transistor_counts {^PASS tcount plumbrow__setdice_1: core 14, cell 30, Table IV 12 }} \
    {out storage_transistor_counts {^PASS tcount plumbrow__diffdice_1: core 16, cell 40, Table IV 16,}} \
    {out storage_transistor_counts {^PASS tcount plumbrow__tpdice_1: core 24, cell 54, Table IV 24,}} \
    {out tcount_core_removed {^FAIL tcount plumbrow__diffdice_1: core counted 15, the report says 16}} \
    {out tcount_core_added {^FAIL tcount plumbrow__tpdice_1: core counted 25, the report says 24}} \
    {line reports/spread.txt {^  plumbrow__setdice_1\s+14\s+30\s+12\s}}

# ---- what a review of the kit still got through (damaged copies and bad inputs sharing no code
# with the project; each row until its planted case and passing counterpart run)
row kit.well.alone "every cell's nwell and implant edges compared with the template's y cell by cell, whatever else is in the run: the tap cell checked alone with its nwell top edge 0.010 um low fails" \
    {case well_tap_top_low well_clean}
row kit.e.verdicts "(e) reads every verdict netgen can print (\"match ... with property errors\" included) and names the device and the property: nand2_2 with XM8's L at 0.1575 fails (e), never exit 2" \
    {case lvs_nand2_2_xm8_l_property}
row kit.f.lvs "(f) reports what LVS found when a hardened cell's layout does not match (a W changed), not that its pins do not match" \
    {case harden_lvs_w_changed}
row kit.blame.neighbour "a clean cell never fails for its neighbour in (b) or (k), latch-up rules included: an nwell notch at nor2_2's edge, nand2_2 a grid unit wider than its sites, a tap without its substrate contact, a tap's nwell edge moved, tiehi_1 without nwell, a narrowed li1 stem in the tap, a duplicated via in inv_8, a cut rail end in fill_8, a notch in inv_4's met1 rail: each fails its own cell only (where geometry cannot tell, one line names the cells that may be at fault)" \
    {case blame_nor2_2_nwell_notch blame_nand2_2_wide blame_tap_no_substrate_contact blame_tap_nwell_moved blame_tiehi_no_nwell blame_tap_li_stem blame_inv8_via_dup blame_fill8_rail_cut blame_inv4_rail_notch}
row kit.cli "the kit's command line: an -only key that names no invariant (alone or beside a real one), a listed invariant whose file is absent, a cell named twice, an -out folder inside -lib: one line naming it, exit 2" \
    {case cli_only_unknown cli_only_unknown_beside cli_invariant_file_missing cli_cell_twice cli_out_in_lib}
row kit.template.check "every template entry checked for its kind, its range and its agreement with the others (grid, site, row, tracks) before any cell is read, naming the template and the entry" \
    {case template_entry_kind template_site_off_grid template_tracks_disagree}
row kit.readers.magic "a view the kit's reader accepts and Magic refuses: the error names the view, not the abutment log" \
    {case read_mag_magic_refuses}
row lib.readers "the one Liberty reader of char/libread.tcl, char/check.tcl and meas/vs_hs.tcl checks units, index order, table shapes against their templates, one group per pin and per arc, signs and ranges, every referenced template and pin defined (exit 2 naming file, line and cell); a change only the regeneration catches names cell, pin, arc and entry" \
    {case lib_read_units lib_read_index_order lib_read_table_shape lib_read_duplicate_pin lib_read_sign lib_read_undefined_template lib_regen_arc_named}
row tests.runner.brace "the test runner reads a case whose expect line holds a brace (a message that quotes a Tcl list) without a stack trace: it matches the text or fails the case naming the line" \
    {case runner_expect_brace}
row product.switches "no option in the product exists for tests alone (char/check.tcl -regenerated, the lib-fault-test target, sim/recovery.tcl -view, flow/xor.mk XOR_*, CHECK_REPORT, FOREIGN_TEST_ARGS); an option a user has a reason to use is documented; dead hooks are gone" \
    {case product_no_test_switch}

# ---- the planted faults of the brief
row fault.pin_off_track   "planted: a pin off its track, caught by (c)" {case pinaccess_offtrack}
row fault.nwell_notch     "planted: an nwell notch at a cell edge, caught by (b)" {case abut_nwell_notch}
row fault.half_site       "planted: a 0.5-site width, caught by (a)" {case grid_half_site}
row fault.below_floor     "planted: vulnerable diffusions below the floor, caught by (f)" {case harden_below_floor}
row fault.tpdice_lvs      "planted: TPDICE cross-coupling rewired, caught by LVS" {case tpdice_rewired tpdice_rewired_layout}
row fault.tpdice_recovery "planted: TPDICE cross-coupling rewired, caught by recovery" {case tpdice_rewired_recovery}
# the five CI damages, on copies, each on at least two cells
row damage.spacing  "damage: a spacing cut below the rule, inside a cell and across a join" {case damage_spacing_inside damage_spacing_join}
row damage.contact  "damage: the only contact of a node removed (LVS sees the open node), on two cells" \
    {case damage_contact_removed} {out damage_contact_removed {^FAIL plumbrow__\S+ \(e\) } 2}
row damage.swap     "damage: two inputs of an asymmetric cell swapped (nand2 A/B, dlatch D/GATE), an inner node cut" \
    {case damage_swap_nand2 damage_swap_dlatch damage_inner_cut}
row damage.pin      "damage: a LEF pin moved off its shape" {case pinshape_moved}
row damage.delay    "damage: a Liberty delay halved" {case lib_delay_halved}

# ---- no cell equal to a kit cell
row xor.kit "KLayout XOR against every hs and hd cell of the same width: no plumbrow cell equal to a kit cell" \
    {case xor_kit_library xor_kit_copy xor_kit_nudge xor_kit_nudge_pass xor_kit_missing_gds xor_kit_missing_lef xor_kit_unknown_cell} \
    {line reports/xor_kit.txt {^xor-kit: \d+ cells, 0 FAIL$}} {nolog reports/xor_kit.txt {^FAIL }}

# ---- simulation proof and characterization
row sim.recovery "recovery and bypass of the storage cells at tt and ss, every planned check run" {case storage_recovery} \
    {count storage_recovery {^recovery: (\d+) cells, corners tt ss, tests recovery bypass: \d+ checks planned, \d+ passed, 0 failed$} 5} \
    {count storage_recovery {^recovery: \d+ cells, corners tt ss, tests recovery bypass: \d+ checks planned, (\d+) passed, 0 failed$} 88} \
    {case recovery_no_tests recovery_lost_result recovery_dice_tt} {out storage_recovery {^ngspice sessions: tt 1, ss 1$}}
row sim.spread   "make spread (ff, sf, fs, mismatch, Table II periods): every case passed, worst margin > 0" \
    {target spread} {line reports/spread.txt {^Checks: \d+ passed, 0 failed\.$}} \
    {line reports/spread.txt {Monte Carlo tt_mm 50 samples}} \
    {case spread_sample} {out spread_sample {^tt_mm sample 2/2: all recovered}} \
    {count spread_sample {^recovery: \d+ cells, corners ff sf fs, Monte Carlo tt_mm (\d+) samples, tests recovery: \d+ checks planned, \d+ passed, 0 failed$} 2} \
    {figure reports/spread.txt {worst recovery margin overall:} overall: > 0}
row meas.storage "every storage cell measured after extraction: area, delay, setup, energy, leakage, critical charge (make measure)" \
    {target measure} {case storage_measure_sanity measure_no_bisection} \
    {count storage_measure_sanity {^MEAS_CHECK PASS: \d+ cells, (\d+) bisections bracketed} 6} \
    {numbers reports/storage_measure.txt {^plumbrow__dice_1\M} 13}     {numbers reports/storage_measure.txt {^  plumbrow__dice_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__setdice_1\M} 13}  {numbers reports/storage_measure.txt {^  plumbrow__setdice_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__diffdice_1\M} 13} {numbers reports/storage_measure.txt {^  plumbrow__diffdice_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__tpdice_1\M} 13}   {numbers reports/storage_measure.txt {^  plumbrow__tpdice_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__tpdiceff_1\M} 11} {numbers reports/storage_measure.txt {^  plumbrow__tpdiceff_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__maj3_1\M} 7} \
    {numbers reports/storage_measure.txt {^plumbrow__dlatch_1\M} 13}   {numbers reports/storage_measure.txt {^  plumbrow__dlatch_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__dff_1\M} 11}      {numbers reports/storage_measure.txt {^  plumbrow__dff_1\M} 4} \
    {numbers reports/storage_measure.txt {^plumbrow__mndt_1\M} 13}     {numbers reports/storage_measure.txt {^  plumbrow__mndt_1\M} 4}
row meas.peer "measured beside the row's peer cells, sky130_fd_sc_hs dlxtp_1, dfxtp_1, maj3_1, extracted the same way" \
    {numbers reports/storage_measure.txt {^sky130_fd_sc_hs__dlxtp_1\M} 13} {numbers reports/storage_measure.txt {^sky130_fd_sc_hs__dfxtp_1\M} 11} \
    {numbers reports/storage_measure.txt {^sky130_fd_sc_hs__maj3_1\M} 7}
row meas.peer.hd "measured beside sky130_fd_sc_hd dlxtp_1 and maj3_1, extracted the same way" \
    {numbers reports/storage_measure.txt {^sky130_fd_sc_hd__dlxtp_1\M} 13} {numbers reports/storage_measure.txt {^sky130_fd_sc_hd__maj3_1\M} 7}
row lib.independent "every Liberty entry type (delay, transition, power, leakage, capacitance, constraints, limits) against an independent simulation" \
    {case lib_independent}
row gates.edges "every gate with a planted case just past its limit on each side and a passing one inside, listed in tests/README.md" \
    {gates tests/README.md a.site a.grid a.rail b.abut b.tap c.access c.shape c.via c.dir c.use d.size d.obs d.gds \
         e.lvs e.wl f.floor f.storage f.label k.deck signoff.drc signoff.drt signoff.lvs lib.resim lib.regen xor.kit \
         recovery.margin}
row block.spec "a test compares the block's SDC, derates, limits and corner/RC pairs with the spec that states them" \
    {case block_spec} {count block_spec {^block_spec: (\d+) values compared with the spec, 0 differ} 8}
row lib.tt "Liberty at tt_025C_1v80 with every cell" {liberty lib/plumbrow__tt_025C_1v80.lib}
row lib.ss "Liberty at ss_100C_1v60 with every cell" {liberty lib/plumbrow__ss_100C_1v60.lib}
row lib.ff "Liberty at ff_n40C_1v95 with every cell" {liberty lib/plumbrow__ff_n40C_1v95.lib}
row lib.function "every cell works after extraction (tt, ss)" {stage libcheck} \
    {count stage:libcheck {^funcheck: (\d+) cells, \d+ checks at tt_025C_1v80 and ss_100C_1v60, [1-9]\d* values compared, 0 failures;} cells}
row lib.regen.tt "committed tt Liberty equals its regeneration" {regen build/char/check_tt.log lib/plumbrow__tt_025C_1v80.lib}
row lib.regen.ss "committed ss Liberty equals its regeneration" {regen build/char/check_ss.log lib/plumbrow__ss_100C_1v60.lib}
row lib.regen.ff "committed ff Liberty equals its regeneration" {regen build/char/check_ff.log lib/plumbrow__ff_n40C_1v95.lib}
row lib.regen.lef "committed LEF views equal the layout's" {stage libcheck} {out stage:libcheck {lef rc=0}}
row lib.resim "one arc a cell re-simulated within 10 % (tt, ss), every cell with a delay arc" \
    {resim build/char/check_tt.log lib/plumbrow__tt_025C_1v80.lib} {resim build/char/check_ss.log lib/plumbrow__ss_100C_1v60.lib} \
    {log build/char/check_tt.log {^resim: \d+ cells: \d+ re-simulated, \d+ without a delay arc \(\d+ without an output pin, \d+ with constant outputs only, 0 with a non-constant output\)$}} \
    {log build/char/check_ss.log {^resim: \d+ cells: \d+ re-simulated, \d+ without a delay arc \(\d+ without an output pin, \d+ with constant outputs only, 0 with a non-constant output\)$}}
row lib.sta "OpenSTA reads each Liberty (tt, ss, ff) without a warning and times a path through every cell with a delay arc" \
    {log build/char/check_tt.log {^PASS sta: reads } {^PASS sta: no warning}} {nolog build/char/check_tt.log {^FAIL sta}} \
    {log build/char/check_ss.log {^PASS sta: reads } {^PASS sta: no warning}} {nolog build/char/check_ss.log {^FAIL sta}} \
    {log build/char/check_ff.log {^PASS sta: reads } {^PASS sta: no warning}} {nolog build/char/check_ff.log {^FAIL sta}}
row block.routed "the routed block with every library cell: 0 router violations, DRC 0, LVS match" \
    {stage block} {case block_clean} \
    {line reports/block.txt {library cells not placed: none$}} \
    {line reports/block.txt {^detailed route .*final count 0 in .*: 0 violations$}} \
    {line reports/block.txt {^Magic drc\(full\): 0 errors$}} \
    {line reports/block.txt {^  error boxes by rule \(drc listall why\): 0$}} \
    {case block_copy_clean block_drt_empty block_drt_reformatted block_magic_count_missing block_slack_missing block_lvs_no_verdict} \
    {line reports/block.txt {^KLayout .*: 0 markers$}} \
    {line reports/block.txt {^LVS .*: match }} \
    {line reports/block.txt {^tap spacing: PASS: }} {case block_taps_past}

# ---- figures
row ci.time "CI on 2 cores <= 30 min" {ci_time 1800 2}
# against sky130_fd_sc_hs (our row's peer), read by meas/vs_hs.tcl from both Liberty files and LEFs
# (reports/vs_hs.txt, kept equal to its regeneration by tests/cases/vs_hs_current)
foreach c {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 nand2_1 nand2_2 nor2_1 nor2_2} {
    row fig.area.$c  "$c area <= hs $c" {case vs_hs_current} [list figure reports/vs_hs.txt "area plumbrow__$c " ratio <= 1.00]
    row fig.delay.$c "$c worst-arc delay (slew 0.05 ns, load 5 fF) <= 1.10 x hs $c" {case vs_hs_current} [list figure reports/vs_hs.txt "delay plumbrow__$c " ratio <= 1.10]
}
row fig.area.dff_1    "dff_1 area <= hs dfxtp_1 (27.17 um2)"   {case vs_hs_current} {figure reports/vs_hs.txt {area plumbrow__dff_1 } ratio <= 1.00}
row fig.area.dlatch_1 "dlatch_1 area <= hs dlxtp_1 (25.57 um2)" {case vs_hs_current} {figure reports/vs_hs.txt {area plumbrow__dlatch_1 } ratio <= 1.00}
row fig.area.maj3_1   "maj3_1 area <= hs maj3_1 (12.79 um2)"    {case vs_hs_current} {figure reports/vs_hs.txt {area plumbrow__maj3_1 } ratio <= 1.00}
row fig.dcap.dlatch_1 "dlatch_1 D capacitance <= 2 x hs dlxtp_1" {case vs_hs_current} {figure reports/vs_hs.txt {dcap plumbrow__dlatch_1 } ratio <= 2.00}
row fig.dcap.dff_1    "dff_1 D capacitance <= 2 x hs dfxtp_1"    {case vs_hs_current} {figure reports/vs_hs.txt {dcap plumbrow__dff_1 } ratio <= 2.00}
row fig.vs_hs "reports/vs_hs.txt equals its regeneration from the committed Liberty; its delays agree with OpenSTA" \
    {case vs_hs_current vs_hs_stale vs_hs_sta vs_hs_sta_off}
