# plumbrow: build the library from source and run the QA kit on it.
#   make        layouts (Magic Tcl) + netlists (xschem) -> build/lib, then the kit -> build/reports
#   make test   the planted faults in tests/cases and the unit tests
# Tools come from the machine (Magic, netgen, xschem, KLayout, OpenROAD, ngspice); $PDK_ROOT and
# $FLOW_HOME must be set.  Nothing here downloads anything.

SHELL      := /bin/bash
TEMPLATE   := template/plumbrow_hs.tcl
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD      := build
LIB        := $(BUILD)/lib
# every cell folder with a layout script is a library cell
CELLS      := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.mag.tcl))))
tpl         = $(shell tclsh flow/tpl.tcl $(TEMPLATE) $(1))

.PHONY: all lib layout netlist views check test unmet release clean tools
all: check

include flow/sim.mk
include flow/foreign.mk
include flow/meas.mk
include flow/block.mk
include flow/xor.mk

tools:
	@bash flow/check_tools.sh

# --- layout: one Magic run draws every cell, writes .mag, .lef and .gds -------------------------
$(LIB)/.layout: $(wildcard cells/*/*.mag.tcl) $(wildcard cells/*/*.sch) gen/cellgen.tcl gen/handgen.tcl gen/stdgen.tcl flow/layout.tcl flow/lef_pins.tcl kit/gds_implants.py $(TEMPLATE) | tools
	@mkdir -p $(LIB)
	@echo "layout: $(words $(CELLS)) cells"
	@CELLS="$(CELLS)" $(MAGIC) flow/layout.tcl </dev/null > $(BUILD)/layout.log 2>&1; \
	  grep -q LAYOUT_DONE $(BUILD)/layout.log || { echo "layout: Magic did not finish, see $(BUILD)/layout.log"; exit 1; }; \
	  if grep LAYOUT_ERROR $(BUILD)/layout.log; then exit 1; fi
	@klayout -b -r kit/gds_implants.py -rd gds="$(foreach c,$(CELLS),$(LIB)/$(c)/$(c).gds)" \
	  -rd nsdm=$(call tpl,nsdm_y) -rd psdm=$(call tpl,psdm_y) -rd margin=$(call tpl,tap_implant_margin) -rd row=$(call tpl,row_height) \
	  > $(BUILD)/implants.log 2>&1 || { cat $(BUILD)/implants.log; exit 1; }
	@test $$(grep -c IMPLANT_OK $(BUILD)/implants.log) = $(words $(CELLS)) || { echo "implants: not every cell done"; exit 1; }
	@touch $@

# --- netlists: xschem writes each schematic as an LVS subcircuit -------------------------------
$(LIB)/.netlist: $(wildcard cells/*/*.sch) $(wildcard cells/*/*.v) flow/netlist.tcl | tools
	@mkdir -p $(LIB)
	@tclsh flow/netlist.tcl   # every schematic: cells without a layout yet are simulated from it
	@touch $@

lib: $(LIB)/.layout $(LIB)/.netlist

# committed LEF views are the ones the layout writes
views: lib
	@for c in $(CELLS); do cp $(LIB)/$$c/$$c.lef cells/$$c/$$c.lef; done

# --- the kit on the whole library ---------------------------------------------------------------
# CHECK_REPORT: where the library report is copied (the test case writes under build/tests)
CHECK_REPORT ?= reports/plumbrow_hs.txt
check: lib
	@mkdir -p $(dir $(CHECK_REPORT))
	kit/plumbrow check -template $(TEMPLATE) -lib $(LIB) -out $(BUILD)/reports/plumbrow_hs $(CELLS); \
	  rc=$$?; cp $(BUILD)/reports/plumbrow_hs/library.txt $(CHECK_REPORT); \
	  echo "library report: $(CHECK_REPORT)"; $(MAKE) -s lib-where; exit $$rc

# The stages, each run to its end whatever the others did (flow/ci_stage.sh keeps status and time
# in build/ci): the library, the Liberty checks (function after extraction, sta/yosys,
# re-simulation, byte-identical regeneration), the routed block and its signoff; then the runner:
# planted faults, unit tests, the whole-library check, recovery/bypass at tt and ss (tests/cases),
# the stages counted as tests, the time table, the unmet list (spec/unmet.tcl), `N passed, N failed`.
# PLUMBROW_CI_T0 (set by .ci/run): when CI started, for the CI time figure.
CI := $(BUILD)/ci
test:
	@rm -rf $(CI); mkdir -p $(CI); echo $${PLUMBROW_CI_T0:-$$(date +%s)} > $(CI)/t0
	@bash flow/ci_stage.sh lib $(MAKE) -s lib
	@bash flow/ci_stage.sh libcheck $(MAKE) -s libcheck
	@bash flow/ci_stage.sh block $(MAKE) -s block block-signoff
	@tclsh tests/run.tcl -ci $(CI)

# the unmet list of the brief (spec/brief.tcl) against the tree and the last make test
unmet:
	@tclsh spec/unmet.tcl

# a release is the tag of a commit whose make test passed and whose unmet list is empty
release:
	@tclsh spec/unmet.tcl -release || { echo "release: refused while the unmet list holds a row"; exit 1; }
	@git tag -a "release-$$(date -u +%Y%m%d-%H%M%S)" -m "plumbrow release: make test passed, unmet list empty"
	@echo "release: tagged $$(git describe --tags)"

clean:
	rm -rf $(BUILD)
