# No plumbrow cell equal to a kit cell: KLayout XOR of diffusion, poly and met1 against every
# sky130_fd_sc_hs and sky130_fd_sc_hd cell of the same width (flow/xor_kit.py says how, and why its
# threshold).  Include from the top Makefile:
#   include flow/xor.mk
# xor-kit      every library cell; report build/xor/report.txt, copied to the committed
#              reports/xor_kit.txt (no time, no path in it: a rerun leaves git status clean); the
#              runtime goes to the terminal.  Status 0 clean, 1 a FAIL, 2 bad input (below).
# Variables (to check other GDS files, or to write elsewhere than build/xor and reports/: the
# test cases use them so that they write under build/tests only):
#   XOR_GDS     explicit GDS files instead of the library (each <dir>/<cell>.gds beside <cell>.lef);
#               with XOR_GDS the report is not copied to reports/ unless XOR_REPORT says where
#   XOR_OUT     run folder (report.txt, klayout.log)
#   XOR_REPORT  where the report is copied ('' : nowhere)
#   XOR_KITS    the kits compared against (hs,hd; flow/xor_kit.py names their files)
#   XOR_DEPS    prerequisites (default: lib).  The test cases run after make test has built the
#               library and pass XOR_DEPS= so that a case never rebuilds the build/lib others read.
# KLayout's exit status does not show whether the script ran to its end: the script's last line is
# the sentinel "XOR_KIT_END status=S" (S: 0 clean, 1 a FAIL, 2 bad input); the recipe exits with S
# and writes it to $(XOR_OUT)/status (make itself then says "Error 1" or "Error 2" and exits nonzero).
# No sentinel (KLayout crashed or the script died): an error, status 2.
XOR_GDS    ?=
XOR_OUT    ?= $(BUILD)/xor
XOR_REPORT ?= $(if $(XOR_GDS),,reports/xor_kit.txt)
XOR_KITS   ?= hs,hd
XOR_DEPS   ?= lib
xor_input   = $(if $(XOR_GDS),-rd gds="$(XOR_GDS)",-rd lib=$(LIB) -rd cells="$(CELLS)")

.PHONY: xor-kit
xor-kit: $(XOR_DEPS)
	@mkdir -p $(XOR_OUT)
	@start=$$(date +%s); rm -f $(XOR_OUT)/report.txt $(XOR_OUT)/status; \
	  klayout -b -r flow/xor_kit.py $(xor_input) -rd kits=$(XOR_KITS) -rd out=$(XOR_OUT)/report.txt > $(XOR_OUT)/klayout.log 2>&1; \
	  st=$$(sed -n 's/^XOR_KIT_END status=\([0-9]\)$$/\1/p' $(XOR_OUT)/klayout.log | tail -1); \
	  grep '^xor-kit: error: ' $(XOR_OUT)/klayout.log >&2; \
	  if [ -z "$$st" ]; then st=2; \
	    echo "xor-kit: error: flow/xor_kit.py did not run to its end, see $(XOR_OUT)/klayout.log" >&2; \
	  elif [ "$$st" != 2 ]; then \
	    cat $(XOR_OUT)/report.txt; \
	    if [ -n "$(XOR_REPORT)" ]; then mkdir -p $(dir $(XOR_REPORT)) && cp $(XOR_OUT)/report.txt $(XOR_REPORT) && \
	      echo "xor-kit report: $(XOR_REPORT)"; fi; fi; \
	  echo $$st > $(XOR_OUT)/status; \
	  echo "xor-kit: runtime $$(( $$(date +%s) - start )) s"; exit $$st
