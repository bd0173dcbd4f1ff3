# Template of tests/cases/ports_lib_no_function: plumbrow_hs with the tt Liberty replaced by the
# damaged copy its mutate.tcl writes (paths relative to this file's folder, as the kit reads them).
source template/plumbrow_hs.tcl
set liberty {../../../build/tests/ports_lib_no_function/no_function.lib ../../../lib/plumbrow__ss_100C_1v60.lib ../../../lib/plumbrow__ff_n40C_1v95.lib}
