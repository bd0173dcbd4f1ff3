# Deliberate test bug (planted fault) helper of the gds_* cases: edits a cell's GDS alone (its
# .mag, LEF and netlist stay as built), so that only the GDS comparison of (d) can see it.
#   klayout -b -r gds_edit.py -rd gds=CELL/CELL.gds -rd cell=CELL -rd op=OP [arguments of OP]
# The shape an op works on is the first box of the layer in (bottom, left) order, in the cell
# itself (the library cells are flat).
#   op=delete -rd layer=66/44                      delete that box
#   op=move   -rd layer=67/44 -rd dx=0.005 -rd dy=0 move that box by dx, dy um
#   op=edge   -rd layer=93/44 -rd side=top -rd d=0.005  move one horizontal edge (top or bottom) of
#                                                  that box by d um (up for d > 0)
#   (op=move and op=edge take -rd nth=N for the N-th box, 0 = the first)
#   op=split  -rd layer=68/20                      replace that box by two abutting halves
#                                                  (the same geometry, other shapes: must pass)
#   op=label  -rd text=A -rd to=B                  move the label A to where the label B is
#   op=rename -rd to=NAME                          rename the cell (a GDS without the cell)
# Prints EDIT_DONE and what it did at the end; any failure prints EDIT_ERROR and no EDIT_DONE.
import klayout.db as db


def first_box(ly, c, spec, nth=0):
    l, d = [int(v) for v in spec.split("/")]
    li = ly.find_layer(l, d)
    if li is None:
        return None, None
    boxes = sorted((s for s in c.shapes(li).each() if s.is_box()), key=lambda s: (s.box.bottom, s.box.left))
    return li, (boxes[nth] if len(boxes) > nth else None)


def main():
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        return "EDIT_ERROR %s: no cell %s" % (gds, cell)
    if abs(ly.dbu - 0.001) > 1e-12:
        return "EDIT_ERROR %s: dbu %g, not 0.001" % (gds, ly.dbu)
    um = lambda v: int(round(float(v) * 1000))
    if op in ("delete", "move", "split", "edge"):
        li, s = first_box(ly, c, layer, int(globals().get("nth", "0")))
        if s is None:
            return "EDIT_ERROR %s: no box on %s in %s" % (gds, layer, cell)
        b = s.box
        what = "%s box %s" % (layer, b)
        if op == "delete":
            c.shapes(li).erase(s)
        elif op == "move":
            s.box = b.moved(um(dx), um(dy))
            what += " moved by (%s, %s) um" % (dx, dy)
        elif op == "edge":
            if side == "top":
                s.box = db.Box(b.left, b.bottom, b.right, b.top + um(d))
            elif side == "bottom":
                s.box = db.Box(b.left, b.bottom + um(d), b.right, b.top)
            else:
                return "EDIT_ERROR side %s: top or bottom" % side
            what += " %s edge moved by %s um" % (side, d)
        else:
            if b.width() < 2:
                return "EDIT_ERROR %s: box %s too narrow to split" % (gds, b)
            xm = b.left + b.width() // 2
            c.shapes(li).erase(s)
            c.shapes(li).insert(db.Box(b.left, b.bottom, xm, b.top))
            c.shapes(li).insert(db.Box(xm, b.bottom, b.right, b.top))
            what += " split at x %d" % xm
        done = "%s %s" % (op, what)
    elif op == "label":
        found = {}
        for li in ly.layer_indexes():
            for s in c.shapes(li).each():
                if s.is_text() and s.text.string in (text, to):
                    found.setdefault(s.text.string, []).append((li, s))
        if len(found.get(text, [])) != 1 or len(found.get(to, [])) != 1:
            return "EDIT_ERROR %s: want one label %s and one label %s, found %s" % (gds, text, to, {k: len(v) for k, v in found.items()})
        (la, sa), (lb, sb) = found[text][0], found[to][0]
        if la != lb:
            return "EDIT_ERROR %s: labels %s and %s are on different layers" % (gds, text, to)
        t = sa.text
        old = (t.x, t.y)
        t.trans = db.Trans(t.trans.rot, t.trans.is_mirror(), sb.text.x, sb.text.y)
        sa.text = t
        done = "label %s moved from %s to %s (the label %s)" % (text, old, (sb.text.x, sb.text.y), to)
    elif op == "rename":
        c.name = to
        done = "cell %s renamed %s" % (cell, to)
    else:
        return "EDIT_ERROR unknown op %s" % op
    ly.write(gds)
    return "EDIT_DONE " + done


print(main())
