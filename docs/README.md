# plumbrow design documentation

| page | what it covers |
|---|---|
| [row.md](row.md) | the 3.33 um row: vertical and horizontal plan and the reasons for its numbers, row-cell devices, implants, tap |
| [layout.md](layout.md) | how cells are drawn: gen/cellgen.tcl, gen/stdgen.tcl, gen/handgen.tcl; double-height cells; LEF pins |
| [storage.md](storage.md) | the storage cells: circuits, vulnerable node pairs, hardening floor, simulation, the TPDICE layouts |
| [extraction.md](extraction.md) | the one R+C extraction and why it is made repeatable |
| [characterization.md](characterization.md) | the Liberty: decks, job pool, ngspice set-up, checks, run time |
| [block.md](block.md) | the routed block, its platform and its signoff |
| [kit.md](kit.md) | kit rules beyond the README: double-height cells, abutment arrays, blame, pin access |
| [limits.md](limits.md) | known limits and open findings |
| [testing.md](testing.md) | make test, its stages and cases; the unmet list (spec/brief.tcl) and make release; CI on a new machine |

## Repository map
| path | holds |
|---|---|
| `template/` | row templates: `plumbrow_hs.tcl` (every row number the kit checks), `sky130_fd_sc_hd.tcl` for the kit on hd |
| `cells/<cell>/` | one folder per cell: `<cell>.sch` (xschem, the source of truth), `<cell>.mag.tcl` (Magic Tcl that draws the layout), `<cell>.v` (Verilog model; each repeats the power-pin header, one view per folder), `<cell>.lef` (written from the layout, committed) |
| `gen/` | drawing primitives and generators (layout.md) |
| `flow/` | build scripts (schematics, netlists, layout, implants, R+C extraction, .spiceinit, staging of a foreign library) and the make fragments `sim.mk`, `meas.mk`, `block.mk`, `foreign.mk` |
| `kit/` | the QA kit: `kit/plumbrow` (entry), one Tcl file per invariant |
| `char/`, `lib/` | characterization and its checks (characterization.md); the committed Liberty files |
| `sim/`, `meas/` | storage-cell benches (`make recovery`, `make spread`, `sim/swing.tcl`), post-extraction measurements (`make measure`, `make floor-cost`) and the storage-core transistor counter (`meas/tcount.tcl`, its table in reports/spread.txt) |
| `block/`, `platform/plumbrow_hs/` | the routed block and its ORFS platform (block.md) |
| `reports/` | committed reports: `plumbrow_hs.txt` (kit on the library), `sky130_fd_sc_hd.txt` (kit on hd, its findings read in the records), `block.txt`, `spread.txt`, `storage_measure.txt`, `floor_cost.txt`, `vs_hs.txt` (figures against sky130_fd_sc_hs), `xor_kit.txt` (no cell equal to a kit cell) |
| `spec/` | the brief (`brief.tcl`, one row per promised item) and the unmet list (`unmet.tcl`); `storage.tcl`, the limits of the storage benches of sim/swing.tcl as named figures |
| `tests/` | `tests/run.tcl`, the cases in `tests/cases/` (planted faults and passing counterparts), unit tests (`tests/unit_*.tcl`) |
| `.ci/run` | CI: installs what the machine lacks, checks every tool, runs `make test` |
| `build/` | everything generated (git-ignored); `build/lib/<cell>/` is the staged library the kit reads |
