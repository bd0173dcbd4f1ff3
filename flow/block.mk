# plumbrow: Liberty CI checks and the routed block (include from the top Makefile:
#   include flow/block.mk).  Targets:
#   liberty / liberty-ff   regenerate lib/plumbrow__<corner>.lib (char/char.mk)
#   libcheck               CI: function after extraction (tt, ss), OpenSTA + Yosys read each
#                          Liberty, one arc per cell re-simulated, regeneration byte-identical
#   block                  ORFS places and routes block/plumbrow_block.v with our cells
#   block-signoff          Magic full DRC, KLayout deck, netgen LVS of the merged GDS -> reports/block.txt
include char/char.mk

BLOCK_WORK  := build/block
BLOCK_VIEWS := build/platform
LIB_CELLS    = $(shell sed -n 's/^    cell ("\(plumbrow__[^"]*\)").*/\1/p' $(LIB_TT))
BLOCK_DEFINES = $(foreach c,$(LIB_CELLS),-D PLUMBROW_HAS_$(patsubst plumbrow__%,%,$(c)))
ORFS_ARGS = DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
            PLUMBROW_ROOT=$(CURDIR) PLUMBROW_VIEWS=$(CURDIR)/$(BLOCK_VIEWS) PLUMBROW_DEFINES="$(BLOCK_DEFINES)"

.PHONY: libcheck block block-views block-signoff lib-where

lib-where:
	@echo "Liberty: $(LIB_TT) $(LIB_SS) ($(LIB_FF) via make liberty-ff); LEF: cells/<cell>/<cell>.lef, merged build/platform/plumbrow_hs.lef"

# tt and ss run side by side, each with half the cores for its decks (CHAR_JOBS): with all of them
# each, 4 ngspice shared 2 cores (regeneration 574 s wall, 1139 CPU s against 489 s, 963 CPU s)
libcheck: pex
	@echo "libcheck: $(words $(CHAR_CELLS)) cells: function (tt, ss), then sta/yosys/resim/regen for tt and ss"
	@[ -n "$(strip $(CHAR_CELLS))" ] || { echo "FAIL libcheck: no cells (char/cells.tcl $(CHAR_LIB) named none): nothing to check"; exit 1; }
	@t0=$$(date +%s); \
	tclsh char/funcheck.tcl -lib $(CHAR_LIB) -pex $(CHAR_PEX) -work build/char/func $(CHAR_CELLS) > build/char/funcheck.log; rf=$$?; \
	grep -E '^(FAIL|funcheck:)' build/char/funcheck.log; \
	export CHAR_JOBS=$${CHAR_JOBS:-$$(( ($$(env -u OMP_NUM_THREADS nproc) + 1) / 2 ))}; \
	tclsh char/check.tcl -liberty $(LIB_TT) -corner tt_025C_1v80 -lib $(CHAR_LIB) -pex $(CHAR_PEX) -work build/char/check_tt $(CHAR_CELLS) > build/char/check_tt.log & p1=$$!; \
	tclsh char/check.tcl -liberty $(LIB_SS) -corner ss_100C_1v60 -lib $(CHAR_LIB) -pex $(CHAR_PEX) -work build/char/check_ss $(CHAR_CELLS) > build/char/check_ss.log & p2=$$!; \
	wait $$p1; r1=$$?; wait $$p2; r2=$$?; \
	grep -h -E '^(FAIL|check:|sta: [0-9]+ cells:|resim: [0-9]+ cells:|PASS regen:)' build/char/check_tt.log build/char/check_ss.log; \
	for c in $(CHAR_CELLS); do [ -f cells/$$c/$$c.lef ] && cmp -s cells/$$c/$$c.lef $(CHAR_LIB)/$$c/$$c.lef || { echo "FAIL lef: cells/$$c/$$c.lef differs from the layout's $(CHAR_LIB)/$$c/$$c.lef (make views)"; rl=1; }; done; \
	echo "libcheck: function rc=$$rf, tt rc=$$r1, ss rc=$$r2, lef rc=$${rl:-0}; $$(( $$(date +%s) - t0 )) s (logs build/char/*.log)"; \
	[ $$rf = 0 ] && [ $$r1 = 0 ] && [ $$r2 = 0 ] && [ -z "$$rl" ]

# merged cell views of the Liberty's cells, for the platform
block-views:
	@mkdir -p $(BLOCK_VIEWS)
	@tclsh char/libread.tcl $(LIB_TT) $(LIB_SS) > /dev/null   # ORFS reads them: read whole first, or stop naming file and line
	@tclsh block/merge_lef.tcl $(BLOCK_VIEWS)/plumbrow_hs.lef $(foreach c,$(LIB_CELLS),$(CHAR_LIB)/$(c)/$(c).lef)
	@klayout -b -r block/merge_gds.py -rd out=$(BLOCK_VIEWS)/plumbrow_hs.gds \
	  -rd gds="$(foreach c,$(LIB_CELLS),$(CHAR_LIB)/$(c)/$(c).gds)" > $(BLOCK_VIEWS)/merge_gds.log 2>&1; \
	  grep -q MERGE_GDS_DONE $(BLOCK_VIEWS)/merge_gds.log || { echo "block-views: GDS merge failed, see $(BLOCK_VIEWS)/merge_gds.log"; exit 1; }

block: block-views
	@echo "block: ORFS on plumbrow_block with $(words $(LIB_CELLS)) library cells"
	@rm -rf $(BLOCK_WORK); mkdir -p $(BLOCK_WORK)/tmp
	@t0=$$(date +%s); \
	TMPDIR=$(CURDIR)/$(BLOCK_WORK)/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) $(ORFS_ARGS) > $(BLOCK_WORK)/orfs.log 2>&1 & pid=$$!; \
	n=0; while kill -0 $$pid 2>/dev/null; do sleep 1; n=$$((n + 1)); \
	  [ $$((n % 30)) = 0 ] && echo "block: $$(sed -n 's/^Running \([^ ]*\), stage \(.*\)/stage \2 (\1)/p' $(BLOCK_WORK)/orfs.log | tail -1), $$(( $$(date +%s) - t0 )) s"; done; \
	wait $$pid; rc=$$?; \
	echo "block: ORFS exit $$rc, $$(( $$(date +%s) - t0 )) s (log $(BLOCK_WORK)/orfs.log)"; \
	[ $$rc = 0 ] || { tail -20 $(BLOCK_WORK)/orfs.log; exit 1; }

block-signoff:
	@tclsh block/signoff.tcl -work $(BLOCK_WORK) -lib $(CHAR_LIB) -report reports/block.txt $(LIB_CELLS)
