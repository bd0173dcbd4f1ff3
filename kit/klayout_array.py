# Build the abutment array of (b) as a GDS from the library's cell GDS files, for the KLayout
# deck: the placement comes from (b)'s placement.txt ("row cell orient x0 x1" in um).
#   klayout -b -r kit/klayout_array.py -rd lib=DIR -rd place=placement.txt -rd height=3.33 \
#       -rd out=array.gds -rd cellmap=array.map
# The map tells (k) where every cell of the array GDS sits, so that a deck marker can be put on
# the cell it belongs to.  The deck runs hierarchically: a marker of a rule broken inside one
# cell comes back in that cell's own coordinates, naming the cell, and only the GDS hierarchy
# says where that cell is.  One line per fact, fields separated by single spaces:
#   top <name>
#   inst <cell> <row> <orient> <x0> <x1> <trans> <angle> <mirror> <mag> <dx> <dy> <bx1> <by1> <bx2> <by2>
#       one placement of a library cell in the top: the row and span of placement.txt, the
#       transformation (KLayout's string form, then its parts: rotation in degrees applied after
#       mirroring about the x axis, magnification, displacement in um) and the bounding box of
#       everything the instance draws, in top coordinates (wells and implants reach past the
#       cell's boundary)
#   sub <cell> <libcell> <angle> <mirror> <mag> <dx> <dy>
#       one instance path of a cell below a library cell: the transformation from the cell's
#       coordinates into the library cell's (one line per path)
import sys
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("abut_top")
H = float(height)
cells = {}
def fail(msg):
    print("ARRAY_ERROR " + msg)
    sys.exit(1)

def get(name):
    if name not in cells:
        src = db.Layout()
        f = "%s/%s/%s.gds" % (lib, name, name)
        try:
            src.read(f)
        except Exception as e:
            fail("%s: %s" % (f, str(e).splitlines()[0]))
        c = src.cell(name)
        if c is None:
            fail("%s: no cell %s" % (f, name))
        t = ly.create_cell(name)
        t.copy_tree(c)
        cells[name] = t
    return cells[name]

def num(v):
    return "%.6f" % v

def parts(t):
    # a DCplxTrans as "angle mirror mag dx dy"
    return "%s %d %s %s %s" % (num(t.angle), 1 if t.is_mirror() else 0, num(t.mag), num(t.disp.x), num(t.disp.y))

rows = []
for line in open(place):
    f = line.split()
    if len(f) != 5:
        continue
    r, name, o, x0, x1 = int(f[0]), f[1], f[2], float(f[3]), float(f[4])
    c = get(name)
    # even rows upright (N/FN), odd rows mirrored about x (FS/S) sharing the VPWR rail below;
    # rows 4s..4s+2 belong to shard s of (b) (one shard: rows 0..2), rows 4n+1..4n+4 to the
    # double-height band (a double-height cell sits upright in an even row and spans the next)
    mirror_x = (r % 2 == 1)
    flip_y = (o == "FN")
    if not mirror_x and not flip_y:
        t = db.DCplxTrans(1, 0, False, x0, r * H)
    elif not mirror_x and flip_y:
        t = db.DCplxTrans(1, 180, True, x1, r * H)      # MY: mirror about x then rotate 180
    elif mirror_x and not flip_y:
        t = db.DCplxTrans(1, 0, True, x0, (r + 1) * H)   # MX
    else:
        t = db.DCplxTrans(1, 180, False, x1, (r + 1) * H)  # R180
    top.insert(db.DCellInstArray(c.cell_index(), t))
    rows.append((name, r, o, f[3], f[4], t))

out_map = []
out_map.append("top %s" % top.name)
# each placement's drawn box: the cell's own box, moved (asked once per cell after the last
# insert: a box asked for while the top still grows makes KLayout update the whole layout)
cbox = {}
for name, r, o, x0, x1, t in rows:
    if name not in cbox:
        cbox[name] = cells[name].dbbox()
    bb = cbox[name].transformed(t)
    for s in (name, o):
        if len(s.split()) != 1:
            fail("%s: name '%s' has white space" % (place, s))
    out_map.append("inst %s %d %s %s %s %s %s %s %s %s %s" % (name, r, o, x0, x1, t.to_s().replace(" ", "_"), parts(t),
                   num(bb.left), num(bb.bottom), num(bb.right), num(bb.top)))

# every instance path below each library cell (the library GDS files may hold a hierarchy)
def walk(cell, trans, libname, depth):
    if depth > 50:
        fail("%s: hierarchy deeper than 50 levels" % libname)
    for inst in cell.each_inst():
        child = ly.cell(inst.cell_index)
        if len(child.name.split()) != 1:
            fail("cell name '%s' below %s has white space" % (child.name, libname))
        for it in inst.cell_inst.each_cplx_trans():
            ct = trans * db.DCplxTrans(ly.dbu) * db.DCplxTrans(it) * db.DCplxTrans(1.0 / ly.dbu)
            out_map.append("sub %s %s %s" % (child.name, libname, parts(ct)))
            walk(child, ct, libname, depth + 1)

for name in cells:
    walk(cells[name], db.DCplxTrans(), name, 0)

ly.write(out)
with open(cellmap, "w") as fh:
    fh.write("\n".join(out_map) + "\n")
print("ARRAY_DONE %d instances" % len(rows))
