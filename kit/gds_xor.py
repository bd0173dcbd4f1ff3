# (d.gds) Compare each cell's library GDS with the GDS Magic writes from the cell's .mag (the layout
# the kit checked), by KLayout Region XOR per layer/datatype, flattened and merged, and by labels.
#   klayout -b -r kit/gds_xor.py -rd jobs=JOBS [-rd nsdm=y0,y1 -rd psdm=y0,y1 -rd margin=M -rd row=H]
# JOBS: one line per comparison, "cell mode layout.gds library.gds" separated by tabs, mode:
#   full    every layer/datatype present in either file, and every label both ways (same string,
#           layer/datatype and position, counted).
#   bands   as full, after the template's implant bands (kit/gds_implants.py, the step make lib
#           runs on every cell GDS; numbers from -rd nsdm/psdm/margin/row) are drawn on the layout side.
#   paint   only the layers a .mag holds as paint (DRAWN below); the labels of the library GDS on
#           a pin-label layer (PIN_LABELS) are listed for the kit, which looks for each inside a
#           label rectangle of the .mag.  For a cell whose .mag is a view of a vendor GDS
#           (GDS_FILE): Magic derives the implants, pin shapes and boundary it writes from the
#           .mag's types, labels and properties, and a .mag holds no area ids or text layers, so
#           the vendor's drawing of those layers cannot be compared with the paint.  (On all 437
#           cells of sky130_fd_sc_hd the DRAWN layers of the paint equal the library GDS exactly.)
# Output (stdout), coordinates and areas in the database unit of the layout side, DBU printed:
#   GX_CELL cell mode dbu nlayers nlabels layer,layer,...     one per comparison made
#   GX_DIFF cell mode name layer datatype area x1 y1 x2 y2     a layer whose XOR is not empty
#   GX_LABEL cell mode side name layer datatype x y text       a label on one side only (side:
#                                                              gds = only in the library GDS)
#   GX_PLABEL cell paint name layer datatype x y text          (paint) a pin label of the library GDS
#   GX_BAND cell bands name x1 y1 x2 y2                        (bands) the library GDS's nwell, nsdm,
#                                                              psdm and tap, each merged and cut into
#                                                              rectangles, for the kit's d.implant
#   GX_ERR file: why                                           an unreadable GDS, a GDS without the cell
#   GX_DONE                                                    the sentinel: the script ran to its end
import os
import sys
import collections
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_implants import implant_bands

# sky130 GDS layer names, as in $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp (the drawing
# purpose without its suffix); a layer not listed is named by its numbers only.
NAMES = {
    (64, 20): "nwell", (64, 44): "pwell", (64, 18): "dnwell", (64, 5): "nwell.label", (64, 16): "nwell.pin",
    (64, 59): "pwell.label", (122, 16): "pwell.pin",
    (65, 20): "diff", (65, 44): "tap", (65, 16): "diff.pin", (65, 6): "diff.label", (65, 5): "tap.label",
    (66, 20): "poly", (66, 44): "licon1", (66, 16): "poly.pin", (66, 5): "poly.label", (66, 15): "poly.short",
    (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc", (78, 44): "hvtp", (125, 44): "lvtn", (75, 20): "hvi",
    (67, 20): "li1", (67, 16): "li1.pin", (67, 5): "li1.label", (67, 44): "mcon",
    (68, 20): "met1", (68, 16): "met1.pin", (68, 5): "met1.label", (68, 44): "via",
    (69, 20): "met2", (69, 16): "met2.pin", (69, 5): "met2.label", (69, 44): "via2",
    (70, 20): "met3", (70, 16): "met3.pin", (70, 5): "met3.label", (70, 44): "via3",
    (71, 20): "met4", (71, 16): "met4.pin", (71, 5): "met4.label", (71, 44): "via4",
    (72, 20): "met5", (72, 16): "met5.pin", (72, 5): "met5.label",
    (81, 4): "areaid.standardc", (81, 23): "areaid.diode", (83, 44): "text", (235, 4): "prBoundary", (236, 0): "boundary",
}
# Layers a .mag holds as paint that Magic writes back as drawn: nwell, diff, tap, poly, every
# contact and via, every metal (what extraction, the LEF and the DRC of the kit read).
DRAWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)]
PIN_LABELS = [(64, 5), (64, 59), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]


def name(ld):
    return NAMES.get(ld, "%d/%d" % ld)


class Bad(Exception):
    pass


def load(path, cell):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise Bad("%s: not a readable GDS (%s)" % (path, str(e).splitlines()[0]))
    c = ly.cell(cell)
    if c is None:
        raise Bad("%s: no cell %s in the GDS (cells: %s)" % (path, cell, " ".join(sorted(x.name for x in ly.each_cell())[:5]) or "none"))
    return ly, c


def layers_of(ly, c):
    """(layer, datatype) -> layer index, for every layer with a shape or label under c."""
    out = {}
    for li in ly.layer_indexes():
        if not c.begin_shapes_rec(li).at_end():
            info = ly.get_info(li)
            out[(info.layer, info.datatype)] = li
    return out


def region(ly, c, li, scale):
    r = db.Region(c.begin_shapes_rec(li))     # polygons, boxes and paths; texts are not shapes here
    if scale != 1:
        r = r.transformed(db.ICplxTrans(scale))
    return r.merged()


def labels(ly, c, li, ld, scale):
    out = collections.Counter()
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out[(ld, t.string, int(round(t.x * scale)), int(round(t.y * scale)))] += 1
        it.next()
    return out


def compare(cell, mode, lay_path, lib_path, bands):
    A, ca = load(lay_path, cell)
    B, cb = load(lib_path, cell)
    if mode == "bands":
        if bands is None:
            raise Bad("%s: mode bands needs -rd nsdm, psdm, margin and row" % jobs)
        why = implant_bands(A, ca, *bands)
        if why:
            raise Bad("%s: implant bands not drawn: %s" % (lay_path, why))
    # the library side in the layout side's database unit; exact for an integer ratio
    ratio = B.dbu / A.dbu
    scale = int(round(ratio))
    if abs(ratio - scale) > 1e-9 or scale < 1:
        raise Bad("%s: database unit %g um cannot be compared exactly with %g um of %s" % (lib_path, B.dbu, A.dbu, lay_path))
    la = layers_of(A, ca); lb = layers_of(B, cb)
    keys = sorted(set(la) | set(lb))
    if mode == "paint":
        shape_keys = [k for k in keys if k in DRAWN]
        label_keys = [k for k in keys if k in PIN_LABELS]
    else:
        shape_keys = keys; label_keys = keys
    empty = db.Region()
    compared = []           # layers with shapes (a layer holding labels only is compared by its labels)
    for k in shape_keys:
        ra = region(A, ca, la[k], 1) if k in la else empty
        rb = region(B, cb, lb[k], scale) if k in lb else empty
        if ra.is_empty() and rb.is_empty():
            continue
        compared.append(k)
        x = ra ^ rb
        if x.is_empty():
            continue
        bb = x.bbox()
        print("GX_DIFF %s %s %s %d %d %d %d %d %d %d" % (cell, mode, name(k), k[0], k[1], x.area(), bb.left, bb.bottom, bb.right, bb.top))
    ta = collections.Counter(); tb = collections.Counter()
    for k in label_keys:
        if k in la: ta += labels(A, ca, la[k], k, 1)
        if k in lb: tb += labels(B, cb, lb[k], k, scale)
    if mode == "paint":
        # the kit matches these against the .mag's label rectangles (Magic writes a label at the
        # centre of its rectangle, which need not be where the vendor GDS put its text)
        for (k, s, x, y), n in sorted(tb.items()):
            for _ in range(n):
                print("GX_PLABEL %s %s %s %d %d %d %d %s" % (cell, mode, name(k), k[0], k[1], x, y, s))
    else:
        for side, d in (("gds", tb - ta), ("layout", ta - tb)):
            for (k, s, x, y), n in sorted(d.items()):
                for _ in range(n):
                    print("GX_LABEL %s %s %s %s %d %d %d %d %s" % (cell, mode, side, name(k), k[0], k[1], x, y, s))
    if mode == "bands":
        # the band layers as the library GDS holds them (not after the XOR): the kit compares their
        # edges with the template's y itself, whatever the layout side holds
        for k in BAND_LAYERS:
            if k not in lb:
                continue
            for p in region(B, cb, lb[k], scale).each():
                for t in p.decompose_trapezoids():
                    bb = t.bbox()
                    print("GX_BAND %s %s %s %d %d %d %d" % (cell, mode, name(k), bb.left, bb.bottom, bb.right, bb.top))
    nlab = sum(tb.values())
    print("GX_CELL %s %s %g %d %d %s" % (cell, mode, A.dbu, len(compared), nlab, ",".join(name(k) for k in compared) or "-"))


# nwell, nsdm, psdm, tap: the layers of the template's bands and of the tap exception
BAND_LAYERS = ((64, 20), (93, 44), (94, 20), (65, 44))

bands = None
if globals().get("nsdm"):
    bands = (nsdm, psdm, margin, row)
for line in open(jobs):
    f = line.rstrip("\n").split("\t")      # tab-separated: a path may hold spaces
    if len(f) != 4:
        continue
    try:
        compare(f[0], f[1], f[2], f[3], bands)
    except Bad as e:
        print("GX_ERR %s" % e)
print("GX_DONE")
