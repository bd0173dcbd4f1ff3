# xor-kit: no plumbrow cell may be a copy of a kit cell.
# For every plumbrow cell, XOR its drawn diffusion (65/20 with tap 65/44 merged in), poly (66/20)
# and met1 (68/20), flattened over its whole subtree, against every cell of sky130_fd_sc_hs and
# sky130_fd_sc_hd that has the same width: both at the origin as drawn (R0) and mirrored within the
# width (MY: x -> W - x).  The XOR area of a pair is the sum of the three layer XOR areas in the
# better of the two orientations.  A pair whose XOR area is below THRESHOLD (zero included) FAILs.
#   klayout -b -r flow/xor_kit.py [-rd lib=build/lib] [-rd cells="plumbrow__inv_1 ..."]
#                                  [-rd gds="a/x.gds b/y.gds"] [-rd out=build/xor/report.txt]
#                                  [-rd kits=hs,hd]
# lib/cells: the cell <c> is lib/<c>/<c>.gds with its width from lib/<c>/<c>.lef (SIZE of MACRO <c>);
#   without cells= every folder of lib holding <c>/<c>.gds is checked.
# gds: explicit GDS files instead; the cell is the file's base name, its LEF the file beside it
#   with the suffix .lef (a planted copy writes a minimal LEF: MACRO <c> ... SIZE w BY h).
# Kits, read once per run: hs  $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds, widths from
#   $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef;  hd  $PDK_ROOT/sky130A/libs.ref/
#   sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds, widths from every LEF in .../sky130_fd_sc_hd/lef/ (the GDS
#   also holds the sky130_ef_sc_hd cells; one of them, ef fill_2, has no LEF macro and takes its width
#   from its areaid.standardc 81/4 box).
# Report (one line per cell, then "xor-kit: N cells, M FAIL") to out; it holds no time and no path.
# The last line printed is always the sentinel "XOR_KIT_END status=S" (S: 0 clean, 1 a FAIL,
# 2 bad input); KLayout's own exit status does not say whether the script reached its end, so the
# caller (flow/xor.mk) reads S.  Bad input (a missing or unreadable GDS/LEF, an unknown cell, an
# unknown kit) is one line "xor-kit: error: ..." on stderr naming the file, and status 2.
import os
import re
import sys
import time

import klayout.db as db

DBU = 0.001            # um; every area below is computed in this unit (both kits and plumbrow use it)

# THRESHOLD: a pair of cells whose XOR area is below 0.2 um2 FAILs.
# What a copy with a trivial edit leaves: one shape moved by one grid step (0.005 um) across an edge
# of length L leaves 2 * 0.005 * L (the strip it left plus the strip it now covers); a shape grown by
# one step on one edge leaves 0.005 * L.  The longest edge in a kit cell is its width (a rail, a
# strap) or its height (3.33 um hs, 2.72 um hd); the widest kit cell is 18.24 um (hs; hd 16.56 um),
# so one shape of any kit cell nudged by one grid step leaves at most 2 * 0.005 * 18.24 = 0.1824 um2,
# below 0.2.  In a 3.33 um row the same threshold catches a full-height shape nudged by up to 6 steps,
# or up to 6 such shapes nudged by one step each.  The threshold is an absolute area: a cell whose
# whole drawing on these three layers differs from a kit cell by less than 0.2 um2 FAILs however it
# was made (a rails-only filler, a tap with two small tap squares); reports/xor_kit.txt says which.
THRESHOLD_UM2 = 0.2
THRESHOLD = int(round(THRESHOLD_UM2 / (DBU * DBU)))     # in DBU^2

LAYERS = (("diff", ((65, 20), (65, 44))), ("poly", ((66, 20),)), ("met1", ((68, 20),)))

SENTINEL = "XOR_KIT_END status=%d"
KITNAMES = []


class BadInput(Exception):
    pass


def arg(name, default=""):
    v = globals().get(name)
    return default if v is None else str(v)


def env_path(var, rest):
    root = os.environ.get(var, "")
    if not root:
        raise BadInput("$%s is not set (needed for %s)" % (var, "$" + var + "/" + rest))
    return os.path.join(root, rest)


def kit_specs(names):
    specs = []
    for k in names:
        if k == "hs":
            specs.append(("sky130_fd_sc_hs",
                          env_path("FLOW_HOME", "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"),
                          [env_path("FLOW_HOME", "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef")]))
        elif k == "hd":
            lefdir = env_path("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/lef")
            lefs = sorted(os.path.join(lefdir, f) for f in os.listdir(lefdir) if f.endswith(".lef")) \
                if os.path.isdir(lefdir) else []
            if not lefs:
                raise BadInput("no LEF in %s" % lefdir)
            specs.append(("sky130_fd_sc_hd",
                          env_path("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
                          lefs))
        else:
            raise BadInput("unknown kit '%s' (kits are hs, hd)" % k)
    return specs


def read_lef_sizes(path):
    """{macro: width in DBU} from the SIZE lines of a LEF file."""
    if not os.path.isfile(path):
        raise BadInput("missing LEF %s" % path)
    sizes = {}
    macro = None
    try:
        with open(path) as fh:
            for line in fh:
                m = re.match(r"\s*MACRO\s+(\S+)", line)
                if m:
                    macro = m.group(1)
                    continue
                m = re.match(r"\s*SIZE\s+([-0-9.eE+]+)\s+BY\s+([-0-9.eE+]+)", line)
                if m and macro is not None:
                    sizes[macro] = int(round(float(m.group(1)) / DBU))
                elif re.match(r"\s*END\s+%s\s*$" % re.escape(macro or "\x00"), line):
                    macro = None
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise BadInput("cannot read LEF %s: %s" % (path, e))
    return sizes


def read_gds(path):
    if not os.path.isfile(path):
        raise BadInput("missing GDS %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:       # KLayout raises RuntimeError for a corrupt stream
        raise BadInput("cannot read GDS %s: %s" % (path, str(e).splitlines()[0] if str(e) else "read error"))
    return ly


def cell_regions(ly, cell):
    """[Region per LAYERS entry] of cell flattened over its subtree, merged, in DBU."""
    mag = ly.dbu / DBU
    t = db.ICplxTrans(mag) if abs(mag - 1.0) > 1e-9 else None
    out = []
    for _, gl in LAYERS:
        r = db.Region()
        for (l, d) in gl:
            li = ly.find_layer(l, d)
            if li is None:
                continue
            it = cell.begin_shapes_rec(li)
            r += db.Region(it, t) if t is not None else db.Region(it)
        out.append(r.merged())
    return out


def mirrored(regs, w):
    t = db.Trans(db.Trans.M90, w, 0)        # x -> w - x
    return [r.transformed(t) for r in regs]


def um(w):
    return "%.3f" % (w * DBU)


def um2(a):
    return "%.4f" % (a * DBU * DBU)


def load_plumbrow():
    gds = arg("gds").split()
    cells = arg("cells").split()
    lib = arg("lib", "build/lib")
    if gds and cells:
        raise BadInput("give gds= or cells=, not both")
    items = []        # (cell, gds path, lef path)
    if gds:
        for g in gds:
            c = os.path.basename(g)
            c = c[:-4] if c.endswith(".gds") else c
            items.append((c, g, os.path.splitext(g)[0] + ".lef"))
    else:
        if not cells:
            if not os.path.isdir(lib):
                raise BadInput("missing library folder %s" % lib)
            cells = sorted(c for c in os.listdir(lib)
                           if os.path.isfile(os.path.join(lib, c, c + ".gds")))
            if not cells:
                raise BadInput("no <cell>/<cell>.gds in %s" % lib)
        for c in cells:
            g = os.path.join(lib, c, c + ".gds")
            if not os.path.isfile(g):
                raise BadInput("unknown cell '%s': missing GDS %s" % (c, g))
            items.append((c, g, os.path.join(lib, c, c + ".lef")))
    out = []
    for c, g, lef in items:
        ly = read_gds(g)
        cell = ly.cell(c)
        if cell is None:
            raise BadInput("GDS %s holds no cell %s" % (g, c))
        sizes = read_lef_sizes(lef)
        if c not in sizes:
            raise BadInput("LEF %s has no SIZE for MACRO %s" % (lef, c))
        out.append((c, sizes[c], cell_regions(ly, cell)))
    return out


def load_kits(widths):
    """[(kit cell, width, regions)] for the kit cells whose width is one of widths; and the count read."""
    names = arg("kits", "hs,hd").replace(",", " ").split()
    kits = []
    nread = 0
    for libname, gds, lefs in kit_specs(names):
        KITNAMES.append(libname)
        sizes = {}
        for lef in lefs:
            sizes.update(read_lef_sizes(lef))
        ly = read_gds(gds)
        sc = ly.find_layer(81, 4)
        for cell in ly.each_cell():
            nread += 1
            w = sizes.get(cell.name)
            if w is None and sc is not None:
                bb = db.Region(cell.begin_shapes_rec(sc)).bbox()
                if not bb.empty():
                    w = int(round(bb.width() * ly.dbu / DBU))
            if w is None:
                print("xor-kit: note: %s has no LEF SIZE and no 81/4 box, not compared" % cell.name)
                continue
            if w in widths:
                kits.append((cell.name, w, cell_regions(ly, cell)))
    return kits, nread


def compare(regs, w, kits):
    """[(total, name, orient, per-layer areas)] for every kit cell of width w, best orientation each."""
    res = []
    for name, kw, kregs in kits:
        if kw != w:
            continue
        best = None
        for orient, kr in (("R0", kregs), ("MY", mirrored(kregs, w))):
            areas = [(a ^ b).area() for a, b in zip(regs, kr)]
            if best is None or sum(areas) < best[0]:      # a tie keeps R0
                best = (sum(areas), name, orient, areas)
        res.append(best)
    res.sort(key=lambda x: (x[0], x[1]))
    return res


def main():
    t0 = time.time()
    out = arg("out", "build/xor/report.txt")
    cells = load_plumbrow()
    kits, nread = load_kits(set(w for _, w, _ in cells))
    lines = ["# XOR of diff (65/20 + 65/44), poly (66/20), met1 (68/20), flattened, against every %s cell of"
             " the same width, as drawn (R0) and mirrored (MY: x -> W - x); FAIL below %s um2 (one shape of"
             " the widest kit cell, 18.24 um, nudged by one 0.005 um grid step leaves 0.1824 um2)"
             % ("/".join(KITNAMES), um2(THRESHOLD))]
    nfail = 0
    for c, w, regs in cells:
        res = compare(regs, w, kits)
        if not res:
            lines.append("PASS %s: no kit cell of width %s" % (c, um(w)))
            continue
        tot, name, orient, areas = res[0]
        per = ", ".join("%s %s" % (n, um2(a)) for (n, _), a in zip(LAYERS, areas))
        below = [r for r in res if r[0] < THRESHOLD]
        if below:
            nfail += 1
            more = ""
            if len(below) > 1:
                more = "; also below: " + ", ".join("%s %s %s" % (r[1], r[2], um2(r[0])) for r in below[1:])
            what = "equal to" if tot == 0 else "near copy of"
            lines.append("FAIL %s: width %s, %s %s (%s): XOR %s um2 (%s) below %s um2%s"
                         % (c, um(w), what, name, orient, um2(tot), per, um2(THRESHOLD), more))
        else:
            lines.append("PASS %s: width %s, nearest of %d kit cells %s (%s): XOR %s um2 (%s)"
                         % (c, um(w), len(res), name, orient, um2(tot), per))
    lines.append("xor-kit: %d cells, %d FAIL" % (len(cells), nfail))
    d = os.path.dirname(out)
    try:
        if d:
            os.makedirs(d, exist_ok=True)
        with open(out, "w") as fh:
            fh.write("\n".join(lines) + "\n")
    except OSError as e:
        raise BadInput("cannot write report %s: %s" % (out, e.strerror))
    for l in lines:
        print(l)
    print("xor-kit: %d kit cells read, %d of a plumbrow width; runtime %.1f s"
          % (nread, len(kits), time.time() - t0))
    return 1 if nfail else 0


try:
    status = main()
except BadInput as e:
    sys.stderr.write("xor-kit: error: %s\n" % e)
    sys.stderr.flush()
    status = 2
sys.stdout.flush()
print(SENTINEL % status)
sys.stdout.flush()
sys.exit(status)
