# The kit on a foreign library: sky130_fd_sc_hd from $PDK_ROOT, read in place (views staged
# under build/foreign/, never copied into the repository; each cell's GDS is cut out of the
# library GDS, -gds, for (d) to compare with its .mag).  Included from the Makefile.
#   make foreign        every cell of the library, report reports/sky130_fd_sc_hd.txt (full run)
#   make foreign FOREIGN_CELLS="a b c" FOREIGN=<folder>   the same recipe on a sample of cells, into
#                       <folder> (tests/cases/foreign_hd_make); the template's tap cell is staged
#                       beside the sample, as (b) places it, and the kit checks the sample only
#   make foreign-test   a handful of hd cells (FOREIGN_TEST_CELLS), used by make test
# Another library: FOREIGN_LIB=<libs.ref name> FOREIGN_TEMPLATE=<its row template>.
FOREIGN_LIB        ?= sky130_fd_sc_hd
FOREIGN_TEMPLATE   ?= template/$(FOREIGN_LIB).tcl
FOREIGN_ONLY       ?= a,b,c,d,e,p
FOREIGN_JOBS       ?= 2
FOREIGN            := $(BUILD)/foreign/$(FOREIGN_LIB)
FOREIGN_CELLS      ?=
foreign_sample      = $(strip $(FOREIGN_CELLS))
FOREIGN_TEST_CELLS ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__conb_1 \
                      sky130_fd_sc_hd__diode_2 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__tapvgnd_1 \
                      sky130_fd_sc_hd__tapvpwrvgnd_1
FOREIGN_TEST_ARGS  ?=

.PHONY: foreign foreign-test
# The output folder is emptied first: a staged cell or a report of an earlier run never counts in
# this one.  Kit exit 1 (findings) is the expected end on a kit library; exit 2, or no closing
# summary line in kit.log, is a run that did not end and fails the target.
foreign:
	$(if $(strip $(FOREIGN)),,$(error FOREIGN (the output folder) is empty))
	$(if $(wildcard $(FOREIGN_TEMPLATE)),,$(error $(FOREIGN_TEMPLATE): template not found))
	@mkdir -p reports
	@rm -rf $(FOREIGN)/lib $(FOREIGN)/reports $(FOREIGN)/kit.log $(FOREIGN)/library.txt
	tclsh flow/stage_foreign.tcl -lib $(FOREIGN_LIB) -out $(FOREIGN)/lib -gds \
	  $(if $(foreign_sample),$(sort $(foreign_sample) $(shell tclsh flow/tpl.tcl $(FOREIGN_TEMPLATE) tap_cell)))
	@start=$$(date +%s); \
	  PLUMBROW_JOBS=$(FOREIGN_JOBS) kit/plumbrow check -template $(FOREIGN_TEMPLATE) -lib $(FOREIGN)/lib \
	    -out $(FOREIGN)/reports -only $(FOREIGN_ONLY) $(foreign_sample) > $(FOREIGN)/kit.log; rc=$$?; \
	  tail -1 $(FOREIGN)/kit.log; \
	  test $$rc -le 1 || { cat $(FOREIGN)/kit.log; exit $$rc; }; \
	  tail -1 $(FOREIGN)/kit.log | grep -Eq '^plumbrow: [0-9]+ cells, [0-9]+ violations \([0-9]+ of them checks not run\); report ' \
	    || { echo "foreign: $(FOREIGN)/kit.log does not end with the kit's summary line: the kit did not run to its end"; exit 2; }; \
	  cp $(FOREIGN)/reports/library.txt $(FOREIGN)/library.txt; \
	  echo "wall time of the kit: $$(( $$(date +%s) - start )) s with FOREIGN_JOBS=$(FOREIGN_JOBS)" >> $(FOREIGN)/library.txt; \
	  echo "kit report: $(FOREIGN)/library.txt $(if $(foreign_sample),(a sample of $(words $(sort $(foreign_sample))) cells),(summary with findings read in the records: reports/$(FOREIGN_LIB).txt))"

# reduced run: exit status of the kit (1: findings) is passed on; tests/cases/foreign_* judge it
foreign-test:
	@tclsh flow/stage_foreign.tcl -lib $(FOREIGN_LIB) -out $(BUILD)/foreign/test/lib -gds $(FOREIGN_TEST_CELLS) >/dev/null
	@PLUMBROW_JOBS=$(FOREIGN_JOBS) kit/plumbrow check -template $(FOREIGN_TEMPLATE) -lib $(BUILD)/foreign/test/lib \
	  -out $(BUILD)/foreign/test/reports -only $(FOREIGN_ONLY) $(FOREIGN_TEST_ARGS) $(FOREIGN_TEST_CELLS)
