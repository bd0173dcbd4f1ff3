#!/bin/bash
# Planted fault (issue 6), layout half: a copy of cells/plumbrow__tpdice_1/plumbrow__tpdice_1.mag.tcl,
# made here so it follows the real layout, with one change: block A's ring pull-down of n0 (M2) is
# gated by n3 instead of n1 (the same rewire as the schematic copy in ../tpdice_rewired/lib).
# Run from the repo root.
#  1. LVS of the rewired layout against the real schematic must fail;
#  2. LVS of the rewired layout against the rewired schematic must match (the copy holds exactly
#     that rewire, nothing else);
#  3. the recovery bench on the rewired layout's R+C extraction must fail (strike n2+n3 in 101010).
# Exit 0 only when all three hold.
set -u
c=plumbrow__tpdice_1
w=build/tprw                       # two levels deep, as flow/layout.tcl wants its LAYOUT_OUT
rm -rf $w && mkdir -p $w/src
sed 's/^tpd::block 4 {\(.*\) tn n1 /tpd::block 4 {\1 tn n3 /' cells/$c/$c.mag.tcl > $w/src/$c.mag.tcl
# exactly one line may differ, else this case would test something else (or nothing)
[ "$(diff cells/$c/$c.mag.tcl $w/src/$c.mag.tcl | grep -c '^>')" = 1 ] || { echo "rewire of block A not applied"; exit 2; }
CELLS=$c LAYOUT_SRC=$w/src/%c.mag.tcl LAYOUT_OUT=$w \
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl </dev/null > $w/layout.log 2>&1
grep -q "LAYOUT_OK $c" $w/layout.log || { echo "rewired layout not drawn (see $w/layout.log)"; exit 2; }
for v in real rewired; do
  mkdir -p $w/$v/$c
  cp build/lib/$c/$c.spice $w/$c/$c.mag $w/$v/$c/
done
# the schematics beside them: (e) reads the port kinds from them (e.order); the rewire leaves the ports as they are
cp build/lib/$c/$c.sch $w/real/$c/
cp tests/cases/tpdice_rewired/lib/$c/$c.sch $w/rewired/$c/
# the rewired schematic netlist, as the schematic half stages it
xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl "set lvs_netlist 1; set top_subckt 1" \
  -o $PWD/$w/rewired/$c -N $c.spice tests/cases/tpdice_rewired/lib/$c/$c.sch >/dev/null 2>&1
grep -q "^XM2 n0 n3 VGND VNB " $w/rewired/$c/$c.spice || { echo "rewired schematic netlist not written"; exit 2; }
ok=0
kit/plumbrow check -template template/plumbrow_hs.tcl -lib $w/real -out $w/real_out -only e $c; r1=$?
kit/plumbrow check -template template/plumbrow_hs.tcl -lib $w/rewired -out $w/rewired_out -only e $c; r2=$?
cat $w/rewired_out/$c.txt
tclsh sim/recovery.tcl -corners tt -tests recovery -cells $c -view $c=$w/$c/$c.mag -work $w/sim; r3=$?
echo "rewired layout: LVS vs real schematic rc=$r1 (want 1), vs rewired schematic rc=$r2 (want 0), recovery rc=$r3 (want 1)"
[ $r1 = 1 ] && [ $r2 = 0 ] && [ $r3 = 1 ]
