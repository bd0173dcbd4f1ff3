# Copies for one block signoff case (run from the repo; needs the routed block: make block):
#   bash tests/cases/block_copy_clean/copy.sh <case>
# build/tests/<case>/repo: block/signoff.tcl and block/taps.tcl copied, the copies a case may patch
#   (never block/ itself); lib, platform and template linked to the repo's, where the copy reads
#   the Liberty and the row template
# build/tests/<case>/orfs: the -work folder of the case: each result file linked to build/block's
#   (a case that damages one, the GDS, removes its link and writes its own file there), the route
#   log and the router report copied, the copies a case may damage.  Signoff with -work there
#   writes build/tests/<case>/orfs/signoff, never build/block/signoff.
set -e
c=$1
test -n "$c" || { echo "copy.sh: no case named" >&2; exit 2; }
d=build/tests/$c; b=build/block; base=plumbrow_hs/plumbrow_block/base
for f in results/$base/6_final.gds logs/$base/5_2_route.log reports/$base/5_route_drc.rpt; do
    test -f $b/$f || { echo "copy.sh: $b/$f: missing (make block)" >&2; exit 2; }
done
rm -rf $d/repo $d/orfs
mkdir -p $d/repo/block $d/orfs/results/$base $d/orfs/logs/$base $d/orfs/reports/$base
cp block/signoff.tcl block/taps.tcl $d/repo/block/
ln -s "$PWD/template" $d/repo/template
ln -s "$PWD/lib" $d/repo/lib
ln -s "$PWD/platform" $d/repo/platform
ln -s "$PWD/char" $d/repo/char
for f in $b/results/$base/*; do ln -s "$PWD/$f" $d/orfs/results/$base/; done
cp $b/logs/$base/5_2_route.log $d/orfs/logs/$base/
cp $b/reports/$base/5_route_drc.rpt $d/orfs/reports/$base/
