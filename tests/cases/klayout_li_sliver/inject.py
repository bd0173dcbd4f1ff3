# Deliberate test bug (planted fault) helper of the klayout_* cases: adds one li1 (67/20) box to a
# cell's GDS.  Only the KLayout deck (k) reads the GDS; Magic's checks read the .mag, which keeps
# the cell as drawn.
#   klayout -b -r inject.py -rd gds=CELL/CELL.gds -rd cell=CELL -rd box="x1 y1 x2 y2" -rd clear=C [-rd sub=NAME]
# box: um of the cell.  clear: the box must lie at least C um from the cell's li1 (0: only not
# touching it), so the plant is the isolated shape its case says it is.  With sub, the box goes
# into a new cell NAME placed once in CELL, turned by 90 degrees, so that it lands on box: a
# marker the deck writes in NAME's own coordinates.
# Prints INJECT_DONE at the end; any failure prints INJECT_ERROR and no INJECT_DONE.
import klayout.db as db

def main():
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        return "INJECT_ERROR %s: no cell %s" % (gds, cell)
    x1, y1, x2, y2 = [int(round(float(v) * 1000)) for v in box.split()]   # dbu 0.001 um
    if abs(ly.dbu - 0.001) > 1e-12:
        return "INJECT_ERROR %s: dbu %g, not 0.001" % (gds, ly.dbu)
    li = ly.layer(67, 20)
    r = db.Region(c.begin_shapes_rec(li))
    near = r.interacting(db.Region(db.Box(x1, y1, x2, y2).enlarged(int(round(float(clear) * 1000)))))
    if not near.is_empty():
        return "INJECT_ERROR %s: li1 of %s within %s um of the box %s" % (gds, cell, clear, box)
    if "sub" in globals() and sub:
        if ly.cell(sub) is not None:
            return "INJECT_ERROR %s: cell %s already there" % (gds, sub)
        s = ly.create_cell(sub)
        w, h = x2 - x1, y2 - y1
        s.shapes(li).insert(db.Box(0, 0, h, w))
        # r90: (x, y) -> (-y, x), so (0,0)-(h,w) becomes (-w,0)-(0,h); moved by (x2, y1)
        c.insert(db.CellInstArray(s.cell_index(), db.Trans(db.Trans.R90, db.Vector(x2, y1))))
    else:
        c.shapes(li).insert(db.Box(x1, y1, x2, y2))
    ly.write(gds)
    return "INJECT_DONE"

print(main())
