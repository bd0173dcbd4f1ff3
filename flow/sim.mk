# Simulation proof of the hardened storage cells: sim/recovery.tcl drives ngspice.
# Included from the Makefile (needs BUILD and the lib target).
#   make recovery   recovery (paper Table I strikes) and transient bypass at tt and ss; part of make test
#   make spread     ff, sf, fs, a 50-sample mismatch Monte Carlo (tt_mm) and the Table II clock
#                   periods at tt; writes reports/spread.txt (committed), with the storage-core
#                   transistor counts of meas/tcount.tcl
# sim/recovery.tcl plans its checks before it runs and fails when a planned check has no verdict
# or nothing is planned; its line "recovery: <n> cells, corners ..., tests ...: <n> checks
# planned, <n> passed, <n> failed" states what ran; the line before it, "ngspice sessions: <corner>
# <n>, ...", how many ngspice sessions each corner had (exactly one, else the run fails).
# Each cell is simulated from its Magic R+C extraction when its layout exists, else from the
# schematic netlist (reported as "schematic only").

SIM_JOBS ?= 2

.PHONY: recovery spread
recovery: lib
	@tclsh sim/recovery.tcl -corners tt,ss -tests recovery,bypass -jobs $(SIM_JOBS) -work $(BUILD)/sim/ci

# The spread on a subset runs this same recipe with other values (case spread_sample: one cell,
# 2 Monte Carlo samples, report under build/tests).  The defaults are the full run and the
# committed report.  SPREAD_CELLS: comma-separated cells, empty = every DICE-family cell of
# sim/recovery.tcl.  Monte Carlo sample i uses seed i.
SPREAD_CELLS    ?=
SPREAD_CORNERS  ?= ff,sf,fs
SPREAD_TESTS    ?= recovery,bypass,periods
SPREAD_PCORNERS ?= tt
SPREAD_MC       ?= 50
SPREAD_REPORT   ?= reports/spread.txt
SPREAD_WORK     ?= $(BUILD)/sim/spread
spread: lib
	@mkdir -p $(dir $(SPREAD_REPORT))
	@tclsh sim/recovery.tcl -corners $(SPREAD_CORNERS) -tests $(SPREAD_TESTS) -pcorners $(SPREAD_PCORNERS) -mc $(SPREAD_MC) \
	  $(if $(SPREAD_CELLS),-cells $(SPREAD_CELLS)) -jobs $(SIM_JOBS) -work $(SPREAD_WORK) -report $(SPREAD_REPORT)
