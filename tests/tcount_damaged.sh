#!/bin/bash
# Stages the storage cells that meas/tcount.tcl counts (their schematic and its netlist, from
# build/lib) into build/tests/<case>/lib, lets the case's mutate.tcl (a deliberate test bug, its
# first line says so) edit one schematic there, netlists that schematic with xschem, and runs the
# counter's comparison with reports/spread.txt on the staged folder.  Run from the repo root:
#   bash tests/tcount_damaged.sh <case> <cell> <devices the damaged netlist must hold>
# Exit: the counter's (1 when it finds the difference); 2 when the damaged copy is not what the
# case says (the mutation changed nothing, or xschem wrote no netlist).
set -u
case=$1; cell=$2; want=$3
d=build/tests/$case/lib
rm -rf $d && mkdir -p $d
for c in $(tclsh <<< 'source meas/tcount.tcl; puts $::tcount::cells'); do
  mkdir -p $d/$c
  cp build/lib/$c/$c.spice build/lib/$c/$c.sch $d/$c/ || { echo "$c: not in build/lib (run make lib)"; exit 2; }
done
(cd $d && tclsh ../../../../tests/cases/$case/mutate.tcl) || exit 2
head -1 tests/cases/$case/mutate.tcl | grep -q "Deliberate test bug" || { echo "tests/cases/$case/mutate.tcl: first line does not say it is a deliberate test bug"; exit 2; }
rm -f $d/$cell/$cell.spice
xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl "set lvs_netlist 1; set top_subckt 1" \
  -o $PWD/$d/$cell -N $cell.spice $d/$cell/$cell.sch >/dev/null 2>&1
[ -s $d/$cell/$cell.spice ] || { echo "$d/$cell/$cell.spice: xschem wrote no netlist"; exit 2; }
n=$(grep -c '^XM' $d/$cell/$cell.spice)
echo "damaged copy: $d/$cell/$cell.spice holds $n transistors ($(grep -c '^XM' build/lib/$cell/$cell.spice) in build/lib)"
[ "$n" = "$want" ] || { echo "damaged copy: $n transistors, the case wants $want"; exit 2; }
tclsh meas/tcount.tcl -lib $d -check reports/spread.txt
