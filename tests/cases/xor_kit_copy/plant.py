# Deliberate test bug: this script makes the faulty copy for the planted case xor_kit_copy (tests/cases/xor_kit_copy/case says what must catch it).
# Plant a copy of a kit cell as a plumbrow cell, at run time, into a build/tests folder (nothing
# read from the kit is ever committed):
#   klayout -b -r tests/cases/xor_kit_copy/plant.py -rd kit=hs|hd -rd cell=<kit cell> -rd name=<new cell>
#           -rd out=<dir> [-rd mirror=1] [-rd nudge=N]
# writes <dir>/<new cell>.gds (the kit cell flattened and renamed; mirror=1: x -> W - x; nudge=N: the
# VGND met1 rail, every 68/20 shape reaching below y=0 across the full width, moved up by N grid
# steps of 0.005 um) and <dir>/<new cell>.lef, a minimal LEF whose SIZE is the kit LEF's.
# Moving a full-width rail by N steps leaves a met1 XOR of 2 * N * 0.005 * W um2 against the kit cell
# (the rail is a shape of its own in the cells used here).  Ends with the line PLANT_OK.
import os
import re
import sys

import klayout.db as db


def arg(n, d=""):
    v = globals().get(n)
    return d if v is None else str(v)


kit = arg("kit")
paths = {
    "hs": ("FLOW_HOME", "platforms/sky130hs/gds/sky130_fd_sc_hs.gds", "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"),
    "hd": ("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
}
if kit not in paths:
    sys.stderr.write("plant: unknown kit '%s'\n" % kit)
    sys.exit(2)
var, gds, lef = paths[kit]
root = os.environ.get(var, "")
gds, lef = os.path.join(root, gds), os.path.join(root, lef)
src, name, out = arg("cell"), arg("name"), arg("out")
mirror, nudge = arg("mirror", "0") == "1", int(arg("nudge", "0"))

size = None
macro = None
for line in open(lef):
    m = re.match(r"\s*MACRO\s+(\S+)", line)
    if m:
        macro = m.group(1)
    m = re.match(r"\s*SIZE\s+(\S+)\s+BY\s+(\S+)", line)
    if m and macro == src:
        size = (float(m.group(1)), float(m.group(2)))
        break
if size is None:
    sys.stderr.write("plant: no SIZE for %s in the %s LEF\n" % (src, kit))
    sys.exit(2)

kl = db.Layout()
kl.read(gds)
kc = kl.cell(src)
if kc is None:
    sys.stderr.write("plant: no cell %s in the %s GDS\n" % (src, kit))
    sys.exit(2)
ly = db.Layout()
ly.dbu = kl.dbu
top = ly.create_cell(name)
top.copy_tree(kc)
top.flatten(True)
w = int(round(size[0] / ly.dbu))
if mirror:
    t = db.Trans(db.Trans.M90, w, 0)
    for li in ly.layer_indexes():
        top.shapes(li).transform(t)
if nudge:
    li = ly.find_layer(68, 20)
    moved = 0
    for s in list(top.shapes(li).each()):
        b = s.bbox()
        if b.bottom < 0 and b.left <= 0 and b.right >= w:
            s.transform(db.Trans(0, nudge * int(round(0.005 / ly.dbu))))
            moved += 1
    if moved == 0:
        sys.stderr.write("plant: no VGND met1 rail in %s\n" % src)
        sys.exit(2)
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, name + ".gds"))
with open(os.path.join(out, name + ".lef"), "w") as fh:
    fh.write("VERSION 5.7 ;\nMACRO %s\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE %.3f BY %.3f ;\nEND %s\nEND LIBRARY\n"
             % (name, size[0], size[1], name))
print("PLANT_OK %s <- %s%s%s" % (name, src, " mirrored" if mirror else "",
                                 " VGND rail +%d grid steps" % nudge if nudge else ""))
