# yokededge

Double-edge-triggered flip-flop (DETFF) cells and their rivals as standard cells
for the IHP SG13G2 kit, and the study that ranks them by data rate per clock
edge, energy and area once layout parasitics are in (the specification).

## Two commands

    make          # build the library: cell GDS, LEF, Liberty (typ, slow), the bench, datasheet, the routed block, reports
    make test     # run every sign-off gate

The bench of the specification, section 5, alone (it is part of `make`):

    make bench    # = .venv/bin/python -m yokededge.bench: every cell and the kit's sg13g2_dfrbpq_1 at typ and slow

Both first check that every file they read from `../shared` beside the
clone (the specification, the references' index and each reference it
lists) is there, and stop at once naming each one that is missing or empty
(`python -m yokededge.sharedcheck`).

`make` draws each cell of `cells/yo_*/` into `build/<cell>/<cell>.gds`, writes
its LEF (and the site LEF), characterises it at typ and slow into Liberty and
the Verilog specify block, runs the bench (below), writes its datasheet, runs the routed block
(`python -m yokededge.block`) and writes the storage-node report. It rewrites
the committed views (`cells/<cell>/`, `cells/yo_dh_site.lef`, `reports/`) and
keeps a copy of each fresh LEF and Liberty under `build/lef/` and
`build/charlib/<cell>/` with a digest of the sources it was made from. Each
step prints the cell and the stage; the characterisation prints its progress
(cell, corner, stage, pieces done of the total, ngspice runs so far).

`make test` runs the gates in the stages of the specification, section 7
(`python -m yokededge.stages`): the central cells (rule table, template, DRC,
LVS, extraction, simulation gate, Verilog, LEF, originality), then the routed
block, then the sequential cells with their Liberty arcs (Liberty and its
cross-checks, characterisation, the driver bench, the bench, the datasheet),
then the rest (the unmet list, CI cost, watchdog, stages). Each stage runs its
test files side by side (pytest-xdist, `--dist loadfile`: each file whole in
one worker process, `TEST_WORKERS` of them, by default the machine's cores);
the first stage that fails stops the run, and each later stage is printed as
not run, with the reason. Every test file belongs to exactly one stage. A build product that two gates may
both make (the cell's GDS under `build/<cell>/`, the route cache, the views
read from git under `build/committed/`, the built views with their digests)
is written whole under a name of its own and then moved into place, and the
bench's sessions for its gate and its cross-check run once, under a lock
(`build/bench.lock`). A gate that compares a committed view with a
regenerated one reads the committed side from git (the commit under test,
`HEAD`), never from the work tree that `make` rewrote, and takes the
regenerated side from `build/` when `make` built it from the sources now in
the work tree; otherwise it regenerates the view itself (so `make test` alone
also works, only slower). The datasheet gate writes the datasheet afresh from
the commit's own CDL, LEF and Liberty, also read from git. `.ci/run` runs both on its clean clone, `make` and
then `make test`, and fails when either fails.

`make corners` runs the corners that CI does not (fast, sf, fs, slowcold of the
specification, section 1.3): the simulation gate and storage-node report at each
(`reports/<cell>_corners.md`), Liberty at fast, sf and fs into `build/charlib/`,
and the bench at all four (added to `reports/bench/`, the bench reports and the
ranking).

## The bench (the specification, section 5)

`python -m yokededge.bench [--corner C ...] [cell ...]` (default: every cell
folder and the kit's sg13g2_dfrbpq_1 at typ and slow) runs, for each cell and
corner, one ngspice session with one thread, the sessions side by side; it
prints each session as it ends (sessions done of the total). The kit's
flip-flop is extracted from the kit's GDS by the project's extractor at run
time (RESET_B tied to VDD); nothing of it is copied into the project. In each
session (`yokededge/bench.py`): CLK and D driven through the kit's
sg13g2_buf_1 from their own supply, a second pair of the same drivers with
nothing attached on a third supply (the no-cell reference of the local clock
and data power), Q loaded with 11.5 fF; the rate and the D arrival are changed
inside the session by `alterparam` and `reset`. It measures CLK-Q per edge and
Q direction (D moving midway between edges), the minimum D-Q delay per edge
and Q direction (9 bisection steps on the slope over D's arrival, from 150 ps after to 900 ps before the edge), power in
two parts and energy per captured bit from the 128-cycle runs of the four
patterns (`tests/cases/stimuli/`, written by `python -m yokededge.stimulus`),
PDP at activity 0.5, and the maximum data rate (11 bisection steps on the bit
period per stream; a DETFF's figure is the lowest of 10101010 and 11001100,
each with its first bit on a rising and on a falling edge; every stream must
then pass at that period and at 1.02, 1.1, 1.25, 1.6 and 2.5 times it, or the
bench fails). It writes `reports/bench/<cell>_<corner>.json`,
`reports/<cell>_bench.md` and `reports/ranking.md` (section 10.1, with the
section 5.6 verdict at its head and the paper's Tables 2 and 3 beside as
context, read from the reference text).

Gates: `tests/test_bench.py` (stimuli, the deck, garbled session lines, a
planted cell whose rising-edge latch cannot follow D, which the plain
10101010 stream passes and the section 5.3 streams do not; bench truth of
section 5.6 with cases just past 10% on each side, one corner and Q
direction at a time, and a missing or damaged kit Liberty; committed figures
within 1% or 0.5 ps of the bench's run; the reports rebuilt from the committed
figures; the ranking's order on unequal rows in both orders) and
`tests/test_bench_xcheck.py` (every figure against independent simulations,
`yokededge/benchx.py`, with planted bugs in a copy of the bench's parser).

Both set up what they need on a fresh machine of the project's kind (a Python
venv in `.venv` from `$PYTHON_EXE` with the packages of `requirements.txt`);
the EDA tools and the kit come with the machine (`$PDK_ROOT`, `$FLOW_HOME`,
`$PYTHON_EXE`). `.ci/run` also installs the system packages the gates call,
then runs `make` and `make test`, prints the list of what is unmet (`UNMET.md`),
the CI cost per cell and stage with the projection of the full library (below)
and its own wall time.

## How the characterisation runs

`yokededge.charlib` (the specification, sections 6.1 and 7.5) keeps one ngspice
process per worker thread (`spice.Session`, ngspice in pipe mode with one
thread): the models and the extracted netlist are read once, and each run
changes only the CLK and D sources and the load (`alter`) before its
transient. The operating point skips ngspice's first Newton iteration
(`.option noopiter`: the two latches settle by gmin stepping in about 160
iterations instead of 2,600; the state is then set by each bench's pre-edges).
In the setup and hold benches each ramp drives its pin through a resistor,
the output resistance of the kit's sg13g2_buf_1 at the corner, measured at
run time (`yokededge/driver.py`: the output of a buf_1 held at a rail, forced
10% of VDD off it; the NMOS figure for a falling move, the PMOS figure for a
rising one), and setup and hold are taken at the pins, D's 50% point to CLK's.
D of a pass-device latch is more than a capacitance: with an ideal source on
the pin, setup with D falling came out 50 to 85 ps shorter than with
sg13g2_buf_1 driving it (the specification, section 6.1).
Setup, hold and pulse width keep the definition of the specification, section
6.1, and a fixed number of bisection steps: `near_search` walks from the
neighbouring table point's figure in steps of 32 ps (down while the offset
passes, up while it fails; at most 40 steps, more is an error) to a bracket
whose two ends were both run, then bisects it by exactly 7 steps (0.25 ps);
the first point of each table, which has no neighbour, is bisected by 14 steps
over the whole bracket (0.21 ps). An undecided bracket is an error. The benches and their 5 ps step are those of the method before
(`charlib.FINE`: a fresh ngspice per run, 12 bisection steps over the whole
bracket), which `tests/test_charlib_accuracy.py` runs beside it. At 10 ps the
hold with D falling at its slowest slew moves by about 3 ps at typ, and
benches timed from their slews and loads (shorter waits) moved CLK-Q by about
2 ps and setup by up to 11 ps: the nodes that only a pass device drives settle
over nanoseconds. `--cost-json` writes the ngspice CPU-seconds of each corner.

## CI cost (the specification, section 7.8)

Every build step of `make` runs under `python -m yokededge.cicost run --stage S --cell C -- COMMAND`
(the Makefile's `$(COST)`), which passes the output and exit code through and
writes the CPU-seconds of the command and its waited-for descendants under
`build/cost/make/`; `make test` loads the pytest plugin `yokededge.cicost_plugin`,
which writes each test's CPU with its stage (from its file, or "faults" for a
test that runs a planted fault or patch; the table is in the module) and its
cell under `build/cost/test/`, one file per pytest process. At the end of every
run `.ci/run` prints `python -m yokededge.cicost project`: CPU-seconds per cell
for each stage and per block run, and the projected wall time of the
specification's library (the cell count read from its section 4) on two and
on eight cores, CPU per cell x cells + block + library-wide work, over the
cores, never below the longest piece that cannot be split. A missing or
garbled record fails the run. The bench's CPU is split in equal shares, one per
cell it runs; the kit flip-flop's share is a fixed cost. `.ci/run` also writes
the wall time of `make`, of `make test` and of the whole run
(`build/cost/ci_walls.txt`). `make ci-cost`, after a CI run in the same tree,
is the benchmark: it characterises yo_detff_yu12_1 at typ and slow once more,
counting its ngspice processes' CPU (`build/cost/charbench.json`), and writes
`reports/ci_cost.md` (the line `characterisation CPU-s per cell and corner: N`,
the stage table and the projection, with the commit and cores of the run);
it refuses without the benchmark's figures.

`make` runs its steps side by side (`--jobs` of the machine's cores): after the
layouts, the views, the bench and the storage-node report together, the block
after the views. The flow's own make is called without those options.

## A tool that hangs

Every external program (the kit's run_drc.py and run_lvs.py, magic, ngspice,
openroad, sta, yosys, iverilog, vvp, the flow's make, git) runs through
`tools.run_tool`, or `tools.start_tool` with a `tools.Watchdog` (the ngspice runs
and sessions, the CI cost recorder): in a process group of its own, under a
watchdog of `tools.WATCHDOG_S` (one hour) per call, per command of an ngspice
session, and four times that per recorded make step. A program that has not
returned by then is killed with its whole group and the run fails with an
error naming it (`tools.ToolHang`; for ngspice `spice.SpiceHang`, a
`SpiceError`); a hang is never a pass or a skip. The watchdog guards against
a hang only; the work itself is limited by counts (steps, runs).
`YO_WATCHDOG_S` can only lower it; it is there for `tests/test_watchdog.py`,
which shows a made-up tool that never returns failing within seconds through
each of these paths, and which fails on any call in `yokededge/` that goes
around the watchdog.

## What is here

| path | what |
|---|---|
| `cells/<cell>/` | one folder per cell: hand-written CDL schematic, klayout.db layout script, Verilog model, committed LEF and Liberty |
| `yokededge/` | the shared stages: rule table (`rules.csv`, `rules.py`), template (`template.py`), drawing (`draw.py`, `layout.py`), extraction, benches, characterisation and Liberty, LEF, sign-off, block |
| `block/` | the routed block of the specification, section 7.7 (ORFS on ihp-sg13g2) |
| `tests/` | one test file per gate; `tests/cases/` holds inputs written here (stimuli, fault patches), `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | every cell, corner, view, figure and fault of the specification not yet built or met |

Adding a cell means writing `cells/<cell>/<cell>.cdl` and `cells/<cell>/layout.py`;
the stages derive the rest. The gates take their cells from the cell folders
(`kit.cells()`, the kind of each from its name): DRC and the abutment array,
LVS, extraction, the simulation gate, LEF, originality, the Liberty
regeneration and independent arc (every DETFF), the device counts and
datasheet, the bench's figures, the driver bench of section 6.1 (every
DETFF), the template gate and the Verilog models run on every built cell,
and their own
cases (faults, limits, garbled inputs) once, on the cell their planted
patches are written for (`tests/test_drc.py` adds a cell folder with a
Metal1 spacing under its rule to a copy of the tree and sees the per-cell DRC
fail on it, for M1.b alone, while the cells as built pass). The entry-type cross-check is one of
those own cases, on yo_detff_yu12_1; the block still instantiates that cell
alone (`UNMET.md`, "every gate on every built cell").

## The cell template (v2)

Double-height cells on the project's SITE `yo_dh` (0.48 x 7.56 um): VSS rails at
the bottom and top edges, VDD in the middle, each 0.44 um wide over the whole
cell and never cut; wells, implants and tap strips as in the kit's cells
(`yokededge/template.py`). In each half the NMOS row sits next to the VSS rail
and the PMOS row above the NWell edge; devices are chains of shared diffusions
at the contacted gate pitch (`yokededge/draw.py`).

Wiring inside a cell uses GatPoly and Metal1 only (the specification, section
2.6): no cell holds a shape on Via1, Metal2 or above, and no LEF holds an
obstruction above Metal1, so every Metal2 track over a cell is free for the
router and the platform's power grid may drop its via stacks onto any rail.
A net that passes between the halves crosses the middle rail in GatPoly: a
vertical GatPoly line through a gap in the NWell tie strip under the rail
(GatPoly width plus Gat.d on each side), placed on a tap contact position.
The wiring is found by the project's own maze router (`yokededge/route.py`,
Metal1 and GatPoly joined by Cont, keep-outs from the rule table, negotiated
rounds with a fixed order, so the same inputs give the same wiring).

The tap rule every cell of N sites keeps (served kit rules: LU.a, LU.d,
LU.d1): N substrate-tap contacts under each VSS rail at x = 0.24 + 0.48 i;
under the VDD rail a tie contact at every such x except where a crossing
stands, crossings at least 0.96 um apart and at most floor(N / 2) of them, so
that every tie segment holds a contact and the cell holds at least
ceil(N / 2). `tests/test_template.py` checks it on every cell, with the kit's
DRC deck (`tests/test_drc.py`: a copy without tie contacts fails LU.a).

Signal pins are Metal1 shapes that each hold, centred on a Metal2 track of the
kit's technology LEF (x = 0.48 i), the Metal1 pad of its Via1. Every drawn
width, space and enclosure comes from the rule table, which a test compares
with the kit's DRC decks.

## The cells

| cell | what | size | status |
|---|---|---|---|
| yo_detff_yu12_1 | Yu's 12-transistor DETFF with one local clock inverter (14 devices) | 6.24 x 7.56 um (47.17 um2, 13 sites) | template v2 (GatPoly and Metal1 only); DRC and LVS clean, extracted netlist captures on both edges at 1 Gb/s at typ and slow, LEF, Liberty typ and slow, routed in the block under the platform's power grid; 10 sites not reached (`UNMET.md`) |

The other cells of the specification, section 4, are on the list of what is unmet.

## How each view is made and checked

| view or gate | made by | checked by |
|---|---|---|
| rule table | `yokededge/rules.csv` | `tests/test_rule_table.py`: every row against the kit's DRC deck files, each rule as the decks check it (minimum, maximum, or exact size for Cnt.a and V1.a, read from the decks' messages), one grid step past on each side |
| template v2 | `yokededge/template.py`, `yokededge/route.py` | `tests/test_template.py` (`yokededge/templategate.py`): no shape on Via1, Metal2 or above, no LEF obstruction above Metal1, rails whole, the tap rule, every pin reachable from a Metal2 track |
| GDS | `python -m yokededge.layout <cell>` | `tests/test_drc.py` (kit `run_drc.py --no_density`, cell and abutment array; one width, one spacing and one enclosure case just past and at the rule on each drawn layer), `tests/test_lvs.py` (kit `run_lvs.py`, the cell bound by position under a labelled top; a pass needs the log's match line, no error entry, every circuit Match and every labelled net paired with the net of its own name in the cross-reference, so a port swap fails from the database's structure as well; W and L just past and inside the deck's tolerance on both sides), `tests/test_originality.py` (XOR against every kit cell). Each fault of `tests/cases/faults/faults.csv` names its reason (the DRC rule; the LVS net, device or swapped names) and must fail for it |
| extracted netlist | `yokededge/extract.py` (Magic with the kit's magicrc) | `tests/test_extraction.py`; `tests/test_simulation.py` runs it in ngspice at typ and slow against the Verilog model in Icarus |
| LEF | `python -m yokededge.lef <cell>` | `tests/test_lef.py`: committed equals regenerated, pins on drawn metal |
| Liberty, Verilog specify | `python -m yokededge.charlib <cell> --write` | `tests/test_liberty.py`: committed within 1% or 0.5 ps of a fresh run, one arc by an independent bench, OpenSTA and Yosys reads; `tests/test_liberty_xcheck.py`: at least one entry of every table and attribute at typ and slow (delays, transitions, all eight setup and hold tables, pulse widths, pin capacitances, all eight leakage states and cell_leakage_power, internal power of Q, CLK and D) against benches written apart from charlib; `tests/test_drivergate.py`: setup and hold with the kit's sg13g2_buf_1 driving D and CLK (`python -m yokededge.drivergate <cell>`, the specification, section 6.1; not met, listed); `tests/test_verilog.py`: four cells in a chain on both edges in Icarus and Verilator, and `verilator --lint-only -Wall` of every model; `tests/test_charlib_accuracy.py`: the method of the Liberty (below) against the method it replaced on fixed points of every table type at typ and slow, within 1% or 0.5 ps, and a planted 10 ps step that must fail |
| bench figures, ranking | `python -m yokededge.bench` (`make bench`) | `tests/test_bench.py`, `tests/test_bench_xcheck.py` (see above) |
| datasheet | `python -m yokededge.datasheet <cell>` (with the cell's bench figures) | `tests/test_datasheet.py`: committed equals regenerated; the paper's core device count |
| block | `python -m yokededge.block` (ORFS, `block/`, the platform's power grid unmodified; writes `build/block/built.json`, the record of its results with a digest of the block's sources) | `tests/test_block.py`, `tests/test_constraints.py`, on the results `make` built while that record matches the sources and the result files, else on a flow run of their own, every verdict decided afresh: row pairs; from the routed database, at least two DETFFs on whose rails a TopMetal1 stripe's via stack lands, and OpenROAD's `check_power_grid` on VDD and VSS; DRC, LVS, STA at typ and slow under the specification, section 8 |
| report of section 4.1 | `make reports` | `reports/yo_detff_yu12_1_storage_nodes.md`, compared by `tests/test_simulation.py` with the report of its own run at typ and slow (bit counts equal, levels within 1% or 2 mV) |

Extraction uses Magic: it is installed with the kit's set-up and extracts a cell
in about a second. The project has no second extractor to compare it with in
CI; the project's toolchain notes record that Magic with the kit's tech file
gives about twice another extractor's sidewall coupling on two parallel Metal1
lines, and which one is right is disputed upstream.

## Limits written down

- The kit ships one interconnect RC set (typical); every corner pairs with it
  (the specification, section 1.3). This is a limit of the kit, written down here.
- The block uses the platform's power grid unchanged (its pdn.tcl, with
  TopMetal1 stripes over the core and via stacks down to the cells' rails).
- What is not yet built or met is in `UNMET.md`, with its reason.
