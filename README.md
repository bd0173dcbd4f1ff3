# plumbrow

A Tcl QA kit for SKY130 standard-cell libraries on the 3.33 um row (site `unit` 0.48 um,
met1 pitch 0.37 um: the row of sky130_fd_sc_hs), and a radiation-hardened storage
library that the kit checks.

## Two commands on a fresh machine
```
make        # build every cell from source (Magic Tcl layout, xschem netlist) and run the kit on the library
make test   # the tests: every planted fault in tests/cases caught, passing counterparts pass, unit tests
```
`make test` ends with a time table, the unmet list (every row of the brief, spec/brief.tcl,
not yet met: docs/testing.md) and `N passed, N failed`.
Both need the machine's EDA tools on PATH (magic, netgen, xschem, klayout, openroad, sta,
ngspice, yosys) and `$PDK_ROOT` (holding sky130A) and `$FLOW_HOME` (OpenROAD-flow-scripts/flow)
set; `make tools` says which is missing.  Nothing is downloaded.

`make` ends with the library report `reports/plumbrow_hs.txt` (a copy of
`build/reports/plumbrow_hs/library.txt`; one report per cell beside it).

## The kit
```
kit/plumbrow check -template template/plumbrow_hs.tcl -lib build/lib [-out DIR] [-only a,b,...] [-liberty F.lib,...] [cell ...]
```
`-lib DIR` holds one folder per cell with its views `<cell>.mag`, `.lef`, `.gds`, `.spice`
(schematic netlist), `.sch`, `.v`; the Liberty files are the template's `liberty` (or `-liberty`).
Every row number comes from the template file.
Exit status: 0 clean, 1 violations, 2 bad input (one line on stderr naming the file).

| key | invariant | how |
|---|---|---|
| a | width in whole sites, height one row (two on the template's double-height site), shapes on the 0.005 um grid; met1 and li1 rails of the template's width at its y, edge to edge, labelled; the layout's nwell at the template's `nwell_y` over the whole cell (a.well) | Tcl .mag and LEF readers |
| b | abutment: each cell with itself, its mirror and every other cell, DRC clean, an error blamed on the cell whose own shape breaks the rule; taps at the template spacing, the tap cell holding the template's contacts on its rails, no other cell holding a tap (tapless); nwell continuous across every join | Magic `drc(full)` on a walk that places every pair of cell edges once, cut into shards of three rail-sharing rows (at most 400 um of the walk each), `PLUMBROW_JOBS` (default 2) Magic runs at once; double-height cells in a band of their own beside every one-row cell, in both rows |
| c | LEF pins inside a labelled layout shape of the same net and layer; every signal pin's PORT shapes on the template's `pin_layers` (c.layer); LEF DIRECTION as the schematic's port kind and USE as the template; an OpenROAD access point on a track (li1 pins: li1 x and met1 y; a pin on a layer above: its own layer's track or the next layer's) | Tcl + one OpenROAD run |
| d | LEF SIZE and OBS equal the layout; the cell GDS equals the layout (every layer and label, after the template's implant bands), and its nwell, nsdm and psdm edges lie at the template's y (d.implant); the LEF's ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs equal the layout's gate and diffusion area on the pin's net (d.antenna) | Tcl LEF reader, exact rectangle XOR; Magic `gds write` of each .mag, KLayout XOR; Magic extraction of each .mag for the antenna areas |
| e | LVS: the layout extraction against the xschem netlist at the PDK setup's tolerance, a size difference named by device; the extracted and the schematic .subckt list their ports in one order, the template's `port_order` (e.order) | Magic + netgen |
| p | one port list in every view: the schematic's pins, the layout's port labels, the LEF pins, every Liberty file's pin/pg_pin groups and the Verilog model name the same ports, with one direction and one use (layout, LEF, Liberty pg_type, template pin_use); Liberty functions only on outputs, every output of a timed cell with one | Tcl readers (.sch, .mag, LEF, Liberty, Verilog); Liberty from the template's `liberty` or `-liberty` |
| f | every storage loop declared (hardened cells: their vulnerable pairs; others: unhardened); each declared node label on the net LVS matches to that node; declared pairs' drain diffusions at least the template floor apart | Magic + netgen |
| k | the PDK KLayout deck `sky130A_mr.drc` (feol, beol, offgrid) on the abutment array; a marker blamed on the cell that holds it, none dropped | KLayout |

Magic, netgen, xschem and KLayout exit 0 when a check fails: the kit reads their output and
requires a sentinel line showing each script ran to its end.

### Another library (example: sky130_fd_sc_hd from the PDK)
```
make foreign                      # stages $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd into build/foreign/
                                  # (.mag linked in place, .lef/.spice cut per cell) and runs (a)-(e), (p)
make foreign FOREIGN_LIB=<name> FOREIGN_TEMPLATE=template/<name>.tcl FOREIGN_JOBS=4
make foreign FOREIGN_CELLS="<cells>" FOREIGN=<folder>   # the same recipe on a sample of cells
```
On a sample the target stages the named cells and the template's tap cell and the kit checks the
named cells only; it first empties its output folder.  A name that is in none of the library's
sources is refused (exit 2).  A kit exit 1 (findings) ends the target normally; a kit exit 2, or
a kit.log without the kit's closing summary line, fails it.  tests/cases/foreign_hd_make runs it
on 7 hd cells in make test and requires `plumbrow: 7 cells, ... (14 of them checks not run)`: hd
ships no schematic or Verilog model per cell, so neither c.dir nor (p)'s schematic view can run on any of them (planted:
foreign_make_kit_silent, a copy of the make file whose kit call prints nothing; stage_unknown_cell).
Write a row template for the library (see template/sky130_fd_sc_hd.tcl): row height, site name and
width, tracks from its ORFS platform make_tracks.tcl, tech LEF, tap cell, nwell band, devices of its
SPICE netlists, and for a large library the abutment reaches abut_reach / abut_reach_touching (per
Magic type, half the largest rule distance) that let (b) cover every pair by edge classes.  Nothing
row-specific is in the kit.  A view missing for a cell is a check not run: counted as a violation of that cell, and the rest is
checked.  Findings on sky130_fd_sc_hd, read in the records: reports/sky130_fd_sc_hd.txt.

## Layout
Cells are drawn by Magic Tcl: `cells/<cell>/<cell>.mag.tcl` calls the primitives in
`gen/cellgen.tcl`.  A double-height cell (plumbrow__tpdiceff_1) draws its upper row in row
coordinates after `cg::row 1` and closes with `cg::finish <sites> 1 1 2`.  The schematic `cells/<cell>/<cell>.sch` is the source of truth; the
Verilog model and the LEF written from the layout sit beside it.  Design documentation is
in docs/ (index: docs/README.md): docs/row.md for the row geometry and the reasons behind its
numbers, docs/layout.md for the generators and double-height cells, docs/storage.md for the
storage cells, docs/characterization.md, docs/extraction.md and docs/block.md for the flow,
docs/kit.md for the kit's rules in detail, docs/testing.md for the tests, docs/limits.md for
known limits.
