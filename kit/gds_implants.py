# Replace Magic's per-cell implants (nsdm 93/44, psdm 94/20) in a cell GDS with the template's
# edge-to-edge implant bands, so that abutting cells share one implant region.
# Taps (65/44) get the opposite implant over the tap diffusion grown by the margin, full width.
# A double-height cell (boundary two rows high) gets the bands of each row, the upper row's
# mirrored about its bottom edge.
# The one implant step of the project: make lib runs it on every cell GDS it writes, and the
# kit's (d) imports implant_bands() to redraw the same bands on the GDS Magic writes from each
# .mag, so that the library GDS can be compared with the layout exactly.
#   klayout -b -r kit/gds_implants.py -rd gds="A.gds B.gds ..." -rd nsdm=y0,y1 -rd psdm=y0,y1 -rd margin=0.13 -rd row=3.33
# Prints IMPLANT_OK <file> per file rewritten, IMPLANT_ERROR <file>: <why> otherwise.
import sys
import klayout.db as db

NSDM = (93, 44)
PSDM = (94, 20)
BOUNDARY = (235, 4)      # Magic writes the cell boundary (FIXED_BBOX) on 235/4
NWELL = (64, 20)
TAP = (65, 44)


def implant_bands(ly, top, nsdm, psdm, margin, row):
    """Redraw nsdm/psdm of cell top (flat) in layout ly as the template's bands.
    nsdm, psdm: "y0,y1" in um inside one row; margin, row: um (text or number).
    Returns "" when done, else why not."""
    dbu = ly.dbu
    def um(v): return int(round(float(v) / dbu))
    def lay(ld): return ly.layer(ld[0], ld[1])
    prb = ly.find_layer(BOUNDARY[0], BOUNDARY[1])
    if prb is None:
        return "no boundary layer %d/%d" % BOUNDARY
    bb = db.Region(top.begin_shapes_rec(prb)).bbox()
    if bb.empty():
        return "no shape on the boundary layer %d/%d" % BOUNDARY
    x0, x1 = bb.left, bb.right
    h = um(row)
    nrows = int(round(bb.height() / float(h)))
    if nrows < 1 or nrows * h != bb.height():
        return "boundary height %g um is not a whole number of %s um rows" % (bb.height() * dbu, row)
    def bands(spec):
        a, b = [um(v) for v in str(spec).split(",")]
        r = db.Region()
        for k in range(nrows):
            # even rows as given; odd rows mirrored within the row (y -> row top - y)
            if k % 2 == 0: r.insert(db.Box(x0, k * h + a, x1, k * h + b))
            else: r.insert(db.Box(x0, (k + 1) * h - b, x1, (k + 1) * h - a))
        return r.merged()
    m = um(margin)
    nw = db.Region(top.begin_shapes_rec(lay(NWELL)))
    tap = db.Region(top.begin_shapes_rec(lay(TAP)))
    ntap = tap & nw
    ptap = tap - nw
    def band(r):
        out = db.Region()
        for p in r.merged().each():
            b = p.bbox()
            out.insert(db.Box(x0, b.bottom - m, x1, b.top + m))
        return out
    pt = band(ptap); nt = band(ntap)
    nsd = (bands(nsdm) - pt) + nt
    psd = (bands(psdm) - nt) + pt
    for ld, r in ((NSDM, nsd - pt), (PSDM, psd - nt)):
        li = lay(ld)
        top.shapes(li).clear()
        top.shapes(li).insert(r.merged())
    return ""


def fix(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        print("IMPLANT_ERROR %s: %s" % (path, str(e).splitlines()[0]))
        return False
    why = implant_bands(ly, ly.top_cell(), nsdm, psdm, margin, row)
    if why:
        print("IMPLANT_ERROR %s: %s" % (path, why))
        return False
    ly.write(path)
    print("IMPLANT_OK %s" % path)
    return True


# run as a script (klayout -b -r ... -rd gds=...); imported by kit/gds_xor.py it only defines the above
if __name__ == "__main__":
    bad = [g for g in gds.split() if not fix(g)]
    sys.exit(1 if bad else 0)
