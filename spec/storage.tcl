# Specification of the storage-cell benches of sim/swing.tcl: named figures, each with what it is
# and why it has that value.  The bench reads this file with `source` inside a namespace in which
#   figure NAME VALUE UNIT
# records one figure; a figure the bench needs and this file lacks stops the bench (exit 2).
# Source: "Schemes for Eliminating Transient-Width Clock Overhead From SET-Tolerant Memory-Based
# Systems" (section V, Table I, Fig. 13); docs/storage.md section 4 says how each figure is measured.

# Supply of every bench corner: the nominal 1.8 V of the sky130 1.8 V devices, the supply of the
# storage benches (sim/recovery.tcl) at every model corner.
figure vdd 1.8 V

# "At a rail": a storage node within this fraction of VDD of a rail holds that rail's value.
# The storage benches (sim/recovery.tcl) judge stored values and struck nodes with the same 10 %.
figure rail_band 0.1 VDD

# Reduced-swing write of dice_1 (nMOS pass write).  The enable is on for this long (at the
# inputs of the bench's buffers) while the write of 1 or of 0 runs: half of the 1 ns clock period
# of the storage benches' write cycle (sim/recovery.tcl bench_period, enable high for half the
# period); 1 ns is above every minimum clock period without an SET in the paper's Table II
# (348 to 628 ps).
figure swing_enable_on 500e-12 s

# Minimum swing the write reaches at dice_1's storage nodes when the enable falls (the enable at
# the cell's GATE pin down to 90 % of VDD): the level of the lowest node that must be at 1 minus
# the level of the highest node that must be at 0, for the write of 1 and the write of 0.
# The paper: nMOS pass devices write "at the cost of lower noise margins during writes"; an nMOS
# passes a 1 only up to VDD less its threshold, and the DICE ring has to complete the node.  The
# write has to leave every node at its rail (within rail_band of VDD) before the enable falls, so
# the cell is not left completing its write after the write lines let go; with both a 1-node and
# a 0-node inside the 10 % band the swing is at least VDD (1 - 2 x 0.1) = 1.44 V, and each node is
# then at least 0.72 V from VDD/2 on its side.
figure swing_min 1.44 V

# No-logic transfer of diffdice_1 (section V: "the bypass capability of this structure only exists
# in data transfer systems with no combinational logic").  The destination's recovery margin: the
# smallest distance from VDD/2, on the side of the final state, of the destination's two nodes
# that the induced state leaves correct, from the moment its enables start to fall until it is
# read.  The paper: "During recovery, the unaffected node voltages are preserved, while positive
# feedback pushes the corrupted nodes to desired values"; an unaffected node that crosses VDD/2
# means the cell came back only by winning a race, which the recovery bench (sim/recovery.tcl)
# also fails.  So the limit is a margin above 0 V.
figure transfer_margin_min 0.0 V

# The destination is read this long after its enables start to fall: the recovery bench's read
# time after a strike (sim/recovery.tcl t_recover, 2.5 ns), over four times the longest recovery
# time that bench prints in reports/spread.txt (561 ps).
figure transfer_read_after 2.5e-9 s
