# Post-extraction measurement of the storage cells (issue 4); include from the top Makefile:
#   include flow/meas.mk
# measure        all storage cells with a layout + the two kit reference cells, tt; writes the
#                committed table reports/storage_measure.txt (minutes: not part of make test)
# measure-check  reduced CI check: dlatch_1 only, every bisection must bracket its threshold
.PHONY: measure measure-check

measure: lib
	@start=$$(date +%s); \
	  tclsh meas/measure.tcl -lib build/lib -out build/meas -report reports/storage_measure.txt; rc=$$?; \
	  echo "measure: runtime $$(( $$(date +%s) - start )) s"; exit $$rc

measure-check: lib
	@start=$$(date +%s); \
	  tclsh meas/measure.tcl -check -lib build/lib -out build/meas_check; rc=$$?; \
	  echo "measure-check: runtime $$(( $$(date +%s) - start )) s"; exit $$rc

# area the hardening floor costs: no-floor column orders (meas/nofloor) against the library cells;
# writes reports/floor_cost.txt (about 20 s once build/lib is built; not part of make test)
.PHONY: floor-cost
floor-cost: lib
	@tclsh meas/floor_cost.tcl -lib build/lib -report reports/floor_cost.txt

# the library's figures against sky130_fd_sc_hs (area, worst-arc delay at 0.05 ns / 5 fF, D pin
# capacitance) from the committed tt Liberty and the LEFs; writes reports/vs_hs.txt (seconds;
# test vs_hs_current keeps it current)
.PHONY: vs-hs
vs-hs:
	@tclsh meas/vs_hs.tcl -out reports/vs_hs.txt
