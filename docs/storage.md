# Storage cells: circuits, vulnerable node pairs, hardening floor

Sources (the papers the project keeps with its references):
- [SET] D. R. Blum, J. G. Delgado-Frias, "Schemes for eliminating transient-width clock
  overhead from SET-tolerant memory-based systems", IEEE TNS 53(3), 2006: the
  SET-tolerant DICE (Fig. 3), the fully-differential DICE (Fig. 5, Table I recovery
  table), TPDICE (Figs. 6, 7) and the transistor counts (Table IV: 12 / 16 / 24).
- [MBU] D. R. Blum, J. G. Delgado-Frias, "Hardened by design techniques for implementing
  multiple-bit upset tolerant static memories": "mutually vulnerable nodes", node spacing.
- The DICE core itself: T. Calin, M. Nicolaidis, R. Velazco, IEEE TNS 43(6), 1996, as cited in [SET].

The figures of the papers are not in the text copies, so the circuits below were
rebuilt from the text and the tables and then checked by simulation (section 4).

## 1. Cells

All cells: sky130_fd_pr nfet_01v8 / pfet_01v8, L = 0.15, nf = 1; nMOS body VNB, pMOS
body VPB; port order inputs, VGND VNB VPB VPWR, outputs (as the row cells).
The schematics are the source of truth (`cells/<cell>/<cell>.sch`).

| cell | pins | storage nodes | transistors: cell | core | Table IV memory |
|---|---|---|---|---|---|
| dlatch_1 | D GATE -> Q | M, MB | 12 | 8 | - |
| dff_1 | D CLK -> Q | M MB (master), S SB (slave) | 20 | 16 | - |
| dice_1 | D GATE -> Q | X0 X1 X2 X3 | 20 | 12 | - |
| setdice_1 | DA DB GATEA GATEB -> QA QB | X0 X1 X2 X3 | 30 | 14 | 12 |
| diffdice_1 | D0..D3 GATE0..GATE3 -> Q0..Q3 | X0 X1 X2 X3 | 40 | 16 | 16 |
| tpdice_1 | DA DB DC GATEA GATEB GATEC -> QA QB QC | n0..n5 | 54 | 24 | 24 |
| tpdiceff_1 | DA DB DC CLKA CLKB CLKC -> QA QB QC | m0..m5 (master), s0..s5 (slave) | 90 | 48 | 2 x 24 |
| maj3_1 | A B C -> X | - | 12 | - | - |

The transistor counts are meas/tcount.tcl's, as `make spread` wrote them into reports/spread.txt
(the run of commit 37ab760, section 4); maj3_1, which stores nothing, is not counted there (its 12 is the T
column of reports/storage_measure.txt).  The counter reads each cell's schematic netlist
(build/lib/<cell>/<cell>.spice, xschem) and its declarations.  Storage nodes: the nodes the
vulnerable pairs name (section 2) and the feedback nets of the storage loops the kit's (f) finds
(so dlatch_1 and dff_1, which declare themselves unhardened, are counted from their loops).
Core: every transistor with its source or drain on a storage node, and every transistor in series
with one through an inner stack node (a net that is no storage node, supply or port, gates nothing
and reaches no third source or drain: the clocked keepers' second device, setdice_1's
enable-gated pull-down).  A transistor that only reads a storage node on its gate (an output
inverter, a master-to-slave inverter) and the drivers of the write lines are outside the core.
Table IV of [SET] (section VII, circuit complexity) counts the memory of each approach the same
way: the DICE or TPDICE ring and the transmission gates that write its nodes; TMR's 18 memory
and 36 voting transistors have no cell here.  setdice_1's core is Table IV's 12 plus the 2
series nMOS described below; the other cores equal it (tpdiceff_1: two latches of 24).
The transistors beyond the core are the input buffers, enable inverters and output inverters
that a standard cell needs (the paper counts them in its test bench, Fig. 13, not in the latch).
The case storage_transistor_counts counts again from build/lib in make test and compares every
count with reports/spread.txt and with the Table IV figures it states (planted:
tcount_core_removed, diffdice_1 without one transmission-gate nMOS, 15 against 16;
tcount_core_added, tpdice_1 with a second pull-down of n0, 25 against 24).

**dlatch_1** (transparent while GATE = 1): GATE -> inverter -> GN; transmission gate
D -> M (on while GATE = 1); M -> inverter -> MB; clocked inverter MB -> M (keeper, on
while GATE = 0); Q = inverter(MB).  The keeper is off while the latch is transparent,
so D never fights it.  **dff_1**: one clock inverter CLK -> CN; master = the same latch
transparent while CLK = 0 (M, MB), slave transparent while CLK = 1 written from MB
(S = !D, SB), Q = inverter(S).  Minimal static clocked-inverter style.

**DICE ring** (Calin): node Xi is pulled up by a pMOS gated by X(i-1) and pulled down
by an nMOS gated by X(i+1).  X0, X2 hold one value, X1, X3 the other.

**dice_1**: DICE ring; nMOS pass transistors (gate GATE) write X0, X2 from the write
line DP and X1, X3 from the write line DN; Q = inverter(X1).  Writing all four nodes lets
the strong nMOS 0 do the write: the line at 0 pulls its two nodes down against core pMOS
(0.42) and the ring completes the other two.  The line at 1 cannot win: through the nMOS
access devices it is held near 0.35 V by the two core nMOS (0.42) of the nodes it writes.
So each write line has its own driver and drives no gate: DN = inverter(D) (0.74 / 1.00),
DP = inverter(DI) (0.74 / 1.00), DI = inverter(D) (internal size, 0.42 / 0.64, gates only).
With DP taken from DN (a chain D -> DN -> DP), DN at 0.35 V keeps DP from falling while
writing 1 -> 0, and the cell cannot be written 1 -> 0 at any corner (tt ss ff sf fs,
schematic and R+C).  A bench that takes the stored state from the DC operating point does
not see this; sim/recovery.tcl writes the state by a real transition.  The separate drivers
cost 2 T (20 instead of 18) and 2.88 um (37 sites instead of 31).
Writes 1 -> 0 and 0 -> 1 measured (R+C extraction, inv_1-size drivers, GATE rise to Q at
0.9 V, Q loaded by one inv_1): tt 300 / 215 ps, ss 366 / 256, ff 247 / 180, sf 291 / 192,
fs 319 / 241 ps.

**setdice_1** (basic SET-tolerant DICE): path A writes X0 from DA through a
transmission gate enabled by GATEA, path B writes X2 from DB through a TG enabled by
GATEB.  One path alone disturbs one node, which the DICE restores; the cell changes
only when both paths agree, i.e. it pauses while an SET is on one path, as the paper
says.  Why one node per path: in a 4-node DICE every pair of nodes flips the cell in
one of the two states (simulated, section 4), so a path that wrote an adjacent pair
could write the cell alone.  Deviation from the paper's 12 T: writing a 1 through a
TG against the written node's core nMOS failed (X0 stuck at 0.44 V with an inv_1-size
driver), so the pull-down of X0 (X2) is in series with an nMOS gated by the complement
of its own path's enable (GNA, GNB): +2 T.  An SET on GATEA alone still touches only X0.
QA = inverter(X1), QB = inverter(X3): two independent outputs for the next
two-path stage.

**diffdice_1** (fully-differential DICE): four data lines carry the four node values,
D0 = D2 = data, D1 = D3 = its complement; path i: Di -> inverter -> TG (enable GATEi,
own local enable inverter) -> Xi, so Xi = !Di, and Qi = inverter(Xi) carries Di's value.
Every node is written and read by its own path, so the transient pattern of a source
cell reaches the destination cell unchanged, which is what makes the bypass work (paper,
section V).  Four independent enables, as the paper requires.

**tpdice_1** (triple-path DICE): a six-node ring n0..n5 (DICE extended to six nodes).
True nodes n0, n2, n4 (Va, Vb, Vc), complement nodes n3, n5, n1 (/Va, /Vb, /Vc).  Each
path drives two opposite, non-adjacent nodes (deadlock avoidance, paper section VI.A):
A: DA -> n0 and !DA -> n3; B: DB -> n2, !DB -> n5; C: DC -> n4, !DC -> n1; each through
TGs enabled by its own GATEx (local enable inverter) and fed by its own data buffer
("inverters are used to produce the complementary signals"): Dx -> DxN (write line of the
complement node) and Dx -> DxI -> DxP (write line of the true node); each write line has a
driver of its own and drives no gate (a shared chain Dx -> DxN -> DxP fails writes of 0 at
sf, the write-line contention of dice_1): 3 inverters per path.  A lighter 42 T variant that
writes the true node from the pin directly (one inverter per path) deadlocks at sf in the
schematic bench: the pin's level sags through the TG, so the in-cell inverter making the
complement line never switches, and the complement nodes stay up and hold the true nodes
down.  Outputs QA = inverter(n3), QB = inverter(n5), QC = inverter(n1): one per
path, so a strike alters at most one output (paper: "only one output (out of three) is
altered").  Six TGs = 12 T + ring 12 T = the paper's 24 T (Fig. 6 version).

**tpdiceff_1**: TPDICE master (m0..m5, transparent while CLKx = 0) and TPDICE slave
(s0..s5, transparent while CLKx = 1); three clock paths with one inverter each; the
slave paths are written from the master nodes through inverters (slave path A from
m3 / m0, B from m5 / m2, C from m1 / m4), so a slave write never loads a master storage
node and each path stays independent.  The paper shows no flip-flop; this is the
master-slave pair of its latch.

**maj3_1**: mirror majority gate (10 T, XN = !(AB + BC + CA)) + output inverter.  For
voting the three outputs of a TPDICE stage back to one signal where the path ends.

### Pins of the multi-path cells
The multi-path cells expose the duplicated inputs (DA DB ..., GATEA GATEB ...) and
outputs (QA QB ...), they do not derive them from one D and GATE.  The hardening
against SETs comes from independent paths: an SET in the upstream logic or clock tree
must reach only one path.  A cell that split one D pin internally would let every SET
on that pin reach all paths, and would only protect against SETs in its own few
inverters.  A user who wants SEU hardening only ties the inputs together (DA = DB = DC,
GATEA = GATEB = GATEC); a user who wants SET hardening keeps two/three/four copies of
the logic and clock and votes at the end with maj3_1.  The complements the paths need
(!D, !GATE) are made inside the cell per path, as the paper does.

### Sizes (um)
| devices | nMOS W | pMOS W | why |
|---|---|---|---|
| storage core (DICE rings, latch keepers) | 0.42 | 0.42 | small: easy to write; equal W makes the nMOS the stronger side (mobility), which is what the DICE recovery needs: in the conflict at a disturbed node the nMOS side decides, as in the paper's recovery table |
| access nMOS / transmission gates | 0.74 | 1.00 | must overdrive the core keepers (0.42) |
| data-path buffers (two inverters per path) | 0.74 | 1.00 | drive the access devices against the core |
| internal inverters (enable complements, master -> slave, dice_1 DI) | 0.42 | 0.64 | light loads; pMOS 1.5 x for roughly balanced edges |
| output inverters | 0.74 | 1.00 | drive 1, like inv_1 |
All within the specification's ranges (nfet 0.42-0.74, pfet 0.42-1.0, L 0.15); nfet_01v8_lvt not used.

## 2. Vulnerable pairs: declaration

Each hardened cell declares its mutually vulnerable storage-node pairs in its schematic
as one xschem text element (xschem keeps `T` texts through load/save and ignores them
when netlisting):

    T {plumbrow_vulnerable_pairs=X0 X2, X1 X3} -400 -520 0 0 0.3 0.3 {}

Grammar: the line starts with `T {plumbrow_vulnerable_pairs=`; pairs are separated by
commas, each pair is two net names of the schematic.  The kit reads it with the regexp
`^T \{plumbrow_vulnerable_pairs=([^\}]*)\}` (per line); a malformed entry or a name
that is no net of the schematic is a bad-input error.  dlatch_1 and dff_1 are not
hardened (any single node flips them) and declare so:

    T {plumbrow_storage=unhardened} -400 -520 0 0 0.3 0.3 {}

The kit finds every storage loop in a schematic netlist (docs/kit.md, (f)): a cell with a
loop and neither declaration fails, and so does a cell of the template's `hardened_cells`
without its pairs.  maj3_1 holds no loop and declares nothing.  flow/sch_storage_gen.tcl
writes both kinds of declaration.

| cell | declared pairs |
|---|---|
| dice_1, setdice_1, diffdice_1 | X0 X2, X1 X3 |
| tpdice_1 | n0 n2, n0 n4, n2 n4, n1 n3, n1 n5, n3 n5 |
| tpdiceff_1 | the same six pairs in the master (m) and in the slave (s) |

How they were derived: a particle pulls a node at 1 down through an nMOS drain and a node
at 0 up through a pMOS drain; charge sharing acts between drains of one type (one well),
so one particle can upset two nodes together when both hold the same value.  Those
same-value pairs are the ones the DICE literature calls sensitive pairs (and the ones
the paper's recovery table does not list as recoverable).  The bench (section 4) forces
every single node and every pair to the opposite rail and confirms: no single node
flips any hardened cell; every same-value pair flips it.  Pairs holding opposite values
(one n-drain and one p-drain, across the well edge) also flip the cell in one of the two
states when both are forced to the rails - in the DICE every such pair does in one
state, and in TPDICE the path pairs (n0 n3, n2 n5, n4 n1) do in both states; the bench
lists them for information.  They are not declared: hitting them needs a strike that
collects on both sides of the n-well edge at once, which the drain separation check
below does not address.

Pair critical charge (`make measure` at 91a3a44, reports/storage_measure.txt): a DICE recovers from a
strike on any one node, so its single-node critical charge is only ">100" fC.  For every
declared pair (read with the kit's parser, `::inv::f::declared_pairs`) and each stored state
(the value written on D, DA, D0), meas/measure.tcl strikes both nodes of the pair together, after
R+C extraction: the same double-exponential pulse as the single-node Qcrit (tr 5 ps, tf 50 ps,
1.2 ns after the write), the same charge Q on each node, each node pulled toward its opposite rail.
The pair critical charge is the smallest Q per node (the pair collects 2 Q) that upsets the cell:
its latch does not hold the stored value 1.5 ns and 3.3 ns after the pulse, either because every
node flipped or because the latch was left in neither state (suffix n in the report); geometric
bisection over 0.1-100 fC in the same transients as the single-node slots.  ">100" = no upset at
100 fC per node.

By the full-flip criterion (every node opposite) every TPDICE pair would print ">100": the
latch never reaches the opposite state, it locks up instead.  By the upset criterion
tpdice_1's pairs upset at 25.0-42.0 fC per node and tpdiceff_1's at 21.7-40.0 fC (slave
s0+s2, state 1, lowest), every one into neither state: some nodes flipped, others held, and two
of the three outputs can be wrong (n0+n2, state 0: QB and QC), so a downstream majority reads the
wrong value.  This is the lockout the paper describes for two struck nodes (section on TPDICE
deadlock), here for same-polarity pairs struck in the cell's own core, which the paper's path
offsetting does not address.  For comparison the DICE family flips outright: dice_1 16.6-26.3,
setdice_1 18.2-28.2, diffdice_1 23.9-32.4 fC per node; so TPDICE is about as pair-robust as the
DICE cells, not more, and a struck TPDICE needs a rewrite to recover.

## 3. Hardening floor: harden_min_distance = 2.0 um

Value in `template/plumbrow_hs.tcl`.  Source and what it says:
- O. A. Amusan, A. F. Witulski, L. W. Massengill et al., "Charge collection and charge
  sharing in a 130 nm CMOS technology", IEEE TNS 53(6), pp. 3253-3258, Dec. 2006: the
  130 nm study of charge sharing between neighbouring transistors.  The paper itself
  is not at hand; the 2 um figure is taken from Qi et al. (Harbin Institute of
  Technology, "Radiation-hardened memory cell for ultralow power space applications"),
  which cites it as: "As stated in [Amusan 2006], the range of charge sharing is about
  2 um between NMOS (or PMOS) transistors", and spaces its sensitive nodes 1.8 um apart
  ("nears 2 um") on that basis.  So the value is second-hand; it should be checked
  against the primary paper before it is relied on.
- The reference papers do not give a number for 130 nm.  [MBU] says non-grazing strikes
  "typically affect a radius on the order of 10 um or less" (citing Dodd 1994) and its
  interleaved layout in the paper's process keeps 9.2 um between nodes of one latch; that is the
  spacing needed against heavy-ion tracks in general and is not reachable inside one
  3.33 um-row cell.
So 2.0 um is a floor against charge sharing between two drains of one cell, not a
guarantee against multiple-node upsets by heavy ions; interleaving of cells (the [MBU]
approach) would be the next step.

What the check measures: for every declared pair, the shortest edge-to-edge Euclidean
distance between any drain diffusion (ndiff, pdiff and their contacts) of one node and
any of the other, across both diffusion types.  Physically only same-type drains share
charge for a same-value pair, so counting n-to-p distances too is conservative (stricter
than needed).  Restricting it to same-type pairs where the area cost is real would be a change
of the rule, written into the template and this page, not a tolerance.

What the floor costs (`make floor-cost`, reports/floor_cost.txt): for dice_1 and setdice_1
the report compares the library cell with the narrowest column order found without the floor
(meas/nofloor).  diffdice_1, tpdice_1 and tpdiceff_1 have no no-floor variant: their closest
declared pair is already 10.8 / 7.59 / 6.63 um apart (one path per block), so the floor costs
those layouts nothing; whether a narrower layout exists without the floor is not known.

## 4. Simulation

Function and forced upsets (sim/storage_func.tcl):

    tclsh sim/storage_func.tcl ?cell ...?      # from the repo root, after netlisting

Reads the LVS-form schematic netlists `build/lib/<cell>/<cell>.spice`, ngspice with
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, 1.8 V; decks and logs in
`build/storage_sim/`.  Every input is driven through two inverters of inv_1 size (as the
buffers of the paper's Fig. 13) so writes have to win against a real gate.
- func: write/hold sequence (writes of 1 and 0, holds with the data at the opposite
  value), outputs read at the end of each 4 ns slot; maj3_1: all 8 input combinations.
- upset: the cell holds 0 or 1; each node alone and each pair is forced to the opposite
  rail through a 50 ohm switch for 1 ns; outputs read 4 ns after release.  For the
  flip-flops the holding latch is tested (master with CLK high, slave with CLK low).
- SET (multi-path latches): one data path held wrong during a whole write; one enable
  pulsed alone with opposite data.
Netlisting one schematic alone (`make lib` netlists every schematic in one xschem run,
flow/netlist.tcl):

    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        --tcl "set lvs_netlist 1; set top_subckt 1" -o build/lib/<cell> -N <cell>.spice cells/<cell>/<cell>.sch

Recovery and bypass (sim/recovery.tcl): `make recovery` at tt and ss (part of `make test`),
`make spread` at ff, sf, fs, a 50-sample mismatch Monte Carlo and the paper's Table II clock
periods (reports/spread.txt).  Each cell is simulated from its R+C extraction.  The node pairs of
the paper's recovery table are struck together; a case fails when a struck node does not reach
the opposite rail, when a node ends wrong, and when an unstruck node crosses VDD/2 even though
the cell comes back.  The planted tests/cases/tpdice_rewired_layout (one ring gate of tpdice_1
rewired) returns from strike n2+n3 in state 101010 only by a race (margin -0.73 V) and fails;
the library cells keep at least 0.409 V (reports/spread.txt).

sim/recovery.tcl plans its checks before it reads a netlist or starts ngspice: the Table I cases
of every cell, the bypass cases of tpdice_1 and setdice_1 and the Table II periods, times the
corners and Monte Carlo samples (a ring of n nodes gives n Table I cases: each node at 1 struck
with its successor, in both states; another count is a plan fault).  The plan is printed as
`plan:` lines.  Every planned check must come back with exactly one verdict: a planned check
with no verdict is a FAIL line naming it, and so is a verdict that was not planned.  A run that
plans nothing fails (exit 1), and so does a requested test that plans no check (bypass on dice_1
alone); `-mc` without the recovery test is bad input (exit 2); a measurement ngspice did not give
fails its check with "no value from ngspice".  The run ends with `recovery: <n> cells, corners
<c ...>[, Monte Carlo tt_mm <n> samples], tests <t ...>: <n> checks planned, <n> passed, <n>
failed` and `<n> passed, <n> failed`; the failed count includes checks with no result, periods not
measured, plan faults and corners without exactly one ngspice session.  `make recovery` in make test plans 88 checks ((30 recovery cases of the
5 cells + 14 bypass cases) x 2 corners) and the case storage_recovery requires all 88 at both
corners.

Every test of a corner runs in one ngspice session of that corner: the recovery and bypass
circuit (one transient), then the Table II periods (one transient per bisection step, the deck
re-sourced), and for tt_mm every Monte Carlo sample (setseed, mc_source, run).  The sessions run
side by side, at most SIM_JOBS (-jobs) at a time, each a coroutine that waits on its own pipe,
which is read as ngspice writes.  spice_open, the one place that starts ngspice, keeps the process
id of every session it starts per corner; the run prints the count before its `recovery:` line
(`ngspice sessions: tt 1, ss 1` in make recovery; `ff 1, sf 1, fs 1, tt 1, tt_mm 1` in make spread,
whose tt session runs the periods alone) and writes it into the report.  A corner with work and
not exactly one session, or a session for a corner without work, is a FAIL line
(`FAIL ngspice sessions: tt_mm: 2 sessions, one planned ...`) counted among the failed (exit 1);
the corners with work are those the plan gave a check or period before anything ran.
Planted (each a patched copy of the script; dice_1, recovery at tt and one Monte Carlo sample):
ngspice_sessions (every sample starts a session of its own: "tt_mm: 2 sessions"),
ngspice_sessions_none (the last corner of the queue never starts: "tt_mm: 0 sessions", its checks
without verdicts), ngspice_sessions_unplanned (a session of ss with nothing planned); counterpart
ngspice_sessions_pass (the same run: tt 1, tt_mm 1).  ngspice_sessions_periods runs recovery,
bypass and the periods of setdice_1 at tt (its schematic netlist) and reads tt 1: in make spread
the periods have tt to themselves.  storage_recovery, recovery_dice_tt and spread_sample read the
count of their own runs.
The models are read by .include of the corner's section (flow/spiceinit.tcl), KLU solves the R+C
networks, and only the measured vectors are saved: `make recovery` took 91 s wall and 174 CPU s on
2 cores (commit 52f78e1), against 780 s in make test before, where Sparse 1.3 took 281 CPU s for
the tt circuit alone and the second corner waited on a full pipe; every verdict, margin and
recovery time printed the same (KLU moved the 858 tt measurements by at most 24 uV).
With one session per corner as above, `taskset -c 6 make -s recovery` (SIM_JOBS=2 on one core)
took 164 s wall and 163 CPU s, and the script of commit c532775 on the same core and input 201 s
wall and 195 CPU s (the machine was shared); both printed the same verdicts, margins and recovery
times.
reports/spread.txt is the report of `taskset -c 2,3 make -s spread SIM_JOBS=2` at commit c9e34a6
(the cells with every signal pin on li1; 2057 s wall, 2255 CPU s on two cores): 1632 checks
passed, 6 periods measured.  The run of commit 37ab760 (`taskset -c 6 make -s spread SIM_JOBS=1`,
one core: 1970 s wall, 1970 CPU s; GNU time's peak resident memory 6.7 GB), on the layouts before
them, wrote the same verdicts with worst margins 0.011-0.019 V lower (overall 0.394 V, tt_mm
sample 38, dice_1; fs 0.437 V on tpdiceff_1, now 0.456 V on dice_1) and setdice_1's periods 3 ps
shorter; the same run at commit 3d47dda (the sessions counted against the plan) had written that
report byte for byte again.
Planted: recovery_no_tests (a copy of the script that drops every test),
recovery_lost_result (a copy that never reads the last verdict of each corner); counterpart
recovery_dice_tt.

`make spread` takes SPREAD_CELLS, SPREAD_CORNERS, SPREAD_TESTS, SPREAD_PCORNERS, SPREAD_MC,
SPREAD_REPORT and SPREAD_WORK; their defaults are the full run (every DICE-family cell; ff, sf,
fs; recovery, bypass, periods; periods at tt; 50 samples with seeds 1..50; reports/spread.txt;
build/sim/spread).  The case spread_sample runs the same recipe in make test on dice_1, recovery
only, with 2 Monte Carlo samples into build/tests/spread_sample, so a `spread` target without the
Monte Carlo fails there.  `make measure-check` fails when the cell it checks (dlatch_1) was not
measured or has no setup or critical-charge bisection, or when it checks no cell; it ends
`MEAS_CHECK PASS: 1 cells, 6 bisections bracketed (plumbrow__dlatch_1: 2 setup, 4 critical
charge; ...)` (planted: measure_no_bisection).  `make measure` exits 1 when a storage cell it
measured has no bisection data, and its table reads `-` there.

### Reduced-swing write and no-logic transfer (sim/swing.tcl)

    tclsh sim/swing.tcl ?-corners tt,ss? ?-tests swing,transfer? ?-view cell=file? ?-jobs N? ?-work dir?

Two items of [SET], section V, on each cell's R+C extraction (flow/pex.tcl), every input
through two inv_1-size inverters, the sky130A models of the corner at 1.8 V (the corner is the
model section, as in sim/recovery.tcl: ss runs at 1.8 V and 27 C, not at the ss Liberty's 1.60 V
and 100 C).  The limits are the specification's: spec/storage.tcl holds them as named figures, each
with what it is and why it has that value (vdd 1.8 V; rail_band 10 % of VDD; swing_enable_on
500 ps; swing_min 1.44 V; transfer_margin_min 0 V, the margin must be above it;
transfer_read_after 2.5 ns).  A figure the bench needs and the file lacks stops it (exit 2).

- swing (dice_1, "Alternatively, nmos devices could be used, at the cost of lower noise margins
  during writes"): dice_1 writes its four storage nodes through nMOS pass devices.  A write of 1
  after a stored 0 and a write of 0 after a stored 1, the enable on for swing_enable_on at the
  buffers' inputs (half of the 1 ns write cycle of the storage benches).  The swing is read when
  the enable at the cell's GATE pin has fallen to 90 % of VDD: the level of the lowest node that
  must be at 1 minus the level of the highest node that must be at 0.  It must be at least
  swing_min (both nodes inside the 10 % rail band), and the cell must hold the written value
  2.5 ns later.  The nodes written to 1 are the slow ones: their pass device passes a 1 only up to
  VDD less its threshold, and the ring's 0.42 um pMOS completes them; X1, which also drives the
  output inverter, is the lowest.
- transfer (diffdice_1, "the bypass capability of this structure only exists in data transfer
  systems with no combinational logic"): for each row of Table I a source diffdice_1 holds the
  initial state and its two affected nodes are forced to the opposite rails through 50 ohm switches
  (the switch closes with its source at the node's rail, which then ramps in 30 ps), so the source
  shows the induced state for the whole write.  Its Q0..Q3 drive the D0..D3 of two destination
  diffdice_1, each path through two inv_1-size inverters (the buffers of the paper's Fig. 13, no
  logic); one destination holds the opposite of the final state before the write (the final state
  must come from the transfer), the other the final state (the affected nodes are written against
  its ring).  The destinations' four enables are on for swing_enable_on during the disturbance and
  off 500 ps before it ends.  Each destination must have received the induced state on its data
  lines when its enables fall, keep its two unaffected nodes on their side of VDD/2 from then until
  it is read (recovery margin above transfer_margin_min, the recovery bench's rule) and end in the
  table's final state, nodes and outputs, transfer_read_after after its enables fall.  This is the
  transient form: the destination resolves by its own ring after its enables close, as the paper
  describes ("Simply transmitting the transient pulse-induced state provides the destination cell
  with enough information to resolve to the desired state during its recovery period"); a DC
  operating point of a bistable ring after release depends on where the solver starts, so it is not
  used.  What the destination's nodes hold when its enables fall is printed: the affected node
  written to 0 reaches 0.08-0.17 V, the one written to 1 only 0.60-1.19 V, since the ring's nMOS
  holds it against the transmission gate; the paper's "the two corrupted nodes experience conflict".

Both tests run in one circuit per corner, one ngspice session per corner (pipe mode, one thread:
flow/spiceinit.tcl).  The checks are planned first (`plan:` lines: 2 writes and 4 rows x 2
destinations per corner); every planned check must come back with one verdict, each corner must
have run in exactly one session (`ngspice sessions: tt 1, ss 1 (one per corner)`; another count is
a FAIL line), a measurement ngspice did not give fails its check and no figure is made from the
other nodes, an ngspice error names the corner; a missing netlist, specification or figure is
exit 2.  The run ends with `swing: <n> cells, corners ..., tests ...: <n> checks planned, <n>
passed, <n> failed`.

Figures (`tclsh sim/swing.tcl -jobs 1`, commit 4904431 (the cells with every signal pin on li1), 20 of 20 checks passed, on one core):

| corner | swing, write 1 | swing, write 0 | smallest transfer recovery margin (8 transfers) |
|---|---|---|---|
| tt | 1.757 V | 1.679 V (X1 at 1.648 V) | 0.740 V |
| ss | 1.648 V | 1.479 V (X1 at 1.457 V) | 0.695 V |

Every transfer ends in the final state; the source comes back to its initial state after the
release as well.  The swing-only run (`-tests swing`, as in the case dice_reduced_swing) gives the
same swings to the mV here (tt 1.679 V, ss 1.479 V; at ce99808 the two differed by 1 mV, the two tests
sharing one time step in the combined circuit).

Cases (tests/cases; wall times of two runs of the eleven, one at a time on one core):

| case | what | expects | time |
|---|---|---|---|
| dice_reduced_swing | the library's dice_1, tt and ss | 4 of 4 passed, the swings printed | 2 s |
| swing_pass_narrow_past | a copy of dice_1's R+C netlist, the 4 pass devices W 0.74 -> 0.57 um | FAIL ss write 0: swing 1.434 V, below 1.44 V | 1-2 s |
| swing_pass_narrow_inside | the same copy at W 0.60 um | 4 of 4 passed, ss write 0 1.447 V | 1-2 s |
| bypass_diffdice_nologic | the library's diffdice_1, tt and ss | 16 of 16 passed | 18-26 s |
| bypass_diffdice_logic | a copy of the bench whose link computes path 2's line as !Q1 (logic) | row 1010/0110 ends 0101 (margin -1.026 V), row 1010/1001 receives 1011; 4 failed, exit 1 | 9-18 s |
| bypass_diffdice_buffered | a copy whose path 2 has two more inverters fed by its own Q2 | 8 of 8 passed | 11-19 s |
| swing_corner_skipped | a copy that never runs the last corner | its checks "planned, no result came back", ss 0 sessions, exit 1 | 1 s |
| swing_session_twice | a copy that starts two sessions for the corner | `corner tt ran in 2 sessions`, exit 1 | 1 s |
| swing_meas_dropped | a copy whose deck does not measure X3 at the enable fall | "X3 at the enable fall: no value from ngspice", no swing, exit 1 | 0-1 s |
| swing_view_missing | -view names a netlist that is not there | one line naming it, exit 2 | 0 s |
| swing_spec_figure_missing | a copy reading a spec without swing_min | "no figure swing_min", exit 2 | 0 s |

In bypass_diffdice_logic the inverter's line equals path 2's own value while X1 and X2 differ, which
they do in both stored states and in the two 0101 rows of Table I, so those transfers pass; only
where the induced state makes X1 and X2 equal does the line carry the wrong value.  The transfer
gate's planted case is far past its limit (margin -1.026 V); no case just below 0 V was built.

## 5. Layout rules the checks rely on
- Label every declared storage node in the layout with its schematic net name (li1
  label is enough): the check finds a node's drains by Magic's extracted node name.  An
  unlabelled node is a FAIL ("on no drain diffusion").
- Keep the drains of the two nodes of each declared pair >= 2.0 um apart, n and p
  drains alike (the check is conservative, section 3).  In DICE that means X0 and X2
  (and X1 and X3) not side by side; in TPDICE the three true nodes mutually, and the
  three complement nodes mutually.

## 6. tpdice_1 layout
`cells/plumbrow__tpdice_1/plumbrow__tpdice_1.mag.tcl` places every device and wire of the cell explicitly
with the `gen/cellgen.tcl` and `gen/handgen.tcl` primitives; gen/stdgen.tcl cannot route it within the
tap spacing (layout.md).  54 T, 26.88 um (56 sites, limit 57).
- Three identical blocks, one per path (A: n0/n3, B: n2/n5, C: n4/n1), 36 slots of 0.24 um
  each: the true node, the complement node, their ring devices, TGs, the path's three write
  inverters, enable inverter and output inverter.  Same-value nodes sit in different blocks:
  n0-n2 7.59, n0-n4 16.23, n2-n4 7.59, n1-n3 16.23, n1-n5 7.59, n3-n5 7.59 um (floor 2.0).
- The TG n and p gates sit at different slots (a 0.74/1.00 column has no room for two pads);
  every poly pad sits beside its gate where no contact column crosses the row middle.
- The six ring nodes run on met2 across the cell and drop to li (mcon + via1, short met1 jog)
  only at the ends of each block; local nets use met1 tracks T1..T3.  That removes the net-order
  cycles that stop the generator.
- After R+C extraction (sim/recovery.tcl, tt ss sf fs ff): recovery and bypass 80 passed,
  0 failed, worst recovery margin 0.749 V (sf, state 101010 strike n2+n3).

## 7. tpdiceff_1: a double-height cell
90 T do not fit one row (about 45 um at tpdice_1's density against 27.52 um between taps), so
the flip-flop is a double-height cell: 50 sites x 2 rows (24.00 x 6.66 um, 159.8 um2), SITE
unitdbl of the sky130hs tech LEF, rails VGND 0 / VPWR 3.33 / VGND 6.66, one nwell band around
the middle rail.  The circuit is the 90 T one of section 1.
- Lower row: the master, one block per path as in tpdice_1 without its output inverter (clock
  inverter, write buffer, master TGs enabled by CNx, master ring).  Upper row (drawn in row
  coordinates with `cg::row 1`, mirrored about the middle rail y = 3.33): the m->s inverters,
  slave TGs (enabled by CLKx), slave ring and output inverters.  Both rows use the same three block
  positions, 7.68 um apart.
- Per block four met3 verticals cross the VPWR rail (CLK, CN and the master's two nodes that
  feed the m->s inverters); met2 track 4 is kept free in both rows for their landings.
- Pins: all nine signal pins are li1 only, as in every cell (template `pin_layers`, kit
  c.layer): DA/DB/DC and CLKA/CLKB/CLKC in the lower row, QA/QB/QC on the output columns of the
  upper row; the nets' met1, met2 and met3 are obstructions in the LEF (layout.md).  On every
  met1 track over the three Q columns (li1 x 7.44, 15.12, 22.80) an mcon's via pad (0.29 x 0.23)
  keeps met1.2 (0.14) from the cell's met1.  QC lies right of every slave ring
  wire; QA and QB lie under all six (met2 tracks 0-3, 5, 6), so s0's wire on track 0 is opened
  over their columns (0.61 um of met2 removed, 0.49 um each side of the li1 track) and carried
  over the gap on met3 (`ff::bridge`): a via1 on a Q pin's track 0 has a met2 path straight up
  over the VGND rail and out of the cell (block.md).
- Kit: (a) height 2 rows on unitdbl; (b) the double-height band (kit.md); (c) 9 pins on li1,
  each with an access point on a track and a via there; (e) 90 elements; (f) every master and
  slave pair >= 6.63 um; (k) clean.
- Two tpdiceff_1 side by side are wider than the tap spacing allows (2 x 24 > 27.52 um), so
  that join is not placed (reported on the (b) line).
- In the routed block the taps stand in aligned columns, so that the cell finds a free 24 um
  column in two rows at once (block.md).
