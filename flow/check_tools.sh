#!/bin/bash
# The flow uses the machine's EDA tools in place; say clearly which one is missing, and (with
# --run, as CI does under its own HOME) that each one starts and tells its version.
ok=1
declare -A ver=(
  [magic]="magic -dnull -noconsole --version" [netgen]="netgen -batch quit" [xschem]="xschem --version"
  [klayout]="klayout -v" [openroad]="openroad -version" [sta]="sta -version" [ngspice]="ngspice -v"
  [yosys]="yosys -V"
)
for t in magic netgen xschem klayout openroad sta ngspice yosys tclsh; do
  if ! command -v $t >/dev/null 2>&1; then echo "missing tool: $t"; ok=0; continue; fi
  if [ "$1" = --run ]; then
    if [ $t = tclsh ]; then out=$(echo 'puts "Tcl [info patchlevel]"' | tclsh 2>&1); rc=$?
    else out=$(timeout 120 ${ver[$t]} </dev/null 2>&1); rc=$?; fi
    [ $rc = 0 ] && echo "tool $t: $(echo "$out" | tr -d '*' | grep -m1 -v '^ *$' | sed 's/^ *//')" \
      || { echo "tool $t does not start (exit $rc): $(echo "$out" | head -1)"; ok=0; }
  fi
done
[ -n "$PDK_ROOT" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "PDK_ROOT must point at a folder holding sky130A"; ok=0; }
[ -n "$FLOW_HOME" ] && [ -d "$FLOW_HOME/platforms/sky130hs" ] || { echo "FLOW_HOME must point at OpenROAD-flow-scripts/flow"; ok=0; }
[ $ok = 1 ]
