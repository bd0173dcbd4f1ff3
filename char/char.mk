# plumbrow characterization targets (include from the top Makefile: include char/char.mk)
# CHAR_CELLS: the cells characterized and checked: every cell of $(CHAR_LIB) with a layout,
# LEF, schematic netlist and Verilog model (char/cells.tcl), so a new layout joins by itself.
CHAR_LIB   ?= build/lib
CHAR_PEX   ?= build/char/pex
CHAR_CELLS ?= $(shell tclsh char/cells.tcl $(CHAR_LIB))
LIB_TT     := lib/plumbrow__tt_025C_1v80.lib
LIB_SS     := lib/plumbrow__ss_100C_1v60.lib
LIB_FF     := lib/plumbrow__ff_n40C_1v95.lib

.PHONY: pex liberty liberty-ff funcheck

pex:
	tclsh char/pex.tcl -lib $(CHAR_LIB) -out $(CHAR_PEX) $(CHAR_CELLS)

# tt and ss in parallel, each running its decks CHAR_JOBS at a time (default: half the cores each)
liberty: pex
	@echo "liberty: tt and ss of $(words $(CHAR_CELLS)) cells (a few minutes)"
	export CHAR_JOBS=$${CHAR_JOBS:-$$(( ($$(env -u OMP_NUM_THREADS nproc) + 1) / 2 ))}; \
	tclsh char/char.tcl -lib $(CHAR_LIB) -pex $(CHAR_PEX) -corner tt_025C_1v80 -work build/char/tt_025C_1v80 -out $(LIB_TT) $(CHAR_CELLS) & p1=$$!; \
	tclsh char/char.tcl -lib $(CHAR_LIB) -pex $(CHAR_PEX) -corner ss_100C_1v60 -work build/char/ss_100C_1v60 -out $(LIB_SS) $(CHAR_CELLS) & p2=$$!; \
	wait $$p1 && wait $$p2

liberty-ff: pex
	tclsh char/char.tcl -lib $(CHAR_LIB) -pex $(CHAR_PEX) -corner ff_n40C_1v95 -work build/char/ff_n40C_1v95 -out $(LIB_FF) $(CHAR_CELLS)

funcheck: pex
	tclsh char/funcheck.tcl -lib $(CHAR_LIB) -pex $(CHAR_PEX) -work build/char/func $(CHAR_CELLS)

# libcheck (the CI checks of the committed Liberty) is in flow/block.mk
